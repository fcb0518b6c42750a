#!/usr/bin/env python3
"""Loop model bench"""

import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import blockruns, kit, loopmeasure, measure, model, pulse  # noqa: E402
from ctdsm.loopdesign import FULL_SCALE, OSR, CLOCK_HZ  # noqa: E402

SAMPLES = 2**16
AMPLITUDE = 0.5 * FULL_SCALE
# tones at -6 dBFS, in cycles of the record: 1.0, 3.7, 7.0, 9.9 and 14.0 kHz
TONES = (13, 47, 89, 127, 179)
CLOCK_JITTER = 200e-12
SEED = 1
WORKERS = 2

# The loss to clock jitter is a difference of two noisy SNDRs, which one seed spreads over about a
# decibel, so each tone's SNDR with and without the jitter is pooled over four seeds for it.
JITTER_SEEDS = (1, 2, 3, 4)


def tone_runs(pool, handle, parameters, folder, label, seed=SEED, **options):
    """Start one run a tone at -6 dBFS; the futures give the bits."""
    runs = {}
    for cycles in TONES:
        stimulus = model.Stimulus(amplitude=AMPLITUDE, cycles=cycles, samples=SAMPLES, seed=seed, **options)
        name = f"{label}_{cycles}" if seed == SEED else f"{label}_{cycles}_seed{seed}"
        runs[cycles] = pool.submit(model.run, handle, parameters, stimulus, folder / name)
    return runs


def sndr_of(runs, label):
    results = {}
    for cycles, future in runs.items():
        bits, _ = future.result()
        results[cycles] = measure.sndr(bits, OSR, cycles)
        print(f"model: {label}, tone {cycles * CLOCK_HZ / SAMPLES / 1e3:.2f} kHz: sndr = {results[cycles]:.2f} dB",
              flush=True)
    return results


def model_runs(handle, parameters, folder):
    """The model at -6 dBFS with every noise source, without width jitter and with clock jitter, and at DC."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        full = {seed: tone_runs(pool, handle, parameters, folder, "full", seed, noise=True, width_jitter=True)
                for seed in JITTER_SEEDS}
        quiet = tone_runs(pool, handle, parameters, folder, "no_width_jitter", noise=True, width_jitter=False)
        jittered = {seed: tone_runs(pool, handle, parameters, folder, "clock_jitter", seed, noise=True,
                                    width_jitter=True, sigma_clock=CLOCK_JITTER) for seed in JITTER_SEEDS}
        dc = pool.submit(loopmeasure.model_dc_mean, handle, parameters, folder / "dc")
        runs = [*quiet.values(), dc] + [future for seeds in (full, jittered) for runs in seeds.values()
                                        for future in runs.values()]
        concurrent.futures.wait(runs)
    full = {seed: sndr_of(runs, f"full, seed {seed}") for seed, runs in full.items()}
    jittered = {seed: sndr_of(runs, f"clock_jitter, seed {seed}") for seed, runs in jittered.items()}
    quiet = sndr_of(quiet, "no_width_jitter")
    mean = dc.result() * FULL_SCALE
    print(f"model: DC input {loopmeasure.DC_INPUT} V, sinc2 mean {mean:.5f} V", flush=True)
    return full, quiet, jittered, mean


def pooled(results):
    """Each tone's SNDR pooled over the seeds of {seed: {tone: sndr}}."""
    return {cycles: measure.pooled_sndr([tones[cycles] for tones in results.values()]) for cycles in TONES}


def report(full, quiet, jittered, model_mean):
    first, jittered_first = full[SEED], jittered[SEED]
    full_pooled, jittered_pooled = pooled(full), pooled(jittered)
    worst = min(first, key=first.get)
    for cycles in TONES:
        name = f"{cycles * CLOCK_HZ / SAMPLES / 1e3:.1f}".replace(".", "k")
        print(f"sndr_{name}hz_db = {first[cycles]:.3f}")
        print(f"sndr_no_width_jitter_{name}hz_db = {quiet[cycles]:.3f}")
        print(f"sndr_clock_jitter_{name}hz_db = {jittered_first[cycles]:.3f}")
        print(f"jitter_loss_{name}hz_db = {full_pooled[cycles] - jittered_pooled[cycles]:.3f}")
    print(f"sndr_worst_tone_hz = {worst * CLOCK_HZ / SAMPLES:.1f}")
    print(f"sndr_db = {first[worst]:.3f}")
    print(f"sndr_no_width_jitter_db = {min(quiet.values()):.3f}")
    print(f"sndr_clock_jitter_db = {min(jittered_first.values()):.3f}")
    print(f"jitter_loss_db = {max(full_pooled[cycles] - jittered_pooled[cycles] for cycles in TONES):.3f}")
    print(f"model_dc_mean_fs = {model_mean / FULL_SCALE:.6f}")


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
    # The model compiles in the second worker meanwhile.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        compiled = pool.submit(model.build, folder / "build", "verilator")
        print("model: trim search at 27 C and 1.8 V (Python SAR on the core's TOO_LONG)", flush=True)
        code = pulse.search(header, netlist, folder / "search")
        print(f"model: trim code {code}, search took {time.monotonic() - started:.0f} s", flush=True)
        handle = compiled.result()

    # parameters from the block runs at this corner
    found = blockruns.parameters(header, netlist, folder / "blocks", vdd, temp, code, workers=WORKERS)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    parameters = blockruns.model_parameters(found)
    print(f"model: block runs done at {time.monotonic() - started:.0f} s", flush=True)

    full, quiet, jittered, model_mean = model_runs(handle, parameters, folder)
    report(full, quiet, jittered, model_mean)
    print(f"bench_seconds = {time.monotonic() - started:.0f}")
    print(f"bench_cpu_s = {kit.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, RuntimeError) as error:
        raise SystemExit(f"model: {error}") from None
