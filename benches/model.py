#!/usr/bin/env python3
"""Loop model bench"""

import dataclasses
import importlib.util
import json
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import blocks, kit, measure, model, pulse, waveform  # noqa: E402
from ctdsm.loopdesign import FULL_SCALE, OSR, CLOCK_HZ  # noqa: E402

SAMPLES = 2**16
AMPLITUDE = 0.5 * FULL_SCALE
# tones at -6 dBFS, in cycles of the record: 1.0, 3.7, 7.0, 9.9 and 14.0 kHz
TONES = (13, 47, 89, 127, 179)
CLOCK_JITTER = 200e-12
DC_INPUT = 0.25 * FULL_SCALE
SEED = 1


def load_loop_bench():
    """The loop bench's deck and analysis, so that the transistor run here is the same circuit."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def library_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}


def block_runs(header, netlist, folder, vdd, temp, code):
    """Every model parameter from runs of the blocks at this corner."""
    found = {"trim_code": code}

    print(f"model: trimmed core at {vdd} V and {temp} C, code {code}", flush=True)
    core = blocks.core(header, netlist, folder / "core", vdd, temp, code)
    found.update(core)

    print("model: pulse generator at its crossing (.noise)", flush=True)
    found.update(blocks.width_jitter(header, netlist, folder / "crossing", vdd, temp, code,
                                     core["crossing_volts"], core["crossing_slope"]))

    print("model: first integrator AC and DC runs", flush=True)
    found.update(blocks.integ1(header, netlist, folder / "integ1"))
    print("model: second integrator AC and DC runs", flush=True)
    found.update(blocks.integ2(header, netlist, folder / "integ2"))

    print("model: first integrator noise with the DAC cells on (.noise)", flush=True)
    found.update(blocks.noise_density(header, netlist, folder / "noise", library_cells(netlist)))

    print("model: quantizer offset", flush=True)
    found.update(blocks.quantizer_offset(header, netlist, folder / "quantizer", vdd))
    return found


def parameters_from(found):
    names = [field.name for field in dataclasses.fields(model.Parameters) if field.name != "period"]
    return model.Parameters(**{name: float(found[name]) for name in names})


def print_parameters(found):
    units = {"tau1": ("us", 1e6), "c1": ("pF", 1e12), "rin": ("kohm", 1e-3), "gain1": ("", 1), "gbw1": ("MHz", 1e-6),
             "swing1": ("V", 1), "tau2": ("us", 1e6), "tauz": ("us", 1e6), "gain2": ("", 1), "gbw2": ("MHz", 1e-6),
             "swing2": ("V", 1), "offset": ("uV", 1e6), "offset_hysteresis": ("uV", 1e6), "idac": ("uA", 1e6),
             "td": ("ns", 1e9), "tp": ("ns", 1e9), "pulse_width": ("ns", 1e9), "sigma_w": ("ps", 1e12),
             "sigma_w_comparator": ("ps", 1e12), "sigma_w_pair": ("ps", 1e12), "noise_density": ("nv_rthz", 1e9),
             "crossing_slope": ("mv_per_ns", 1e-6), "timing_capacitance_a": ("pF", 1e12),
             "timing_capacitance_b": ("pF", 1e12), "crossing_volts": ("V", 1), "crossing_time": ("ns", 1e9)}
    for name, value in found.items():
        unit, scale = units.get(name, ("", 1))
        label = f"param_{name}_{unit}" if unit else f"param_{name}"
        print(f"{label} = {value * scale:.6g}")


def tone_runs(handle, parameters, folder, label, **options):
    """SNDR of each tone at -6 dBFS."""
    results = {}
    for cycles in TONES:
        stimulus = model.Stimulus(amplitude=AMPLITUDE, cycles=cycles, samples=SAMPLES, seed=SEED, **options)
        bits, _ = model.run(handle, parameters, stimulus, folder / f"{label}_{cycles}")
        results[cycles] = measure.sndr(bits, OSR, cycles)
        print(f"model: {label}, tone {cycles * CLOCK_HZ / SAMPLES / 1e3:.2f} kHz: sndr = {results[cycles]:.2f} dB",
              flush=True)
    return results


def model_runs(header, netlist, folder, vdd, temp, code, started):
    """Block runs, then the model at -6 dBFS and at 0.25 FS DC."""
    # parameters from the block runs
    found = block_runs(header, netlist, folder / "blocks", vdd, temp, code)
    print_parameters(found)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    parameters = parameters_from(found)
    print(f"model: block runs took {time.monotonic() - started:.0f} s", flush=True)

    # model runs: every noise source, no width jitter, and with clock jitter
    handle = model.build(folder / "build", "verilator")
    full = tone_runs(handle, parameters, folder, "full", noise=True, width_jitter=True)
    quiet = tone_runs(handle, parameters, folder, "no_width_jitter", noise=True, width_jitter=False)
    jittered = tone_runs(handle, parameters, folder, "clock_jitter", noise=True, width_jitter=True,
                         sigma_clock=CLOCK_JITTER)

    # DC input for the agreement with the transistors
    stimulus = model.Stimulus(dc=DC_INPUT, samples=measure.SETTLING + measure.RECORD, noise=True, width_jitter=True,
                              seed=SEED)
    bits, _ = model.run(handle, parameters, stimulus, folder / "dc")
    model_mean = measure.sinc2_mean(bits) * FULL_SCALE
    print(f"model: DC input {DC_INPUT} V, sinc2 mean {model_mean:.5f} V", flush=True)
    model_seconds = time.monotonic() - started

    return full, quiet, jittered, model_mean, model_seconds


def report(full, quiet, jittered, model_mean, loop_mean, model_seconds, started):
    worst = min(full, key=full.get)
    for cycles in TONES:
        name = f"{cycles * CLOCK_HZ / SAMPLES / 1e3:.1f}".replace(".", "k")
        print(f"sndr_{name}hz_db = {full[cycles]:.3f}")
        print(f"sndr_no_width_jitter_{name}hz_db = {quiet[cycles]:.3f}")
        print(f"sndr_clock_jitter_{name}hz_db = {jittered[cycles]:.3f}")
    print(f"sndr_worst_tone_hz = {worst * CLOCK_HZ / SAMPLES:.1f}")
    print(f"sndr_db = {full[worst]:.3f}")
    print(f"sndr_no_width_jitter_db = {min(quiet.values()):.3f}")
    print(f"sndr_clock_jitter_db = {min(jittered.values()):.3f}")
    print(f"jitter_loss_db = {max(full[cycles] - jittered[cycles] for cycles in TONES):.3f}")
    print(f"model_dc_mean_fs = {model_mean / FULL_SCALE:.6f}")
    print(f"loop_dc_mean_fs = {loop_mean / FULL_SCALE:.6f}")
    print(f"dc_agreement_pct_fs = {abs(model_mean - loop_mean) / FULL_SCALE * 100:.4f}")
    print(f"model_seconds = {model_seconds:.0f}")
    print(f"bench_seconds = {time.monotonic() - started:.0f}")


def main():
    header, netlist, folder = kit.bench_files("model")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
    temp = os.environ.get("SIGNOFF_TEMP")
    if vdd <= 0 or temp is None:
        raise SystemExit("model: SIGNOFF_VDD and SIGNOFF_TEMP are not set; run this bench through signoff")
    temp = float(temp)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # The code comes from the Python search on the core's TOO_LONG, the rule that trim_sar follows,
    # because the co-simulated search takes four times as long and the trim bench already judges it.
    print("model: trim search at 27 C and 1.8 V (Python SAR on the core's TOO_LONG)", flush=True)
    code = pulse.search(header, netlist, folder / "search")
    print(f"model: trim code {code}", flush=True)

    # Start the transistor loop in a second worker, because it takes longer than everything else here.
    loop = load_loop_bench()
    stop = loop.FIRST_EDGE + loop.CYCLES * loop.PERIOD + 10e-9
    print(f"model: transistor loop, {loop.CYCLES} cycles at code {code}, in its own run folder", flush=True)
    transistors = kit.start(loop.deck(header, netlist, code, stop), folder / "loop")
    try:
        full, quiet, jittered, model_mean, model_seconds = model_runs(header, netlist, folder, vdd, temp, code, started)
    except BaseException:
        transistors.kill()
        raise

    # the transistor loop at this corner with the same code
    print("model: waiting for the transistor loop", flush=True)
    try:
        kit.finish(transistors, folder / "loop", 3600)
    except RuntimeError as error:
        raise SystemExit(f"model: {error}") from None
    wave = waveform.Waveform(folder / "loop" / "loop.txt", stop=stop)
    loop_mean = measure.sinc2_mean(loop.bitstream(wave, vdd)) * FULL_SCALE
    report(full, quiet, jittered, model_mean, loop_mean, model_seconds, started)


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, RuntimeError) as error:
        raise SystemExit(f"model: {error}") from None
