# ctdsm: continuous-time delta-sigma modulator with fixed-length RZ feedback

ctdsm is a second-order, 1-bit, continuous-time delta-sigma modulator hard macro on SKY130 for an
always-on voice-wake front end. It samples at 5.12 MHz, converts a 20 kHz band (an oversampling
ratio of 128), and runs from one supply of 1.62 to 1.98 V between -20 and 100 C. Full scale is
1.0 V peak differential.

Its feedback DAC sends fixed-length return-to-zero (FLRZ) pulses. The rising clock edge starts each
pulse after a short fixed delay that lets the quantizer settle. An RC charge and discharge pair and
a continuous-time comparator end it 78 ns later, and the pulse's own end resets the RC pair. The
falling clock edge drives nothing in the pulse path, so neither the clock's duty cycle nor its
pulse-width jitter reaches the feedback charge. Clock jitter moves only the pulse's position, which
the loop shapes to first order.

The pulse generator, its trim bank and the DAC cells form the drawn core. It is drawn by a script,
checked (DRC and LVS) and extracted, and every figure below that depends on it is taken on the
extracted leaves.

## Block diagram

```
             Rin        C1                   R2        C2 + Rz
 INP ──/\/\──┬──────────||──────┐    ┌──/\/\──┬─────────||─/\/\──┐
 INN ──/\/\──┤  ┌────────────┐  │    │        │  ┌────────────┐  │   ┌────────────┐
             ├─▶│ ota1, CMFB ├──┴─x1─┘        ├─▶│ ota2, CMFB ├──┴x2▶│ quantizer  ├──▶ D ──▶ DOUT
             │  └────────────┘  integ1           └────────────┘     │ StrongARM, │
             │                                      integ2          │ SR latch   │
             │                                                      └─────▲──────┘
             │  ┌────────────────┐   UP, DN, DUMP  ┌──────────────────┐   │ CLK
             └──┤ dac_cell       │◀────────────────┤ flrz_pulse,      │◀──┴── CLK, D
      vgp, vgn  │ (P source,     │                 │ trim_bank        │◀───── TRIM[4:0], TRIM_HALF, STROBE
                │  N sink)       │                 └──────────────────┘──── PULSE, STROBE_D, TOO_LONG
                └────────────────┘   flrz_core
       bias: IBIAS ─▶ ib_ota1, ib_ota2, ib_flrz, ib_dac
```

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit 8c670ac on this
machine, with `../shared` beside it and an empty HOME (`signoff run` on `signoff/ctdsm.toml` and on
`signoff/flrz_core.toml`). Both ended in SIGNOFF PASS, and `signoff/pending` holds no rows. The
corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high resistors and capacitors) and fast (ff,
1.98 V, 100 C, low resistors and capacitors). The limits are the specification's.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| SNDR at -6 dBFS, worst of five tones | at least 78 dB | 81.5 dB | fast | model |
| SNDR, stretch row | at least 82 dB | 81.5 dB, not met | fast | model |
| SNDR lost to 200 ps rms clock jitter | at most 1.5 dB | 0.37 dB | fast | model |
| Model against transistors, DC mean at 0.25 FS | at most 0.5% FS | 0.097% FS | slow | model and transistors |
| DC error at 0.25 FS, at tt and at every corner | at most 1% FS | 0.34% FS | tt | transistors, extracted core |
| Integrator outputs from either rail, at tt and at every corner | at least 0.2 V | 0.49 V | slow | transistors, extracted core |
| Start-up after a 2 us supply ramp (common modes within 20 mV, full-width pulses) | at most 64 cycles | 15 cycles | slow | transistors, extracted core |
| Supply power at tt | at most 800 uW | 693 uW | tt | transistors, extracted core |
| Phase margin, first integrator, differential | at least 55 deg | 62.5 deg | fast | transistors, extracted DAC cells |
| Phase margin, first integrator, common mode | at least 55 deg | 63.4 deg | fast | transistors, extracted DAC cells |
| Phase margin, second integrator, differential | at least 55 deg | 76.7 deg | fast | transistors |
| Phase margin, second integrator, common mode | at least 55 deg | 68.4 deg | fast | transistors |
| Input-referred noise, 20 Hz to 20 kHz, 100 C | at most 16 uVrms | 14.9 uVrms | slow | .noise estimate, extracted DAC cells |
| Pulse width after trim, 1.62 to 1.98 V | within 2% | 1.08% | tt | extracted core |
| The same over 20 mismatch samples | within 2% | 1.49% | tt, sample 2 | extracted core |
| Pulse width before trim, middle code | reported | 34.9% | slow | extracted core |
| Spread before trim over the 20 mismatch samples | reported | 1.5% (6.2 to 7.7% from 78 ns) | tt | extracted core |
| Trimmed width drift to -20 C or 100 C | reported | 4.45% | slow | extracted core |
| Charge per pulse, clock duty 40% to 60% | at most 0.5% | 0.064% | fast | extracted core (both configurations) |
| Codes spare at either end of the bank, corners and samples | at least 2 | 4 | slow | extracted core |
| Trim search, failed checks; outputs unknown after reset | 0; 0 | 0; 0 | | `trim_sar` in Icarus |
| `trim_sar` routing violations; worst slack at slow and fast, 5% derate | 0; at least 0 ns | 0; 0.83 and 0.21 ns | | stock OpenROAD flow |
| DRC, LVS and extraction of the three drawn leaves | clean, match | clean, match | | `signoff/flrz_core.toml` |

