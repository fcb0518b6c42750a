import shutil
from pathlib import Path

import pytest

from ctdsm import cosim, kit, pulse
from ctdsm.measure import RecordError

VDD = 1.8
CASE = Path(__file__).parent / "cases" / "cosim_search.txt"
CYCLES = 8


def copy_case(tmp_path, change=lambda lines: lines):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "cosim.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def set_column(lines, name, value, after=0.0):
    """The record with one column set to a level from a time on."""
    index = lines[0].split().index(name)
    changed = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        if float(words[0]) >= after:
            words[index] = value
        changed.append(" ".join(words))
    return changed


def test_read_known_search():
    found = cosim.read(CASE, VDD, CYCLES)
    assert found["code"] == 12
    assert found["done_cycle"] == 6
    assert found["samples"]["trim"] == [0, 16, 8, 12, 14, 13, 12, 12]
    assert found["samples"]["half"] == [0, 0, 0, 0, 0, 0, 1, 1]


def test_read_truncated_record_fails(tmp_path):
    path = copy_case(tmp_path, lambda lines: lines[:-4])
    with pytest.raises(RecordError, match="cut short"):
        cosim.read(path, VDD, CYCLES)


def test_read_garbled_record_fails(tmp_path):
    path = copy_case(tmp_path, lambda lines: lines[:5] + [lines[5].replace("1.8", "x", 1)] + lines[6:])
    with pytest.raises(RecordError):
        cosim.read(path, VDD, CYCLES)


def test_read_level_between_rails_fails(tmp_path):
    path = copy_case(tmp_path, lambda lines: set_column(lines, "v(sar_code2)", "0.9", after=1.1e-6))
    with pytest.raises(RecordError, match="neither low nor high"):
        cosim.read(path, VDD, CYCLES)


def test_read_done_never_rising_fails(tmp_path):
    path = copy_case(tmp_path, lambda lines: set_column(lines, "v(sar_done)", "0.0"))
    with pytest.raises(RecordError, match="DONE never rose"):
        cosim.read(path, VDD, CYCLES)


def test_read_code_changing_after_done_fails(tmp_path):
    path = copy_case(tmp_path, lambda lines: set_column(lines, "v(sar_code0)", "1.8", after=1.375e-6))
    with pytest.raises(RecordError, match="CODE is not steady"):
        cosim.read(path, VDD, CYCLES)


def test_read_done_in_reset_fails(tmp_path):
    path = copy_case(tmp_path, lambda lines: set_column(lines, "v(sar_done)", "1.8"))
    with pytest.raises(RecordError, match="during reset"):
        cosim.read(path, VDD, CYCLES)


def test_replay_keeps_a_bit_only_when_not_too_long():
    trims = [0, 16, 8, 12, 14, 13, 12]
    late = {1: True, 2: False, 3: False, 4: True, 5: True}
    assert cosim.replay(trims, late, 1, 6) == 12
    assert cosim.replay([0, 16, 24, 20, 18, 19], {1: False, 2: True, 3: True, 4: False, 5: False}, 1, 6) == 19
    assert cosim.replay([0, 16, 24, 28, 30, 31], dict.fromkeys(range(1, 6), False), 1, 6) == 31
    with pytest.raises(RecordError, match="never applied"):
        cosim.replay([0, 16, 8, 12, 14, 14], late, 1, 6)


def test_parse_count():
    assert cosim.parse_count("trim_sar\nedges = 6, done = 1\n") == 6
    with pytest.raises(RecordError, match="never raised DONE"):
        cosim.parse_count("edges = 64, done = 0\n")
    with pytest.raises(RecordError, match="no count"):
        cosim.parse_count("edges 6\n")


def test_missing_source_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        cosim.compile_logic(tmp_path, tmp_path / "nokit.sv")


