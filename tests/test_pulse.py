import numpy as np
import pytest

from ctdsm import pulse
from ctdsm.measure import RecordError
from ctdsm.waveform import Waveform

VDD = 1.8
NAMES = ["time"] + pulse.PROBES


def record(path, start=6e-9, width=78e-9, current=25e-6, late=True, stop=None, stray=False):
    """A one-cycle record with one pulse, as the core run writes it; stray adds a pulse from time zero."""
    stop = stop or pulse.stop_time(True)
    time = np.arange(0, stop + 0.05e-9, 0.1e-9)
    edge = pulse.FIRST_EDGE

    def window(begin, length):
        return (time >= edge + begin) & (time < edge + begin + length)

    high = window(start, width) | (stray & (time < edge - 2e-9))
    columns = {
        "v(clk)": VDD * window(0, pulse.PERIOD / 2),
        "v(strobe)": VDD * window(pulse.STROBE_DELAY, 20e-9),
        "v(pulse)": VDD * high,
        "v(strobe_d)": VDD * window(pulse.STROBE_DELAY + start, 20e-9),
        "v(too_long)": VDD * late * (time > edge + pulse.STROBE_DELAY + start),
        "i(vsupply)": -60e-6 * np.ones_like(time),
        "i(vsummingp)": -current * high,
        "i(vsummingn)": current * high,
    }
    rows = np.column_stack([time] + [columns[name] for name in pulse.PROBES])
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_code_bits_least_significant_first():
    assert pulse.code_bits(12) == [0, 0, 1, 1, 0]
    assert pulse.code_bits(17) == [1, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        pulse.code_bits(32)


def test_sar_finds_the_longest_code_that_is_not_too_long():
    code, steps = pulse.sar(lambda trial: trial > 12)
    assert code == 12
    assert steps == [(16, True), (8, False), (12, False), (14, True), (13, True)]


def test_sar_reaches_both_ends():
    assert pulse.sar(lambda trial: True)[0] == 0
    assert pulse.sar(lambda trial: False)[0] == 31


def test_worst_error_in_either_order():
    widths = [77.0e-9, 78.5e-9, 79.56e-9]
    assert pulse.worst_error_pct(widths) == pytest.approx(2.0)
    assert pulse.worst_error_pct(widths[::-1]) == pytest.approx(2.0)
    assert pulse.error_pct(76.44e-9) == pytest.approx(2.0)


def test_drift_in_either_order():
    assert pulse.drift_pct([79e-9, 82e-9], 80e-9) == pytest.approx(2.5)
    assert pulse.drift_pct([82e-9, 79e-9], 80e-9) == pytest.approx(2.5)


def test_analyse_known_pulse(tmp_path):
    wave = Waveform(record(tmp_path / "core.txt"))
    found = pulse.analyse(wave, VDD)
    assert found["width"] == pytest.approx(78e-9, abs=0.15e-9)
    assert found["start_delay"] == pytest.approx(6e-9, abs=0.15e-9)
    assert found["charge_width"] == pytest.approx(78e-9, abs=0.15e-9)
    assert found["dac_current"] == pytest.approx(25e-6, rel=1e-3)
    assert found["supply_current"] == pytest.approx(60e-6, rel=1e-3)
    assert found["too_long"] is True


def test_analyse_short_pulse_is_not_too_long(tmp_path):
    found = pulse.analyse(Waveform(record(tmp_path / "core.txt", width=39e-9, late=False)), VDD)
    assert found["width"] == pytest.approx(39e-9, abs=0.15e-9)
    assert found["charge_width"] == pytest.approx(39e-9, abs=0.15e-9)
    assert found["too_long"] is False


def test_search_record_stops_after_the_sample(tmp_path):
    stop = pulse.stop_time(False)
    found = pulse.analyse(Waveform(record(tmp_path / "core.txt", stop=stop), stop=stop), VDD, whole=False)
    assert found["width"] == pytest.approx(78e-9, abs=0.15e-9)
    assert found["too_long"] is True
    assert "charge_width" not in found


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        Waveform(tmp_path / "core.txt")


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path / "core.txt")
    lines = path.read_text().splitlines()
    lines[100] = "0.1 nan? 3"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        Waveform(path)


def test_truncated_record_fails(tmp_path):
    stop = pulse.stop_time(True)
    path = record(tmp_path / "core.txt", stop=stop / 2)
    with pytest.raises(RecordError):
        Waveform(path, stop=stop)


def test_record_without_a_pulse_fails(tmp_path):
    path = record(tmp_path / "core.txt", width=0)
    with pytest.raises(RecordError):
        pulse.analyse(Waveform(path), VDD)


def test_search_record_may_end_inside_a_long_pulse(tmp_path):
    stop = pulse.stop_time(False)
    found = pulse.analyse(Waveform(record(tmp_path / "core.txt", width=150e-9, stop=stop), stop=stop), VDD, whole=False)
    assert found["width"] is None
    assert found["too_long"] is True
    with pytest.raises(RecordError):
        pulse.analyse(Waveform(record(tmp_path / "whole.txt", width=150e-9, stop=stop)), VDD)


def test_settled_flags_a_stray_pulse_before_the_clock(tmp_path):
    assert pulse.settled(Waveform(record(tmp_path / "clean.txt")), VDD)
    assert not pulse.settled(Waveform(record(tmp_path / "stray.txt", stray=True)), VDD)
