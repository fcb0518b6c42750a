"""FLRZ DAC cell layout."""

import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

PFET, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"
HIGH_PO, MIM = "sky130_fd_pr__res_high_po_", "sky130_fd_pr__cap_mim_m3_1"

# Folded resistors carry a segment length that Magic extracts as the schematic's total, because
# each bend adds a little length of its own. The values were found by extracting each fold.
DEVICES = {
    "p_unit": (PFET, {"w": 80, "l": 1, "nf": 4, "topc": 0}),
    "n_unit": (NFET, {"w": 32, "l": 4, "nf": 2, "topc": 0}),
    "r_unit_p": (HIGH_PO + "0p69", {"l": 62.437, "nx": 2, "snake": 1, "guard": 0}),
    "r_unit_n": (HIGH_PO + "0p69", {"l": 31.265, "nx": 4, "snake": 1, "guard": 0}),
    "follower": (NFET, {"w": 25, "l": 0.5, "nf": 4, "topc": 0}),
    "r_follower": (HIGH_PO + "0p35", {"l": 41.459, "nx": 9, "snake": 1, "guard": 0}),
    "kick_p": (PFET, {"w": 0.42, "l": 4, "nf": 1, "topc": 0}),
    "kick_n": (NFET, {"w": 2, "l": 0.5, "nf": 1, "topc": 0}),
    "r_gate": (HIGH_PO + "0p69", {"l": 25.2, "guard": 0}),
    "r_cascode": (HIGH_PO + "0p69", {"l": 21, "guard": 0}),
    "n_cascode": (NFET, {"w": 4, "l": 0.5, "nf": 5, "topc": 0}),
    "r_filter": (HIGH_PO + "0p35", {"l": 40.768, "nx": 5, "snake": 1, "guard": 0}),
    "n_switch": (NFET, {"w": 20, "l": 0.15, "nf": 1, "topc": 0}),
    "p_switch": (PFET, {"w": 40, "l": 0.15, "nf": 1, "topc": 0}),
    "p_cascode": (PFET, {"w": 40, "l": 0.2, "nf": 1, "topc": 0}),
    "r_bias": (HIGH_PO + "0p69", {"l": 40.408, "nx": 5, "snake": 1, "guard": 0}),
    "cap": (MIM, {"w": 30, "l": 30}),
    "cap_small": (MIM, {"w": 22.2, "l": 22.2}),
}

# Mirror rows in common centroid, with a dummy at each end
P_ORDER = "D" + "ROTORTRORTRTRTOOR" + "D"
N_ORDER = "D" + "ABBAAXBBABA" + "D"
P_NETS = {"R": ("spr", "ib", "pgr"), "T": ("spt", "ncr", "pgr"), "O": ("spo", "xpo", "pg"),
          "D": ("vdd", "vdd", "vdd")}
N_NETS = {"A": ("snr", "xnr", "ngr"), "B": ("sno", "xno", "ng"), "X": ("snx", "pcr", "ngr"),
          "D": ("vss", "vss", "vss")}
P_GAP, N_GAP = 0.5, 0.5

# Track and lane pitch
TRACK, TRACK_PITCH, CLEARANCE = 0.4, 0.8, 1.2
LANE, LANE_PITCH = 0.4, 1.0
STUB = 0.26
SHARED_TRACKS = [("vgp", "vgn")]
PLATE_NETS = {"vdd", "vss", "ib", "pg", "ng", "nc", "pc"}
PORTS = ["vdd", "vss", "ib", "up", "upb", "dn", "dnb", "dump", "dumpb", "vgp", "vgn", "vcm"]

# Gate filter plates above the P row, by row from the top (top plate net, bottom plate net)
PG_CAP, NG_CAP = ("vdd", "pg"), ("ng", "vss")
CAP_ARRAY = [[PG_CAP] * 6, [PG_CAP, PG_CAP, None, None, NG_CAP, NG_CAP], [NG_CAP] * 6]
CAP_PITCH = (32.3, 31.6)


def boxes(cell):
    """Bounding boxes of a flat device cell, by layer name."""
    names = {value: key for key, value in kit.LAYERS.items()}
    found = defaultdict(list)
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found[names.get((polygon.layer, polygon.datatype))].append((x0, y0, x1, y1))
    return found


