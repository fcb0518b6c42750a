# Bias: flicker noise of the first mirror sizes

The first cut used NMOS mirror units of 16 um2 (W=4, L=4) and PMOS units of 50 um2 (W=100, L=0.5), with 0.12 V of degeneration on the NMOS side and 0.17 V on the PMOS side. A .noise run at tt gave 10 pA/sqrt(Hz) at 1 kHz and 4.3 pA/sqrt(Hz) at 10 kHz on ib_dac, led by the flicker noise of the fold and input NMOS devices. ib_dac sets the DAC current, so its in-band noise modulates the loop gain.

The NMOS units are now 256 um2 (W=16, L=16) and the PMOS units 100 um2 (W=200, L=0.5), with 0.17 V (NMOS) and 0.2 V (PMOS) of degeneration, the most that the fold headroom and the 1.2 V port swing leave at 1.62 V. ib_dac now shows 3.3 pA/sqrt(Hz) at 1 kHz and 2.2 pA/sqrt(Hz) at 10 kHz at tt in `benches/bias.sp`. The floor of about 2 pA/sqrt(Hz) comes from the degeneration resistors' thermal noise and only more degeneration voltage can lower it, which the supply does not allow.
