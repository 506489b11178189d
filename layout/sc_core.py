# SC core layout

import os
import sys


def fail(message):
    # KLayout swallows SystemExit, so leave with an exit code of our own
    sys.stderr.write("sc_core.py: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)


try:
    import pya
except ImportError:
    fail("the klayout module is missing; run this script with klayout -zz -r")

# Check the kit's device library
LIBRARY = "SG13_dev"
if pya.Library.library_by_name(LIBRARY) is None:
    fail("KLayout has no %s library; set KLAYOUT_PATH to the kit's libs.tech/klayout folder"
         % LIBRARY)

OUTPUT = globals().get("output") or os.path.join("build", "gds", "sc_core.gds")

# Shift of the reset's dummy along the row, in um, for the balance records
# (make reset-offset); the product is drawn with 0
try:
    RESET_OFFSET = float(globals().get("reset_offset") or 0.0)
except ValueError:
    fail("reset_offset must be a number of micrometres")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sc_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def dbu(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)),
                                             dbu(max(x1, x2)), dbu(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Pad sizes: 0.4 um squares keep the metal area rule; TopVia1 needs 1.64 um of TopMetal1
PAD = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62, "TopMetal1": 1.64}
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}


def stack(cell, x, y, bottom, upper):
    """Via stack at (x, y) from metal bottom up to metal upper, with a pad on each."""
    first, last = ORDER.index(bottom), ORDER.index(upper)
    for level in range(first, last + 1):
        square(cell, ORDER[level], x, y, PAD[ORDER[level]])
    for level in range(first, last):
        cut = VIA[ORDER[level]]
        square(cell, cut, x, y, CUT[cut])


def pcell(name, params):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        fail("the kit's PCell %s could not be built" % name)
    return cell


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(index[layer])
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon():
            found.append(shape.bbox().transformed(iterator.trans()))
        iterator.next()
    return found


# ---------------------------------------------------------------------------
# Devices

# Every terminal that leaves a device is a Metal3 pad at (x, y) in the device's
# own frame; the routing channel lies towards +y in that frame.
class Device:
    def __init__(self, name, cell, terminals, x1, x2, y1, y2):
        self.name = name
        self.cell = cell
        self.terminals = terminals
        self.x1, self.x2, self.y1, self.y2 = x1, x2, y1, y2


