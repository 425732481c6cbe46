# Folded-cascode OTA layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

VIA = 0.19
VIA_PITCH = 0.41
ISLAND_GAP = 0.30
BAR_NEAR, BAR_FAR = 0.38, 0.72
BAR_MID = (BAR_NEAR + BAR_FAR) / 2
TIE_REACH = 0.55
RAIL = 1.6

layout, top = kit.new_layout("ota")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    kit.box(top, layout, name, snap(x1), snap(y1), snap(x2), snap(y2))


def via_count(span):
    return max(1, int((span - 0.1 + 0.22) / VIA_PITCH + 1e-6))


def via_array(name, xc, yc, columns, rows):
    width = columns * VIA_PITCH - 0.22
    height = rows * VIA_PITCH - 0.22
    for column in range(columns):
        for row in range(rows):
            x = snap(xc - width / 2) + column * VIA_PITCH
            y = snap(yc - height / 2) + row * VIA_PITCH
            rect(name, x, y, x + VIA, y + VIA)
    return width, height


class Row:
    """One row of fingers on a common finger width and length, centred on x = 0."""

    def __init__(self, name, kind, finger, length, islands, bars, ties, tracks):
        self.name, self.kind, self.finger, self.length = name, kind, finger, length
        self.islands, self.bars, self.ties, self.tracks = islands, bars, ties, tracks
        self.pitch = length + 0.38
        widths = [(len(gates)) * self.pitch + 0.30 for _, gates in islands]
        self.width = sum(widths) + ISLAND_GAP * (len(islands) - 1)
        self.x0 = snap(-self.width / 2)
        self.y = 0.0

    @property
    def top(self):
        return self.y + self.finger

    def above(self):
        return BAR_FAR if "top" in self.bars.values() else TIE_REACH

    def below(self):
        return BAR_FAR if "bottom" in self.bars.values() else TIE_REACH


def shared_source(pattern, source, drains, gates, dummy):
    """One island of two-finger units that share their sources, with a dummy finger at each end if dummy names a net."""
    strips, fingers = [source], []
    for device in pattern:
        fingers += [gates[device], gates[device]]
        strips += [drains[device], source]
    if dummy is None:
        return [(strips, fingers)]
    return [([dummy] + strips + [dummy], [dummy] + fingers + [dummy])]


def drain_outside(pattern, outers, inners, gate, dummies=True):
    """Islands of two-finger units with the source inside, one island per run of a device."""
    runs = []
    for device in pattern:
        if runs and runs[-1][0] == device:
            runs[-1][1] += 1
        else:
            runs.append([device, 1])
    islands = []
    for device, units in runs:
        strips, fingers = [outers[device]], []
        for _ in range(units):
            strips += [inners[device], outers[device]]
            fingers += [gate, gate]
        islands.append([strips, fingers])
    if not dummies:
        return [tuple(island) for island in islands]

    # dummy finger at each row end, all terminals on the end strip's net
    islands[0][0].insert(0, islands[0][0][0])
    islands[0][1].insert(0, islands[0][0][0])
    islands[-1][0].append(islands[-1][0][-1])
    islands[-1][1].append(islands[-1][0][-1])
    return [tuple(island) for island in islands]


def spread(row, nets, width):
    """Tracks of one width spaced evenly over the row's fingers."""
    free = row.finger - 0.3 - width
    step = free / (len(nets) - 1) if len(nets) > 1 else 0
    return [(net, 0.15 + width / 2 + index * step, width) for index, net in enumerate(nets)]


