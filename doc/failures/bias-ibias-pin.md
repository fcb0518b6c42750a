# Bias: IBIAS pin too high and too slow

The first cut of the low-noise bias cell degenerated the IBIAS diode and its copies by 0.75 V. The body effect added 0.15 V to VGS, so IBIAS sat at 1.48 V at slow and -20 C, which leaves an external source 0.14 V at 1.62 V. With 0.6 V of degeneration and units of W=250, L=4 (1000 um2, against flicker), the ten units on the pin gave it a time constant of 1.1 us, above the 1 us that start-up allows, and the pin reached 1.1 V only 8 us after the start of the supply ramp.

The units now carry 0.6 V in W=125, L=4. IBIAS sits at 1.16 V (fast) to 1.32 V (slow and -20 C), the pin's time constant is 0.56 us, and the IBIAS diode gives 10.9 uV^2 at the signal's share in the noise bench at tt (8.4 uV^2 with 0.75 V). Seen in DC operating points, AC runs and supply-ramp transients of the bias cell with the DAC cell.