def mos(name, kind, w, l, ng, strips, gates, sides=None, top_gates=(), taps=None, pad=-0.55,
        tap_finger=None):
    """A kit MOS PCell with its fingers wired in its own cell.

    strips holds the net of every source/drain strip from left to right and
    gates the net of every finger. sides gives a strip net's Metal2 bar as
    (side, level); by default the even strips' net lies below and the odd
    strips' above. Gates in top_gates are joined above the device, the rest
    below. taps moves a net's Metal3 tap (key ("gate", net, first finger) for a
    gate) onto a strip ("s3") or a finger ("g2"). tap_finger places the strip
    vias and bars as for a finger of that width.
    """
    device = pcell("nmosHV" if kind == "n" else "pmosHV",
                   {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng})
    cell = layout.create_cell("dev_" + name)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    finger = w / ng

    # Find the strips and fingers that the PCell drew
    strip_x = sorted(b.center().x * layout.dbu for b in shapes_of(device, "Metal1")
                     if b.height() * layout.dbu > finger - 0.01)
    gate_x = sorted(b.center().x * layout.dbu for b in shapes_of(device, "GatPoly")
                    if abs(b.width() * layout.dbu - l) < 0.01)
    if len(strip_x) != ng + 1 or len(gate_x) != ng:
        fail("PCell of %s has %d strips and %d fingers" % (name, len(strip_x), len(gate_x)))

    # Resolve the taps
    taps = {key: strip_x[int(value[1:])] if value[0] == "s" else gate_x[int(value[1:])]
            for key, value in (taps or {}).items()}

    # Place each strip net's bar
    if sides is None:
        sides = {}
        for position, net in enumerate(strips):
            sides.setdefault(net, ("below" if position % 2 == 0 else "above", 0))
    lift = 0.8 if top_gates else 0.0
    frame = tap_finger or finger
    bar_y = {}
    for net, (side, level) in sides.items():
        bar_y[net] = -1.2 - 0.8 * level if side == "below" else frame + 0.8 + lift + 0.8 * level

    # Join the strips on Metal2
    terminals = []
    for position, net in enumerate(strips):
        x = strip_x[position]
        y_via = 0.2 if sides[net][0] == "below" else max(frame - 0.2, 0.2)
        stack(cell, x, y_via, "Metal1", "Metal2")
        box(cell, "Metal2", x - 0.2, y_via, x + 0.2, bar_y[net])
    for net, y in bar_y.items():
        xs = [strip_x[i] for i, n in enumerate(strips) if n == net]
        box(cell, "Metal2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        x = taps.get(net, xs[0])
        stack(cell, x, y, "Metal2", "Metal3")
        terminals.append((net, x, y))

    # Join the gates: below, one poly bar per run of adjacent fingers;
    # above, one bar lifted clear of the other fingers' ends
    groups = []
    for position, net in enumerate(gates):
        if net in top_gates:
            if not any(g[0] == net for g in groups):
                groups.append((net, [i for i, n in enumerate(gates) if n == net], True))
        elif groups and groups[-1][0] == net and not groups[-1][2] and groups[-1][1][-1] == position - 1:
            groups[-1][1].append(position)
        else:
            groups.append((net, [position], False))
    for net, fingers, above in groups:
        x1 = gate_x[fingers[0]] - l / 2
        x2 = gate_x[fingers[-1]] + l / 2
        if above:
            y1, y2 = finger + 0.5, finger + 0.94
            for i in fingers:
                box(cell, "GatPoly", gate_x[i] - l / 2, finger, gate_x[i] + l / 2, y1)
        else:
            y1, y2 = -0.62, -0.18
        yc = (y1 + y2) / 2
        pad_x = taps.get(("gate", net, fingers[0]))
        if pad_x is None:
            pad_x = pad
            x1 = min(x1, pad - 0.4)
            square(cell, "Cont", pad_x, yc, 0.16)
        box(cell, "GatPoly", x1, y1, x2, y2)
        for i in fingers:
            square(cell, "Cont", gate_x[i], yc, 0.16)
        box(cell, "Metal1", min(x1, pad_x - 0.2), yc - 0.2, max(x2, pad_x + 0.2), yc + 0.2)
        stack(cell, pad_x, yc, "Metal1", "Metal3")
        terminals.append((net, pad_x, yc))

    # Cover a PMOS gate bar with the device's p+ implant
    if kind == "p":
        box(cell, "pSD", -1.15, -0.82, strip_x[-1] + 0.33, finger + 1.14)

    bbox = cell.bbox()
    return Device(name, cell, terminals, bbox.left * layout.dbu, bbox.right * layout.dbu,
                  bbox.bottom * layout.dbu, bbox.top * layout.dbu)


def plain(name, kind, w, l, ng, drain, gate, source, pad=-0.55):
    strips = [source if i % 2 == 0 else drain for i in range(ng + 1)]
    return mos(name, kind, w, l, ng, strips, [gate] * ng, pad=pad)


def resistor(name, w, l, top_net, bottom_net):
    """A straight rppd; its top end faces the channel."""
    device = pcell("rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": "0"})
    cell = layout.create_cell("dev_" + name)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    stack(cell, w - 0.15, l + 0.28, "Metal1", "Metal3")
    stack(cell, 0.15, -0.28, "Metal1", "Metal3")
    terminals = [(top_net, w - 0.15, l + 0.28), (bottom_net, 0.15, -0.28)]
    bbox = cell.bbox()
    return Device(name, cell, terminals, bbox.left * layout.dbu, bbox.right * layout.dbu,
                  bbox.bottom * layout.dbu, bbox.top * layout.dbu)