"Extracted core" means that the drawn pulse generator, trim bank and DAC cells were simulated from
their extracted layout (capacitance only), with the OTAs, the quantizer and the bias cell from their
schematics with estimated wire loads. The sign-off command labels such a mixed run "on the
schematic", because not every cell in it is drawn. The model takes its parameters from block runs
at each corner on the same circuits. The stretch row is not met: the model gives 81.9 dB at tt,
82.5 dB at slow and 81.5 dB at fast. `doc/datasheet.md` holds the same figures with their ranges.

## Cells

| Cell | File | Contents |
|---|---|---|
| `ota1` | `cells/ota1.spice` | Fully differential two-stage Miller OTA with resistive CMFB, NMOS input pair sized for noise |
| `ota2` | `cells/ota2.spice` | The same topology, sized for power |
| `integ1`, `integ2` | `cells/integ1.spice`, `cells/integ2.spice` | Each OTA with its resistors and capacitors |
| `quantizer` | `cells/quantizer.spice` | StrongARM comparator, NAND SR latch, DOUT buffer |
| `bias` | `cells/bias.spice` | Degenerated, cascoded mirrors that split IBIAS into the blocks' bias currents |
| `flrz_pulse` | `cells/flrz_pulse.spice` | Start delay, RC pair, CT comparator, run latch, steering gates, strobe replica and the trim's sampling flip-flop (drawn) |
| `trim_bank` | `cells/trim_bank.spice` | 5-bit binary MIM bank on both timing nodes and the half-LSB unit (drawn) |
| `dac_cell` | `cells/dac_cell.spice` | Degenerated, cascoded P source and N sink with their steering switches and filtered gate bias (drawn) |
| `flrz_core` | `cells/flrz_core.spice` | The three drawn leaves, with estimated wire loads on the nets between them |
| `ctdsm` | `cells/ctdsm.spice` | The macro's top level |

Every cell is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.
Devices were sized from the gm/ID and delay tables in `sizing/tables/`, which `make tables`
regenerates with ngspice. The loop's coefficients come from `python/ctdsm/loopdesign.py`, which maps
a second-order NTF exactly onto the FLRZ pulse with the `control` package. The NTF is designed for
integrator RC products 1/0.9 of nominal, so that the slow corner's long RC and the fast corner's short
one both leave the ideal loop a mean SQNR above 84 dB at -6 dBFS. `make coefficients` measures both
ends from the kit's passives and prints every tone.

## Layout