# rows, top to bottom
# The top source rows have no end dummies, because xmp1 holds both ends of one row and xmp2 of the other.
rows = {
    "xmp_a": Row("xmp_a", "pmos", 15.0, 0.5,
                 shared_source("ABBAABBAABBAABBA", "vdd", {"A": "foldp", "B": "foldn"}, {"A": "vbp", "B": "vbp"}, None),
                 {"vbp": "bottom"}, {"left": "top", "right": "top"}, None),
    "xmp_b": Row("xmp_b", "pmos", 15.0, 0.5,
                 shared_source("BAABBAABBAABBAAB", "vdd", {"A": "foldp", "B": "foldn"}, {"A": "vbp", "B": "vbp"}, None),
                 {"vbp": "top"}, {"left": "bottom", "right": "bottom"}, None),
    # The cascode row ends on one unit of each side, so that its end dummies load outp and outn alike.
    "xmpc": Row("xmpc", "pmos", 15.0, 0.5,
                drain_outside("ABBABAAB", {"A": "outp", "B": "outn"}, {"A": "foldp", "B": "foldn"}, "vbcp"),
                {"vbcp": "top"}, {"left": "bottom", "right": "bottom"}, None),
    "xm": Row("xm", "nmos", 10.0, 0.5,
              shared_source("ABBA", "tail", {"A": "foldp", "B": "foldn"}, {"A": "vgp", "B": "vgn"}, "tail"),
              {"vgp": "top", "vgn": "bottom"}, {"left": "bottom", "right": "top"}, None),
    # The sink rows have no end dummies, because each device of a pair holds one row end in each of its two rows.
    "xmnc_a": Row("xmnc_a", "nmos", 3.0, 1.0,
                  drain_outside("ABBAAB", {"A": "outp", "B": "outn"}, {"A": "sinkp", "B": "sinkn"}, "vbcn", False),
                  {"vbcn": "bottom"}, {"left": "top", "right": "top"}, None),
    "xmnc_b": Row("xmnc_b", "nmos", 3.0, 1.0,
                  drain_outside("BAABBA", {"A": "outp", "B": "outn"}, {"A": "sinkp", "B": "sinkn"}, "vbcn", False),
                  {"vbcn": "top"}, {"left": "bottom", "right": "bottom"}, None),
    "xmn_a": Row("xmn_a", "nmos", 2.0, 1.0,
                 shared_source("ABBAAB", "vss", {"A": "sinkp", "B": "sinkn"}, {"A": "cmfb", "B": "cmfb"}, None),
                 {"cmfb": "bottom"}, {"left": "top", "right": "top"}, None),
    "xmn_b": Row("xmn_b", "nmos", 2.0, 1.0,
                 shared_source("BAABBA", "vss", {"A": "sinkp", "B": "sinkn"}, {"A": "cmfb", "B": "cmfb"}, None),
                 {"cmfb": "top"}, {"left": "bottom", "right": "bottom"}, None),
}

# tail rows, without dummies since the tail has no partner here
for index, name in enumerate(["xmt_a", "xmt_b", "xmt_c", "xmt_d"]):
    side, other = ("bottom", "top") if index % 2 == 0 else ("top", "bottom")
    rows[name] = Row(name, "nmos", 4.0, 2.0,
                     shared_source("AAAAA", "vss", {"A": "tail"}, {"A": "vbn"}, None),
                     {"vbn": side}, {"left": other, "right": other}, None)

# tracks over each row
track_nets = {
    "xmp_a": (["foldp", "vdd", "foldn"], 0.6), "xmp_b": (["foldp", "vdd", "foldn"], 0.6),
    "xmpc": (["outp", "foldp", "foldn", "outn"], 0.6), "xm": (["foldp", "tail", "foldn"], 0.5),
    "xmnc_a": (["outp", "sinkp", "sinkn", "outn"], 0.4), "xmnc_b": (["outp", "sinkp", "sinkn", "outn"], 0.4),
    "xmn_a": (["sinkp", "vss", "sinkn"], 0.35), "xmn_b": (["sinkp", "vss", "sinkn"], 0.35),
}
for name in ["xmt_a", "xmt_b", "xmt_c", "xmt_d"]:
    track_nets[name] = (["tail", "vss"], 1.0)
for name, (nets, width) in track_nets.items():
    rows[name].tracks = spread(rows[name], nets, width)