def mim(name, side, top_net, bottom_net):
    """A cmim; both plates are tapped on the channel side."""
    device = pcell("cmim", {"w": "%gu" % side, "l": "%gu" % side})
    cell = layout.create_cell("dev_" + name)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    # Bottom plate through Via4 in its margin
    x_bottom = side * 0.25
    stack(cell, x_bottom, side + 0.3, "Metal3", "Metal5")

    # Top plate through a TopMetal1 tab and TopVia1 clear of the plate
    x_top = side * 0.75
    box(cell, "TopMetal1", x_top - 0.82, side - 1.0, x_top + 0.82, side + 3.42)
    stack(cell, x_top, side + 2.6, "Metal3", "TopMetal1")
    terminals = [(bottom_net, x_bottom, side + 0.3), (top_net, x_top, side + 2.6)]
    bbox = cell.bbox()
    return Device(name, cell, terminals, bbox.left * layout.dbu, bbox.right * layout.dbu,
                  bbox.bottom * layout.dbu, bbox.top * layout.dbu)


# ---------------------------------------------------------------------------
# Capacitor array

UNIT = 12.91
CHANNEL = 11.0
ROW_GAP = 4.0
# inn at the edge of the trunk, beside sum only
ARRAY_NETS = ["inn", "sum", "p1", "p2", "p3", "p4"]
PLATES = {"C1": ("sum", "p1"), "C2": ("sum", "p2"), "C3": ("inn", "p3"),
          "C4": ("inn", "p4"), "Cc": ("inn", "sum")}

# Common centroid: every capacitor's units are centred on the array's middle
PATTERN = [
    ["C1", "C2", "C3", "C4"],
    ["Cc", "Cc", "Cc", "Cc"],
    ["C4", "C3", "C2", "C1"],
]


