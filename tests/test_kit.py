import pytest

from ctdsm import kit


def test_bench_files_need_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        kit.bench_files("loop")


def test_bench_files_fail_on_a_missing_file(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        kit.bench_files("loop")
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert kit.bench_files("loop")[1] == tmp_path / "cells.spice"


def test_header_swaps_the_passive_corner():
    slow = kit.corner_header("slow")
    assert "parameters_fet_ss.spice" in slow and "parameters_res_high.spice" in slow
    assert "res_nom" not in slow and ".temp -20" in slow
    assert "parameters_res_nom.spice" in kit.corner_header("tt")
