"""Trim search by trim_sar, co-simulated with the FLRZ core, and the width against the trim code."""

import re
import subprocess
from pathlib import Path

import numpy as np

from . import kit, pulse
from .measure import RecordError
from .waveform import Waveform

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "rtl" / "trim_sar.sv"
SEARCH_DECK = ROOT / "benches" / "trim_search.sp"
LOGIC = ROOT / "benches" / "trim_sar_logic.spice"
RESET_CYCLES = 1
SPARE_CYCLES = 1
EDGE_LIMIT = 64
READ_DELAY = 50e-9
INPUTS = ["clk", "sar_reset_n", "sar_enable", "too_long"] + ["sar_fuse"] * pulse.BITS
DIGITAL_INPUTS = ["d_clk", "d_reset_n", "d_enable", "d_too_long"] + [f"d_fuse{bit}"
                                                                     for bit in reversed(range(pulse.BITS))]
TRIM = [f"sar_trim{bit}" for bit in reversed(range(pulse.BITS))]
CODE = [f"sar_code{bit}" for bit in reversed(range(pulse.BITS))]
OUTPUTS = TRIM + ["sar_half"] + CODE + ["sar_done"]
WIDTH_HEADER = "code,width_ns"

WRAPPER = f"""`timescale 1ns / 1ps
module trim_sar_cosim (
    input  wire [{len(INPUTS) - 1}:0] inputs,
    output wire [{len(OUTPUTS) - 1}:0] outputs
);
    trim_sar sar (
        .CLK(inputs[8]), .RST_N(inputs[7]), .TRIM_EN(inputs[6]), .TOO_LONG(inputs[5]), .FUSE(inputs[4:0]),
        .TRIM(outputs[11:7]), .TRIM_HALF(outputs[6]), .CODE(outputs[5:1]), .DONE(outputs[0])
    );
endmodule
"""

COUNTER = f"""`timescale 1ns / 1ps
module trim_sar_count;
    reg clock = 0, reset_n = 0, too_long = 0;
    wire [{len(OUTPUTS) - 1}:0] outputs;
    integer edges = 0;

    trim_sar_cosim dut (.inputs({{clock, reset_n, 1'b1, too_long, {pulse.BITS}'d0}}), .outputs(outputs));

    initial begin
        if ($test$plusargs("too_long")) too_long = 1;
        repeat ({RESET_CYCLES}) begin
            #10 clock = 1;
            #10 clock = 0;
        end
        reset_n = 1;
        while (!outputs[0] && edges < {EDGE_LIMIT}) begin
            #10 clock = 1;
            edges = edges + 1;
            #10 clock = 0;
        end
        $display("edges = %0d, done = %b", edges, outputs[0]);
        $finish;
    end
endmodule
"""


def edge(cycle):
    """Time of a rising clock edge, counted from the run's first."""
    return pulse.edge(cycle)


def record_end(cycles):
    """End of a run: the last cycle stops once its pulse has been sampled."""
    return pulse.stop_time(False, edge(cycles - 1))


def reset_end():
    """End of trim_sar's reset, a quarter period ahead of the first edge that it sees."""
    return edge(RESET_CYCLES) - pulse.PERIOD / 4


def compile_logic(folder, source=SOURCE):
    """Build the co-simulation image and the cycle counter of trim_sar in the run folder."""
    source = Path(source)
    if not source.is_file():
        raise SystemExit(f"cosim: {source} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim_sar_cosim.sv").write_text(WRAPPER)
    (folder / "trim_sar_count.sv").write_text(COUNTER)

    # Give the wrapper first, so that its timescale also covers trim_sar.
    for top, extra in (("trim_sar_cosim", []), ("trim_sar_count", ["trim_sar_count.sv"])):
        files = ["trim_sar_cosim.sv", str(source.resolve())] + extra
        done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", f"{top}.vvp"] + files, cwd=folder,
                              capture_output=True, text=True, timeout=120)
        if done.returncode != 0:
            raise SystemExit(f"cosim: iverilog failed on {source}: {(done.stdout + done.stderr).strip()[:400]}")
    return folder / "trim_sar_cosim.vvp"