def capacitor_array():
    cell = layout.create_cell("cap_array")
    unit = pcell("cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT})
    rows, columns = len(PATTERN) + 2, len(PATTERN[0]) + 2
    pitch_x, pitch_y = UNIT + CHANNEL, UNIT + ROW_GAP

    def origin(row, column):
        return column * pitch_x, row * pitch_y

    def vertical_x(channel, net):
        # Channel j lies right of column j - 1
        return (channel - 1) * pitch_x + UNIT + 2.2 + 1.2 * ARRAY_NETS.index(net)

    trunk_y = {net: (rows - 1) * pitch_y + UNIT + 5.0 + 2.0 * k for k, net in enumerate(ARRAY_NETS)}
    used = {net: [] for net in ARRAY_NETS}

    for row in range(rows):
        for column in range(columns):
            x, y = origin(row, column)
            cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(dbu(x), dbu(y))))
            dummy = row in (0, rows - 1) or column in (0, columns - 1)
            if dummy:
                continue
            top_net, bottom_net = PLATES[PATTERN[row - 1][column - 1]]

            # Bottom plate to the channel on its left, on Metal5
            xv = vertical_x(column, bottom_net)
            box(cell, "Metal5", xv - 0.31, y + 1.69, x, y + 2.31)
            square(cell, "Via4", xv, y + 2.0, 0.19)
            used[bottom_net].append((column, y + 2.0))

            # Top plate to the channel on its right, on TopMetal1
            xv = vertical_x(column + 1, top_net)
            box(cell, "TopMetal1", x + UNIT - 1.5, y + UNIT - 2.82, xv + 0.82, y + UNIT - 1.18)
            stack(cell, xv, y + UNIT - 2.0, "Metal4", "TopMetal1")
            used[top_net].append((column + 1, y + UNIT - 2.0))

    # Verticals on Metal4, one a net in every channel that it uses, up to its trunk
    for net, points in used.items():
        for channel in sorted(set(c for c, _ in points)):
            xv = vertical_x(channel, net)
            y_low = min(y for c, y in points if c == channel) - 0.3
            box(cell, "Metal4", xv - 0.15, y_low, xv + 0.15, trunk_y[net])
            stack(cell, xv, trunk_y[net], "Metal4", "Metal5")

    # Shields on the dummy ring: Metal4 between the verticals, Metal5 between the trunks
    shield_top = trunk_y[ARRAY_NETS[-1]] + 1.0
    shield_x = []
    for channel in range(1, columns):
        for k in range(-1, len(ARRAY_NETS)):
            xs = (channel - 1) * pitch_x + UNIT + 2.8 + 1.2 * k
            box(cell, "Metal4", xs - 0.1, UNIT / 2, xs + 0.1, shield_top)
            stack(cell, xs, UNIT / 2, "Metal4", "Metal5")
            shield_x.append(xs)
    for ys in [y - 1.0 for y in trunk_y.values()] + [shield_top]:
        box(cell, "Metal5", min(shield_x) - 0.2, ys - 0.2, max(shield_x) + 0.2, ys + 0.2)
        for xs in shield_x:
            stack(cell, xs, ys, "Metal4", "Metal5")

    # Trunks on Metal5, each dropped to Metal3 left of the array
    terminals = []
    for k, net in enumerate(ARRAY_NETS):
        x_drop = -3.0 - 2.0 * k
        x_end = max(vertical_x(c, net) for c, _ in used[net])
        box(cell, "Metal5", x_drop - 0.2, trunk_y[net] - 0.2, x_end + 0.2, trunk_y[net] + 0.2)
        stack(cell, x_drop, trunk_y[net], "Metal3", "Metal5")
        terminals.append((net, x_drop, trunk_y[net]))

    # Dummy ring: each top plate tied to its bottom plate outside the MIM,
    # the bottom plates strapped together on Metal5 and taken to vss
    ring = [(0, c) for c in range(columns)] + [(r, columns - 1) for r in range(1, rows)] + \
           [(rows - 1, c) for c in range(columns - 2, -1, -1)] + [(r, 0) for r in range(rows - 2, 0, -1)]
    for row, column in ring:
        x, y = origin(row, column)
        xc, yc = x + UNIT / 2, y + UNIT / 2
        if row == 0:
            tab = (xc - 0.9, y - 2.8, xc + 0.9, y), (xc, y - 2.0), (xc - 0.82, y - 2.82, xc + 0.82, y + 1.0)
        elif row == rows - 1:
            tab = (xc - 0.9, y + UNIT, xc + 0.9, y + UNIT + 2.8), (xc, y + UNIT + 2.0), \
                  (xc - 0.82, y + UNIT - 1.0, xc + 0.82, y + UNIT + 2.82)
        elif column == 0:
            tab = (x - 2.8, yc - 0.9, x, yc + 0.9), (x - 2.0, yc), (x - 2.82, yc - 0.82, x + 1.0, yc + 0.82)
        else:
            tab = (x + UNIT, yc - 0.9, x + UNIT + 2.8, yc + 0.9), (x + UNIT + 2.0, yc), \
                  (x + UNIT - 1.0, yc - 0.82, x + UNIT + 2.82, yc + 0.82)
        box(cell, "Metal5", *tab[0])
        box(cell, "TopMetal1", *tab[2])
        square(cell, "TopVia1", tab[1][0], tab[1][1], 0.42)
    for (row, column), (row2, column2) in zip(ring, ring[1:]):
        x, y = origin(row, column)
        x2, y2 = origin(row2, column2)
        if row == row2:
            box(cell, "Metal5", min(x, x2) + UNIT, y + UNIT / 2 - 1.0, max(x, x2), y + UNIT / 2 + 1.0)
        else:
            box(cell, "Metal5", x + UNIT / 2 - 1.0, min(y, y2) + UNIT, x + UNIT / 2 + 1.0, max(y, y2))
    x, y = origin(rows - 1, 0)
    box(cell, "Metal5", x + UNIT / 2 - 3.4, y + UNIT, x + UNIT / 2 - 1.4, y + UNIT + 2.8)
    stack(cell, x + UNIT / 2 - 2.4, y + UNIT + 2.0, "Metal3", "Metal5")
    terminals.append(("vss", x + UNIT / 2 - 2.4, y + UNIT + 2.0))

    bbox = cell.bbox()
    return Device("cap_array", cell, terminals, bbox.left * layout.dbu, bbox.right * layout.dbu,
                  bbox.bottom * layout.dbu, bbox.top * layout.dbu)


