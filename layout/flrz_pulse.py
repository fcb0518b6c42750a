"""FLRZ pulse generator leaf."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CELL = "flrz_pulse"
SCHEMATIC = kit.ROOT / "cells" / f"{CELL}.spice"


def schematic_side(instance):
    """Side in um of a square MIM in the schematic."""
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            sizes = dict(word.split("=") for word in words if "=" in word)
            assert sizes["w"] == sizes["l"], f"{instance} is not square"
            return float(sizes["w"])
    raise SystemExit(f"flrz_pulse: {instance} is missing from {SCHEMATIC}")


# fixed timing capacitors XCA and XCB; the placement follows this side
CAP_SIDE = schematic_side("XCA")
assert schematic_side("XCB") == CAP_SIDE, "XCA and XCB differ in size"

GRID = 0.005
NAMES = {value: key for key, value in kit.LAYERS.items()}

# rows, rings and routing
RAIL = 0.46
RING_FOOT = 0.145
GAP = 0.7
REACH = 0.45
STUB = 0.14
TRACK = 0.38
TRACK_PITCH = 0.7
CHANNEL_MARGIN = 0.7
VSS_STRAP, VDD_STRAP, STRAP_WIDTH = -2.4, -0.9, 1.2
EDGE = -3.6


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def fet(kind, w, l, nf=1, gate="top"):
    generator = f"sky130_fd_pr__{kind}fet_01v8"
    return (generator, {"w": w, "l": l, "nf": nf, "topc": int(gate == "top"), "botc": int(gate == "bottom")})


def resistor(length, stripes):
    return ("sky130_fd_pr__res_high_po_0p69", {"l": length, "nx": stripes})


def mim(side):
    return ("sky130_fd_pr__cap_mim_m3_1", {"w": side, "l": side})


SPECS = {
    # logic
    "n042": fet("n", 0.42, 0.15), "p092": fet("p", 0.92, 0.15, gate="bottom"),
    "n200": fet("n", 2, 0.15), "p440": fet("p", 4.4, 0.15, gate="bottom"),
    "n042s": fet("n", 0.42, 1), "p092s": fet("p", 0.92, 1, gate="bottom"),
    "p184": fet("p", 1.84, 0.15, gate="bottom"), "p220": fet("p", 2.2, 0.15, gate="bottom"),
    "n168": fet("n", 1.68, 0.15), "p368": fet("p", 3.68, 0.15, gate="bottom"),
    # timing pair and comparator
    "p400": fet("p", 4, 0.15), "swb": fet("n", 4, 0.15), "rsa": fet("n", 1, 0.15), "rsb": fet("p", 2, 0.15),
    "mbd": fet("n", 2, 2, 5), "mt1": fet("n", 2, 2, 12), "mt2": fet("n", 2, 2, 16), "mt3": fet("n", 2, 2, 6),
    "min": fet("n", 4, 0.25), "m34": fet("n", 4, 0.5),
    # resistors split into series stripes of about 18 um, and capacitors
    "rtime": resistor(72.24 / 4, 34), "rload": resistor(210.9 / 12, 26), "rdelay": resistor(115.5 / 6, 6),
    "ctime": mim(CAP_SIDE), "cdelay": mim(6.92),
}


def shapes(cell):
    found = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.setdefault(NAMES.get((polygon.layer, polygon.datatype)), []).append((x0, y0, x1, y1))
    return found


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Fet:
    """Terminal geometry of one generated transistor, read from its shapes."""

    def __init__(self, cell):
        found = shapes(cell)
        self.cell = cell
        self.diff = found["diff"][0]
        self.ring = bounds(found["tap"])
        x0, y0, x1, y1 = self.diff
        metal = found["met1"]
        self.stripes = sorted((b[0] + b[2]) / 2 for b in metal if b[1] >= y0 - 0.01 and b[3] <= y1 + 0.01)
        self.contacts = sorted((b for b in metal if not (b[1] >= y0 - 0.01 and b[3] <= y1 + 0.01)))
        self.gate_top = self.contacts[0][1] > y1
        self.width = self.ring[2] - self.ring[0]
        self.height = self.ring[3] - self.ring[1]


class Placed:
    """A transistor placed in a cell at (x, y) of its own origin."""

    def __init__(self, device, x, y, rail):
        self.device, self.x, self.y, self.rail = device, snap(x), snap(y), rail
        self.straps = []

    def stripe(self, index):
        return snap(self.x + self.device.stripes[index])

    @property
    def mid(self):
        return snap(self.y + (self.device.diff[1] + self.device.diff[3]) / 2)

    @property
    def diff_low(self):
        return snap(self.y + self.device.diff[1])

    @property
    def diff_high(self):
        return snap(self.y + self.device.diff[3])

    def contact(self):
        x0 = min(b[0] for b in self.device.contacts)
        x1 = max(b[2] for b in self.device.contacts)
        y0, y1 = self.device.contacts[0][1], self.device.contacts[0][3]
        return snap(self.x + x0), snap(self.y + y0), snap(self.x + x1), snap(self.y + y1)

    def ring(self):
        x0, y0, x1, y1 = self.device.ring
        return snap(self.x + x0), snap(self.y + y0), snap(self.x + x1), snap(self.y + y1)


def add_fet(cell, device, x, y, rail):
    placed = Placed(device, x, y, rail)
    cell.add(gdstk.Reference(device.cell, (placed.x, placed.y)))
    return placed


def strip_vias(cell, x0, x1, y, straps, half):
    """Contacts from a ring strip up to the rail: on each corner, on each li strap, and clear of both."""
    chosen = list(straps) + [snap(x0 + 0.085), snap(x1 - 0.085)]
    for i in range(int((x1 - x0 - 1.01) / 0.1) + 1):
        x = snap(x0 + 0.505 + i * 0.1)
        if all(abs(x - s) >= half + 0.335 for s in straps) and all(abs(x - c) >= 0.6 for c in chosen):
            chosen.append(x)
    for x in chosen:
        kit.via(cell, snap(x), snap(y), "li", "met1")


def rail(cell, placed):
    """Tie a placed transistor's ring to its rail along the bottom or top strip."""
    x0, y0, x1, y1 = placed.ring()
    strip = y0 + 0.085 if placed.rail == "bottom" else y1 - 0.085
    on_strip = placed.straps if (placed.rail == "bottom") == placed.device.gate_top else []
    strip_vias(cell, x0, x1, strip, on_strip, 0.085)


