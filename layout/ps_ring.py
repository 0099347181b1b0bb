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

# ----------------------------------------------------------------------------
# Cell frame (um)
# ----------------------------------------------------------------------------
HEIGHT      = 9.0     # row pitch; vss rail at the bottom, vdd rail at the top
RAIL        = 0.48
N_BOTTOM    = 1.3     # lower edge of every nfet
P_BOTTOM    = 6.05    # lower edge of every pfet
VSS_PAD_Y   = 0.945   # poly contacts of gates tied to vss
REGION      = 0.8     # source and drain run
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3

# met2 tracks of the channel between the nfet and pfet rows
TRACKS = ["clear", "out_b", "out", "inner", "inner_b", "in", "inj"]
TRACK_Y = {name: 2.6 + TRACK_PITCH * index for index, name in enumerate(TRACKS)}
TRACK_Y["loop"] = TRACK_Y["in"]
TRACK_Y["lap"] = TRACK_Y["out"]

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


def to_met2(cell, x, y):
    """mcon, met1 pad and via1 on a li1 shape at (x, y)."""
    box(cell, LI, x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    square(cell, MCON, x, y, 0.17)
    square(cell, MET1, x, y, 0.32)
    square(cell, VIA1, x, y, 0.15)


def gate_contact(cell, x, y, width):
    """Poly pad with licon, li1 pad and the stack up to met2."""
    box(cell, POLY, x - max(width / 2, 0.135), y - 0.165, x + max(width / 2, 0.135), y + 0.165)
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    to_met2(cell, x, y)


def contacts(cell, x, bottom, width):
    """A column of licons across a diffusion run, with its li1 strip."""
    count = max(1, int((width - 0.08 + 0.17) / 0.34 + 1e-6))
    first = bottom + width / 2 - 0.17 * (count - 1)
    for index in range(count):
        square(cell, LICON, x, first + 0.34 * index, 0.17)
    low = min(bottom, snap(first) - 0.165)
    high = max(bottom + width, snap(first + 0.34 * (count - 1)) + 0.165)
    box(cell, LI, x - 0.085, low, x + 0.085, high)


def mos(cell, x0, bottom, width, items):
    """One diffusion strip. items: ('r', contacted) for a source or drain run
    and ('g', length) for a gate; returns the centres of runs and gates."""
    runs, gates, x = [], [], x0
    for kind, value in items:
        if kind == "r":
            centre = x + REGION / 2
            runs.append(centre)
            if value:
                contacts(cell, centre, bottom, width)
            x += REGION
        else:
            gates.append(x + value / 2)
            x += value
    box(cell, DIFF, x0, bottom, x, bottom + width)
    return runs, gates


def poly(cell, x, y0, y1, width):
    box(cell, POLY, x - width / 2, y0, x + width / 2, y1)


def li_strip(cell, x, y0, y1):
    box(cell, LI, x - 0.085, y0, x + 0.085, y1)


# ----------------------------------------------------------------------------
# Rails, wells and implants of a row cell
# ----------------------------------------------------------------------------
def frame(cell, width, lvt_x=None):
    box(cell, MET1, 0, 0, width, RAIL)
    box(cell, MET1, 0, HEIGHT - RAIL, width, HEIGHT)
    box(cell, TAP, 0, 0, width, 0.41)
    # the n-tap stops short of the cell edges, which the n-well must pass by 0.18
    box(cell, TAP, 0.2, HEIGHT - 0.41, width - 0.2, HEIGHT)
    box(cell, LI, 0, 0, width, 0.41)
    box(cell, LI, 0, HEIGHT - 0.41, width, HEIGHT)
    count = int((width - 0.9) / 0.5) + 1
    for index in range(count):
        x = 0.45 + 0.5 * index
        for y in (0.205, HEIGHT - 0.205):
            square(cell, LICON, x, y, 0.17)
            square(cell, MCON, x, y, 0.17)
    box(cell, NWELL, 0, 5.8, width, HEIGHT + 0.2)
    box(cell, PSDM, 0, -0.13, width, 0.54)
    box(cell, NSDM, 0, 1.17, width, 2.43)
    box(cell, PSDM, 0, 5.92, width, 8.4)
    box(cell, NSDM, 0, 8.4, width, HEIGHT + 0.13)
    if lvt_x:
        box(cell, LVTN, lvt_x[0], 1.1, lvt_x[1], 2.2)
        box(cell, LVTN, lvt_x[0], 5.8, lvt_x[1], 8.4)


def vss_gate(cell, x):
    """Gate tied to vss: poly pad under the nfet row, li1 down to the rail."""
    box(cell, POLY, x - 0.135, VSS_PAD_Y - 0.165, x + 0.135, VSS_PAD_Y + 0.165)
    square(cell, LICON, x, VSS_PAD_Y, 0.17)
    li_strip(cell, x, 0, VSS_PAD_Y + 0.175)
    box(cell, NPC, x - 0.185, VSS_PAD_Y - 0.185, x + 0.185, VSS_PAD_Y + 0.185)


def tracks(cell, spans, labels=True):
    for net, (x0, x1) in spans.items():
        y = TRACK_Y[net]
        box(cell, MET2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        if labels:
            label(cell, MET2, net, (x0 + x1) / 2, y)


# ----------------------------------------------------------------------------
# Stage cell: ps_stage, or ps_entry with inj and loop
# ----------------------------------------------------------------------------
LVT_P, LVT_N = 0.35, 0.23
STAGE_WIDTH = 12.7
LANE_EVEN = STAGE_WIDTH - 2.5   # stage-local x of the ring lanes
LANE_ODD  = STAGE_WIDTH - 3.3
LANE_CLEAR = STAGE_WIDTH - 6.0


def stage(entry):
    cell = gdstk.Cell("ps_entry" if entry else "ps_stage")
    second = "loop" if entry else "in"
    frame(cell, STAGE_WIDTH, lvt_x=(0.0, 7.1))
    points = {net: [] for net in ("clear", "out_b", "out", "inner", "inner_b", second, "inj")}
    mid = 3.35   # poly narrows from the pfet length to the nfet length below this

    # first gate: xpt/xpi, xp1/xpl over xnt/xni, xn1/xnl
    runs, gates = mos(cell, 0.3, P_BOTTOM, 2.125,
                      [("r", True), ("g", LVT_P), ("r", False), ("g", LVT_P), ("r", True)])
    li_strip(cell, runs[0], P_BOTTOM, HEIGHT)
    li_strip(cell, runs[2], TRACK_Y["inner"], P_BOTTOM)
    to_met2(cell, runs[2], TRACK_Y["inner"])
    points["inner"].append(runs[2])
    a, b = gates
    left, right = a - LVT_N / 2 - REGION, b + LVT_N / 2 + REGION
    box(cell, DIFF, left, N_BOTTOM, right, N_BOTTOM + 0.70)
    middle = (a + b) / 2
    for x in (left + REGION / 2, middle, right - REGION / 2):
        contacts(cell, x, N_BOTTOM, 0.70)
    li_strip(cell, middle, N_BOTTOM, TRACK_Y["inner"])
    to_met2(cell, middle, TRACK_Y["inner"])
    points["inner"].append(middle)
    for x in (left + REGION / 2, right - REGION / 2):
        li_strip(cell, x, 0, N_BOTTOM + 0.70)
    for x in (a, b):
        poly(cell, x, mid, P_BOTTOM + 2.125 + 0.13, LVT_P)
    if entry:
        poly(cell, a, N_BOTTOM - 0.13, mid, LVT_N)
        gate_contact(cell, a, TRACK_Y["inj"], LVT_P)
        points["inj"].append(a)
    else:
        poly(cell, a, VSS_PAD_Y, mid, LVT_N)
        vss_gate(cell, a)
    poly(cell, b, N_BOTTOM - 0.13, mid, LVT_N)
    gate_contact(cell, b, TRACK_Y[second], LVT_P)
    points[second].append(b)

    # second gate: xp2t, xp2 over xn2
    runs, gates = mos(cell, 3.8, P_BOTTOM, 1.89,
                      [("r", True), ("g", LVT_P), ("r", False), ("g", LVT_P), ("r", True)])
    li_strip(cell, runs[0], P_BOTTOM, HEIGHT)
    li_strip(cell, runs[2], TRACK_Y["out"], P_BOTTOM)
    to_met2(cell, runs[2], TRACK_Y["out"])
    points["out"].append(runs[2])
    c, d = gates
    poly(cell, c, mid, P_BOTTOM + 1.89 + 0.13, LVT_P)
    poly(cell, c, VSS_PAD_Y, mid, LVT_N)
    vss_gate(cell, c)
    poly(cell, d, mid, P_BOTTOM + 1.89 + 0.13, LVT_P)
    poly(cell, d, N_BOTTOM - 0.13, mid, LVT_N)
    gate_contact(cell, d, TRACK_Y["inner"], LVT_P)
    points["inner"].append(d)
    left = d - LVT_N / 2 - 0.6
    box(cell, DIFF, left, N_BOTTOM, d + LVT_N / 2 + REGION, N_BOTTOM + 0.645)
    drain, source = left + 0.3, d + LVT_N / 2 + REGION / 2
    for x in (drain, source):
        contacts(cell, x, N_BOTTOM, 0.645)
    li_strip(cell, drain, N_BOTTOM, TRACK_Y["out"])
    to_met2(cell, drain, TRACK_Y["out"])
    points["out"].append(drain)
    li_strip(cell, source, 0, N_BOTTOM + 0.645)

    # node inverters: xbip, xbop over xbin, xbon
    items = [("r", True), ("g", 0.15), ("r", True), ("g", 0.15), ("r", True)]
    p_runs, gates = mos(cell, 7.5, P_BOTTOM, 0.42, items)
    n_runs, _ = mos(cell, 7.5, N_BOTTOM, 0.42, items)
    li_strip(cell, p_runs[1], P_BOTTOM, HEIGHT)
    li_strip(cell, n_runs[1], 0, N_BOTTOM + 0.42)
    for x, net in ((p_runs[0], "inner_b"), (p_runs[2], "out_b")):
        li_strip(cell, x, N_BOTTOM, P_BOTTOM + 0.42)
        to_met2(cell, x, TRACK_Y[net])
        points[net].append(x)
    for x, net in zip(gates, ("inner", "out")):
        poly(cell, x, N_BOTTOM - 0.13, P_BOTTOM + 0.42 + 0.13, 0.15)
        gate_contact(cell, x, TRACK_Y[net], 0.15)
        points[net].append(x)

    # clear device xcl
    runs, gates = mos(cell, 10.6, N_BOTTOM, 0.84, [("r", True), ("g", 0.15), ("r", True)])
    li_strip(cell, runs[0], N_BOTTOM, TRACK_Y["out"])
    to_met2(cell, runs[0], TRACK_Y["out"])
    points["out"].append(runs[0])
    li_strip(cell, runs[1], 0, N_BOTTOM + 0.84)
    poly(cell, gates[0], N_BOTTOM - 0.13, TRACK_Y["clear"], 0.15)
    gate_contact(cell, gates[0], TRACK_Y["clear"], 0.15)
    points["clear"].append(gates[0])

    # met2 tracks; the ring's lanes land on in, out and clear
    for net in (second, "out"):
        points[net] += [LANE_EVEN, LANE_ODD]
    points["clear"].append(LANE_CLEAR)
    spans = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in points.items() if xs}
    spans["inner_b"] = (0.0, STAGE_WIDTH)
    spans["out_b"] = (0.0, STAGE_WIDTH)
    tracks(cell, spans)
    box(cell, NPC, 0, TRACK_Y["clear"] - 0.185, STAGE_WIDTH, TRACK_Y["inj"] + 0.185)
    label(cell, MET1, "vss", STAGE_WIDTH / 2, RAIL / 2)
    label(cell, MET1, "vdd", STAGE_WIDTH / 2, HEIGHT - RAIL / 2)
    return cell


# ----------------------------------------------------------------------------
# Node inverter loads of the ring (dummies, or a lap output)
# ----------------------------------------------------------------------------
LOAD_WIDTH = 9.3


def load(lap):
    cell = gdstk.Cell("ps_ring_lap" if lap else "ps_ring_load")
    frame(cell, LOAD_WIDTH)

    # xkp x4 and xgp on innerb, xhp or the lap pfet on tapb
    runs, kp = mos(cell, 0.3, P_BOTTOM, 0.42,
                   [("r", True), ("g", 0.15)] * 4 + [("r", True)])
    for x in runs:
        li_strip(cell, x, P_BOTTOM, HEIGHT)
    runs, gp = mos(cell, 5.2, P_BOTTOM, 0.84, [("r", True), ("g", 0.15), ("r", True)])
    for x in runs:
        li_strip(cell, x, P_BOTTOM, HEIGHT)
    runs, hp = mos(cell, 7.25, P_BOTTOM, 0.84, [("r", True), ("g", 0.15), ("r", True)])
    li_strip(cell, runs[0], P_BOTTOM, HEIGHT)
    drain_x = runs[1]

    # xkn and xgn on innerb, xhn or the lap nfet on tapb
    runs, kn = mos(cell, kp[0] - 0.075 - REGION, N_BOTTOM, 1.0, [("r", True), ("g", 0.15), ("r", True)])
    for x in runs:
        li_strip(cell, x, 0, N_BOTTOM + 1.0)
    runs, gn = mos(cell, kp[3] - 0.075 - REGION, N_BOTTOM, 0.42, [("r", True), ("g", 0.15), ("r", True)])
    for x in runs:
        li_strip(cell, x, 0, N_BOTTOM + 0.42)
    runs, hn = mos(cell, hp[0] - 0.075 - REGION, N_BOTTOM, 0.42, [("r", True), ("g", 0.15), ("r", True)])
    li_strip(cell, runs[0], 0, N_BOTTOM + 0.42)

    if lap:
        li_strip(cell, drain_x, N_BOTTOM, P_BOTTOM + 0.84)
        to_met2(cell, drain_x, TRACK_Y["lap"])
    else:
        li_strip(cell, drain_x, P_BOTTOM, HEIGHT)
        li_strip(cell, drain_x, 0, N_BOTTOM + 0.42)

    # gates
    top = P_BOTTOM + 0.13
    for x in (kp[0], kp[3]):
        poly(cell, x, N_BOTTOM - 0.13, P_BOTTOM + 0.42 + 0.13, 0.15)
    for x in (kp[1], kp[2]):
        poly(cell, x, TRACK_Y["inner_b"], top + 0.42, 0.15)
    poly(cell, gp[0], TRACK_Y["inner_b"], top + 0.84, 0.15)
    poly(cell, hp[0], N_BOTTOM - 0.13, top + 0.84, 0.15)
    for x in kp + gp:
        gate_contact(cell, x, TRACK_Y["inner_b"], 0.15)
    gate_contact(cell, hp[0], TRACK_Y["out_b"], 0.15)

    spans = {"inner_b": (kp[0] - 0.3, LOAD_WIDTH), "out_b": (hp[0] - 0.3, LOAD_WIDTH)}
    if lap:
        spans["lap"] = (drain_x - 0.3, drain_x + 0.3)
    tracks(cell, spans, labels=False)
    box(cell, NPC, 0, TRACK_Y["out_b"] - 0.185, LOAD_WIDTH, TRACK_Y["inner_b"] + 0.185)
    return cell


# ----------------------------------------------------------------------------
# Gap between the columns: rails, wells and the supply straps
# ----------------------------------------------------------------------------
GAP = 2.0


def gap():
    cell = gdstk.Cell("ps_ring_gap")
    frame(cell, GAP)
    return cell


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
COLUMN = LOAD_WIDTH + STAGE_WIDTH
MIRROR = 2 * COLUMN + GAP     # column B is column A mirrored about MIRROR / 2


def row_of(stage_index):
    """Stages 0 to 7 on even rows going down, 8 to 15 on odd rows coming back."""
    k = stage_index % 16
    return 2 * k if k < 8 else 2 * (15 - k) + 1


def track_y(row, net):
    """Absolute y of a track in a row; odd rows are flipped."""
    if row % 2 == 0:
        return -(row + 1) * HEIGHT + TRACK_Y[net]
    return -row * HEIGHT - TRACK_Y[net]


def place(top, cell, row, column, x):
    if column == 0:
        if row % 2 == 0:
            top.add(gdstk.Reference(cell, (x, -(row + 1) * HEIGHT)))
        else:
            top.add(gdstk.Reference(cell, (x, -row * HEIGHT), x_reflection=True))
    else:
        if row % 2 == 0:
            top.add(gdstk.Reference(cell, (MIRROR - x, -(row + 1) * HEIGHT), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (MIRROR - x, -row * HEIGHT), rotation=math.pi))


def lane_x(column, local):
    x = LOAD_WIDTH + local
    return x if column == 0 else MIRROR - x


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET3, x, y, 0.4)


