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

RESULTS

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

COST

## Design notes

`doc/design_review.rst` keeps the findings of the plan's review and the run that covers each.
`doc/failures/` holds a short note on each design failure met so far, with its cause and fix.
