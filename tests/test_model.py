import dataclasses
import math
import sys
from pathlib import Path

import control
import numpy as np
import pytest

from ctdsm import loopdesign, measure, model
from ctdsm.measure import RecordError

FAKE = Path(__file__).parent / "cases" / "model_fake_run.py"
LENGTH = 256
COMPARED = 20
FREQUENCIES = (2e3, 20e3, 200e3, 1e6, 2.56e6)
RC_ENDS = {"nominal": 1.0, "slow": loopdesign.SLOW_RC, "fast": loopdesign.FAST_RC}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("verilator"), "verilator")


def designed_response(rc, length=LENGTH):
    """L[k] of loopdesign's sampled loop filter with the same coefficients as Parameters.ideal(rc)."""
    filter_z = loopdesign.discrete_filter(loopdesign.continuous_filter(*loopdesign.scaled(loopdesign.components(), rc)))
    _, response = control.impulse_response(filter_z, T=np.arange(length))
    return np.squeeze(response)


def worst_deviation(found, wanted):
    return float(np.max(np.abs(found[1:COMPARED + 1] - wanted[1:COMPARED + 1]) / np.abs(wanted[1:COMPARED + 1])))


# NTF against loopdesign

@pytest.mark.parametrize("end", list(RC_ENDS))
def test_pulse_response_matches_loopdesign(compiled, tmp_path, end):
    rc = RC_ENDS[end]
    found = model.pulse_response(compiled, model.Parameters.ideal(rc), LENGTH, tmp_path)
    wanted = designed_response(rc)
    print(f"{end}: L[1..3] = {found[1:4]}, loopdesign {wanted[1:4]}")
    assert found[0] == pytest.approx(0.0, abs=1e-12)
    assert worst_deviation(found, wanted) < 0.01


@pytest.mark.parametrize("end", list(RC_ENDS))
def test_ntf_matches_loopdesign(compiled, tmp_path, end):
    rc = RC_ENDS[end]
    found = model.pulse_response(compiled, model.Parameters.ideal(rc), LENGTH, tmp_path)
    impulse = model.ntf_response(found / loopdesign.LOOP_SCALE)
    wanted = loopdesign.loop_ntf(*loopdesign.scaled(loopdesign.components(scale=1.0), rc))
    for frequency in FREQUENCIES:
        gain = model.ntf_gain(impulse, frequency)
        expected = abs(control.evalfr(wanted, np.exp(2j * math.pi * frequency / loopdesign.CLOCK_HZ)))
        print(f"{end}: |NTF| at {frequency / 1e3:g} kHz = {gain:.6g}, loopdesign {expected:.6g}")
        assert gain == pytest.approx(expected, rel=0.01)


def test_ntf_gain_known_answer():
    impulse = np.array([1.0, -2.0, 1.0])
    frequency = loopdesign.CLOCK_HZ / 4
    assert model.ntf_gain(impulse, frequency) == pytest.approx(2.0, rel=1e-12)
    assert model.ntf_gain(impulse, loopdesign.CLOCK_HZ / 2) == pytest.approx(4.0, rel=1e-12)


def test_small_zero_resistor_fails_the_comparison(compiled, tmp_path):
    parameters = model.Parameters.ideal()
    parameters.tauz /= 10
    found = model.pulse_response(compiled, parameters, LENGTH, tmp_path)
    assert worst_deviation(found, designed_response(1.0)) > 0.10


def test_swapped_dac_sign_fails_the_comparison(compiled, tmp_path):
    parameters = model.Parameters.ideal()
    parameters.idac = -parameters.idac
    found = model.pulse_response(compiled, parameters, LENGTH, tmp_path)
    wanted = designed_response(1.0)
    assert worst_deviation(found, wanted) > 1.9
    assert worst_deviation(-found, wanted) < 0.01


# pulse edges between steps

def test_one_picosecond_of_width_moves_the_charge(compiled, tmp_path):
    parameters = model.Parameters.ideal()
    base = model.pulse_response(compiled, parameters, 32, tmp_path)
    longer = model.pulse_response(compiled, dataclasses.replace(parameters, tp=parameters.tp + 1e-12), 32, tmp_path)
    slope = np.diff(base)[1:21]
    change = (longer - base)[1:21]
    expected = base[1:21] * 1e-12 / parameters.tp - slope * 0.5e-12 / parameters.period
    assert change == pytest.approx(expected, rel=0.02)


