import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ctdsm.measure import RecordError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "loop.py"


@pytest.fixture
def loop(monkeypatch):
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "POLL", 0.1)
    return module


def stand_in_model(monkeypatch, loop, tmp_path, untrimmed=None, mean=0.2528):
    """Replace the block runs and the model by quick stand-ins that run in the worker."""
    monkeypatch.setattr(loop.blockruns, "untrimmed", untrimmed or (lambda *args: {"tau1": 5e-7}))
    monkeypatch.setattr(loop.blockruns, "trimmed", lambda *args: {"idac": 25e-6})
    monkeypatch.setattr(loop.blockruns, "print_parameters", lambda found: None)
    monkeypatch.setattr(loop.blockruns, "model_parameters", lambda found: found)
    monkeypatch.setattr(loop.model, "build", lambda *args: None)
    monkeypatch.setattr(loop.loopmeasure, "model_dc_mean", lambda *args: mean)
    return loop.start_worker(tmp_path, tmp_path, tmp_path / "model", 1.8, 27.0)


def stand_in_loop(folder, seconds, log="Total iterations = 10\n"):
    """A process in place of the transistor loop that writes its ngspice log after some seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    script = f"import time, pathlib; time.sleep({seconds}); pathlib.Path('ngspice.log').write_text({log!r})"
    return subprocess.Popen([sys.executable, "-c", script], cwd=folder)


def gone(pid):
    """True once a process has ended (a zombie counts as ended)."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().split(")")[-1].split()[0] in ("Z", "X")
    except FileNotFoundError:
        return True


def test_both_workers_end_well(monkeypatch, loop, tmp_path):
    worker, codes, results = stand_in_model(monkeypatch, loop, tmp_path)
    codes.send(12)
    transistors = stand_in_loop(tmp_path / "loop", 0.5)
    mean, log = loop.wait_for_both(transistors, tmp_path / "loop", worker, results)
    print(f"model mean {mean}, loop log {log.strip()}")
    assert mean == pytest.approx(0.2528)
    assert "Total iterations" in log
    assert worker.exitcode == 0


def test_a_failed_block_run_stops_the_loop(monkeypatch, loop, tmp_path):
    def failing(*args):
        raise RecordError("stand-in block run failed")

    worker, codes, results = stand_in_model(monkeypatch, loop, tmp_path, untrimmed=failing)
    transistors = stand_in_loop(tmp_path / "loop", 60)
    started = time.monotonic()
    with pytest.raises(RuntimeError, match="stand-in block run failed"):
        loop.wait_for_both(transistors, tmp_path / "loop", worker, results)
    loop.end_runs(transistors, worker)
    print(f"failure seen after {time.monotonic() - started:.1f} s")
    assert time.monotonic() - started < 10
    assert gone(transistors.pid) and not worker.is_alive()


def test_a_failed_loop_ends_the_worker_and_its_runs(monkeypatch, loop, tmp_path):
    marker = tmp_path / "child.pid"

    def slow(*args):
        child = subprocess.Popen(["sleep", "60"])
        marker.write_text(str(child.pid))
        child.wait()
        return {}

    worker, codes, results = stand_in_model(monkeypatch, loop, tmp_path, untrimmed=slow)
    transistors = stand_in_loop(tmp_path / "loop", 0.5, log="Error: stand-in ngspice failure\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        loop.wait_for_both(transistors, tmp_path / "loop", worker, results)
    while not marker.is_file():
        time.sleep(0.1)
    child = int(marker.read_text())
    loop.end_runs(transistors, worker)
    time.sleep(0.5)
    print(f"worker {worker.pid} and its run {child} ended")
    assert not worker.is_alive() and gone(child)


def test_a_worker_that_dies_without_a_word_fails(monkeypatch, loop, tmp_path):
    worker, codes, results = stand_in_model(monkeypatch, loop, tmp_path, untrimmed=lambda *args: os._exit(3))
    transistors = stand_in_loop(tmp_path / "loop", 60)
    with pytest.raises(RuntimeError, match="without a result"):
        loop.wait_for_both(transistors, tmp_path / "loop", worker, results)
    loop.end_runs(transistors, worker)
    assert gone(transistors.pid)
