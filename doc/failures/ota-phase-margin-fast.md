# OTA: differential phase margin at fast after the noise resize

Doubling the ota1 input pair to 384 um2 of gate, for the flicker budget, took the differential phase margin of the first integrator at fast from 65 to 49 degrees at 34 MHz. The pair's gate capacitance sits in series with C1 across the output, about 2 pF, and the drain capacitance added to the first-stage node, so the output pole fell towards the unity-gain frequency. A shorter output NMOS (L=0.5 at the same area, more gm) with the nulling resistor retuned, and Cc raised from 1.3 to 1.53 pF, now give 63 degrees at fast and 70 at tt, with the unity gain near 30 MHz and a gain margin of 7 to 9 dB.

A cascode on the input pair with Cc fed back to the cascode source was also tried, because it would push the second pole far out. With no damping resistor it peaked by 8 dB at 140 MHz and the loop was unstable at every corner. That variant was dropped. Seen with `stab1` at tt and fast.