def via3(cell, x, y):
    square(cell, VIA3, x, y, 0.2)
    square(cell, MET3, x, y, 0.4)
    square(cell, MET4, x, y, 0.4)


def met3(cell, x, y0, y1):
    box(cell, MET3, x - 0.17, y0, x + 0.17, y1)


def met4(cell, x0, y0, x1, y1):
    box(cell, MET4, min(x0, x1) - 0.2, min(y0, y1) - 0.2, max(x0, x1) + 0.2, max(y0, y1) + 0.2)


def ring(stage_cell, entry_cell):
    top = gdstk.Cell("ps_ring")
    dummy, lap, filler = load(False), load(True), gap()
    lengths = {}

    # cells
    for k in range(32):
        row, column = row_of(k), k // 16
        place(top, entry_cell if k == 0 else stage_cell, row, column, LOAD_WIDTH)
        place(top, lap if k in (15, 31) else dummy, row, column, 0.0)
    for row in range(16):
        place(top, filler, row, 0, COLUMN)

    # inter-stage wires in the two lanes of each column
    for k in range(32):
        following = (k + 1) % 32
        row, column = row_of(k), k // 16
        y0, y1 = track_y(row, "out"), track_y(row_of(following), "in")
        if following % 16 == 0:
            continue
        local = LANE_EVEN if k % 16 <= 7 else LANE_ODD
        x = lane_x(column, local)
        via2(top, x, y0)
        via2(top, x, y1)
        if k % 16 == 7:
            # the turn at the bottom is one row short; a met4 detour makes
            # up the difference so that every wire has the same length
            detour = (2 * HEIGHT - (TRACK_Y["in"] - TRACK_Y["out"]) - (y0 - y1)) / 2
            outward = -1 if column == 0 else 1
            ya, yb = -(row + 1) * HEIGHT + 1.0, -(row + 1) * HEIGHT - 1.0
            met3(top, x, ya, y0)
            met3(top, x, y1, yb)
            via3(top, x, ya)
            via3(top, x, yb)
            xm = x + outward * detour
            met4(top, x, ya, xm, ya)
            met4(top, xm, yb, xm, ya)
            met4(top, x, yb, xm, yb)
            lengths[k] = (y0 - y1) + 2 * detour
        else:
            met3(top, x, min(y0, y1), max(y0, y1))
            lengths[k] = abs(y0 - y1)

    # the two wires that cross between the columns (tap15 and tap31)
    for k, level in ((15, 4.35), (31, 5.05)):
        column = k // 16
        x_from, x_to = lane_x(column, LANE_ODD), lane_x(1 - column, LANE_EVEN)
        y0, y1 = track_y(row_of(k), "out"), track_y(0, "in")
        ym = -HEIGHT + level
        via2(top, x_from, y0)
        via2(top, x_to, y1)
        met3(top, x_from, y0, ym)
        # carried past the via so that the short piece meets the met3 area rule
        met3(top, x_to, ym, y1 + 0.45)
        via3(top, x_from, ym)
        via3(top, x_to, ym)
        met4(top, x_from, ym, x_to, ym)
        lengths[k] = abs(ym - y0) + abs(x_to - x_from) + abs(y1 - ym)

    # clear: one lane in each column, joined above the top row
    for column in (0, 1):
        x = lane_x(column, LANE_CLEAR)
        for row in range(16):
            via2(top, x, track_y(row, "clear"))
        met3(top, x, track_y(15, "clear"), 1.2)
    box(top, MET3, lane_x(0, LANE_CLEAR) - 0.17, 0.8, lane_x(1, LANE_CLEAR) + 0.17, 1.2)

    # supply straps in the gap
    for net, x in (("vss", COLUMN + 0.6), ("vdd", COLUMN + 1.4)):
        box(top, MET2, x - 0.2, -16 * HEIGHT, x + 0.2, 0)
        for boundary in range(17):
            y = -boundary * HEIGHT
            if (boundary % 2 == 1) == (net == "vss"):
                for offset in (-0.17, 0.17):
                    if -16 * HEIGHT < y + offset < 0:
                        square(top, VIA1, x, y + offset, 0.15)
        label(top, MET2, net, x, -8 * HEIGHT)

    # ports and the ring nodes, labelled on their tracks at the inner edge
    for k in range(32):
        row, column = row_of(k), k // 16
        edge = COLUMN - 0.3 if column == 0 else MIRROR - COLUMN + 0.3
        label(top, MET2, f"tapb{k}", edge, track_y(row, "out_b"))
        label(top, MET2, f"innerb{k}", edge, track_y(row, "inner_b"))
        label(top, MET2, f"tap{k}", lane_x(column, LANE_EVEN), track_y(row, "out"))
    label(top, MET2, "inj", LOAD_WIDTH + 1.275, track_y(0, "inj"))
    label(top, MET3, "clear", MIRROR / 2, 1.0)
    for name, k in (("lap_a", 15), ("lap_b", 31)):
        column = k // 16
        x = 8.6 if column == 0 else MIRROR - 8.6
        label(top, MET2, name, x, track_y(row_of(k), "lap"))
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