def fet_shape(cell):
    found = boxes(cell)
    diff_bottom = min(box[1] for box in found["diff"])
    diff_top = max(box[3] for box in found["diff"])
    stripes = sorted((box for box in found["met1"] if box[3] > diff_bottom and box[1] < diff_top), key=lambda box: box[0])
    pads = [box for box in found["met1"] if box[3] <= diff_bottom]
    if len(stripes) + len(pads) != len(found["met1"]):
        raise SystemExit(f"layout: {cell.name} has a gate contact above its channel")
    left = min((box for box in found["tap"] if box[3] - box[1] > box[2] - box[0]), key=lambda box: box[0])
    top = max(found["tap"], key=lambda box: box[3])
    return {"stripes": stripes, "pads": pads, "ring": ((left[0] + left[2]) / 2, (top[1] + top[3]) / 2)}


def place(cell, device, kind, x, y, nets, flip=""):
    """Place a device with its lower left corner at (x, y), draw its contacts and return its pins.

    flip is "", "y" (upside down) or "x" (left for right). A pin is (side, net, x, y, width): a
    first-metal stub starts at (x, y) and runs to the net's track in the channel above ('up') or
    below ('down').
    """
    (bx0, by0), (bx1, by1) = device.bounding_box()
    sign = -1 if flip == "y" else 1
    across = -1 if flip == "x" else 1
    ox = x + bx1 if flip == "x" else x - bx0
    oy = y + by1 if flip == "y" else y - by0
    if flip == "x":
        cell.add(gdstk.Reference(device, (ox, oy), rotation=math.pi, x_reflection=True))
    else:
        cell.add(gdstk.Reference(device, (ox, oy), x_reflection=flip == "y"))

    def at(px, py):
        return ox + across * px, oy + sign * py

    pins = []
    if kind == "fet":
        even, odd, gate, body = nets
        shape = fet_shape(device)
        for index, (x0, y0, x1, y1) in enumerate(shape["stripes"]):
            pins.append(("up", odd if index % 2 else even, *at((x0 + x1) / 2, y1), x1 - x0))
        pads = shape["pads"]
        left, right = min(pad[0] for pad in pads), max(pad[2] for pad in pads)
        bottom, top = min(pad[1] for pad in pads), max(pad[3] for pad in pads)
        kit.rect(cell, "met1", *at(left, bottom), *at(right, top))
        pins.append(("down", gate, *at((left + right) / 2, bottom), STUB))
        ring_x, ring_y = at(*shape["ring"])
        kit.via(cell, ring_x, ring_y, "li", "met1")
        pins.append(("up", body, ring_x, ring_y, STUB))
    else:
        found = boxes(device)
        terminals = sorted(found["li"], key=lambda box: (-sign * (box[1] + box[3]), box[0]))
        middle = (by0 + by1) / 2
        for net, (x0, y0, x1, y1) in zip(nets, terminals):
            cx, cy = at((x0 + x1) / 2, (y0 + y1) / 2)
            rows = max(1, int((y1 - y0 - 0.33) / 0.36) + 1)
            if not found["met1"]:
                kit.via(cell, cx, cy, "li", "met1", rows=min(rows, 4))
            pins.append(("up" if sign * ((y0 + y1) / 2 - middle) > 0 else "down", net, cx, cy, STUB))
    return pins


def build_row(name, cells, entries):
    """Place entries (device, nets, gap before, flip) left to right, centred on one line."""
    row = gdstk.Cell(name)
    height = max(cells[entry[0]].bounding_box()[1][1] - cells[entry[0]].bounding_box()[0][1] for entry in entries)
    pins, x = [], 0.0
    for device_name, nets, gap, flip in entries:
        device = cells[device_name]
        (bx0, by0), (bx1, by1) = device.bounding_box()
        x += gap
        kind = "fet" if DEVICES[device_name][0] in (PFET, NFET) else "res"
        pins += place(row, device, kind, x, (height - (by1 - by0)) / 2, nets, flip)
        x += bx1 - bx0
    return row, pins, x, height


def mirror_rows(cells):
    p_entries, n_entries = [], []
    for index, unit in enumerate(P_ORDER):
        source, drain, gate = P_NETS[unit]
        p_entries.append(("p_unit", (source, drain, gate, source), 0.0 if index == 0 else P_GAP, ""))
        p_entries.append(("r_unit_p", (source, "vdd") if unit != "D" else ("vdd", "vdd"), P_GAP, "y"))
    for index, unit in enumerate(N_ORDER):
        source, drain, gate = N_NETS[unit]
        n_entries.append(("n_unit", (source, drain, gate, "vss"), 0.0 if index == 0 else N_GAP, ""))
        n_entries.append(("r_unit_n", (source, "vss") if unit != "D" else ("vss", "vss"), N_GAP, "y"))
    return build_row("dac_cell_p_mirror", cells, p_entries), build_row("dac_cell_n_mirror", cells, n_entries)


