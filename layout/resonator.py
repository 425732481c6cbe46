# Resonator layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya
import kit

GRID = 0.005
METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
OTHER_LAYERS = {"TopMetal2": (134, 0), "TopVia2": (133, 0), "TopVia1": (125, 0)}
# cut size, spacing, and the pad drawn on the metal below and above it
CUT_RULES = {
    "Via1": (0.19, 0.22, 0.32, 0.40), "Via2": (0.19, 0.22, 0.40, 0.40),
    "Via3": (0.19, 0.22, 0.40, 0.40), "Via4": (0.19, 0.22, 0.40, 0.40),
    "TopVia1": (0.42, 0.42, 0.80, 1.64), "TopVia2": (0.90, 1.06, 2.00, 2.00),
}
TRACK = 0.7
TRACK_WIDTH = 0.26

# unit pitch, unit and loss capacitor sides
PITCH = 9.6
UNIT = 8.1
LOSS = 3.07
STRAP = 1.64

BRANCHES = ["p0", "n0", "p1", "n1", "p2", "n2"]
# cluster columns whose top unit leads node A up to the sample and the feedback switch
SAMPLE_EXIT = 1
FEEDBACK_EXIT = 4


def snap(value):
    return round(value / GRID) * GRID


def layer_index(layout, name):
    if name in OTHER_LAYERS:
        return layout.layer(*OTHER_LAYERS[name])
    return kit.layer(layout, name)


