# FLRZ trim: the trimmed width was measured on another pulse than the one the search judged

The search through `trim_sar` reads TOO_LONG on the second pulse of each trial code in a running clock, but the first release measured the trimmed width on the first pulse after the operating point. The two could differ wherever the first pulse starts from a state that no later pulse sees, and mismatch sample 2 of that release's CI run ended at -1.18% (code 12), past a half LSB of about 1.1%.

Every width is now measured on the second pulse of a running clock (`benches/core.sp`, two cycles with the code applied from the start), and the search's own last pulse, the second with the final code and TRIM_HALF high, is printed beside it as `pw_search_ns`. At tt the first and the second pulse of the same code differ by 2.4 ps (77.4464 and 77.4440 ns, a run in 0.1 ns steps), so the first pulse was not the cause. The search's last pulse and the measured one agree within 6 ps at tt, slow, fast and in samples 1 and 2 (for example 77.0863 and 77.0837 ns in sample 2).

Sample 2 lands past half an LSB because of the strobe replica's skew. TOO_LONG judges the pulse against the rise of STROBE_D, which comes 78 ns plus the replica's delay after CLK, while the pulse starts the start delay after CLK. In sample 2 the replica is 89 ps faster than the start path (7.993 against 8.082 ns), so the search judges against 77.957 ns in place of 78 ns. Code 13 gave 77.958 ns, 1 ps over that threshold, and was judged too long. The search kept code 12 (76.272 ns), and the half unit (0.814 ns, 48% of that step's 1.686 ns LSB) brought it to 77.086 ns, a residue of -1.17%. The residue after trim is therefore bounded by half an LSB plus the replica's skew (0.13 ns rms with mismatch, `flrz-replica-mismatch.md`), and the supply's share comes on top in `pw_trimmed`: sample 2 reads 1.49% over 1.62 to 1.98 V against the specification's 2%.

Figures from `signoff sim signoff/ctdsm.toml trim --corner tt --samples 2 -j 3`, with the skew read from the search run's STROBE, STROBE_D and PULSE edges in cycles 9 and 10.
