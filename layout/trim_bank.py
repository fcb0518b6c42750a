"""Trim bank layout"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# bank span, the same as cells/trim_bank.spice
UNIT = 2.8
HALF = 1.93
UNITS = [1, 2, 4, 8, 16]

# switch and inverter widths, bit 0 first, then the half unit
NSWITCH = [0.42, 0.42, 0.84, 1.68, 3.36, 0.42]
PSWITCH = [0.84, 0.84, 1.68, 3.36, 6.72, 0.84]
INVERTER = (0.42, 0.92)

# MIM rules of both decks
PLATE_ENCLOSURE = 0.14
CAPM_SPACE = 0.84
PLATE_SPACE = 1.2

# switch-node wiring on met4, and met3 in the channel
LINE = 0.3
SLOT_PITCH = 0.65
ROW_PITCH = 0.7
OFFSET = 0.6
HALF_OFFSET = 0.4

# dummy ring, wide enough outside its units for their ties
TIE_MARGIN = 0.45

# devices and their wiring
TRACK = 0.28
SAME_PITCH = 2.6
MIXED_PITCH = 3.0
RAIL = 0.6
BAND_PITCH = 0.5
GATE_LINE = -0.9

# ta and tb straps on met5
STRAP = 1.6
STRAP_PITCH = 3.2


def snap(value, up=False):
    """Round to the 5 nm grid, down unless asked up."""
    steps = value / 0.005
    return (math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * 0.005


def box(cell, layer, x, y, width, height):
    kit.rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def cut(cell, name, x, y, below, above):
    """One via cut with its own pads: below and above are (width, height) on the two metals."""
    size = kit.CUTS[name][0]
    lower, upper = {"mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
                    "via3": ("met3", "met4"), "via4": ("met4", "met5")}[name]
    box(cell, name, x, y, size, size)
    box(cell, lower, x, y, *below)
    box(cell, upper, x, y, *above)


def via3(cell, x, y):
    cut(cell, "via3", x, y, (0.38, 0.38), (0.33, 0.33))


def via2(cell, x, y):
    cut(cell, "via2", x, y, (TRACK, 0.37), (0.33, 0.33))


def via1(cell, x, y):
    cut(cell, "via", x, y, (0.26, 0.32), (TRACK, 0.32))


def top_contact(cell, x, y):
    """One via3 cut on a capm, with its met4 pad."""
    box(cell, "via3", x, y, 0.2, 0.2)
    box(cell, "met4", x, y, 0.33, 0.33)


def vertical(cell, layer, x, y0, y1, width=LINE):
    """A vertical wire whose square ends reach half a width past both points."""
    kit.rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def horizontal(cell, layer, y, x0, x1, width=LINE):
    """A horizontal wire whose square ends reach half a width past both points."""
    kit.rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def quadrant_rows():
    """Rows of ta's top-left and bottom-right quadrants, the row next to the channel first.

    A bit of four units or more puts half of them in each quadrant, one half the point image of
    the other, so that its centroid is the centre of the array. The two units of bit 1 stay together
    in the top-left quadrant and bit 0 and the half unit share the bottom-right one, so that these
    small bits need no wire across the centre. tb takes the mirror image of ta.
    """
    split = [k for k, count in enumerate(UNITS) if count >= 4]
    assert UNITS[0] == 1 and UNITS[1] == 2 and all(UNITS[k] % 2 == 0 for k in split)
    first = [str(split[0])] * (UNITS[split[0]] // 2)
    top_left, bottom_right = [first + ["1"] * UNITS[1]], [first + ["0", "h"]]
    width = len(first) + UNITS[1]
    for k in split[1:]:
        units = [str(k)] * (UNITS[k] // 2)
        for start in range(0, len(units), width):
            top_left.append(units[start:start + width])
            bottom_right.append(units[start:start + width])
    return str(split[0]), [str(k) for k in split[1:]], top_left, bottom_right


def mirror(net):
    """The tb net that mirrors a ta net, and the other way round."""
    side = {"a": "b", "b": "a"}[net[0]]
    return side + net[1:]


def fet_geometry(device):
    """Ring, diffusion, source and drain strips and gate pads of a one-finger kit FET."""
    shapes = {}
    for polygon in device.polygons:
        for name, number in kit.LAYERS.items():
            if (polygon.layer, polygon.datatype) == number:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                shapes.setdefault(name, []).append((x0, y0, x1, y1))
    ring = (min(s[0] for s in shapes["tap"]), min(s[1] for s in shapes["tap"]),
            max(s[2] for s in shapes["tap"]), max(s[3] for s in shapes["tap"]))
    diff = max(shapes["diff"], key=lambda s: (s[2] - s[0]) * (s[3] - s[1]))
    strips = sorted((s for s in shapes["met1"] if s[1] < diff[3] and s[3] > diff[1]), key=lambda s: s[0])
    pads = [s for s in shapes["met1"] if s[1] >= diff[3] or s[3] <= diff[1]]
    li = sorted((s for s in shapes["li"] if s[1] < diff[3] and s[3] > diff[1] and diff[0] <= s[0] and s[2] <= diff[2]),
                key=lambda s: s[0])
    return {"ring": ring, "diff": diff, "source": strips[0], "drain": strips[-1], "source_li": li[0],
            "top": max(pads, key=lambda s: s[1]), "bottom": min(pads, key=lambda s: s[1])}


class Fet:
    """A kit FET placed at (x, y), its source on the left and its drain on the right."""

    def __init__(self, cell, device, x, y):
        self.x, self.y = x, y
        self.local = fet_geometry(device)
        cell.add(gdstk.Reference(device, (x, y)))

    def place(self, shape):
        x0, y0, x1, y1 = shape
        return x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y

    def __getitem__(self, name):
        return self.place(self.local[name])

    def tie_source(self, cell):
        """Join the source to the guard ring on li, on the source's own side."""
        ring, strip = self.local["ring"], self.local["source_li"]
        kit.rect(cell, "li", *self.place((ring[0], -0.085, strip[0] + 0.05, 0.085)))

    def widen_gates(self, cell):
        """Widen both gate pads, which alone fall short of the met1 minimum area."""
        for name in ("top", "bottom"):
            x0, y0, x1, y1 = self[name]
            kit.rect(cell, "met1", x0 - 0.04, y0, x1 + 0.04, y1)

    def tie_ring(self, cell, edge, rail_y):
        """Contact the top or bottom edge of the guard ring on met1 and run it to a rail."""
        x0, y0, x1, y1 = self["ring"]
        y = y1 - 0.085 if edge == "top" else y0 + 0.085
        count = int((x1 - x0 - 0.6) / 0.36) + 1
        kit.via(cell, (x0 + x1) / 2, y, "li", "met1", columns=count)
        width = (count - 1) * 0.36 + 0.29
        kit.rect(cell, "met1", (x0 + x1) / 2 - width / 2, y, (x0 + x1) / 2 + width / 2, rail_y)

    def drain_to_met2(self, cell):
        """Via the drain strip up to a met2 strip of the same length."""
        x0, y0, x1, y1 = self["drain"]
        x = (x0 + x1) / 2
        count = max(1, int((y1 - y0 - 0.32) / 0.32) + 1)
        for index in range(count):
            cut(cell, "via", x, (y0 + y1) / 2 + (index - (count - 1) / 2) * 0.32, (0.26, 0.32), (TRACK, 0.32))
        kit.rect(cell, "met2", x - TRACK / 2, y0, x + TRACK / 2, y1)
        return x

    def gate_via(self, cell, pad, outward):
        """Take a gate pad to a via on the met2 gate line left of the device."""
        x0, y0, x1, y1 = self[pad]
        y = (y0 + y1) / 2 + outward * 0.1
        x = self.x + GATE_LINE
        via1(cell, x, y)
        kit.rect(cell, "met1", x - 0.13, min(y0, y - 0.16), x1, max(y1, y + 0.16))
        return x, y


