import math
from pathlib import Path

import pytest

from ctdsm import noisefold
from ctdsm.measure import RecordError

CASE = Path(__file__).parent / "cases" / "noise_parts.txt"
DEVICES = Path(__file__).parent / "cases" / "dac_cell_devices.spice"


def outputs():
    return noisefold.output_devices(DEVICES.read_text())


def test_output_devices_by_their_nets():
    assert outputs() == {"xmns2", "xrno1", "xmps2", "x17"}


def test_netlist_without_the_cell_fails():
    with pytest.raises(RecordError):
        noisefold.output_devices(DEVICES.read_text().replace("dac_cell", "nocell"))


def test_listing_without_a_dac_output_fails():
    leaves = noisefold.read_parts(CASE)
    with pytest.raises(RecordError):
        noisefold.fold(leaves, {"x99"})


def test_extracted_names_follow_the_nets():
    leaves = {"inoise_total.m.xdac.x17.msky130_fd_pr__nfet_01v8.id": 3e-6,
              "inoise_total_r.xdac.xrfn.rbody_thermal": 4e-6}
    shares, _, _ = noisefold.fold(leaves, outputs())
    assert shares["dac_white"] == pytest.approx(3e-6 * math.sqrt(noisefold.DUTY))
    assert shares["bias_line"] == pytest.approx(4e-6 * math.sqrt(noisefold.DUTY**2 * 0.125))


def test_groups_and_weights_known_answer():
    shares, total, static = noisefold.fold(noisefold.read_parts(CASE), outputs())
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
