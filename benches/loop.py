#!/usr/bin/env python3
"""Whole modulator bench"""

import multiprocessing
import os
import signal
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import blockruns, cosim, kit, loopmeasure, measure, model, pulse, waveform  # noqa: E402
from ctdsm.loopdesign import FULL_SCALE, PERIOD  # noqa: E402

DECK = ROOT / "benches" / "loop.sp"
RAMP = 2e-6
FIRST_EDGE = RAMP + 20e-9
SETTLING = measure.SETTLING
RECORD = measure.RECORD
CYCLES = SETTLING + RECORD
STOP = FIRST_EDGE + CYCLES * PERIOD + 10e-9
INPUT_FS = 0.25
SAMPLE_DELAY = 150e-9
SETTLED_MV = 20.0
FULL_PULSE = 0.02
LOOP_TIMEOUT = 3600
POLL = 1.0
OUTPUT_DEVICES = [f"@m.xdut.xint1.xota.{name}.msky130_fd_pr__{kind}[id]"
                  for name, kind in (("xm6", "nfet_01v8"), ("xm7", "nfet_01v8"), ("xm8", "pfet_01v8"), ("xm9", "pfet_01v8"))]


def deck(header, netlist, code):
    settings = {f"code{bit}": value for bit, value in enumerate(pulse.code_bits(code))}
    settings.update(ramp=RAMP, first_edge=FIRST_EDGE, period=PERIOD, stop=STOP, input_fs=INPUT_FS,
                    full_scale=FULL_SCALE)
    return kit.fill(DECK, header, netlist, settings)


def bitstream(wave, vdd):
    """DOUT sampled once a cycle, as +1 and -1."""
    samples = FIRST_EDGE + np.arange(CYCLES) * PERIOD + SAMPLE_DELAY
    return measure.bits_from_levels(wave.at("v(dout)", samples), vdd / 2)


def analyse(wave, vdd):
    edges = FIRST_EDGE + np.arange(CYCLES) * PERIOD
    samples = edges + SAMPLE_DELAY
    bits = bitstream(wave, vdd)
    mean = measure.sinc2_mean(bits)

    common1 = (wave.at("v(xdut.x1p)", samples) + wave.at("v(xdut.x1n)", samples)) / 2
    common2 = (wave.at("v(xdut.x2p)", samples) + wave.at("v(xdut.x2n)", samples)) / 2
    widths, counts = loopmeasure.pulses_per_cycle(wave.time, wave["v(pulse)"], vdd / 2, FIRST_EDGE, PERIOD, CYCLES)
    settled, full = loopmeasure.settled_cycles(common1, common2, widths, counts, slice(CYCLES - 128, CYCLES),
                                               SETTLED_MV * 1e-3, FULL_PULSE)

    start, stop = edges[SETTLING], edges[-1] + PERIOD
    nodes = [wave.window(name, start, stop)[1] for name in ("v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)")]
    power = -wave.average("i(vsupply)", start, stop) * vdd + abs(wave.average("i(vcommon)", start, stop)) * vdd
    least = min(np.min(np.abs(wave.window(name, start, stop)[1])) for name in OUTPUT_DEVICES)
    return {
        "loop_dc_mean_fs": mean,
        "dc_error_pct_fs": abs(mean - INPUT_FS) * 100,
        "headroom_v": loopmeasure.headroom(wave.window("v(vdd)", start, stop)[1], nodes),
        "startup_cycles": loopmeasure.first_settled(settled),
        "power_uw": power * 1e6,
        "pulse_width_ns": full * 1e9,
        "ota1_least_output_ua": least * 1e6,
        "extra_pulses": loopmeasure.extra_pulses(counts[SETTLING:]),
        "ones": int((bits[SETTLING:] > 0).sum()),
    }, bits


# second worker: the model's block runs and the model at 0.25 FS DC

def end_with_parent(parent):
    """Kill this worker's process group once the bench that started it is gone."""
    while os.getppid() == parent:
        time.sleep(POLL)
    os.killpg(0, signal.SIGKILL)


def model_worker(header, netlist, folder, vdd, temp, codes, results):
    """Block runs that need no code, then, once the code arrives, the trimmed core and the model.

    Sends ("done", mean) or ("failed", reason) back.
    """
    os.setpgid(0, 0)
    threading.Thread(target=end_with_parent, args=(os.getppid(),), daemon=True).start()
    try:
        found = blockruns.untrimmed(header, netlist, folder / "blocks", vdd, temp)
        handle = model.build(folder / "build", "verilator")
        code = codes.recv()
        found.update(blockruns.trimmed(header, netlist, folder / "blocks", vdd, temp, code))
        found["trim_code"] = code
        blockruns.print_parameters(found)
        mean = loopmeasure.model_dc_mean(handle, blockruns.model_parameters(found), folder / "dc")
        print(f"model: DC input {INPUT_FS} FS, sinc2 mean {mean:.5f} FS", flush=True)
        results.send(("done", mean))
    except BaseException as error:
        results.send(("failed", f"{type(error).__name__}: {error}"))


