# ----------------------------------------------------------------------------
# ps_ring.py          Layout of the PS ring and its stage cells
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib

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
# Diffusion rows
# ----------------------------------------------------------------------------
END    = 0.29    # contacted run at the end of a strip, as the schematics assume
SHARED = 0.28    # contacted run between two gates of equal width
LVT_GAP = 0.60   # run between a low-Vt and a standard gate (lvtn.3b)
OPEN   = 0.21    # uncontacted run inside a series stack
BREAK  = 0.27
EDGE   = 0.14


def diffusion_row(items, start):
    """Place a row left to right. items: ('gate', name, length, width) or
    ('run', length, name) or ('break',). Returns gate spans and run spans."""
    gates, runs, x = {}, [], start
    for item in items:
        if item[0] == "gate":
            _, name, length, width = item
            gates[name] = (x, x + length, width)
            x += length
        elif item[0] == "run":
            runs.append((x, x + item[1], item[2]))
            x += item[1]
        else:
            runs.append(None)
            x += item[1] if len(item) > 1 else BREAK
    return gates, runs, x


def draw_devices(cell, gates, runs, items, aligned, base):
    """Diffusion of every device in a row, bottom-aligned (aligned=+1) or
    top-aligned (aligned=-1) on base. A shared run between devices of
    different widths keeps the wide part 0.075 um clear of the narrow gate."""
    sequence = []
    run_index = 0
    for item in items:
        if item[0] == "gate":
            sequence.append(("gate", item[1]))
        else:
            sequence.append(("run", run_index))
            run_index += 1
    for position, (kind, value) in enumerate(sequence):
        if kind != "gate":
            continue
        x0, x1, width = gates[value]
        left = runs[sequence[position - 1][1]] if position > 0 else None
        right = runs[sequence[position + 1][1]] if position + 1 < len(sequence) else None
        lo = left[0] if left else x0
        hi = right[1] if right else x1
        for neighbour, side in ((position - 2, "left"), (position + 2, "right")):
            if 0 <= neighbour < len(sequence) and sequence[neighbour][0] == "gate":
                other = gates[sequence[neighbour][1]]
                if other[2] < width:
                    if side == "left":
                        lo = other[1] + 0.075
                    else:
                        hi = other[0] - 0.075
        y0, y1 = (base, base + width) if aligned > 0 else (base - width, base)
        box(cell, DIFF, lo, y0, hi, y1)


# ----------------------------------------------------------------------------
# Cell frame: rails with their taps
# ----------------------------------------------------------------------------
RAIL = 0.24      # half width of a met1 rail


def rail(cell, width, y, kind):
    """A supply rail centred on y, over a p-tap (vss) or an n-tap (vdd).
    The n-tap stops 0.2 um short of the cell edges, which the n-well must
    pass by 0.18 um."""
    box(cell, MET1, 0, y - RAIL, width, y + RAIL)
    inset = 0.0 if kind == "vss" else 0.2
    box(cell, TAP, inset, y - 0.205, width - inset, y + 0.205)
    box(cell, LI, 0, y - 0.205, width, y + 0.205)
    box(cell, PSDM if kind == "vss" else NSDM, 0, y - 0.33, width, y + 0.33)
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
LVT_P, LVT_N, MIN_L = 0.35, 0.23, 0.15
HEIGHT   = 5.7     # vss rail at 0, vdd rail at HEIGHT
N_BOTTOM = 0.48    # nfets bottom-aligned
P_TOP    = 5.22    # pfets top-aligned
TAPER    = 2.86    # shared gate lines widen from the nfet to the pfet length here

# channel levels
CLEAR_Y = 1.62     # clear gate contact; tied-off gate contacts
CLEAR_LINE_Y = 0.9 # clear line, over the nfets and clear of the ring lanes
INNER_Y = 2.15     # inner line, node inverter gate contacts
OUT_Y   = 2.25     # out pin; out node inverter gate
IN_Y    = 2.70     # in pin; xp2t contact; inj in ps_entry