def parse_count(text):
    """Rising edges from reset to DONE, as the counter prints them."""
    for line in text.splitlines():
        words = line.replace(",", " ").split()
        if words[:2] == ["edges", "="] and words[3:5] == ["done", "="]:
            if words[5] != "1":
                raise RecordError(f"trim_sar never raised DONE within {words[2]} clock edges")
            return int(words[2])
    raise RecordError(f"the cycle counter printed no count: {text.strip()[:200]}")


def count_cycles(folder):
    """Clock edges from the end of reset to DONE, the same with TOO_LONG held low or high."""
    counts = []
    for level in ([], ["+too_long"]):
        done = subprocess.run(["vvp", "-n", "trim_sar_count.vvp"] + level, cwd=folder, capture_output=True, text=True,
                              timeout=120)
        if done.returncode != 0:
            raise SystemExit(f"cosim: vvp failed in {folder}: {(done.stdout + done.stderr).strip()[:400]}")
        counts.append(parse_count(done.stdout))
    if counts[0] != counts[1]:
        raise RecordError(f"trim_sar takes {counts[0]} cycles with TOO_LONG low but {counts[1]} with it high")
    return counts[0]


def bridge_ports(path):
    """The input and output nodes of each XSPICE instance (asar...) of the logic section."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    ports = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith("a"):
            words = re.fullmatch(r"(\S+)\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+\S+\s*", line)
            if not words:
                raise RecordError(f"{path}: the line '{line}' is not an instance with an input and an output vector")
            ports[words[1].lower()] = (words[2].split(), words[3].split())
    if not ports:
        raise RecordError(f"{path} holds no XSPICE instance")
    return ports


def deck(header, netlist, vdd, temp, cycles):
    """The search deck of benches/trim_search.sp for a run of the given number of cycles."""
    parameters = {"vdd": vdd, "stop": record_end(cycles), "reset_at": reset_end()} | pulse.FIXTURE
    return kit.fill(SEARCH_DECK, header, netlist, parameters, temp)


def levels(wave, names, times, vdd):
    """Logic levels of nodes at the given times, as integers whose first name is the MSB."""
    values = np.array([wave.at(f"v({name})", times) for name in names])
    unclear = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    if np.any(unclear):
        where = np.argwhere(unclear)[0]
        raise RecordError(f"{wave.path}: {names[where[0]]} is at {values[tuple(where)]:.3g} V, "
                          f"neither low nor high, at {times[where[1]]:.4g} s")
    bits = (values > vdd / 2).astype(int)
    return [int("".join(map(str, column)), 2) for column in bits.T]


def read(path, vdd, cycles):
    """trim_sar's outputs sampled in every cycle of a record, and the code that it settled on."""
    wave = Waveform(path, stop=record_end(cycles))
    times = edge(np.arange(cycles)) + READ_DELAY
    samples = {"trim": levels(wave, TRIM, times, vdd), "half": levels(wave, ["sar_half"], times, vdd),
               "code": levels(wave, CODE, times, vdd), "done": levels(wave, ["sar_done"], times, vdd)}
    finished = [cycle for cycle in range(cycles) if samples["done"][cycle]]
    if not finished:
        raise RecordError(f"{path}: DONE never rose in {cycles} cycles")
    first = finished[0]
    if first < RESET_CYCLES:
        raise RecordError(f"{path}: DONE is high in cycle {first}, during reset")
    if finished != list(range(first, cycles)):
        raise RecordError(f"{path}: DONE fell again after cycle {first}")
    code = samples["code"][first]
    for name in ("code", "trim"):
        if set(samples[name][first:]) != {code}:
            raise RecordError(f"{path}: {name.upper()} is not steady after DONE: {samples[name][first:]}")
    if not all(samples["half"][first:]):
        raise RecordError(f"{path}: TRIM_HALF is low after DONE")
    return {"wave": wave, "samples": samples, "code": code, "done": True, "done_cycle": first}


def replay(trims, late, start, stop):
    """The code that five SAR steps give on the TOO_LONG seen in the last cycle of each trial code."""
    code = 0
    for bit in reversed(range(pulse.BITS)):
        trial = code | (1 << bit)
        applied = [cycle for cycle in range(start, stop) if trims[cycle] == trial]
        if not applied:
            raise RecordError(f"trim_sar never applied the trial code {trial} between cycles {start} and {stop}")
        if not late[applied[-1]]:
            code = trial
    return code


