"""Figures of the whole-modulator run: start-up, headroom, pulses per cycle and the model's agreement."""

import math
import re

import numpy as np

from . import model
from .loopdesign import FULL_SCALE
from .measure import RECORD, SETTLING, RecordError, sinc2_mean
from .waveform import pulse_widths

DC_INPUT = 0.25 * FULL_SCALE
MODEL_SEED = 1
RUN_COUNTS = {"iterations": "Total iterations", "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}


def first_settled(good):
    """Index from which every entry of good is true, or len(good) if the last one is false."""
    bad = np.flatnonzero(~np.asarray(good, dtype=bool))
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def pulses_per_cycle(time, level_wave, level, first_edge, period, cycles):
    """(width of the last pulse that starts in each cycle, number of pulses that start in it)."""
    widths, counts = np.zeros(cycles), np.zeros(cycles, dtype=int)
    for start, width in pulse_widths(time, level_wave, level):
        cycle = int((start - first_edge) // period)
        if 0 <= cycle < cycles:
            widths[cycle] = width
            counts[cycle] += 1
    return widths, counts


def settled_cycles(common1, common2, widths, counts, tail, tolerance_v, width_share):
    """Cycles in which both common modes sit within tolerance_v of their values over the tail,
    and exactly one pulse within width_share of the tail's median width flows."""
    full = float(np.median(widths[tail]))
    if full <= 0:
        raise RecordError("no pulses flow at the end of the record")
    return ((np.abs(common1 - np.median(common1[tail])) < tolerance_v)
            & (np.abs(common2 - np.median(common2[tail])) < tolerance_v)
            & (counts == 1) & (np.abs(widths - full) < width_share * full)), full


def headroom(supply, nodes):
    """Least distance of any node from either rail, each a sampled waveform beside the supply's."""
    supply = np.asarray(supply)
    return float(min(min(np.min(node), np.min(supply - node)) for node in map(np.asarray, nodes)))


def extra_pulses(counts):
    """Pulses beyond the first in every cycle."""
    counts = np.asarray(counts)
    return int(np.sum(np.clip(counts - 1, 0, None)))


def model_dc_mean(handle, parameters, folder, dc=DC_INPUT):
    """Sinc^2 mean of the loop model's bits at a DC input, over the loop bench's record, in full scale."""
    stimulus = model.Stimulus(dc=dc, samples=SETTLING + RECORD, noise=True, width_jitter=True, seed=MODEL_SEED)
    bits, _ = model.run(handle, parameters, stimulus, folder)
    return sinc2_mean(bits)


def agreement_pct_fs(model_mean, loop_mean):
    """Distance between the model's and the transistors' DC means, each in full scale, in % FS."""
    for name, value in (("model", model_mean), ("transistor", loop_mean)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or abs(value) > 1:
            raise RecordError(f"the {name} mean {value!r} is not a number within full scale")
    return abs(model_mean - loop_mean) * 100


def run_counts(log):
    """Newton iterations and accepted and rejected timepoints from the rusage lines of an ngspice log."""
    counts = {}
    for key, label in RUN_COUNTS.items():
        found = re.findall(rf"(?m)^{label} = (\d+)\s*$", log)
        if not found:
            raise RecordError(f"the ngspice log has no line '{label} = count'")
        counts[key] = int(found[-1])
    return counts