def misc_row(cells):
    gap = 1.8
    entries = [
        ("r_follower", ("pgr", "vss"), 0.0, ""),
        ("kick_n", ("vss", "pgr", "pkick", "vss"), gap, ""),
        ("kick_n", ("vss", "pkick", "ib", "vss"), gap, ""),
        ("kick_p", ("vdd", "pkick", "ib", "vdd"), gap, ""),
        ("follower", ("pgr", "vdd", "ib", "vss"), gap, ""),
        ("r_gate", ("pgr", "pg"), gap, ""),
        ("r_cascode", ("ncr", "ngr"), gap, ""),
        ("n_cascode", ("xnr", "ngr", "ncr", "vss"), gap, ""),
        ("r_gate", ("ngr", "ng"), gap, ""),
        ("r_filter", ("ncr", "ncm1"), gap, ""),
        ("r_filter", ("ncm2", "ncm1"), gap, ""),
        ("r_filter", ("ncm2", "ncm3"), gap, ""),
        ("r_filter", ("nc", "ncm3"), gap, ""),
        ("n_cascode", ("xno", "no", "nc", "vss"), gap, ""),
    ]

    # Steering switches mirrored about the dump pair
    entries += [
        ("p_switch", ("po", "vgp", "dnb", "vdd"), 5.0, ""),
        ("n_switch", ("vgp", "no", "up", "vss"), 2.5, ""),
        ("n_switch", ("no", "vcm", "dump", "vss"), 2.5, ""),
        ("p_switch", ("vcm", "po", "dumpb", "vdd"), 2.5, ""),
        ("n_switch", ("vgn", "no", "dn", "vss"), 2.5, "x"),
        ("p_switch", ("po", "vgn", "upb", "vdd"), 2.5, "x"),
    ]
    entries += [("p_cascode", ("xpo", "po", "pc", "spo"), 5.0 if index == 0 else 1.4, "") for index in range(5)]
    entries += [
        ("r_filter", ("pcm3", "pc"), gap, ""),
        ("r_filter", ("pcm3", "pcm2"), gap, ""),
        ("r_filter", ("pcm1", "pcm2"), gap, ""),
        ("r_filter", ("pcm1", "pcr"), gap, ""),
        ("p_cascode", ("spx", "pcr", "pcr", "spx"), 2.5, ""),
        ("r_bias", ("spx", "vdd"), 2.5, ""),
    ]
    return build_row("dac_cell_misc", cells, entries)


