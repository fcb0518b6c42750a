# Sign-off cost

The sign-off's time goes into transient runs of the extracted core, and in those runs into device
evaluation. The extraction keeps every finger and every common-centroid unit as its own device, so
`flrz_pulse` simulates 219 transistors (39 in its schematic) and `dac_cell` 131 (20), and the matrix
load takes about 60% of a transient, the factor 15 to 22%. The runs below profile each long bench at
tt with ngspice's `rusage` counts, and list every change with the figures before and after. A change
was taken only where it moved no figure of its bench by more than a tenth of its margin at tt.

Unless stated, runs were made at tt on one ngspice thread, on this 8-core machine while other runs
shared it, so seconds scatter by 10 to 40%; the counts of points and iterations do not.

## Transistor loop

The first release's `loop` took 16 min at tt (`signoff sim signoff/ctdsm.toml loop --corner tt`):
142 s for the co-simulated search and 793 s for the loop of 64 + 256 cycles, which counted 108,702
accepted and 23,523 rejected points and 476,191 Newton iterations, about 4.4 an accepted point.
Every rejection is on truncation error; no point failed to converge, and `itl4`, `vntol` and
`abstol` changed nothing. 55% of the accepted points sit at the 1 ns step limit in the quiet parts
of each cycle and carry 26% of the iterations. The rest go to the circuit's own edges, per cycle of
a 40-cycle copy of the deck:

| Phase after the rising clock edge | Iterations a cycle | Share |
|---|---|---|
| 0 to 2 ns: clock rise, StrongARM decision | 102 | 6% |
| 6 to 12 ns: start delay, run latch, steering, DAC on | 353 | 22% |
| 84 to 92 ns: comparator trip, latch reset, dump, RC reset | 382 | 24% |
| 97 to 110 ns: clock fall, quantizer reset | 258 | 16% |
| Quiet stretches at the step limit | 423 | 26% |
| The rest | 106 | 7% |

The deck has no XSPICE bridge. The clock source's four breakpoints a cycle reset the order and the
step, and the supply ramp before the first edge is 2% of the record. The 14 saved vectors take about
3 s to write and read.

The step limit sets the pulse width. Over 40 cycles the mean width was 77.27 ns at 0.5 ns, 77.09 ns
at 1 ns, 76.70 ns at 2 ns and 74.21 ns at 3 ns, against 77.44 ns with `trtol=1`. That error sits in
the start delay and the comparator's slow response, and it is why the first release's trial at 5 ns
moved `dc_error` from 0.30 to 0.94% FS. The loop keeps 1 ns. Its own pulses are therefore about
0.35 ns shorter than a converged run's, about 0.1% FS of DC error, which the agreement with the model
(whose pulse comes from a converged core run) includes.

| Change (folder under `build/loopwork/`) | Loop | dc_error | headroom | startup | power | Taken |
|---|---|---|---|---|---|---|
| first release, Sparse (`build/prof/loop`) | 793 s | 0.303% FS | 0.558 V | 7 | 693.27 uW | |
| `klu` (`f320_klu`, run beside three others) | 734 s | 0.279% FS | 0.563 V | 7 | 693.30 uW | yes |
| `klu bypass=1` (`f320_klu_bypass`) | 496 s | 0.291% FS | 0.594 V | 7 | 693.29 uW | yes |
| step limit 2 ns or `trtol=1` (40 cycles) | | pulse 0.39 ns shorter, or 1.6 times the iterations | | | | no |

Bypass is set in the loop's deck alone, because it moved the duty bench's charge and the trim's
widths. The loop is chaotic, so two runs that differ only in how the first edge's time is written
gave 0.291 and 0.339% FS and 0.594 and 0.572 V: a single comparison cannot resolve shifts smaller
than a tenth of those margins. Merging the extracted cells' parallel fingers into one device would
save another 21%, but it would simulate other devices than the extraction's, and give parallel
units one mismatch draw, so it was not taken.