def test_one_picosecond_of_delay_moves_the_pulse(compiled, tmp_path):
    parameters = model.Parameters.ideal()
    base = model.pulse_response(compiled, parameters, 32, tmp_path)
    later = model.pulse_response(compiled, dataclasses.replace(parameters, td=parameters.td + 1e-12), 32, tmp_path)
    expected = -np.diff(base)[1:21] * 1e-12 / parameters.period
    assert (later - base)[1:21] == pytest.approx(expected, rel=0.02)


# closed loop

def test_closed_loop_sqnr_matches_ideal_loop(compiled, tmp_path):
    samples, cycles = 2**14, 31
    bits, peaks = model.run(compiled, model.Parameters.ideal(), model.Stimulus(0.5, cycles, samples=samples), tmp_path)
    ideal, first, second = loopdesign.simulate(loopdesign.components(), 0.5, samples, 1.0, cycles)
    found, wanted = measure.sndr(bits, loopdesign.OSR, cycles), measure.sndr(ideal, loopdesign.OSR, cycles)
    print(f"sqnr_db = {found:.2f}, loopdesign sqnr_db = {wanted:.2f}")
    assert found == pytest.approx(wanted, abs=2.0)

    # the model's x1 is the inverted integrator's output, so only its magnitude compares
    assert peaks["x1_peak"] == pytest.approx(np.max(np.abs(first)), rel=0.15)
    assert peaks["x2_peak"] == pytest.approx(np.max(np.abs(second)), rel=0.15)


@pytest.mark.parametrize("dc", [0.25, -0.25])
def test_dc_input(compiled, tmp_path, dc):
    bits, _ = model.run(compiled, model.Parameters.ideal(), model.Stimulus(dc=dc, samples=512), tmp_path)
    mean = measure.sinc2_mean(bits)
    print(f"dc {dc}: sinc2 mean = {mean:.5f} FS")
    assert mean == pytest.approx(dc, abs=0.002)


def in_band_share(samples, cycles):
    """Share of the band's noise that measure.sndr counts, in dB: it skips the lowest bins and the tone's."""
    band = samples // (2 * loopdesign.OSR)
    return 10 * math.log10(band / (band - 3 - 5))


def test_input_noise_known_answer(compiled, tmp_path):
    # 1.13 uV/sqrt(Hz) over 20 kHz is 160 uVrms, 66.9 dB under a -6 dBFS sine
    parameters = dataclasses.replace(model.Parameters.ideal(), noise_density=160e-6 / math.sqrt(20e3))
    bits, _ = model.run(compiled, parameters, model.Stimulus(0.5, 127, noise=True), tmp_path)
    found = measure.sndr(bits, loopdesign.OSR, 127)
    print(f"sndr_db with input noise = {found:.2f}")
    assert found == pytest.approx(66.90 + in_band_share(2**16, 127), abs=0.7)


def test_width_jitter_known_answer(compiled, tmp_path):
    # 100 ps rms of 78 ns is unshaped white noise of 1.28 mV rms, 113 uV in band: 69.9 dB
    parameters = dataclasses.replace(model.Parameters.ideal(), sigma_w=100e-12)
    bits, _ = model.run(compiled, parameters, model.Stimulus(0.5, 127, width_jitter=True), tmp_path)
    found = measure.sndr(bits, loopdesign.OSR, 127)
    print(f"sndr_db with width jitter = {found:.2f}")
    assert found == pytest.approx(69.90 + in_band_share(2**16, 127), abs=0.7)


def test_sources_switch_off(compiled, tmp_path):
    parameters = dataclasses.replace(model.Parameters.ideal(), sigma_w=100e-12, noise_density=1e-6)
    quiet, _ = model.run(compiled, parameters, model.Stimulus(0.5, 31, samples=4096), tmp_path / "quiet")
    again, _ = model.run(compiled, model.Parameters.ideal(), model.Stimulus(0.5, 31, samples=4096), tmp_path / "again")
    noisy, _ = model.run(compiled, parameters, model.Stimulus(0.5, 31, samples=4096, noise=True), tmp_path / "noisy")
    assert np.array_equal(quiet, again)
    assert not np.array_equal(quiet, noisy)


