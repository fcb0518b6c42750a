# OTA: right-half-plane poles in the broken CMFB loop at slow

At slow, `stab1` printed pm_cm_deg = 432. The CMFB loop gain's phase rose from 0 at DC to +250 degrees instead of falling, which means the circuit with the CMFB loop broken had a pair of right-half-plane poles, and a phase margin read from the crossover means nothing then.

The cause is a second common-mode loop that C1 closes. Above 1/(2 pi Rin C1) the summing nodes follow the output common mode, the input pair passes that common mode to the first stage through the tail's output conductance, and the second stage inverts it again, so the loop is positive. Its gain is about Rin C1 gds(tail) / (2 Cc). The L=2 tail at slow had 0.23 V across it and 5 uS of output conductance, which put the gain above 1.

The tail, its reference and the other NMOS mirrors are now L=4, and the phase of the CMFB loop now stays between 0 and -140 degrees below crossover at every corner. The bench now wraps the crossover phase into -360 to 0 degrees and says in a comment that the margins hold only while the broken loops are stable. Seen with `signoff sim signoff/ctdsm.toml stab1 --corner slow`.