# ---------------------------------------------------------------------------
# Devices, in the order they are placed

# NMOS row: amplifier, then each switch beside its dummy
n_row = [
    plain("Mb1", "n", 10, 4, 1, "vbn", "vbn", "vss"),
    plain("Mb2", "n", 40, 4, 4, "vbp", "vbn", "degen"),
    plain("Mvn", "n", 4, 4, 1, "vcas", "vbn", "vss"),
    plain("Mnab", "n", 10, 4, 1, "ctrl_p", "vbn", "vss"),
    plain("M3", "n", 10, 4, 1, "load", "load", "vss"),
    plain("M4", "n", 10, 4, 1, "gate_n", "load", "vss"),
    plain("Mbot", "n", 20, 4, 2, "gate_n", "vbn", "vss"),
    plain("Mcn", "n", 4, 1, 1, "gate_p", "ctrl_n", "gate_n"),
    plain("Mdn2", "n", 4, 1, 1, "ctrl_n", "ctrl_n", "stack_n"),
    plain("Mdn1", "n", 10, 2, 1, "stack_n", "stack_n", "vss"),
    plain("Mno", "n", 80, 2, 4, "ao", "gate_n", "vss"),
]
SWITCHES = [
    ("rst", "vout", "inn", "free_b", "free"),
    ("scm", "vcm", "sum", "scm", "scm_b"),
    ("a1g", "vg", "p1", "a1g", "a1g_b"),
    ("a1o", "vout", "p1", "a1o", "a1o_b"),
    ("a2g", "vg", "p2", "a2g", "a2g_b"),
    ("a2o", "vout", "p2", "a2o", "a2o_b"),
    ("a3g", "vg", "p3", "a3g", "a3g_b"),
    ("a3o", "vout", "p3", "a3o", "a3o_b"),
    ("a4g", "vg", "p4", "a4g", "a4g_b"),
    ("a4o", "vout", "p4", "a4o", "a4o_b"),
]
# Gate taps of the switches stand 1.6 um off the plate tap, which cuts the
# phase line's coupling onto a floating plate to about a third
SWITCH_PAD = -1.5
for name, a, b, gate, gate_b in SWITCHES:
    if a == "vout":
        # vout taps drop to their own track under the row, so no plate or inn
        # tap crosses vout; 0.5 fF there gave a gain error of 1.2% of vg.
        # The dummy's tap is placed like its switch's, so that both lines
        # couple equally onto the plate.
        n_row.append(mos("Msw_" + name, "n", 0.6, 0.6, 1, [b, a], [gate],
                         sides={a: ("below", 0), b: ("above", 0)}, pad=SWITCH_PAD))
        # The reset's dummy also has its vias and bar where the switch has
        # them, so that its inn wiring meets free as the switch's meets free_b
        frame = 0.6 if name == "rst" else None
        n_row.append(mos("Mdm_" + name, "n", 0.3, 0.6, 1, [b, b], [gate_b],
                         sides={b: ("above", 0)}, pad=SWITCH_PAD, tap_finger=frame))
    else:
        n_row.append(plain("Msw_" + name, "n", 0.6, 0.6, 1, a, gate, b, pad=SWITCH_PAD))
        n_row.append(plain("Mdm_" + name, "n", 0.3, 0.6, 1, b, gate_b, b, pad=SWITCH_PAD))