P_ITEMS = [("run", END, "inner_b"), ("gate", "bi", MIN_L, 0.42), ("run", LVT_GAP, "vdd"),
           ("gate", "g1", LVT_P, 2.125), ("run", OPEN, "mid"), ("gate", "in", LVT_P, 2.125),
           ("run", END, "inner"), ("break",),
           ("run", END, "vdd"), ("gate", "v2", LVT_P, 1.89), ("run", OPEN, "mid2"),
           ("gate", "inner", LVT_P, 1.89), ("run", END, "out"), ("break", BREAK + 0.21),
           ("run", END, "vdd"), ("gate", "bo", MIN_L, 0.42), ("run", END, "out_b")]

P_GATES, P_RUNS, P_END = diffusion_row(P_ITEMS, EDGE)
WIDTH = snap(P_END + EDGE)


def centre(span):
    return (span[0] + span[1]) / 2


GATE_X = {name: centre(span) for name, span in P_GATES.items()}


def n_items():
    """The nfet row, with gates under the pfet gates of the same net."""
    bi, g1, gin, inner, bo = (GATE_X[name] for name in ("bi", "g1", "in", "inner", "bo"))
    half = MIN_L / 2
    cl = inner + LVT_N / 2 + LVT_GAP + half
    return [("run", bi - half - EDGE, "inner_b"), ("gate", "bi", MIN_L, 0.42),
            ("run", g1 - LVT_N / 2 - bi - half, "vss"), ("gate", "g1", LVT_N, 0.70),
            ("run", gin - g1 - LVT_N, "inner"), ("gate", "in", LVT_N, 0.70),
            ("run", inner - gin - LVT_N, "vss"), ("gate", "inner", LVT_N, 0.645),
            ("run", LVT_GAP, "out"), ("gate", "cl", MIN_L, 0.84),
            ("run", bo - cl - MIN_L, "vss"), ("gate", "bo", MIN_L, 0.42),
            ("run", END, "out_b")]


N_ITEMS = n_items()
N_GATES, N_RUNS, _ = diffusion_row(N_ITEMS, EDGE)
X_IN = snap(GATE_X["in"] - 0.03)       # in pin, on the poly contact of the in gate
X_OUT = snap(centre(P_RUNS[7]))        # out pin, on the drain strap


def run_contact_x(runs, index, wide_side):
    start, stop, _ = runs[index]
    if wide_side == "right":
        start += 0.075
    elif wide_side == "left":
        stop -= 0.075
    return snap((start + stop) / 2)