def rect(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer_index(layout, name)).insert(box)


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(cell, name, x1, x2, y, width=TRACK_WIDTH):
    rect(cell, name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(cell, name, x, y1, y2, width=TRACK_WIDTH):
    rect(cell, name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(cell, x, y, low, high, count=1):
    # Draw the cuts and pads from metal low up to metal high at one point.
    first, last = METAL_ORDER.index(low), METAL_ORDER.index(high)
    for level in range(first, last):
        cut = CUTS[level]
        size, space, pad_low, pad_high = CUT_RULES[cut]
        span = count * size + (count - 1) * space
        square(cell, METAL_ORDER[level], x, y, max(pad_low, span + 2 * (pad_low - size) / 2))
        square(cell, METAL_ORDER[level + 1], x, y, max(pad_high, span + (pad_high - size)))
        for i in range(count):
            for j in range(count):
                offset_x = -span / 2 + size / 2 + i * (size + space)
                offset_y = -span / 2 + size / 2 + j * (size + space)
                square(cell, cut, x + offset_x, y + offset_y, size)


def region(cell, layer_pair):
    layout = cell.layout()
    index = layout.find_layer(*layer_pair)
    if index is None:
        return pya.Region()
    result = pya.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def boxes(cell, layer_pair):
    dbu = cell.layout().dbu
    return sorted((box.to_dtype(dbu) for box in (poly.bbox() for poly in region(cell, layer_pair).each())),
                  key=lambda box: (box.left, box.bottom))


class Row:
    """A row of MOSFETs with source and drain tracks below and gate tracks above, on Metal2."""

    def __init__(self, layout, name, devices, tie=None, body=None, order=(), gap=0.7, stubs=()):
        self.cell = layout.create_cell(name)
        self.tracks = {}
        self.pmos = any(device[1] == "pmos" for device in devices)
        cell = self.cell
        strips, gates = [], []
        x = 0.0
        top = 0.0

        # devices, left to right
        for name_, kind, w, l, ng, drain, gate, source in devices:
            device = kit.pcell(layout, kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
            active = max(boxes(device, (1, 0)), key=lambda box: box.area())
            kit.place(cell, device, x - active.left, -active.bottom)
            finger = active.height()
            top = max(top, finger)
            metal = [box for box in boxes(device, (8, 0)) if box.height() > 0.2]
            for index, strip in enumerate(metal):
                strips.append((x - active.left + strip.center().x, source if index % 2 == 0 else drain))
            poly = boxes(device, (5, 0))
            left = x - active.left + poly[0].left
            right = x - active.left + poly[-1].right
            center = (left + right) / 2
            rect(cell, "GatPoly", min(left, center - 0.15), finger + 0.15, max(right, center + 0.15), finger + 0.52)
            square(cell, "Cont", center, finger + 0.35, 0.16)
            rect(cell, "Metal1", center - 0.13, finger + 0.22, center + 0.13, finger + 0.48)
            gates.append((center, finger + 0.35, gate))
            x += active.width() + gap

        # substrate or well tie at the right end
        well_right, well_bottom, well_top = x + 0.45, -0.45, 0.0
        if tie:
            tap = kit.pcell(layout, tie, w="1u", l="1u")
            shift = 0.2 if tie == "ntap1" else 0.0
            kit.place(cell, tap, x + shift, 0.0)
            strips.append((x + shift + 0.5, body))

            # The ntap1 draws its own 1.48 um nBuLay square. Keep it 1 um inside the NWell,
            # so that the nBuLay generated from the well swallows it (NBL.a).
            well_right, well_bottom, well_top = x + shift + 2.3, -1.3, 2.3
            x += 1.0 + shift
        self.width = x
        self.top = top

        # source and drain tracks below
        nets = [net for net in order if any(net == strip[1] for strip in strips)]
        nets += [net for net in dict.fromkeys(strip[1] for strip in strips) if net not in nets]
        below = {net: -0.55 - TRACK * index for index, net in enumerate(nets)}
        for strip_x, net in strips:
            y = below[net]
            rect(cell, "Metal1", strip_x - 0.08, y, strip_x + 0.08, 0.1)
            stack(cell, strip_x, y, "Metal1", "Metal2")
        # A stub net gets a track only under its own strips, so that it runs beside no other net.
        self.stubs = {}
        for net, y in below.items():
            if net in stubs:
                xs = [strip_x for strip_x, strip_net in strips if strip_net == net]
                hline(cell, "Metal2", min(xs), max(xs), y)
                self.stubs[net] = (min(xs), y)
                continue
            hline(cell, "Metal2", -0.3, self.width + 0.3, y)
            self.tracks.setdefault(net, []).append(y)

        # gate tracks above
        gate_nets = list(dict.fromkeys(gate[2] for gate in gates))
        above = {net: top + 0.95 + TRACK * index for index, net in enumerate(gate_nets)}
        for gate_x, gate_y, net in gates:
            y = above[net]
            rect(cell, "Metal1", gate_x - 0.08, gate_y, gate_x + 0.08, y)
            stack(cell, gate_x, y, "Metal1", "Metal2")
        for net, y in above.items():
            hline(cell, "Metal2", -0.3, self.width + 0.3, y)
            self.tracks.setdefault(net, []).append(y)

        # one well over every PMOS and the tie
        if self.pmos:
            rect(cell, "NWell", -0.45, well_bottom, max(well_right, self.width + 0.45), max(well_top, top + 0.45))
        self.low = min(below.values()) - 0.4
        self.high = max(above.values()) + 0.4 if above else top + 0.6


def place_row(parent, row, x, y, flip=False):
    """Place a row, upside down if flip, and return {net: [absolute track y]} and its y span."""
    kit.place(parent, row.cell, x, y, 0, flip)
    sign = -1 if flip else 1
    tracks = {net: [y + sign * track for track in values] for net, values in row.tracks.items()}
    low, high = sorted((y + sign * row.low, y + sign * row.high))
    return tracks, low, high


class Block:
    """A cell of rows whose tracks end on Metal3 verticals, one a net, at the right of the rows."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.layout = layout
        self.tracks = {}
        self.right = 0.0

    def add(self, row, x, y, flip=False):
        tracks, low, high = place_row(self.cell, row, x, y, flip)
        for net, values in tracks.items():
            for value in values:
                self.tracks.setdefault(net, []).append((value, x - 0.3, x + row.width + 0.3))
        self.right = max(self.right, x + row.width + 0.3)
        return low, high

    def verticals(self, nets, x0, extend=None):
        """Join each net's tracks with a Metal3 vertical; extend maps a net to more y to reach."""
        extend = extend or {}
        columns = {}
        for index, net in enumerate(nets):
            x = x0 + TRACK * index
            columns[net] = x
            ys = [value[0] for value in self.tracks.get(net, [])]
            for y, left, right in self.tracks.get(net, []):
                hline(self.cell, "Metal2", right, x, y)
                stack(self.cell, x, y, "Metal2", "Metal3")
            ys += extend.get(net, [])
            if ys:
                vline(self.cell, "Metal3", x, min(ys), max(ys))
        return columns


def mos(name, kind, w, l, ng, drain, gate, source):
    return (name, kind, w, l, ng, drain, gate, source)


def switch_cell(layout):
    """Bootstrapped node-A switch. Node A lands on TopMetal1 at (a_x, 0); the outer nets leave at the top."""
    block = Block(layout, "resonator_switch")
    cell = block.cell
    nmos = Row(layout, "switch_nmos", [
        mos("xs", "nmos", 4, 0.13, 2, "a", "gate", "sense"),
        mos("xm3", "nmos", 1, 0.13, 1, "bottom", "clear", "vss"),
        mos("xm4", "nmos", 1, 0.13, 1, "bottom", "gate", "sense"),
        mos("xm9", "nmos", 1, 0.13, 1, "ctrl", "gate", "bottom"),
        mos("xm2", "nmos", 1, 0.13, 1, "ctrl", "drive", "bottom"),
        mos("xm6", "nmos", 6, 0.13, 1, "gate", "top", "stack"),
        mos("xm7", "nmos", 6, 0.13, 1, "stack", "vdd", "drive"),
    ], tie="ptap1", body="vss", order=["a", "sense", "bottom", "vss", "ctrl", "gate", "stack", "drive"], stubs=["a"])
    pmos = Row(layout, "switch_pmos", [
        mos("xm1", "pmos", 1, 0.13, 1, "top", "gate", "vdd"),
        mos("xm8", "pmos", 0.8, 0.13, 1, "gate", "ctrl", "top"),
        mos("xm5", "pmos", 0.3, 0.13, 1, "ctrl", "gate", "top"),
    ], tie="ntap1", body="top")

    # rows, the node-A stub next to the devices
    row_x = 1.0
    base = -nmos.low + 1.2
    low, high = block.add(nmos, row_x, base)
    pmos_base = high + 1.0 - pmos.low
    pmos_x = row_x + 2.0
    low_p, high_p = block.add(pmos, pmos_x, pmos_base)

    # node A up to TopMetal1 beside the drain of xs
    a_x, a_y = nmos.stubs["a"]
    block.a_x, a_y = row_x + a_x, base + a_y
    stack(cell, block.a_x, a_y, "Metal2", "TopMetal1")
    vline(cell, "TopMetal1", block.a_x, 0.0, a_y, STRAP)

    # boost capacitor above the rows
    cap = kit.pcell(layout, "cmim", w="18.2u", l="18.2u")
    cap_x, cap_y = 0.9, high_p + 2.0
    kit.place(cell, cap, cap_x, cap_y)
    top_of_cap = cap_y + 18.2

    # local verticals to the right of the rows
    x0 = max(block.right, 14.0) + 0.6
    nets = ["gate", "ctrl", "stack", "bottom", "top", "sense", "vss", "drive", "clear", "vdd"]
    island_y = cap_y + 2.0
    bottom_y = cap_y + 4.0
    height = top_of_cap + 0.6
    outer = {net: [0.0, height] for net in ["sense", "drive", "clear", "vdd", "vss"]}
    columns = block.verticals(nets, x0, extend=dict(outer, top=[island_y], bottom=[bottom_y]))

    # bottom plate down to its vertical
    plate_x = cap_x + 18.2 - 1.0
    hline(cell, "Metal4", columns["bottom"], plate_x, bottom_y, 0.4)
    stack(cell, columns["bottom"], bottom_y, "Metal3", "Metal4")
    stack(cell, plate_x, bottom_y, "Metal4", "Metal5")

    # Take the top plate over the outer verticals on Metal4 to an island right of them,
    # because those verticals run up through the cell.
    island_x = max(columns.values()) + 1.2
    stack(cell, columns["top"], island_y, "Metal3", "Metal4")
    hline(cell, "Metal4", columns["top"], island_x, island_y)
    stack(cell, island_x, island_y, "Metal4", "TopMetal1")
    rect(cell, "TopMetal1", cap_x + 17.0, island_y - 0.82, island_x + 0.82, island_y + 0.82)
    block.columns = columns
    block.height = height
    return block


def drive_cell(layout):
    """Drive of the two switches of one A phase."""
    block = Block(layout, "resonator_drive")
    nmos = Row(layout, "drive_nmos", [
        mos("xin", "nmos", 1, 0.13, 1, "onb", "on", "vss"),
        mos("xm10", "nmos", 4, 0.13, 1, "drive", "onb", "vss"),
    ], tie="ptap1", body="vss")
    pmos = Row(layout, "drive_pmos", [
        mos("xip", "pmos", 6, 0.13, 1, "onb", "on", "vdd"),
        mos("xpo", "pmos", 5, 0.13, 1, "up", "onb", "vdd"),
        mos("xpc", "pmos", 5, 0.13, 1, "drive", "clear", "up"),
    ], tie="ntap1", body="vdd")
    low, high = block.add(nmos, 0.5, -nmos.low + 1.2)
    block.add(pmos, 0.5, high + 1.2 - pmos.low)
    x0 = max(block.right, 5.0) + 0.6
    nets = ["on", "onb", "up", "clear", "drive", "vdd", "vss"]
    block.columns = block.verticals(nets, x0, extend={net: [0.0] for net in ["on", "clear", "drive", "vdd", "vss"]})
    block.width = x0 + TRACK * len(nets)
    return block


def gate_group(layout, name, gates, right):
    """Transmission gates in two rows; every track runs right to the routing channel at x = right."""
    nmos = Row(layout, name + "_nmos", [
        mos("xn" + label, "nmos", wn, 0.5, ng, x, on, y) for label, x, y, on, onb, wn, ng in gates
    ], tie="ptap1", body="vss")
    pmos = Row(layout, name + "_pmos", [
        mos("xp" + label, "pmos", wn, 0.2, ng, x, onb, y) for label, x, y, on, onb, wn, ng in gates
    ], tie="ntap1", body="vdd")
    cell = layout.create_cell(name)
    tracks = {}
    n_tracks, n_low, n_high = place_row(cell, nmos, 0.0, -nmos.low)
    p_tracks, p_low, p_high = place_row(cell, pmos, 0.0, n_high + 1.4 + pmos.high, flip=True)
    for group, width in ((n_tracks, nmos.width), (p_tracks, pmos.width)):
        for net, values in group.items():
            for y in values:
                tracks.setdefault(net, []).append(y)
                hline(cell, "Metal2", width + 0.3, right, y)
    return cell, tracks, p_high


def build():
    layout, top = kit.new_layout("resonator")
    switch = switch_cell(layout)
    drive = drive_cell(layout)
    paths = "012"

    # routing channel nets, from left to right
    clocks = []
    for path in paths:
        clocks += [f"f{path}", f"f{path}b", f"s{path}", f"s{path}b", f"a{path}0", f"a{path}1",
                   f"dp{path}", f"dp{path}b", f"dn{path}", f"dn{path}b", f"z{path}", f"z{path}b"]
    analog = ["inp", "inn", "vgp", "vgn", "outp", "outn", "refp", "refn", "vcm"]
    channel_nets = [name for net in analog for name in (net, "shield_" + net)] + clocks + ["rst", "rstb"]

    # reset gate on the left, then the channel
    tg_width = 16.0
    vss_x = tg_width + 1.8
    vdd_x = vss_x + 2.4
    channel = {"vss": vss_x, "vdd": vdd_x}
    for index, net in enumerate(channel_nets):
        channel[net] = vdd_x + 1.6 + TRACK * index
    channel_right = channel[channel_nets[-1]] + 1.5

    # bottom-plate switches of each branch, below its own cluster
    print("bottom-plate switches")
    groups = {}
    for branch in BRANCHES:
        side, path = branch[0], branch[1]
        out = "outp" if side == "p" else "outn"
        inp = "inn" if side == "p" else "inp"
        refd, refu = ("refp", "refn") if side == "p" else ("refn", "refp")
        gates = [
            ("fs", "bs", out, f"f{path}", f"f{path}b", 7, 2),
            ("fd", "bd", out, f"f{path}", f"f{path}b", 7, 2),
            ("ss", "bs", inp, f"s{path}", f"s{path}b", 7, 2),
            ("z", "bd", "vcm", f"z{path}", f"z{path}b", 7, 2),
            ("dp", "bd", refd, f"dp{path}", f"dp{path}b", 7, 2),
            ("dn", "bd", refu, f"dn{path}", f"dn{path}b", 7, 2),
        ]
        groups[branch] = gate_group(layout, "tg_" + branch, gates, tg_width)
    group_height = max(height for _, _, height in groups.values())

    # bottom band: the nets of the bottom-plate switches, one path's clocks together
    bottom_nets = ["vss"] + [name for net in ["inp", "inn", "outp", "outn", "refp", "refn", "vcm"]
                             for name in (net, "shield_" + net)] + ["vdd"]
    for path in paths:
        bottom_nets += [f"f{path}", f"f{path}b", f"s{path}", f"s{path}b", f"z{path}", f"z{path}b",
                        f"dp{path}", f"dp{path}b", f"dn{path}", f"dn{path}b"]
    bottom_band = {net: 1.0 + TRACK * 1.4 * index for index, net in enumerate(bottom_nets)}
    group_y = max(bottom_band.values()) + 2.0
    row_y = {r: group_y + group_height + 4.0 + (r + 1) * PITCH for r in range(-1, 3)}

    # Give every cluster of five columns a dummy column on each side. The ring columns and
    # the separations between clusters are then drawn alike.
    columns = 6 * len(BRANCHES) + 1
    array_x0 = channel_right + 6.0
    column_x = {k: array_x0 + k * PITCH for k in range(columns)}
    dummy_columns = [k for k in range(columns) if k % 6 == 0]
    cluster_x = {branch: column_x[6 * index + 1] for index, branch in enumerate(BRANCHES)}

    # top band above the switches, with one level for the drive of each phase
    switch_y = row_y[2] + UNIT + 1.0
    band_low = switch_y + switch.height + 1.0
    band_nets = ["vss", "outp", "shield_outp", "outn", "shield_outn", "vgp", "shield_vgp", "vgn", "shield_vgn",
                 "vdd", "s0b", "s1b", "s2b", "f0b", "f1b", "f2b",
                 "a00", "a01", "a10", "a11", "a20", "a21", "shield0", "drive0", "shield1", "drive1"]
    band = {net: band_low + 0.7 + TRACK * 1.4 * index for index, net in enumerate(band_nets)}
    for path in paths:
        band[f"drive{path}0"], band[f"drive{path}1"] = band["drive0"], band["drive1"]
    band_high = band_low + TRACK * 1.4 * len(band_nets)

    # unit array with a ring of dummies
    print(f"array: {len(BRANCHES)} clusters of 10 units, {columns} x 4 sites with the dummies")
    unit = kit.pcell(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    exits = {6 * index + 1 + offset for index in range(len(BRANCHES)) for offset in (SAMPLE_EXIT, FEEDBACK_EXIT)}
    loss_sites = [6 * index + 1 + SAMPLE_EXIT for index in range(len(BRANCHES))]
    for k in range(columns):
        for r in range(-1, 3):
            if r == 2 and k in exits:
                continue
            kit.place(top, unit, column_x[k], row_y[r])

    # dummies in the ring rows: top plate to own bottom plate beyond the row
    for k in range(columns):
        for r, outward in ((-1, -1), (2, 1)):
            if r == 2 and k in exits:
                continue
            x, y = column_x[k], row_y[r]
            via_y = y + UNIT / 2 + outward * (UNIT / 2 + 1.3)
            rect(top, "Metal5", x - 0.6, via_y - 0.9, x + UNIT + 0.6, via_y + 0.9)
            rect(top, "TopMetal1", x + 2.0, y + UNIT / 2, x + UNIT - 2.0, via_y + outward * 0.82)
            stack(top, x + UNIT / 2, via_y, "Metal5", "TopMetal1")

    # Join the ring rows' bottom plates on Metal5. The top row's line stops short of each
    # loss capacitor, whose bottom plate is on out.
    left, right = column_x[0], column_x[columns - 1] + UNIT
    rect(top, "Metal5", left, row_y[-1] + 2.0, right, row_y[-1] + UNIT - 2.0)
    starts = [left] + [column_x[k] + UNIT + 0.3 for k in loss_sites]
    ends = [column_x[k] - 0.3 for k in loss_sites] + [right]
    for start, end in zip(starts, ends):
        rect(top, "Metal5", start, row_y[2] + 2.0, end, row_y[2] + UNIT - 2.0)

    # dummy columns: plates joined through the column, so that every cluster has grounded sides
    for k in dummy_columns:
        x = column_x[k]
        rect(top, "Metal5", x + 2.0, row_y[-1], x + UNIT - 2.0, row_y[2] + UNIT)
        vline(top, "TopMetal1", x + UNIT / 2, row_y[-1] + UNIT / 2, row_y[2] + UNIT / 2, STRAP)

    # node A of each cluster
    print("node A: straps, exits and loss capacitors")
    small = kit.pcell(layout, "cmim", w=f"{LOSS}u", l=f"{LOSS}u")
    for branch, x0 in cluster_x.items():
        for r in (0, 1):
            hline(top, "TopMetal1", x0 + UNIT / 2, x0 + 4 * PITCH + UNIT / 2, row_y[r] + UNIT / 2, STRAP)
        vline(top, "TopMetal1", x0 + 2 * PITCH + UNIT / 2, row_y[0] + UNIT / 2, row_y[1] + UNIT / 2, STRAP)

        # exits through the top dummy row to the switches
        for offset in (SAMPLE_EXIT, FEEDBACK_EXIT):
            x = x0 + offset * PITCH + UNIT / 2
            vline(top, "TopMetal1", x, row_y[1] + UNIT / 2, switch_y, STRAP)

        # loss capacitor on the sample exit, far plate to the sample switch's sense vertical
        x = x0 + SAMPLE_EXIT * PITCH + UNIT / 2
        y = row_y[2] + UNIT / 2
        kit.place(top, small, x - LOSS / 2, y - LOSS / 2)
        plate_x = x - LOSS / 2 - 0.6 + 0.45
        sense_x = x - switch.a_x + switch.columns["sense"]
        stack(top, plate_x, y, "Metal3", "Metal5")
        hline(top, "Metal3", plate_x, sense_x, y)
        vline(top, "Metal3", sense_x, y, switch_y)

    # bottom plates down to the branch's own switches
    plate_y = {"bs": row_y[-1] + 3.0, "bd": row_y[-1] + 5.0}
    for branch, x0 in cluster_x.items():
        cell, tracks, height = groups[branch]
        group_x = x0 + 2.0
        kit.place(top, cell, group_x, group_y)
        nets = ["bs", "bd"] + [net for net in tracks if net not in ("bs", "bd")]
        drops = {net: group_x + tg_width + 1.0 + TRACK * index for index, net in enumerate(nets)}
        for net, x in drops.items():
            ys = [group_y + value for value in tracks[net]]
            for y in ys:
                hline(top, "Metal2", group_x + tg_width, x, y)
                stack(top, x, y, "Metal2", "Metal3")
            target = plate_y[net] if net in plate_y else bottom_band[net]
            vline(top, "Metal3", x, min(ys + [target]), max(ys + [target]))
            if net in plate_y:
                stack(top, x, target, "Metal2", "Metal3")
            else:
                stack(top, x, target, "Metal3", "Metal4")

        for plate, y in plate_y.items():
            line_xs = [x0 + c * PITCH + (2.2 if plate == "bs" else UNIT - 2.2) for c in range(5)]
            hline(top, "Metal2", min(line_xs + [drops[plate]]), max(line_xs + [drops[plate]]), y)
            for x in line_xs:
                vline(top, "Metal4", x, y, row_y[1] + UNIT / 2, 0.5)
                stack(top, x, y, "Metal2", "Metal4")

        # Cs and Cd alternate along each row and up each column
        for c in range(5):
            x = x0 + c * PITCH
            for r in (0, 1):
                plate = "bs" if (c + r) % 2 == 1 else "bd"
                line_x = x + 2.2 if plate == "bs" else x + UNIT - 2.2
                stack(top, line_x, row_y[r] + UNIT / 2, "Metal4", "Metal5", count=2)
    group_right = max(drops.values()) + 1.0

    # dummies to vss
    ring_x, ring_y = column_x[0] + UNIT / 2, row_y[0] + UNIT / 2
    stack(top, ring_x, ring_y, "Metal4", "Metal5", count=2)
    hline(top, "Metal4", vss_x, ring_x, ring_y, 0.5)
    stack(top, vss_x, ring_y, "Metal3", "Metal4")

    # node-A switches above each cluster, outer nets up to the band
    print("switches, drives and bands")
    drive_span = {}
    band_right = 0.0
    for branch, x0 in cluster_x.items():
        side, path = branch[0], branch[1]
        roles = (
            (SAMPLE_EXIT, {"sense": "outp" if side == "p" else "outn", "drive": f"drive{path}0", "clear": f"s{path}b"}),
            (FEEDBACK_EXIT, {"sense": "vgp" if side == "p" else "vgn", "drive": f"drive{path}1", "clear": f"f{path}b"}),
        )
        for offset, nets in roles:
            x = x0 + offset * PITCH + UNIT / 2 - switch.a_x
            kit.place(top, switch.cell, x, switch_y)
            for local, net in dict(nets, vdd="vdd", vss="vss").items():
                column = x + switch.columns[local]
                vline(top, "Metal3", column, switch_y + switch.height, band[net])
                stack(top, column, band[net], "Metal3", "Metal4")
                band_right = max(band_right, column + 1.0)
                if local == "drive":
                    drive_span.setdefault(net, []).append(column)

    # A-phase drives above the band, each over the two clusters of its path
    drive_y = band_high + 1.0
    # Keep the drives' columns clear of the switch columns, because both end inside the band.
    def switch_x(branch, offset):
        return cluster_x[branch] + offset * PITCH + UNIT / 2 - switch.a_x

    for index, path in enumerate(paths):
        start = switch_x(f"p{path}", FEEDBACK_EXIT) + max(switch.columns.values()) + 1.0 - drive.columns["on"]
        for phase in "01":
            x = start if phase == "0" else start + drive.width + 1.0
            kit.place(top, drive.cell, x, drive_y)
            clear = f"s{path}b" if phase == "0" else f"f{path}b"
            nets = {"on": f"a{path}{phase}", "clear": clear, "drive": f"drive{path}{phase}", "vdd": "vdd", "vss": "vss"}
            for local, net in nets.items():
                column = x + drive.columns[local]
                vline(top, "Metal3", column, drive_y, band[net])
                stack(top, column, band[net], "Metal3", "Metal4")
                if local == "drive":
                    drive_span[net].append(column)
    for net, xs in drive_span.items():
        hline(top, "Metal4", min(xs), max(xs), band[net])

    # Run bands to the channel with a grounded line beside every analog net and drive level,
    # because a clock or the other side's output coupled into vg makes the paths differ.
    for table, end in ((band, band_right), (bottom_band, group_right)):
        for net, y in table.items():
            if net.startswith("drive") and net not in channel:
                continue
            start = vss_x if net.startswith("shield") else channel[net]
            width = 0.6 if net in ("vdd", "vss") else TRACK_WIDTH
            hline(top, "Metal4", start, end, y, width)
            stack(top, start, y, "Metal3", "Metal4")

    # reset gate beside the channel
    print("reset gate and ports")
    cell, tracks, height = gate_group(layout, "tg_reset", [("rst", "outp", "outn", "rst", "rstb", 4, 1)], tg_width)
    kit.place(top, cell, 0.0, group_y)
    for net, values in tracks.items():
        for value in values:
            hline(top, "Metal2", tg_width, channel[net], group_y + value)
            stack(top, channel[net], group_y + value, "Metal2", "Metal3")

    # channel lines and ports, the grounded lines tied to vss above the top band
    height = drive_y + drive.cell.dbbox().height() + 1.0
    shields = [x for net, x in channel.items() if net.startswith("shield")]
    tie_y = band_high + 2.0
    hline(top, "Metal4", vss_x, max(shields), tie_y)
    stack(top, vss_x, tie_y, "Metal3", "Metal4")
    for net, x in channel.items():
        width = 2.0 if net in ("vdd", "vss") else TRACK_WIDTH
        if net.startswith("shield"):
            vline(top, "Metal3", x, 0.0, height - 1.0, width)
            stack(top, x, tie_y, "Metal3", "Metal4")
            continue
        vline(top, "Metal3", x, 0.0, height, width)
        kit.pin(top, layout, "Metal3", net, x - width / 2, height - 1.0, x + width / 2, height)
    return layout, top


layout, top = build()
kit.write(layout, top, output)
kit.snapshot(output, png)
