# FLRZ trim bank: range too short at the fast corner

With a 14 fF unit chosen from the tt slope alone, code 31 gave 77.55 ns at ff with low passives, 27 C and 1.8 V, so the search would have ended at code 31, short of 78 ns. MIM's width bias at the low corner shrinks a 2.6 um unit by 17% against 12% for the 16 um fixed part, and the pair's delay path at ff is also shorter than its RC share, so the LSB at fast is only 1.4% of 78 ns.

The unit is now 16 fF (2.67 um) and the fixed part 0.50 pF a side, which puts code 0 at 59 ns and code 31 at 106 ns at tt. The search now ends near code 1 to 2 at slow and 29 to 30 at fast, and near 12 at tt. Seen in core transients at codes 0 and 31 at tt, slow and fast, 27 C and 1.8 V.