def stage(entry):
    cell = gdstk.Cell("ps_entry" if entry else "ps_stage")
    second = "loop" if entry else "in"
    rail(cell, WIDTH, 0, "vss")
    rail(cell, WIDTH, HEIGHT, "vdd")
    box(cell, NWELL, -0.05, P_TOP - 2.125 - 0.18, WIDTH + 0.05, HEIGHT + 0.385)
    box(cell, NSDM, 0, N_BOTTOM - 0.125, WIDTH, N_BOTTOM + 0.84 + 0.125)
    box(cell, PSDM, 0, P_TOP - 2.125 - 0.125, WIDTH, P_TOP + 0.125)
    g1, inner = N_GATES["g1"], N_GATES["inner"]
    box(cell, LVTN, g1[0] - 0.18, N_BOTTOM - 0.18, inner[1] + 0.18, N_BOTTOM + 0.70 + 0.18)
    pg1, pinner = P_GATES["g1"], P_GATES["inner"]
    box(cell, LVTN, pg1[0] - 0.18, P_TOP - 2.125 - 0.18, pinner[1] + 0.18, P_TOP + 0.18)

    # devices
    draw_devices(cell, P_GATES, [r for r in P_RUNS if r], [i for i in P_ITEMS if i[0] != "break"], -1, P_TOP)
    draw_devices(cell, N_GATES, N_RUNS, N_ITEMS, +1, N_BOTTOM)

    # gate lines
    bottom, top = N_BOTTOM - 0.13, P_TOP + 0.13
    for name in ("bi", "bo"):
        x0, x1, _ = P_GATES[name]
        box(cell, POLY, x0, bottom, x1, top)
    for name in ("g1", "in", "inner"):
        nx0, nx1, _ = N_GATES[name]
        px0, px1, _ = P_GATES[name]
        box(cell, POLY, nx0, bottom, nx1, TAPER)
        box(cell, POLY, px0, TAPER, px1, top)
    x0, x1, _ = P_GATES["v2"]
    box(cell, POLY, x0, IN_Y - 0.165, x1, top)
    x0, x1, _ = N_GATES["cl"]
    box(cell, POLY, x0, bottom, x1, CLEAR_Y)

    # nfet contacts
    n_x = [snap(centre(run[:2])) for run in N_RUNS]
    n_x[1] = run_contact_x(N_RUNS, 1, "right")     # vss, xbin | xnt
    n_x[4] = X_OUT                                 # out, xn2 | xcl
    n_x[5] = run_contact_x(N_RUNS, 5, "left")      # vss, xcl | xbon
    n_width = {0: 0.42, 1: 0.70, 2: 0.70, 4: 0.645, 5: 0.84, 6: 0.42}
    for index, width in n_width.items():
        contacts(cell, n_x[index], N_BOTTOM, width)

    # the long vss run gets a contact beside xn1 and one under xp2t's gate tie
    vss_near = snap(N_RUNS[3][0] + 0.14)
    vss_tie = snap(GATE_X["v2"])
    for x in (vss_near, vss_tie):
        contacts(cell, x, N_BOTTOM, 0.645)
    for x in (n_x[1], n_x[5], vss_near):
        li_strip(cell, x, 0, N_BOTTOM + 0.3)
    li_strip(cell, vss_tie, 0, IN_Y + 0.175)

    # pfet contacts
    p_runs = [r for r in P_RUNS if r]
    p_x = [snap(centre(r)) for r in p_runs]
    p_x[1] = run_contact_x(p_runs, 1, "right")     # vdd, xbip | xpt
    p_width = [0.42, 2.125, 2.125, 2.125, 1.89, 1.89, 1.89, 0.42, 0.42]
    for index, x in enumerate(p_x):
        if p_runs[index][2] not in ("mid", "mid2"):
            contacts(cell, x, P_TOP - p_width[index], p_width[index])
    for index in (1, 4, 7):
        li_strip(cell, p_x[index], P_TOP - 0.4, HEIGHT)

    # node inverter outputs and out: straps from the nfet to the pfet drain
    for x in (n_x[0], X_OUT, n_x[6]):
        li_strip(cell, x, N_BOTTOM + 0.1, P_TOP - 0.1)

    # tied-off gates
    if entry:
        poly_contact(cell, GATE_X["g1"] - 0.06, IN_Y)
        mcon(cell, GATE_X["g1"] - 0.06, IN_Y, tall=True)
        label(cell, MET1, "inj", GATE_X["g1"] - 0.06, IN_Y)
    else:
        poly_contact(cell, GATE_X["g1"] - 0.06, CLEAR_Y)
        box(cell, LI, n_x[1] - 0.085, CLEAR_Y - 0.175, GATE_X["g1"] - 0.06, CLEAR_Y + 0.175)
        li_strip(cell, n_x[1], 0, CLEAR_Y + 0.085)
    poly_contact(cell, vss_tie, IN_Y)

    # inner: nfet drain, pfet drain, node inverter gate, second gate
    bi_x, inner_x = GATE_X["bi"] + 0.12, GATE_X["inner"] - 0.09
    poly_contact(cell, bi_x, INNER_Y)
    poly_contact(cell, inner_x, INNER_Y)
    li_strip(cell, n_x[2], N_BOTTOM + 0.1, INNER_Y + 0.165)
    li_strip(cell, p_x[3], INNER_Y - 0.165, P_TOP - 0.1)
    for x in (bi_x, n_x[2], p_x[3], inner_x):
        mcon(cell, x, INNER_Y)
    box(cell, MET1, bi_x, INNER_Y - 0.085, inner_x, INNER_Y + 0.085)
    label(cell, MET1, "inner", (bi_x + inner_x) / 2, INNER_Y)

    # out: drain strap, node inverter gate and the pin
    bo_x = GATE_X["bo"] - 0.12
    poly_contact(cell, bo_x, OUT_Y)
    box(cell, LI, X_OUT, OUT_Y - 0.085, bo_x, OUT_Y + 0.085)
    mcon(cell, X_OUT, OUT_Y, tall=True)
    label(cell, MET1, "out", X_OUT, OUT_Y)

    # in
    poly_contact(cell, X_IN, IN_Y)
    mcon(cell, X_IN, IN_Y, tall=True)
    label(cell, MET1, second, X_IN, IN_Y)

    # clear
    cl_x = snap(centre(N_GATES["cl"]) + 0.08)
    poly_contact(cell, cl_x, CLEAR_Y)
    mcon(cell, cl_x, CLEAR_Y)
    box(cell, MET1, cl_x - 0.085, CLEAR_LINE_Y, cl_x + 0.085, CLEAR_Y)
    box(cell, MET1, 0, CLEAR_LINE_Y - 0.085, WIDTH, CLEAR_LINE_Y + 0.085)
    label(cell, MET1, "clear", WIDTH / 2, CLEAR_LINE_Y)

    # node inverter outputs rise to the loads in met2
    for x, net in ((n_x[0], "inner_b"), (n_x[6], "out_b")):
        mcon(cell, x, P_TOP - 0.21)
        via1(cell, x, P_TOP - 0.21)
        box(cell, MET2, x - 0.07, P_TOP - 0.34, x + 0.07, HEIGHT)
        label(cell, MET2, net, x, HEIGHT - 0.3)

    # npc over the poly contacts
    box(cell, NPC, 0, CLEAR_Y - 0.2, WIDTH, IN_Y + 0.2)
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

