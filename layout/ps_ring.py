# ----------------------------------------------------------------------------
# ps_ring.py          Layout of the PS ring and its stage cells
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re

import gdstk

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def li_strip(cell, x, y0, y1):
    box(cell, LI, x - 0.085, y0, x + 0.085, y1)


def mcon(cell, x, y, tall=False):
    """mcon with its met1 pad on a li1 shape; a pad that stands alone is
    drawn tall enough for the met1 area rule."""
    square(cell, MCON, x, y, 0.17)
    half = 0.185 if tall else 0.145
    box(cell, MET1, x - 0.115, y - half, x + 0.115, y + half)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, MET3, x, y, 0.33)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET3, x, y, 0.5)
    square(cell, MET4, x, y, 0.38)


def poly_contact(cell, x, y):
    """Licon on a poly pad, with its li1 pad."""
    box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)


def contacts(cell, x, bottom, width):
    """A column of licons across a diffusion run, with its li1 strip."""
    count = max(1, int((width - 0.08 + 0.17) / 0.34 + 1e-6))
    first = snap(bottom + width / 2 - 0.17 * (count - 1))
    for index in range(count):
        square(cell, LICON, x, snap(first + 0.34 * index), 0.17)
    li_strip(cell, x, snap(first) - 0.165, snap(first + 0.34 * (count - 1)) + 0.165)
    return snap(first) - 0.165, snap(first + 0.34 * (count - 1)) + 0.165


def wire(cell, layer, width, points):
    """Manhattan path of boxes through the given points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def path_length(points):
    return sum(abs(xb - xa) + abs(yb - ya) for (xa, ya), (xb, yb) in zip(points, points[1:]))


# ----------------------------------------------------------------------------
# Device sizes, read from the schematics
# ----------------------------------------------------------------------------
SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
FINGERS = 2
STAGE_DEVICES = ("xpt", "xp1", "xn1", "xnt", "xp2t", "xp2", "xn2", "xcl", "xbin", "xbip", "xbon", "xbop")
ENTRY_NAMES = {"xpt": "xpi", "xp1": "xpl", "xn1": "xnl", "xnt": "xni"}


def read_sizes(path, names):
    """Total width and length of each named device. Finger instances carry
    the device's name and a letter (xp1a, xp1b)."""
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        for name in names:
            if re.fullmatch(name + "[a-f]?", words[0].lower()):
                width, length = sizes.get(name, (0.0, float(values["l"])))
                sizes[name] = (width + float(values["w"]), length)
    missing = set(names) - set(sizes)
    if missing:
        raise SystemExit(f"ps_ring.py: {path.name} has no {', '.join(sorted(missing))}")
    return sizes


def device_sizes():
    stage_sizes = read_sizes(SPICE / "ps_stage.spice", STAGE_DEVICES)
    entry_names = [ENTRY_NAMES.get(name, name) for name in STAGE_DEVICES]
    entry_sizes = read_sizes(SPICE / "ps_entry.spice", entry_names)
    for name, entry_name in zip(STAGE_DEVICES, entry_names):
        if entry_sizes[entry_name] != stage_sizes[name]:
            raise SystemExit(f"ps_ring.py: {entry_name} in ps_entry differs from {name} in ps_stage")
    for top, bottom in (("xpt", "xp1"), ("xp2t", "xp2")):
        if stage_sizes[top] != stage_sizes[bottom]:
            raise SystemExit(f"ps_ring.py: the {top} and {bottom} fingers share their runs and must be equal")
    fingers = {}
    for name, (width, length) in stage_sizes.items():
        count = 1 if name.startswith("xb") else FINGERS
        fingers[name] = (snap(width / count), length)
    return fingers


SIZE = device_sizes()


def width(name):
    return SIZE[name][0]


def length(name):
    return SIZE[name][1]


# ----------------------------------------------------------------------------
# Diffusion rows
# ----------------------------------------------------------------------------
END     = 0.29    # contacted run at the end of a strip
SHARED  = 0.28    # contacted run between two gates
OPEN    = 0.21    # uncontacted run inside a series stack
LVT_GAP = 0.60    # run between a low-Vt and a standard gate (lvtn.3b)
BREAK   = 0.27
EDGE    = 0.14


def place_row(items, start):
    """Gate and run spans, left to right. items: ("gate", name, length,
    bottom, top), ("run", length, net[, reach]) or ("break", length). reach
    (left, right) caps how far the device on either side extends into the run."""
    gates, runs, order, x = {}, [], [], start
    for item in items:
        if item[0] == "gate":
            _, name, size, bottom, top = item
            gates[name] = (snap(x), snap(x + size), bottom, top)
            order.append(("gate", name))
            x += size
        elif item[0] == "run":
            runs.append((snap(x), snap(x + item[1]), item[2], item[3] if len(item) > 3 else (None, None)))
            order.append(("run", len(runs) - 1))
            x += item[1]
        else:
            order.append(("break", None))
            x += item[1]
    return gates, runs, order, snap(x)