The FLRZ core is drawn as three leaves with the schematic's boundaries, so that the noise bench can
hold the extracted DAC cells on through their own ports and the pulse generator's timing nodes stay
ports. `make layout` runs `layout/flrz_core.py`, which draws each leaf with gdstk from the kit's devices
(Magic's own generators, run in batch, or the kit's layer rules for the bank's MIM units), writes
`build/gds/CELL.gds`, and places the three side by side for the picture. No GDS is committed.

![FLRZ core layout](doc/flrz_core_layout.png)

The picture is generated by `make layout-png` (`layout/picture.py`); the leaves' sizes and areas
from LVS are under More results. The leaves are matched as follows.

| Leaf | Matching |
|---|---|
| `trim_bank` | An 8 x 8 array in four quadrants, ta in two diagonal ones and tb in the others, mirrored, in a ring of dummy units. Bits 2 to 4 have their centroid at the array's centre on both sides. The timing nodes are on the bottom plates and each switch node on short metal4 lines to its top plates. |
| `flrz_pulse` | RA and RB interdigitated in one row of stripes (ABBA) with dummies at both ends, the comparator's input pair and second stage ABBA, the loads interleaved, and the strobe replica drawn as a copy of the start delay with copies of its loads. |
| `dac_cell` | The P reference, source and turnaround as 17 units of one mirror in one row (D R O T O R T R O R T R T R T O O R D, with D a dummy, R the reference, O the output source and T the turnaround), the N reference and sink likewise in a row of 13, each unit beside its own degeneration resistor, and the steering switches mirrored between vgp and vgn. |

## Loop model

`model/ctdsm_model.sv` is a real-number SystemVerilog model of the whole loop, written as its circuit
equations: the two inverting integrators with their RC products, Rz's zero, each OTA as a DC gain
with one pole and an output clipped at its swing, the quantizer with its offset, and the DAC pulse
from td to td + Tp + dw at the measured Idac. Clock jitter moves the sampling instant and the pulse's
start together, the width error dw is drawn every cycle, and the first integrator's input-referred
noise is added at the input as seeded white noise of the density that `.noise` gives. Each of these
has its own seeded random stream. The model steps 64 times a clock period with the exact matrix
exponential of the linear loop, and places the pulse's edges inside a step by their share and
centroid. It runs in Verilator, which takes about 2 s for 65,536 cycles where Icarus took 78 s;
both give the same bits. `python/ctdsm/model.py` compiles and runs it, and `tests/test_model.py`
checks its NTF against the one that `control` computes for the same coefficients.

The `model` bench takes every parameter from runs that it makes itself at the corner, on the
extracted core, and prints each one (`param_*`). The runs are in `python/ctdsm/blockruns.py`, so that
the `loop` bench makes the same ones, and they run in two workers: the trimmed core and its crossing
in one, the others beside them. Each deck is a plain deck under `benches/`.

| Parameter | Block run |
|---|---|
| Rin C1, C1, OTA1's gain and bandwidth | AC of `integ1` with `integ2`, the quantizer and the idle `dac_cell` as loads, fitted from 1 Hz to 5 MHz; C1 from a current into the summing nodes |
| R2 C2, Rz C2, OTA2's gain and bandwidth | AC of `integ2` with the quantizer as its load, fitted the same way |
| Output swings | DC of each integrator driven to its rails both ways |
| Idac, td, Tp | The second pulse of a running clock in a core run at the corner (`benches/core.sp`), at the code that the Python SAR search finds at 27 C and 1.8 V (the rule that `trim_sar` follows), with TRIM_HALF high; Tp is the charge over the DAC current |
| Width jitter sigma_w | `.noise` of the extracted `flrz_pulse` and `trim_bank` with ta and tb held at the crossing and trimmed to the comparator's trip, integrated from 1 kHz to 10 GHz over the gain, with kT/C of both timing nodes (their capacitance from the ports' AC current), over the pair's slope at the crossing in the core run |
| Input noise density | The noise bench's own deck at the corner's temperature, folded as that bench folds it, over the band |
| Quantizer offset | A 30-cycle ramp of +-3 mV up and down |

It then runs the model for 65,536 cycles at -6 dBFS at five tones (1.0, 3.7, 7.0, 9.9 and 14.0 kHz)
with every noise source on, again without the width jitter, and again with 200 ps rms of clock
jitter, and for 64 + 256 cycles at 0.25 FS DC. `sndr` is the worst tone, because the loop is tonal.
The loss to clock jitter is a difference of two noisy SNDRs, which one seed spreads over about a
decibel, so each tone is also run with three more seeds with and without the clock jitter, each
tone's SNDR is pooled over the four records' noise power, and `jitter_loss` is the largest loss of
any tone. The model bench runs no transistor loop. The `loop` bench, which runs the transistor loop
anyway, makes its own block runs and runs the model at 0.25 FS DC in a second worker at the same
code, and `model_agreement` compares the two sinc-squared means.

