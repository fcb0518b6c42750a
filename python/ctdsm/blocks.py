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
VCM = 0.9
BOLTZMANN = 1.380649e-23
NOISE_BAND = (20.0, 20e3)

# The integrator's noise is taken at 100 C, the noise row's temperature, at every corner. At -20 C the
# noise bench's DC no longer balances the static DAC current within its servo's range, and the hot
# figure is the larger one.
NOISE_TEMP = 100

# Fit range of the integrators' responses. Above it the OTAs' second poles and the feedthrough of C
# take over; below the knee the fit is weighted down, because the loop's coefficients lie in mid-band.
FIT_LOW = 1.0
FIT_HIGH = 5e6
FIT_KNEE = 1e3
FIT_LOW_WEIGHT = 0.2

# differential input that drives an integrator's OTA to its rails in the swing runs
OVERDRIVE = 0.3

# quantizer offset search: a ramp of the differential input, one decision a cycle
RAMP_MV = 3.0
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


def _bias_lines():
    return f"""* supply and common mode
vsupply vdd 0 {{vdd}}
vcommon vcmsource 0 {VCM}
rcommon vcmsource vcm 100

* IBIAS from the testbench reference, and the bias cell with its other loads
vreference reference 0 {{reference_volts}}
xreference vdd reference ibias 0 bias_reference
xbias vdd 0 ibias ib1 ib2 ibflrz ibdac bias
XMFLRZ ibflrz ibflrz 0 0 sky130_fd_pr__nfet_01v8 W=12 L=4 nf=4 ad=1.74 as=2.61 pd=7.16 ps=10.74
"""


def _includes(header, netlist):
    return f""".include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {ROOT}/cells/integ1.spice
.include {ROOT}/cells/integ2.spice
.include {ROOT}/benches/bias_reference.spice
"""


def _swing_lines(output):
    """Control lines that drive the integrator's input both ways to the rails and print the output swings."""
    lines = ["* swing with the OTA driven to its rails, both ways"]
    for name, sign in (("swing_negative", 1), ("swing_positive", -1)):
        lines += [f"alter vinputp dc = {VCM + sign * OVERDRIVE / 2}", f"alter vinputn dc = {VCM - sign * OVERDRIVE / 2}",
                  "op", f"let {name} = v({output}p) - v({output}n)", f"print {name}"]
    return "\n".join(lines)


def integ1_deck(header, netlist):
    return f"""* First integrator response, DAC current and swing
{_includes(header, netlist)}
{_bias_lines()}
* DAC cells idle, steering into VCM
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vdump dump 0 {{vdd}}
vdumpb dumpb 0 0
xdac vdd 0 ibdac up upb dn dnb dump dumpb vgp vgn vcm dac_cell

* input through the source impedance, and a current into the summing nodes
vinputp sourcep 0 dc {VCM} ac 0.5
vinputn sourcen 0 dc {VCM} ac 0.5 180
rinputp sourcep inp 50
rinputn sourcen inn 50
iinjectp 0 vgp dc 0 ac 0
iinjectn vgn 0 dc 0 ac 0

* first integrator with the next stage and the quantizer as its load
xint1 vdd 0 inp inn vgp vgn x1p x1n vcm ib1 integ1
xint2 vdd 0 x1p x1n x2p x2n vcm ib2 integ2
xquantizer vdd 0 x2p x2n clk d db dout quantizer
vclock clocksource 0 0
rclock clocksource clk 200

* wire loads as in the top level
cwirevgp vgp 0 25f
cwirevgn vgn 0 25f
cwirex1p x1p 0 20f
cwirex1n x1n 0 20f
cwirex2p x2p 0 20f
cwirex2n x2n 0 20f

.control
* voltage response
ac dec 20 0.1 1g
let response = v(x1p) - v(x1n)
wrdata voltage.txt response

* response to 1 A into vgp and out of vgn
alter @vinputp[acmag] = 0
alter @vinputn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
ac dec 20 0.1 1g
let response = v(x1p) - v(x1n)
wrdata current.txt response

{_swing_lines("x1")}
.endc
.end
"""