def test_icarus_gives_the_same_bits(compiled, tmp_path):
    icarus = model.build(tmp_path / "icarus", "icarus")
    parameters = dataclasses.replace(model.Parameters.ideal(), sigma_w=20e-12, noise_density=1e-7,
                                     gain1=3000.0, gbw1=40e6, swing1=0.5, gain2=1000.0, gbw2=20e6, swing2=0.6,
                                     offset=2e-3)
    stimulus = model.Stimulus(0.7, 5, samples=1024, sigma_clock=200e-12, width_jitter=True, noise=True, seed=7)
    fast, fast_peaks = model.run(compiled, parameters, stimulus, tmp_path / "verilator")
    slow, slow_peaks = model.run(icarus, parameters, stimulus, tmp_path / "icarus")
    assert np.array_equal(fast, slow)
    assert fast_peaks == pytest.approx(slow_peaks, rel=1e-9)
    assert fast_peaks["x1_peak"] == pytest.approx(0.5, rel=1e-9)


# missing or garbled inputs

@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-9"])
def test_bad_parameter_fails(compiled, tmp_path, value):
    parameters = dataclasses.replace(model.Parameters.ideal(), tau2=value)
    with pytest.raises(RecordError):
        model.run(compiled, parameters, model.Stimulus(dc=0.25, samples=512), tmp_path)


def test_bad_count_fails(compiled, tmp_path):
    with pytest.raises(RecordError):
        model.run(compiled, model.Parameters.ideal(), model.Stimulus(dc=0.25, samples=0), tmp_path)
    with pytest.raises(RecordError):
        model.run(compiled, model.Parameters.ideal(), model.Stimulus(dc=0.25, samples=512.5), tmp_path)


def test_model_rejects_a_missing_plusarg(compiled, tmp_path):
    words = [word for word in model.plusargs(model.Parameters.ideal(), model.Stimulus(samples=64))
             if not word.startswith("+tauz=")]
    with pytest.raises(RuntimeError, match="tauz"):
        model.simulate(compiled, words + [f"+bits={tmp_path / 'bits.txt'}"], tmp_path, "no tauz")


def test_model_rejects_a_start_delay_inside_the_step(compiled, tmp_path):
    parameters = dataclasses.replace(model.Parameters.ideal(), td=1e-9)
    with pytest.raises(RuntimeError, match="td"):
        model.run(compiled, parameters, model.Stimulus(dc=0.25, samples=512), tmp_path)


def test_unknown_tool_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model.build(tmp_path, "nokit")


@pytest.mark.parametrize("mode, error", [("no_bits", RecordError), ("short_bits", RecordError),
                                         ("garbled_bits", RecordError), ("nan_peak", RecordError),
                                         ("no_peaks", RecordError), ("crash", RuntimeError)])
def test_runner_rejects_a_bad_run(tmp_path, mode, error):
    handle = model.Handle("fake", [sys.executable, str(FAKE), mode])
    with pytest.raises(error):
        model.run(handle, model.Parameters.ideal(), model.Stimulus(dc=0.25, samples=512), tmp_path)


def test_runner_accepts_a_good_fake_run(tmp_path):
    handle = model.Handle("fake", [sys.executable, str(FAKE), "good"])
    bits, peaks = model.run(handle, model.Parameters.ideal(), model.Stimulus(dc=0.25, samples=512), tmp_path)
    assert bits.size == 512 and peaks == {"x1_peak": 0.4, "x2_peak": 0.3}


def test_garbled_trace_and_response_fail(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0.0\n0.1\nnan\n")
    with pytest.raises(RecordError):
        model.read_trace(path, 3)
    path.write_text("0.0\n0.1\n")
    with pytest.raises(RecordError):
        model.read_trace(path, 3)
    with pytest.raises(RecordError):
        model.read_trace(tmp_path / "missing.txt", 3)
    with pytest.raises(RecordError):
        model.ntf_response([0.5, 0.2, 0.3])