def tie(cell, placed, index):
    """Join a source stripe to the guard ring on li, on the side away from the gate contacts."""
    x = placed.stripe(index)
    placed.straps.append(x)
    x0, y0, x1, y1 = placed.ring()
    if placed.device.gate_top:
        kit.rect(cell, "li", x - 0.085, y0 + 0.08, x + 0.085, placed.diff_low + 0.1)
    else:
        kit.rect(cell, "li", x - 0.085, placed.diff_high - 0.1, x + 0.085, y1 - 0.08)


def hbar(cell, x0, x1, y):
    kit.rect(cell, "met1", min(x0, x1) - 0.115, y - 0.115, max(x0, x1) + 0.115, y + 0.115)


def vbar(cell, x, y0, y1):
    kit.rect(cell, "met1", x - 0.115, min(y0, y1) - 0.115, x + 0.115, max(y0, y1) + 0.115)


class Part:
    """A drawn piece with its pins: (name, x, y, layer) in its own coordinates."""

    def __init__(self, cell, width, pins, height=0.0, clearance=0.6):
        self.cell, self.width, self.pins, self.height, self.clearance = cell, width, pins, height, clearance


# logic gates

class Logic:
    """Gate cells of one height: NMOS on the ground rail, PMOS under the supply rail, pins in the gap."""

    def __init__(self, devices):
        self.dev = devices
        self.low = max(devices[n].height for n in ("n042", "n200", "n042s", "n168"))
        self.high = max(devices[n].height for n in ("p092", "p440", "p092s", "p184", "p220", "p368"))
        self.height = snap(2 * RING_FOOT + self.low + 1.0 + self.high)
        self.cells = {}

    def column(self, cell, xc, nname, pname):
        n, p = self.dev[nname], self.dev[pname]
        lower = add_fet(cell, n, xc - (n.ring[0] + n.ring[2]) / 2, RING_FOOT - n.ring[1], "bottom")
        upper = add_fet(cell, p, xc - (p.ring[0] + p.ring[2]) / 2, self.height - RING_FOOT - p.ring[3], "top")
        return lower, upper

    def pitch(self, nname):
        return snap(self.dev[nname].width + 2 * GAP)

    def frame(self, name, width):
        cell = gdstk.Cell(f"{CELL}_{name}")
        kit.rect(cell, "nwell", 0, self.height - RING_FOOT - self.high - 0.18, width, self.height + 0.035)
        return cell

    @staticmethod
    def gap_y(lower, upper):
        return snap((lower.ring()[3] + upper.ring()[1]) / 2)

    def inverter(self, name, nname, pname):
        pitch = self.pitch(nname)
        cell = self.frame(name, pitch)
        xc = pitch / 2
        lower, upper = self.column(cell, xc, nname, pname)
        reach = snap(self.dev[nname].width / 2 + REACH)
        tie(cell, lower, 0)
        tie(cell, upper, 0)
        gy = self.gap_y(lower, upper)
        hbar(cell, lower.stripe(1), xc + reach, lower.mid)
        hbar(cell, upper.stripe(1), xc + reach, upper.mid)
        vbar(cell, xc + reach, lower.mid, upper.mid)
        vbar(cell, xc, (lower.contact()[1] + lower.contact()[3]) / 2, (upper.contact()[1] + upper.contact()[3]) / 2)
        for placed in (lower, upper):
            rail(cell, placed)
        return Part(cell, pitch, [("a", xc, gy), ("y", xc + reach, gy)])

    def nor2(self):
        pitch = self.pitch("n042")
        cell = self.frame("nor2", 2 * pitch)
        xa, xb = pitch / 2, 3 * pitch / 2
        reach = snap(self.dev["n042"].width / 2 + REACH)
        na, pa = self.column(cell, xa, "n042", "p184")
        nb, pb = self.column(cell, xb, "n042", "p184")
        tie(cell, na, 0)
        tie(cell, pa, 0)
        tie(cell, nb, 1)
        gy = self.gap_y(na, pa)
        hbar(cell, na.stripe(1), nb.stripe(0), na.mid)
        hbar(cell, pa.stripe(1), pb.stripe(0), pa.mid)
        vbar(cell, xa + reach, na.mid, gy)
        hbar(cell, pb.stripe(1), xb + reach, pb.mid)
        vbar(cell, xb + reach, pb.mid, gy)
        for x, lower, upper in ((xa, na, pa), (xb, nb, pb)):
            vbar(cell, x, (lower.contact()[1] + lower.contact()[3]) / 2, (upper.contact()[1] + upper.contact()[3]) / 2)
        for placed in (na, pa, nb, pb):
            rail(cell, placed)
        return Part(cell, 2 * pitch, [("a", xa, gy), ("b", xb, gy), ("y", xa + reach, gy), ("y", xb + reach, gy)])

    def nand2(self):
        pitch = self.pitch("n200")
        cell = self.frame("nand2", 2 * pitch)
        xa, xb = pitch / 2, 3 * pitch / 2
        reach = snap(self.dev["n200"].width / 2 + REACH)
        na, pa = self.column(cell, xa, "n200", "p220")
        nb, pb = self.column(cell, xb, "n200", "p220")
        tie(cell, pa, 0)
        tie(cell, pb, 1)
        tie(cell, nb, 1)
        gy = self.gap_y(na, pa)
        hbar(cell, pa.stripe(1), pb.stripe(0), pa.mid)
        hbar(cell, na.stripe(1), nb.stripe(0), na.mid)
        hbar(cell, na.stripe(0), xa - reach, na.mid)
        vbar(cell, xa - reach, na.mid, gy)
        vbar(cell, xa + reach, pa.mid, gy)
        for x, lower, upper in ((xa, na, pa), (xb, nb, pb)):
            vbar(cell, x, (lower.contact()[1] + lower.contact()[3]) / 2, (upper.contact()[1] + upper.contact()[3]) / 2)
        for placed in (na, pa, nb, pb):
            rail(cell, placed)
        return Part(cell, 2 * pitch, [("a", xa, gy), ("b", xb, gy), ("y", xa - reach, gy), ("y", xa + reach, gy)])

    def transmission(self):
        pitch = self.pitch("n042")
        cell = self.frame("tgate", pitch)
        xc = pitch / 2
        reach = snap(self.dev["n042"].width / 2 + REACH)
        lower, upper = self.column(cell, xc, "n042", "p092")
        gy = self.gap_y(lower, upper)
        for index, x in ((0, xc - reach), (1, xc + reach)):
            hbar(cell, lower.stripe(index), x, lower.mid)
            hbar(cell, upper.stripe(index), x, upper.mid)
            vbar(cell, x, lower.mid, upper.mid)
        low, high = lower.contact(), upper.contact()
        kit.rect(cell, "met1", xc - 0.41, low[1], xc + 0.145, gy - 0.09)
        kit.rect(cell, "met1", xc - 0.145, gy + 0.09, xc + 0.41, high[3])
        for placed in (lower, upper):
            rail(cell, placed)
        return Part(cell, pitch, [("a", xc - reach, gy), ("b", xc + reach, gy), ("gn", xc - 0.25, snap(gy - 0.25)),
                                  ("gp", xc + 0.25, snap(gy + 0.25))])

    def blank(self, nname):
        pitch = self.pitch(nname)
        return Part(self.frame(f"fill_{nname}", pitch), pitch, [])

    def get(self, kind):
        if kind not in self.cells:
            self.cells[kind] = {
                "inv": lambda: self.inverter("inv", "n042", "p092"),
                "strong": lambda: self.inverter("inv_strong", "n200", "p440"),
                "slicer": lambda: self.inverter("inv_slicer", "n168", "p368"),
                "slow": lambda: self.inverter("inv_slow", "n042s", "p092s"),
                "nor2": self.nor2, "nand2": self.nand2, "tgate": self.transmission,
                "blank_slow": lambda: self.blank("n042s"),
            }[kind]()
        return self.cells[kind]


