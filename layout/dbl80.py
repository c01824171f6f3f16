import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# DEVICE SIZES, AS IN circuits/dbl80.sp
PUSH_PUSH_NX = 4
FOLLOWER_NX = 3
COUPLING_MIM = "16u"
TAIL_MIM = "13u"
BIAS_MIM = "13u"
MIM_FEED = "2u"
TAIL_MIMS_PER_QUADRANT = 1
TAIL_LEVELS = (-1,)  # bypass rows drawn, under the pair only
BASE_SERIES = ("2u", "0.9u")
BASE_FEED = ("1u", "7.45u")
BIAS_DROP = ("1u", "7.45u")
LEG_TOP = ("2u", 1)
GATE_L = "0.13u"
FOLLOWER_STACKS = (2.5, 14)  # finger um, stacks
TAIL_STACKS = (2.1, 10)
UNIT_FINGER = 1.0
STACK_FINGERS = 3  # a drain finger over two footer fingers

# FLOORPLAN, UM
PAIR_GAP = 1.0
TAIL_GAP = 5.0
MIM_SPACE = 1.0
ROW_OFFSET = 6.3
COUPLING_GAP = 5.0
TAIL_BAR = 4.0
SUPPLY_BAR = 2.0
BASE_LINE = 0.6
RAIL_X = 61.0
T_RISER_X = 30.0
SLOT = 2.12
STACK_HALF = (0.3 + 0.51 * STACK_FINGERS) / 2  # half the width of one stack
BUS = 1.5
BUS_SPACE = 0.5
STRAP = 0.22

GRID = 0.005
LAYER = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TEXT": (63, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# size, space, space in arrays over 3 x 3, enclosure
CUT_RULE = {"Cont": (0.16, 0.18, 0.2, 0.07), "Via1": (0.19, 0.22, 0.29, 0.05), "Via2": (0.19, 0.22, 0.29, 0.05),
            "Via3": (0.19, 0.22, 0.29, 0.05), "Via4": (0.19, 0.22, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42, 0.42)}

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("dbl80")
MIRROR = db.DTrans(db.DTrans.M90)
FLIP = db.DTrans(db.DTrans.M0)


