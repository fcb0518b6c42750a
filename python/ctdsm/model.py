"""Runner of the real-number loop model."""

import argparse
import dataclasses
import math
import numbers
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from . import loopdesign, measure
from .measure import RecordError

SOURCE = Path(__file__).resolve().parents[2] / "model" / "ctdsm_model.sv"
TOOLS = ("verilator", "icarus")
STEPS = 64

# OTAs and swings of the ideal loop: poles far above the clock, gain leak and clipping out of reach
IDEAL_GAIN = 1e6
IDEAL_GBW = 1e12
IDEAL_SWING = 1e3


@dataclasses.dataclass
class Parameters:
    """The loop in SI units, all quantities differential."""

    tau1: float
    c1: float
    gain1: float
    gbw1: float
    swing1: float
    tau2: float
    tauz: float
    gain2: float
    gbw2: float
    swing2: float
    offset: float
    idac: float
    td: float
    tp: float
    sigma_w: float
    noise_density: float
    period: float = loopdesign.PERIOD

    @classmethod
    def ideal(cls, rc=1.0):
        """The designed loop with ideal OTAs, at RC products rc times nominal (one number or (integ1, integ2)).

        C1 takes the first integrator's RC change, so that the DAC's volts per coulomb follow Rin*C1
        as the scaled coefficients of loopdesign assume.
        """
        first, second = (rc, rc) if np.isscalar(rc) else rc
        values = loopdesign.components()
        return cls(tau1=values["rin"] * values["c1"] * first, c1=values["c1"] * first, gain1=IDEAL_GAIN,
                   gbw1=IDEAL_GBW, swing1=IDEAL_SWING, tau2=values["r2"] * values["c2"] * second,
                   tauz=values["rz"] * values["c2"] * second, gain2=IDEAL_GAIN, gbw2=IDEAL_GBW,
                   swing2=IDEAL_SWING, offset=0.0, idac=values["idac"], td=loopdesign.START,
                   tp=loopdesign.PULSE, sigma_w=0.0, noise_density=0.0)


@dataclasses.dataclass
class Stimulus:
    amplitude: float = 0.0
    cycles: int = 0
    dc: float = 0.0
    samples: int = 2**16
    sigma_clock: float = 0.0
    width_jitter: bool = False
    noise: bool = False
    seed: int = 1


@dataclasses.dataclass
class Handle:
    tool: str
    command: list


def build(folder, tool="verilator"):
    """Compile the model once into folder and return the handle that runs it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if tool not in TOOLS:
        raise RuntimeError(f"no model tool '{tool}'; use one of {', '.join(TOOLS)}")
    if not SOURCE.is_file():
        raise RuntimeError(f"{SOURCE} is missing")
    print(f"model: compiling {SOURCE.name} with {tool} in {folder}", flush=True)
    if tool == "verilator":
        executable = folder / "obj_dir" / "ctdsm_model"
        compile_command = ["verilator", "--binary", "-j", "1", "-O3", "--Mdir", str(folder / "obj_dir"),
                           "-o", "ctdsm_model", str(SOURCE)]
        command = [str(executable)]
    else:
        executable = folder / "ctdsm_model.vvp"
        compile_command = ["iverilog", "-g2012", "-o", str(executable), str(SOURCE)]
        command = ["vvp", "-n", str(executable)]
    if shutil.which(compile_command[0]) is None:
        raise RuntimeError(f"{compile_command[0]} is not installed")
    executable.unlink(missing_ok=True)
    done = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not executable.is_file():
        raise RuntimeError(f"{tool} failed to compile the model:\n{(done.stdout + done.stderr)[-2000:]}")
    return Handle(tool, command)


def plusargs(parameters, stimulus):
    """Plusargs of one run. A value that is not a finite number fails."""
    values = dataclasses.asdict(parameters)
    values.update(amplitude=stimulus.amplitude, dc=stimulus.dc, sigma_clock=stimulus.sigma_clock)
    for key, value in values.items():
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise RecordError(f"model parameter {key} = {value!r} is not a finite number")
    for key in ("cycles", "samples", "seed"):
        value = getattr(stimulus, key)
        if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < 0:
            raise RecordError(f"stimulus {key} = {value!r} is not a count")
    if stimulus.samples < 1:
        raise RecordError("a model run needs at least one sample")

    # switch the random sources
    if not stimulus.width_jitter:
        values["sigma_w"] = 0.0
    if not stimulus.noise:
        values["noise_density"] = 0.0
    words = [f"+{key}={float(value):.17g}" for key, value in values.items()]
    words += [f"+cycles={int(stimulus.cycles)}", f"+samples={int(stimulus.samples)}",
              f"+seed={int(stimulus.seed)}", f"+steps={STEPS}"]
    return words


def simulate(handle, words, folder, label):
    """Run the compiled model with plusargs words in folder; return the peaks it prints."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    done = subprocess.run(handle.command + words, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "model.log").write_text(output)
    if done.returncode != 0 or re.search(r"%Fatal|%Error|^\s*(FATAL|ERROR)", output, re.M):
        raise RuntimeError(f"the model run {label} failed in {folder}:\n{output[-1500:]}")
    peaks = {}
    for key in ("x1_peak", "x2_peak"):
        match = re.search(rf"^{key} = (\S+)$", output, re.M)
        if not match:
            raise RecordError(f"the model run {label} printed no {key}")
        try:
            peaks[key] = float(match[1])
        except ValueError:
            raise RecordError(f"the model run {label} printed {key} = {match[1]}") from None
        if not math.isfinite(peaks[key]):
            raise RecordError(f"the model run {label} printed {key} = {match[1]}")
    print(f"model: {label} done in {time.monotonic() - started:.1f} s, x1_peak = {peaks['x1_peak']:.4f} V, "
          f"x2_peak = {peaks['x2_peak']:.4f} V", flush=True)
    return peaks