# analog devices

def analog_fet(devices, name, spec, gate, drain, source, lead="right"):
    """One transistor with its gate led out to the left, its drains strapped, its source pinned or tied."""
    device = devices[spec]
    cell = gdstk.Cell(f"{CELL}_{name}")
    placed = add_fet(cell, device, -device.ring[0] + GAP, RING_FOOT - device.ring[1],
                     "bottom" if name_is_n(spec) else "top")
    ring = placed.ring()
    x0c, y0c, x1c, y1c = placed.contact()
    yc = snap((y0c + y1c) / 2)
    pin_x = snap(ring[0] - REACH)
    kit.rect(cell, "met1", pin_x - 0.115, y0c, x1c, y1c)
    pins = [(gate, pin_x, snap(yc - 0.05))]
    count = len(device.stripes)
    drains = list(range(1, count, 2))
    sources = list(range(0, count, 2))
    if len(drains) == 1:
        pins.append((drain, placed.stripe(1), snap(placed.diff_high - 0.2)))
    else:
        for index in drains:
            kit.via(cell, placed.stripe(index), placed.mid, "met1", "met2")
        kit.rect(cell, "met2", placed.stripe(drains[0]) - 0.16, placed.mid - 0.16, placed.stripe(drains[-1]) + 0.16,
                 placed.mid + 0.16)
        pins.append((drain, placed.stripe(drains[-1] if lead == "right" else drains[0]), placed.mid))
    if source in ("vdd", "vss"):
        for index in sources:
            tie(cell, placed, index)
    else:
        assert len(sources) == 1
        pins.append((source, placed.stripe(0), snap(placed.diff_low + 0.2)))
    rail(cell, placed)
    width = snap(device.width + 2 * GAP)
    return Part(cell, width, pins, snap(RING_FOOT + device.height)), placed


def name_is_n(spec):
    return SPECS[spec][0].startswith("sky130_fd_pr__nfet")


def resistor_array(devices, name, spec, pattern, chains):
    """Series chains over interleaved stripes; each chain starts and ends on a top head; dummies tie to the ring."""
    device = devices[spec]
    cell = gdstk.Cell(f"{CELL}_{name}")
    found = shapes(device)
    ring = bounds(found["tap"])
    x_shift, y_shift = snap(-ring[0] + GAP), snap(RING_FOOT - ring[1])
    cell.add(gdstk.Reference(device, (x_shift, y_shift)))
    x0, y0, x1, y1 = (snap(ring[0] + x_shift), snap(ring[1] + y_shift), snap(ring[2] + x_shift), snap(ring[3] + y_shift))
    stripes = sorted(snap((b[0] + b[2]) / 2 + x_shift) for b in found["poly"])
    heads = [b for b in found["met1"]]
    top = [b for b in heads if b[1] > 0]
    bottom = [b for b in heads if b[3] < 0]
    top_low, top_high = snap(top[0][1] + y_shift), snap(top[0][3] + y_shift)
    bottom_low, bottom_high = snap(bottom[0][1] + y_shift), snap(bottom[0][3] + y_shift)
    li_top = snap(max(b[3] for b in found["li"] if b[1] > 0 and b[2] - b[0] < 1) + y_shift)
    li_bottom = snap(min(b[1] for b in found["li"] if b[3] < 0 and b[2] - b[0] < 1) + y_shift)
    assert len(stripes) == len(pattern)
    pins = []
    for x, kind in zip(stripes, pattern):
        if kind == "D":
            kit.rect(cell, "li", x - 0.2, li_top - 0.1, x + 0.2, y1 - 0.08)
            kit.rect(cell, "li", x - 0.2, y0 + 0.08, x + 0.2, li_bottom + 0.1)
    strip_vias(cell, x0, x1, snap(y0 + 0.085), [x for x, kind in zip(stripes, pattern) if kind == "D"], 0.2)
    for order, (kind, (start, end)) in enumerate(chains.items()):
        members = [x for x, k in zip(stripes, pattern) if k == kind]
        pins.append((start, members[0], snap(top_high - 0.3)))
        pins.append((end, members[-1], snap(top_high - 0.3)))
        for i in range(len(members) - 1):
            if i % 2 == 0:
                y = snap(bottom_high - 0.3 - 0.55 * order)
            else:
                y = snap(top_low + 0.3 + 0.55 * order)
            for x in (members[i], members[i + 1]):
                kit.via(cell, x, y, "met1", "met2")
            kit.rect(cell, "met2", members[i], y - 0.16, members[i + 1], y + 0.16)
        assert len(members) % 2 == 0
    width = snap(x1 - x0 + 2 * GAP)
    return Part(cell, width, pins, snap(y1 + RING_FOOT))


