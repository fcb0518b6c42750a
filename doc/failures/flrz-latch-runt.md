# FLRZ pulse: the run latch fell back when the timing pair was emptied at once

The whole-modulator run at the fast corner (`signoff sim signoff/ctdsm.toml loop --corner fast`) showed 8 cycles of 256 with a second pulse of about 16 ns right after the first one. A rerun with the core's inner nodes saved showed that it was one pulse interrupted, not two. As the timing nodes crossed, the comparator's output rose slowly, the run latch began to reset, and q fell only to 1.6 V. That partial reset already turned on the reset switches of the timing pair through the strong drivers, which pulled ta down by 0.15 V and tb up by 0.12 V. The comparator then fell back across its threshold, the latch recovered, and the pulse ran on until the comparator crossed again 16 ns later. The DAC's charge in those cycles was about 20% high, which moved the DC result.

The reset switches are now driven by NOR(q, qd), where qd is q delayed by four slow inverters. The pair is released at once when the latch sets, so the start of the ramp does not move, and it is emptied only once the latch has been reset for about 1 ns. The charge switches still open as q falls, so the pair holds its crossed state while the latch finishes.
