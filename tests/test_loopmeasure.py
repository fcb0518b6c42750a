import sys
from pathlib import Path

import numpy as np
import pytest

from ctdsm import loopmeasure, model
from ctdsm.loopdesign import FULL_SCALE
from ctdsm.measure import RecordError

PERIOD = 195.3125e-9
FAKE = Path(__file__).parent / "cases" / "model_fake_run.py"
RUSAGE = Path(__file__).parent / "cases" / "loop_rusage.log"


def test_first_settled():
    assert loopmeasure.first_settled([False, True, False, True, True]) == 3
    assert loopmeasure.first_settled([True, True]) == 0
    assert loopmeasure.first_settled([True, False]) == 2


def record(widths, extra=()):
    time = np.arange(0, len(widths) * PERIOD, 0.1e-9)
    level = np.zeros_like(time)
    for cycle, width in enumerate(widths):
        start = cycle * PERIOD + 6e-9
        level[(time >= start) & (time < start + width)] = 1.8
    for cycle, offset, width in extra:
        start = cycle * PERIOD + offset
        level[(time >= start) & (time < start + width)] = 1.8
    return time, level


def test_pulses_per_cycle_counts_a_second_pulse():
    time, level = record([78e-9, 78e-9, 78e-9], extra=[(1, 90e-9, 16e-9)])
    widths, counts = loopmeasure.pulses_per_cycle(time, level, 0.9, 0.0, PERIOD, 3)
    assert list(counts) == [1, 2, 1]
    assert widths[0] == pytest.approx(78e-9, abs=0.2e-9)
    assert loopmeasure.extra_pulses(counts) == 1


def test_settled_cycles_needs_both_common_modes_and_full_pulses():
    cycles = 8
    widths = np.full(cycles, 78e-9)
    widths[1] = 60e-9
    counts = np.ones(cycles, dtype=int)
    common1 = np.full(cycles, 0.9)
    common1[3] = 0.95
    common2 = np.full(cycles, 0.9)
    common2[5] = 0.85
    settled, full = loopmeasure.settled_cycles(common1, common2, widths, counts, slice(4, 8), 0.02, 0.02)
    assert full == pytest.approx(78e-9)
    assert loopmeasure.first_settled(settled) == 6
    counts[6] = 2
    settled, _ = loopmeasure.settled_cycles(common1, common2, widths, counts, slice(4, 8), 0.02, 0.02)
    assert loopmeasure.first_settled(settled) == 7


def test_settled_cycles_fails_without_pulses():
    with pytest.raises(RecordError):
        loopmeasure.settled_cycles(np.zeros(4), np.zeros(4), np.zeros(4), np.zeros(4), slice(0, 4), 0.02, 0.02)


@pytest.mark.parametrize("low, high", [(0.3, 1.2), (0.6, 1.7)])
def test_headroom_either_rail_and_order(low, high):
    supply = np.full(4, 1.8)
    nodes = [np.array([0.9, low, 0.9, 0.9]), np.array([0.9, 0.9, high, 0.9])]
    wanted = min(low, 1.8 - high)
    assert loopmeasure.headroom(supply, nodes) == pytest.approx(wanted)
    assert loopmeasure.headroom(supply, nodes[::-1]) == pytest.approx(wanted)


# the model's DC mean and its agreement with the transistors

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("verilator"), "verilator")


@pytest.mark.parametrize("level", [0.25, -0.25, 0.125])
def test_model_dc_mean_follows_the_input(compiled, tmp_path, level):
    found = loopmeasure.model_dc_mean(compiled, model.Parameters.ideal(), tmp_path, dc=level * FULL_SCALE)
    print(f"input {level:+.3f} FS: model sinc2 mean {found:+.5f} FS")
    assert found == pytest.approx(level, abs=2e-3)


@pytest.mark.parametrize("mode", ["short_bits", "garbled_bits", "crash"])
def test_model_dc_mean_fails_on_a_bad_run(tmp_path, mode):
    handle = model.Handle("fake", [sys.executable, str(FAKE), mode])
    with pytest.raises((RecordError, RuntimeError)):
        loopmeasure.model_dc_mean(handle, model.Parameters.ideal(), tmp_path)


def test_agreement_in_both_orders():
    assert loopmeasure.agreement_pct_fs(0.2530, 0.2545) == pytest.approx(0.15)
    assert loopmeasure.agreement_pct_fs(0.2545, 0.2530) == pytest.approx(0.15)
    assert loopmeasure.agreement_pct_fs(0.25, -0.25) == pytest.approx(50.0)


@pytest.mark.parametrize("means", [(float("nan"), 0.25), (0.25, float("inf")), (1.5, 0.25), (0.25, None)])
def test_agreement_fails_without_two_means(means):
    with pytest.raises(RecordError):
        loopmeasure.agreement_pct_fs(*means)


# ngspice's own counts

def test_run_counts_reads_rusage():
    counts = loopmeasure.run_counts(RUSAGE.read_text())
    assert counts == {"iterations": 476191, "accepted": 108702, "rejected": 23523}


def test_run_counts_fails_without_them():
    with pytest.raises(RecordError):
        loopmeasure.run_counts("Total iterations = 12\nAccepted timepoints = 5\n")
    with pytest.raises(RecordError):
        loopmeasure.run_counts("Total iterations = 12\nAccepted timepoints = five\nRejected timepoints = 1\n")
