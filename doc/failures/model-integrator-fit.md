# Loop model: the integrator fit read Rin C1 1.6% long

The model takes each integrator's RC product, OTA gain and bandwidth from a fit of a one-pole OTA
model to the integrator's own AC response. Fitted from 1 Hz to 30 MHz, the first integrator's fit
was pulled by the region above 10 MHz, where C1's feedthrough and OTA1's second pole flatten the
measured response at about -33 dB. It read Rin C1 as 0.508 us where the mid-band slope gives
0.498 us, and missed the magnitude at 10 kHz by 0.14 dB, which is a 1.6% error in the first loop
coefficient.

The fit now stops at 5 MHz, just below the clock, and weights the points below 1 kHz by 0.2, since
the loop's coefficients lie in mid-band. It reads 0.4985 us and meets the measured response within
0.02 dB from 10 kHz to 1 MHz. The second integrator, whose zero Rz C2 is fitted as well, reads
0.288 us for a 73 kOhm Rz on 3.84 pF.
