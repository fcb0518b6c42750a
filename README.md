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

| Cell | File | Contents |
|---|---|---|
| `ota1` | `cells/ota1.spice` | Fully differential two-stage Miller OTA with resistive CMFB, NMOS input pair sized for noise |
| `ota2` | `cells/ota2.spice` | The same topology, sized for power |
| `integ1`, `integ2` | `cells/integ1.spice`, `cells/integ2.spice` | Each OTA with its resistors and capacitors |
| `quantizer` | `cells/quantizer.spice` | StrongARM comparator, NAND SR latch, DOUT buffer |
| `bias` | `cells/bias.spice` | Degenerated, cascoded mirrors that split IBIAS into the blocks' bias currents |
| `flrz_core` | `cells/flrz_core.spice` | `flrz_pulse` (start delay, RC pair, CT comparator, run latch, steering gates, strobe replica and trim flip-flop), `trim_bank` (5-bit MIM bank and half-LSB unit) and `dac_cell` (degenerated, cascoded P source and N sink with their filtered gate bias) |
| `ctdsm` | `cells/ctdsm.spice` | The macro's top level |

Every cell is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.
Devices were sized from the gm/ID and delay tables in `sizing/tables/`, which `make tables`
regenerates with ngspice. The loop's coefficients come from `python/ctdsm/loopdesign.py`, which maps
a second-order NTF exactly onto the FLRZ pulse with the `control` package.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | One supply for analog and logic |
| INP, INN | input | VCM +- 0.5 V at full scale | Signal, through the on-chip 50 kOhm input resistors |
| VCM | bias input | 0.9 V | Common mode of both integrators and the DAC's dump node |
| IBIAS | bias input | 10 uA into the macro at 27 C, pin at 1.16 to 1.32 V | Master bias. It must be a reference voltage across a res_high_po of twice Rin, so that the DAC current tracks Rin, falling by 0.565e-3/K from 27 C (about -1.1e-3/K in all), which holds the full-scale gain over temperature. The source needs 0.3 V of compliance at 1.62 V. |
| CLK | input | 5.12 MHz, 40 to 60% duty | Sample clock; only its rising edge is used |
| TRIM[4:0], TRIM_HALF | input | CMOS | Pulse-width trim code and the half-LSB unit |
| STROBE | input | CMOS | Trim strobe from the tester, 78 ns after CLK rises |
| DOUT | output | CMOS | Bitstream, valid from the pulse's start until the next rising CLK edge |
| PULSE, STROBE_D | output | CMOS | The DAC pulse and the strobe after the replica delay, for observation |
| TOO_LONG | output | CMOS | PULSE sampled by STROBE_D in the core: high when the pulse is longer than 78 ns |

## Results

