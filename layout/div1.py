#!/usr/bin/env python3
# =============================================================================
# div1.py  DIV1 layout, CML master-slave divider by two
# =============================================================================

import math
import os
import sys

import gdstk

KIT    = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/div1.gds"

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
RES       = (24, 0)
SALBLOCK  = (28, 0)
SUBSTRATE = (40, 0)
EXTBLOCK  = (111, 0)
POLYRES   = (128, 0)
METAL     = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA       = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL     = 25

WIDTH = 0.3     # wires and via pads
STEP  = 1.85    # emitter pitch of a multi-emitter npn13G2
RING  = 5.8     # npn13G2 pitch when neighbours share their substrate ring

kit = {cell.name: cell for cell in gdstk.read_gds(KIT).cells}
top = gdstk.Cell("div1")


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
def box(layer, x0, y0, x1, y1, cell=top):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def wire(level, x0, y0, x1, y1, width=WIDTH):
    half = width / 2
    box(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(x, y, lower, upper, reach=0.0):
    """A via stack. Its inner pads stretch by reach (up if positive) to meet the minimum metal area."""
    for level in range(lower, upper + 1):
        stretch = reach if lower < level < upper else 0.0
        low, high = y - WIDTH / 2 + min(stretch, 0), y + WIDTH / 2 + max(stretch, 0)
        box(METAL[level], x - WIDTH / 2, low, x + WIDTH / 2, high)
    for level in range(lower, upper):
        box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def drop(x, y0, y1, level=2):
    """A vertical wire with a via up to the next metal at its far end."""
    wire(level, x, y0, x, y1)
    via(x, y1, level, level + 1)


def jumper(head, other):
    wire(1, *head, *other, width=0.26)


def label(text, level, x, y):
    top.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=LABEL))


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
npn_cells = {1: kit["npn13G2"]}


def npn_cell(emitters):
    """The kit's npn13G2 with its base cell stepped as IHP's PCell steps it for Nx > 1."""
    if emitters in npn_cells:
        return npn_cells[emitters]
    stretch = STEP * (emitters - 1)
    cell = gdstk.Cell(f"npn13G2_nx{emitters}")
    base = kit["npn13G2"].references[0].cell
    for n in range(emitters):
        cell.add(gdstk.Reference(base, (n * STEP, 0), x_reflection=True))
    for shape in kit["npn13G2"].polygons:
        points = [(x + stretch if x > 0 else x, y) for x, y in shape.points]
        cell.add(gdstk.Polygon(points, layer=shape.layer, datatype=shape.datatype))
    box(METAL[1], -0.925, 1.02, stretch + 0.925, 1.46, cell)

    # The kit's deck knows the device by these texts and then spares its contacts.
    for text in kit["npn13G2"].labels:
        copy = text.copy()
        if copy.text.startswith("Ae="):
            copy.text = f"Ae={emitters}*1*0.07*0.90"
        cell.add(copy)
    npn_cells[emitters] = cell
    return cell


def npn(x, y, emitters=1, flip=False):
    """An npn13G2 centred on (x, y), its emitters' middle. Returns its pins' centre lines.
    A flipped one, collector down, sits 0.45 um higher so that its ring still
    meets its neighbours'."""
    stretch = STEP * (emitters - 1)
    if flip:
        top.add(gdstk.Reference(npn_cell(emitters), (x - stretch / 2, y + 0.45), x_reflection=True))
        return {"c": y - 0.69, "b": y + 1.605, "e": y + 0.45}
    top.add(gdstk.Reference(npn_cell(emitters), (x - stretch / 2, y)))
    return {"c": y + (1.14 if emitters == 1 else 1.24), "b": y - 1.15, "e": y,
            "emitters": [x - stretch / 2 + n * STEP for n in range(emitters)]}


def beside(ring, emitters):
    """The centre of a device whose ring starts at the ring line given, on its far side."""
    return math.copysign(abs(ring) + (RING + STEP * (emitters - 1)) / 2, ring)


resistor_cells = {}