def draw():
    """Draw the bank: four quadrants of MIM units, a ring of dummies and the switches under the centre."""
    cell = gdstk.Cell("trim_bank")
    row_bit, spine_bits, top_left, bottom_right = quadrant_rows()
    width, height = len(top_left[0]), len(top_left)
    pitch = UNIT + CAPM_SPACE
    print(f"trim_bank: quadrants of {height} x {width} units, spine bits {', '.join(spine_bits)}")

    # Alternate the rows of tb and ta in the channel. Bits 3 and 4 of one side then never lie side
    # by side, as their coupling shifts the weight of bit 3.
    pairs = zip(["b" + bit for bit in spine_bits[::-1]], ["a" + bit for bit in spine_bits])
    order = ["b" + row_bit] + [net for pair in pairs for net in pair] + ["a" + row_bit]
    row_y = {net: ((len(order) - 1) / 2 - index) * ROW_PITCH for index, net in enumerate(order)}

    # share the outer rows with the short wires of bit 1, bit 0 and the half unit
    row_y.update({"a1": row_y[order[0]], "b1": row_y[order[0]]})
    row_y.update({net: row_y[order[-1]] for net in ("a0", "ah", "b0", "bh")})
    channel = 2 * snap(row_y[order[0]] + 0.19 + PLATE_SPACE, up=True)
    spine = (4 * len(spine_bits) + 1) * SLOT_PITCH
    print(f"trim_bank: spine {spine:.2f} um, channel {channel:.2f} um, {len(order)} rows")

    def centre(index, gap):
        return gap / 2 + PLATE_ENCLOSURE + UNIT / 2 + index * pitch

    # draw the quadrants: plates, top contacts, row straps and stubs
    stubs, spine_lines, risers = [], {}, []
    quadrants = (("a", -1, 1, top_left), ("a", 1, -1, bottom_right), ("b", 1, 1, top_left), ("b", -1, -1, bottom_right))
    for side, sx, sy, rows in quadrants:
        outer_x = sx * (centre(width - 1, spine) + UNIT / 2 + PLATE_ENCLOSURE)
        outer_y = sy * (centre(height - 1, channel) + UNIT / 2 + PLATE_ENCLOSURE)
        kit.rect(cell, "met3", sx * spine / 2, sy * channel / 2, outer_x, outer_y)
        for i, labels in enumerate(rows):
            y = sy * centre(i, channel)
            contacts = {}
            for j, label in enumerate(labels):
                x = sx * centre(j, spine)
                size = HALF if label == "h" else UNIT
                offset = snap(size / 2)
                kit.rect(cell, "capm", x - offset, y - offset, x - offset + size, y - offset + size)

                # Move the contacts next to the channel towards the spine above it and away from the
                # spine below it, so that no two stubs meet in the channel.
                shift = 0
                if i == 0:
                    shift = (HALF_OFFSET if label == "h" else OFFSET) * (sx if sy < 0 else -sx)
                top_contact(cell, x + shift, y)
                contacts.setdefault(side + label, []).append(x + shift)

                # Draw the same strap across every top plate, whether it carries a connection or not.
                # Magic counts metal4 over a top plate as coupling to the bottom plate, and without
                # the strap the units of the small bits would extract lighter than those in full rows.
                horizontal(cell, "met4", y, x - size / 2 + LINE / 2, x + size / 2 - LINE / 2)
            for net, xs in contacts.items():
                if i == 0:
                    horizontal(cell, "met4", y, min(xs), max(xs))
                    stubs.append((net, min(xs, key=abs), y))
                    continue

                # strap the row to its spine slot, the outer one of its bit for the quadrants above
                slot = 2 * spine_bits.index(net[1:]) + (0 if sy > 0 else 1)
                slot_x = sx * (spine / 2 - SLOT_PITCH / 2 - slot * SLOT_PITCH)
                horizontal(cell, "met4", y, max(xs, key=abs), slot_x)
                spine_lines[(net, slot_x)] = max(y, spine_lines.get((net, slot_x), 0), key=abs)

        # keep a place for the riser to ta or tb in a gap of the outer row
        gap_x = sx * centre(0.5, spine)
        risers.append(("t" + side, gap_x, outer_y - sy * (PLATE_ENCLOSURE + 0.1), sy))

    # run every stub and spine line into its channel row
    tracks = {}
    for net, x, y in stubs + [(net, x, y) for (net, x), y in spine_lines.items()]:
        vertical(cell, "met4", x, y, row_y[net])
        via3(cell, x, row_y[net])
        tracks.setdefault(net, []).append(x)

    # ring the array with dummy units, both plates on vss
    inner_x = centre(width - 1, spine) + UNIT / 2 + PLATE_ENCLOSURE + PLATE_SPACE
    inner_y = centre(height - 1, channel) + UNIT / 2 + PLATE_ENCLOSURE + PLATE_SPACE
    ring_x, ring_y = inner_x + PLATE_ENCLOSURE + UNIT / 2, inner_y + PLATE_ENCLOSURE + UNIT / 2
    outer_x, outer_y = ring_x + UNIT / 2 + TIE_MARGIN, ring_y + UNIT / 2 + TIE_MARGIN
    for s in (-1, 1):
        kit.rect(cell, "met3", -outer_x, s * inner_y, outer_x, s * outer_y)
        kit.rect(cell, "met3", s * inner_x, -outer_y, s * outer_x, outer_y)
    columns = [0.0] + [s * centre(j, spine) for j in range(width) for s in (-1, 1)]
    levels = [0.0] + [s * centre(i, channel) for i in range(height) for s in (-1, 1)]
    dummies = [(x, s * ring_y, 0, s) for x in columns + [-ring_x, ring_x] for s in (-1, 1)]
    dummies += [(s * ring_x, y, s, 0) for y in levels for s in (-1, 1)]
    for x, y, dx, dy in dummies:
        box(cell, "capm", x, y, UNIT, UNIT)
        top_contact(cell, x, y)
        reach = UNIT / 2 + PLATE_ENCLOSURE + 0.11
        kit.rect(cell, "met4", x - LINE / 2 + min(0, dx * reach), y - LINE / 2 + min(0, dy * reach),
                 x + LINE / 2 + max(0, dx * reach), y + LINE / 2 + max(0, dy * reach))
        via3(cell, x + dx * reach, y + dy * reach)
    print(f"trim_bank: {len(dummies)} dummy units around the array")

    # draw the kit devices
    specs = {}
    for label in ["0", "1", row_bit] + spine_bits + ["h"]:
        number = int(label) if label != "h" else len(UNITS)
        specs[f"n{label}"] = ("sky130_fd_pr__nfet_01v8", {"w": NSWITCH[number], "l": 0.15})
        specs[f"p{label}"] = ("sky130_fd_pr__pfet_01v8", {"w": PSWITCH[number], "l": 0.15})
    specs["ninv"] = ("sky130_fd_pr__nfet_01v8", {"w": INVERTER[0], "l": 0.15})
    specs["pinv"] = ("sky130_fd_pr__pfet_01v8", {"w": INVERTER[1], "l": 0.15})

    # own folder and cell names, so the other leaves neither race nor clash with these
    drawn = kit.devices({f"trim_bank_{name}": spec for name, spec in specs.items()}, kit.BUILD / "trim_bank")
    devices = {name: drawn[f"trim_bank_{name}"] for name in specs}
    rings = {name: fet_geometry(device)["ring"] for name, device in devices.items()}
    print(f"trim_bank: {len(devices)} kit devices ready")

    # place the switches in one row under the channel, N left of the centre and P right of it
    outward = ["a" + row_bit] + ["a" + bit for bit in spine_bits] + ["a1", "b0", "bh"]
    place = {}
    for sign, nets in ((-1, outward), (1, [mirror(net) for net in outward])):
        x, previous = 0.0, None
        for net in nets:
            if previous is None:
                x += MIXED_PITCH / 2
            else:
                x += SAME_PITCH if previous == net[0] else MIXED_PITCH
            place[net] = sign * x
            previous = net[0]
    p_top = channel / 2 - 0.15
    n_bottom = -p_top
    vdd_y = p_top + 0.6 + RAIL / 2
    vss_y = -(centre(0, channel) + pitch / 2)
    lowest = min(p_top - (rings["p" + net[1:]][3] - rings["p" + net[1:]][1]) for net in place if net[0] == "b")
    assert vss_y + RAIL / 2 + 0.3 < lowest, "vss rail runs into a P switch"

    switches = {}
    for net, x in place.items():
        name = ("n" if net[0] == "a" else "p") + net[1:]
        ring = rings[name]
        y = n_bottom - ring[1] if net[0] == "a" else p_top - ring[3]
        fet = Fet(cell, devices[name], x, y)
        fet.tie_source(cell)
        fet.widen_gates(cell)
        fet.tie_ring(cell, "bottom" if net[0] == "a" else "top", vss_y if net[0] == "a" else vdd_y)
        drain = fet.drain_to_met2(cell)
        _, y0, _, y1 = fet["drain"]
        kit.rect(cell, "met2", drain - TRACK / 2, min(y0, row_y[net] - 0.185), drain + TRACK / 2,
                 max(y1, row_y[net] + 0.185))
        via2(cell, drain, row_y[net])
        tracks[net].append(drain)
        switches[net] = fet

    # lay the channel tracks on met3, long enough for the minimum area
    for net, xs in tracks.items():
        x0, x1 = min(xs) - 0.19, max(xs) + 0.19
        if x1 - x0 < 0.9:
            x0, x1 = snap((x0 + x1) / 2 - 0.45), snap((x0 + x1) / 2 + 0.45, up=True)
        kit.rect(cell, "met3", x0, row_y[net] - LINE / 2, x1, row_y[net] + LINE / 2)

        # fill the notch between two via pads that nearly touch
        xs = sorted(xs)
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.8:
                kit.rect(cell, "met3", left, row_y[net] - 0.19, right, row_y[net] + 0.19)
    print("trim_bank: " + ", ".join(f"{net} {max(xs) - min(xs):.1f}" for net, xs in sorted(tracks.items()))
          + " um of track")

    # place an inverter under each N switch
    n_top = vss_y - RAIL / 2 - 0.6
    p_high = n_top - (rings["ninv"][3] - rings["ninv"][1]) - 0.8
    vdd2_y = p_high - (rings["pinv"][3] - rings["pinv"][1]) - 0.6 - RAIL / 2
    band_y = vdd2_y - RAIL / 2 - 0.5
    nets = [net for net in outward + [mirror(net) for net in outward] if net[0] == "a"]
    band = {net: band_y - index * BAND_PITCH for index, net in enumerate(nets)}
    bottom = band_y - len(nets) * BAND_PITCH
    inverters = []
    for net in nets:
        x = place[net]
        ninv = Fet(cell, devices["ninv"], x, n_top - rings["ninv"][3])
        pinv = Fet(cell, devices["pinv"], x, p_high - rings["pinv"][3])
        inverters.append(pinv)
        for fet in (ninv, pinv):
            fet.tie_source(cell)
            fet.widen_gates(cell)
        ninv.tie_ring(cell, "top", vss_y)
        pinv.tie_ring(cell, "bottom", vdd2_y)

        # join the gates and take the code from the gate line
        kit.rect(cell, "met1", x - 0.145, pinv["top"][1], x + 0.145, ninv["bottom"][3])
        middle = (ninv["ring"][1] + pinv["ring"][3]) / 2
        via1(cell, x + GATE_LINE, middle)
        kit.rect(cell, "met1", x + GATE_LINE - 0.13, middle - 0.16, x + 0.145, middle + 0.16)

        # run the inverted code along its band row to the P switch
        drain = ninv.drain_to_met2(cell)
        pinv.drain_to_met2(cell)
        kit.rect(cell, "met2", drain - TRACK / 2, band[net] - 0.16, drain + TRACK / 2, ninv["drain"][3])
        via1(cell, drain, band[net])
        other = switches[mirror(net)]
        line = other.x + GATE_LINE
        kit.rect(cell, "met1", min(drain, line) - 0.13, band[net] - 0.16, max(drain, line) + 0.13, band[net] + 0.16)
        via1(cell, line, band[net])
        _, gate_y = other.gate_via(cell, "bottom", -1)
        kit.rect(cell, "met2", line - TRACK / 2, band[net] - 0.16, line + TRACK / 2, gate_y + 0.16)

        # run the code line up to the N switch
        _, gate_y = switches[net].gate_via(cell, "top", 1)
        line = x + GATE_LINE
        kit.rect(cell, "met2", line - TRACK / 2, bottom, line + TRACK / 2, gate_y + 0.16)

    # cover the P inverters with one n-well
    wells = [fet["ring"] for fet in inverters]
    kit.rect(cell, "nwell", min(w[0] for w in wells) - 0.18, min(w[1] for w in wells) - 0.18,
             max(w[2] for w in wells) + 0.18, max(w[3] for w in wells) + 0.18)

    # cover each group of neighbouring P switches with one n-well
    ordered = sorted(place, key=place.get)
    groups = [[ordered[0]]]
    for net in ordered[1:]:
        if net[0] == groups[-1][-1][0]:
            groups[-1].append(net)
        else:
            groups.append([net])
    for group in groups:
        if group[0][0] == "b":
            wells = [switches[net]["ring"] for net in group]
            kit.rect(cell, "nwell", min(w[0] for w in wells) - 0.18, min(w[1] for w in wells) - 0.18,
                     max(w[2] for w in wells) + 0.18, max(w[3] for w in wells) + 0.18)

    # join the supply rails at both ends and tie the dummy ring to vss
    side_x = max(abs(x) + (rings["p0"][2] - rings["p0"][0]) / 2 for x in place.values()) + 0.8
    for y, reach in ((vdd_y, side_x), (vdd2_y, side_x), (vss_y, ring_x)):
        horizontal(cell, "met1", y, -reach - 0.3, reach + 0.3, RAIL)
    for s in (-1, 1):
        vertical(cell, "met2", s * side_x, vdd2_y, vdd_y, TRACK)
        via1(cell, s * side_x, vdd_y)
        via1(cell, s * side_x, vdd2_y)
        kit.via(cell, s * ring_x, vss_y, "met1", "met3")
    kit.label(cell, "met1", "vss", -ring_x + 0.6, vss_y)
    kit.label(cell, "met1", "vdd", -side_x, vdd_y)

    # Bring ta and tb up to their met5 straps. The two top straps overlap, and ta takes the outer
    # one, which its riser reaches under the strap of tb.
    top_y = outer_y + 0.3 + STRAP / 2
    strap_y = {("ta", 1): top_y + STRAP_PITCH, ("tb", 1): top_y, ("ta", -1): -top_y, ("tb", -1): -top_y}
    side_x = outer_x + 0.3 + STRAP / 2
    ends = {}
    for net, x, y, sy in risers:
        via3(cell, x, y)
        level = strap_y[(net, sy)]
        vertical(cell, "met4", x, y, level)
        cut(cell, "via4", x, level, (1.18, 1.18), (1.42, 1.42))
        ends[(net, sy)] = x
    for net, s in (("ta", 1), ("tb", -1)):
        edge = s * side_x
        for sy in (1, -1):
            x = ends[(net, sy)]
            horizontal(cell, "met5", strap_y[(net, sy)], x - s * 0.71, edge + s * STRAP / 2, STRAP)
        vertical(cell, "met5", edge, strap_y[(net, -1)] - STRAP / 2, strap_y[(net, 1)] + STRAP / 2, STRAP)
        kit.label(cell, "met5", net, ends[(net, 1)], strap_y[(net, 1)])
    bottom = min(bottom, -top_y - STRAP / 2)

    # run the code inputs to the bottom edge
    gates = {label: f"trim{label}" for label in ["0", "1", row_bit] + spine_bits}
    gates["h"] = "trim_half"
    for net in nets:
        line = place[net] + GATE_LINE
        kit.rect(cell, "met2", line - TRACK / 2, bottom, line + TRACK / 2, band_y)
        kit.label(cell, "met2", gates[net[1:]], line, bottom + 0.3, size=0.28)

    # move the lower left corner to the origin
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for item in cell.references + cell.labels:
        item.origin = (item.origin[0] + dx, item.origin[1] + dy)
    return cell


if __name__ == "__main__":
    root = Path(__file__).resolve().parents[1]
    leaf = draw()
    (x0, y0), (x1, y1) = leaf.bounding_box()
    print(f"trim_bank: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    path = kit.write(leaf, root / "build" / "gds" / "trim_bank.gds")
    print(f"trim_bank: wrote {path}")
