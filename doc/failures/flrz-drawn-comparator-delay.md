# FLRZ pulse: the drawn wiring doubled the comparator's delay

The first extraction of `flrz_pulse` and `trim_bank`, simulated at tt, 1.8 V and 27 C with the trim code at 0, gave a pulse of 90.0 ns where the schematic gave 59.2 ns. A transient with the comparator's inner nodes saved split the difference in two. The timing pair took 78.5 ns to cross instead of 68.9 ns (see `trim-bank-floating-plates.md`), and the comparator took 11.6 ns from the crossing to the latch's reset instead of 5.7 ns. Of the latter, 6.4 ns passed before pa and pb crossed, because the 29 fF of drawn wiring on each came on top of the 50 fF load capacitor, and 4.5 ns passed in the second and output stages, whose 4 uA and 3 uA now had to slew 20 to 30 fF of wiring on o2, d3, tail2 and o3. The width also moved by 0.8 ns between 1.62 V and 1.98 V, against 0.52 ns on the schematic.

The load capacitors XCLA and XCLB are gone, so the preamplifier's pole of about 5 ns now comes from its 100k loads against the drawn wiring and the gates. The second stage runs at 16 uA and the output stage at 6 uA. On the same extraction this brought the delay back to 8.6 ns and the width's change over supply to 0.7 ns, for 8 uA more supply current. Seen in core transients of the extracted leaves with the comparator's nodes saved.