def capacitor(devices, name, spec, top_net, bottom_net, lead="middle"):
    """A MIM with both plates led out on metal4 from its upper edge."""
    device = devices[spec]
    cell = gdstk.Cell(f"{CELL}_{name}")
    found = shapes(device)
    box = bounds(found["met3"])
    x_shift, y_shift = snap(-box[0] + GAP), snap(1.0 - box[1])
    cell.add(gdstk.Reference(device, (x_shift, y_shift)))
    capm = found["capm"][0]
    plate = next(b for b in found["met4"] if b[0] < capm[2] and b[2] > capm[0])
    strip = next(b for b in found["met4"] if b is not plate)
    lead_x = {"middle": (plate[0] + plate[2]) / 2, "left": plate[0] + 0.5, "right": plate[2] - 0.5}[lead]
    pins = [(top_net, snap(lead_x + x_shift), snap(plate[3] + y_shift - 0.3), "met4"),
            (bottom_net, snap((strip[0] + strip[2]) / 2 + x_shift), snap(strip[3] + y_shift - 0.3), "met4")]
    # keep the bottom plate 1.34 um from the channel's metal3 tracks (capm.11)
    return Part(cell, snap(box[2] - box[0] + 2 * GAP), pins, snap(box[3] + y_shift), clearance=1.0)


# netlist of the gates, in row order

START = [
    ("dly_buf", "inv", {"a": "clk", "y": "dly_inb"}),
    ("dly_out", "slicer", {"a": "dly_slow", "y": "x"}),
    ("xb", "inv", {"a": "x", "y": "xb"}),
    ("os1", "slow", {"a": "x", "y": "os1"}),
    ("os2", "slow", {"a": "os1", "y": "os2"}),
    ("os3", "slow", {"a": "os2", "y": "os3"}),
    ("os4", "slow", {"a": "os3", "y": "xdel"}),
    ("set", "nor2", {"a": "xb", "b": "xdel", "y": "set"}),
    ("lqb", "nor2", {"a": "set", "b": "q", "y": "qb"}),
    ("lq", "nor2", {"a": "cmp", "b": "qb", "y": "q"}),
    ("runb", "strong", {"a": "q", "y": "runb"}),
    ("run", "strong", {"a": "qb", "y": "run"}),
]
REPLICA = [
    ("sdly_buf", "inv", {"a": "strobe", "y": "sdly_inb"}),
    ("sdly_out", "slicer", {"a": "sdly_slow", "y": "sx"}),
    ("sxb", "inv", {"a": "sx", "y": "sxb"}),
    ("sxl", "slow", {"a": "sx", "y": "sxl"}),
    # empty slots in place of the one-shot's last three stages keep both blocks on the same pitch
    ("fill1", "blank_slow", {}),
    ("fill2", "blank_slow", {}),
    ("fill3", "blank_slow", {}),
    ("sset", "nor2", {"a": "sxb", "b": "vss", "y": "sset"}),
    ("sqb", "nor2", {"a": "sset", "b": "vss", "y": "sqb"}),
    ("sq", "nor2", {"a": "vss", "b": "sqb", "y": "sq"}),
    ("sql", "strong", {"a": "sq", "y": "sql"}),
    ("sqbl", "strong", {"a": "sqb", "y": "sqbl"}),
    # Copies of q's loads XQD1, XRSTA and XLQB. sq gets no wire beyond what they need, because
    # lengthening it to q's 22.5 fF put the replica 0.06 ns behind the start path.
    ("sqd1", "slow", {"a": "sq", "y": "sqd1"}),
    ("sqd2", "nor2", {"a": "sq", "b": "vss", "y": "sqd2"}),
    ("sqd3", "nor2", {"a": "vss", "b": "sq", "y": "sqd3"}),
    ("sp1", "inv", {"a": "sq", "y": "sp1"}),
    ("sp2", "inv", {"a": "sp1", "y": "sck"}),
    ("so1", "inv", {"a": "sck", "y": "so1"}),
    ("so2", "strong", {"a": "so1", "y": "strobe_d"}),
    ("sld1", "slow", {"a": "sck", "y": "sld1"}),
    ("sld2", "nor2", {"a": "sck", "b": "vss", "y": "sld2"}),
    ("sld3", "nand2", {"a": "sck", "b": "vdd", "y": "sld3"}),
]