LOAD_ITEMS = [("run", END, "vdd"),
              ("gate", "kp0", MIN_L, 0.42), ("run", SHARED, "vdd"), ("gate", "kp1", MIN_L, 0.42),
              ("run", SHARED, "vdd"), ("gate", "kp2", MIN_L, 0.42), ("run", SHARED, "vdd"),
              ("gate", "kp3", MIN_L, 0.42), ("run", END, "vdd"),
              ("break",), ("run", END, "vdd"), ("gate", "gp", MIN_L, 0.84), ("run", END, "vdd"),
              ("break",), ("run", END, "vdd"), ("gate", "hp", MIN_L, 0.84), ("run", END, "lap")]
LOAD_GATES, LOAD_RUNS, _ = diffusion_row(LOAD_ITEMS, EDGE)
LAP_X = snap(centre(LOAD_RUNS[-1][:2]))
RISER_X = (snap(centre(N_RUNS[0][:2])), snap(centre(N_RUNS[6][:2])))


def load(lap):
    cell = gdstk.Cell("ps_ring_lap" if lap else "ps_ring_load")
    rail(cell, WIDTH, 0, "vdd")
    rail(cell, WIDTH, LOAD_HEIGHT, "vss")
    box(cell, NWELL, -0.05, -0.385, WIDTH + 0.05, LOAD_P + 0.84 + 0.18)
    box(cell, PSDM, 0, LOAD_P - 0.125, WIDTH, LOAD_P + 0.84 + 0.125)
    box(cell, NSDM, 0, LOAD_N - 0.125, WIDTH, LOAD_N + 1.0 + 0.125)
    box(cell, NPC, 0, LOAD_GATE_Y - 0.2, WIDTH, LOAD_GATE_Y + 0.2)

    # pfets: xkp x4 and xgp on innerb, xhp or the lap pfet on tapb
    gates, runs = LOAD_GATES, [run for run in LOAD_RUNS if run]
    draw_devices(cell, gates, runs, [item for item in LOAD_ITEMS if item[0] != "break"], +1, LOAD_P)
    gate_x = {name: centre(span) for name, span in gates.items()}
    for index, (start, stop, net) in enumerate(runs):
        x = snap((start + stop) / 2)
        width = 0.42 if index < 5 else 0.84
        low, high = contacts(cell, x, LOAD_P, width)
        if net == "vdd" or not lap:
            li_strip(cell, x, 0, high)
        else:
            lap_high = high

    # nfets: xkn and xgn under two of the innerb gates, xhn or the lap nfet under tapb
    n_devices = (("kp0", 1.0, "vss"), ("kp3", 0.42, "vss"), ("hp", 0.42, "lap"))
    for name, width, drain in n_devices:
        x = gate_x[name]
        left, right = x - MIN_L / 2 - END, x + MIN_L / 2 + END
        box(cell, DIFF, left, LOAD_N, right, LOAD_N + width)
        for run_x, net in ((left + END / 2, "vss"), (right - END / 2, drain)):
            run_x = snap(run_x)
            low, high = contacts(cell, run_x, LOAD_N, width)
            if net == "vss" or not lap:
                li_strip(cell, run_x, low, LOAD_HEIGHT)
            else:
                lap_low = low

    # gates; every innerb gate joins one poly bar in the channel
    n_top = {name: LOAD_N + width + 0.13 for name, width, _ in n_devices}
    for name, (x0, x1, _) in gates.items():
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
# tile c, so the ring runs along A to the right and back along B.
LANE_L = 1.8       # ring lanes of even and odd slots, above row A's vss rail
LANE_R = 3.15
SEAM_LOW = 0.9     # loop-closing wire under the B row's lanes
SEAM_MET4 = 0.45
SEAM_X = snap((X_IN + X_OUT) / 2 - 0.1)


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
    lane = LANE_R if slot % 2 else LANE_L
    return lane if row == "A" else -lane