def judged_widths(trims, widths, start, stop):
    """The width of the last pulse of each trial code between cycles start and stop, the one that trim_sar judges."""
    judged = {}
    for cycle in range(start, stop):
        judged[trims[cycle]] = widths[cycle]
    return judged


def search(header, netlist, folder, vdd=pulse.SEARCH_VDD, temp=pulse.SEARCH_TEMP, source=SOURCE):
    """Trim search by trim_sar on the core's own TOO_LONG in one ngspice run.

    Returns the code, the width of the pulse that trim_sar judged at each trial code, and the width
    in the last cycle, the second with the final code and TRIM_HALF high.
    """
    folder = Path(folder)
    print(f"cosim: compiling {source} with Icarus", flush=True)
    compile_logic(folder, source)
    cycles = count_cycles(folder)

    # Run reset, the search and one more cycle, whose pulse is the second with the final code and TRIM_HALF.
    total = RESET_CYCLES + cycles + SPARE_CYCLES
    print(f"cosim: trim_sar needs {cycles} cycles; running {total} cycles of the core at {vdd} V and {temp} C",
          flush=True)
    try:
        kit.run(deck(header, netlist, vdd, temp, total), folder)
    except RuntimeError as error:
        raise SystemExit(f"cosim: {error}") from None
    found = read(folder / "cosim.txt", vdd, total)
    wave, samples = found["wave"], found["samples"]
    if found["done_cycle"] != RESET_CYCLES + cycles - 1:
        raise RecordError(f"DONE rose in cycle {found['done_cycle']}, not in cycle {RESET_CYCLES + cycles - 1} "
                          "as in the counter's run")
    if not pulse.settled(wave, vdd):
        print("cosim: the operating point set the run latch; its stray pulse falls in reset", flush=True)

    # Measure every pulse after reset and the sample that trim_sar reads at the next edge.
    late, widths = {}, {}
    for cycle in range(RESET_CYCLES, total):
        step = pulse.analyse(wave, vdd, False, edge(cycle))
        late[cycle], widths[cycle] = step["too_long"], step["width"]
        print(f"cosim: cycle {cycle}, trim {samples['trim'][cycle]:2d}, trim_half {samples['half'][cycle]}, "
              f"width {step['width'] * 1e9:.3f} ns, too_long {int(step['too_long'])}", flush=True)

    expected = replay(samples["trim"], late, RESET_CYCLES, found["done_cycle"])
    if found["code"] != expected:
        raise RecordError(f"trim_sar settled on code {found['code']}, but the widths it was shown give {expected}")
    print(f"cosim: DONE after {cycles} cycles, code {found['code']}", flush=True)
    judged = judged_widths(samples["trim"], widths, RESET_CYCLES, found["done_cycle"])
    return {"code": found["code"], "done": True, "cycles": cycles, "width": widths[total - 1], "judged": judged,
            "too_long": [late[cycle] for cycle in range(RESET_CYCLES, total)]}


def write_widths(path, widths):
    """Widths at codes 0 to 31 as a csv table in ns."""
    rows = [WIDTH_HEADER] + [f"{code},{width * 1e9:.4f}" for code, width in enumerate(widths)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_widths(path):
    """Widths in seconds from a csv table that holds every code once, in order."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != WIDTH_HEADER:
        raise RecordError(f"{path} does not begin with the header {WIDTH_HEADER}")
    if len(lines) != 2 ** pulse.BITS + 1:
        raise RecordError(f"{path} holds {len(lines) - 1} codes, not {2 ** pulse.BITS}")
    widths = []
    for expected, line in enumerate(lines[1:]):
        try:
            code, width = line.split(",")
            code, width = int(code), float(width)
        except ValueError:
            raise RecordError(f"{path}: the line '{line}' is not a code and a width") from None
        if code != expected or not np.isfinite(width) or width <= 0:
            raise RecordError(f"{path}: the line '{line}' should hold code {expected} and a positive width")
        widths.append(width * 1e-9)
    return widths


def width_steps_pct(widths):
    """Smallest and largest step between neighbouring codes, in percent of 78 ns."""
    steps = np.diff(np.asarray(widths, dtype=float)) / pulse.TARGET * 100
    if steps.size == 0:
        raise RecordError("a width curve needs at least two codes")
    return float(steps.min()), float(steps.max())