@pytest.mark.parametrize("threshold, stray", [(12, False), (25, False), (20, True)])
def test_trim_sar_in_ngspice_finds_a_threshold(tmp_path, threshold, stray):
    for tool in ("ngspice", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"
    image = cosim.compile_logic(tmp_path)
    cycles = cosim.count_cycles(tmp_path)
    total = cosim.RESET_CYCLES + cycles + cosim.SPARE_CYCLES
    print(f"trim_sar needs {cycles} cycles; running {total} with TOO_LONG above code {threshold}")

    # Stand in for the core with TOO_LONG high above a threshold code, and with stray also high in the first cycle.
    weights = " + ".join(f"{2 ** bit} * v(sar_trim{bit})" for bit in range(pulse.BITS))
    late = f"({weights}) > {(threshold + 0.5) * VDD}" + (f" || time < {cosim.edge(1) + 1e-9}" if stray else "")
    deck = "\n".join([
        f"* trim_sar on a threshold at code {threshold}",
        f".include {cosim.LOGIC}",
        f".param vdd={VDD} reset_at={cosim.reset_end()}",
        f"vclock clk 0 pulse(0 {VDD} {pulse.FIRST_EDGE} 0.2n 0.2n {pulse.PERIOD / 2 - 0.2e-9} {pulse.PERIOD})",
        f"btoolong too_long 0 v = {late} ? {VDD} : 0",
        f".tran 0.1n {cosim.record_end(total)}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata cosim.txt {' '.join(f'v({name})' for name in cosim.OUTPUTS)}",
        ".endc",
        ".end",
    ])
    kit.run(deck, tmp_path, timeout=60)
    found = cosim.read(tmp_path / "cosim.txt", VDD, total)
    assert found["code"] == threshold
    assert found["done_cycle"] == cosim.RESET_CYCLES + cycles - 1


def test_bridges_carry_the_ports_in_order():
    ports = cosim.bridge_ports(cosim.LOGIC)
    assert ports["asarinputs"] == (cosim.INPUTS, cosim.DIGITAL_INPUTS)
    assert ports["asar"] == (cosim.DIGITAL_INPUTS, ["d_" + name for name in cosim.OUTPUTS])
    assert ports["asaroutputs"] == (["d_" + name for name in cosim.OUTPUTS], cosim.OUTPUTS)


def test_bridges_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RecordError):
        cosim.bridge_ports(tmp_path / "none.spice")
    path = tmp_path / "logic.spice"
    path.write_text(cosim.LOGIC.read_text().replace("asaroutputs [", "asaroutputs "))
    with pytest.raises(RecordError):
        cosim.bridge_ports(path)


def test_search_deck_keeps_the_core_deck_order():
    """The search deck reads the fixture's instances before its own, as the core deck does, so that a
    mismatch sample gives the core the same draws in both."""
    for path in (pulse.CORE_DECK, cosim.SEARCH_DECK):
        lines = [line.split()[1] for line in path.read_text().splitlines() if line.lower().startswith(".include")]
        assert lines[:4] == ["../cells/integ1.spice", "../cells/flrz_core.spice", "bias_reference.spice",
                             "core_fixture.spice"]
        body = path.read_text().split("core_fixture.spice", 1)[1]
        assert not [line for line in body.splitlines() if line.lower().startswith("x") and "sar" not in line]


def test_width_table_round_trip(tmp_path):
    widths = [(60 + 1.5 * code) * 1e-9 for code in range(32)]
    cosim.write_widths(tmp_path / "widths.csv", widths)
    assert cosim.read_widths(tmp_path / "widths.csv") == pytest.approx(widths, rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: [lines[0]] + lines[2:] + [lines[1]],
    lambda lines: lines[:5] + ["4,seventy"] + lines[6:],
    lambda lines: lines[:5] + ["4,-70.0"] + lines[6:],
    lambda lines: ["code,width"] + lines[1:],
])
def test_width_table_garbled_fails(tmp_path, change):
    cosim.write_widths(tmp_path / "widths.csv", [(60 + 1.5 * code) * 1e-9 for code in range(32)])
    lines = (tmp_path / "widths.csv").read_text().splitlines()
    (tmp_path / "widths.csv").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(RecordError):
        cosim.read_widths(tmp_path / "widths.csv")


def test_width_table_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        cosim.read_widths(tmp_path / "widths.csv")


def test_width_steps_in_percent_of_78_ns():
    linear = [(60 + 1.56 * code) * 1e-9 for code in range(32)]
    assert cosim.width_steps_pct(linear) == pytest.approx((2.0, 2.0))

    # a wide step early and a backward step late, then the same curve reversed in code
    uneven = [60e-9, 63.9e-9, 65.46e-9, 64.68e-9, 66.24e-9]
    assert cosim.width_steps_pct(uneven) == pytest.approx((-1.0, 5.0))
    assert cosim.width_steps_pct(uneven[::-1]) == pytest.approx((-5.0, 1.0))


def test_judged_widths_take_the_last_pulse_of_each_trial():
    trims = [0, 16, 16, 8, 8, 12, 12, 12]
    widths = {cycle: (60 + cycle) * 1e-9 for cycle in range(8)}
    judged = cosim.judged_widths(trims, widths, 1, 7)
    assert judged == pytest.approx({16: 62e-9, 8: 64e-9, 12: 66e-9})
    backwards = cosim.judged_widths(trims[::-1], {7 - cycle: width for cycle, width in widths.items()}, 1, 7)
    assert backwards == pytest.approx({12: 65e-9, 8: 63e-9, 16: 61e-9})
