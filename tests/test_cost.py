import json
import os

import pytest

from ctdsm import cost
from ctdsm.measure import RecordError


def run_folder(folder, seconds, cpu=None, start=1000.0):
    """A run folder whose first file is written at start and its last seconds later."""
    folder.mkdir(parents=True)
    first, last = folder / "header.spice", folder / ("command.log" if cpu is not None else "run.log")
    first.write_text("* header\n")
    last.write_text(f"bench_cpu_s = {cpu}\n" if cpu is not None else "done\n")
    os.utime(first, (start, start))
    os.utime(last, (start + seconds, start + seconds))


def test_command_bench_counts_its_own_cpu(tmp_path):
    run_folder(tmp_path / "loop" / "tt", 600, cpu=900)
    run_folder(tmp_path / "stab1" / "tt", 30)
    assert cost.run_seconds(tmp_path / "loop" / "tt") == pytest.approx((600, 900))
    assert cost.run_seconds(tmp_path / "stab1" / "tt") == pytest.approx((30, 30))


def test_summary_sums_benches_samples_tools_and_faults(tmp_path):
    out = tmp_path / "ctdsm"
    run_folder(out / "spec" / "loop" / "tt", 420, cpu=600)
    run_folder(out / "spec" / "loop" / "slow", 480, cpu=660)
    run_folder(out / "spec" / "trim" / "tt_temp_27", 120)
    run_folder(out / "spec" / "trim" / "tt_temp_27_sample_1", 60)
    run_folder(out / "spec" / "trim" / "tt_temp_27_sample_2", 90)
    run_folder(out / "faults" / "rz_decade_low" / "run" / "spec" / "model" / "tt", 240)
    (out / "report.json").write_text(json.dumps({"checks": {"drc": {"seconds": 36}, "spec": {"seconds": 999}}}))
    rows, total = cost.summary(out)
    found = {name: (each, core) for name, each, core in rows}
    assert found["loop"] == ("tt 10.0, slow 11.0", pytest.approx(21.0))
    assert found["trim"] == ("tt 2.0; 2 samples, 1.5 at most", pytest.approx(4.5))
    assert found["drc"][1] == pytest.approx(0.6)
    assert found["fault rz_decade_low"][1] == pytest.approx(4.0)
    assert total == pytest.approx(21.0 + 4.5 + 0.6 + 4.0)


def test_samples_in_either_order_give_the_longest(tmp_path):
    for order, seconds in (("a", (60, 120)), ("b", (120, 60))):
        out = tmp_path / order
        run_folder(out / "spec" / "trim" / "tt_temp_27_sample_1", seconds[0])
        run_folder(out / "spec" / "trim" / "tt_temp_27_sample_2", seconds[1])
        (out / "report.json").write_text(json.dumps({"checks": {}}))
        rows, _ = cost.summary(out)
        assert rows[0][1] == "; 2 samples, 2.0 at most"


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(RecordError):
        cost.bench_runs(tmp_path / "spec")
    run_folder(tmp_path / "spec" / "loop" / "tt", 60, cpu="many")
    with pytest.raises(RecordError):
        cost.bench_runs(tmp_path / "spec")
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "header.spice").write_text("")
    with pytest.raises(RecordError):
        cost.folder_seconds(tmp_path / "empty")
    (tmp_path / "report.json").write_text("not json")
    with pytest.raises(RecordError):
        cost.tool_seconds(tmp_path / "report.json")