# Input pair: fingers dummy, M1, M2, M2, M1, dummy on one active, sharing the
# tail strips; the dummies are off and their strips sit on load
pair = mos("M1_M2", "p", 60, 1, 6,
           ["load", "load", "tail", "gate_n", "tail", "load", "load"],
           ["vdda", "inn", "inp", "inp", "inn", "vdda"],
           sides={"tail": ("below", 0), "gate_n": ("above", 0), "load": ("above", 1)},
           top_gates=("inn",),
           taps={("gate", "vdda", 0): "g0", ("gate", "inp", 2): "g2", ("gate", "vdda", 5): "g5",
                 ("gate", "inn", 1): "g3", "gate_n": "s3", "tail": "s2", "load": "s0"})

# PMOS row, in the n-well
p_row = [
    plain("Mb3", "p", 5, 2, 1, "vbp", "vbp", "vdda"),
    plain("Mb4", "p", 5, 2, 1, "vbn", "vbp", "vdda"),
    plain("Ms", "p", 1, 2, 1, "vbn", "start", "vdda"),
    plain("Msd", "p", 1, 2, 1, "start", "vbp", "vdda"),
    plain("Mvc", "p", 1, 5, 1, "vcas", "vcas", "vdda"),
    plain("Mpab", "p", 5, 2, 1, "ctrl_n", "vbp", "vdda"),
    plain("Mdp1", "p", 12.5, 1, 1, "stack_p", "stack_p", "vdda"),
    plain("Mdp2", "p", 10, 1, 1, "ctrl_p", "ctrl_p", "stack_p"),
    plain("Mt", "p", 25, 2, 2, "tail", "vbp", "vdda"),
    pair,
    plain("Mtop", "p", 10, 2, 1, "gate_p", "vbp", "vdda"),
    plain("Mcp", "p", 10, 1, 1, "gate_n", "ctrl_p", "gate_p"),
    plain("Mpo", "p", 100, 1, 8, "ao", "gate_p", "vdda"),
]

# Passives beside the n-well
passives = [
    resistor("Rb", 1, 80, "degen", "vss"),
    resistor("Rz", 1, 20, "gate_n", "comp"),
    mim("Cs", 8, "start", "vss"),
    mim("Cm", 26, "comp", "ao"),
    capacitor_array(),
]


# ---------------------------------------------------------------------------
# Placement: NMOS row at the bottom, the routing channel, then the PMOS row
# and the passives turned over so that their taps face the channel

GAP = 2.0
TRACK_PITCH = 0.8

# Tracks from the NMOS side up. The plates and vg lie nearest the switches
# so that a switch's two taps run side by side only briefly; vss "shield"
# tracks part them, and the phase lines keep ao away from sum. vout has its
# track under the NMOS row.
TRACKS = ["vg", "shield", "p1", "shield", "p2", "shield", "p3", "shield",
          "p4", "shield", "vcm", "inn", "vss", "sum", "shield",
          "scm", "scm_b", "free", "free_b", "a1g", "a1g_b", "a1o", "a1o_b", "a2g", "a2g_b",
          "a2o", "a2o_b", "a3g", "a3g_b", "a3o", "a3o_b", "a4g", "a4g_b", "a4o", "a4o_b",
          "vcas", "ao", "vbn", "ctrl_n", "ctrl_p", "gate_n", "gate_p", "load", "stack_n",
          "degen", "inp", "comp", "vbp", "start", "tail", "stack_p", "vdda"]
PHASE_LINES = TRACKS[TRACKS.index("scm"):TRACKS.index("a4o_b") + 1]
PORTS = ["vdda", "vss", "vg", "vcm", "inp", "vcas", "ao", "vout", "inn", "sum"] + PHASE_LINES

