# ctdsm datasheet

ctdsm is a second-order, 1-bit, continuous-time delta-sigma modulator hard macro for SKY130. It
converts a 20 kHz band at a 5.12 MHz clock (an oversampling ratio of 128) into a bitstream, and runs
from one supply of 1.62 to 1.98 V between -20 and 100 C. Full scale is 1.0 V peak differential.

Two active-RC integrators form the loop filter, and a StrongARM quantizer with an SR latch gives the
bit. The feedback DAC sends fixed-length return-to-zero (FLRZ) pulses: the rising clock edge starts
each pulse after a short fixed delay, and an RC charge and discharge pair with a continuous-time
comparator ends it 78 ns later. The falling clock edge drives nothing in the pulse path, so the clock's
duty cycle and its pulse-width jitter never reach the feedback charge. The pulse width is trimmed once
in production by a 5-bit capacitor bank, through the separate digital block `trim_sar`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | One supply for analog and logic |
| INP, INN | input | VCM +- 0.5 V at full scale | Signal, through the on-chip 50 kOhm input resistors |
| VCM | bias input | 0.9 V | Common mode of both integrators and the DAC's dump node |
| IBIAS | bias input | 10 uA into the macro at 27 C | Master bias (see below) |
| CLK | input | 5.12 MHz, 40 to 60% duty | Sample clock; only its rising edge is used |
| TRIM[4:0], TRIM_HALF | input | CMOS | Pulse-width trim code and the half-LSB unit, from `trim_sar` |
| STROBE | input | CMOS | Trim strobe, a pulse 20 ns wide that rises 78 ns after CLK rises, during the trim only |
| DOUT | output | CMOS | Bitstream: high is +FS, valid from the pulse's start until the next rising CLK edge |
| PULSE, STROBE_D | output | CMOS | The DAC pulse and the strobe after its replica delay, for observation |
| TOO_LONG | output | CMOS | PULSE sampled by STROBE_D inside the core: high when the pulse is longer than 78 ns |

`trim_sar` is a synthesised block that you place in the digital domain beside the macro.

| Port | Direction | Function |
|---|---|---|
| CLK | input | The macro's CLK |
| RST_N | input | Asynchronous reset, active low |
| TRIM_EN | input | High for the search; low in operation |
| TOO_LONG | input | From the macro |
| FUSE[4:0] | input | The fused code, passed to TRIM while TRIM_EN is low |
| TRIM[4:0], TRIM_HALF | output | To the macro. TRIM_HALF is low only while the search runs |
| CODE[4:0], DONE | output | The code found, valid while DONE is high |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 100 C |
| Clock | 5.12 MHz, duty 40 to 60% |
| Input common mode | 0.9 V (VCM) |
| Full scale | 1.0 V peak differential |
| IBIAS | 10 uA at 27 C, temperature coefficient about -1.1e-3/K |

### The IBIAS source

The DAC current is IBIAS copied, and the input current is the input voltage over Rin, so the
full-scale level is IBIAS times a resistance. IBIAS must therefore be a reference voltage across a
res_high_po resistor of twice Rin (100 kOhm, drawn as two 50 kOhm units of 1.41 um by 215.87 um), so
that the DAC current follows Rin over process. Its reference voltage must fall by 0.565e-3/K from its
27 C value (1.0016 V across the two units), which together with the resistor's own coefficient gives
IBIAS about -1.1e-3/K. That slope cancels the pulse width's rise with temperature, which follows the
timing resistors. The pin sits at 1.15 to 1.33 V over the corners and crossings, so the source needs
0.29 V of compliance at a 1.62 V supply.

## Trim procedure for production

The trim is made once, at 27 C and 1.8 V, with the clock running.

1. Hold RST_N high and FUSE at any value, and apply the clock.
2. Raise TRIM_EN. `trim_sar` sets TRIM_HALF low and starts the search from the MSB.
3. Place a STROBE pulse 20 ns wide 78 ns after each rising CLK edge, for as long as TRIM_EN is high.
   A much shorter pulse can be lost in the strobe replica's start delay, and the search then fails.
4. Wait for DONE. The search takes 11 clock cycles (two for each of the five bits and one to start),
   about 2.2 us.
5. Read CODE[4:0] while DONE is high.
6. Fuse that code into FUSE[4:0].
7. Drop TRIM_EN. TRIM then follows FUSE, TRIM_HALF stays high, and STROBE is no longer needed.

With TRIM_HALF high the bank adds half an LSB, which centres the residue of the search. One LSB is 1.5
to 3.3% of 78 ns, depending on the corner.

## Performance

Every figure below comes from the CI run of commit 8c670ac (`.ci/run` in a fresh clone, which runs
`signoff run` on `signoff/ctdsm.toml` and `signoff/flrz_core.toml`). The corners are tt (1.8 V,
27 C), slow (ss, 1.62 V, -20 C, high resistors and capacitors) and fast (ff, 1.98 V, 100 C, low
resistors and capacitors). "Extracted core" means that the drawn pulse generator, trim bank and DAC
cells were simulated from their extracted layout (capacitance only), with the OTAs, quantizer and
bias cell from their schematics with estimated wire loads. Model figures come from the real-number
loop model, whose parameters are measured at each corner on the same circuits.

