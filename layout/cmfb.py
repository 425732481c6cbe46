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

# rows, bottom to top
Y_NMOS = 8.0
Y_PMOS = 14.7
Y_VDD = 23.25
Y_LANDING = 26.2
Y_REFRESH_MIM = 28.1
Y_SENSE_MIM = 34.18
X_EDGE = 18.2

# channel tracks: the source and drain channel between the rows, and the gate channels outside them
SD_TRACK = {
    "cmfb": 0, "vbcm": 1, "rap2": 2, "vss": 2, "rbp2": 3, "run": 4, "hold": 5,
    "spp": 6, "vocm": 7, "rap1": 8, "rbp1": 9, "vdd": 9, "outp": 10, "nrmid": 10,
}
NMOS_GATE_TRACK = {"pd": 0, "rst": 1, "hold": 2, "run": 3, "c2": 4, "c1": 5}
PMOS_GATE_TRACK = {"c1b": 0, "c2b": 1, "run": 2, "hold": 3, "pd": 4, "rst": 5}
N_SIDE = {"spp": "spn", "outp": "outn", "rap1": "ran1", "rap2": "ran2", "rbp1": "rbn1", "rbp2": "rbn2"}
for p_net, n_net in N_SIDE.items():
    SD_TRACK[n_net] = SD_TRACK[p_net]


def sd_y(net):
    return round(Y_NMOS + 0.6 + PITCH * SD_TRACK[net], 3)


def nmos_gate_y(net):
    return round(1.8 + PITCH * NMOS_GATE_TRACK[net], 3)


def pmos_gate_y(net):
    return round(Y_PMOS + 5.2 + PITCH * PMOS_GATE_TRACK[net], 3)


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


cells = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = kit.pcell(layout, name, **params)
    return cells[key]


# columns, outer edge to the centre; each entry is (w, l, gate, left net, right net)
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

# track segments and vertical Metal4 drops, filled while the devices are drawn
sd_points = {}
nmos_gate_points = {}
pmos_gate_points = {}


def add_point(points, net, x):
    points.setdefault(net, []).append(x)


def gate_contact(x, y_edge, direction):
    # Widen the poly end into a contact head away from the channel, then step down to Via1.
    sign = 1 if direction > 0 else -1
    y_far = y_edge + sign * 0.52
    rect("GatPoly", x - 0.15, y_edge + sign * 0.18, x + 0.15, y_far)
    cut("Cont", x, y_edge + sign * 0.37, 0.16)
    rect("Metal1", x - 0.105, y_edge + sign * 0.24, x + 0.105, y_edge + sign * 0.83)
    cut("Via1", x, y_edge + sign * 0.685)
    return y_edge + sign * 0.54


def draw_column(x, nmos, pmos):
    stubs = {}

    # place the NMOS with its active top on the row line
    if nmos:
        w, l, gate, left, right = nmos
        width = 0.98 if l == 0.3 else 0.81
        x0 = snap(x - width / 2)
        kit.place(top, device("nmos", w=f"{w}u", l=f"{l}u", ng="1"), x0, Y_NMOS - w)
        for net, xs in ((left, x0 + 0.15), (right, x0 + width - 0.15)):
            rect("Metal1", xs - 0.105, Y_NMOS - 0.29, xs + 0.105, Y_NMOS)
            cut("Via1", xs, Y_NMOS - 0.145)
            stubs.setdefault(round(xs, 3), {})["n"] = net
        y_stub = gate_contact(x, Y_NMOS - w, -1)
        vertical("Metal2", x, y_stub, nmos_gate_y(gate) - 0.145)
        cut("Via2", x, nmos_gate_y(gate))
        add_point(nmos_gate_points, gate, x)

    # place the PMOS with its active bottom on the row line
    if pmos:
        w, l, gate, left, right = pmos
        width = 0.98 if l == 0.3 else 0.81
        x0 = snap(x - width / 2)
        kit.place(top, device("pmos", w=f"{w}u", l=f"{l}u", ng="1"), x0, Y_PMOS)
        for net, xs in ((left, x0 + 0.15), (right, x0 + width - 0.15)):
            rect("Metal1", xs - 0.105, Y_PMOS, xs + 0.105, Y_PMOS + 0.29)
            cut("Via1", xs, Y_PMOS + 0.145)
            stubs.setdefault(round(xs, 3), {})["p"] = net
        y_stub = gate_contact(x, Y_PMOS + w, 1)
        vertical("Metal2", x, y_stub, pmos_gate_y(gate) + 0.145)
        cut("Via2", x, pmos_gate_y(gate))
        add_point(pmos_gate_points, gate, x)

    # drop each source and drain onto its channel track
    for xs, ends in stubs.items():
        n_net, p_net = ends.get("n"), ends.get("p")
        if n_net and n_net == p_net:
            vertical("Metal2", xs, Y_NMOS - 0.29, Y_PMOS + 0.29)
        else:
            if n_net and p_net and SD_TRACK[n_net] >= SD_TRACK[p_net]:
                raise RuntimeError(f"stubs of {n_net} and {p_net} cross at x = {xs}")
            if n_net:
                vertical("Metal2", xs, Y_NMOS - 0.29, sd_y(n_net) + 0.145)
            if p_net:
                vertical("Metal2", xs, Y_PMOS + 0.29, sd_y(p_net) - 0.145)
        for net in {n_net, p_net} - {None}:
            cut("Via2", xs, sd_y(net))
            add_point(sd_points, net, xs)