def draw_row(cell, gates, runs, order):
    """Diffusion of every device, each over its own height. A device stops
    0.075 um short of a neighbouring gate whose height does not cover its own."""
    for position, (kind, name) in enumerate(order):
        if kind != "gate":
            continue
        x0, x1, bottom, top = gates[name]
        before = order[position - 1] if position > 0 else ("break", None)
        after = order[position + 1] if position + 1 < len(order) else ("break", None)
        lo = runs[before[1]][0] if before[0] == "run" else x0
        hi = runs[after[1]][1] if after[0] == "run" else x1
        for step in (-2, 2):
            if 0 <= position + step < len(order) and order[position + step][0] == "gate":
                ox0, ox1, other_bottom, other_top = gates[order[position + step][1]]
                if not (other_bottom <= bottom and other_top >= top):
                    if step < 0:
                        lo = ox1 + 0.075
                    else:
                        hi = ox0 - 0.075
        if before[0] == "run" and runs[before[1]][3][1] is not None:
            lo = x0 - runs[before[1]][3][1]
        if after[0] == "run" and runs[after[1]][3][0] is not None:
            hi = x1 + runs[after[1]][3][0]
        box(cell, DIFF, lo, bottom, hi, top)


def centre(span):
    return snap((span[0] + span[1]) / 2)


# ----------------------------------------------------------------------------
# Cell frame: rails with their taps
# ----------------------------------------------------------------------------
RAIL = 0.24      # half width of a met1 rail


def rail(cell, width, y, kind):
    """A supply rail centred on y, over a p-tap (vss) or an n-tap (vdd).
    The p-tap runs to the cell edges and its psdm 0.125 um past them, so
    that the tap at either end of a row keeps its enclosure (psd.5a). The
    n-tap stops 0.2 um short of the cell edges, which the n-well must pass
    by 0.18 um, and its nsdm ends at the edges."""
    box(cell, MET1, 0, y - RAIL, width, y + RAIL)
    if kind == "vss":
        box(cell, TAP, 0, y - 0.205, width, y + 0.205)
        box(cell, PSDM, -0.125, y - 0.33, width + 0.125, y + 0.33)
    else:
        box(cell, TAP, 0.2, y - 0.205, width - 0.2, y + 0.205)
        box(cell, NSDM, 0, y - 0.33, width, y + 0.33)
    box(cell, LI, 0, y - 0.205, width, y + 0.205)
    # contacts symmetric about the centre, so a cell turned by 180 degrees
    # puts them on the same places as its neighbour across the rail
    count = int((width - 0.55) / 0.5) + 1
    for index in range(count):
        x = snap(width / 2 + 0.5 * (index - (count - 1) / 2))
        if kind == "vdd" and not (0.2 + 0.165 <= x <= width - 0.365):
            continue
        square(cell, LICON, x, y, 0.17)
        square(cell, MCON, x, y, 0.17)


# ----------------------------------------------------------------------------
# Stage cell: ps_stage, or ps_entry with inj and loop
# ----------------------------------------------------------------------------
# Every ring device is two fingers around one shared drain. The first gate
# (xpt, xp1 over xnt, xn1) and the second (xp2t, xp2 over xn2) share their
# poly lines between the rows. The clear device and the out node inverter
# sit at the right end, the inner node inverter at the left.

# levels, bottom up
N_BOTTOM  = 0.48                                   # xn1, xnt, xn2
CLEAR_Y   = 0.62                                   # clear contact and line, under xcl
CL_BOTTOM = 0.90                                   # xcl, raised over its gate bar
OUT_Y     = 1.25                                   # out link in met1 and the out pin
N1_TOP    = snap(N_BOTTOM + max(width("xn1"), width("xnt")))
N2_TOP    = snap(N_BOTTOM + width("xn2"))
CL_TOP    = snap(CL_BOTTOM + width("xcl"))
IN_Y      = snap(max(N1_TOP, N2_TOP) + 0.32)       # in pin, tied-off gates
INJ_Y     = snap(max(N1_TOP, N2_TOP) - 0.28)       # inj line of ps_entry
INNER_Y   = snap(IN_Y + 0.56)                      # inner strap and gate contacts
TAPER     = INNER_Y                                # shared lines widen to the pfet length
P_BOT1    = snap(INNER_Y + 0.33)                   # first gate's pfets
P_TOP     = snap(P_BOT1 + max(width("xpt"), width("xp1")))
P_BOT2    = snap(P_TOP - max(width("xp2t"), width("xp2")))
TIE2_Y    = snap(P_BOT2 - 0.325)                   # xp2t gate ties
BO_Y      = snap(CL_TOP + 0.38)                    # out node inverter gate
HEIGHT    = snap(P_TOP + 0.48)                     # vss rail at 0, vdd rail here

