"""FLRZ pulse width, its trim search and the charge per DAC pulse."""

from pathlib import Path

import numpy as np

from . import kit
from .measure import RecordError
from .waveform import Waveform, crossings, pulse_widths

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 1 / 5.12e6
TARGET = 78e-9
STROBE_DELAY = 78e-9
FIRST_EDGE = 10e-9
SPARE_EDGE = FIRST_EDGE + PERIOD
BITS = 5
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
SAMPLE_AFTER_STROBE = 40e-9
PROBES = ["v(clk)", "v(strobe)", "v(pulse)", "v(strobe_d)", "v(too_long)", "i(vsupply)", "i(vsummingp)", "i(vsummingn)"]


def code_bits(code):
    """Trim bits of a code, least significant first."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def error_pct(width):
    """Distance of a width from 78 ns, in percent."""
    return abs(width - TARGET) / TARGET * 100


def worst_error_pct(widths):
    return max(error_pct(width) for width in widths)


def drift_pct(widths, nominal):
    """Largest relative change of the widths from the nominal one, in percent."""
    return max(abs(width / nominal - 1) * 100 for width in widths)


def sar(too_long):
    """Five SAR steps from the MSB: set a bit, keep it unless too_long(code) says the pulse is too long."""
    code = 0
    steps = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        late = bool(too_long(trial))
        steps.append((trial, late))
        if not late:
            code = trial
    return code, steps


def deck(header, netlist, vdd, temp, code, half, stop, edge=FIRST_EDGE, probes=PROBES):
    """A core run with the bias cell, clock and strobe through kit inverters, and the first integrator as its load."""
    trim = "\n".join(f"xtrim{bit} ntrim{bit} trim{bit} vdd 0 bench_inverter\nvtrim{bit} ntrim{bit} 0 {vdd * (1 - value)}"
                     for bit, value in enumerate(code_bits(code)))
    return f"""* FLRZ core, code {code}, trim_half {half}, {vdd} V, {temp} C
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {ROOT}/benches/bias_reference.spice
.include {ROOT}/cells/integ1.spice
.include {ROOT}/cells/flrz_core.spice
.temp {temp}

.subckt bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
.ends bench_inverter

* supplies, the bias cell on its own so that the core's current can be read
vsupply vdd 0 {vdd}
vbiassupply vddbias 0 {vdd}

* master bias: a reference voltage across a kit resistor, copied into IBIAS
vref nref 0 {{reference_volts}}
xref vddbias nref ibias 0 bias_reference
xbias vddbias 0 ibias ib_ota1 ib_ota2 ib_flrz ib_dac bias
xota2load ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock and strobe with real edges through two kit inverters each
vclock nclock 0 pulse(0 {vdd} {edge} 0.2n 0.2n {PERIOD / 2 - 0.2e-9} {PERIOD})
xclock1 nclock clockb vdd 0 bench_inverter
xclock2 clockb clk vdd 0 bench_inverter
vstrobe nstrobe 0 pulse(0 {vdd} {edge + STROBE_DELAY} 0.2n 0.2n 20n {PERIOD})
xstrobe1 nstrobe strobeb vdd 0 bench_inverter
xstrobe2 strobeb strobe vdd 0 bench_inverter

* decision held at 1, trim code from inverters
vdata ndata 0 0
xdata1 ndata d vdd 0 bench_inverter
xdata2 d db vdd 0 bench_inverter
{trim}
xtrimhalf ntrimhalf trim_half vdd 0 bench_inverter
vtrimhalf ntrimhalf 0 {vdd * (1 - half)}

* first integrator as the DAC's load, inputs at VCM, outputs into the next stage's input resistors;
* the zero-volt sources read the DAC current
vcommon ncommon 0 0.9
rcommon ncommon vcm 100
vsummingp vgp ngp 0
vsummingn vgn ngn 0
vinputp ninputp 0 0.9
rinputp ninputp inp 100
vinputn ninputn 0 0.9
rinputn ninputn inn 100
xint1 vddbias 0 inp inn ngp ngn outp outn vcm ib_ota1 integ1
xr2p outp vcm 0 sky130_fd_pr__res_high_po w=1 l=613.6
xr2n outn vcm 0 sky130_fd_pr__res_high_po w=1 l=613.6
cwirevgp ngp 0 25f
cwirevgn ngn 0 25f

* output loads
cpulse pulse 0 20f
cstrobe strobe_d 0 20f
ctoolong too_long 0 20f

xdut vdd 0 clk d db trim4 trim3 trim2 trim1 trim0 trim_half strobe ib_flrz ib_dac vcm vgp vgn pulse strobe_d too_long flrz_core

* Gear integration, because the trapezoidal rule rings in the summing-node currents after each switch edge.
.options method=gear
.tran 0.1n {stop}
.save {' '.join(probes)}
.control
set wr_singlescale
set wr_vecnames
run
wrdata core.txt {' '.join(probes)}
.endc
.end
"""


def stop_time(whole, edge=FIRST_EDGE):
    """End of a run: one clock period, or just past the strobe's sample when only too_long is needed."""
    return edge + (PERIOD if whole else STROBE_DELAY + SAMPLE_AFTER_STROBE + 20e-9)