for column in COLUMNS:
    draw_column(*column)

# wells and implants over the PMOS row
pmos_x = [x for x, _, p in COLUMNS if p]
rect("NWell", min(pmos_x) - 0.8, Y_PMOS - 0.31, max(pmos_x) + 0.8, Y_VDD + 1.7)
rect("pSD", min(pmos_x) - 0.67, Y_PMOS - 0.3, max(pmos_x) + 0.67, Y_PMOS + 1.6)
for x, _, p in COLUMNS:
    if p and p[0] > 1:
        rect("pSD", x - 0.73, Y_PMOS - 0.3, x + 0.73, Y_PMOS + p[0] + 0.6)

# supply rails with their substrate and well ties
horizontal("Metal1", 0.6, -X_EDGE, X_EDGE, 1.2)
horizontal("Metal1", Y_VDD + 0.7, -X_EDGE, X_EDGE, 1.4)
ptap = device("ptap1", w="0.78u", l="0.78u")
ntap = device("ntap1", w="1u", l="1u")
for index in range(-8, 9):
    kit.place(top, ptap, 2.0 * index - 0.39, 0.21)
for index in range(-4, 5):
    kit.place(top, ntap, 4.0 * index - 0.5, Y_VDD + 0.2)


def stack(x, y, bottom, top_metal):
    # Stack single cuts between two metals, with pads large enough for the minimum area rule.
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    first, last = metals.index(bottom), metals.index(top_metal)
    for level in range(first, last):
        cut(vias[level], x, y)
        if first < level + 1 < last:
            rect(metals[level + 1], x - 0.15, y - 0.3, x + 0.15, y + 0.3)


# vertical Metal4 drops: net, x, and the tracks or points they join
drops = [
    ("pd", -3.2, [("ng", "pd"), ("pg", "pd")]),
    ("run", -2.5, [("ng", "run"), ("sd", "run"), ("pg", "run")]),
    ("rst", -1.8, [("ng", "rst"), ("pg", "rst")]),
    ("vss", -0.9, [("sd", "vss"), ("y", 0.6)]),
    ("cmfb", 0.0, [("sd", "cmfb"), ("y", Y_LANDING + 0.42)]),
    ("vdd", 0.9, [("sd", "vdd"), ("y", Y_VDD + 0.7)]),
    ("hold", 1.8, [("ng", "hold"), ("sd", "hold"), ("pg", "hold")]),
]
for sign, side in ((-1, {}), (1, N_SIDE)):
    drops += [
        (side.get("spp", "spp"), sign * 14.2, [("sd", side.get("spp", "spp")), ("y", 38.26)]),
        (side.get("rap1", "rap1"), sign * 9.92, [("sd", side.get("rap1", "rap1")), ("y", Y_LANDING + 0.42)]),
        (side.get("rap2", "rap2"), sign * 7.92, [("sd", side.get("rap2", "rap2")), ("y", Y_REFRESH_MIM - 0.3)]),
        (side.get("rbp2", "rbp2"), sign * 5.64, [("sd", side.get("rbp2", "rbp2")), ("y", Y_REFRESH_MIM - 0.3)]),
        (side.get("rbp1", "rbp1"), sign * 4.71, [("sd", side.get("rbp1", "rbp1")), ("y", Y_LANDING + 0.42)]),
    ]

track_y = {"sd": sd_y, "ng": nmos_gate_y, "pg": pmos_gate_y}
track_points = {"sd": sd_points, "ng": nmos_gate_points, "pg": pmos_gate_points}
for net, x, joins in drops:
    ys = []
    for kind, what in joins:
        if kind == "y":
            ys.append(what)
            continue
        y = track_y[kind](what)
        cut("Via3", x, y)
        add_point(track_points[kind], what, x)
        ys.append(y)
    vertical("Metal4", x, min(ys) - 0.145, max(ys) + 0.145)