# vertical stack: rails and rows from the top down, with the gap above each
STACK = [
    ("rail", "vdd_top"), ("row", "xmp_a"), ("row", "xmp_b"), ("rail", "vdd_middle"), ("row", "xmpc"),
    ("rail", "vss_top"), ("row", "xm"), ("rail", "vss_input"),
    ("row", "xmnc_a"), ("row", "xmnc_b"), ("row", "xmn_a"), ("row", "xmn_b"),
    ("rail", "vss_middle"), ("row", "xmt_a"), ("row", "xmt_b"), ("row", "xmt_c"), ("row", "xmt_d"),
    ("rail", "vss_bottom"),
]
rails = {}
cursor = 0.0
previous = None
for kind, name in STACK:
    if kind == "rail":
        if previous is None:
            centre = cursor - RAIL / 2
        elif previous[0] == "rail":
            centre = cursor - 0.7 - RAIL / 2
        elif name == "vss_top":
            # leave room for the well edge below the PMOS rows
            centre = cursor - 1.0 - RAIL / 2
        else:
            centre = cursor - 0.45 - RAIL / 2
        rails[name] = snap(centre)
        cursor = centre - RAIL / 2
    else:
        row = rows[name]
        if previous[0] == "rail":
            gap = 0.45 + row.above()
        elif rows[previous[1]].bars.get(next(iter(row.bars))) == "bottom" and row.above() == BAR_FAR:
            # two rows of one device share the gate bar between them
            gap = BAR_NEAR
        else:
            gap = 0.4 + row.above()
        row.y = snap(cursor - gap - row.finger)
        cursor = row.y - row.below()
    previous = (kind, name)

half = max(row.width for row in rows.values()) / 2
x_left, x_right = snap(-half - 1.0), snap(half + 1.0)
edge_left, edge_right = x_left - 0.6, x_right + 0.6

# devices, gates and strip vias
strips_of = {}
bar_ends = set()
for row in rows.values():
    x = row.x0
    strip_list = []
    for strips, fingers in row.islands:
        count = len(fingers)
        cell = kit.pcell(layout, row.kind, w=f"{row.finger * count:.3f}u", l=f"{row.length:.2f}u", ng=count)
        kit.place(top, cell, x, row.y)
        for index, net in enumerate(strips):
            strip_list.append((snap(x + 0.15 + index * row.pitch), net))
        for index, net in enumerate(fingers):
            left = x + 0.34 + index * row.pitch
            centre = left + row.length / 2
            if net in row.bars:
                continue
            # tie a dummy gate to its outer strip
            end = "left" if index == 0 else "right"
            strip_x = x + 0.15 + (index if end == "left" else index + 1) * row.pitch
            if row.ties[end] == "top":
                edge, sign = row.top, 1
            else:
                edge, sign = row.y, -1
            rect("GatPoly", left, edge + sign * 0.1, left + row.length, edge + sign * TIE_REACH)
            rect("Cont", centre - 0.08, edge + sign * 0.32, centre + 0.08, edge + sign * 0.48)
            rect("Metal1", min(strip_x - 0.08, centre - 0.13), edge + sign * 0.27,
                 max(strip_x + 0.08, centre + 0.13), edge + sign * 0.53)
            rect("Metal1", strip_x - 0.08, edge - sign * 0.1, strip_x + 0.08, edge + sign * 0.53)
        x += count * row.pitch + 0.30 + ISLAND_GAP
    strips_of[row.name] = strip_list

    # gate bars
    starts = []
    x = row.x0
    for strips, fingers in row.islands:
        for index, net in enumerate(fingers):
            starts.append((x + 0.34 + index * row.pitch, net))
        x += len(fingers) * row.pitch + 0.30 + ISLAND_GAP
    exits = {"vgn": "right"}
    for net, side in row.bars.items():
        lefts = [left for left, gate in starts if gate == net]
        if side == "top":
            edge, sign = row.top, 1
        else:
            edge, sign = row.y, -1
        near, far = edge + sign * BAR_NEAR, edge + sign * BAR_FAR
        for left in lefts:
            rect("GatPoly", left, edge + sign * 0.1, left + row.length, near)
            centre = left + row.length / 2
            rect("Cont", centre - 0.08, edge + sign * (BAR_MID - 0.08), centre + 0.08, edge + sign * (BAR_MID + 0.08))
        rect("GatPoly", lefts[0], near, lefts[-1] + row.length, far)
        bar_y = snap(edge + sign * BAR_MID)
        exit_x = x_right if exits.get(net) == "right" else x_left
        m1_left = min(lefts[0] + row.length / 2 - 0.13, exit_x - 0.145)
        m1_right = max(lefts[-1] + row.length / 2 + 0.13, exit_x + 0.145)
        rect("Metal1", m1_left, bar_y - 0.13, m1_right, bar_y + 0.13)
        bar_ends.add((net, exit_x, bar_y))

    # strip vias under the tracks
    span_left = row.x0
    span_right = row.x0 + row.width
    for net, offset, width in row.tracks:
        yc = row.y + offset
        rect("Metal2", span_left, yc - width / 2, span_right, yc + width / 2)
        count = via_count(width)
        for strip_x, strip_net in strip_list:
            if strip_net != net:
                continue
            _, height = via_array("Via1", strip_x, yc, 1, count)
            rect("Metal1", strip_x - 0.145, yc - height / 2 - 0.05, strip_x + 0.145, yc + height / 2 + 0.05)

