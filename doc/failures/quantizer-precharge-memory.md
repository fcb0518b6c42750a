# Quantizer: precharge memory on the input pair's drains

The first cut reset only the StrongARM outputs and let the input pair's drains (midp, midn) precharge through the regenerative NMOS pair. That precharge runs in subthreshold, so after 100 ns of reset the two drains still differed by 18 mV in the direction of the last decision. A +1 mV input after a -100 mV decision was resolved as negative.

A minimum PMOS between midp and midn, on while CLK is low, now equalizes the drains without pulling them to vdd, so the reduced kickback of the partial precharge is kept. The failure was seen in a transient of the quantizer at tt with the stimulus of `benches/quantizer.sp`, with the internal nodes saved.