FLOP = [
    ("ckb", "inv", {"a": "sck", "y": "ckb"}),
    ("ckd", "inv", {"a": "ckb", "y": "ckd"}),
    ("tm", "tgate", {"a": "p", "b": "m1", "gn": "ckb", "gp": "ckd"}),
    ("m1", "inv", {"a": "m1", "y": "m2"}),
    ("m2", "inv", {"a": "m2", "y": "m3"}),
    ("tf", "tgate", {"a": "m3", "b": "m1", "gn": "ckd", "gp": "ckb"}),
    ("ts", "tgate", {"a": "m2", "b": "s1", "gn": "ckd", "gp": "ckb"}),
    ("s1", "inv", {"a": "s1", "y": "late"}),
    ("s2", "inv", {"a": "late", "y": "s3"}),
    ("tg", "tgate", {"a": "s3", "b": "s1", "gn": "ckb", "gp": "ckd"}),
    ("tl1", "inv", {"a": "late", "y": "tl1"}),
    ("tl2", "strong", {"a": "tl1", "y": "too_long"}),
]
STEER = [
    ("co1", "inv", {"a": "o3", "y": "co1"}),
    ("co2", "inv", {"a": "co1", "y": "cmp"}),
    ("qd1", "slow", {"a": "q", "y": "qd1"}),
    ("qd2", "slow", {"a": "qd1", "y": "qd2"}),
    ("qd3", "slow", {"a": "qd2", "y": "qd3"}),
    ("qd4", "slow", {"a": "qd3", "y": "qd"}),
    ("rsta", "nor2", {"a": "q", "b": "qd", "y": "rsta"}),
    ("rstb", "inv", {"a": "rsta", "y": "rstb"}),
    ("p1", "inv", {"a": "q", "y": "p1"}),
    ("p2", "inv", {"a": "p1", "y": "p"}),
    ("pd1", "slow", {"a": "p", "y": "pd1"}),
    ("pd2", "slow", {"a": "pd1", "y": "pd"}),
    ("wideb", "nor2", {"a": "p", "b": "pd", "y": "wideb"}),
    ("wide", "inv", {"a": "wideb", "y": "wide"}),
    ("upb", "nand2", {"a": "wide", "b": "d", "y": "upb"}),
    ("up", "strong", {"a": "upb", "y": "up"}),
    ("dnb", "nand2", {"a": "wide", "b": "db", "y": "dnb"}),
    ("dn", "strong", {"a": "dnb", "y": "dn"}),
    ("dump", "nand2", {"a": "p", "b": "pd", "y": "dump"}),
    ("dumpb", "strong", {"a": "dump", "y": "dumpb"}),
    ("po1", "inv", {"a": "p", "y": "po1"}),
    ("po2", "strong", {"a": "po1", "y": "pulse"}),
]

# analog row, left to right: (name, device, gate, drain, source, side of the drain lead)
# Short-channel PMOS are drawn as single-finger units, because the generator puts their gate contacts on
# both ends once there are several fingers. XM7 takes three units of XM5's width, so that its ratio to
# XM5 is set by unit count.
ANALOG = [
    # second stage and output, in signal order so that o3, o2, d3 and tail2 stay short
    ("xmbd", "mbd", "ib", "ib", "vss"),
    ("xmt3", "mt3", "ib", "o3", "vss"),
    ("xm7a", "p400", "o2", "o3", "vdd"),
    ("xm7b", "p400", "o2", "o3", "vdd"),
    ("xm7c", "p400", "o2", "o3", "vdd"),
    ("xm6a", "p400", "d3", "o2", "vdd"),
    ("xm6b", "p400", "d3", "o2", "vdd"),
    ("xm3a", "m34", "pa", "d3", "tail2"),
    ("xm4a", "m34", "pb", "o2", "tail2"),
    ("xm4b", "m34", "pb", "o2", "tail2"),
    ("xm3b", "m34", "pa", "d3", "tail2"),
    ("xm5a", "p400", "d3", "d3", "vdd"),
    ("xm5b", "p400", "d3", "d3", "vdd"),
    ("xmt2", "mt2", "ib", "tail2", "vss", "left"),
    # preamplifier tail, timing switches and input pair
    ("xmt1", "mt1", "ib", "tail1", "vss"),
    ("xswa1", "p400", "runb", "ra", "vdd"),
    ("xswa2", "p400", "runb", "ra", "vdd"),
    ("xswb", "swb", "run", "rb", "vss"),
    ("xrsb", "rsb", "rstb", "tb", "vdd"),
    ("xrsa", "rsa", "rsta", "ta", "vss"),
    ("xmpa1", "min", "ta", "pa", "tail1"),
    ("xmpb1", "min", "tb", "pb", "tail1"),
    ("xmpb2", "min", "tb", "pb", "tail1"),
    ("xmpa2", "min", "ta", "pa", "tail1"),
]

PORTS_LEFT = ["clk", "d", "db", "strobe", "ib", "up", "upb", "dn", "dnb", "dump", "dumpb", "pulse", "strobe_d",
              "too_long"]
PORTS_RIGHT = ["ta", "tb"]
SUPPLY = {"vss": VSS_STRAP, "vdd": VDD_STRAP}

# The timing nodes and the preamplifier outputs take the top tracks of their channel, next to the
# resistors, each beside a supply track that runs the whole width, so that no switching wire runs
# alongside them. The extra supply tracks and the empty ones have names only to get tracks of their own.
# pa and pb share the supply track between them and have two empty tracks on their other side, because
# their wiring is the preamplifier's load capacitance and a supply track on both sides gives them nearly
# a third too much.
TIMING_CHANNEL = "c2"
SHIELDED = ["vdd_fence", "pb_far", "pb_near", "pb", "vss_fence", "pa", "pa_near", "pa_far", "vdd", "tb", "vss", "ta",
            "vdd_top"]
FENCES = {"vss_fence": "vss", "vdd_fence": "vdd", "vdd_top": "vdd"}

# Draw pa and pb narrow and move them off their track centres, away from the supply track between them,
# to bring their wiring to the preamplifier's 28 fF.
NARROW = {"pa": 0.3, "pb": 0.3}
SHIFT = {"pa": 0.2, "pb": -0.2}

# Comparator nodes take the tracks next to their row. o2 keeps an empty track between itself and
# both d3 and o3, because o2 to o3 is XM7's Miller capacitance.
NEAR = {"o3": 0, "d3": 0, "o2": 2}

# bias on the track under the fences, away from the comparator nodes
QUIET = ["ib"]

