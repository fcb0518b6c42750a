import numpy as np
import pytest

from ctdsm import measure
from ctdsm.measure import RecordError


def pattern(ones, minus, length=400):
    period = [1.0] * ones + [-1.0] * minus
    return np.array((period * (length // len(period) + 1))[:length])


def test_sinc2_mean_known_answer():
    assert measure.sinc2_mean(pattern(5, 3)) == pytest.approx(0.25, abs=1e-12)


def test_sinc2_mean_sign():
    assert measure.sinc2_mean(pattern(3, 5)) == pytest.approx(-0.25, abs=1e-12)


def test_sinc2_mean_skips_settling():
    bits = np.concatenate([np.ones(64), pattern(5, 3, 256)])
    assert measure.sinc2_mean(bits) == pytest.approx(0.25, abs=1e-12)


def test_sinc2_weights_are_triangular():
    weights = measure.sinc2_weights(256)
    assert weights[0] == pytest.approx(weights[-1])
    assert weights[127] == pytest.approx(weights[128])
    assert weights[127] / weights[0] == pytest.approx(128)


def test_sinc2_mean_rejects_zero_one_levels():
    with pytest.raises(measure.RecordError):
        measure.sinc2_mean((pattern(5, 3) + 1) / 2)


def test_sinc2_mean_rejects_truncated_record():
    with pytest.raises(measure.RecordError):
        measure.sinc2_mean(pattern(5, 3, 319))


def test_read_bits_rejects_garbled_and_short_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# bits\n1\n-1\n1\n")
    assert list(measure.read_bits(good, 3)) == [1, -1, 1]
    with pytest.raises(measure.RecordError):
        measure.read_bits(good, 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n-1\nx1\n")
    with pytest.raises(measure.RecordError):
        measure.read_bits(garbled)
    with pytest.raises(measure.RecordError):
        measure.read_bits(tmp_path / "missing.txt")


def synthetic(snr_db, length=2**16, osr=128, cycles=37, amplitude=0.5, seed=3):
    noise_power_in_band = amplitude**2 / 2 / 10 ** (snr_db / 10)
    sigma = np.sqrt(noise_power_in_band * osr)
    rng = np.random.default_rng(seed)
    time = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * time / length) + rng.normal(0, sigma, length)


@pytest.mark.parametrize("snr_db", [60.0, 80.0])
def test_sndr_recovers_known_snr(snr_db):
    assert measure.sndr(synthetic(snr_db), 128, 37) == pytest.approx(snr_db, abs=0.5)


def test_sndr_sees_a_factor_of_two_in_noise():
    record = synthetic(70.0)
    noisier = record + (record - 0.5 * np.sin(2 * np.pi * 37 * np.arange(record.size) / record.size))
    assert measure.sndr(record, 128, 37) - measure.sndr(noisier, 128, 37) == pytest.approx(6.0, abs=0.5)


def test_sndr_fails_on_truncated_record():
    with pytest.raises(measure.RecordError):
        measure.sndr(synthetic(70.0)[:-100], 128, 37)


def test_sndr_fails_on_signal_outside_band():
    with pytest.raises(measure.RecordError):
        measure.sndr(synthetic(70.0), 128, 300)


def test_pooled_sndr_averages_noise_power():
    assert measure.pooled_sndr([80.0, 80.0]) == pytest.approx(80.0)
    # noise powers of 1e-8 and 0.5e-8 pool to 0.75e-8
    assert measure.pooled_sndr([80.0, 83.0103]) == pytest.approx(81.2494, abs=1e-3)
    assert measure.pooled_sndr([83.0103, 80.0]) == pytest.approx(81.2494, abs=1e-3)
    with pytest.raises(RecordError):
        measure.pooled_sndr([])
    with pytest.raises(RecordError):
        measure.pooled_sndr([80.0, float("nan")])