def ring(stage_cell, entry_cell):
    top = gdstk.Cell("ps_ring")
    dummy, lap = load(False), load(True)
    where = location()
    lengths = {}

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

    # the plain wires: stub, lane, stub
    routes = {}
    for k in range(32):
        following = (k + 1) % 32
        row, slot = where[k]
        if k in (7, 15, 23, 31):
            continue
        lane = lane_of(row, slot)
        (xo, yo), (xi, yi) = pins[k]["out"], pins[following]["in"]
        routes[k] = [(xo, yo), (xo, lane), (xi, lane), (xi, yi)]
    plain = path_length(routes[0])

    # the turns at the right end: a loop out past the slot to match the length
    for k in (7, 23):
        row, slot = where[k]
        lane = lane_of(row, slot)
        (xo, yo), (xi, yi) = pins[k]["out"], pins[k + 1]["in"]
        vertical = abs(yo - lane) + 2 * abs(lane) + abs(yi + lane)
        x_turn = snap((plain - vertical + xo + xi) / 2)
        routes[k] = [(xo, yo), (xo, lane), (x_turn, lane), (x_turn, -lane), (xi, -lane), (xi, yi)]

    # lane segments in met3, stubs in met2
    for k, points in routes.items():
        wire(top, MET2, 0.14, points[:2])
        wire(top, MET2, 0.14, points[-2:])
        wire(top, MET3, 0.3, points[1:-1])
        for point in (points[1], points[-2]):
            via2(top, *point)
        lengths[k] = path_length(points)

    # tap31 to stage 0: up from the B row under its lanes, then along lane L
    (xo, yo), (xi, yi) = pins[31]["out"], pins[0]["in"]
    points = [(xo, yo), (xo, -SEAM_LOW), (SEAM_X, -SEAM_LOW), (SEAM_X, LANE_L), (xi, LANE_L), (xi, yi)]
    wire(top, MET2, 0.14, points[:2])
    wire(top, MET3, 0.3, points[1:-1])
    wire(top, MET2, 0.14, points[-2:])
    via2(top, *points[1])
    via2(top, *points[-2])
    lengths[31] = path_length(points)

    # tap15 to stage 16: a met4 run over the vss rail crosses the tap31 wire
    (xo, yo), (xi, yi) = pins[15]["out"], pins[16]["in"]
    points = [(xo, yo), (xo, SEAM_MET4), (xi, SEAM_MET4), (xi, yi)]
    wire(top, MET2, 0.14, points[:2])
    wire(top, MET4, 0.3, points[1:3])
    wire(top, MET2, 0.14, points[2:])
    for x, y in points[1:3]:
        via2(top, x, y)
        via3(top, x, y)
    lengths[15] = path_length(points)

    # clear: the two rows' lines joined at the left end
    for y in (CLEAR_LINE_Y, -CLEAR_LINE_Y):
        box(top, MET1, -0.66, y - 0.085, 0, y + 0.085)
        via1(top, -0.5, y)
    box(top, MET2, -0.57, -CLEAR_LINE_Y, -0.43, CLEAR_LINE_Y)
    label(top, MET1, "clear", -0.3, CLEAR_LINE_Y)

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
    label(top, MET1, "inj", *to_global("A", 0, GATE_X["g1"] - 0.06, IN_Y))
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
        for k in sorted(lengths):
            print(f"tap{k:<2d} -> stage {(k + 1) % 32:2d}  {lengths[k]:7.3f} um")


if __name__ == "__main__":
    main()