def integ2_deck(header, netlist):
    return f"""* Second integrator response and swing
{_includes(header, netlist)}
{_bias_lines()}
* input from the first integrator's outputs, through 100 Ohm
vinputp sourcep 0 dc {VCM} ac 0.5
vinputn sourcen 0 dc {VCM} ac 0.5 180
rinputp sourcep x1p 100
rinputn sourcen x1n 100

* second integrator with the quantizer as its load
xint2 vdd 0 x1p x1n x2p x2n vcm ib2 integ2
xquantizer vdd 0 x2p x2n clk d db dout quantizer
vclock clocksource 0 0
rclock clocksource clk 200
XMOTA1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=23.16 ps=28.95

* wire loads as in the top level
cwirex1p x1p 0 20f
cwirex1n x1n 0 20f
cwirex2p x2p 0 20f
cwirex2n x2n 0 20f

.control
ac dec 20 0.1 1g
let response = v(x2p) - v(x2n)
wrdata voltage.txt response

{_swing_lines("x2")}
.endc
.end
"""


def swing(found):
    """The smaller of the two rail-to-rail output swings, checked for the integrator's inverting sign."""
    positive, negative = found["swing_positive"], found["swing_negative"]
    if positive <= 0 or negative >= 0:
        raise RecordError(f"the overdriven outputs are {positive:.3f} and {negative:.3f} V: not an inverting integrator")
    return min(positive, -negative)


def integ1(header, netlist, folder):
    """tau1 = Rin C1, c1, gain1, gbw1 and swing1 from AC and DC runs of the first integrator."""
    folder = Path(folder)
    found = _run(integ1_deck(header, netlist), folder, ("swing_positive", "swing_negative"))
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
    found = _run(integ2_deck(header, netlist), folder, ("swing_positive", "swing_negative"))
    frequency, voltage = _complex(_read_columns(folder / "voltage.txt", 3))
    fit = fit_integrator(frequency, voltage, zero=True)
    return {"tau2": fit["tau"], "tauz": fit["tauz"], "gain2": fit["gain"], "gbw2": fit["gbw"],
            "swing2": swing(found), "fit2_rms_db": fit["fit_rms_db"]}


# first integrator's input-referred noise

def noise_deck(header, netlist, cells, temp=NOISE_TEMP):
    """The noise bench's own deck at temp, with the listed cells taken from the netlist."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = Path(words[1]).name
            if Path(name).stem in cells:
                continue
            folder = ROOT / "cells" if words[1].startswith("../cells/") else ROOT / "benches"
            line = f".include {folder / name}"
        lines.append(line)
    title, body = lines[0], "\n".join(lines[1:])
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n.temp {temp}\n{body}\n"


def noise_density(header, netlist, folder, cells):
    """Input-referred noise of the first integrator over the band at NOISE_TEMP, and its density as white noise."""
    folder = Path(folder)
    found = _run(noise_deck(header, netlist, cells), folder, ("offset_p_mv", "offset_n_mv", "servo_mv"))
    worst = noisefold.worst_offset(found["offset_p_mv"], found["offset_n_mv"])
    if worst > 20.0:
        raise RecordError(f"the noise run's outputs sit {worst:.1f} mV from VCM with the DAC on")
    outputs = noisefold.output_devices(Path(netlist).read_text())
    _, total, _ = noisefold.fold(noisefold.read_parts(folder / "noise_parts.txt"), outputs)
    return {"noise_uvrms": total * 1e6, "noise_density": total / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])}


# quantizer offset

def quantizer_deck(header, netlist, period=pulse.PERIOD):
    span = RAMP_MV * 1e-3
    ramp = RAMP_CYCLES * period
    first = period / 2
    return f"""* Quantizer offset from a slow input ramp, up then down
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

vsupply vdd 0 {{vdd}}
vclock clocksource 0 pulse(0 {{vdd}} {first} 0.2n 0.2n {period / 2 - 0.2e-9} {period})
XRclock clocksource clk 0 sky130_fd_pr__res_high_po W=2.85 L=0.5

* differential input from -{RAMP_MV} mV to +{RAMP_MV} mV and back, through 2 kOhm a side
vinputp inputp 0 pwl(0 {VCM - span / 2} {ramp} {VCM + span / 2} {2 * ramp} {VCM - span / 2})
vinputn inputn 0 pwl(0 {VCM + span / 2} {ramp} {VCM - span / 2} {2 * ramp} {VCM + span / 2})
XRinputp inputp inp 0 sky130_fd_pr__res_high_po W=1 L=5
XRinputn inputn inn 0 sky130_fd_pr__res_high_po W=1 L=5

xquantizer vdd 0 inp inn clk d db dout quantizer
cloadd d 0 30f
cloaddb db 0 30f
cloaddout dout 0 100f