def run(header, netlist, folder, vdd, temp, code, half, whole=True, edge=FIRST_EDGE):
    """Simulate the clock cycle that starts at edge from the core's operating point and return the waveform."""
    stop = stop_time(whole, edge)
    try:
        kit.run(deck(header, netlist, vdd, temp, code, half, stop, edge), folder)
    except RuntimeError as error:
        raise SystemExit(f"pulse: {error}") from None
    return Waveform(Path(folder) / "core.txt", stop=stop)


def settled(wave, vdd, edge=FIRST_EDGE):
    """Whether the pulse output stayed low until the first clock edge."""
    return bool(np.all(wave.window("v(pulse)", 0, edge)[1] < vdd / 2))


def charge_width(time, current, window, plateau):
    """Charge over the window divided by the median current over the plateau, and that current."""
    keep = (time >= window[0]) & (time <= window[1])
    middle = (time >= plateau[0]) & (time <= plateau[1])
    if keep.sum() < 3 or middle.sum() < 3:
        raise RecordError(f"too few current samples between {window[0]:.4g} and {window[1]:.4g} s")
    peak = float(np.median(current[middle]))
    if peak <= 0:
        raise RecordError("the DAC current does not flow the expected way during the pulse")
    return float(np.trapezoid(current[keep], time[keep]) / peak), peak


def analyse(wave, vdd, whole=True, edge=FIRST_EDGE):
    """Width, start delay and strobe sample of the pulse after edge, and with whole its charge and supply current."""
    level = vdd / 2
    clock = crossings(wave.time, wave["v(clk)"], level, True)
    clock = clock[(clock > edge - 2e-9) & (clock < edge + 10e-9)]
    if clock.size != 1:
        raise RecordError(f"{wave.path} has no rising clock edge near {edge:.4g} s")
    pulses = [(start, width) for start, width in pulse_widths(wave.time, wave["v(pulse)"], level)
              if clock[0] < start < clock[0] + PERIOD / 4]
    if not pulses and not whole:
        # A search run may end while a long pulse is still high; only too_long counts there.
        rises = crossings(wave.time, wave["v(pulse)"], level, True)
        rises = rises[(rises > clock[0]) & (rises < clock[0] + PERIOD / 4)]
        if rises.size == 1 and wave["v(pulse)"][-1] > level:
            pulses = [(rises[0], None)]
    if len(pulses) != 1:
        raise RecordError(f"{wave.path} holds {len(pulses)} pulses after the clock edge at {clock[0]:.4g} s, not one")
    start, width = pulses[0]
    strobe = crossings(wave.time, wave["v(strobe)"], level, True)
    strobe = strobe[(strobe > clock[0]) & (strobe < clock[0] + PERIOD / 2)]
    if strobe.size != 1:
        raise RecordError(f"{wave.path} has no strobe after the clock edge at {clock[0]:.4g} s")
    sample = strobe[0] + SAMPLE_AFTER_STROBE
    if sample > wave.time[-1]:
        raise RecordError(f"{wave.path} ends before too_long can be sampled")
    found = {"width": width, "start_delay": start - clock[0], "too_long": bool(wave.at("v(too_long)", sample) > level)}
    if not whole:
        return found
    window = (clock[0], clock[0] + 0.9 * PERIOD)
    plateau = (start + width / 4, start + 3 * width / 4)
    width_n, current_n = charge_width(wave.time, wave["i(vsummingn)"], window, plateau)
    width_p, current_p = charge_width(wave.time, -wave["i(vsummingp)"], window, plateau)
    return found | {
        "charge_width": (width_n + width_p) / 2,
        "dac_current": (current_n + current_p) / 2,
        "supply_current": -wave.average("i(vsupply)", clock[0], clock[0] + PERIOD),
    }


def measure(header, netlist, folder, vdd, temp, code, half, whole=True):
    """Measure the first cycle, or the second when the operating point left the run latch set."""
    wave = run(header, netlist, folder, vdd, temp, code, half, whole)
    if settled(wave, vdd):
        return analyse(wave, vdd, whole)

    # A bistable latch can rest half set in the operating point and then fire on its own, so
    # run again with a spare cycle in which that stray pulse ends and the pair resets.
    print(f"pulse: the operating point set the run latch in {folder}; running again with a spare cycle", flush=True)
    wave = run(header, netlist, folder, vdd, temp, code, half, whole, SPARE_EDGE)
    return analyse(wave, vdd, whole, SPARE_EDGE)


def search(header, netlist, folder, vdd=SEARCH_VDD, temp=SEARCH_TEMP):
    """Trim search at 27 C and 1.8 V with trim_half held low; returns the final code."""
    folder = Path(folder)

    def too_long(code):
        found = measure(header, netlist, folder / f"search{code:02d}", vdd, temp, code, 0, whole=False)
        width = "past the record" if found["width"] is None else f"{found['width'] * 1e9:.3f} ns"
        print(f"search: code {code:2d}, width {width}, too_long {int(found['too_long'])}", flush=True)
        return found["too_long"]

    code, _ = sar(too_long)
    return code