assert P_BOT2 >= P_BOT1 and CL_TOP + 0.52 <= P_BOT2 and TIE2_Y - 0.165 >= CL_TOP + 0.13 + 0.21
assert BO_Y + 0.085 + 0.235 <= P_BOT2


def p_items(bo_gap):
    """The pfet row. xpt reaches only a shared run into its run with xp2t,
    so the xp2t gate tie beside it keeps 0.235 um from the p-diffusion."""
    wb1, wb2 = width("xbip"), width("xbop")
    return [("run", END, "inner_b"), ("gate", "bi", length("xbip"), P_BOT1, P_BOT1 + wb1),
            ("run", LVT_GAP, "vdd"),
            ("gate", "t1a", length("xpt"), P_TOP - width("xpt"), P_TOP), ("run", OPEN, "mida"),
            ("gate", "in_a", length("xp1"), P_TOP - width("xp1"), P_TOP), ("run", SHARED, "inner"),
            ("gate", "in_b", length("xp1"), P_TOP - width("xp1"), P_TOP), ("run", OPEN, "midb"),
            ("gate", "t1b", length("xpt"), P_TOP - width("xpt"), P_TOP), ("run", 0.49, "vdd", (SHARED, None)),
            ("gate", "t2a", length("xp2t"), P_TOP - width("xp2t"), P_TOP), ("run", OPEN, "mid2a"),
            ("gate", "i_a", length("xp2"), P_TOP - width("xp2"), P_TOP), ("run", SHARED, "out"),
            ("gate", "i_b", length("xp2"), P_TOP - width("xp2"), P_TOP), ("run", OPEN, "mid2b"),
            ("gate", "t2b", length("xp2t"), P_TOP - width("xp2t"), P_TOP), ("run", bo_gap, "vdd"),
            ("gate", "bo", length("xbop"), P_BOT2, P_BOT2 + wb2), ("run", END, "out_b")]


def n_items(p_gates):
    """The nfet row, with the shared gates under their pfet lines."""
    under = [("bi", "xbin", N1_TOP - width("xbin"), N1_TOP, "inner_b"),
             ("t1a", "xnt", N_BOTTOM, N_BOTTOM + width("xnt"), "vss"),
             ("in_a", "xn1", N_BOTTOM, N_BOTTOM + width("xn1"), "inner"),
             ("in_b", "xn1", N_BOTTOM, N_BOTTOM + width("xn1"), "vss"),
             ("t1b", "xnt", N_BOTTOM, N_BOTTOM + width("xnt"), "inner"),
             ("i_a", "xn2", N_BOTTOM, N_BOTTOM + width("xn2"), "vss"),
             ("i_b", "xn2", N_BOTTOM, N_BOTTOM + width("xn2"), "out")]
    items, x = [], EDGE
    for name, device, bottom, top, net_before in under:
        x0 = centre(p_gates[name]) - length(device) / 2
        items += [("run", x0 - x, net_before), ("gate", name, length(device), bottom, top)]
        x = x0 + length(device)
    # xcl reaches 0.4 um into its run with xn2, clear of the xp2 gate contact
    wc = width("xcl")
    items += [("run", LVT_GAP, "vss", (None, 0.40)), ("gate", "cl_a", length("xcl"), CL_BOTTOM, CL_BOTTOM + wc),
              ("run", SHARED, "out"), ("gate", "cl_b", length("xcl"), CL_BOTTOM, CL_BOTTOM + wc),
              ("run", 0.40, "vss"), ("gate", "bo", length("xbon"), N2_TOP - width("xbon"), N2_TOP),
              ("run", END, "out_b")]
    return items


# the pfet row first, then the nfet row under it, then the out node
# inverter's pfet placed over its nfet
_P, _, _, _ = place_row(p_items(1.0), EDGE)
N_GATES, N_RUNS, N_ORDER, N_END = place_row(n_items(_P), EDGE)
P_GATES, P_RUNS, P_ORDER, P_END = place_row(p_items(N_GATES["bo"][0] - _P["t2b"][1]), EDGE)
WIDTH = snap(max(N_END, P_END) + EDGE)
assert abs(P_GATES["bo"][0] - N_GATES["bo"][0]) < 1e-6

