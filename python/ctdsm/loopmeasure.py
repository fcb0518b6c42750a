"""Figures of the whole-modulator run: start-up, headroom and pulses per cycle."""

import numpy as np

from .measure import RecordError
from .waveform import pulse_widths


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
