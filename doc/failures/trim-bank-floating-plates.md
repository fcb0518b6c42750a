# FLRZ trim bank: floating switch nodes broke the bits' binary weights

Each bit's units sit between a timing node and the bit's switch node, and an open switch leaves that node floating. In the first drawing the switch nodes ran on the bottom plates and on long metal2 and metal3 tracks with supply shields beside them, so they carried 13 fF (bit 0) to 61 fF (bit 4) of wiring. An open bit then still added its units in series with that wiring, 7 fF for bit 0 and 49 fF for bit 4. Measured on the extracted bank at tt and 1.8 V, the bits weighed 0.84, 2.15, 3.94, 7.86 and 16 LSB, and the step from code 15 to 16 was 1.72 LSB, which leaves the search a residue of well over half an LSB. The open bits also added about 110 fF to every code, which, with the wiring of ta and tb themselves, slowed the timing ramps by 14%.

The units are now turned over: ta and tb are on the bottom plates, the switch nodes on the top plates, routed short on metal4 with the switches close to their units, so each floating node carries only a few fF. The interleave of ta and tb units was also changed to couple the two timing nodes less.
