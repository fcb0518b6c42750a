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


def test_fill_includes_the_corner_and_sets_parameters(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt flrz_pulse a b\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "integ1.spice").write_text("* integ1\n")
    template = tmp_path / "benches" / "core.sp"
    template.write_text("* core\n.include ../cells/flrz_pulse.spice\n.include ../cells/integ1.spice\n"
                        ".param code=0 stop=1n\n.tran 0.1n {stop}\n.end\n")
    deck = kit.fill(template, header, netlist, {"code": 12, "stop": 2.5e-7}, temp=27)
    lines = deck.splitlines()
    assert lines[:4] == ["* core", f".include {header}", f".include {netlist}", ".temp 27"]
    assert "flrz_pulse.spice" not in deck
    assert f".include {tmp_path / 'cells' / 'integ1.spice'}" in lines
    assert lines[-3:] == [".param code=12", ".param stop=2.5e-07", ".end"]


def test_fill_fails_on_a_missing_include_or_end(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* no cells\n")
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.include missing.spice\n.end\n")
    with pytest.raises(SystemExit):
        kit.fill(template, header, netlist)
    template.write_text("* deck\nr1 a 0 1k\n")
    with pytest.raises(SystemExit):
        kit.fill(template, header, netlist)
    with pytest.raises(SystemExit):
        kit.fill(tmp_path / "none.sp", header, netlist)


def test_cpu_seconds_count_finished_children():
    import subprocess
    import sys
    before = kit.cpu_seconds()
    subprocess.run([sys.executable, "-c", "x = 0\nfor k in range(3_000_000): x += k"], check=True)
    assert kit.cpu_seconds() - before > 0.05
