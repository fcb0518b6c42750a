"""Kit devices from Magic's generators, and the few shapes that place and wire them."""

import hashlib
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut size, then the pad of the layer below and of the layer above, each square and wide enough
# for the larger of the two enclosure rules on every side
CUTS = {
    "mcon": (0.17, 0.17 + 2 * 0.08, 0.17 + 2 * 0.06),
    "via": (0.15, 0.15 + 2 * 0.085, 0.15 + 2 * 0.085),
    "via2": (0.20, 0.20 + 2 * 0.085, 0.20 + 2 * 0.065),
    "via3": (0.20, 0.20 + 2 * 0.09, 0.20 + 2 * 0.065),
    "via4": (0.80, 0.80 + 2 * 0.31, 0.80 + 2 * 0.31),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3", ("met4", "met5"): "via4"}
CUT_SPACING = {"mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2, "via4": 0.8}
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def devices(specs, folder=BUILD / "devices"):
    """Draw each distinct device once with Magic's generator and return {name: gdstk cell}.

    Each cell is named after its device's parameters, so leaves that share a name for different sizes
    never clash in one library.

    specs maps a name of your own to (generator, {parameter: value}), for example
    {"n042": ("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1})}.
    """
    folder.mkdir(parents=True, exist_ok=True)
    wanted = {}
    for name, (generator, params) in specs.items():
        words = " ".join(f"{key} {value}" for key, value in params.items())
        digest = hashlib.sha1(f"{generator} {words}".encode()).hexdigest()[:8]
        wanted[name] = (generator, words, folder / f"{name}_{digest}.gds")
    script = []
    for name, (generator, words, path) in wanted.items():
        if not path.exists():
            script += [f"load {path.stem} -silent", "box values 0 0 0 0",
                       f"magic::gencell sky130::{generator} device {words}", f"gds write {path.name}"]
    if script:
        # Name the script after what it draws, so that leaves drawn at the same time never share one.
        name = "generate_" + hashlib.sha1("\n".join(script).encode()).hexdigest()[:8] + ".tcl"
        (folder / name).write_text("\n".join(script + ["quit -noprompt"]) + "\n")
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), name],
                              cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
        missing = [name for name, (_, _, path) in wanted.items() if not path.exists()]
        if done.returncode != 0 or missing:
            raise SystemExit(f"layout: Magic did not draw {missing or 'every device'}:\n{done.stdout[-2000:]}")
    cells = {}
    for name, (_, _, path) in wanted.items():
        library = gdstk.read_gds(str(path))
        top = next(cell for cell in library.top_level() if cell.name == path.stem)
        device = top.references[0].cell
        device.name = path.stem
        cells[name] = device
    return cells


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *LAYERS[layer]))


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A via stack centred at (x, y) from layer bottom up to layer top, with an array of cuts at each step."""
    low, high = STACK.index(bottom), STACK.index(top)
    for below, above in zip(STACK[low:high], STACK[low + 1:high + 1]):
        cut = CUT_BETWEEN[(below, above)]
        size, pad_below, pad_above = CUTS[cut]
        pitch = size + CUT_SPACING[cut]
        width, height = (columns - 1) * pitch, (rows - 1) * pitch
        for i in range(columns):
            for j in range(rows):
                cx, cy = x - width / 2 + i * pitch, y - height / 2 + j * pitch
                rect(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for layer, pad in ((below, pad_below), (above, pad_above)):
            rect(cell, layer, x - (width + pad) / 2, y - (height + pad) / 2, x + (width + pad) / 2,
                 y + (height + pad) / 2)


def label(cell, layer, text, x, y, size=0.3):
    """A port: a pin shape and a text on metal, where the extraction reads the net's name."""
    cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2), *PINS[layer]))
    cell.add(gdstk.Label(text, (x, y), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def write(cell, path):
    """Write a leaf and every cell below it as one GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
    return path
