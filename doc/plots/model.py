#!/usr/bin/env python3
"""Datasheet plots from the model bench"""

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import measure, model  # noqa: E402
from ctdsm.loopdesign import CLOCK_HZ, OSR  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
LEVEL_TONE = 47
SAMPLES = 2**16


def figure(log, name):
    match = re.search(rf"(?m)^{name} = (\S+)$", log.read_text() if log.is_file() else "")
    if not match:
        raise SystemExit(f"plots: {log} gives no {name}")
    return float(match[1])


def worst_corner(folder):
    """The corner whose model bench printed the lowest sndr_db, and its worst tone's bin."""
    found = {}
    for corner in CORNERS:
        log = folder / corner / "command.log"
        found[corner] = (figure(log, "sndr_db"), figure(log, "sndr_worst_tone_hz"))
    corner = min(found, key=lambda name: found[name][0])
    return corner, round(found[corner][1] * SAMPLES / CLOCK_HZ), found[corner][0]


def spectrum(bits, path, title):
    window = np.hanning(bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    # full scale: a sine of peak 1 in units of the bitstream
    reference = (np.sum(window) / 2) ** 2
    frequency = np.arange(power.size) * CLOCK_HZ / bits.size
    figure_, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / reference + 1e-30), linewidth=0.6)
    axes.axvline(CLOCK_HZ / (2 * OSR), color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], CLOCK_HZ / 2)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann, 65,536 points)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def levels(parameters, folder, path, title):
    handle = model.build(folder / "build", "verilator")
    results = []
    for level in LEVELS_DBFS:
        stimulus = model.Stimulus(amplitude=10 ** (level / 20), cycles=LEVEL_TONE, samples=SAMPLES, noise=True,
                                  width_jitter=True, seed=1)
        bits, _ = model.run(handle, parameters, stimulus, folder / f"level_{-level}")
        results.append((level, measure.sndr(bits, OSR, LEVEL_TONE)))
        print(f"plots: {level} dBFS, sndr = {results[-1][1]:.2f} dB", flush=True)
    figure_, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(*zip(*results), marker="o", markersize=3)
    axes.axhline(78, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)
    return results


def main():
    parser = argparse.ArgumentParser(description="Plot the model's spectrum and SNDR against level.")
    parser.add_argument("runs", type=Path, help="the model bench's folder of a sign-off run, with one folder a corner")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet" / "levels")
    parser.add_argument("--run", default="the last signoff run", help="the run that made the folders, for the titles")
    args = parser.parse_args()

    corner, tone, sndr = worst_corner(args.runs)
    print(f"plots: worst corner {corner}, tone bin {tone}, sndr {sndr:.2f} dB", flush=True)
    bits = measure.read_bits(args.runs / corner / f"full_{tone}" / "bits.txt", SAMPLES)
    source = f"model bench, {corner} corner, {args.run}"
    spectrum(bits, args.output / "model_spectrum.png",
             f"-6 dBFS at {tone * CLOCK_HZ / SAMPLES / 1e3:.1f} kHz, SNDR {sndr:.1f} dB ({source})")

    found = json.loads((args.runs / corner / "parameters.json").read_text())
    names = [field.name for field in dataclasses.fields(model.Parameters) if field.name != "period"]
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"plots: {args.runs / corner / 'parameters.json'} lacks {', '.join(missing)}")
    parameters = model.Parameters(**{name: float(found[name]) for name in names})
    levels(parameters, args.work, args.output / "model_sndr_vs_level.png",
           f"SNDR against level at {LEVEL_TONE * CLOCK_HZ / SAMPLES / 1e3:.1f} kHz ({source} parameters)")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        raise SystemExit(f"plots: {error}") from None