n_height = max(d.y2 for d in n_row)
channel_y = n_height + 3.0
track_y = {net: channel_y + TRACK_PITCH * k for k, net in enumerate(TRACKS) if net != "shield"}

# vout track under the switches, clear of their lowest shapes
switch_bottom = min(n_height - d.y2 + d.y1 for d in n_row if d.name[:4] in ("Msw_", "Mdm_"))
track_y["vout"] = switch_bottom - 1.5
shield_y = [channel_y + TRACK_PITCH * k for k, net in enumerate(TRACKS) if net == "shield"]
p_base = channel_y + TRACK_PITCH * len(TRACKS) + 3.5

verticals = []  # (net, x, y_from, y_to)


def route(net, x, y):
    if net not in track_y:
        fail("net %s has no track" % net)
    verticals.append((net, x, y, track_y[net]))


def place(device, x, y, mirror):
    trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, dbu(x), dbu(y))
    top.insert(pya.CellInstArray(device.cell.cell_index(), trans))
    return [(net, x + tx, y - ty if mirror else y + ty) for net, tx, ty in device.terminals]


def clashes(points):
    for net, x, y in points:
        for other, ox, oy1, oy2 in verticals:
            low, high = sorted((oy1, oy2))
            me_low, me_high = sorted((y, track_y[net]))
            if 0.0 < abs(ox - x) < 0.75 or (other != net and ox == x):
                if me_low < high + 0.5 and low < me_high + 0.5:
                    return True
    return False


# The reset and its dummy are drawn alike: each gate line rises between two
# vss shields from its tap up, and each inn tap has a shield on either side,
# so free and free_b meet inn through the same shapes. A tuned bare length of
# shield balanced them before, at 0.7 mV of output for each micrometre.
SHIELD_PITCH = 0.825
RESET_GAP = GAP + 1.0

# NMOS row, hung from the channel so that the switches' taps stay short
x = 0.0
for device in n_row:
    if device.name == "Msw_rst":
        x += RESET_GAP - GAP
    shift = RESET_OFFSET if device.name == "Mdm_rst" else 0.0
    x -= device.x1
    taps = place(device, x + shift, n_height - device.y2, False)
    for net, tx, ty in taps:
        route(net, tx, ty)
    x += device.x2 + (RESET_GAP if device.name == "Msw_rst" else GAP)

    # A vss shield runs between the reset's and the summing switch's gate
    # tap and their inn or sum tap. Their lines move as the island is formed,
    # and 0.18 fF more from free than from free_b onto inn moved the output
    # by about 4.5 mV.
    if device.name[4:] in ("rst", "scm"):
        gate = [t for t in taps if t[0] in PHASE_LINES][0]
        island = [t for t in taps if t[0] in ("inn", "sum")][0]
        bottom = min(gate[2], island[2])
        route("vss", (gate[1] + island[1]) / 2, bottom)
        if device.name[4:] == "rst":
            route("vss", gate[1] - SHIELD_PITCH, bottom)

    # Shield inn and sum from the next switch's gate tap, which moves while
    # the island floats
    if device.name in ("Mdm_rst", "Mdm_scm"):
        x += 2.0
        route("vss", x - 2.0, n_height - 3.0)
n_end = x

# PMOS row and passives, each slid right until its taps clear the NMOS taps
x = 0.0
p_end = None
for device in p_row + passives:
    if device is passives[0]:
        p_end = x
        x += 4.0
    x -= device.x1
    if device.name == "cap_array":
        # keep the array's taps clear of the last switch's gate tap
        x = max(x, n_end + 4.0 - min(tx for _, tx, _ in device.terminals))
    y = p_base + device.y2
    while clashes([(n, x + tx, y - ty) for n, tx, ty in device.terminals]):
        x += 0.2
    for net, tx, ty in place(device, x, y, True):
        route(net, tx, ty)
    x += device.x2 + GAP