X_IN  = centre((N_GATES["in_a"][0], N_GATES["in_b"][1]))  # in pin, between the in lines
X_N_OUT = centre(N_RUNS[6][:2])                             # out drains of xn2, xp2
X_CL_OUT = centre(N_RUNS[8][:2])                            # out drain of xcl
# The out pin sits so that the wire of tap 15, which rises across the
# rows, is as long as every plain wire (see ring()).
X_OUT = snap(WIDTH - OUT_Y)
T1A_X = snap(N_GATES["t1a"][0] - 0.23)                     # tied-off gate contacts, inj
T1B_X = snap(N_GATES["t1b"][1] + 0.12)
INJ_X = centre((T1A_X, T1B_X))


def run_x(runs, index):
    return centre(runs[index][:2])


def stage(entry):
    cell = gdstk.Cell("ps_entry" if entry else "ps_stage")
    second = "loop" if entry else "in"
    g, n = P_GATES, N_GATES
    rail(cell, WIDTH, 0, "vss")
    rail(cell, WIDTH, HEIGHT, "vdd")

    # wells and implants
    step = snap(g["t1b"][1] + SHARED + 0.18)
    box(cell, NWELL, -0.05, P_BOT1 - 0.18, step, HEIGHT + 0.385)
    box(cell, NWELL, step - 0.5, P_BOT2 - 0.18, WIDTH + 0.05, HEIGHT + 0.385)
    box(cell, NSDM, 0, N_BOTTOM - 0.125, WIDTH, max(N1_TOP, N2_TOP) + 0.125)
    box(cell, NSDM, n["i_b"][1], CL_BOTTOM, WIDTH, CL_TOP + 0.125)
    box(cell, PSDM, 0, P_BOT1 - 0.125, step - 0.055, P_TOP + 0.125)
    box(cell, PSDM, step - 0.5, P_BOT2 - 0.125, WIDTH, P_TOP + 0.125)
    box(cell, LVTN, n["t1a"][0] - 0.18, N_BOTTOM - 0.18, n["i_b"][1] + 0.18, max(N1_TOP, N2_TOP) + 0.18)
    box(cell, LVTN, g["t1a"][0] - 0.18, P_BOT1 - 0.18, g["t2a"][0], P_TOP + 0.18)
    box(cell, LVTN, g["t2a"][0] - 0.18, P_BOT2 - 0.18, g["t2b"][1] + 0.18, P_TOP + 0.18)

    # devices
    draw_row(cell, P_GATES, P_RUNS, P_ORDER)
    draw_row(cell, N_GATES, N_RUNS, N_ORDER)

    # gate lines
    for name in ("bi", "bo"):
        box(cell, POLY, n[name][0], n[name][2] - 0.13, n[name][1], TAPER)
        box(cell, POLY, g[name][0], TAPER, g[name][1], g[name][3] + 0.13)
    for name in ("t1a", "in_a", "in_b", "t1b", "i_a", "i_b"):
        box(cell, POLY, n[name][0], N_BOTTOM - 0.13, n[name][1], TAPER)
        box(cell, POLY, g[name][0], TAPER, g[name][1], P_TOP + 0.13)
    for name in ("t2a", "t2b"):
        box(cell, POLY, g[name][0], TIE2_Y - 0.165, g[name][1], P_TOP + 0.13)
    for name in ("cl_a", "cl_b"):
        box(cell, POLY, n[name][0], CLEAR_Y, n[name][1], CL_TOP + 0.13)
    box(cell, POLY, n["cl_a"][0], CLEAR_Y - 0.165, n["cl_b"][1], CLEAR_Y + 0.165)
    box(cell, POLY, n["in_a"][0], IN_Y - 0.165, n["in_b"][1], IN_Y + 0.165)

    # gate contacts
    t1a_x, t1b_x = T1A_X, T1B_X
    bi_x = snap(g["bi"][1] + 0.055)
    ia_x = snap(g["i_a"][0] + 0.135)
    ib_x = snap(g["i_b"][1] - 0.135)
    bo_x = snap(g["bo"][0] - 0.045)
    clear_x = centre((n["cl_a"][0], n["cl_b"][1]))
    box(cell, POLY, t1a_x, IN_Y - 0.165, n["t1a"][0] + 0.05, IN_Y + 0.165)
    contacts_at = [(t1a_x, IN_Y), (t1b_x, IN_Y), (X_IN, IN_Y), (bi_x, INNER_Y), (ia_x, INNER_Y),
                   (ib_x, INNER_Y), (centre(g["t2a"]), TIE2_Y), (centre(g["t2b"]), TIE2_Y),
                   (bo_x, BO_Y), (clear_x, CLEAR_Y)]
    for x, y in contacts_at:
        poly_contact(cell, x, y)

    # npc over the contacts, clear of every gate by 0.09 um and past every
    # poly licon by 0.1 um (licon.15), so the second box starts 0.1 um left
    # of the xp2t tie's licon
    npc_step = min(g["t2a"][0], centre(g["t2a"]) - 0.185)
    box(cell, NPC, bi_x - 0.235, max(N1_TOP, N2_TOP) + 0.09, npc_step, P_BOT1 - 0.09)
    box(cell, NPC, npc_step, max(N1_TOP, N2_TOP) + 0.09, ib_x + 0.185, P_BOT2 - 0.09)
    box(cell, NPC, ib_x + 0.185, CL_TOP + 0.09, bo_x + 0.235, P_BOT2 - 0.09)
    box(cell, NPC, clear_x - 0.185, CLEAR_Y - 0.185, clear_x + 0.185, CLEAR_Y + 0.185)

    # nfet contacts
    n_x = [run_x(N_RUNS, index) for index in range(len(N_RUNS))]
    n_x[1] = t1a_x                                          # vss, xbin | xnt
    n_x[5] = centre(g["t2a"])                               # vss, xnt | xn2, under the xp2t tie
    n_x[7] = snap(n["cl_a"][0] - 0.25)                      # vss, xn2 | xcl
    n_x[9] = snap(n["cl_b"][1] + 0.16)                      # vss, xcl | xbon
    n_span = {0: (N1_TOP - width("xbin"), N1_TOP), 7: (N_BOTTOM, CL_TOP),
              8: (CL_BOTTOM, CL_TOP), 9: (CL_BOTTOM, CL_TOP), 10: (N2_TOP - width("xbon"), N2_TOP)}
    n_top = {}
    for index, x in enumerate(n_x):
        bottom, top = n_span.get(index, (N_BOTTOM, N_BOTTOM + min(width("xn1"), width("xnt"), width("xn2"))))
        n_top[index] = contacts(cell, x, bottom, top - bottom)
    for index in (1, 3, 5, 7, 9):                          # vss to the rail
        li_strip(cell, n_x[index], 0, n_top[index][1])

    # pfet contacts
    p_x = [run_x(P_RUNS, index) for index in range(len(P_RUNS))]
    p_x[1] = snap(g["t1a"][0] - 0.18)                       # vdd, xbip | xpt
    p_x[9] = snap((g["t2b"][1] + g["bo"][0] - 0.075) / 2)  # vdd, xp2t | xbop
    p_span = {0: (P_BOT1, P_BOT1 + width("xbip")), 5: (P_BOT2, P_TOP), 10: (P_BOT2, P_BOT2 + width("xbop"))}
    p_top = {}
    for index, (start, stop, net, _) in enumerate(P_RUNS):
        if net.startswith("mid"):
            continue
        bottom, top = p_span.get(index, (P_TOP - min(width("xpt"), width("xp1")) if index < 5 else P_BOT2, P_TOP))
        p_top[index] = contacts(cell, p_x[index], bottom, top - bottom)
    for index in (1, 5, 9):                                # vdd to the rail
        li_strip(cell, p_x[index], p_top[index][0], HEIGHT)

    # tied-off gates of the second gate, to the vss runs below them
    li_strip(cell, n_x[5], 0, TIE2_Y + 0.085)
    li_strip(cell, n_x[7], 0, TIE2_Y + 0.085)
    box(cell, LI, n_x[7] - 0.085, TIE2_Y - 0.085, centre(g["t2b"]), TIE2_Y + 0.085)

    # tied-off gates of the first gate, or inj
    if entry:
        for x in (t1a_x, t1b_x):
            mcon(cell, x, IN_Y, tall=True)
            box(cell, MET1, x - 0.085, INJ_Y - 0.085, x + 0.085, IN_Y)
        box(cell, MET1, t1a_x - 0.085, INJ_Y - 0.085, t1b_x + 0.085, INJ_Y + 0.085)
        label(cell, MET1, "inj", (t1a_x + t1b_x) / 2, INJ_Y)
    else:
        li_strip(cell, t1a_x, 0, IN_Y)
        box(cell, LI, t1b_x, IN_Y - 0.085, n_x[5], IN_Y + 0.085)

    # inner: drains of xp1, xn1 and xnt, gates of xp2, xn2 and the node inverter
    for x in (n_x[2], n_x[4]):
        li_strip(cell, x, n_top[2][0], INNER_Y + 0.085)
    li_strip(cell, p_x[3], INNER_Y - 0.085, p_top[3][1])
    for x in (bi_x, n_x[2], p_x[3], n_x[4], ia_x, ib_x):
        mcon(cell, x, INNER_Y)
    box(cell, MET1, bi_x, INNER_Y - 0.085, ib_x, INNER_Y + 0.085)
    label(cell, MET1, "inner", (n_x[4] + ia_x) / 2, INNER_Y)

    # out: drains of xp2, xn2 in one strap, xcl by the met1 link, the node
    # inverter gate over li
    li_strip(cell, X_N_OUT, n_top[6][0], p_top[7][1])
    li_strip(cell, X_CL_OUT, n_top[8][0], BO_Y + 0.085)
    box(cell, LI, X_CL_OUT - 0.085, BO_Y - 0.085, bo_x, BO_Y + 0.085)
    for x in (X_N_OUT, X_CL_OUT):
        mcon(cell, x, OUT_Y)
    box(cell, MET1, X_N_OUT, OUT_Y - 0.085, max(X_CL_OUT, X_OUT), OUT_Y + 0.085)
    label(cell, MET1, "out", X_OUT, OUT_Y)

    # in
    mcon(cell, X_IN, IN_Y, tall=True)
    label(cell, MET1, second, X_IN, IN_Y)

    # clear
    mcon(cell, clear_x, CLEAR_Y)
    box(cell, MET1, 0, CLEAR_Y - 0.085, WIDTH, CLEAR_Y + 0.085)
    label(cell, MET1, "clear", WIDTH / 2, CLEAR_Y)

    # node inverter outputs rise to the loads in met2
    for index, net in ((0, "inner_b"), (10, "out_b")):
        x, y = n_x[index], centre((p_span[index][0], p_span[index][1]))
        li_strip(cell, x, n_top[index][0], p_top[index][1])
        mcon(cell, x, y)
        via1(cell, x, y)
        box(cell, MET2, x - 0.07, y, x + 0.07, HEIGHT)
        label(cell, MET2, net, x, HEIGHT - 0.3)

    label(cell, MET1, "vss", WIDTH / 2, 0)
    label(cell, MET1, "vdd", WIDTH / 2, HEIGHT)
    return cell