| Parameter | Limit | Worst | Corner | Range | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS, 20 kHz band, worst of five tones | at least 78 dB | 81.5 dB | fast, 9.9 kHz | 81.5 to 82.5 | model |
| SNDR, stretch goal | at least 82 dB | 81.5 dB, not met | fast | 81.5 to 82.5 | model |
| SNDR lost to 200 ps rms clock jitter, each tone pooled over four seeds | at most 1.5 dB | 0.37 dB | fast | 0.06 to 0.37 | model |
| Model against transistors, DC mean at 0.25 FS | at most 0.5% FS | 0.097% FS | slow | 0.061 to 0.097 | model and transistors |
| DC error at 0.25 FS (sinc-squared mean of 256 cycles after 64) | at most 1% FS | 0.34% FS | tt | 0.15 to 0.34 | transistors, extracted core |
| Integrator outputs from either rail | at least 0.2 V | 0.49 V | slow | 0.49 to 0.57 | transistors, extracted core |
| Start-up after a 2 us supply ramp (common modes within 20 mV, full-width pulses) | at most 64 cycles | 15 cycles | slow | 5 to 15 | transistors, extracted core |
| Supply power | at most 800 uW at tt | 693 uW | tt | | transistors, extracted core |
| Phase margin, first integrator, differential | at least 55 deg | 62.5 deg | fast | 62.5 to 76.7 | transistors, extracted DAC cells |
| Phase margin, first integrator, common mode | at least 55 deg | 63.4 deg | fast | 63.4 to 69.5 | transistors, extracted DAC cells |
| Phase margin, second integrator, differential | at least 55 deg | 76.7 deg | fast | 76.7 to 78.2 | transistors |
| Phase margin, second integrator, common mode | at least 55 deg | 68.4 deg | fast | 68.4 to 71.4 | transistors |
| Input-referred noise, 20 Hz to 20 kHz, 100 C | at most 16 uVrms | 14.9 uVrms | slow, 100 C | 13.4 to 14.9 | .noise estimate, extracted DAC cells |
| Pulse width after trim, 1.62 to 1.98 V | within 2% of 78 ns | 1.08% | tt | 0.86 to 1.08 | extracted core |
| The same over 20 mismatch samples | within 2% of 78 ns | 1.49% | tt, sample 2 | 0.47 to 1.49 | extracted core |
| Pulse width before trim, middle code 16 with TRIM_HALF low | reported | 34.9% | slow | 7.1 to 34.9 | extracted core |
| Spread before trim over the 20 mismatch samples | reported | 1.5% (6.2 to 7.7% from 78 ns) | tt | | extracted core |
| Trimmed width drift to -20 C or 100 C | reported | 4.45% | slow | 4.38 to 4.45 | extracted core |
| Charge per pulse, clock duty 40% to 60% | at most 0.5% | 0.064% | fast | 0.052 to 0.064 | extracted core |
| Trim search, failed checks | 0 | 0 | | | `trim_sar` testbench in Icarus |
| Outputs unknown after reset | 0 | 0 | | | `trim_sar` reset test in Icarus |
| `trim_sar` routing and antenna violations | 0 | 0 | | | stock OpenROAD flow, sky130hd |
| `trim_sar` worst slack, 5% derate | at least 0 ns | 0.83 ns slow, 0.21 ns fast | | | OpenSTA on the routed block |

DOUT is valid only once the DAC current has settled, 6.6 us after the start of the ramp at slow (from
the bias and DAC cell transients of `doc/failures/flrz-dac-startup.md`, not from the CI run), so
discard the first 64 cycles after power-up, as the DC row does.

Every width is that of the second pulse of a running clock, as the trim search judges it. The
full-scale gain holds over temperature only with the IBIAS source described above; the trimmed
width itself moves by 4.4% from 27 C to either end. The loop is tonal, so the SNDR at -6 dBFS moves
by about a decibel from one tone to the next. With the width jitter off the worst tone gives 82.7 to
83.0 dB. The width jitter is estimated at 10 to 11 ps rms from `.noise` of the pulse generator, since
ngspice's devices are silent in a transient, and the thermal noise that the model adds is that of
each corner's own temperature.

## Curves

![Output spectrum at -6 dBFS](model_spectrum.png)

The model's output at -6 dBFS and 9.9 kHz with the slow corner's parameters, the worst case of the
CI run of commit 9ffbb2d (81.2 dB), with thermal noise and width jitter on (`make model-plots`). The
dashed line is the band edge. The noise rises at 40 dB a decade above the band, as a second-order
loop's should.

![SNDR against input level](model_sndr_vs_level.png)

SNDR against input level at 3.7 kHz, from the model with the same parameters. The peak is 82.8 dB
at -4 dBFS, and SNDR falls to 0 dB near -91 dBFS. Above -3 dBFS the SNDR falls as the loop nears
overload.

![Pulse width against trim code](pulse_width_vs_code.png)

The pulse width at every code with TRIM_HALF low, on the extracted core at each corner's own supply
and temperature (`make widths`, run once on the cells of commit 9ffbb2d). The bank's span moves with
the passives: the slow corner's long RC products trim near code 4 and the fast corner's short ones
near code 26.

![FLRZ core layout](flrz_core_layout.png)

The drawn core: `dac_cell`, `flrz_pulse` and `trim_bank` side by side (`make layout-png`).

## Power and area

The macro draws 693 uW at tt from 1.8 V, IBIAS counted at VDD (the CI run of commit 8c670ac),
and 860 uW at fast. The core's three drawn leaves hold 65,300 um2 (`dac_cell` 47,309, `flrz_pulse`
15,456 and `trim_bank` 2,521 um2, from LVS); the integrators, quantizer and bias cell are not drawn
yet, so the macro's area is not known. `trim_sar` takes 1,204 um2 of sky130hd cells, routed on a die
of 62.8 by 62.8 um.
