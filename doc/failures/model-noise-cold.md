# Loop model: the noise run did not hold OTA1 in its loop at -20 C

The model bench first ran the noise bench's deck at its own corner's temperature. At the slow
corner (ss, 1.62 V, -20 C) the deck's input DC of 2 Idac Rin no longer balanced the static DAC
current within the servo's +-30 mV, and the first integrator's outputs sat 24.5 mV from VCM, past
the deck's 20 mV guard, so the bench stopped.

The bench now runs that deck at 100 C, the noise row's temperature, at every corner. The hot figure
is the larger one (14.9 uVrms at slow against the lower kT at -20 C), so the model's SNDR at the cold
corners is taken with more noise than the circuit makes there.

The deck's servo now has a gain of 100 and a range of +-100 mV, still noiseless and filtered far below
the band, so the deck holds the outputs within 11.1 mV of VCM at slow and -20 C (where the DAC leaves
about 22 mV to trim). Each corner's model now takes the noise at its own temperature, and the `noise`
row stays at 100 C, where it read 14.19 uVrms at tt and 14.89 uVrms at slow before and after the change
(`signoff sim signoff/ctdsm.toml noise --corner tt` and `--corner slow`). `tests/test_blocks.py` runs
the deck at ss and -20 C, where the old servo failed at 24.1 mV, and with the input DC reversed, which
must still fail.