# nets joined on metal2 inside the analog row, clear of the channel
LOCAL = ["tail2"]

# o3 comes down straight over the inverter it drives, so that it runs along no logic track
TRUNK_OVER = {"o3": "c1"}
PAIRS = [("ta", "tb"), ("pa", "pb")]
COPIES = [("dly_inb", "sdly_inb"), ("dly_slow", "sdly_slow"), ("x", "sx"), ("xb", "sxb"), ("set", "sset")]
MATCHED = PAIRS + COPIES + [("p", "sck")]


class Row:
    """Parts placed left to right; pins face up, or down for a mirrored row."""

    def __init__(self, name, height, mirrored=False):
        self.name, self.height, self.mirrored = name, height, mirrored
        self.items = []
        self.pins = []

    def place(self, part, x, nets=None, y=0.0):
        x, y = snap(x), snap(y)
        self.items.append((part, x, y))
        for pin in part.pins:
            net = nets[pin[0]] if nets is not None else pin[0]
            layer = pin[3] if len(pin) > 3 else "met1"
            self.pins.append((net, snap(x + pin[1]), snap(y + pin[2]), layer))
        return x + part.width


def stack(row, x, array, capacitors):
    """Place a resistor array with its capacitors laid over it on metal3 and metal4, centred on each other."""
    span = sum(part.width for part in capacitors)
    row.place(array, snap(x + max(0.0, (span - array.width) / 2)))
    cx = snap(x + max(0.0, (array.width - span) / 2))
    for part in capacitors:
        cx = row.place(part, cx, y=snap(max(0.6, (array.height - part.height) / 2)))
    return snap(x + max(array.width, span))


def left_edge(intervals, pairs=(), fixed=None):
    """Give each net a track, sharing where spans leave room; fixed nets keep theirs, each pair gets one of its own."""
    busy, tracks = [], {}

    def free(index, span):
        return all(span[0] >= b[1] + 0.35 or span[1] <= b[0] - 0.35 for b in busy[index])

    for net, index in (fixed or {}).items():
        while len(busy) <= index:
            busy.append([])
        busy[index].append(intervals[net])
        tracks[net] = index
    for first, second in pairs:
        if first in intervals and second in intervals and free_pair(intervals[first], intervals[second]):
            busy.append([intervals[first], intervals[second]])
            tracks[first] = tracks[second] = len(busy) - 1
    for net, span in sorted(intervals.items(), key=lambda item: item[1][0]):
        if net in tracks:
            continue
        index = next((i for i in range(len(busy)) if free(i, span)), None)
        if index is None:
            busy.append([])
            index = len(busy) - 1
        busy[index].append(span)
        tracks[net] = index
    return tracks, len(busy)


def free_pair(first, second):
    return first[1] + 0.35 <= second[0] or second[1] + 0.35 <= first[0]