def cap_shape(cell):
    found = boxes(cell)
    plate = found["met3"][0]
    metal4 = sorted(found["met4"], key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    return {"plate": plate, "top": metal4[-1], "strip": metal4[0]}


def pack_tracks(spans, lanes):
    """Share tracks between nets that do not overlap along the channel, nearest track first."""
    items, paired = [], set()
    for pair in SHARED_TRACKS:
        if all(net in spans for net in pair):
            xs = [x for net in pair for x in spans[net]]
            items.append((min(xs), max(xs), pair))
            paired.update(pair)
    for net, xs in spans.items():
        if net not in paired:
            items.append((min(xs), math.inf if net in lanes else max(xs), (net,)))
    ends, slots = [], {}
    for start, end, nets in sorted(items, key=lambda item: (item[0], item[1])):
        slot = next((index for index, last in enumerate(ends) if last + 1.0 < start), len(ends))
        if slot == len(ends):
            ends.append(end)
        ends[slot] = end
        for net in nets:
            slots[net] = slot
    return slots, len(ends)


def stack_rows(top, rows):
    """Place the rows from the top down with their channels, and give lanes to nets that need one."""
    channel_spans = []
    for _, pins, _, _ in rows:
        for side in ("up", "down"):
            spans = defaultdict(list)
            for pin in pins:
                if pin[0] == side:
                    spans[pin[1]].append(pin[2])
            channel_spans.append(spans)

    # Give a lane to every net on more than one channel or on a plate
    channel_count = defaultdict(int)
    for spans in channel_spans:
        for net in spans:
            channel_count[net] += 1
    lane_nets = [net for net in channel_count if channel_count[net] > 1 or net in PLATE_NETS]
    right = max(row[2] for row in rows) + 3.0
    lane_x = {net: right + index * LANE_PITCH for index, net in enumerate(lane_nets)}

    placed, y = [], 0.0
    for number, (row_cell, pins, _, height) in enumerate(rows):
        above, above_count = pack_tracks(channel_spans[2 * number], lane_x)
        below, below_count = pack_tracks(channel_spans[2 * number + 1], lane_x)
        row_top = y - (CLEARANCE + above_count * TRACK_PITCH + 0.6)
        row_bottom = row_top - height
        top.add(gdstk.Reference(row_cell, (0, row_bottom)))
        up_y = {net: row_top + CLEARANCE + slot * TRACK_PITCH for net, slot in above.items()}
        down_y = {net: row_bottom - CLEARANCE - slot * TRACK_PITCH for net, slot in below.items()}
        placed.append({"pins": pins, "bottom": row_bottom, "height": height, "up": up_y, "down": down_y})
        y = row_bottom - CLEARANCE - below_count * TRACK_PITCH - 1.6
    return placed, lane_x


def route_rows(top, placed, lane_x, lane_points):
    """Run every pin to its track and every track to its lane; return where the ports can be labelled."""
    track_ends = {}
    for row in placed:
        spans = defaultdict(list)
        for side, net, x, y, width in row["pins"]:
            target = row[side][net]
            kit.rect(top, "met1", x - width / 2, y + row["bottom"], x + width / 2, target)
            kit.via(top, x, target, "met1", "met2")
            spans[(net, target)].append(x)
        for (net, target), xs in spans.items():
            end = lane_x.get(net, max(xs))
            kit.rect(top, "met2", min(xs) - TRACK / 2, target - TRACK / 2, end + TRACK / 2, target + TRACK / 2)
            track_ends.setdefault(net, (min(xs), target))
            if net in lane_x:
                kit.via(top, lane_x[net], target, "met2", "met3")
                lane_points[net].append(target)
    return track_ends


def filter_array(top, cap, p_row):
    """Place the gate filter plates over the P row and return the straps that leave for the lanes."""
    shape = cap_shape(cap)
    plate, top_plate, strip = shape["plate"], shape["top"], shape["strip"]
    array_top = max(p_row["up"].values()) + 0.5
    centres = {}
    for r, line in enumerate(CAP_ARRAY):
        for c, nets in enumerate(line):
            if nets:
                cx = -plate[0] + c * CAP_PITCH[0]
                cy = array_top - plate[3] - r * CAP_PITCH[1]
                top.add(gdstk.Reference(cap, (cx, cy)))
                centres[(r, c)] = (cx, cy, nets)
    middle = (top_plate[0] + top_plate[2]) / 2

    # Join plates of one net between neighbours
    for (r, c), (cx, cy, nets) in centres.items():
        beside = centres.get((r, c + 1))
        if beside and beside[2][1] == nets[1]:
            kit.rect(top, "met3", cx + plate[2] - 0.01, cy + plate[1], beside[0] + plate[0] + 0.01, cy + plate[3])
        below = centres.get((r + 1, c))
        if below and below[2][1] == nets[1]:
            kit.rect(top, "met3", cx + plate[0], below[1] + plate[3] - 0.01, cx + plate[2], cy + plate[1] + 0.01)
        if below and below[2][0] == nets[0]:
            kit.rect(top, "met4", cx + middle - 1.0, below[1] + top_plate[3] - 0.01, cx + middle + 1.0,
                     cy + top_plate[1] + 0.01)

    # Tie the top plates of the outer rows to buses above and below the array
    last = len(CAP_ARRAY) - 1
    bus_above = centres[(0, 0)][1] + strip[3] + 1.0
    bus_below = centres[(last, 0)][1] + strip[1] - 1.0
    for (r, c), (cx, cy, nets) in centres.items():
        if r == 0:
            kit.rect(top, "met4", cx + middle - 1.0, cy + top_plate[3] - 0.01, cx + middle + 1.0, bus_above)
        if r == last:
            kit.rect(top, "met4", cx + middle - 1.0, bus_below, cx + middle + 1.0, cy + top_plate[1] + 0.01)
    straps = [(CAP_ARRAY[0][0][0], centres[(0, 0)][0], bus_above), (CAP_ARRAY[last][0][0], centres[(last, 0)][0], bus_below)]

    # Take the bottom plates out through the strips of the last column
    for r in (0, last):
        cx, cy, nets = centres[(r, len(CAP_ARRAY[r]) - 1)]
        straps.append((nets[1], cx + strip[0], cy))
    return straps


def bias_plates(top, cells, misc):
    """Place the follower and cascode filter plates over the miscellaneous row and return their straps."""
    cap, small = cells["cap"], cells["cap_small"]
    plates = [(small, ("nc", "vss")), (cap, ("ib", "vss")), (cap, ("ib", "vss")), (small, ("vdd", "pc"))]
    shapes = [cap_shape(device) for device, _ in plates]
    line_y = misc["bottom"] + misc["height"] / 2

    # Centre one ground plate over the steering switches so that vgp and vgn see the same shield
    steering = [pin[2] for pin in misc["pins"] if pin[1] in ("vgp", "vgn")]
    anchor = 2
    centres = {anchor: (min(steering) + max(steering)) / 2}

    def spacing(left, right):
        return 0.6 if plates[left][1][1] == plates[right][1][1] else 1.6

    for index in range(anchor + 1, len(plates)):
        centres[index] = (centres[index - 1] + shapes[index - 1]["plate"][2] + spacing(index - 1, index)
                          - shapes[index]["plate"][0])
    for index in range(anchor - 1, -1, -1):
        centres[index] = (centres[index + 1] + shapes[index + 1]["plate"][0] - spacing(index, index + 1)
                          - shapes[index]["plate"][2])
    for index, (device, _) in enumerate(plates):
        top.add(gdstk.Reference(device, (centres[index], line_y)))

    # Join bottom plates of one net
    for index in range(len(plates) - 1):
        if plates[index][1][1] == plates[index + 1][1][1]:
            left, right = shapes[index]["plate"], shapes[index + 1]["plate"]
            kit.rect(top, "met3", centres[index] + left[2] - 0.01, line_y + max(left[1], right[1]),
                     centres[index + 1] + right[0] + 0.01, line_y + min(left[3], right[3]))

    # Raise top plates to buses above and drop the last strip of each bottom net to a bus below
    highest = line_y + max(shape["strip"][3] for shape in shapes)
    lowest = line_y + min(shape["strip"][1] for shape in shapes)
    levels_above = {"vdd": highest + 1.0, "ib": highest + 2.5, "nc": highest + 4.0}
    levels_below = {"pc": lowest - 1.0, "vss": lowest - 2.5}
    straps = []
    for index, ((_, nets), shape) in enumerate(zip(plates, shapes)):
        cx = centres[index]
        top_plate, strip = shape["top"], shape["strip"]
        middle = cx + (top_plate[0] + top_plate[2]) / 2
        level = levels_above[nets[0]]
        kit.rect(top, "met4", middle - 1.0, line_y + top_plate[3] - 0.01, middle + 1.0, level)
        straps.append((nets[0], middle, level))
        if index + 1 == len(plates) or plates[index + 1][1][1] != nets[1]:
            level = levels_below[nets[1]]
            kit.rect(top, "met4", cx + strip[0], level, cx + strip[2], line_y + strip[3])
            straps.append((nets[1], cx + strip[0], level))
    return straps


def draw():
    print("dac_cell: drawing kit devices")
    # Prefix the device names, because the core script writes every leaf's cells into one library
    made = kit.devices({f"dac_cell_{name}": spec for name, spec in DEVICES.items()})
    cells = {name: made[f"dac_cell_{name}"] for name in DEVICES}
    top = gdstk.Cell("dac_cell")

    print("dac_cell: placing rows")
    p_row, n_row = mirror_rows(cells)
    rows = [p_row, n_row, misc_row(cells)]
    placed, lane_x = stack_rows(top, rows)

    print(f"dac_cell: routing {len(lane_x)} lanes")
    lane_points = defaultdict(list)
    track_ends = route_rows(top, placed, lane_x, lane_points)

    print("dac_cell: placing plates")
    straps = filter_array(top, cells["cap"], placed[0]) + bias_plates(top, cells, placed[2])
    for net, x, y in straps:
        if net not in lane_x:
            raise SystemExit(f"layout: plate net {net} has no lane")
        kit.rect(top, "met4", x, y - 0.5, lane_x[net] + 0.5, y + 0.5)
        kit.via(top, lane_x[net], y, "met3", "met4", rows=2)
        lane_points[net].append(y)

    print("dac_cell: drawing lanes and ports")
    for net, points in lane_points.items():
        kit.rect(top, "met3", lane_x[net] - LANE / 2, min(points) - 0.4, lane_x[net] + LANE / 2, max(points) + 0.4)
    for net in PORTS:
        if net in lane_x:
            kit.label(top, "met3", net, lane_x[net], min(lane_points[net]))
        else:
            kit.label(top, "met2", net, *track_ends[net])
    return top


if __name__ == "__main__":
    cell = draw()
    path = kit.write(cell, kit.ROOT / "build" / "gds" / "dac_cell.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"dac_cell: wrote {path.relative_to(kit.ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