The bench now runs the search, then the loop in one worker while a second runs the model's own block
runs and the model at 0.25 FS DC for the agreement. At tt it took 493 s (58 s search, 435 s loop) and
553 s of CPU, at slow 491 s and at fast 496 s (`signoff sim signoff/ctdsm.toml loop --corner C`), so
it misses its 8 minutes a corner by about 13 s.

## Trim search and trim bench

The co-simulated search runs 13 cycles of the core. Its deck, the first release's `.tran 0.1n`,
caps the step at 0.1 ns:

| Search (folders under `/tmp/prof`, copies of one run's deck) | Accepted | Rejected | Iterations | Analysis | Load |
|---|---|---|---|---|---|
| first release, Sparse, 0.1 ns | 28,886 | 2,633 | 80,418 | 115 s | 72 s |
| `klu` | 28,888 | 2,618 | 80,372 | 96 s | 64 s |
| step limit 0.5 ns | 11,318 | 3,098 | 46,131 | 67 s | 43 s |
| `klu`, step limit 0.5 ns (taken) | 11,322 | 3,106 | 46,164 | 55 s | 37 s |

With KLU and 0.5 ns every width of the search at tt moved by at most 11 ps, and every TOO_LONG and the
code stayed the same. `trtol=1` changed nothing in this deck, and its summing-node currents are not
accurate at 0.5 ns (the charge of a pulse came out at half), so the search is used for its decisions
and widths only.

The width runs of the trim bench now run two cycles (the measured pulse is the second of a running
clock, `failures/trim-judged-pulse.md`). Without XSPICE in the deck, a step limit of 0.5 ns moved the
pulse's start by 0.1 ns and its width by up to 0.25 ns; with `trtol=1` it stays within 3 ps of the
width, 13 ps of the start and 11 ps of the charge at tt, and within 7, 20 and 5 ps at slow, of a run
in 0.1 ns steps (`build/mine/m12_*`, `build/mine/slowacc`). A run of two cycles then takes 10 s against
18 s. The width before the trim is now the search's first judged pulse, at the middle code 16 with
TRIM_HALF low, in place of a run of its own.

The trim bench took 109 to 129 s a corner at tt, slow and fast, and 140 s a mismatch sample with
three samples side by side (`signoff sim signoff/ctdsm.toml trim --corner C`), against 3 min 49 s at
tt before. It meets its 2 minutes a corner and misses its 1.5 minutes a sample.

## Model bench

The model bench no longer runs a transistor loop. Of its block runs, the crossing's trip took 183 s
in a `dc` sweep of 1,001 points, each of which fell back to gmin stepping; three nested sweeps of 21,
21 and 11 points give the same trip, gain, capacitances and noise in 7.4 s. Folding the noise listing
took 3.2 s and now takes 0.03 s. The block runs run in two workers (the trimmed core and its
crossing, beside the integrators, the noise run and the quantizer), and the model's runs two at a
time. The bench took 93, 94 and 103 s at tt, slow and fast (`build/modelwork/`), and 130 s at slow
with the clock-jitter runs pooled over four seeds (217 s of CPU).

## Plain decks

Only `duty` costs much: 186 s at tt with twelve runs in 0.1 ns steps. KLU gave 169 s with every
printed charge the same. A step limit of 0.5 ns alone moved the pulse's end by 0.2 ns and the
spread of the charge from 0.038% to 0.28%; with `trtol=1` as well it took 87 s, and moved the spread
to 0.052%, the charge by 0.013% and the pulse's end by 11 ps, inside a tenth of the row's margin
(0.046%). `stab1` takes about 8 s, `stab2` 2 s, `noise` 3 s, `quantizer` 9 s and `bias` 0.5 s, and
KLU saved nothing in `stab1`.

The cost of the whole sign-off from its CI run is in the README's cost table, which `make cost`
writes from the run folders.
