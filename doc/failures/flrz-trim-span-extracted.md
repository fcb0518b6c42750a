# FLRZ trim bank: the span had to be set again on the extracted core

The bank of 16 fF units (2.67 um) with 0.50 pF fixed plates was spanned on the schematic, where the search ended at code 1 at slow. Drawn and extracted, with the comparator and the bank's floating plates mended, the core at 27 C and 1.8 V gave 74.1 ns at code 0 at tt, 91.0 ns at slow and 58.2 ns at fast, so the slow search would have ended at code 0 with the width 17% long. The drawn wiring on ta and tb (about 90 fF each) and the preamplifier's gates are fixed capacitance that the schematic did not carry.

A first re-span with 2.75 um units and 12.6 um fixed plates trimmed the corners to codes 4, 13 and 28. The crossings then showed that the ends of the bank are set by the passives, not by the process, because IBIAS follows the resistors and with them the comparator's delay: ss with low passives trimmed to code 29, one code from the rule, and ff with high passives, at the bank's low end, to code 4 with 1.59% left after trim. A bank of 2.9 um units and 12.45 um plates trimmed from code 4 to 26 everywhere but left 1.97% at ff with high passives, because the LSB there is 3.2% of the width.

The bank now has 2.8 um units (18 fF), 1.93 um half units and 12.63 um fixed plates, which trim the extracted core to codes 4, 12 and 26 at slow, tt and fast, and from 3 to 28 over the crossings, with at most 1.55% left after trim (sf, 1.62 V, -20 C, high passives). The LSB at the low end of the bank is still about 3% of the width, so the residue there can reach 1.5%. A smaller LSB needs a narrower spread of the needed capacitance, which means a comparator whose delay does not follow the resistors. Seen in `trim` runs at the three corners and at the crossings of `signoff/crossings/ctdsm.toml`.
