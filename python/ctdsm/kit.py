"""SKY130 model headers and ngspice runs for the project's own scripts."""

import os
import re
import resource
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "slow": {"process": "ss", "vdd": 1.62, "temp": -20, "res": "high", "cap": "high"},
    "fast": {"process": "ff", "vdd": 1.98, "temp": 100, "res": "low", "cap": "low"},
}


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SystemExit(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith(".param"):
            yield line


def header(process="tt", res="nom", cap="nom", temp=27, mismatch=False):
    """Model cards for one corner, written out as .include lines.

    Reading the files directly instead of through .lib saves about ten seconds a run.
    """
    lines = list(_section(library(), process + ("_mm" if mismatch else "")))
    text = "\n".join(lines)
    if res != "nom":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text + f"\n.temp {temp}\n"


def corner_header(name):
    corner = CORNERS[name]
    return header(corner["process"], corner["res"], corner["cap"], corner["temp"])


def start(deck, folder):
    """Start a deck in batch mode on one thread in folder, its output going to ngspice.log there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    with open(folder / "ngspice.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                text=True, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})


def finish(process, folder, timeout=1800):
    """Wait for a started run and return its output. A time-out or any error stops the caller."""
    try:
        process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise RuntimeError(f"ngspice ran past {timeout} s in {folder}") from None
    output = (Path(folder) / "ngspice.log").read_text()
    errors = [line for line in output.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if process.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:2] or process.returncode}")
    return output


def run(deck, folder=None, timeout=1800):
    """Run a deck in batch mode on one thread and return its output. Any error stops the caller."""
    folder = Path(folder or tempfile.mkdtemp(prefix="ctdsm-"))
    return finish(start(deck, folder), folder, timeout)


def subcircuits(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}


def fill(template, header, netlist, parameters=None, temp=None):
    """A plain deck under benches/ made ready for a command bench's run folder.

    The corner's models and the cells' netlist are included under the title, the deck's own relative
    includes become absolute, those of cells that the netlist defines are dropped, and each parameter
    is set again at the end, where it overrides the deck's default.
    """
    template = Path(template)
    if not template.is_file():
        raise SystemExit(f"{template} is missing")
    defined = subcircuits(netlist)
    lines = template.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SystemExit(f"{template} does not begin with a title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(words[1].strip("\"'"))
            if not path.is_absolute():
                path = (template.parent / path).resolve()
            if path.stem.lower() in defined:
                continue
            if not path.is_file():
                raise SystemExit(f"{template} includes {path}, which is missing")
            line = f".include {path}"
        body.append(line)
    end = max((index for index, line in enumerate(body) if line.strip().lower() == ".end"), default=None)
    if end is None:
        raise SystemExit(f"{template} has no .end line")
    settings = [f".param {name}={value:.15g}" if isinstance(value, float) else f".param {name}={value}"
                for name, value in (parameters or {}).items()]
    top = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    top += [f".temp {temp:g}"] if temp is not None else []
    return "\n".join(top + body[:end] + settings + body[end:]) + "\n"


def cpu_seconds():
    """CPU time of this process and of every finished child, such as ngspice and the model's runs."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_files(bench):
    """The corner's model header, the cells' netlist and the run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; run this bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"{bench}: {os.environ[name]} is missing")
    return tuple(Path(os.environ[name]) for name in names)
