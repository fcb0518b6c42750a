import numpy as np
import pytest

from ctdsm import waveform
from ctdsm.measure import RecordError


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveform.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert waveform.crossings(time, value, 0.25, False) == pytest.approx([2.75])


def test_pulse_width_known_answer():
    time = np.linspace(0, 200e-9, 2001)
    value = np.where((time > 6e-9) & (time < 84e-9), 1.8, 0.0)
    (start, width), = waveform.pulse_widths(time, value, 0.9)
    assert start == pytest.approx(6e-9, abs=0.2e-9)
    assert width == pytest.approx(78e-9, abs=0.2e-9)


def test_waveform_reads_columns(tmp_path):
    path = write(tmp_path / "w.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
    wave = waveform.Waveform(path, stop=2e-9)
    assert list(wave["v(b)"]) == [2, 4, 6]
    assert wave.average("v(a)", 0, 2e-9) == pytest.approx(3.0)


def test_waveform_rejects_cut_run(tmp_path):
    path = write(tmp_path / "w.txt", ["time", "v(a)"], [[0, 1], [1e-9, 3]])
    with pytest.raises(RecordError):
        waveform.Waveform(path, stop=5e-9)


def test_waveform_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(RecordError):
        waveform.Waveform(path)
    with pytest.raises(RecordError):
        waveform.Waveform(tmp_path / "none.txt")
    short = write(tmp_path / "s.txt", ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9]])
    with pytest.raises(RecordError):
        waveform.Waveform(short)


def test_waveform_names_missing_vector(tmp_path):
    path = write(tmp_path / "w.txt", ["time", "v(a)"], [[0, 1], [1e-9, 3], [2e-9, 4]])
    with pytest.raises(RecordError):
        waveform.Waveform(path)["v(b)"]