# rails with their taps
for name, centre in rails.items():
    net = "vdd" if name.startswith("vdd") else "vss"
    row_span = max(row.width for row in rows.values()) - 1.0
    tap = kit.pcell(layout, "ntap1" if net == "vdd" else "ptap1", w="1u", l=f"{row_span:.2f}u")
    kit.place(top, tap, snap(row_span / 2), centre - 0.5, rotation=90)
    rect("Metal1", edge_left, centre - RAIL / 2, edge_right, centre + RAIL / 2)
    rect("Metal2", edge_left, centre - RAIL / 2, edge_right, centre + RAIL / 2)
    columns = int((edge_right - edge_left - 1.0) / 1.0)
    for column in range(columns):
        via_array("Via1", edge_left + 1.0 + column * 1.0, centre, 1, 3)

# well over the PMOS rows
pmos_left = min(rows[name].x0 for name in ("xmp_a", "xmp_b", "xmpc"))
rect("NWell", pmos_left - 0.8, rows["xmpc"].y - 0.9, -pmos_left + 0.8, rails["vdd_top"] + 1.1)

# trunks on Metal3, mirrored about x = 0
TRUNKS = [("tail", 0.0, 0.8), ("foldp", -1.4, 0.8), ("foldn", 1.4, 0.8), ("outp", -2.8, 0.8), ("outn", 2.8, 0.8),
          ("sinkp", -4.2, 0.8), ("sinkn", 4.2, 0.8), ("vss", -5.8, 1.2), ("vss", 5.8, 1.2),
          ("vdd", -7.4, 1.2), ("vdd", 7.4, 1.2)]
crossings = {}
for row in rows.values():
    for net, offset, width in row.tracks:
        crossings.setdefault(net, []).append((row.y + offset, width))
for name, centre in rails.items():
    crossings.setdefault("vdd" if name.startswith("vdd") else "vss", []).append((centre, RAIL))
for net, xc, width in TRUNKS:
    spots = crossings[net]
    low = min(y - w / 2 for y, w in spots)
    high = max(y + w / 2 for y, w in spots)
    rect("Metal3", xc - width / 2, low, xc + width / 2, high)
    for y, w in spots:
        via_array("Via2", xc, y, via_count(width), via_count(w))

# gate exits and the bias column
by_net = {}
for net, exit_x, bar_y in sorted(bar_ends):
    via_array("Via1", exit_x, bar_y, 1, 1)
    by_net.setdefault(net, []).append((exit_x, bar_y))
for net, ends in by_net.items():
    exit_x = ends[0][0]
    low = min(y for _, y in ends)
    high = max(y for _, y in ends)
    rect("Metal2", exit_x - 0.25, low - 0.25, exit_x + 0.25, high + 0.25)
    kit.pin(top, layout, "Metal2", net, exit_x - 0.25, high - 0.25, exit_x + 0.25, high + 0.25)

# ports
kit.pin(top, layout, "Metal2", "vdd", edge_left, rails["vdd_top"] - 0.6, edge_left + 1.2, rails["vdd_top"] + 0.6)
kit.pin(top, layout, "Metal2", "vss", edge_left, rails["vss_bottom"] - 0.6, edge_left + 1.2, rails["vss_bottom"] + 0.6)
out_y = rows["xm"].y + rows["xm"].finger / 2
kit.pin(top, layout, "Metal3", "outp", -3.2, out_y - 0.5, -2.4, out_y + 0.5)
kit.pin(top, layout, "Metal3", "outn", 2.4, out_y - 0.5, 3.2, out_y + 0.5)
pd_y = rails["vdd_top"] - RAIL / 2 - 1.2
kit.pin(top, layout, "Metal2", "pd", x_right - 0.25, pd_y - 0.5, x_right + 0.25, pd_y)

kit.write(layout, top, output)
kit.snapshot(output, png)