.tran 0.1n {2 * ramp}
.save v(clk) v(d) v(inputp) v(inputn)
.control
set wr_singlescale
set wr_vecnames
run
wrdata quantizer.txt v(clk) v(d) v(inputp) v(inputn)
.endc
.end
"""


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
    _run(quantizer_deck(header, netlist), folder)
    wave = Waveform(folder / "quantizer.txt")
    edges = crossings(wave.time, wave["v(clk)"], vdd / 2, True)
    if edges.size < RAMP_CYCLES:
        raise RecordError(f"{folder} holds {edges.size} clock edges, fewer than {RAMP_CYCLES}")
    inputs = wave.at("v(inputp)", edges) - wave.at("v(inputn)", edges)
    decisions = wave.at("v(d)", edges + 20e-9) > vdd / 2
    rising, falling = trip_points(edges, inputs, decisions)
    return {"offset": (rising + falling) / 2, "offset_hysteresis": rising - falling}


# trimmed core: Idac, td, Tp and the timing pair's slope at the crossing

TIMING_PROBES = ["v(xdut.ta)", "v(xdut.tb)"]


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
    """Idac, td and Tp of the core at a trimmed code with trim_half high, and the timing pair at the crossing."""
    folder = Path(folder)
    stop = pulse.stop_time(True)
    deck = pulse.deck(header, netlist, vdd, temp, code, 1, stop, probes=pulse.PROBES + TIMING_PROBES)
    try:
        kit.run(deck, folder)
    except RuntimeError as error:
        raise SystemExit(f"blocks: {error}") from None
    wave = Waveform(folder / "core.txt", stop=stop)
    if not pulse.settled(wave, vdd):
        raise RecordError(f"the run latch fired before the first clock edge in {folder}")
    found = pulse.analyse(wave, vdd)
    start = pulse.FIRST_EDGE + found["start_delay"]
    when, voltage, slope = crossing(wave.time, wave["v(xdut.ta)"], wave["v(xdut.tb)"], start, start + found["width"])
    return {"idac": found["dac_current"], "td": found["start_delay"], "tp": found["charge_width"],
            "pulse_width": found["width"], "crossing_time": when - pulse.FIRST_EDGE, "crossing_volts": voltage,
            "crossing_slope": slope}


# pulse-width jitter: kT/C of the timing pair and the comparator's noise over the slope at the crossing

def comparator_deck(header, netlist, vdd, code, voltage):
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd * value}" for bit, value in enumerate(pulse.code_bits(code)))
    return f"""* Pulse generator at its crossing: trip point, timing capacitance and comparator noise
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {ROOT}/benches/bias_reference.spice

vsupply vdd 0 {vdd}
vreference reference 0 {{reference_volts}}
xreference vdd reference ibias 0 bias_reference
xbias vdd 0 ibias ib1 ib2 ibflrz ibdac bias
XMOTA1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOTA2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=7.25 pd=23.16 ps=28.95

* clock and strobe low, decision 1, trim code as in the trimmed core
vclock clk 0 0
vstrobe strobe 0 0
vdata d 0 {vdd}
vdatab db 0 0
{trim}
vtrimhalf trim_half 0 {vdd}

* timing pair held at the crossing through its ports
vta ta 0 dc {voltage} ac 1
vtb tb 0 dc {voltage} ac 0

xpulse vdd 0 clk d db strobe ibflrz ta tb up upb dn dnb dump dumpb pulse strobe_d too_long flrz_pulse
xtrim vdd 0 ta tb trim4 trim3 trim2 trim1 trim0 trim_half trim_bank
cwireta ta 0 4f
cwiretb tb vdd 4f

.control
* trip point of the comparator's output stage
dc vta {voltage - 0.05} {voltage + 0.05} 0.1m
let middle = {vdd / 2}
meas dc trip when v(xpulse.o3)=middle
print trip
alter vta dc = trip
op
print v(xpulse.o3)

* gain to the output stage, and the pair's capacitance from the port currents at 1 MHz
ac lin 1 1e3 1e3
let gain = mag(v(xpulse.o3))
print gain
ac lin 1 1e6 1e6
let capacitance_a = imag(-i(vta)) / (2 * pi * 1e6)
print capacitance_a
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 1e6 1e6
let capacitance_b = imag(-i(vtb)) / (2 * pi * 1e6)
print capacitance_b
alter @vta[acmag] = 1
alter @vtb[acmag] = 0

* output noise of the comparator, integrated
noise v(xpulse.o3) vta dec 20 1k 10g
print onoise_total
.endc
.end
"""


def width_jitter(header, netlist, folder, vdd, temp, code, voltage, slope):
    """sigma_w from the pair's kT/C and the comparator's input noise, both over the slope at the crossing."""
    folder = Path(folder)
    found = _run(comparator_deck(header, netlist, vdd, code, voltage), folder,
                 ("trip", "gain", "capacitance_a", "capacitance_b", "onoise_total"))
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
