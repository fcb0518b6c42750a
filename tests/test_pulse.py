from pathlib import Path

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
        "v(xdut.ta)": np.zeros_like(time),
        "v(xdut.tb)": np.zeros_like(time),
    }
    rows = np.column_stack([time] + [columns[name] for name in pulse.PROBES])
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_core_deck_writes_the_probes():
    lines = [line for line in pulse.CORE_DECK.read_text().splitlines() if line.startswith("wrdata ")]
    assert lines == [f"wrdata core.txt {' '.join(pulse.PROBES)}"]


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


def two_cycles(path, widths=(70e-9, 78e-9), start=6e-9, current=25e-6):
    """A record of two clock cycles with a pulse of its own width in each, as the core deck writes it."""
    stop = pulse.stop_time(True, pulse.edge(pulse.MEASURED_CYCLE))
    time = np.append(np.arange(0, stop, 0.1e-9), stop)
    high, clock, strobe, late = (np.zeros_like(time, dtype=bool) for _ in range(4))
    for cycle, width in enumerate(widths):
        edge = pulse.edge(cycle)
        high |= (time >= edge + start) & (time < edge + start + width)
        clock |= (time >= edge) & (time < edge + pulse.PERIOD / 2)
        strobe |= (time >= edge + pulse.STROBE_DELAY) & (time < edge + pulse.STROBE_DELAY + 20e-9)
        late = np.where(time > edge + pulse.STROBE_DELAY + start, width > pulse.STROBE_DELAY, late)
    columns = {"v(clk)": VDD * clock, "v(strobe)": VDD * strobe, "v(pulse)": VDD * high, "v(strobe_d)": VDD * strobe,
               "v(too_long)": VDD * late, "i(vsupply)": -60e-6 * np.ones_like(time), "i(vsummingp)": -current * high,
               "i(vsummingn)": current * high, "v(xdut.ta)": np.zeros_like(time), "v(xdut.tb)": np.zeros_like(time)}
    rows = np.column_stack([time] + [columns[name] for name in pulse.PROBES])
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


@pytest.mark.parametrize("widths", [(70e-9, 78.5e-9), (78.5e-9, 70e-9)])
def test_measure_takes_the_second_pulse(tmp_path, monkeypatch, widths):
    def fake_run(deck, folder, timeout=1800):
        assert ".param code2=1" in deck and ".param half=1" in deck and ".param vdd=1.8" in deck
        two_cycles(Path(folder) / "core.txt", widths)
        return ""

    monkeypatch.setattr(pulse.kit, "run", fake_run)
    monkeypatch.setattr(pulse.kit, "fill", lambda template, header, netlist, parameters, temp:
                        "\n".join(f".param {name}={value}" for name, value in parameters.items()))
    found = pulse.measure("header", "netlist", tmp_path, VDD, 27, 12, 1)
    assert found["width"] == pytest.approx(widths[1], abs=0.15e-9)
    assert found["too_long"] is (widths[1] > pulse.STROBE_DELAY)
    assert found["charge_width"] == pytest.approx(widths[1], abs=0.15e-9)


def test_measure_fails_on_a_run_cut_short(tmp_path, monkeypatch):
    def fake_run(deck, folder, timeout=1800):
        two_cycles(Path(folder) / "core.txt", (78e-9,))
        lines = (Path(folder) / "core.txt").read_text().splitlines()
        (Path(folder) / "core.txt").write_text("\n".join(lines[:2500]) + "\n")
        return ""

    monkeypatch.setattr(pulse.kit, "run", fake_run)
    monkeypatch.setattr(pulse.kit, "fill", lambda *arguments: "")
    with pytest.raises(RecordError):
        pulse.measure("header", "netlist", tmp_path, VDD, 27, 12, 1)
