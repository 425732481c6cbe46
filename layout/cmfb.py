# CMFB layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import pya  # noqa: E402

layout, top = kit.new_layout("cmfb")

WIRE = 0.2
CUT = 0.19
TOP_CUT = 0.42
PITCH = 0.55
X_EDGE = 18.2

# heights, bottom to top
Y_NMOS = 8.0
Y_PMOS = 14.7
Y_VDD = 23.25
Y_LANDING = 26.2
Y_REFRESH_MIM = 28.1
Y_SENSE_MIM = 34.18

REFRESH_SIDE = 4.08
SENSE_SIDE = 8.165
Y_SENSE_EXIT = 38.26

# track order in the channel between the rows and in the two gate channels
CHANNEL_TRACK = {
    "cmfb": 0, "vbcm": 1, "rap2": 2, "vss": 2, "rbp2": 3, "run": 4, "hold": 5,
    "spp": 6, "vocm": 7, "rap1": 8, "rbp1": 9, "vdd": 9, "outp": 10, "nrmid": 10,
}
NMOS_GATE_TRACK = {"pd": 0, "rst": 1, "hold": 2, "run": 3, "c2": 4, "c1": 5}
PMOS_GATE_TRACK = {"c1b": 0, "c2b": 1, "run": 2, "hold": 3, "pd": 4, "rst": 5}
N_SIDE = {"spp": "spn", "outp": "outn", "rap1": "ran1", "rap2": "ran2", "rbp1": "rbn1", "rbp2": "rbn2"}
for p_net, n_net in N_SIDE.items():
    CHANNEL_TRACK[n_net] = CHANNEL_TRACK[p_net]

TRACK_Y = {
    "channel": lambda net: round(Y_NMOS + 0.6 + PITCH * CHANNEL_TRACK[net], 3),
    "nmos_gate": lambda net: round(1.8 + PITCH * NMOS_GATE_TRACK[net], 3),
    "pmos_gate": lambda net: round(Y_PMOS + 5.2 + PITCH * PMOS_GATE_TRACK[net], 3),
}
track_points = {kind: {} for kind in TRACK_Y}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(name, x1, y1, x2, y2):
    kit.box(top, layout, name, snap(x1), snap(y1), snap(x2), snap(y2))