# supply drops land on the rails
stack(-0.9, 0.6, "Metal1", "Metal4")
stack(0.9, Y_VDD + 0.7, "Metal1", "Metal4")

# ports on the track ends at the block edge
EDGE_PORTS = {"sd": ["outp", "vocm", "vbcm"], "ng": ["pd", "rst", "c1", "c2"], "pg": ["c1b", "c2b"]}
for kind, nets in EDGE_PORTS.items():
    for net in nets:
        add_point(track_points[kind], net, -X_EDGE + 0.15)
for net in ("outn", "vocm", "vbcm"):
    add_point(sd_points, net, X_EDGE - 0.15)

# draw every track from its first point to its last, and refuse overlaps on a shared track
for kind, points in track_points.items():
    spans = {}
    for net, xs in points.items():
        x1, x2 = min(xs) - 0.15, max(xs) + 0.15
        if x2 - x1 < 0.8:
            x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
        y = track_y[kind](net)
        for other, (o1, o2, oy) in spans.items():
            if oy == y and x1 < o2 + 0.21 and o1 < x2 + 0.21:
                raise RuntimeError(f"tracks {net} and {other} overlap")
        spans[net] = (x1, x2, y)
        horizontal("Metal3", y, x1, x2)

for kind, nets in EDGE_PORTS.items():
    for net in nets:
        y = track_y[kind](net)
        kit.pin(top, layout, "Metal3", net, -X_EDGE, y - 0.1, -X_EDGE + 0.5, y + 0.1)
kit.pin(top, layout, "Metal3", "outn", X_EDGE - 0.5, sd_y("outn") - 0.1, X_EDGE, sd_y("outn") + 0.1)
kit.pin(top, layout, "Metal1", "vss", -X_EDGE, 0.0, -X_EDGE + 1.0, 1.2)
kit.pin(top, layout, "Metal1", "vdd", -X_EDGE, Y_VDD, -X_EDGE + 1.0, Y_VDD + 1.4)
kit.pin(top, layout, "Metal4", "cmfb", -0.1, sd_y("cmfb") + 0.5, 0.1, sd_y("cmfb") + 1.5)


def landing(x, y, along):
    # Bring a top plate down from TopMetal1 to Metal4 through a small Metal5 island.
    dx, dy = (0.42, 0) if along == "x" else (0, 0.42)
    for sign in (-1, 1):
        cut("TopVia1", x + sign * dx, y + sign * dy, TOP_CUT)
        cut("Via4", x + sign * dx, y + sign * dy)
    rect("Metal5", x - dx - 0.31, y - dy - 0.31, x + dx + 0.31, y + dy + 0.31)
    rect("Metal4", x - dx - 0.145, y - dy - 0.145, x + dx + 0.145, y + dy + 0.145)


# refresh capacitors in one row, bank b next to the axis
refresh = device("cmim", w="4.08u", l="4.08u")
for sign in (-1, 1):
    for mim_x, exit_x, plate_x in ((11.96, 9.92, 7.92), (5.68, 4.71, 5.64)):
        x0 = -mim_x if sign < 0 else mim_x - 4.08
        kit.place(top, refresh, x0, Y_REFRESH_MIM)
        rect("TopMetal1", sign * exit_x - 0.82, Y_LANDING - 1.05, sign * exit_x + 0.82, Y_REFRESH_MIM + 0.5)
        landing(sign * exit_x, Y_LANDING, "y")
        cut("Via4", sign * plate_x, Y_REFRESH_MIM - 0.3)

# sense capacitors mirrored about the axis, on one shared Metal5 plate (cmfb)
sense = device("cmim", w="8.165u", l="8.165u")
for sign in (-1, 1):
    kit.place(top, sense, -8.765 if sign < 0 else 0.6, Y_SENSE_MIM)
    rect("TopMetal1", sign * 15.3, 38.26 - 0.82, sign * 8.0, 38.26 + 0.82)
    landing(sign * 14.2, 38.26, "x")

# cmfb plate comes down the axis between the refresh banks
rect("Metal5", -0.5, Y_LANDING - 0.73, 0.5, Y_SENSE_MIM - 0.5)
for sign in (-1, 1):
    cut("Via4", 0.0, Y_LANDING + sign * 0.42)
rect("Metal4", -0.145, Y_LANDING - 0.565, 0.145, Y_LANDING + 0.565)

# move the origin to the lower left corner
box = top.dbbox()
top.transform(pya.DTrans(-box.left, -box.bottom))

kit.write(layout, top, output)  # noqa: F821
kit.snapshot(output, png)  # noqa: F821
