"""Block runs that give the loop model its parameters."""

import math
import re
from pathlib import Path

import numpy as np
import scipy.optimize

from . import kit, noisefold, pulse
from .measure import RecordError
from .waveform import Waveform, crossings

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23
NOISE_BAND = (20.0, 20e3)
NOISE_DECK = ROOT / "benches" / "noise.sp"
INTEG1_DECK = ROOT / "benches" / "integ1_response.sp"
INTEG2_DECK = ROOT / "benches" / "integ2_response.sp"
QUANTIZER_DECK = ROOT / "benches" / "quantizer_offset.sp"
CROSSING_DECK = ROOT / "benches" / "crossing.sp"
NOISE_OFFSET_MV = 20.0

# Fit range of the integrators' responses. Above it the OTAs' second poles and the feedthrough of C
# take over; below the knee the fit is weighted down, because the loop's coefficients lie in mid-band.
FIT_LOW = 1.0
FIT_HIGH = 5e6
FIT_KNEE = 1e3
FIT_LOW_WEIGHT = 0.2

# values that the decks print or write
SWINGS = ("swing_positive", "swing_negative")
QUANTIZER_VECTORS = ("v(clk)", "v(d)", "v(inputp)", "v(inputn)")
CROSSING_VALUES = ("trip_coarse", "trip_middle", "trip", "gain", "capacitance_a", "capacitance_b", "onoise_total")

# quantizer offset search: one decision a cycle on each ramp of the differential input
RAMP_CYCLES = 30


def _read_columns(path, columns):
    """Rows of a wrdata file as an array; a missing, short or non-finite file fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path} does not hold numbers: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < columns or not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds {data.shape} values, not {columns} finite columns")
    return data


def _values(output, names):
    """name = value lines that an ngspice control block printed."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", output)
        if not match:
            raise RecordError(f"ngspice printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise RecordError(f"ngspice printed '{match[1]}' for {name}") from None
        if not math.isfinite(found[name]):
            raise RecordError(f"ngspice printed {found[name]} for {name}")
    return found


def _run(deck, folder, names=()):
    try:
        output = kit.run(deck, folder)
    except RuntimeError as error:
        raise SystemExit(f"blocks: {error}") from None
    return _values(output, names)


# integrator responses

def integrator_response(frequency, tau, gain, gbw, tauz=0.0):
    """Output over input of an inverting active-RC integrator whose OTA has one pole.

    With tauz = 0 it is R C with the OTA gain A(s); tauz = Rz C adds the series zero resistor.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    amplifier = gain / (1 + s * gain / (2 * np.pi * gbw))
    return -(1 + s * tauz) / (s * tau + (1 + s * tauz + s * tau) / amplifier)


def fit_integrator(frequency, response, zero=False):
    """tau, gain, gbw (and tauz with zero) of integrator_response fitted to a measured response.

    The fit minimises the complex log error over FIT_LOW to FIT_HIGH, and returns its rms in dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if keep.sum() < 20:
        raise RecordError(f"the response holds {keep.sum()} points between {FIT_LOW:g} and {FIT_HIGH:g} Hz")
    frequency, response = frequency[keep], response[keep]
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise RecordError("the response has zero or non-finite points")

    # start from the mid-band slope, the lowest point's gain and a 50 MHz OTA
    middle = np.argmin(np.abs(frequency - 10e3))
    tau = 1 / (2 * np.pi * frequency[middle] * abs(response[middle]))
    gain = abs(response[0])
    start = [math.log(tau), math.log(gain), math.log(50e6)]
    if zero:
        start.append(math.log(0.3 * tau))

    weight = np.where(frequency < FIT_KNEE, FIT_LOW_WEIGHT, 1.0)

    def error(parameters):
        values = np.exp(parameters)
        model = integrator_response(frequency, values[0], values[1], values[2], values[3] if zero else 0.0)
        difference = np.log(model / response)
        return np.tile(weight, 2) * np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    found = scipy.optimize.least_squares(error, start, method="lm", max_nfev=4000)
    if not found.success:
        raise RecordError(f"the integrator fit did not converge: {found.message}")
    values = np.exp(found.x)
    residual = found.fun[:frequency.size] / weight
    result = {"tau": values[0], "gain": values[1], "gbw": values[2],
              "fit_rms_db": float(20 / math.log(10) * np.sqrt(np.mean(residual**2)))}
    if zero:
        result["tauz"] = values[3]
    return result


def _complex(data):
    """Frequency and complex value from a wrdata file of one complex vector."""
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def integ1_deck(header, netlist, template=INTEG1_DECK):
    return kit.fill(template, header, netlist)


def integ2_deck(header, netlist, template=INTEG2_DECK):
    return kit.fill(template, header, netlist)


def swing(found):
    """The smaller of the two rail-to-rail output swings, checked for the integrator's inverting sign."""
    positive, negative = found["swing_positive"], found["swing_negative"]
    if positive <= 0 or negative >= 0:
        raise RecordError(f"the overdriven outputs are {positive:.3f} and {negative:.3f} V: not an inverting integrator")
    return min(positive, -negative)


def integ1(header, netlist, folder):
    """tau1 = Rin C1, c1, gain1, gbw1 and swing1 from AC and DC runs of the first integrator."""
    folder = Path(folder)
    found = _run(integ1_deck(header, netlist), folder, SWINGS)
    frequency, voltage = _complex(_read_columns(folder / "voltage.txt", 3))
    fit = fit_integrator(frequency, voltage)
    frequency_i, current = _complex(_read_columns(folder / "current.txt", 3))

    # The injected current sees the input resistor in place of the source: x/i = 2 Rin H(s).
    middle = np.argmin(np.abs(frequency_i - 10e3))
    rin = abs(current[middle]) / (2 * abs(integrator_response(frequency_i[middle], fit["tau"], fit["gain"], fit["gbw"])))
    return {"tau1": fit["tau"], "c1": fit["tau"] / rin, "rin": rin, "gain1": fit["gain"], "gbw1": fit["gbw"],
            "swing1": swing(found), "fit1_rms_db": fit["fit_rms_db"]}


def integ2(header, netlist, folder):
    """tau2 = R2 C2, tauz = Rz C2, gain2, gbw2 and swing2 from AC and DC runs of the second integrator."""
    folder = Path(folder)
    found = _run(integ2_deck(header, netlist), folder, SWINGS)
    frequency, voltage = _complex(_read_columns(folder / "voltage.txt", 3))
    fit = fit_integrator(frequency, voltage, zero=True)
    return {"tau2": fit["tau"], "tauz": fit["tauz"], "gain2": fit["gain"], "gbw2": fit["gbw"],
            "swing2": swing(found), "fit2_rms_db": fit["fit_rms_db"]}


# first integrator's input-referred noise

def noise_deck(header, netlist, temp, template=NOISE_DECK):
    """The noise bench's own deck at temp."""
    return kit.fill(template, header, netlist, temp=temp)


def noise_density(header, netlist, folder, temp, template=NOISE_DECK):
    """Input-referred noise of the first integrator over the band at temp, and its density as white noise."""
    folder = Path(folder)
    found = _run(noise_deck(header, netlist, temp, template), folder, ("offset_p_mv", "offset_n_mv", "servo_mv"))
    worst = noisefold.worst_offset(found["offset_p_mv"], found["offset_n_mv"])
    if worst > NOISE_OFFSET_MV:
        raise RecordError(f"the noise run's outputs sit {worst:.1f} mV from VCM with the DAC on at {temp:g} C")
    outputs = noisefold.output_devices(Path(netlist).read_text())
    _, total, _ = noisefold.fold(noisefold.read_parts(folder / "noise_parts.txt"), outputs)
    return {"noise_uvrms": total * 1e6, "noise_density": total / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])}