def cut(name, x, y, size=CUT):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vertical(metal, x, y1, y2, width=WIRE):
    rect(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(metal, y, x1, x2, width=WIRE):
    rect(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def add_point(kind, net, x):
    track_points[kind].setdefault(net, []).append(x)


cells = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = kit.pcell(layout, name, **params)
    return cells[key]


# columns from the outer edge to the axis, each device as (w, l, gate, left net, right net)
P_SIDE = [
    (-16.8, (2, 0.3, "run", "outp", "spp"), (4, 0.3, "hold", "outp", "spp")),
    (-15.4, (0.5, 0.3, "hold", "vocm", "spp"), (1, 0.3, "run", "vocm", "spp")),
    (-14.0, (0.5, 0.3, "c1", "spp", "rap1"), (1, 0.3, "c1b", "spp", "rap1")),
    (-12.6, (0.5, 0.3, "c2", "rap1", "vocm"), (1, 0.3, "c2b", "rap1", "vocm")),
    (-11.2, (0.5, 0.3, "c2", "spp", "rbp1"), (1, 0.3, "c2b", "spp", "rbp1")),
    (-9.8, (0.5, 0.3, "c1", "rbp1", "vocm"), (1, 0.3, "c1b", "rbp1", "vocm")),
    (-8.4, (0.5, 0.3, "c1", "rap2", "cmfb"), None),
    (-7.0, (0.5, 0.3, "c2", "rap2", "vbcm"), None),
    (-5.6, (0.5, 0.3, "c2", "rbp2", "cmfb"), None),
    (-4.2, (0.5, 0.3, "c1", "rbp2", "vbcm"), None),
]
CENTRE = [
    (-2.8, (0.5, 0.13, "pd", "run", "vss"), (2, 0.13, "pd", "nrmid", "vdd")),
    (-1.4, (0.5, 0.13, "rst", "run", "vss"), (2, 0.13, "rst", "run", "nrmid")),
    (0.0, (0.5, 0.3, "hold", "cmfb", "vbcm"), None),
    (1.4, (0.5, 0.13, "run", "hold", "vss"), (1, 0.13, "run", "hold", "vdd")),
]


def mirrored(entry):
    if entry is None:
        return None
    w, l, gate, left, right = entry
    return (w, l, gate, N_SIDE.get(right, right), N_SIDE.get(left, left))


COLUMNS = P_SIDE + CENTRE + [(-x, mirrored(n), mirrored(p)) for x, n, p in reversed(P_SIDE)]


def gate_contact(x, y_edge, sign):
    # Widen the poly end into a contact head outside the active, then step over to Via1.
    rect("GatPoly", x - 0.15, y_edge + sign * 0.18, x + 0.15, y_edge + sign * 0.52)
    cut("Cont", x, y_edge + sign * 0.37, 0.16)
    rect("Metal1", x - 0.105, y_edge + sign * 0.24, x + 0.105, y_edge + sign * 0.83)
    cut("Via1", x, y_edge + sign * 0.685)
    return y_edge + sign * 0.54


def place_transistor(x, spec, kind, stubs):
    # The NMOS hangs below its row line and the PMOS stands above it, both with the gate away from the channel.
    w, l, gate, left, right = spec
    sign, y_row = (-1, Y_NMOS) if kind == "nmos" else (1, Y_PMOS)
    width = 0.98 if l == 0.3 else 0.81
    x0 = snap(x - width / 2)
    kit.place(top, device(kind, w=f"{w}u", l=f"{l}u", ng="1"), x0, y_row if sign > 0 else y_row - w)

    for net, xs in ((left, x0 + 0.15), (right, x0 + width - 0.15)):
        rect("Metal1", xs - 0.105, y_row, xs + 0.105, y_row + sign * 0.29)
        cut("Via1", xs, y_row + sign * 0.145)
        stubs.setdefault(round(xs, 3), {})[kind] = net

    gate_kind = kind + "_gate"
    y_gate = TRACK_Y[gate_kind](gate)
    vertical("Metal2", x, gate_contact(x, y_row + sign * w, sign), y_gate + sign * 0.145)
    cut("Via2", x, y_gate)
    add_point(gate_kind, gate, x)


def draw_column(x, nmos, pmos):
    stubs = {}
    if nmos:
        place_transistor(x, nmos, "nmos", stubs)
    if pmos:
        place_transistor(x, pmos, "pmos", stubs)

    # drop each source and drain onto its channel track
    channel_y = TRACK_Y["channel"]
    for xs, ends in stubs.items():
        n_net, p_net = ends.get("nmos"), ends.get("pmos")
        if n_net and n_net == p_net:
            vertical("Metal2", xs, Y_NMOS - 0.29, Y_PMOS + 0.29)
        else:
            if n_net and p_net and CHANNEL_TRACK[n_net] >= CHANNEL_TRACK[p_net]:
                raise RuntimeError(f"stubs of {n_net} and {p_net} cross at x = {xs}")
            if n_net:
                vertical("Metal2", xs, Y_NMOS - 0.29, channel_y(n_net) + 0.145)
            if p_net:
                vertical("Metal2", xs, Y_PMOS + 0.29, channel_y(p_net) - 0.145)
        for net in {n_net, p_net} - {None}:
            cut("Via2", xs, channel_y(net))
            add_point("channel", net, xs)


for column in COLUMNS:
    draw_column(*column)
count = sum((n is not None) + (p is not None) for _, n, p in COLUMNS)
print(f"placed {count} transistors in {len(COLUMNS)} columns")

# cover the PMOS row with one NWell and one pSD
pmos_x = [x for x, _, p in COLUMNS if p]
rect("NWell", min(pmos_x) - 0.8, Y_PMOS - 0.31, max(pmos_x) + 0.8, Y_VDD + 1.7)
rect("pSD", min(pmos_x) - 0.67, Y_PMOS - 0.3, max(pmos_x) + 0.67, Y_PMOS + 1.6)
for x, _, p in COLUMNS:
    if p and p[0] > 1:
        rect("pSD", x - 0.73, Y_PMOS - 0.3, x + 0.73, Y_PMOS + p[0] + 0.6)

# draw the rails with their substrate and well ties
horizontal("Metal1", 0.6, -X_EDGE, X_EDGE, 1.2)
horizontal("Metal1", Y_VDD + 0.7, -X_EDGE, X_EDGE, 1.4)
ptap = device("ptap1", w="0.78u", l="0.78u")
ntap = device("ntap1", w="1u", l="1u")
for index in range(-8, 9):
    kit.place(top, ptap, 2.0 * index - 0.39, 0.21)
for index in range(-4, 5):
    kit.place(top, ntap, 4.0 * index - 0.5, Y_VDD + 0.2)


def stack(x, y, bottom, top_metal):
    # Keep each intermediate pad at 0.3 x 0.6 um, so that it meets the minimum area.
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    first, last = metals.index(bottom), metals.index(top_metal)
    for level in range(first, last):
        cut(vias[level], x, y)
        if first < level + 1 < last:
            rect(metals[level + 1], x - 0.15, y - 0.3, x + 0.15, y + 0.3)


# list the Metal4 drops with the tracks and heights they join
drops = [
    ("pd", -3.2, [("nmos_gate", "pd"), ("pmos_gate", "pd")]),
    ("run", -2.5, [("nmos_gate", "run"), ("channel", "run"), ("pmos_gate", "run")]),
    ("vss", -0.9, [("channel", "vss"), 0.6]),
    ("cmfb", 0.0, [("channel", "cmfb"), Y_LANDING + 0.42]),
    ("vdd", 0.9, [("channel", "vdd"), Y_VDD + 0.7]),
    ("hold", 2.5, [("nmos_gate", "hold"), ("channel", "hold"), ("pmos_gate", "hold")]),
    ("rst", 3.2, [("nmos_gate", "rst"), ("pmos_gate", "rst")]),
]
for sign, names in ((-1, {}), (1, N_SIDE)):
    for net, x, y in (
        ("spp", 14.2, Y_SENSE_EXIT),
        ("rap1", 9.92, Y_LANDING + 0.42),
        ("rap2", 7.92, Y_REFRESH_MIM - 0.3),
        ("rbp2", 5.64, Y_REFRESH_MIM - 0.3),
        ("rbp1", 4.71, Y_LANDING + 0.42),
    ):
        net = names.get(net, net)
        drops.append((net, sign * x, [("channel", net), y]))

for net, x, joins in drops:
    ys = []
    for join in joins:
        if isinstance(join, tuple):
            kind, name = join
            y = TRACK_Y[kind](name)
            cut("Via3", x, y)
            add_point(kind, name, x)
            join = y
        ys.append(join)
    vertical("Metal4", x, min(ys) - 0.145, max(ys) + 0.145)

# land the supply drops on the rails
stack(-0.9, 0.6, "Metal1", "Metal4")
stack(0.9, Y_VDD + 0.7, "Metal1", "Metal4")

# run the shared port tracks to both edges, so that both halves see the same crossings
EDGE_PORTS = {"channel": ["outp", "vocm", "vbcm"], "nmos_gate": ["pd", "rst", "c1", "c2"], "pmos_gate": ["c1b", "c2b"]}
for kind, nets in EDGE_PORTS.items():
    for net in nets:
        add_point(kind, net, -X_EDGE + 0.15)
        if net != "outp":
            add_point(kind, net, X_EDGE - 0.15)
add_point("channel", "outn", X_EDGE - 0.15)

# draw each track from its first point to its last, and refuse overlaps on a shared track
for kind, points in track_points.items():
    spans = {}
    for net, xs in points.items():
        x1, x2 = min(xs) - 0.15, max(xs) + 0.15
        if x2 - x1 < 0.8:
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        y = TRACK_Y[kind](net)
        for other, (o1, o2, oy) in spans.items():
            if oy == y and x1 < o2 + 0.21 and o1 < x2 + 0.21:
                raise RuntimeError(f"tracks {net} and {other} overlap")
        spans[net] = (x1, x2, y)
        horizontal("Metal3", y, x1, x2)

# label the ports
for kind, nets in EDGE_PORTS.items():
    for net in nets:
        y = TRACK_Y[kind](net)
        kit.pin(top, layout, "Metal3", net, -X_EDGE, y - 0.1, -X_EDGE + 0.5, y + 0.1)
y = TRACK_Y["channel"]("outn")
kit.pin(top, layout, "Metal3", "outn", X_EDGE - 0.5, y - 0.1, X_EDGE, y + 0.1)
y = TRACK_Y["channel"]("cmfb")
kit.pin(top, layout, "Metal4", "cmfb", -0.1, y + 0.5, 0.1, y + 1.5)
kit.pin(top, layout, "Metal1", "vss", -X_EDGE, 0.0, -X_EDGE + 1.0, 1.2)
kit.pin(top, layout, "Metal1", "vdd", -X_EDGE, Y_VDD, -X_EDGE + 1.0, Y_VDD + 1.4)


def landing(x, y, along):
    # Bring a top plate down from TopMetal1 to Metal4 through a small Metal5 island.
    dx, dy = (0.42, 0) if along == "x" else (0, 0.42)
    for sign in (-1, 1):
        cut("TopVia1", x + sign * dx, y + sign * dy, TOP_CUT)
        cut("Via4", x + sign * dx, y + sign * dy)
    rect("Metal5", x - dx - 0.31, y - dy - 0.31, x + dx + 0.31, y + dy + 0.31)
    rect("Metal4", x - dx - 0.145, y - dy - 0.145, x + dx + 0.145, y + dy + 0.145)


# place the refresh capacitors in one row, bank b next to the axis
refresh = device("cmim", w=f"{REFRESH_SIDE}u", l=f"{REFRESH_SIDE}u")
for sign in (-1, 1):
    for inner_x, exit_x, plate_x in ((7.88, 9.92, 7.92), (1.6, 4.71, 5.64)):
        kit.place(top, refresh, inner_x if sign > 0 else -inner_x - REFRESH_SIDE, Y_REFRESH_MIM)
        rect("TopMetal1", sign * exit_x - 0.82, Y_LANDING - 1.05, sign * exit_x + 0.82, Y_REFRESH_MIM + 0.5)
        landing(sign * exit_x, Y_LANDING, "y")
        cut("Via4", sign * plate_x, Y_REFRESH_MIM - 0.3)

# place the sense capacitors about the axis, on one Metal5 plate (cmfb)
sense = device("cmim", w=f"{SENSE_SIDE}u", l=f"{SENSE_SIDE}u")
for sign in (-1, 1):
    kit.place(top, sense, 0.6 if sign > 0 else -0.6 - SENSE_SIDE, Y_SENSE_MIM)
    rect("TopMetal1", sign * 15.3, Y_SENSE_EXIT - 0.82, sign * 8.0, Y_SENSE_EXIT + 0.82)
    landing(sign * 14.2, Y_SENSE_EXIT, "x")
print("placed 2 sense and 4 refresh capacitors")

# bring the cmfb plate down the axis between the refresh banks
rect("Metal5", -0.5, Y_LANDING - 0.73, 0.5, Y_SENSE_MIM - 0.5)
for sign in (-1, 1):
    cut("Via4", 0.0, Y_LANDING + sign * 0.42)
rect("Metal4", -0.145, Y_LANDING - 0.565, 0.145, Y_LANDING + 0.565)

# move the origin to the lower left corner
bounds = top.dbbox()
top.transform(pya.DTrans(-bounds.left, -bounds.bottom))

kit.write(layout, top, output)  # noqa: F821
kit.snapshot(output, png)  # noqa: F821