def resistor_cell(kind, width, length):
    """An rsil or rppd as the kit's PCell draws it, body from (0, 0) to (width, length)."""
    name = f"{kind}_w{width:g}_l{length:.3f}".replace(".", "p")
    if name in resistor_cells:
        return resistor_cells[name]
    cell = gdstk.Cell(name)
    head = 0.35 if kind == "rsil" else 0.43
    box(GATPOLY, 0, -head, width, 0, cell)
    box(GATPOLY, 0, length, width, length + head, cell)
    box(POLYRES, 0, 0, width, length, cell)
    if kind == "rsil":
        box(RES, 0, 0, width, length, cell)
        box(EXTBLOCK, -0.18, -0.53, width + 0.18, length + 0.53, cell)
        contact, metal = (0.12, 0.28), (0.07, 0.33)
    else:
        box(PSD, -0.18, -0.61, width + 0.18, length + 0.61, cell)
        box(EXTBLOCK, -0.18, -0.61, width + 0.18, length + 0.61, cell)
        box(EXTBLOCK, -0.2, 0, width + 0.2, length, cell)
        box(SALBLOCK, -0.2, 0, width + 0.2, length, cell)
        contact, metal = (0.2, 0.36), (0.13, 0.43)
    for sign, end in ((-1, 0), (1, length)):
        box(CONT, 0.07, end + sign * contact[0], width - 0.07, end + sign * contact[1], cell)
        box(METAL[1], 0.02, end + sign * metal[0], width - 0.02, end + sign * metal[1], cell)
    resistor_cells[name] = cell
    return cell


def resistor(kind, width, length, x, y, along="up"):
    """A resistor from its first head at (x, y) onwards. Returns both heads."""
    cell = resistor_cell(kind, width, length)
    reach = 0.2 if kind == "rsil" else 0.28
    sign = 1 if along in ("up", "right") else -1
    if along in ("up", "down"):
        start = y + sign * reach
        top.add(gdstk.Reference(cell, (x - width / 2, min(start, start + sign * length))))
        return (x, y), (x, y + sign * (length + 2 * reach))
    top.add(gdstk.Reference(cell, (x + sign * reach, y + sign * width / 2), rotation=-sign * math.pi / 2))
    return (x, y), (x + sign * (length + 2 * reach), y)


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Rows from VSS up. The master lies at negative x and the slave is its
# mirror image; the clock comes in between them.
Y_VSS    = 0.5
Y_DEGEN  = 1.52
Y_BS     = 4.0
Y_TAIL   = 7.8
Y_RTAIL  = 14.6
Y_DROP   = {"fcol": 18.1, "clk": 19.5}
Y_BLEED  = 20.9
Y_CLOCK  = {"clkn": 22.3, "clkp": 24.3}
Y_CROW   = 28.5
Y_NODE   = (33.0, 34.2)     # sense, hold
Y_EXIT   = 31.2             # sense node's way out to its bleeder
Y_PAIR   = 40.0
Y_LOAD   = {"P": 45.4, "N": 35.15}
Y_VCC    = 49.2
Y_RUN    = {"top": Y_PAIR + 1.605, "bot": Y_PAIR - 1.15, "P": Y_PAIR - 2.0, "N": Y_PAIR - 3.0}
Y_COLUMN = (22.5, 47.7)

X_PAIR   = [RING / 2 + RING * n for n in range(4)]
X_CLOCK  = (beside(RING, 2), beside(2 * RING + STEP, 2))     # sense, hold
X_FOLLOW = RING / 2
X_FTAIL  = beside(0, 2)
X_TAIL   = beside(RING + STEP, 8)
X_DROP   = {"P": 0.6, "N": 1.3}
X_BRIDGE = {"P": 1.2, "N": 2.2}
X_RTAIL  = 7.9
STUB     = 1.6              # pin stubs beside a pair transistor
H_CLOCK  = 34.74            # first segment of a clock bleeder
X_COLUMN = X_FOLLOW - 0.6 + H_CLOCK + 0.56
PITCH    = 1.4
HALF     = X_COLUMN + 14 * PITCH + 0.9

