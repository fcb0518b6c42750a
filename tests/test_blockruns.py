"""Block runs of the loop model's parameters, with stand-ins for the simulations."""

import dataclasses
import threading

import pytest

from ctdsm import blockruns, model
from ctdsm.measure import RecordError

TRIMMED = {"idac": 25e-6, "td": 8.15e-9, "tp": 77.5e-9, "sigma_w": 10e-12}
UNTRIMMED = {"tau1": 0.5e-6, "c1": 10e-12, "gain1": 11000.0, "noise_density": 100e-9, "offset": -2e-6}


@pytest.fixture
def chains(monkeypatch):
    calls = []

    def trimmed(header, netlist, folder, vdd, temp, code):
        calls.append(("trimmed", code))
        return dict(TRIMMED)

    def untrimmed(header, netlist, folder, vdd, temp):
        calls.append(("untrimmed", temp))
        return dict(UNTRIMMED)

    monkeypatch.setattr(blockruns, "trimmed", trimmed)
    monkeypatch.setattr(blockruns, "untrimmed", untrimmed)
    return calls


@pytest.mark.parametrize("workers", [1, 2])
def test_parameters_merge_both_chains_in_order(chains, tmp_path, capsys, workers):
    found = blockruns.parameters("header", "netlist", tmp_path, 1.62, -20.0, 4, workers=workers)
    assert list(found) == ["trim_code", *TRIMMED, *UNTRIMMED]
    assert found["trim_code"] == 4 and found["idac"] == 25e-6 and found["noise_density"] == 100e-9
    assert sorted(chains) == [("trimmed", 4), ("untrimmed", -20.0)]

    printed = capsys.readouterr().out
    assert "param_idac_uA = 25\n" in printed
    assert "param_sigma_w_ps = 10\n" in printed
    assert "param_offset_uV = -2\n" in printed
    assert "param_gain1 = 11000\n" in printed


def test_two_workers_run_the_chains_side_by_side(monkeypatch, tmp_path):
    # Each chain waits for the other, which only returns when both run at once.
    meeting = threading.Barrier(2, timeout=10)

    def chain(*arguments):
        meeting.wait()
        return {}

    monkeypatch.setattr(blockruns, "trimmed", chain)
    monkeypatch.setattr(blockruns, "untrimmed", chain)
    assert blockruns.parameters("header", "netlist", tmp_path, 1.8, 27.0, 12, workers=2) == {"trim_code": 12}


@pytest.mark.parametrize("failing", ["trimmed", "untrimmed"])
def test_a_failing_chain_fails_after_the_other_ends(monkeypatch, tmp_path, failing):
    ended = []

    def fails(*arguments):
        raise SystemExit("blocks: ngspice failed")

    def passes(*arguments):
        ended.append(True)
        return {}

    monkeypatch.setattr(blockruns, "trimmed", fails if failing == "trimmed" else passes)
    monkeypatch.setattr(blockruns, "untrimmed", fails if failing == "untrimmed" else passes)
    with pytest.raises(SystemExit, match="ngspice failed"):
        blockruns.parameters("header", "netlist", tmp_path, 1.8, 27.0, 12)
    assert ended == [True]


def test_parameters_take_one_or_two_workers(chains, tmp_path):
    with pytest.raises(ValueError):
        blockruns.parameters("header", "netlist", tmp_path, 1.8, 27.0, 12, workers=3)


def test_model_parameters_from_the_figures():
    ideal = dataclasses.asdict(model.Parameters.ideal())
    found = {name: value for name, value in ideal.items() if name != "period"} | {"trim_code": 12, "fit1_rms_db": 0.4}
    found["idac"] = 24.98e-6
    parameters = blockruns.model_parameters(found)
    assert parameters.idac == 24.98e-6
    assert parameters.tau1 == ideal["tau1"]
    assert parameters.period == ideal["period"]


def test_model_parameters_missing_one_fails():
    found = {name: value for name, value in dataclasses.asdict(model.Parameters.ideal()).items()
             if name not in ("period", "sigma_w")}
    with pytest.raises(RecordError, match="sigma_w"):
        blockruns.model_parameters(found)
