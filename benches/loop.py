#!/usr/bin/env python3
"""Whole modulator bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import cosim, kit, loopmeasure, measure, pulse, waveform  # noqa: E402
from ctdsm.loopdesign import FULL_SCALE, PERIOD  # noqa: E402

RAMP = 2e-6
FIRST_EDGE = RAMP + 20e-9
SETTLING = measure.SETTLING
RECORD = measure.RECORD
CYCLES = SETTLING + RECORD
INPUT_FS = 0.25
VCM = 0.9
SAMPLE_DELAY = 150e-9
SETTLED_MV = 20.0
FULL_PULSE = 0.02
OUTPUT_DEVICES = [f"@m.xdut.xint1.xota.{name}.msky130_fd_pr__{kind}[id]"
                  for name, kind in (("xm6", "nfet_01v8"), ("xm7", "nfet_01v8"), ("xm8", "pfet_01v8"), ("xm9", "pfet_01v8"))]
PROBES = ["v(vdd)", "v(clk)", "v(dout)", "v(pulse)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
          "i(vsupply)", "i(vcommon)"] + OUTPUT_DEVICES


def trim_sources(code):
    lines = [f"vtrim{bit} trim{bit} 0 pwl(0 0 {RAMP} {{vdd*{value}}})" for bit, value in enumerate(pulse.code_bits(code))]
    return "\n".join(lines + [f"vtrimhalf trim_half 0 pwl(0 0 {RAMP} {{vdd}})"])


def deck(header, netlist, code, stop):
    half = INPUT_FS * FULL_SCALE / 2
    return f"""* ctdsm whole loop, DC input {INPUT_FS} FS
.include {header}
.include {netlist}
.include {ROOT}/cells/integ1.spice
.include {ROOT}/cells/integ2.spice
.include {ROOT}/cells/flrz_core.spice
.include {ROOT}/cells/ctdsm.spice
.include {ROOT}/benches/bias_reference.spice

* supply ramp from 0 V
vsupply nsupply 0 pwl(0 0 {RAMP} {{vdd}})
rsupply nsupply vdd 0.5

* common mode and input through their source impedances
vcommon ncommon 0 pwl(0 0 {RAMP} {VCM})
rcommon ncommon vcm 100
vinp ninp 0 pwl(0 0 {RAMP} {VCM + half})
rinp ninp inp 50
vinn ninn 0 pwl(0 0 {RAMP} {VCM - half})
rinn ninn inn 50

* master bias: a reference voltage across a kit resistor, copied into IBIAS
vref nref 0 pwl(0 0 {RAMP} {{reference_volts}})
xref vdd nref ibias 0 bias_reference

* clock with real edges through a source impedance
vclock nclock 0 pulse(0 {{vdd}} {FIRST_EDGE} 0.5n 0.5n {PERIOD / 2 - 0.5e-9} {PERIOD})
rclock nclock clk 100

* trim code and strobe
{trim_sources(code)}
vstrobe strobe 0 0

* output loads
cdout dout 0 100f
cpulse pulse 0 20f
cstrobe strobe_d 0 20f
ctoolong too_long 0 20f

xdut vdd 0 inp inn vcm ibias clk trim4 trim3 trim2 trim1 trim0 trim_half strobe dout pulse strobe_d too_long ctdsm

* Gear integration, because the trapezoidal rule rings in the summing-node currents after each switch edge.
.options method=gear
.tran 0.2n {stop} 0 1n uic
.save {' '.join(PROBES)}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt {' '.join(PROBES)}
.endc
.end
"""


def bitstream(wave, vdd):
    """DOUT sampled once a cycle, as +1 and -1."""
    samples = FIRST_EDGE + np.arange(CYCLES) * PERIOD + SAMPLE_DELAY
    return measure.bits_from_levels(wave.at("v(dout)", samples), vdd / 2)


def analyse(wave, vdd):
    edges = FIRST_EDGE + np.arange(CYCLES) * PERIOD
    samples = edges + SAMPLE_DELAY
    bits = bitstream(wave, vdd)
    mean = measure.sinc2_mean(bits)

    common1 = (wave.at("v(xdut.x1p)", samples) + wave.at("v(xdut.x1n)", samples)) / 2
    common2 = (wave.at("v(xdut.x2p)", samples) + wave.at("v(xdut.x2n)", samples)) / 2
    widths, counts = loopmeasure.pulses_per_cycle(wave.time, wave["v(pulse)"], vdd / 2, FIRST_EDGE, PERIOD, CYCLES)
    settled, full = loopmeasure.settled_cycles(common1, common2, widths, counts, slice(CYCLES - 128, CYCLES),
                                               SETTLED_MV * 1e-3, FULL_PULSE)

    start, stop = edges[SETTLING], edges[-1] + PERIOD
    nodes = [wave.window(name, start, stop)[1] for name in ("v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)")]
    power = -wave.average("i(vsupply)", start, stop) * vdd + abs(wave.average("i(vcommon)", start, stop)) * vdd
    least = min(np.min(np.abs(wave.window(name, start, stop)[1])) for name in OUTPUT_DEVICES)
    return {
        "mean_fs": mean,
        "dc_error_pct_fs": abs(mean - INPUT_FS) * 100,
        "headroom_v": loopmeasure.headroom(wave.window("v(vdd)", start, stop)[1], nodes),
        "startup_cycles": loopmeasure.first_settled(settled),
        "power_uw": power * 1e6,
        "pulse_width_ns": full * 1e9,
        "ota1_least_output_ua": least * 1e6,
        "extra_pulses": loopmeasure.extra_pulses(counts[SETTLING:]),
        "ones": int((bits[SETTLING:] > 0).sum()),
    }, bits


def main():
    header, netlist, folder = kit.bench_files("loop")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        raise SystemExit("loop: SIGNOFF_VDD is not set; run this bench through signoff")
    folder.mkdir(parents=True, exist_ok=True)

    print("loop: trimming the pulse width at 27 C and 1.8 V", flush=True)
    code = cosim.search(header, netlist, folder / "trim")["code"]
    print(f"loop: trim code {code} from trim_sar co-simulated with the core in ngspice", flush=True)
    print(f"trim_code = {code}", flush=True)

    stop = FIRST_EDGE + CYCLES * PERIOD + 10e-9
    print(f"loop: running {CYCLES} cycles after a {RAMP * 1e6:g} us supply ramp at {vdd} V", flush=True)
    try:
        kit.run(deck(header, netlist, code, stop), folder / "loop", timeout=3600)
    except RuntimeError as error:
        raise SystemExit(f"loop: {error}") from None
    wave = waveform.Waveform(folder / "loop" / "loop.txt", stop=stop)
    figures, bits = analyse(wave, vdd)
    (folder / "bits.txt").write_text("\n".join(f"{int(bit):+d}" for bit in bits) + "\n")
    print("bitstream: " + "".join("1" if bit > 0 else "0" for bit in bits[SETTLING:SETTLING + 64]) + " ...")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        raise SystemExit(f"loop: {error}") from None