width = max(x, n_end)
p_top = p_base + max(d.y2 - d.y1 for d in p_row)

# Substrate ties above and below the NMOS row, and the n-well tie under the PMOS row
tap_low = pcell("ptap1", {"w": "%gu" % (n_end + 4.0), "l": "1u"})
top.insert(pya.CellInstArray(tap_low.cell_index(), pya.Trans(dbu(-6.0), dbu(-3.4))))
stack(top, -5.5, -2.9, "Metal1", "Metal3")
route("vss", -5.5, -2.9)
tap_high = pcell("ptap1", {"w": "%gu" % (n_end + 4.0), "l": "1u"})
top.insert(pya.CellInstArray(tap_high.cell_index(), pya.Trans(dbu(-6.0), dbu(n_height + 0.6))))
stack(top, -4.6, n_height + 1.1, "Metal1", "Metal3")
route("vss", -4.6, n_height + 1.1)
well_tap = pcell("ntap1", {"w": "%gu" % (p_end + 5.0), "l": "1u"})
top.insert(pya.CellInstArray(well_tap.cell_index(), pya.Trans(dbu(-6.0), dbu(p_base - 2.2))))
stack(top, -5.5, p_base - 1.7, "Metal1", "Metal3")
route("vdda", -5.5, p_base - 1.7)

# Wells and thick gate oxide over both rows
box(top, "NWell", -7.0, p_base - 3.2, p_end + 1.0, p_top + 1.5)
box(top, "ThickGateOx", -7.5, p_base - 3.7, p_end + 1.5, p_top + 2.0)
box(top, "ThickGateOx", -7.5, -4.5, n_end + 1.0, n_height + 2.6)

# Verticals on Metal3 and tracks on Metal4
for net, x, y_from, y_to in verticals:
    box(top, "Metal3", x - 0.15, min(y_from, y_to), x + 0.15, max(y_from, y_to))
    stack(top, x, y_to, "Metal3", "Metal4")
label_x = -12.0
for net in track_y:
    xs = [x for n, x, _, _ in verticals if n == net]
    if not xs:
        fail("track %s has no taps" % net)
    left = min(xs) - 0.2
    if net in PORTS and net != "vout":
        left = label_x
    box(top, "Metal4", left, track_y[net] - 0.15, max(xs) + 0.2, track_y[net] + 0.15)

# Shields along the whole channel, joined to the vss track at the left end
right = max(x for _, x, _, _ in verticals) + 1.0
for y in shield_y:
    box(top, "Metal4", -10.0, y - 0.15, right, y + 0.15)
    stack(top, -9.5, y, "Metal3", "Metal4")
stack(top, -9.5, track_y["vss"], "Metal3", "Metal4")
ends = shield_y + [track_y["vss"]]
box(top, "Metal3", -9.65, min(ends), -9.35, max(ends))

# Label every port on its track, in the top cell
pin_layer = layout.layer(50, 2)
text_layer = layout.layer(50, 25)
for net in PORTS:
    y = track_y[net]
    x = label_x
    if net == "vout":
        x = min(x for n, x, _, _ in verticals if n == "vout") - 0.2
    top.shapes(pin_layer).insert(pya.Box(dbu(x), dbu(y - 0.15), dbu(x + 1.0), dbu(y + 0.15)))
    top.shapes(text_layer).insert(pya.Text(net, pya.Trans(dbu(x + 0.5), dbu(y))))

# Write the GDS
folder = os.path.dirname(OUTPUT)
if folder:
    os.makedirs(folder, exist_ok=True)
layout.write(OUTPUT)
bbox = top.bbox()
print("sc_core.py: %s, %.1f x %.1f um, %d taps" % (OUTPUT, bbox.width() * layout.dbu,
                                                   bbox.height() * layout.dbu, len(verticals)))