# ----------------------------------------------------------------------------
# Node inverter loads of one stage (dummies, or a lap output)
# ----------------------------------------------------------------------------
LOAD_HEIGHT = 3.45    # vdd rail at 0, shared with the stage, vss rail on top
LOAD_P      = 0.48
LOAD_N      = 1.97
LOAD_GATE_Y = 1.66
LAP_Y       = LOAD_N + 0.21
MIN_L       = 0.15


def load_gate(name, size):
    return ("gate", name, MIN_L, LOAD_P, LOAD_P + size)


LOAD_ITEMS = [("run", END, "vdd"),
              load_gate("kp0", 0.42), ("run", SHARED, "vdd"), load_gate("kp1", 0.42),
              ("run", SHARED, "vdd"), load_gate("kp2", 0.42), ("run", SHARED, "vdd"),
              load_gate("kp3", 0.42), ("run", END, "vdd"),
              ("break", BREAK), ("run", END, "vdd"), load_gate("gp", 0.84), ("run", END, "vdd"),
              ("break", BREAK), ("run", END, "vdd"), load_gate("hp", 0.84), ("run", END, "lap")]
LOAD_GATES, LOAD_RUNS, LOAD_ORDER, _ = place_row(LOAD_ITEMS, EDGE)
LAP_X = centre(LOAD_RUNS[-1][:2])
RISER_X = (run_x(N_RUNS, 0), run_x(N_RUNS, 10))