def start_worker(header, netlist, folder, vdd, temp):
    """The model worker in its own process group, and the ends of its two pipes on this side."""
    context = multiprocessing.get_context("fork")
    code_out, code_in = context.Pipe(duplex=False)
    result_out, result_in = context.Pipe(duplex=False)
    sys.stdout.flush()
    worker = context.Process(target=model_worker, args=(header, netlist, folder, vdd, temp, code_out, result_in))
    worker.start()
    code_out.close()
    result_in.close()
    return worker, code_in, result_out


def end_runs(transistors, worker):
    """Kill the transistor loop, and the model worker with every run that it started."""
    if transistors is not None and transistors.poll() is None:
        transistors.kill()
        transistors.wait()
    if worker.is_alive():
        try:
            os.killpg(worker.pid, signal.SIGKILL)
        except ProcessLookupError:
            worker.kill()
    worker.join()


def wait_for_both(transistors, loop_folder, worker, results):
    """The model's mean and the transistor loop's log, once both have ended well. Either failing stops the wait."""
    deadline = time.monotonic() + LOOP_TIMEOUT
    answer, log = None, None
    while answer is None or log is None:
        if log is None and transistors.poll() is not None:
            log = kit.finish(transistors, loop_folder, timeout=60)
        if answer is None and results.poll(POLL):
            try:
                answer = results.recv()
            except EOFError:
                raise RuntimeError(f"the model worker ended (exit code {worker.exitcode}) without a result") from None
            if answer[0] != "done":
                raise RuntimeError(f"the model worker failed: {answer[1]}")
        elif answer is not None:
            time.sleep(POLL)
        if time.monotonic() > deadline:
            raise RuntimeError(f"the transistor loop and the model ran past {LOOP_TIMEOUT} s")
    worker.join()
    return answer[1], log


def main():
    started = time.monotonic()
    header, netlist, folder = kit.bench_files("loop")
    vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
    temp = os.environ.get("SIGNOFF_TEMP")
    if vdd <= 0 or temp is None:
        raise SystemExit("loop: SIGNOFF_VDD and SIGNOFF_TEMP are not set; run this bench through signoff")
    folder.mkdir(parents=True, exist_ok=True)

    # Start the block runs that need no code beside the search.
    print(f"loop: block runs for the model start in a second worker at {vdd} V and {float(temp):g} C", flush=True)
    worker, codes, results = start_worker(header, netlist, folder / "model", vdd, float(temp))
    transistors = None
    try:
        print("loop: trimming the pulse width at 27 C and 1.8 V", flush=True)
        code = cosim.search(header, netlist, folder / "trim")["code"]
        print(f"loop: trim code {code} from trim_sar co-simulated with the core in ngspice", flush=True)
        print(f"trim_code = {code}", flush=True)
        codes.send(code)

        print(f"loop: running {CYCLES} cycles after a {RAMP * 1e6:g} us supply ramp at {vdd} V", flush=True)
        transistors = kit.start(deck(header, netlist, code), folder / "loop")
        model_mean, log = wait_for_both(transistors, folder / "loop", worker, results)
    except BaseException:
        end_runs(transistors, worker)
        raise

    # figures of the transistor loop and the model's agreement
    counts = loopmeasure.run_counts(log)
    print(f"loop: {counts['accepted']} timepoints accepted, {counts['rejected']} rejected, "
          f"{counts['iterations']} Newton iterations", flush=True)
    wave = waveform.Waveform(folder / "loop" / "loop.txt", stop=STOP)
    figures, bits = analyse(wave, vdd)
    figures["model_dc_mean_fs"] = model_mean
    figures["model_agreement_pct_fs"] = loopmeasure.agreement_pct_fs(model_mean, figures["loop_dc_mean_fs"])
    (folder / "bits.txt").write_text("\n".join(f"{int(bit):+d}" for bit in bits) + "\n")
    print("bitstream: " + "".join("1" if bit > 0 else "0" for bit in bits[SETTLING:SETTLING + 64]) + " ...")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"loop_timepoints = {counts['accepted']}")
    print(f"bench_seconds = {time.monotonic() - started:.0f}")
    print(f"bench_cpu_s = {kit.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.RecordError, RuntimeError) as error:
        raise SystemExit(f"loop: {error}") from None