class Leaf:
    """Rows of parts with a routing channel above each logic row and one between the analog rows."""

    CHANNEL_OF = {"logic_lower": "c0", "logic_upper": "c1", "analog": "c2", "passive": "c2"}

    def __init__(self):
        print("flrz_pulse: drawing kit devices")
        drawn = kit.devices({f"{CELL}_{name}": spec for name, spec in SPECS.items()}, kit.BUILD / CELL)
        self.devices = {name: drawn[f"{CELL}_{name}"] for name in SPECS}
        self.fets = {name: Fet(cell) for name, cell in self.devices.items() if "fet" in SPECS[name][0]}
        self.top = gdstk.Cell(CELL)
        self.length = {}

    def place_logic(self):
        print("flrz_pulse: placing the logic rows")
        logic = Logic(self.fets)
        self.lower = Row("logic_lower", logic.height)
        x = 0.0
        for _, kind, nets in START:
            x = self.lower.place(logic.get(kind), x, nets)
        self.replica_x = x
        for _, kind, nets in REPLICA:
            x = self.lower.place(logic.get(kind), x, nets)

        # take inputs held at vdd off the channel, since they go straight up to the row's own rail
        self.rail_ties = [pin for pin in self.lower.pins if pin[0] == "vdd"]
        self.lower.pins = [pin for pin in self.lower.pins if pin[0] != "vdd"]

        self.upper = Row("logic_upper", logic.height)
        x = 0.0
        for _, kind, nets in FLOP + STEER:
            x = self.upper.place(logic.get(kind), x, nets)

    def place_analog(self):
        print("flrz_pulse: placing resistors and capacitors")
        parts = [analog_fet(self.fets, *entry) for entry in ANALOG]
        analog_end = sum(part.width for part, _ in parts)
        devices = self.devices
        passive = self.passive = Row("passive", 0.0, mirrored=True)
        for prefix, at in (("dly", 0.0), ("sdly", self.replica_x)):
            delay = resistor_array(devices, f"{prefix}_resistor", "rdelay", "A" * 6,
                                   {"A": (f"{prefix}_inb", f"{prefix}_slow")})
            stack(passive, at, delay, [capacitor(devices, f"{prefix}_capacitor", "cdelay", f"{prefix}_slow", "vss")])
        load = resistor_array(devices, "loads", "rload", "D" + "ABBA" * 6 + "D", {"A": ("vdd", "pa"), "B": ("vdd", "pb")})
        timing = resistor_array(devices, "timing", "rtime", "D" + "ABBA" * 8 + "D",
                                {"A": ("ra", "ta"), "B": ("rb", "tb")})
        x = snap(analog_end - timing.width - load.width)
        passive.place(load, x)
        x = snap(x + load.width)
        stack(passive, x, timing, [capacitor(devices, "xca", "ctime", "ta", "vss", lead="right"),
                                   capacitor(devices, "xcb", "ctime", "tb", "vdd", lead="left")])
        passive.height = snap(max(py + part.height + part.clearance for part, _, py in passive.items))

        print("flrz_pulse: placing the timing pair and comparator")
        height = snap(max(part.height for part, _ in parts) + RAIL + 0.5)
        analog = self.analog = Row("analog", height)
        # keep every stub clear of the stubs coming down from the resistors
        blocked = [pin[1] for pin in passive.pins if pin[3] == "met1"]
        self.wells = []
        x = 0.0
        for (part, placed), entry in zip(parts, ANALOG):
            while any(abs(x + pin[1] - b) < 0.56 for pin in part.pins for b in blocked):
                x = snap(x + 0.05)
            y = 0.0 if name_is_n(entry[1]) else snap(height - RING_FOOT - part.height)
            if not name_is_n(entry[1]):
                x0, y0, x1, y1 = placed.ring()
                well = (x + x0 - 0.5, y + y0 - 0.18, x + x1 + 0.5, y + y1 + 0.18)
                # merge the wells of neighbouring PMOS, since two wells may not stand closer than 1.27 um
                if self.wells and well[0] - self.wells[-1][2] < 1.3:
                    last = self.wells.pop()
                    well = (last[0], min(last[1], well[1]), well[2], max(last[3], well[3]))
                self.wells.append(well)
            x = analog.place(part, x, y=y)
        self.local = [pin for pin in analog.pins if pin[0] in LOCAL]
        analog.pins = [pin for pin in analog.pins if pin[0] not in LOCAL]
        self.rows = [self.lower, self.upper, self.analog, self.passive]
        self.width = max(max(px + part.width for part, px, _ in row.items) for row in self.rows)
        self.right = snap(self.width + 1.0)

    def assign_trunks(self):
        """Join nets that reach more than one channel with a vertical metal4 trunk."""
        self.members = {}
        for row in self.rows:
            for net, px, _, _ in row.pins:
                self.members.setdefault(self.CHANNEL_OF[row.name], {}).setdefault(net, []).append(px)
        self.spans = {}
        for channel, nets in self.members.items():
            for net in nets:
                self.spans.setdefault(net, []).append(channel)
        self.trunks = {}
        taken = [pin[1] for pin in self.passive.pins if pin[3] == "met4"]
        shared = [net for net, channels in self.spans.items() if len(channels) > 1 and net not in SUPPLY]
        for net in sorted(shared, key=lambda n: sum(sum(self.members[c][n]) for c in self.spans[n])):
            xs = [v for c in self.spans[net] for v in self.members[c][net]]
            want = round(sum(xs) / len(xs) / 0.1) * 0.1
            if net in TRUNK_OVER:
                xs = self.members[TRUNK_OVER[net]][net]
                want = sum(xs) / len(xs)
            candidates = (snap(want + sign * step * 0.1) for step in range(4000) for sign in (1, -1))
            trunk = next(c for c in candidates if 0.5 < c < self.width - 0.5 and all(abs(c - t) >= 0.8 for t in taken))
            self.trunks[net] = trunk
            taken.append(trunk)

    def assign_tracks(self):
        print("flrz_pulse: assigning tracks")
        self.tracks, self.counts, self.intervals, self.labels = {}, {}, {}, {}
        for channel, nets in self.members.items():
            intervals = {}
            for net, xs in nets.items():
                x0, x1 = min(xs), max(xs)
                if net in self.trunks:
                    x0, x1 = min(x0, self.trunks[net]), max(x1, self.trunks[net])
                if net in SUPPLY:
                    x0 = min(x0, SUPPLY[net])
                if net in PORTS_LEFT and net not in self.labels:
                    x0 = EDGE + 0.3
                    self.labels[net] = (channel, EDGE + 0.3)
                if net in PORTS_RIGHT and net not in self.labels:
                    x1 = self.right - 0.3
                    self.labels[net] = (channel, self.right - 0.3)
                intervals[net] = (snap(x0 - 0.25), snap(x1 + 0.25))
            if channel == TIMING_CHANNEL:
                for fence, supply in FENCES.items():
                    intervals[fence] = (snap(SUPPLY[supply] - 0.25), snap(self.right - 0.05))
                for net in ("vss", "vdd", "ta", "tb"):
                    intervals[net] = (intervals[net][0], snap(self.right - 0.05))
                # give each pair one span, so that both wires have the same length and the same neighbours
                for first, second in PAIRS:
                    span = (min(intervals[first][0], intervals[second][0]),
                            max(intervals[first][1], intervals[second][1]))
                    intervals[first] = intervals[second] = span
                free = {n: v for n, v in intervals.items() if n not in SHIELDED + QUIET}
                self.tracks[channel], self.counts[channel] = left_edge(free, COPIES, NEAR)
                for net in QUIET + SHIELDED:
                    self.tracks[channel][net] = self.counts[channel]
                    self.counts[channel] += 1
            else:
                self.tracks[channel], self.counts[channel] = left_edge(intervals, COPIES)
            self.intervals[channel] = intervals
            print(f"flrz_pulse: channel {channel} holds {len(nets)} nets on {self.counts[channel]} tracks")

    def stack_rows(self):
        print("flrz_pulse: stacking rows and channels")
        self.base = {}
        y = 0.0
        for row, channel in ((self.lower, "c0"), (self.upper, "c1"), (self.analog, "c2")):
            self.base[row.name] = y
            y = snap(y + row.height)
            self.base[channel] = y
            y = snap(y + 2 * CHANNEL_MARGIN + (self.counts[channel] - 1) * TRACK_PITCH)
        self.height = self.base["passive"] = snap(y + self.passive.height)

    def track_y(self, channel, net):
        shift = SHIFT.get(net, 0.0) if channel == TIMING_CHANNEL else 0.0
        return snap(self.base[channel] + CHANNEL_MARGIN + self.tracks[channel][net] * TRACK_PITCH + shift)

    def to_global(self, row, py):
        return snap(self.base[row.name] - py) if row.mirrored else snap(self.base[row.name] + py)

    def draw_rows(self):
        print("flrz_pulse: drawing rows")
        for row in self.rows:
            for part, px, py in row.items:
                self.top.add(gdstk.Reference(part.cell, (px, self.to_global(row, py)), x_reflection=row.mirrored))
            row_end = max(px + part.width for part, px, _ in row.items)
            rails = [("vss", 0.0, RAIL)] + ([] if row.mirrored else [("vdd", row.height - RAIL, row.height)])
            for net, r0, r1 in rails:
                y0, y1 = sorted((self.to_global(row, r0), self.to_global(row, r1)))
                kit.rect(self.top, "met1", -3.1, y0, row_end, y1)
                kit.via(self.top, SUPPLY[net], snap((y0 + y1) / 2), "met1", "met4", columns=3)
        for x0, y0, x1, y1 in self.wells:
            kit.rect(self.top, "nwell", x0, self.base["analog"] + y0, x1, self.base["analog"] + y1)

    def stubs(self):
        """Every pin as (channel, net, x, pin y, track y, layer) in the leaf's coordinates."""
        for row in self.rows:
            channel = self.CHANNEL_OF[row.name]
            for net, px, py, layer in row.pins:
                yield channel, net, px, self.to_global(row, py), self.track_y(channel, net), layer

    def check_stubs(self):
        """Stop if two metal2 stubs of different nets come too close in one channel."""
        stubs = sorted((s for s in self.stubs() if s[5] == "met1"), key=lambda s: s[2])
        for i, (channel, net, x, y0, y1, _) in enumerate(stubs):
            for other in stubs[i + 1:]:
                if other[2] - x >= 0.44:
                    break
                low, high = sorted((y0, y1))
                other_low, other_high = sorted(other[3:5])
                if other[1] != net and other_low < high + 0.5 and low < other_high + 0.5:
                    raise SystemExit(f"flrz_pulse: stubs of {net} and {other[1]} collide at x {x}")

    def draw_wiring(self):
        print("flrz_pulse: drawing stubs, tracks and trunks")
        top = self.top
        for channel, net, x, y, ty, layer in self.stubs():
            self.length[net] = self.length.get(net, 0.0) + abs(y - ty)
            if layer == "met1":
                kit.via(top, x, y, "met1", "met2")
                kit.rect(top, "met2", x - STUB / 2, min(y, ty), x + STUB / 2, max(y, ty))
                kit.via(top, x, ty, "met2", "met3")
            else:
                kit.rect(top, "met4", x - 0.165, min(y, ty), x + 0.165, max(y, ty))
                kit.via(top, x, ty, "met3", "met4")
        for channel, intervals in self.intervals.items():
            for net, (x0, x1) in intervals.items():
                ty = self.track_y(channel, net)
                self.length[net] = self.length.get(net, 0.0) + x1 - x0
                if x1 - x0 < 0.9:
                    x0, x1 = snap((x0 + x1) / 2 - 0.45), snap((x0 + x1) / 2 + 0.45)
                width = NARROW.get(net, TRACK)
                kit.rect(top, "met3", x0 + 0.05, ty - width / 2, x1 - 0.05, ty + width / 2)
                supply = FENCES.get(net, net)
                if supply in SUPPLY:
                    kit.via(top, SUPPLY[supply], ty, "met3", "met4")
                if self.labels.get(net, (None,))[0] == channel:
                    kit.label(top, "met3", net, self.labels[net][1], ty)
        # join same-net pads that sit too close on one track
        pads = {}
        for channel, net, x, _, ty, layer in self.stubs():
            if layer == "met1":
                pads.setdefault((net, ty), set()).add(x)
        for (net, ty), xs in pads.items():
            xs = sorted(xs)
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.6:
                    kit.rect(top, "met2", a, ty - 0.185, b, ty + 0.185)
        for net, tx in self.trunks.items():
            ys = [self.track_y(c, net) for c in self.spans[net]]
            kit.rect(top, "met4", tx - 0.165, min(ys), tx + 0.165, max(ys))
            self.length[net] += max(ys) - min(ys)
            for ty in ys:
                kit.via(top, tx, ty, "met3", "met4")
        # tie inputs to the vdd rail
        rail_y = self.to_global(self.lower, self.lower.height - RAIL / 2)
        for _, x, y, _ in self.rail_ties:
            y = self.to_global(self.lower, y)
            kit.via(top, x, y, "met1", "met2")
            kit.rect(top, "met2", x - STUB / 2, y, x + STUB / 2, rail_y)
            kit.via(top, x, rail_y, "met1", "met2")
        # join the local nets along the lowest of their pins
        for net in LOCAL:
            pins = [(x, self.to_global(self.analog, y)) for name, x, y, _ in self.local if name == net]
            low = min(y for _, y in pins)
            for x, y in pins:
                kit.via(top, x, y, "met1", "met2")
                if y > low:
                    kit.rect(top, "met2", x - 0.16, low, x + 0.16, y)
            xs = [x for x, _ in pins]
            kit.rect(top, "met2", min(xs) - 0.16, low - 0.16, max(xs) + 0.16, low + 0.16)
        for first, second in MATCHED:
            print(f"flrz_pulse: wire {first} {self.length[first]:.1f} um, {second} {self.length[second]:.1f} um")

    def draw_supplies(self):
        print("flrz_pulse: drawing supply straps")
        for net, x in SUPPLY.items():
            kit.rect(self.top, "met4", x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, self.height)
            kit.label(self.top, "met4", net, x, snap(self.height / 2))
        kit.rect(self.top, "boundary", EDGE, 0, self.right, self.height)
        print(f"flrz_pulse: {self.right - EDGE:.2f} x {self.height:.2f} um")


def draw():
    """Build the leaf and return its cell."""
    leaf = Leaf()
    leaf.place_logic()
    leaf.place_analog()
    leaf.assign_trunks()
    leaf.assign_tracks()
    leaf.stack_rows()
    leaf.check_stubs()
    leaf.draw_rows()
    leaf.draw_wiring()
    leaf.draw_supplies()
    return leaf.top


if __name__ == "__main__":
    cell = draw()
    path = kit.write(cell, kit.ROOT / "build" / "gds" / f"{CELL}.gds")
    print(f"flrz_pulse: wrote {path}")
