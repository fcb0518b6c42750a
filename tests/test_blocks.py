"""Block-run measurements of the loop model's parameters."""

import numpy as np
import pytest

from ctdsm import blocks
from ctdsm.measure import RecordError

FREQUENCY = np.logspace(-1, 9, 201)


def test_fit_recovers_an_integrator():
    response = blocks.integrator_response(FREQUENCY, 0.5e-6, 3000, 40e6)
    found = blocks.fit_integrator(FREQUENCY, response)
    assert found["tau"] == pytest.approx(0.5e-6, rel=1e-3)
    assert found["gain"] == pytest.approx(3000, rel=1e-2)
    assert found["gbw"] == pytest.approx(40e6, rel=1e-2)
    assert found["fit_rms_db"] < 0.01


def test_fit_recovers_the_zero():
    response = blocks.integrator_response(FREQUENCY, 0.77e-6, 7000, 10e6, tauz=0.29e-6)
    found = blocks.fit_integrator(FREQUENCY, response, zero=True)
    assert found["tau"] == pytest.approx(0.77e-6, rel=1e-3)
    assert found["tauz"] == pytest.approx(0.29e-6, rel=1e-2)

    # a zero a decade low is read as such
    low = blocks.fit_integrator(FREQUENCY, blocks.integrator_response(FREQUENCY, 0.77e-6, 7000, 10e6, tauz=0.029e-6),
                                zero=True)
    assert low["tauz"] == pytest.approx(0.029e-6, rel=0.05)


def test_fit_of_a_non_inverting_response_is_poor():
    response = -blocks.integrator_response(FREQUENCY, 0.5e-6, 3000, 40e6)
    assert blocks.fit_integrator(FREQUENCY, response)["fit_rms_db"] > 1


def test_fit_needs_points_in_its_range():
    with pytest.raises(RecordError):
        blocks.fit_integrator(np.array([1e8, 2e8]), np.array([1 + 1j, 1 + 1j]))
    response = blocks.integrator_response(FREQUENCY, 0.5e-6, 3000, 40e6)
    response[50] = np.nan
    with pytest.raises(RecordError):
        blocks.fit_integrator(FREQUENCY, response)


def test_swing_takes_the_smaller_side_in_either_order():
    assert blocks.swing({"swing_positive": 1.7, "swing_negative": -1.6}) == pytest.approx(1.6)
    assert blocks.swing({"swing_positive": 1.5, "swing_negative": -1.8}) == pytest.approx(1.5)
    with pytest.raises(RecordError):
        blocks.swing({"swing_positive": -1.7, "swing_negative": 1.6})


def test_trip_points_of_a_ramp_up_and_down():
    inputs = np.concatenate([np.linspace(-3e-3, 3e-3, 31), np.linspace(3e-3, -3e-3, 31)[1:]])
    decisions = np.concatenate([np.linspace(-3e-3, 3e-3, 31) > 0.5e-3, np.linspace(3e-3, -3e-3, 31)[1:] > 0.3e-3])
    rising, falling = blocks.trip_points(np.arange(inputs.size), inputs, decisions)
    assert rising == pytest.approx(0.5e-3, abs=0.1e-3)
    assert falling == pytest.approx(0.3e-3, abs=0.1e-3)


def test_trip_points_fail_on_a_chattering_or_inverted_quantizer():
    inputs = np.concatenate([np.linspace(-3e-3, 3e-3, 31), np.linspace(3e-3, -3e-3, 31)[1:]])
    with pytest.raises(RecordError):
        blocks.trip_points(np.arange(inputs.size), inputs, inputs < 0)
    chatter = inputs > 0
    chatter[3] = True
    with pytest.raises(RecordError):
        blocks.trip_points(np.arange(inputs.size), inputs, chatter)


def test_crossing_of_two_ramps():
    time = np.linspace(0, 100e-9, 2001)
    rising = 1.8 * (1 - np.exp(-time / 110e-9))
    falling = 1.8 - rising
    when, voltage, slope = blocks.crossing(time, rising, falling, 1e-9, 99e-9)
    expected = 110e-9 * np.log(2)
    assert when == pytest.approx(expected, rel=1e-3)
    assert voltage == pytest.approx(0.9, rel=1e-3)
    assert slope == pytest.approx(2 * 1.8 / 110e-9 * 0.5, rel=1e-2)

    # the pair the wrong way round never rises through zero
    with pytest.raises(RecordError):
        blocks.crossing(time, falling, rising, 1e-9, 99e-9)


def test_noise_deck_takes_listed_cells_from_the_netlist():
    deck = blocks.noise_deck("header.spice", "cells.spice", {"dac_cell", "ota1"})
    assert "cells/dac_cell.spice" not in deck
    assert f"{blocks.ROOT}/cells/integ1.spice" in deck
    assert f"{blocks.ROOT}/benches/bias_reference.spice" in deck
    assert deck.splitlines()[0].startswith("*")
