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
BITS = 5
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
SAMPLE_AFTER_STROBE = 40e-9
CORE_DECK = ROOT / "benches" / "core.sp"
PROBES = ["v(clk)", "v(strobe)", "v(pulse)", "v(strobe_d)", "v(too_long)", "i(vsupply)", "i(vsummingp)", "i(vsummingn)",
          "v(xdut.ta)", "v(xdut.tb)"]

# timing of the testbench in benches/core_fixture.spice, which every core deck includes
FIXTURE = {"first_edge": FIRST_EDGE, "period": PERIOD, "strobe_delay": STROBE_DELAY}

# The pulse measured is that of the second cycle, a pulse of a running clock as the trim search judges
# it. The first pulse after the operating point starts from a state that no later pulse sees.
MEASURED_CYCLE = 1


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


def edge(cycle):
    """Time of a rising clock edge, counted from the run's first."""
    return FIRST_EDGE + cycle * PERIOD


def deck(header, netlist, vdd, temp, code, half, stop):
    """The core deck of benches/core.sp at one trim code, with trim_half high or low."""
    parameters = {"vdd": vdd, "stop": stop, "half": int(half)} | FIXTURE
    parameters |= {f"code{bit}": value for bit, value in enumerate(code_bits(code))}
    return kit.fill(CORE_DECK, header, netlist, parameters, temp)


def stop_time(whole, edge=FIRST_EDGE):
    """End of a run: one clock period after edge, or just past the strobe's sample when only too_long is needed."""
    return edge + (PERIOD if whole else STROBE_DELAY + SAMPLE_AFTER_STROBE + 20e-9)


def run(header, netlist, folder, vdd, temp, code, half, whole=True):
    """Simulate the core from its operating point up to the measured cycle and return the waveform."""
    stop = stop_time(whole, edge(MEASURED_CYCLE))
    try:
        kit.run(deck(header, netlist, vdd, temp, code, half, stop), folder)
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
    """Width, start delay, too_long and with whole the charge of the pulse in the measured cycle."""
    wave = run(header, netlist, folder, vdd, temp, code, half, whole)
    if not settled(wave, vdd):
        print(f"pulse: the operating point set the run latch in {folder}; its stray pulse ends before the measured cycle",
              flush=True)
    return analyse(wave, vdd, whole, edge(MEASURED_CYCLE))


def search(header, netlist, folder, vdd=SEARCH_VDD, temp=SEARCH_TEMP):
    """Trim search at 27 C and 1.8 V with trim_half held low, a code a run; returns the final code."""
    folder = Path(folder)

    def too_long(code):
        found = measure(header, netlist, folder / f"search{code:02d}", vdd, temp, code, 0, whole=False)
        width = "past the record" if found["width"] is None else f"{found['width'] * 1e9:.3f} ns"
        print(f"search: code {code:2d}, width {width}, too_long {int(found['too_long'])}", flush=True)
        return found["too_long"]

    code, _ = sar(too_long)
    return code