def load(lap):
    cell = gdstk.Cell("ps_ring_lap" if lap else "ps_ring_load")
    rail(cell, WIDTH, 0, "vdd")
    rail(cell, WIDTH, LOAD_HEIGHT, "vss")
    box(cell, NWELL, -0.05, -0.385, WIDTH + 0.05, LOAD_P + 0.84 + 0.18)
    box(cell, PSDM, 0, LOAD_P - 0.125, WIDTH, LOAD_P + 0.84 + 0.125)
    box(cell, NSDM, 0, LOAD_N - 0.125, WIDTH, LOAD_N + 1.0 + 0.125)
    box(cell, NPC, 0, LOAD_GATE_Y - 0.2, WIDTH, LOAD_GATE_Y + 0.2)

    # pfets: xkp x4 and xgp on innerb, xhp or the lap pfet on tapb
    gates, runs = LOAD_GATES, LOAD_RUNS
    draw_row(cell, gates, runs, LOAD_ORDER)
    gate_x = {name: centre(span) for name, span in gates.items()}
    for index, (start, stop, net, _) in enumerate(runs):
        x = snap((start + stop) / 2)
        size = 0.42 if index < 5 else 0.84
        low, high = contacts(cell, x, LOAD_P, size)
        if net == "vdd" or not lap:
            li_strip(cell, x, 0, high)
        else:
            lap_high = high

    # nfets: xkn and xgn under two of the innerb gates, xhn or the lap nfet under tapb
    n_devices = (("kp0", 1.0, "vss"), ("kp3", 0.42, "vss"), ("hp", 0.42, "lap"))
    for name, size, drain in n_devices:
        x = gate_x[name]
        left, right = x - MIN_L / 2 - END, x + MIN_L / 2 + END
        box(cell, DIFF, left, LOAD_N, right, LOAD_N + size)
        for contact_x, net in ((left + END / 2, "vss"), (right - END / 2, drain)):
            contact_x = snap(contact_x)
            low, high = contacts(cell, contact_x, LOAD_N, size)
            if net == "vss" or not lap:
                li_strip(cell, contact_x, low, LOAD_HEIGHT)
            else:
                lap_low = low

    # gates; every innerb gate joins one poly bar in the channel
    n_top = {name: LOAD_N + size + 0.13 for name, size, _ in n_devices}
    for name, (x0, x1, _, _) in gates.items():
        box(cell, POLY, x0, LOAD_P - 0.13, x1, n_top.get(name, LOAD_GATE_Y))
    box(cell, POLY, gates["kp0"][0], LOAD_GATE_Y - 0.165, gates["gp"][1], LOAD_GATE_Y + 0.165)
    bar_x = snap((gate_x["kp1"] + gate_x["kp2"]) / 2)
    square(cell, LICON, bar_x, LOAD_GATE_Y, 0.17)
    box(cell, LI, bar_x - 0.085, LOAD_GATE_Y - 0.175, bar_x + 0.085, LOAD_GATE_Y + 0.175)
    mcon(cell, bar_x, LOAD_GATE_Y)
    tapb_x = snap(gate_x["hp"] - 0.12)
    poly_contact(cell, tapb_x, LOAD_GATE_Y)
    mcon(cell, tapb_x, LOAD_GATE_Y)

    # lines to the node inverter outputs rising from the stage
    inner_b_x, out_b_x = RISER_X
    for x, end in ((inner_b_x, bar_x), (out_b_x, tapb_x)):
        box(cell, MET2, x - 0.07, 0, x + 0.07, LOAD_GATE_Y)
        via1(cell, x, LOAD_GATE_Y)
        box(cell, MET1, min(x, end), LOAD_GATE_Y - 0.085, max(x, end), LOAD_GATE_Y + 0.085)

    # lap output: pfet and nfet drains joined across the channel
    if lap:
        li_strip(cell, LAP_X, lap_high - 0.1, lap_low + 0.1)
        mcon(cell, LAP_X, LAP_Y, tall=True)
    return cell


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
# Tile c (0 to 7) holds stage c in slot 2c and stage c + 16 in slot 2c + 1 of
# row A. Row B is the same tiles turned by 180 degrees, with tile 15 - c under
# tile c, so the ring runs along A to the right and back along B. Every wire
# leaves its out pin in met2, runs in met3 and lands in met2 on the in pin,
# so wires cross only as met2 under met3.
LANE_E = 1.55      # lanes of even and odd slots, between the out and in pins
LANE_O = 2.20