# quantizer offset

def quantizer_deck(header, netlist, vdd, period=pulse.PERIOD, template=QUANTIZER_DECK):
    return kit.fill(template, header, netlist, {"vdd": vdd, "period": period, "ramp_cycles": RAMP_CYCLES})


def trip_points(edges, inputs, decisions):
    """Inputs at which the decisions change from 0 to 1 on the rising ramp and from 1 to 0 on the falling one."""
    inputs, decisions = np.asarray(inputs, dtype=float), np.asarray(decisions, dtype=bool)
    turn = int(np.argmax(inputs))
    trips = []
    for part, rising in ((slice(0, turn + 1), True), (slice(turn, inputs.size), False)):
        values, states = inputs[part], decisions[part]
        changes = np.flatnonzero(states[1:] != states[:-1])
        if changes.size != 1 or states[changes[0] + 1] != rising:
            raise RecordError(f"the decisions on the {'rising' if rising else 'falling'} ramp change "
                              f"{changes.size} times, not once from {int(not rising)} to {int(rising)}")
        trips.append((values[changes[0]] + values[changes[0] + 1]) / 2)
    return trips


def quantizer_offset(header, netlist, folder, vdd):
    """Differential input at which the quantizer's decision changes, the mean of both ramp directions."""
    folder = Path(folder)
    _run(quantizer_deck(header, netlist, vdd), folder)
    wave = Waveform(folder / "quantizer.txt")
    clock, decision, positive, negative = QUANTIZER_VECTORS
    edges = crossings(wave.time, wave[clock], vdd / 2, True)
    if edges.size < RAMP_CYCLES:
        raise RecordError(f"{folder} holds {edges.size} clock edges, fewer than {RAMP_CYCLES}")
    inputs = wave.at(positive, edges) - wave.at(negative, edges)
    decisions = wave.at(decision, edges + 20e-9) > vdd / 2
    rising, falling = trip_points(edges, inputs, decisions)
    return {"offset": (rising + falling) / 2, "offset_hysteresis": rising - falling}


