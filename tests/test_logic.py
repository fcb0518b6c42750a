import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from ctdsm.measure import RecordError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
flow = load("flow")
SEARCH_ARGS = ["+slope_ps=1500", "+offset_ns=60.3", "+half_ps=750"]


def copy_rtl(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(logic.RTL, tmp_path / "rtl")
    return tmp_path / "rtl" / "trim_sar.sv"


# width line from the block runs

def test_width_line_from_both_ends_and_the_half_step():
    slope, offset, half = logic.width_line(60 * NS, (60 + 31 * 1.5) * NS, 60.75 * NS)
    assert slope == pytest.approx(1.5 * NS, rel=1e-9)
    assert offset == pytest.approx(60 * NS, rel=1e-9)
    assert half == pytest.approx(0.75 * NS, rel=1e-9)


def test_width_line_fails_on_a_falling_width():
    with pytest.raises(RecordError):
        logic.width_line((60 + 31 * 1.5) * NS, 60 * NS, 60.75 * NS)


def test_width_line_fails_on_a_missing_width():
    with pytest.raises(RecordError):
        logic.width_line(60 * NS, None, 60.75 * NS)


# counts printed by the testbenches

def test_read_count():
    assert logic.read_count("trim_sar_tb: 65 cases\nfailed checks = 3\n", "failed checks") == 3


@pytest.mark.parametrize("output", ["trim_sar_tb: 65 cases\n", "failed checks = x\n", "failed checks = -1\n",
                                    "failed checks = 0\nfailed checks = 0\n"])
def test_read_count_fails_on_a_missing_or_garbled_count(output):
    with pytest.raises(RecordError):
        logic.read_count(output, "failed checks")


# the testbenches in Icarus

def test_search_bench_passes_the_design_and_finds_the_known_code(tmp_path):
    output = logic.simulate([logic.RTL, logic.SEARCH_BENCH], tmp_path, "search", SEARCH_ARGS)
    assert logic.read_count(output, "failed checks") == 0
    # (78 - 60.3) / 1.5 = 11.8, so code 11 is the largest one not over 78 ns
    assert "measured core: first width 60.300 ns, code 11, expected 11" in output
    assert "trim_sar_tb: 65 cases" in output


def test_search_bench_catches_the_planted_fault(tmp_path):
    copy_rtl(tmp_path)
    patch = ROOT / "tests" / "faults" / "sar_keeps_wrong_bit.patch"
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    output = logic.simulate([tmp_path / "rtl" / "trim_sar.sv", logic.SEARCH_BENCH], tmp_path, "search", SEARCH_ARGS)
    assert logic.read_count(output, "failed checks") == 65


def test_search_bench_fails_without_the_widths(tmp_path):
    with pytest.raises(RecordError):
        logic.simulate([logic.RTL, logic.SEARCH_BENCH], tmp_path, "search", SEARCH_ARGS[:2])


def test_simulate_fails_on_a_missing_source(tmp_path):
    with pytest.raises(RecordError):
        logic.simulate([tmp_path / "missing.sv", logic.SEARCH_BENCH], tmp_path, "search", SEARCH_ARGS)


def test_reset_test_passes_the_design(tmp_path):
    output = logic.simulate([logic.RTL, logic.RESET_BENCH], tmp_path, "reset")
    assert logic.read_count(output, "unknown output bits") == 0


def test_reset_test_counts_an_unreset_code(tmp_path):
    rtl = copy_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("            CODE      <= '0;\n", "", 1))
    output = logic.simulate([rtl, logic.RESET_BENCH], tmp_path, "reset")
    # five CODE bits at seven samples in each of the two passes
    assert logic.read_count(output, "unknown output bits") == 70


# flow reports

def test_route_violations_are_counted():
    report = ("violation type: Short\n\tsrcs: net:_012_ net:_013_\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
              "violation type: Metal Spacing\n\tsrcs: net:TRIM[1]\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")
    assert flow.count_route_violations(report) == 2
    assert flow.count_route_violations("") == 0


def test_route_violations_fail_on_a_garbled_report():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations("detailed routing stopped\n")


def test_read_figure_keeps_the_sign():
    assert flow.read_figure("setup_slack_ns = -0.1234\nhold_slack_ns = 0.2\n", "setup_slack_ns") == -0.1234


@pytest.mark.parametrize("text", ["hold_slack_ns = 0.2\n", "setup_slack_ns = INF\n", "setup_slack_ns = 0.1 ns\n",
                                  "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\n"])
def test_read_figure_fails_on_a_missing_or_garbled_number(text):
    with pytest.raises(flow.FlowError):
        flow.read_figure(text, "setup_slack_ns")


def test_worst_slack_in_both_orders():
    assert flow.worst_slack(0.3, -0.1) == -0.1
    assert flow.worst_slack(-0.1, 0.3) == -0.1


def test_constraint_gaps_are_found():
    log = "Warning: There are 6 unconstrained endpoints.\n  CODE[0]\nsetup_slack_ns = 1.0\n"
    assert flow.constraint_gaps(log) == ["Warning: There are 6 unconstrained endpoints."]
    assert flow.constraint_gaps("setup_slack_ns = 1.0\n") == []


def test_corner_liberty_follows_the_config(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder.mkdir(parents=True)
    for name in ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"):
        (folder / name).write_text("library () {}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    config = (flow.FLOW / "config.mk").read_text()
    assert flow.corner_liberty(config, "slow").name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert flow.corner_liberty(config, "fast").name == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    with pytest.raises(flow.FlowError):
        flow.corner_liberty(config.replace("FAST_LIB_FILES", "FAST_LIBS"), "fast")
    (folder / "sky130_fd_sc_hd__ss_n40C_1v60.lib").unlink()
    with pytest.raises(flow.FlowError):
        flow.corner_liberty(config, "slow")