## Trim search

`rtl/trim_sar.sv` is the production trim search. It takes two clock cycles for each bit, since the
pulse of the cycle in which TRIM changes may start before the bank has settled, and reads TOO_LONG,
which the core's own flip-flop latches at td + 78 ns, at the edge after the next pulse. A search
takes 11 cycles. The `trim` bench co-simulates it with the extracted core in ngspice
(`python/ctdsm/cosim.py`: `d_cosim` running Icarus, with CLK and TOO_LONG through `adc_bridge` and
every trim line driven from a `dac_bridge` through a pair of kit inverters), and so does the `loop`
bench, which prints that its code came that way. The search checks that the code it read equals a
replay of the TOO_LONG values that `trim_sar` saw. Every width that the trim bench prints is that of
the second pulse of a running clock, the pulse that the search judges, and the search's own last
pulse, the second with the final code and TRIM_HALF high, is printed beside it (`pw_search_ns`).
The width before the trim is the first that the search judges, at the middle code 16 with TRIM_HALF
low. `doc/failures/trim-judged-pulse.md` explains why the residue can pass half an LSB by the strobe
replica's skew.

The `logic` bench runs `tb/trim_sar_tb.sv` in Icarus around a model of the core whose width follows
the code by the slope, offset and half step of three runs of the extracted core at tt. It checks the
final code for widths on both sides of each of the 31 steps and at the measured offset, TRIM_HALF in
search, done and fuse states, FUSE passed through and DONE, and prints the number of failed checks.
`tb/trim_sar_reset_tb.sv` counts outputs that are unknown after reset. The `flow` bench runs the
kit's stock OpenROAD flow (ORFS, sky130hd) on `trim_sar` through `benches/flow.py` and `flow/`, with
CORNERS slow and fast and a 5% derate, then times the routed block at each corner with only its own
Liberty file loaded.

![trim_sar, routed](doc/trim_sar_layout.png)

## Ports

The macro's ports and those of `trim_sar`, the operating conditions, the IBIAS source that the
macro needs and the trim procedure for production are in `doc/datasheet.md`.

## More results

