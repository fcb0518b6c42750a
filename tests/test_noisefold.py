import math
from pathlib import Path

import pytest

from ctdsm import noisefold
from ctdsm.measure import RecordError

CASE = Path(__file__).parent / "cases" / "noise_parts.txt"


def test_groups_and_weights_known_answer():
    shares, total, static = noisefold.fold(noisefold.read_parts(CASE))
    duty = noisefold.DUTY
    chopped = duty**2 * 0.125
    assert shares["ota1"] == pytest.approx(5e-6)
    assert shares["rin"] == pytest.approx(6e-6)
    assert shares["dac_white"] == pytest.approx(1e-5 * math.sqrt(duty))
    assert shares["dac_flicker"] == pytest.approx(2e-5 * math.sqrt(chopped))
    assert shares["bias_line"] == pytest.approx(5e-5 * math.sqrt(chopped))
    assert shares["other"] == pytest.approx(1e-6)
    assert static == pytest.approx(math.sqrt(25 + 36 + 100 + 400 + 900 + 1600 + 1) * 1e-6)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in shares.values())))


def test_device_totals_are_not_counted_twice():
    leaves = noisefold.read_parts(CASE)
    assert "inoise_total.m.xint1.xota.xm1.msky130_fd_pr__nfet_01v8" not in leaves
    assert "inoise_total_r.xint1.xrinp.rbody" not in leaves


def test_duty_is_the_pulse_share():
    assert noisefold.DUTY == pytest.approx(78 / 195.3125)


def test_garbled_listing_fails(tmp_path):
    bad = tmp_path / "parts.txt"
    bad.write_text(CASE.read_text().replace("= 5.0e-06", "= five"))
    with pytest.raises(RecordError):
        noisefold.read_parts(bad)


def test_missing_or_empty_listing_fails(tmp_path):
    with pytest.raises(RecordError):
        noisefold.read_parts(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("inoise_total = 1e-4\n")
    with pytest.raises(RecordError):
        noisefold.read_parts(empty)


@pytest.mark.parametrize("offset_p, offset_n", [(4.0, -25.0), (-25.0, 4.0)])
def test_worst_offset_either_order(offset_p, offset_n):
    assert noisefold.worst_offset(offset_p, offset_n) == 25.0
