import pytest

from ctdsm import crossings

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first integrator, differential loop | at least 55 | 62.5 | deg | ss_cold_low_rc | 62.5 | 62.5 | met |
| first integrator, CMFB loop | at least 55 | 48.0 | deg | ss_cold_low_rc | 48.0 | 48.0 | missed |
"""
VALUES = """row,where,value,unit,netlist
pm_int1_dm,ss_cold_low_rc,62.5,deg,schematic
pm_int1_cm,ss_cold_low_rc,48.0,deg,schematic
"""


def run_folder(root, name, table=TABLE, values=VALUES):
    spec = root / name / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text(values)
    return root / name


def test_rows_keep_the_commands_status(tmp_path):
    rows = crossings.rows(run_folder(tmp_path, "stab1-ss_cold_low_rc"))
    assert rows == [("pm_int1_dm", "62.5", "deg", "at least 55", "met"),
                    ("pm_int1_cm", "48.0", "deg", "at least 55", "missed")]


def test_table_lists_a_missed_row_and_a_run_without_figures(tmp_path):
    run_folder(tmp_path, "stab1-ss_cold_low_rc")
    (tmp_path / "noise-ff_cold_high_rc").mkdir()
    text = crossings.table(tmp_path, "make crossings")
    assert "| ss_cold_low_rc | stab1 | pm_int1_cm | 48 deg | at least 55 | missed |" in text
    assert "| ff_cold_high_rc | noise | no figure" in text


def test_printed_figures_of_a_bench_without_rows(tmp_path):
    log = tmp_path / "bias-fs_hot_low_vdd" / "spec" / "bias" / "fs_hot_low_vdd" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("ib_ota1_0v5_ua = 9.87\nnot a figure\nib_dac_0v8_ua = -35.1\n")
    text = crossings.table(tmp_path, "make crossings")
    assert "| fs_hot_low_vdd | bias | ib_ota1_0v5_ua 9.87, ib_dac_0v8_ua -35.1 |" in text


def test_tables_that_disagree_fail(tmp_path):
    run_folder(tmp_path, "stab1-ss_cold_low_rc", values=VALUES.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(SystemExit):
        crossings.table(tmp_path, "make crossings")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.table(tmp_path, "make crossings")
