import pytest

from ctdsm import kit, passives


def test_nominal_values_at_tt():
    values = passives.measure("tt")
    for name, nominal in passives.NOMINAL.items():
        assert values[name] == pytest.approx(nominal, rel=0.01), name


def test_rc_grows_from_fast_to_slow():
    products = passives.rc_products(("fast", "slow"))
    assert 0.7 < products["fast"]["int1"] < 0.9 < 1.1 < products["slow"]["int1"] < 1.35
    assert 0.7 < products["fast"]["int2"] < 0.9 < 1.1 < products["slow"]["int2"] < 1.35


def test_garbled_output_fails(monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck: "-1/i(vrin) = 5e4\nno other line\n")
    with pytest.raises(RuntimeError):
        passives.measure("tt")
