# Bias: fold ratio error at the slow corner

The first cut folded IBIAS into the PMOS reference through a single degenerated NMOS and biased the PMOS cascodes from a resistor in the reference branch. The input diode sat at one VGS (about 0.8 V) while the fold device's drain sat at 0.38 V at slow and 0.96 V at fast, so channel-length modulation gave a fold ratio of -1.3% at slow, -0.4% at tt and +0.3% at fast, common to every output.

Each NMOS unit is now a long device under a wide, short cascode whose gate is the same IBIAS node, so the main devices of the diode and the fold see the same VDS. The PMOS units use the same scheme, which frees the headroom that the cascode bias resistor took. The error of ib_dac against IBIAS is now -0.2% to -0.3% at slow and within 0.1% at tt and fast, from 0.5 V to 1.0 V of port voltage. The error was seen in DC sweeps of the port voltage from 0.2 V to 1.5 V at tt, slow and fast, and the present figures come from `benches/bias.sp`.
