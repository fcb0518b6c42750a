import control
import numpy as np
import pytest

from ctdsm import loopdesign


def denominator(response):
    den = np.array(response.den[0][0], dtype=float)
    return den / den[0]


def test_ntf_has_the_chosen_out_of_band_gain():
    numerator, den = loopdesign.ntf(2.0)
    assert 4 / abs(np.polyval(den, -1)) == pytest.approx(2.0, rel=1e-6)
    assert list(numerator) == [1, -2, 1]


def test_mapped_loop_gives_the_designed_ntf():
    unit = loopdesign.components(scale=1.0)
    response = loopdesign.loop_ntf(*loopdesign.scaled(unit, loopdesign.DESIGN_RC))
    _, wanted = loopdesign.ntf()
    assert denominator(response) == pytest.approx(wanted, abs=1e-9)
    assert abs(control.evalfr(response, 1.0)) < 1e-9


@pytest.mark.parametrize("rc, gain", [(loopdesign.SLOW_RC, 1.788), (loopdesign.FAST_RC, 3.869)])
def test_ntf_at_both_rc_ends(rc, gain):
    unit = loopdesign.components(scale=1.0)
    response = loopdesign.loop_ntf(*loopdesign.scaled(unit, rc))
    assert abs(control.evalfr(response, -1)) == pytest.approx(gain, abs=0.01)
    assert np.max(np.abs(control.poles(response))) < 1


def test_pulse_edges_matter():
    unit = loopdesign.components(scale=1.0)
    _, wanted = loopdesign.ntf()
    design = loopdesign.scaled(unit, loopdesign.DESIGN_RC)
    doubled = loopdesign.loop_ntf(*design, width=2 * loopdesign.PULSE)
    late = loopdesign.loop_ntf(*design, start=loopdesign.START + 40e-9)
    for response in (doubled, late):
        assert np.max(np.abs(denominator(response) - wanted)) > 0.05


def test_component_values():
    values = loopdesign.components()
    assert values["idac"] == pytest.approx(25.04e-6, rel=1e-3)
    assert values["c2"] == pytest.approx(3.844e-12, rel=0.01)
    assert values["rz"] == pytest.approx(73.0e3, rel=0.01)


def test_each_integrator_takes_its_own_rc():
    values = loopdesign.components()
    a, b, c = loopdesign.scaled(values, (2.0, 0.5))
    assert (a, b, c) == pytest.approx((values["a"] / 2, values["b"] * 2, values["c"]))


@pytest.mark.parametrize("dc", [0.25, -0.25])
def test_ideal_loop_converts_dc(dc):
    from ctdsm import measure

    bits, _, _ = loopdesign.simulate(loopdesign.components(), 0.0, samples=320, dc=dc)
    assert measure.sinc2_mean(bits) == pytest.approx(dc, abs=0.005)