In the CI run of 8c670ac, `signoff run signoff/ctdsm.toml` caught its three planted faults
(`trim_msb_half` by `pw_trimmed`, `rz_decade_low` by `sndr`, and `sar_keeps_wrong_bit` by
`logic_bench`), and `signoff run signoff/flrz_core.toml` passed DRC (the kit's KLayout deck and
Magic's full rules), LVS and extraction of each leaf, `charge_duty` on the drawn core alone, and
caught its fault `bank_missing_via` by LVS. The same run printed these figures, which no row judges:

| Figure | tt | slow | fast |
|---|---|---|---|
| Trim code (the search through `trim_sar` at 27 C and 1.8 V) | 12 | 4 | 26 |
| Residue after trim at 1.8 V | -0.72% | +0.32% | -0.76% |
| Start delay td | 8.13 ns | 10.44 ns | 6.26 ns |
| Width jitter sigma_w (.noise estimate) | 10.0 ps | 9.9 ps | 11.2 ps |
| SNDR with the width jitter off, worst tone (model) | 83.0 dB | 83.0 dB | 82.7 dB |
| First integrator, differential gain margin (lower of both DAC states) | 8.1 dB | 7.0 dB | 9.8 dB |
| Second integrator, differential gain margin | 27.5 dB | 32.6 dB | 22.1 dB |
| OTA1's least output-device current over the record | 22.2 uA | 19.2 uA | 24.6 uA |
| Supply power (the row bounds it at tt only) | 693 uW | 562 uW | 860 uW |

Over the 20 mismatch samples every search ended at code 12 or 13, with residues from -1.17% to
+1.09%. Sample 2 lands slightly past half an LSB because its strobe replica is 89 ps faster than its
start delay, and its code 13 gave 77.958 ns, 1 ps past the threshold that the replica set
(`doc/failures/trim-judged-pulse.md`). The first integrator's differential gain margin is the
thinnest figure of the design. It is not a row, and it holds above 7 dB at every corner, with the DAC
cells dumping and conducting.

The first release's benches were also run on the leaves' schematics, one corner at a time, with
`signoff sim signoff/ctdsm.toml BENCH --corner CORNER --schematic --samples 0` on commit 8cb4b80,
before the model and the logic existed (the mismatch run was not repeated on the schematic). Where the
schematic's worst figure differed from the extracted one by more than a tenth of the limit:

| Row | Extracted core (CI of 9ffbb2d) | Schematic |
|---|---|---|
| dc_error_tt | 0.30% FS | 0.19% FS |
| dc_error | 0.30% FS (tt) | 3.90% FS (fast) |
| headroom_tt | 0.56 V | 0.58 V |
| pw_trimmed | 1.08% (tt) | 13.95% (fast) |
| trim_range | 4 codes (slow) | 0 codes (fast) |

The bank is spanned for the drawn core, whose wiring adds about 90 fF to each timing node. A drawn
leaf's schematic carries no estimated wiring, so on the schematic the pulses run short and the search
at fast runs out of range at code 31. The figures on the extracted core are the ones that count.

### Layout

The CI run of 8c670ac gave these figures of the three leaves, the same as the first release's.

| Leaf | Size | Area from LVS | Wiring from extraction | DRC, LVS |
|---|---|---|---|---|
| `dac_cell` | 225.0 x 210.3 um | 47,309 um2 | 6,104 fF | clean, match |
| `flrz_pulse` | 173.5 x 89.1 um | 15,456 um2 | 1,289 fF | clean, match |
| `trim_bank` | 48.4 x 52.1 um | 2,521 um2 | 226 fF | clean, match |

The three leaves hold 65,300 um2; placed side by side with 20 um between them they span
486.9 x 210.3 um. The DAC's wiring figure includes about 79 fF that Magic books between the plates of
each 30 um filter capacitor, on top of the device itself.

### Crossings

`make crossings` ran each block's shortest bench (stab1, stab2, noise, trim, duty, quantizer and bias)
once at eight crossings of the ranges on commit 8cb4b80, with the core extracted: ss, ff, sf and fs
against high and low passives, at 1.62 V hot and cold and at 1.98 V cold. The whole table is
`doc/crossings.md`. An earlier run, on a bank of 2.75 um units, found low passives one code from the
end of the bank and 1.59% left after trim with high passives, so the bank was re-spanned
(`doc/failures/flrz-trim-span-extracted.md`) and the run repeated. In that run every row held at
every crossing:

| Row | Limit | Worst over the crossings | Where |
|---|---|---|---|
| pm_int1_dm, pm_int1_cm | at least 55 deg | 61.1 deg, 63.0 deg | fs, 1.62 V, 100 C, low passives |
| pm_int2_dm, pm_int2_cm | at least 55 deg | 75.6 deg, 67.8 deg | fs hot; ss, 1.62 V, -20 C, low passives |
| noise | at most 16 uVrms | 14.94 uVrms | ff, 1.98 V, -20 C, high passives (noise at 100 C) |
| pw_trimmed | at most 2% | 1.55% | sf, 1.62 V, -20 C, high passives |
| trim_range | at least 2 codes | 3 codes (code 3) | ff with high passives |
| charge_duty | at most 0.5% | 0.064% | ff, 1.98 V, -20 C, high passives |

The trim runs at 27 C and 1.8 V whatever the crossing, so its figures follow process and passives
only. The bank's ends are set by the passives rather than by the process, since IBIAS, and with it
the comparator's speed, follows the resistors: high passives trim to codes 3 and 4 and low passives
to 26 to 28. The quantizer decided a 1 mV input in at most 1.84 ns (ss, -20 C, low passives), well
inside the start delay. The IBIAS pin reached 1.33 V at ss, 1.62 V and -20 C with low passives,
which leaves an external source 0.29 V at 1.62 V; the datasheet gives that figure.

## Using the project

You need the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its XSPICE code models
(`d_cosim` and `ivlng`), Icarus Verilog 13, Verilator 5, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, Python 3.11 with `venv`, GNU Make,
and `signoff`, the sign-off command of this machine, which the project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | Creates `.venv` with the pinned packages of `requirements.txt`, prints the loop coefficients, draws the core's three leaves, then trims the pulse width and runs the whole modulator at the typical corner with a DC input of 0.25 FS, and prints its DC result and the start of the bitstream |
| `make test` | Runs the Python tests, draws the core, then `signoff run` on every configuration in `signoff/` side by side, then prints `signoff/pending` and the cost table of the run |

`.ci/run` installs what is missing, checks that the layout and logic tools and `$FLOW_HOME` are on the
machine, and calls `make test`. gdstk, which draws the layout, is one of the pinned packages.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | Draws `flrz_pulse`, `trim_bank` and `dac_cell` into `build/gds/` |
| `make layout-png` | Draws the core and renders `doc/flrz_core_layout.png` |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges, one worker a run on 8 cores, and writes `doc/crossings.md` |
| `make tables` | Regenerates the gm/ID and delay tables in `sizing/tables/` |
| `make logic`, `make flow` | Runs the `logic` or `flow` bench alone |
| `make flow-png` | Runs the flow and renders `doc/trim_sar_layout.png` (needs `$PYTHON_EXE` with KLayout's module) |
| `make widths` | Measures the pulse width at every code on the extracted core at tt, slow and fast (`signoff/datasheet/ctdsm.toml`) and plots `doc/pulse_width_vs_code.png` |
| `make model-plots` | Plots the model's spectrum and SNDR against level into `doc/` from the model bench's folders of the last `signoff run` |
| `make cost` | Prints the core-minutes of every item of the last `signoff run` from its run folders (`python/ctdsm/cost.py`) |

While you design, run one bench at one corner, for example
`signoff sim signoff/ctdsm.toml stab1 --corner slow --out build/sim -j 1`.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| `loop` | command, `benches/loop.py` with `benches/loop.sp` | Trim search through `trim_sar` at 27 C and 1.8 V, then the whole modulator from a supply ramp with every node at 0 V, a DC input of 0.25 FS, 64 + 256 cycles; in a second worker the model's block runs and the model at 0.25 FS DC for the agreement |
| `stab1`, `stab2` | deck | Loop gain of each integrator in its own network and loads, differential and CMFB, by Middlebrook's method; `stab1` loads the summing nodes with `dac_cell` dumping and conducting, and judges the lower margin; both print the gain margins |
| `noise` | deck with `benches/noise_post.py` | `.noise` of the first integrator with Rin, the bias cell, the testbench's IBIAS source and the DAC cells held on |
| `trim` | command, `benches/trim.py` with `benches/trim_search.sp` and `benches/core.sp` | Search through `trim_sar` co-simulated with the core at 27 C and 1.8 V, then the width of the second pulse of a running clock at 1.62, 1.8 and 1.98 V and at -20 and 100 C; prints the code, its distance from the bank's ends and the signed residue |
| `duty` | deck | Charge per DAC pulse into the first integrator as the clock's falling edge moves from 40% to 60% duty; it also runs alone on the drawn core in `signoff/flrz_core.toml` |
| `quantizer`, `bias` | deck | Characterisation of those cells; no row uses them |
| `model` | command, `benches/model.py` | Block runs at the corner in two workers, then the loop model at -6 dBFS and 0.25 FS DC |
| `logic` | command, `benches/logic.py`, no corners | `trim_sar`'s self-checking testbench and reset test in Icarus |
| `flow` | command, `benches/flow.py`, no corners | The stock OpenROAD flow on `trim_sar`, with routing violations and the slack at slow and fast |

The noise bench finds the DAC's output devices by their nets (sno, xno, no, spo, xpo, po), which
survive extraction, and counts their white noise at the pulse duty (78 ns of
195.3 ns). Noise that the decision D chops, which is the flicker noise of those devices and every
noise on the DAC's gate lines, counts at the signal's share at -6 dBFS. ngspice has no periodic
noise analysis, so these figures are estimates from `.noise`.

## Mismatch

Only the trim bench runs a fixed-seed mismatch run (20 samples at tt), because the pulse width after
trim is the one figure that depends on matched pairs with no loop around them: the comparator's
input pair, the timing resistors and capacitors, the bank's units, and the start delay against its
strobe replica. The rows pw_trimmed_mismatch, pw_untrimmed_mismatch and trim_range_mismatch are
judged on it. The other rows are not run with mismatch, for these reasons. The DC error sees mismatch only
as OTA1's input offset, estimated at about 0.3 mV rms (0.03% of full scale) for its 384 um2 input
pair, and as a gain error of the DAC's mirrors, whose units are interleaved in common centroid;
neither was simulated with mismatch. The phase margins, the noise, the headroom and the power are
set by process, supply and temperature, which the corners and crossings cover, and an offset of a
few mV does not move them. The charge per pulse against duty is a difference within one die.

## Cost

The CI run of 8c670ac took 18.5 min of wall time on this machine's 8 cores, and its run folders
add up to 118.3 core-minutes (`make cost`, which `make test` runs last). The two configurations run
side by side: `signoff/ctdsm.toml` took 784 s for its rows and 259 s for its three faults, and
`signoff/flrz_core.toml` ran beside it. The first release took 73 min and about 450 core-minutes.
At 118 core-minutes a machine of 2 cores would need about an hour. The budget is set for the whole
macro drawn, so it holds 27 core-minutes for the macro's own checks and loop, which do not exist yet.
`doc/signoff-cost.md` holds the profiles and every change with its figures before and after.

| Item | Budget, core-minutes | CI run of 8c670ac | Core-minutes a run |
|---|---|---|---|
| `loop`: search, 64 + 256 cycles, and the agreement's block runs and model run in a second worker | 33 (8 + 3 a corner) | 31.0 | tt 10.2, slow 10.4, fast 10.3 |
| `model`: block runs on two workers and the model runs | 24 | 10.4 | 3.5 a corner, 2.3 min of wall |
| `trim` at three corners and its 20-sample mismatch run | 36 (2 a corner, 1.5 a sample) | 44.1, missed | 1.9 to 2.0 a corner, up to 2.3 a sample |
| Plain decks (`stab1`, `stab2`, `noise`, `duty`) | 15 | 5.8 | `duty` 1.4 to 1.6 a corner |
| `logic` and `flow` | 5 | 2.1 | 0.7 and 1.4 |
| Planted faults | 30 | 16.0 | `rz_decade_low` 9.6, `trim_msb_half` 5.4, `sar_keeps_wrong_bit` 0.6, `bank_missing_via` 0.4 |
| DRC, LVS and extraction of the drawn leaves, and `duty` on the drawn core | 20 | 9.0 | 0.6, 0.4 and 0.4, `duty` 2.5 a corner |
| The drawn macro: its checks and its `loop` row | 27 | not drawn yet | |
| Build, virtual environment and tests | 5 | not timed apart; the tests took 48 s | |
| **Sum of run times** | **200** | **118.3** | |
| **Whole CI, wall, 8 cores** | **30 min** | **18.5 min** | |

The core-minutes of `loop`, `model` and `trim` are the CPU time that each bench prints
(`bench_cpu_s`, its own and its runs'), the others the wall time of their run folders. In CI every
core is busy, so a bench runs slower there than on a quiet machine: `loop` took 10.2 to 10.4 min
of wall a corner in CI and 8.2 min at tt, slow and fast alone, against its budget of 8 min.

Two budgets are missed, each after three recorded attempts. The trim bench's mismatch samples take
up to 2.3 core-minutes against 1.5: the search took KLU and a step limit of 0.5 ns (118 s to 57 s),
the width runs took KLU, the same step limit and `trtol=1` (18 s to 10 s a run, now two cycles each),
and the width before trim now comes from the search's first judged pulse in place of a run of its
own. `loop` takes 8.2 min a corner on a quiet machine against 8: KLU and device bypass took its
transistor loop from 793 s to 435 s, while a longer step limit, `trtol=1`, Newton tolerances, a
shorter ramp and fewer saved nodes either moved its figures or saved nothing. Merging the extracted
cells' parallel fingers would save about a fifth more, but it would simulate other devices than the
extraction's, so it was not taken. Both benches stay inside the sum.

## Design notes

`doc/design_review.rst` keeps the findings of the plan's review and the run that covers each.
`doc/failures/` holds a short note on each design failure met so far, with its cause and fix.
`doc/crossings.md` holds the table that `make crossings` writes, failures too.