def run(handle, parameters, stimulus, folder):
    """Run the loop for stimulus.samples cycles. Returns (bits, peaks in V)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bits.txt"
    path.unlink(missing_ok=True)
    words = plusargs(parameters, stimulus) + [f"+bits={path}"]
    label = (f"{stimulus.samples} cycles, amplitude {stimulus.amplitude:g}, bin {stimulus.cycles}, dc {stimulus.dc:g}")
    print(f"model: running {label} with {handle.tool}", flush=True)
    peaks = simulate(handle, words, folder, label)
    return measure.read_bits(path, stimulus.samples), peaks


def read_trace(path, expected):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        values = np.array([float(line) for line in path.read_text().split()])
    except ValueError:
        raise RecordError(f"{path} holds a line that is not a number") from None
    if values.size != expected or not np.all(np.isfinite(values)):
        raise RecordError(f"{path} holds {values.size} finite samples, not {expected}")
    return values


def pulse_response(handle, parameters, length, folder):
    """Sampled loop-filter response L[k], k = 0 .. length-1, to one DAC pulse of v = +1 in cycle 0.

    The model runs open loop for this, so the quantizer input is y = -L v.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    stimulus = Stimulus(samples=length)
    words = plusargs(parameters, stimulus) + [f"+bits={folder / 'bits.txt'}", f"+trace={trace}", "+pulse_response=1"]
    print(f"model: pulse response over {length} cycles with {handle.tool}", flush=True)
    simulate(handle, words, folder, "pulse response")
    return -read_trace(trace, length)


def ntf_response(response):
    """Impulse response of NTF = 1 / (1 + L(z)) from the sampled pulse response L[k], with L[0] = 0."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 2 or not np.all(np.isfinite(response)):
        raise RecordError("a pulse response is a list of finite samples")
    if abs(response[0]) > 1e-9 * np.max(np.abs(response)):
        raise RecordError("the pulse response is not zero at the sampling instant of its own pulse")
    result = np.zeros(response.size)
    for k in range(response.size):
        result[k] = (1.0 if k == 0 else 0.0) - np.dot(response[1:k + 1], result[k - 1::-1][:k])
    return result


def ntf_gain(impulse, frequency, clock=loopdesign.CLOCK_HZ):
    """|NTF| at frequency from the NTF's impulse response."""
    k = np.arange(len(impulse))
    return float(abs(np.sum(impulse * np.exp(-2j * math.pi * frequency / clock * k))))


def main():
    parser = argparse.ArgumentParser(description="Run the loop model with the ideal parameters and print its SQNR.")
    parser.add_argument("--tool", choices=TOOLS, default="verilator")
    parser.add_argument("--samples", type=int, default=2**16)
    parser.add_argument("--amplitude", type=float, default=0.5)
    parser.add_argument("--rc", type=float, default=1.0)
    parser.add_argument("--tones", type=int, nargs="+", default=[13, 61, 127])
    parser.add_argument("--folder", default="build/model")
    args = parser.parse_args()

    handle = build(Path(args.folder) / args.tool, args.tool)
    parameters = Parameters.ideal(args.rc)
    values = loopdesign.components()
    for cycles in args.tones:
        stimulus = Stimulus(amplitude=args.amplitude, cycles=cycles, samples=args.samples)
        started = time.monotonic()
        bits, peaks = run(handle, parameters, stimulus, Path(args.folder) / args.tool / f"tone{cycles}")
        seconds = time.monotonic() - started
        ideal, _, _ = loopdesign.simulate(values, args.amplitude, args.samples, args.rc, cycles)
        print(f"tone bin {cycles} ({cycles * loopdesign.CLOCK_HZ / args.samples / 1e3:.2f} kHz): "
              f"sqnr_db = {measure.sndr(bits, loopdesign.OSR, cycles):.2f}, "
              f"loopdesign sqnr_db = {measure.sndr(ideal, loopdesign.OSR, cycles):.2f}, run_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
