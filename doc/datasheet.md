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
| STROBE | input | CMOS | Trim strobe, 78 ns after CLK rises, during the trim only |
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
3. Place a STROBE pulse 78 ns after each rising CLK edge, for as long as TRIM_EN is high.
4. Wait for DONE. The search takes 11 clock cycles (two for each of the five bits and one to start),
   about 2.2 us.
5. Read CODE[4:0] while DONE is high.
6. Fuse that code into FUSE[4:0].
7. Drop TRIM_EN. TRIM then follows FUSE, TRIM_HALF stays high, and STROBE is no longer needed.

With TRIM_HALF high the bank adds half an LSB, which centres the residue of the search. One LSB is 1.5
to 3.3% of 78 ns, depending on the corner.

## Performance

@@TABLE@@

## Curves

![Output spectrum at -6 dBFS](model_spectrum.png)

@@SPECTRUM@@

![SNDR against input level](model_sndr_vs_level.png)

@@LEVELS@@

![Pulse width against trim code](pulse_width_vs_code.png)

The pulse width at every code with TRIM_HALF low, on the extracted core at each corner's own supply
and temperature (`make widths`). The bank's span moves with the passives: the slow corner's long RC
products trim near code 4 and the fast corner's short ones near code 26.

![FLRZ core layout](flrz_core_layout.png)

The drawn core: `dac_cell`, `flrz_pulse` and `trim_bank` side by side (`make layout-png`).

## Power and area

@@POWER@@