# trimmed core: Idac, td, Tp and the timing pair's slope at the crossing

def crossing(time, first, second, start, stop):
    """Time, voltage and slope of first - second where it rises through zero between start and stop."""
    keep = (time >= start) & (time <= stop)
    time, difference = time[keep], (first - second)[keep]
    rises = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    if rises.size != 1:
        raise RecordError(f"the timing pair crosses {rises.size} times between {start:.4g} and {stop:.4g} s, not once")
    index = rises[0]
    share = -difference[index] / (difference[index + 1] - difference[index])
    when = time[index] + share * (time[index + 1] - time[index])

    # slope from a straight fit over 2 ns about the crossing
    near = np.abs(time - when) <= 1e-9
    if near.sum() < 3:
        raise RecordError("too few samples about the timing pair's crossing")
    slope = np.polyfit(time[near] - when, difference[near], 1)[0]
    voltage = float(np.interp(when, time, first[keep]))
    return when, voltage, slope


def core(header, netlist, folder, vdd, temp, code):
    """Idac, td and Tp of the core at a trimmed code with trim_half high, and the timing pair at the crossing,
    all on the pulse of a running clock that the trim bench measures."""
    wave = pulse.run(header, netlist, Path(folder), vdd, temp, code, 1)
    edge = pulse.edge(pulse.MEASURED_CYCLE)
    found = pulse.analyse(wave, vdd, True, edge)
    start = edge + found["start_delay"]
    when, voltage, slope = crossing(wave.time, wave["v(xdut.ta)"], wave["v(xdut.tb)"], start, start + found["width"])
    return {"idac": found["dac_current"], "td": found["start_delay"], "tp": found["charge_width"],
            "pulse_width": found["width"], "crossing_time": when - edge, "crossing_volts": voltage,
            "crossing_slope": slope}


# pulse-width jitter: kT/C of the timing pair and the comparator's noise over the slope at the crossing

# Each operating point of the crossing costs about 0.1 s, so the trip is found by three nested sweeps
# of 21, 21 and 11 points in place of one of 1,001 at the finest step.
TRIP_SPAN = 0.05
TRIP_STEPS = (5e-3, 0.5e-3, 0.1e-3)


def crossing_deck(header, netlist, vdd, code, voltage, template=CROSSING_DECK):
    parameters = {"vdd": vdd, "crossing": voltage, "trip_span": TRIP_SPAN}
    parameters |= dict(zip(("trip_coarse_step", "trip_middle_step", "trip_fine_step"), TRIP_STEPS))
    parameters |= {f"code{bit}": value for bit, value in enumerate(pulse.code_bits(code))}
    return kit.fill(template, header, netlist, parameters)


def nested_trip(found, voltage):
    """The finest sweep's trip, checked to lie inside the step of each coarser sweep that it refines."""
    sweeps = [("", voltage, TRIP_SPAN), ("trip_coarse", found["trip_coarse"], TRIP_STEPS[0]),
              ("trip_middle", found["trip_middle"], TRIP_STEPS[1]), ("trip", found["trip"], TRIP_STEPS[2])]
    for (_, outer, span), (name, inner, _) in zip(sweeps, sweeps[1:]):
        if abs(inner - outer) > span * 1.001:
            raise RecordError(f"the crossing run's {name} of {inner:.6g} V lies outside {outer:.6g} +- {span:g} V")
    return found["trip"]


def width_jitter(header, netlist, folder, vdd, temp, code, voltage, slope):
    """sigma_w from the pair's kT/C and the comparator's input noise, both over the slope at the crossing."""
    folder = Path(folder)
    found = _run(crossing_deck(header, netlist, vdd, code, voltage), folder, CROSSING_VALUES)
    nested_trip(found, voltage)
    if found["gain"] <= 1 or found["capacitance_a"] <= 0 or found["capacitance_b"] <= 0 or slope <= 0:
        raise RecordError(f"the crossing run gives gain {found['gain']:.3g}, capacitances {found['capacitance_a']:.3g} "
                          f"and {found['capacitance_b']:.3g} F and slope {slope:.3g} V/s")
    kelvin = temp + 273.15
    comparator = found["onoise_total"] / found["gain"]
    pair = math.sqrt(BOLTZMANN * kelvin * (1 / found["capacitance_a"] + 1 / found["capacitance_b"]))
    return {"sigma_w": math.hypot(comparator, pair) / slope, "sigma_w_comparator": comparator / slope,
            "sigma_w_pair": pair / slope, "comparator_noise_uvrms": comparator * 1e6,
            "comparator_gain": found["gain"], "comparator_trip_mv": (found["trip"] - voltage) * 1e3,
            "timing_capacitance_a": found["capacitance_a"], "timing_capacitance_b": found["capacitance_b"]}