# DRAWING HELPERS
def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x1, y1, x2, y2, side=1):
    x1, x2 = sorted((snap(side * x1), snap(side * x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(ly.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(ly.layer(LAYER[layer][0], 25)).insert(db.DText(text, snap(x), snap(y)))


def cuts(cut, x1, y1, x2, y2, side=1, mx=None, my=None):
    size, space, array_space, enclosure = CUT_RULE[cut]
    mx = enclosure if mx is None else mx
    my = enclosure if my is None else my
    x1, x2 = sorted((side * x1, side * x2))
    y1, y2 = sorted((y1, y2))

    def count(length, gap):
        return max(1, int((length - size) / (size + gap) + 1e-6) + 1)

    nx, ny = count(x2 - x1 - 2 * mx, space), count(y2 - y1 - 2 * my, space)
    if nx > 3 and ny > 3:
        space = array_space
        nx, ny = count(x2 - x1 - 2 * mx, space), count(y2 - y1 - 2 * my, space)
    pitch = size + space
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, lower, upper, side=1):
    x1, x2 = sorted((side * x1, side * x2))
    y1, y2 = sorted((y1, y2))
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:min(last, 4) + 1]:
        box(metal, x1, y1, x2, y2)
    for cut in CUTS[first:min(last, 4)]:
        cuts(cut, x1, y1, x2, y2)
    if last == 5:
        # TopMetal1 is 1.64 um wide at least and encloses TopVia1 by 0.42 um.
        cuts("TopVia1", x1, y1, x2, y2, mx=0.1, my=0.1)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        half_x, half_y = max(0.82, (x2 - x1) / 2 + 0.32), max(0.82, (y2 - y1) / 2 + 0.32)
        box("TopMetal1", cx - half_x, cy - half_y, cx + half_x, cy + half_y)


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", params)


def place(cell, trans):
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def at(cell, rotation, cx, cy, flip=False, mirror=False):
    """Places a cell by the centre of its box; flip mirrors it to -y, mirror to -x."""
    trans = db.DTrans(rotation, False, 0, 0)
    centre = cell.dbbox().transformed(trans).center()
    trans = db.DTrans(snap(cx - centre.x), snap(cy - centre.y)) * trans
    if flip:
        trans = FLIP * trans
    if mirror:
        trans = MIRROR * trans
    return place(cell, trans)


def shapes(inst, layer, datatype=0):
    found = []
    it = inst.cell.begin_shapes_rec(ly.layer(layer, datatype))
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbbox().transformed(inst.dcplx_trans * it.dtrans()))
        it.next()
    return found


def pins(inst):
    named = {}
    it = inst.cell.begin_shapes_rec(ly.layer(*LAYER["TEXT"]))
    while not it.at_end():
        if it.shape().is_text():
            text = it.shape().dtext.transformed(inst.dcplx_trans * it.dtrans())
            for metal in ("Metal1", "Metal2", "Metal5", "TopMetal1"):
                for pin in shapes(inst, LAYER[metal][0], 2):
                    if pin.contains(text.position()):
                        named[text.string] = pin
        it.next()
    return named


def stripes(inst):
    return sorted(shapes(inst, *LAYER["Metal1"]), key=lambda b: b.left)


def ends(inst):
    return sorted(shapes(inst, LAYER["Metal1"][0], 2), key=lambda b: (b.bottom, b.left))


def emitter_stack(emitter):
    """Emitter bar up to a 1.64 um TopMetal1 strip over one row of TopVia1."""
    stack(emitter.left, emitter.bottom, emitter.right, emitter.top, "Metal2", "Metal5")
    cy = snap(emitter.center().y)
    cuts("TopVia1", emitter.left, cy - 0.63, emitter.right, cy + 0.63)
    box("TopMetal1", emitter.left, cy - 0.82, emitter.right, cy + 0.82)


def bar(terminal, upper):
    stack(terminal.left, terminal.bottom, terminal.right, terminal.top, "Metal1", upper)


def gate_strap(gates, active_edge, below):
    """Joins gate fingers in poly past one active edge, with a Metal1 bar on contacts; returns the bar."""
    sign = -1 if below else 1
    box("GatPoly", gates[0].left, active_edge + sign * 0.18, gates[-1].right, active_edge + sign * 0.6)
    y1, y2 = active_edge + sign * 0.31, active_edge + sign * 0.47
    for left, right in zip(gates[::2], gates[1::2]):
        cx = (left.right + right.left) / 2
        box("Cont", cx - 0.08, y1, cx + 0.08, y2)
    return (active_edge + sign * 0.26, active_edge + sign * 0.52)


def stripe_vias(stripe, y1, y2):
    """A column of Via1 on a MOS stripe, whose Metal1 is widened to 0.21 um there for V1.c1."""
    cx = stripe.center().x
    box("Metal1", cx - 0.105, y1, cx + 0.105, y2)
    cuts("Via1", cx - 0.105, y1, cx + 0.105, y2, mx=0.01)


def up(stripe, y):
    stripe_vias(stripe, stripe.bottom + 0.2, stripe.top - 0.2)
    strap(stripe.center().x, stripe.bottom + 0.2, y)


def down(stripe, y):
    stripe_vias(stripe, stripe.bottom + 0.2, stripe.top - 0.2)
    strap(stripe.center().x, stripe.top - 0.2, y)


def strap(x, y1, y2):
    box("Metal2", x - STRAP / 2, y1, x + STRAP / 2, y2)


def via2_on(x, bus):
    cuts("Via2", x - STRAP / 2, bus[0], x + STRAP / 2, bus[1], mx=0.015, my=0.06)


# PUSH-PUSH PAIR
push_push = pcell("npn13G2", Nx=PUSH_PUSH_NX)
x_pair = snap(PAIR_GAP / 2 - push_push.dbbox().left)
xq4 = place(push_push, db.DTrans(x_pair, 0))
xq3 = place(push_push, MIRROR * db.DTrans(x_pair, 0))
pair = pins(xq4)
pair_edge = xq4.dbbox().right
for q in (xq3, xq4):
    terminal = pins(q)
    bar(terminal["C"], "Metal2")
    emitter_stack(terminal["E"])

tail_mim = pcell("rfcmim", w=TAIL_MIM, l=TAIL_MIM, wfeed=MIM_FEED)
tail_size = tail_mim.dbbox().width()
ring_edge = ROW_OFFSET + tail_size - 0.03
vss_bar = (ring_edge + 0.5, ring_edge + 0.5 + SUPPLY_BAR)

# Collectors stay on Metal1 and Metal2 over the pair, off the emitter stacks, and rise at the axis.
collector = pair["C"]
box("Metal2", -collector.right, collector.bottom, collector.right, collector.top)
stack(-0.82, collector.bottom, 0.82, 4.2, "Metal2", "Metal5")
# The out strip keeps the 1.64 um TopMetal1 space to the tail strip under it.
cuts("TopVia1", -0.82, 2.46, 0.82, 4.2)
box("TopMetal1", -0.82, 2.46, 0.82, vss_bar[1])
label("TopMetal1", "out", 0, vss_bar[1] - 1.0)
box("TopMetal1", -pair_edge, -0.82, pair_edge, 0.82)
label("TopMetal1", "tail", 0, 0)

# TAIL BYPASS
quadrant = [TAIL_GAP / 2 + tail_size / 2 + i * (tail_size + MIM_SPACE) for i in range(TAIL_MIMS_PER_QUADRANT)]
for side in (1, -1):
    box("TopMetal1", pair_edge - 0.5, -TAIL_BAR / 2, RAIL_X - 1.5, TAIL_BAR / 2, side)
    for level in (1, -1):
        for cx in quadrant if level in TAIL_LEVELS else []:
            cell = at(tail_mim, 1, cx, ROW_OFFSET + tail_size / 2, flip=level < 0, mirror=side < 0)
            plus, minus = pins(cell)["PLUS"], pins(cell)["MINUS"]
            box("TopMetal1", plus.left, 0, plus.right, plus.center().y)
            box("Metal5", minus.left, minus.center().y, minus.right, level * vss_bar[1])
            # The ring is tied at one point beside the gap under the feed, so it stays an open loop.
            tie = cx - 6.0
            stack(tie - 0.5, level * (ring_edge - 1.6), tie + 0.5, level * (ring_edge - 0.4), "Metal1", "Metal5", side)
            box("Metal5", tie - 0.5, level * (ring_edge - 1.0), tie + 0.5, level * vss_bar[1], side)
        box("Metal5", TAIL_GAP / 2, level * vss_bar[0], RAIL_X + 0.5, level * vss_bar[1], side)
label("Metal5", "vss", RAIL_X, vss_bar[1] - 1.0)

# BASES AND COUPLING
coupling_mim = pcell("rfcmim", w=COUPLING_MIM, l=COUPLING_MIM, wfeed=MIM_FEED)
coupling_size = coupling_mim.dbbox().width()
base = pair["B"]
base_x = base.center().x
pb_turn = -(ROW_OFFSET - 1.6)
pb_low = -(vss_bar[1] + 1.1)
pb_x = TAIL_GAP / 2 - 1.0
coupling_x = COUPLING_GAP / 2 + coupling_size / 2
coupling_top = pb_low - BASE_LINE / 2 - 0.8
coupling_y = coupling_top - coupling_size / 2
feed = pcell("rppd", w=BASE_FEED[0], l=BASE_FEED[1], b="0")
feed_top = coupling_top - 1.2
couplings = {}
for side in (1, -1):
    net = "pb_n" if side > 0 else "pb_p"
    # Metal2 on the base bar stays 0.24 um off the wide emitter bar.
    box("Metal2", base_x - 0.4, pb_turn, base_x + 0.4, base.top - 0.005, side)
    cuts("Via1", base_x - 0.4, base.bottom, base_x + 0.4, base.top - 0.005, side, my=0.02)
    stack(base_x - 0.4, pb_turn - 0.4, base_x + 0.4, pb_turn + 0.4, "Metal2", "Metal5", side)
    box("Metal5", pb_x - BASE_LINE / 2, pb_turn - BASE_LINE / 2, base_x + 0.4, pb_turn + BASE_LINE / 2, side)

    couplings[side] = at(coupling_mim, 1, coupling_x, coupling_y, mirror=side < 0)
    minus = pins(couplings[side])["MINUS"]
    box("Metal5", minus.left, minus.center().y, minus.right, pb_low - BASE_LINE / 2)
    box("Metal5", pb_x - BASE_LINE / 2, pb_low - BASE_LINE / 2, coupling_x + 1.0, pb_low + BASE_LINE / 2, side)
    tie = coupling_x + 6.0
    stack(tie - 0.5, coupling_top - 1.6, tie + 0.5, coupling_top - 0.4, "Metal1", "Metal5", side)
    box("Metal5", tie - 0.5, coupling_top - 1.0, tie + 0.5, -vss_bar[0], side)

    resistor = at(feed, 0, 1.25, feed_top + 0.18 - feed.dbbox().height() / 2, mirror=side < 0)
    low, high = ends(resistor)
    stack(high.left, high.bottom, high.right, high.top, "Metal1", "Metal5")
    box("Metal5", pb_x - BASE_LINE / 2, high.bottom, pb_x + BASE_LINE / 2, pb_turn + BASE_LINE / 2, side)
    label("Metal5", net, side * pb_x, pb_low)
feed_low = ends(resistor)[0]
box("Metal1", -feed_low.right, feed_low.bottom, feed_low.right, feed_low.top)
stack(-0.4, feed_low.bottom - 0.1, 0.4, feed_low.top + 0.1, "Metal1", "Metal3")

# FOLLOWERS
follower = pcell("npn13G2", Nx=FOLLOWER_NX)
coupling_bottom = coupling_top - coupling_size
follower_y = snap(coupling_bottom - 0.6 - follower.dbbox().top)
follower_x = snap(coupling_x - (FOLLOWER_NX - 1) * 1.85 / 2)
series = pcell("rppd", w=BASE_SERIES[0], l=BASE_SERIES[1], b="0")
ef_bar = (follower_y - 0.45, follower_y + 0.45)
for side in (1, -1):
    net = "_n" if side > 0 else "_p"
    trans = db.DTrans(follower_x, follower_y)
    q = place(follower, MIRROR * trans if side < 0 else trans)
    terminal = pins(q)
    emitter_stack(terminal["E"])
    c = terminal["C"]
    vdd_bar = (c.top + 0.45, c.top + 1.45)
    bar(c, "Metal2")
    box("Metal2", c.left - 1.3, c.bottom, c.right + 1.3, c.top)
    for x in (c.left - 1.3, c.right + 0.3):
        stack(x, c.bottom, x + 1.0, c.top, "Metal2", "Metal4")
        box("Metal4", x, c.bottom, x + 1.0, vdd_bar[1])
    label("TopMetal1", "ef" + net, side * coupling_x, follower_y)
    plus = pins(couplings[side])["PLUS"]
    box("TopMetal1", plus.left, follower_y, plus.right, plus.center().y)

    resistor = at(series, 0, coupling_x, q.dbbox().bottom - 0.5 - series.dbbox().height() / 2, mirror=side < 0)
    low, high = ends(resistor)
    box("Metal1", coupling_x - 0.5, high.bottom, coupling_x + 0.5, terminal["B"].top, side)
    pad = low.bottom - 1.3
    box("Metal1", coupling_x - 0.5, pad, coupling_x + 0.5, low.top, side)
    stack(coupling_x - 1.0, pad - 1.0, coupling_x + 1.0, pad + 1.0, "Metal1", "TopMetal1", side)
    label("TopMetal1", "in" + net, side * coupling_x, pad)

    # ef bar out to the generator riser
    box("Metal3", terminal["E"].center().x, ef_bar[0], side * (T_RISER_X + 0.3), ef_bar[1])
    stack(T_RISER_X - 0.3, ef_bar[0], T_RISER_X + 0.3, ef_bar[1], "Metal3", "Metal4", side)
vdd_edge = abs(c.left) + 1.3
box("Metal4", -vdd_edge, vdd_bar[0], vdd_edge, vdd_bar[1])
label("Metal4", "vdd", vdd_edge - 0.5, vdd_bar[0] + 0.5)

# PUSH-PUSH BIAS
drop = pcell("rppd", w=BIAS_DROP[0], l=BIAS_DROP[1], b="0")
resistor = at(drop, 0, 1.8, vdd_bar[0] + 0.58 - drop.dbbox().height() / 2)
low, high = ends(resistor)
stack(high.left, high.bottom, high.right, high.top, "Metal1", "Metal4")
box("Metal1", -0.4, low.bottom, low.right, low.top)
stack(-0.4, low.bottom - 0.1, 0.4, low.top + 0.1, "Metal1", "Metal3")

bias_mim = pcell("rfcmim", w=BIAS_MIM, l=BIAS_MIM, wfeed=MIM_FEED)
bias_size = bias_mim.dbbox().width()
bias_cx = 1.6 + bias_size / 2
bias_cy = pad - 2.32 - bias_size / 2
cell = at(bias_mim, 0, bias_cx, bias_cy, mirror=True)
plus, minus = pins(cell)["PLUS"], pins(cell)["MINUS"]
box("TopMetal1", plus.center().x, plus.bottom, 0.4, plus.top)
stack(-0.4, bias_cy - 0.5, 0.4, bias_cy + 0.5, "Metal3", "TopMetal1")
block_top = bias_cy - bias_size / 2 - 0.5
vss_line = -(bias_cx + bias_size / 2 + 1.0)
box("Metal5", minus.center().x, minus.bottom, vss_line, minus.top)
box("Metal5", vss_line - 0.5, minus.top, vss_line + 0.5, block_top - 1.5)
ring_left = cell.dbbox().left + 0.03
stack(ring_left + 0.4, bias_cy + 5.5, ring_left + 1.6, bias_cy + 6.5, "Metal1", "Metal5")
box("Metal5", vss_line, bias_cy + 5.5, ring_left + 1.6, bias_cy + 6.5)

# The leg's top device sits on the block with its gate on vdd and its drain on bias.
leg = pcell("nmos", w=LEG_TOP[0], l=GATE_L, ng=str(LEG_TOP[1]))
leg_y = block_top + 1.4
device = place(leg, db.DTrans(1.0, snap(leg_y)))
source, drain = stripes(device)
gate = shapes(device, *LAYER["GatPoly"])[0]
box("GatPoly", gate.left - 0.09, gate.top, gate.left + 0.41, gate.top + 0.5)
box("Cont", gate.left + 0.08, gate.top + 0.17, gate.left + 0.24, gate.top + 0.33)
box("Metal1", gate.left - 0.04, gate.top + 0.09, 3.45, gate.top + 0.41)
stack(2.85, gate.top - 0.05, 3.45, gate.top + 0.55, "Metal1", "Metal4")
box("Metal4", 2.85, gate.top, 3.45, vdd_bar[1])
up(drain, leg_y + 3.3)
box("Metal3", -0.3, leg_y + 2.9, drain.center().x + 0.11, leg_y + 3.3)
via2_on(drain.center().x, (leg_y + 2.9, leg_y + 3.3))
box("Metal3", -0.3, leg_y + 2.9, 0.3, feed_low.top)
down(source, leg_y - 1.1)
stack(source.center().x - 0.25, leg_y - 1.1, source.center().x + 0.25, leg_y - 0.5, "Metal2", "Metal4")


# GENERATOR BLOCK
# One row of three-finger stacks, stripes drain, middle, vss, middle, so each footer is twice its
# top device and the ib line sits low enough for the bank's cascode at slow and hot:
# A = XM1/XM1f, B = XM2/XM2f, C = XM3/XM3f, D = XMd1/XMf1 to XMd4/XMf4, L = XMl/XMlf, X = dummy.
FINGER = {"A": FOLLOWER_STACKS[0], "B": FOLLOWER_STACKS[0], "C": TAIL_STACKS[0], "D": UNIT_FINGER,
          "L": UNIT_FINGER, "X": FOLLOWER_STACKS[0]}
DRAIN = {"A": "ef_p", "B": "ef_n", "C": "tail"}
MIDDLE = {"A": "g1", "B": "g2", "C": "g3"}
assert FOLLOWER_STACKS[1] % 2 == 0 and TAIL_STACKS[1] % 2 == 0
# Each follower's stacks sit on its own side, so its emitter bus spans half the row.
outward = ["A"] * FOLLOWER_STACKS[1]
centre = ["C"] * (TAIL_STACKS[1] // 2)
columns = (["X"] + outward[::-1] + centre + ["D", "D", "L", "D", "D"] + centre
           + [{"A": "B", "B": "A"}[u] for u in outward] + ["X"])
xs = [(k - (len(columns) - 1) / 2) * SLOT for k in range(len(columns))]
row_left, row_right = xs[0] - STACK_HALF, xs[-1] + STACK_HALF
cells = {w: pcell("nmos", w=f"{STACK_FINGERS * w:g}u", l=GATE_L, ng=str(STACK_FINGERS)) for w in set(FINGER.values())}


def span(net, table):
    """From the first to the last stack on the net, and to the ef riser on its side."""
    at = [x for x, kind in zip(xs, columns) if table.get(kind) == net]
    x1, x2 = min(at) - SLOT / 2, max(at) + SLOT / 2
    if net == "ef_p":
        x1 = min(x1, -T_RISER_X - 0.3)
    if net == "ef_n":
        x2 = max(x2, T_RISER_X + 0.3)
    return x1, x2


def buses(names, first_top, x1, x2, table=None):
    found = {}
    for j, name in enumerate(names):
        hi = first_top - j * (BUS + BUS_SPACE)
        found[name] = (hi - BUS, hi)
        a, b = span(name, table) if table and name != "tail" else (x1, x2)
        box("Metal3", a, hi - BUS, b, hi)
    return found


# top tap, drain buses, row, middle buses, vss bus, bottom tap
strip = pcell("ptap1", w=f"{snap(row_right - row_left):g}u", l="0.78u")
place(strip, db.DTrans(snap(row_left), snap(block_top - 1.14)))
box("Metal5", -RAIL_X - 0.5, block_top - 1.5, RAIL_X + 0.5, block_top)
for x in (-20, -10, 10, 20):
    stack(x - 0.5, block_top - 1.05, x + 0.5, block_top - 0.45, "Metal1", "Metal5")
drain_bus = buses(["ef_p", "tail", "ef_n"], block_top - 1.94, row_left, row_right, DRAIN)
row_top = drain_bus["ef_n"][0] - 1.8
pin_y = (row_top + 0.9, row_top + 1.5)
row = []
for x, kind in zip(xs, columns):
    device = place(cells[FINGER[kind]], db.DTrans(snap(x - STACK_HALF), snap(row_top - FINGER[kind])))
    row.append((stripes(device), sorted(shapes(device, *LAYER["GatPoly"]), key=lambda b: b.left)))
middle_bus = buses(["g1", "g3", "g2"], row_top - max(FINGER.values()) - 1.2, row_left, row_right, MIDDLE)
vss_bus = (middle_bus["g2"][0] - 1.7, middle_bus["g2"][0] - 0.5)
box("Metal2", -RAIL_X - 0.5, vss_bus[0], RAIL_X + 0.5, vss_bus[1])
place(strip, db.DTrans(snap(row_left), snap(vss_bus[1] - 0.99)))
cuts("Via1", row_left + 0.3, vss_bus[1] - 0.9, row_right - 0.3, vss_bus[1] - 0.3, my=0.05)

# ib gate bar over every live stack
live = [g for (_, gates), kind in zip(row, columns) if kind != "X" for g in gates]
ib_bar = gate_strap(live, row_top, below=False)
box("Metal1", live[0].left, ib_bar[0], live[-1].right, ib_bar[1])

labelled = False
for ((s0, s1, s2, s3), gates), kind in zip(row, columns):
    down(s2, vss_bus[0])
    if kind in DRAIN:
        up(s0, drain_bus[DRAIN[kind]][1])
        via2_on(s0.center().x, drain_bus[DRAIN[kind]])
        for middle in (s1, s3):
            down(middle, middle_bus[MIDDLE[kind]][0])
            via2_on(middle.center().x, middle_bus[MIDDLE[kind]])
    elif kind == "X":
        # gates on the middle stripe, all stripes joined
        gate_strap(gates, row_top, below=False)
        box("Metal1", s1.center().x - 0.105, row_top, s1.center().x + 0.105, ib_bar[1])
        mid = (s0.bottom + s0.top) / 2
        box("Metal1", s0.left, mid - 0.15, s3.right, mid + 0.15)
    else:
        # both middle stripes joined in Metal3 under the stack
        jumper = (s1.bottom - 1.0, s1.bottom - 0.6)
        for middle in (s1, s3):
            down(middle, jumper[0])
            via2_on(middle.center().x, jumper)
        box("Metal3", s1.center().x - STRAP / 2, jumper[0], s3.center().x + STRAP / 2, jumper[1])
        # D drain to the ib bar and the ib pin, L drain to the leg
        if kind == "D":
            box("Metal1", s0.center().x - 0.105, row_top, s0.center().x + 0.105, ib_bar[1])
        up(s0, pin_y[1])
        x = s0.center().x
        stack(x - 0.15, pin_y[0], x + 0.15, pin_y[1], "Metal2", "Metal4")
        if kind == "D":
            if not labelled:
                label("Metal4", "ib", x, (pin_y[0] + pin_y[1]) / 2)
                labelled = True
        else:
            box("Metal4", x - 0.15, pin_y[0], x + 0.15, leg_y - 0.8)
            box("Metal4", x - 0.15, leg_y - 1.1, source.center().x + 0.25, leg_y - 0.5)

# ef risers to the followers, tail out to its bar, vss down the sides
for side, net in ((-1, "ef_p"), (1, "ef_n")):
    stack(T_RISER_X - 0.3, drain_bus[net][0], T_RISER_X + 0.3, drain_bus[net][1], "Metal3", "Metal4", side)
    box("Metal4", T_RISER_X - 0.3, drain_bus[net][0], T_RISER_X + 0.3, ef_bar[1], side)
for side in (1, -1):
    box("Metal3", row_right, drain_bus["tail"][0], RAIL_X - 1.5, drain_bus["tail"][1], side)
    stack(RAIL_X - 3.5, drain_bus["tail"][0], RAIL_X - 1.5, drain_bus["tail"][1], "Metal3", "TopMetal1", side)
    box("TopMetal1", RAIL_X - 3.5, drain_bus["tail"][0], RAIL_X - 1.5, 0, side)
    box("Metal5", RAIL_X - 0.5, vss_bus[0], RAIL_X + 0.5, vss_bar[1], side)
    stack(RAIL_X - 0.5, vss_bus[0], RAIL_X + 0.5, vss_bus[1], "Metal2", "Metal5", side)

# OUTPUT
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dbl80.gds"
os.makedirs(os.path.dirname(path), exist_ok=True)
ly.write(path)
