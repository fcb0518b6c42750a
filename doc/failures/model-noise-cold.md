# Loop model: the noise run did not hold OTA1 in its loop at -20 C

The model bench first ran the noise bench's deck at its own corner's temperature. At the slow
corner (ss, 1.62 V, -20 C) the deck's input DC of 2 Idac Rin no longer balanced the static DAC
current within the servo's +-30 mV, and the first integrator's outputs sat 24.5 mV from VCM, past
the deck's 20 mV guard, so the bench stopped.

The bench now runs that deck at 100 C, the noise row's temperature, at every corner. The hot figure
is the larger one (14.9 uVrms at slow against the lower kT at -20 C), so the model's SNDR at the cold
corners is taken with more noise than the circuit makes there.