def slot_stage(row, slot):
    column = slot // 2
    if row == "A":
        return column + (16 if slot % 2 else 0)
    return (15 - column) + (16 if slot % 2 else 0)


def place(top, cell, row, slot, y):
    x = slot * WIDTH
    if row == "A":
        top.add(gdstk.Reference(cell, (x, y)))
    else:
        top.add(gdstk.Reference(cell, (x + WIDTH, -y), rotation=math.pi))


def to_global(row, slot, x, y):
    if row == "A":
        return snap(slot * WIDTH + x), snap(y)
    return snap(slot * WIDTH + WIDTH - x), snap(-y)


def location():
    where = {}
    for row in ("A", "B"):
        for slot in range(16):
            where[slot_stage(row, slot)] = (row, slot)
    return where


def lane_of(row, slot):
    lane = LANE_O if slot % 2 else LANE_E
    return lane if row == "A" else -lane


def draw_route(cell, points):
    for start, stop in zip(points, points[1:]):
        if start[0] == stop[0]:
            wire(cell, MET2, 0.14, [start, stop])
        else:
            wire(cell, MET3, 0.3, [start, stop])


def ring(stage_cell, entry_cell):
    top = gdstk.Cell("ps_ring")
    dummy, lap = load(False), load(True)
    where = location()

    # cells
    for stage_index, (row, slot) in where.items():
        place(top, entry_cell if stage_index == 0 else stage_cell, row, slot, 0)
        place(top, lap if stage_index in (15, 31) else dummy, row, slot, HEIGHT)

    pins = {}
    for stage_index, (row, slot) in where.items():
        pins[stage_index] = {"in": to_global(row, slot, X_IN, IN_Y),
                             "out": to_global(row, slot, X_OUT, OUT_Y)}
    for stage_index in range(32):
        for name in ("in", "out"):
            via1(top, *pins[stage_index][name])

    # plain wires: stub, lane, stub
    routes = {}
    for k in range(32):
        row, slot = where[k]
        (xo, yo), (xi, yi) = pins[k]["out"], pins[(k + 1) % 32]["in"]
        lane = lane_of(row, slot)
        routes[k] = [(xo, yo), (xo, lane), (xi, lane), (xi, yi)]
    plain = path_length(routes[0])

    # Taps 15 and 31 cross from row B to row A at the left end, one on each
    # side of the vss rail, and X_OUT makes tap 15 as long as a plain wire.
    (xo, yo), (xi, yi) = pins[15]["out"], pins[16]["in"]
    routes[15] = [(xo, yo), (xo, LANE_O), (xi, LANE_O), (xi, yi)]
    (xo, yo), (xi, yi) = pins[31]["out"], pins[0]["in"]
    routes[31] = [(xo, yo), (xo, -LANE_O), (xi, -LANE_O), (xi, yi)]

    # taps 7 and 23 turn down at the right end over the vss rail, out past
    # the in pin and back along the lane, to a plain wire's length
    for k in (7, 23):
        (xo, yo), (xi, yi) = pins[k]["out"], pins[k + 1]["in"]
        vertical = abs(yo) + LANE_E + abs(yi + LANE_E)
        x_turn = snap((plain - vertical + xo + xi) / 2)
        assert x_turn > max(xo, xi) + 0.5
        routes[k] = [(xo, yo), (xo, 0), (x_turn, 0), (x_turn, -LANE_E), (xi, -LANE_E), (xi, yi)]

    # lanes in met3, stubs and crossings in met2
    lengths = {}
    for k, points in routes.items():
        draw_route(top, points)
        for point in points[1:-1]:
            via2(top, *point)
        lengths[k] = path_length(points)

    # clear: the two rows' lines joined at the left end
    for y in (CLEAR_Y, -CLEAR_Y):
        box(top, MET1, -0.66, y - 0.085, 0, y + 0.085)
        via1(top, -0.5, y)
    box(top, MET2, -0.57, -CLEAR_Y, -0.43, CLEAR_Y)
    label(top, MET1, "clear", -0.3, CLEAR_Y)

    # supply straps at the left end
    vss_y = (-(HEIGHT + LOAD_HEIGHT), 0.0, HEIGHT + LOAD_HEIGHT)
    vdd_y = (-HEIGHT, HEIGHT)
    for y in vss_y + vdd_y:
        box(top, MET1, -2.4, y - RAIL, 0, y + RAIL)
    for net, x, ys in (("vss", -1.4, vss_y), ("vdd", -2.1, vdd_y)):
        box(top, MET2, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            square(top, VIA1, x, y, 0.15)
        label(top, MET2, net, x, 0.5 * (ys[0] + ys[1]))

    # ports and ring nodes, labelled in the top cell
    for stage_index, (row, slot) in where.items():
        label(top, MET1, f"tap{stage_index}", *pins[stage_index]["out"])
        for net, x in ((f"innerb{stage_index}", RISER_X[0] + 0.3), (f"tapb{stage_index}", RISER_X[1] - 0.3)):
            label(top, MET1, net, *to_global(row, slot, x, HEIGHT + LOAD_GATE_Y))
    label(top, MET1, "inj", *to_global("A", 0, INJ_X, INJ_Y))
    for name, k in (("lap_a", 15), ("lap_b", 31)):
        row, slot = where[k]
        label(top, MET1, name, *to_global(row, slot, LAP_X, HEIGHT + LAP_Y))
    return top, lengths


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--lengths", action="store_true", help="print the inter-stage wire lengths")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    stage_cell, entry_cell = stage(False), stage(True)
    for cell in (stage_cell, entry_cell):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")

    top, lengths = ring(stage_cell, entry_cell)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(folder / "ps_ring.gds")

    if arguments.lengths:
        print(f"cell {WIDTH:.2f} x {HEIGHT:.2f} um, finger widths "
              + ", ".join(f"{name} {SIZE[name][0]:g}" for name in STAGE_DEVICES))
        for k in sorted(lengths):
            print(f"tap{k:<2d} -> stage {(k + 1) % 32:2d}  {lengths[k]:7.3f} um")


if __name__ == "__main__":
    main()