All figures below come from one `signoff run signoff/ctdsm.toml`, run by `.ci/run` in a fresh clone
of commit afe1cb4 on this machine. Every analog block was simulated from its schematic, since nothing
is drawn yet; the limits are the specification's. The rows that the model, the trim search's logic
and its flow judge are open, and stand in `signoff/pending`.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| DC error at 0.25 FS, typical (dc_error_tt) | at most 1% FS | 0.048% FS | tt | | met, schematic |
| DC error at 0.25 FS (dc_error) | at most 1% FS | 0.23% FS | slow | 0.024 to 0.23 | met, schematic |
| Integrator output headroom, typical (headroom_tt) | at least 0.2 V | 0.58 V | tt | | met, schematic |
| Integrator output headroom (headroom) | at least 0.2 V | 0.47 V | slow | 0.47 to 0.58 | met, schematic |
| Start-up after the supply ramp (startup) | at most 64 cycles | 12 cycles | slow | 4 to 12 | met, schematic |
| Supply power at typical (power) | at most 800 uW | 665 uW | tt | | met, schematic |
| First integrator, differential phase margin (pm_int1_dm) | at least 55 deg | 62.9 deg | fast | 62.9 to 75.9 | met, schematic |
| First integrator, CMFB phase margin (pm_int1_cm) | at least 55 deg | 63.4 deg | fast | 63.4 to 69.4 | met, schematic |
| Second integrator, differential phase margin (pm_int2_dm) | at least 55 deg | 76.8 deg | fast | 76.8 to 78.5 | met, schematic |
| Second integrator, CMFB phase margin (pm_int2_cm) | at least 55 deg | 68.4 deg | fast | 68.4 to 71.4 | met, schematic |
| Input-referred noise, 20 Hz to 20 kHz, 100 C (noise, a .noise estimate) | at most 16 uVrms | 14.9 uVrms | slow | 13.4 to 14.9 | met, schematic |
| Pulse width after trim over supply (pw_trimmed) | at most 2% | 0.83% | fast | 0.68 to 0.83 | met, schematic |
| The same in 20 mismatch samples (pw_trimmed_mismatch) | at most 2% | 1.80% | tt, sample 18 | 0.31 to 1.80 | met, schematic |
| Pulse width before trim, middle code (pw_untrimmed, reported) | none | 8.1% | tt | 8.1 to 38.9 | measured, schematic |
| Spread before trim, mismatch (pw_untrimmed_mismatch, reported) | none | 8.4% | tt | 7.4 to 8.8 | measured, schematic |
| Trimmed width drift to -20 C or 100 C (pw_temp_drift, reported) | none | 4.7% | tt | 4.6 to 4.8 | measured, schematic |
| Charge per pulse from 40% to 60% duty (charge_duty) | at most 0.5% | 0.051% | fast | 0.033 to 0.051 | met, schematic |
| SNDR at -6 dBFS (sndr), jitter loss, model agreement | | | | | open: no model yet |
| Trim search bench, reset test, flow routing and slack | | | | | open: no logic yet |

The same run printed the trim codes 12 (tt), 1 (slow) and 29 (fast), and OTA1's least output-device
current over the record, 18.7 uA at slow.

## Using the project

You need the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, Python 3.11 with `venv`, GNU Make,
and `signoff`, the sign-off command of this machine, which the project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | Creates `.venv` with the pinned packages of `requirements.txt`, prints the loop coefficients, then trims the pulse width and runs the whole modulator at the typical corner with a DC input of 0.25 FS, and prints its DC result and the start of the bitstream |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make test`.

While you design, run one bench at one corner, for example
`signoff sim signoff/ctdsm.toml stab1 --corner slow --out build/sim -j 1`.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| `loop` | command, `benches/loop.py` | Trim search at 27 C and 1.8 V, then the whole modulator from a supply ramp with every node at 0 V, a DC input of 0.25 FS, 64 + 256 cycles |
| `stab1`, `stab2` | deck | Loop gain of each integrator in its own network and loads, differential and CMFB, by Middlebrook's method |
| `noise` | deck with `benches/noise_post.py` | `.noise` of the first integrator with Rin, the bias cell, the testbench's IBIAS source and the DAC cells held on |
| `trim` | command, `benches/trim.py` | SAR search at 27 C and 1.8 V, then the width at 1.62, 1.8 and 1.98 V and at -20 and 100 C |
| `duty` | deck | Charge per DAC pulse into the first integrator as the clock's falling edge moves from 40% to 60% duty |
| `quantizer`, `bias` | deck | Characterisation of those cells; no row uses them |

The noise bench counts the white noise of the DAC's output devices at the pulse duty (78 ns of
195.3 ns). Noise that the decision D chops, which is the flicker noise of those devices and every
noise on the DAC's gate lines, counts at the signal's share at -6 dBFS. ngspice has no periodic
noise analysis, so these figures are estimates from `.noise`.

## Cost

The whole sign-off run above took 23 min 41 s of wall time (135 min of CPU) on this machine's
8 cores, inside the 30-minute aim. One `loop` run, trim search included, takes about 14 to 15 minutes
on one core (`signoff sim signoff/ctdsm.toml loop --corner tt -j 1`, three corners run side by side);
it simulates 64.5 us of the whole modulator in about 105,000 time steps.

## Design notes

`doc/design_review.rst` keeps the findings of the plan's review and the run that covers each.
`doc/failures/` holds a short note on each design failure met so far, with its cause and fix.