# Pair transistors from the middle out: where collector and base go. The
# slave's sense pair sits swapped against the master's, so that each
# crossover is the mirror image of its partner.
LATCHES = {
    -1: {"top": "IP", "bot": "IN", "nodes": ("msense", "mhold", "mtail"), "clock": ("clkp", "clkn"),
         "pair": [("top", "QP"), ("bot", "QN"), ("top", "bot"), ("bot", "top")]},
    1: {"top": "QP", "bot": "QN", "nodes": ("ssense", "shold", "stail"), "clock": ("clkn", "clkp"),
        "pair": [("bot", "IP"), ("top", "IN"), ("top", "bot"), ("bot", "top")]},
}
PHASE = {"IP": "P", "QP": "P", "IN": "N", "QN": "N"}

# P trunks run on Metal3 over the collectors, N trunks on Metal4 over the
# bases, crossovers on Metal3 below the pair row.
METAL_RUN = {"top": 3, "bot": 4}
runs = {}                   # (net, y, metal): x of each tap on a horizontal run


def tap(net, y, x, level=3):
    runs.setdefault((net, y, level), []).append(x)


# -----------------------------------------------------------------------------
# Latches
# -----------------------------------------------------------------------------
def latch(side, plan):
    trunk = {"top": plan["top"], "bot": plan["bot"]}

    # sense pair, then hold pair; the outer hold transistor is flipped,
    # which puts both of its pins on their trunks
    for n, (collector, base) in enumerate(plan["pair"]):
        x, flip = side * X_PAIR[n], n == 3
        pins = npn(x, Y_PAIR, flip=flip)
        if collector == "top":
            via(x, pins["c"], 1, 2)
            drop(x, pins["c"], Y_RUN["top"])
            tap(trunk["top"], Y_RUN["top"], x)
        else:
            xs = x - side * (0.6 if flip else STUB)
            box(METAL[1], x, pins["c"] - 0.12, xs, pins["c"] + 0.12)
            wire(1, xs, pins["c"], xs, Y_RUN["bot"])
            via(xs, Y_RUN["bot"], 1, 4, reach=0.35)
            tap(trunk["bot"], Y_RUN["bot"], xs, 4)
        if base == "bot":
            xs = x - side * 0.7
            via(xs, pins["b"], 1, 4, reach=-0.35)
            tap(trunk["bot"], Y_RUN["bot"], xs, 4)
        elif base == "top":
            via(x, pins["b"], 1, 3, reach=0.35)
            tap(trunk["top"], Y_RUN["top"], x)
        else:
            xs = x + side * STUB
            box(METAL[1], x, pins["b"] - 0.11, xs, pins["b"] + 0.13)
            via(xs, pins["b"], 1, 2)
            drop(xs, pins["b"], Y_RUN[PHASE[base]])
            tap(base, Y_RUN[PHASE[base]], xs)
        drop(x, pins["e"], Y_NODE[n // 2])
        tap(plan["nodes"][n // 2], Y_NODE[n // 2], x)

    outputs(side, trunk)

    # clock pair, emitters bridged
    for group, x_abs in enumerate(X_CLOCK):
        x, net = side * x_abs, plan["clock"][group]
        pins = npn(x, Y_CROW, emitters=2)
        via(x, pins["c"], 1, 2)
        drop(x, pins["c"], Y_NODE[group])
        tap(plan["nodes"][group], Y_NODE[group], x)
        xb = x + side * (0.6 if group == 0 else -0.6)
        via(xb, pins["b"], 1, 2)
        drop(xb, pins["b"], Y_CLOCK[net])
        tap(net, Y_CLOCK[net], xb)
    wire(2, side * X_CLOCK[0], Y_CROW, side * X_CLOCK[1], Y_CROW, width=0.6)

    # tail resistor, tail
    mtail, mtcol = resistor("rsil", 4, 14, side * X_RTAIL, Y_RTAIL, "left" if side < 0 else "right")
    for head, y in ((mtail, Y_CROW), (mtcol, Y_TAIL + 1.24)):
        via(*head, 1, 2)
        wire(2, *head, head[0], y)
    via(mtcol[0], Y_TAIL + 1.24, 1, 2)
    tail(side * X_TAIL, 8)


def outputs(side, trunk):
    """Loads at the middle ends of the trunks, and drops from there to the
    crossovers. The master's drops cross the slave's on Metal4."""
    for phase, level in (("P", "top"), ("N", "bot")):
        x, y_run, y_cross = side * X_DROP[phase], Y_RUN[level], Y_RUN[phase]
        inner, outer = resistor("rsil", 2, 31.5, x, Y_LOAD[phase], "left" if side < 0 else "right")
        via(*outer, 1, 2)
        wire(2, *outer, outer[0], Y_VCC)
        tap(trunk[level], y_run, x, METAL_RUN[level])
        if phase == "P":
            via(*inner, 1, 2)
            drop(x, Y_LOAD["P"], y_run)
        end = y_cross if phase == "P" else Y_LOAD["N"]
        if side < 0:
            if phase == "P":
                via(x, y_run, 3, 4)
            wire(4, x, y_run, x, end)
            wire(4, x, y_cross, X_BRIDGE[phase], y_cross)
            via(X_BRIDGE[phase], y_cross, 3, 4)
            tap(trunk[level], y_cross, X_BRIDGE[phase])
        else:
            via(x, y_run, 2, METAL_RUN[level])
            wire(2, x, y_run, x, end)
            via(x, y_cross, 2, 3)
            tap(trunk[level], y_cross, x)
    via(side * X_DROP["N"], Y_LOAD["N"], 1, 4 if side < 0 else 2, reach=-0.35)


def tail(x, emitters):
    """Base to BS; each emitter over its own rppd unit, whose foot is on VSS."""
    pins = npn(x, Y_TAIL, emitters)
    via(x, pins["b"], 1, 2)
    drop(x, pins["b"], Y_BS)
    for xe in pins["emitters"]:
        foot, head = resistor("rppd", 1, 1, xe, Y_DEGEN)
        via(*head, 1, 2)
        wire(2, *head, xe, Y_TAIL)
        box(METAL[1], xe - 0.48, Y_VSS, xe + 0.48, foot[1])


for side, plan in LATCHES.items():
    latch(side, plan)


# -----------------------------------------------------------------------------
# Clock followers and their tails
# -----------------------------------------------------------------------------
for side, port, net in ((-1, "CKP", "clkp"), (1, "CKN", "clkn")):
    x = side * X_FOLLOW
    pins = npn(x, Y_CROW)
    via(x, pins["c"], 1, 2)
    xb, xe = x + side * 0.6, x - side * 0.6
    via(xb, pins["b"], 1, 4, reach=-0.35)
    wire(4, xb, pins["b"], xb, -0.5)
    label(port, 4, xb, -0.5)

    # emitter down past the clock line to the drop, 2 x 33.5 um in series
    wire(2, xe, Y_CROW, xe, Y_DROP["clk"])
    via(xe, Y_CLOCK[net], 2, 3)
    tap(net, Y_CLOCK[net], xe)
    ends = {part: resistor("rsil", 0.5, 33.5, xe, y, "left" if side < 0 else "right") for part, y in Y_DROP.items()}
    for head, _ in ends.values():
        via(*head, 1, 2)
    jumper(ends["fcol"][1], ends["clk"][1])
    wire(2, *ends["fcol"][0], xe, Y_TAIL + 1.24)
    via(xe, Y_TAIL + 1.24, 1, 2)
    tail(side * X_FTAIL, 2)

    # collectors fed round the block's side on Metal5, clear of the crossovers
    via(x, Y_CROW + 1.18, 2, 5, reach=0.35)
    wire(5, x, Y_CROW + 1.18, side * (HALF - 0.4), Y_CROW + 1.18)
    wire(5, side * (HALF - 0.4), Y_CROW + 1.18, side * (HALF - 0.4), Y_VCC)
    via(side * (HALF - 0.4), Y_VCC, 2, 5, reach=-0.35)
wire(2, -X_FOLLOW, Y_CROW + 1.18, X_FOLLOW, Y_CROW + 1.18)


# -----------------------------------------------------------------------------
# Bleeders to VCC
# -----------------------------------------------------------------------------
# A clock bleeder's first segment runs from the follower along the clock
# line, so that little wire loads the follower; the rest stand in a column
# at the block's side, next to the emitter-node bleeders.
for side, plan in LATCHES.items():
    xe, x0 = side * (X_FOLLOW - 0.6), side * X_COLUMN
    first = resistor("rppd", 0.5, H_CLOCK, xe, Y_BLEED, "left" if side < 0 else "right")
    via(*first[0], 1, 2)
    rise = Y_COLUMN[1] - Y_COLUMN[0]
    rest = (144 - H_CLOCK - rise) / 2
    column = [resistor("rppd", 0.5, rise, x0, Y_COLUMN[0] - 0.28),
              resistor("rppd", 0.5, rest, x0 + side * PITCH, Y_COLUMN[1] + 0.28, "down"),
              resistor("rppd", 0.5, rest, x0 + 2 * side * PITCH, Y_COLUMN[1] - rest - 0.28)]
    jumper(first[1], column[0][0])
    jumper(column[0][1], column[1][0])
    jumper(column[1][1], column[2][0])
    via(*column[2][1], 1, 2)
    wire(2, *column[2][1], column[2][1][0], Y_VCC)

    # An emitter-node bleeder's fourth segment is the short one, and ends
    # level with its node. Three segments of 47.7 - b and one of y - 0.28 - b
    # make 144 um for b = (y - 1.18) / 4.
    sense, hold, tail_node = plan["nodes"]
    nodes = {tail_node: (Y_CROW, side * (X_CLOCK[1] + STEP / 2 + 0.45)),
             sense: (Y_EXIT, side * X_CLOCK[0]),
             hold: (Y_NODE[1], side * X_CLOCK[1])}
    for n, (net, (y_node, x_node)) in enumerate(nodes.items()):
        bottom = (y_node - 1.18) / 4
        xs = [x0 + side * PITCH * (3 + 4 * n + k) for k in range(4)]
        strips = [resistor("rppd", 0.5, Y_COLUMN[1] - bottom, x, bottom - 0.28) for x in xs[:3]]
        strips.append(resistor("rppd", 0.5, y_node - 0.28 - bottom, xs[3], bottom - 0.28))
        jumper(strips[0][0], strips[1][0])
        jumper(strips[1][1], strips[2][1])
        jumper(strips[2][0], strips[3][0])
        via(*strips[0][1], 1, 2)
        wire(2, *strips[0][1], strips[0][1][0], Y_VCC)
        via(*strips[3][1], 1, 3, reach=-0.35)
        if net != hold:
            via(x_node, y_node, 2, 3)
        tap(net, y_node, xs[3])
        tap(net, y_node, x_node)


# -----------------------------------------------------------------------------
# Runs, rails and ports
# -----------------------------------------------------------------------------
for (net, y, level), xs in runs.items():
    wire(level, min(xs), y, max(xs), y)

for side, plan in LATCHES.items():
    for level in ("top", "bot"):
        xs = [x for x in runs[plan[level], Y_RUN[level], METAL_RUN[level]] if x * side > 0]
        label(plan[level], METAL_RUN[level], max(xs, key=abs), Y_RUN[level])

wire(3, -HALF, Y_BS, HALF, Y_BS, width=0.4)
label("BS", 3, -HALF, Y_BS)
box(METAL[2], -HALF, Y_VCC - 0.8, HALF, Y_VCC + 0.8)
label("VCC", 2, -HALF + 1, Y_VCC)

# VSS rail over a substrate tie, contacts every micron
box(METAL[1], -HALF, Y_VSS - 0.5, HALF, Y_VSS + 0.5)
box(ACTIV, -HALF + 0.2, Y_VSS - 0.3, HALF - 0.2, Y_VSS + 0.3)
box(SUBSTRATE, -HALF + 0.2, Y_VSS - 0.3, HALF - 0.2, Y_VSS + 0.3)
box(PSD, -HALF + 0.17, Y_VSS - 0.33, HALF - 0.17, Y_VSS + 0.33)
for n in range(int(2 * HALF) - 1):
    x = -HALF + 0.7 + n
    box(CONT, x - 0.08, Y_VSS - 0.08, x + 0.08, Y_VSS + 0.08)
label("VSS", 1, -HALF + 1, Y_VSS)

library = gdstk.Library("div1")
library.add(top, *top.dependencies(True))
os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
library.write_gds(OUTPUT)
