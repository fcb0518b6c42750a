"""Design and measurement code of the ctdsm modulator."""
