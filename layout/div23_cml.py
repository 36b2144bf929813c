#!/usr/bin/env python3
# ==============================================================================
# div23_cml.py         layout of the first CML 2/3 cell
# ==============================================================================
#
# The cell is a row of stages, each a column hung between a vss rail at the
# bottom (a substrate tie under Metal1 and Metal2) and a vdd rail on top:
# tail, clock or lower pair, upper pair, then the load resistors. Nets that
# leave a stage run on Metal4 tracks of a channel between the upper pairs
# and the loads. Nets that do not overlap share a track, the two halves of a
# differential net run two tracks apart, and a free track lies between any
# two nets, because the coupling between neighbours on the minimum pitch
# held the clock, q and swallow nets short of 4 GHz at slow. Metal1 carries
# the device strips, Metal2 the straps across the fingers and Metal3 the
# verticals from a strap to the next row or the channel.

import os
import sys

import gdstk

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PSD = (14, 0)
NWELL = (31, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
PIN = {METAL1: (8, 2, 25), METAL2: (10, 2, 25), METAL4: (50, 2, 25)}

# ------------------------------------------------------------------------------
# Rules in use
# ------------------------------------------------------------------------------
CONTACT = 0.16
CONTACT_TO_GATE = 0.11
ACTIV_ENCLOSURE = 0.07
ENDCAP = 0.18
STRIP = 0.21                # Metal1 over a contact column, wide enough for Via1
VIA = 0.19
WIRE = 0.20                 # Metal2 to Metal4
PITCH = 0.42                # Metal2 and Metal3 track pitch
TRACK_PITCH = 0.84          # Metal4 channel, one track left free between nets
BAR = 0.30                  # poly bar under a row of gate contacts
ROW_GAP = 0.50

cell = gdstk.Cell("div23_cml")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via(layer, x, y):
    box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# ------------------------------------------------------------------------------
# Pins and routes
# ------------------------------------------------------------------------------
# A pin is a Metal2 piece (x0, x1, y) where a Via2 may land. Every net of a
# stage is joined by one Metal3 vertical where its pins overlap in x; a net
# that leaves the stage, or whose pins do not overlap, goes to the channel.
pins = {}


def pin(net, x0, x1, y, stage):
    pins.setdefault(stage, []).append((net, x0, x1, y))


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
def mos(x, y, strips, gates, width, length, stage, pmos=False, straps=None, bars=("top", "bottom")):
    """Fingers left to right: strips[i] | gates[i] | strips[i+1].

    Gates of the first gate net are joined by a poly bar above the row, those
    of a second net by one below it. Returns the row's right edge.
    """
    pitch = CONTACT + 2 * CONTACT_TO_GATE + length
    right = x + (len(strips) - 1) * pitch + CONTACT + 2 * ACTIV_ENCLOSURE
    box(ACTIV, x, y, right, y + width)
    if pmos:
        box(PSD, x - 0.18, y - 0.30, right + 0.18, y + width + 0.30)
        box(NWELL, x - 0.31, y - 0.31, right + 0.31, y + width + 0.31)

    # source and drain strips, reaching past the active area where no gate
    # bar is near, so a via at the edge of a narrow row keeps its end cap
    names = list(dict.fromkeys(gates))
    margin = 0.05 if len(names) > 1 else 0.0
    stretch = max(0.0, 0.45 - width) if len(names) == 1 and bars[0] == "top" else 0.0
    columns = []
    for index, net in enumerate(strips):
        cx = x + ACTIV_ENCLOSURE + CONTACT / 2 + index * pitch
        columns.append(cx)
        box(METAL1, cx - STRIP / 2, y - margin - stretch, cx + STRIP / 2, y + width + margin)
        count = max(1, int((width - 2 * ACTIV_ENCLOSURE + 0.18) // 0.34))
        step = (width - 2 * ACTIV_ENCLOSURE - CONTACT) / max(1, count - 1)
        for k in range(count):
            cy = y + ACTIV_ENCLOSURE + CONTACT / 2 + (k * step if count > 1 else (width - 2 * ACTIV_ENCLOSURE - CONTACT) / 2)
            box(CONT, cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)

    # gates and their bars
    reach = ENDCAP if len(names) == 1 else 2 * ENDCAP
    for index, net in enumerate(gates):
        gx = columns[index] + CONTACT / 2 + CONTACT_TO_GATE
        side = bars[names.index(net)]
        top = y + width + (reach if side == "top" else ENDCAP)
        bottom = y - (reach if side == "bottom" else ENDCAP)
        box(GATPOLY, gx, bottom, gx + length, top)
    for net, side in zip(names, bars):
        xs = [columns[i] + CONTACT / 2 + CONTACT_TO_GATE for i, g in enumerate(gates) if g == net]
        x0 = columns[0] + CONTACT / 2 + CONTACT_TO_GATE - 0.1
        x1 = columns[-1] - CONTACT / 2 - CONTACT_TO_GATE + 0.1
        if x1 - x0 < 0.75:
            x0, x1 = (x0 + x1) / 2 - 0.375, (x0 + x1) / 2 + 0.375
        y0 = y + width + reach if side == "top" else y - reach - BAR
        box(GATPOLY, x0, y0, x1, y0 + BAR)
        for gx in xs:
            cx = gx + length / 2
            box(CONT, cx - CONTACT / 2, y0 + 0.07, cx + CONTACT / 2, y0 + 0.07 + CONTACT)
        cy = y0 + BAR / 2
        box(METAL1, x0, cy - STRIP / 2, x1, cy + STRIP / 2)
        box(METAL2, x0, cy - WIRE / 2, x1, cy + WIRE / 2)
        for gx in xs:
            via(VIA1, gx + length / 2, cy)
        pin(net, x0, x1, cy, stage)

    # straps across the strips of each net, over the active area
    order = straps or list(dict.fromkeys(net for net in strips if net is not None))
    for level, net in enumerate(order):
        if net is None:
            continue
        cy = y + 0.15 + level * PITCH
        assert cy + VIA / 2 + 0.05 <= y + width + margin, (stage, strips, width)
        xs = [cx for cx, n in zip(columns, strips) if n == net]
        x0, x1 = columns[0] - 0.15, columns[-1] + 0.15
        if x1 - x0 < 0.75:
            x0, x1 = (x0 + x1) / 2 - 0.375, (x0 + x1) / 2 + 0.375
        box(METAL2, x0, cy - WIRE / 2, x1, cy + WIRE / 2)
        for cx in xs:
            via(VIA1, cx, cy)
        pin(net, x0, x1, cy, stage)
    return right, columns


def pair(source, a, b, units):
    """Common-centroid fingers of two devices that share a source.

    a and b are (gate, drain). units=1 gives A A B B, units=2 gives
    A A B B B B A A, each letter one finger.
    """
    pattern = "AB" if units == 1 else "ABBA"
    strips, gates = [source], []
    for letter in pattern:
        gate, drain = a if letter == "A" else b
        strips += [drain, source]
        gates += [gate, gate]
    return strips, gates


def single(source, gate, drain, fingers):
    strips, gates = [source], []
    for index in range(fingers):
        strips.append(drain if index % 2 == 0 else source)
        gates.append(gate)
    return strips, gates


# ------------------------------------------------------------------------------
# Rows of a stage
# ------------------------------------------------------------------------------
VSS_TOP = 1.0               # vss rail, a substrate tie strip under Metal1 and Metal2
CHANNEL = 19.3              # first track, over the highest row
CHANNEL_TRACKS = 16
VDD_BOTTOM = CHANNEL + CHANNEL_TRACKS * TRACK_PITCH + 5.2
RAIL = 1.0
FIRST_ROW = 1.6
DEVICE_GAP = 0.6


def reach(gates):
    return 2 * ENDCAP if len(set(gates)) > 1 else ENDCAP


def stack(x, rows, stage, offsets=None):
    """rows bottom to top; a row is a list of (strips, gates, width, length, straps)."""
    y = FIRST_ROW
    right = x
    for index, row in enumerate(rows):
        low = max(reach(g) + BAR if len(set(g)) > 1 else ENDCAP for _, g, _, _, _ in row)
        y += low
        left = x + (offsets[index] if offsets else 0.0)
        for strips, gates, width, length, straps in row:
            edge, columns = mos(left, y, strips, gates, width, length, stage, straps=straps)
            for cx, net in zip(columns, strips):
                if net == "vss":
                    box(METAL1, cx - STRIP / 2, VSS_TOP - 0.1, cx + STRIP / 2, y)
            left = edge + DEVICE_GAP
        right = max(right, left - DEVICE_GAP)
        high = max(reach(g) + BAR for _, g, _, _, _ in row)
        y += max(width for _, _, width, _, _ in row) + high + ROW_GAP
    return right, y


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
RESISTOR_TOP = VDD_BOTTOM - 0.7


def resistor(x, w, length, top, bottom, stage, ytop=RESISTOR_TOP):
    """rppd hanging from ytop; top and bottom are the nets of its heads."""
    ybottom = ytop - length
    box(GATPOLY, x, ybottom - 0.43, x + w, ytop + 0.43)
    box(CONT, x + 0.07, ytop + 0.20, x + w - 0.07, ytop + 0.36)
    box(CONT, x + 0.07, ybottom - 0.36, x + w - 0.07, ybottom - 0.20)
    box(PSD, x - 0.18, ybottom - 0.61, x + w + 0.18, ytop + 0.61)
    box(EXTBLOCK, x - 0.18, ybottom - 0.61, x + w + 0.18, ybottom)
    box(EXTBLOCK, x - 0.18, ytop, x + w + 0.18, ytop + 0.61)
    box(EXTBLOCK, x - 0.20, ybottom, x + w + 0.20, ytop)
    box(SALBLOCK, x - 0.20, ybottom, x + w + 0.20, ytop)
    box(POLYRES, x, ybottom, x + w, ytop)
    for net, y0 in ((top, ytop + 0.13), (bottom, ybottom - 0.43)):
        box(METAL1, x + 0.02, y0, x + w - 0.02, y0 + 0.30)
        if net == "vdd":
            box(METAL1, x + 0.02, y0, x + w - 0.02, VDD_BOTTOM + 0.1)
        elif net is not None:
            cy = y0 + 0.15
            half = max(w - 0.04, 0.6) / 2
            box(METAL2, x + w / 2 - half, cy - 0.15, x + w / 2 + half, cy + 0.15)
            via(VIA1, x + w / 2, cy)
            pin(net, x + w / 2 - half, x + w / 2 + half, cy, stage)
    return x + w


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
# Fingers of each pair are placed A A B B B B A A on a shared source, so a
# gradient across the pair cancels. Tails are one row of 4 um fingers.
SHORT = 0.13
LONG = 0.26

# finger widths of clock, data and latch pairs, the load width and length,
# for stages of 11 and 16 reference units; the latches run on 16
FINGERS = {11: (2.0, 2.5, 4.0, 1.0, 3.0), 16: (2.9, 3.625, 3.625, 1.5, 3.1)}


def latch(x, tag, track, hold, data_a, data_b, out_a, out_b, scale, force=None):
    """Vaucher latch of scale reference units: data_a = (gate, drain=out_a),
    data_b = (gate, drain=out_b)."""
    clock_width, data_width, latch_width, load_width, load_length = FINGERS[scale]
    tail, sd, sh = tag + "_tail", tag + "_sd", tag + "_sh"
    clock = pair(tail, (track, sd), (hold, sh), 2)
    rows = [
        [(*single("vss", "nbias", tail, scale), 4.0, LONG, [tail])],
        [(*clock, clock_width, SHORT, [tail, sd, sh])],
        [(*pair(sd, data_a, data_b, 2), data_width, SHORT, [sd, out_a, out_b]),
         (*pair(sh, (out_b, out_a), (out_a, out_b), 2), latch_width, SHORT, [sh, out_a, out_b])],
    ]
    if force:
        rows[1].insert(0, (*single(tail, "restart", force, 4), clock_width, SHORT, [tail, force]))

    # The clock pair sits under the middle of the upper row, so its drains
    # meet the data pair's source on one side and the latch pair's on the other.
    pitch = CONTACT + 2 * CONTACT_TO_GATE + SHORT
    device = 8 * pitch + CONTACT + 2 * ACTIV_ENCLOSURE
    offset = device + DEVICE_GAP / 2 - device / 2
    if force:
        offset = max(0.0, offset - (4 * pitch + CONTACT + 2 * ACTIV_ENCLOSURE + DEVICE_GAP))
    right, top = stack(x, rows, tag, [0.0, offset, 0.0])

    # loads over the regeneration pair, whose gate bars carry the outputs
    regen = x + 1.5 * device + DEVICE_GAP
    resistor(regen - 0.9 - load_width, load_width, load_length, "vdd", out_a, tag)
    resistor(regen + 0.9, load_width, load_length, "vdd", out_b, tag)
    assert top < CHANNEL, (tag, top)
    return right


def shifter(x, tag, in_a, in_b, out_a, out_b, scale, common, load):
    """Source-coupled pair of scale reference units with a common resistor:
    in_a drives out_a's other side."""
    _, data_width, _, load_width, _ = FINGERS[scale]
    tail, top_net = tag + "_tail", tag + "_top"
    rows = [
        [(*single("vss", "nbias", tail, scale), 4.0, LONG, [tail])],
        [(*pair(tail, (in_a, out_b), (in_b, out_a), 2), data_width, SHORT, [tail, out_a, out_b])],
    ]
    right, top = stack(x, rows, tag)
    pitch = load_width + 0.9
    resistor(x + 0.2, load_width, load, top_net, out_a, tag)
    resistor(x + 0.2 + pitch, load_width, common, "vdd", top_net, tag)
    right = max(right, resistor(x + 0.2 + 2 * pitch, load_width, load, top_net, out_b, tag))
    assert top < CHANNEL, (tag, top)
    return right


def swallow(x):
    """g1 = !q & !(modout & p): lower pairs on sw and p, upper pair on q."""
    rows = [
        [(*single("vss", "nbias", "g1_tail", 16), 4.0, LONG, ["g1_tail"])],
        [(*pair("g1_tail", ("sw_n", "g1_cs"), ("p_b", "g1_cs"), 2), 2.9, SHORT, ["g1_tail", "g1_cs"]),
         (*single("g1_tail", "p", "g1_sw", 8), 2.9, SHORT, ["g1_tail", "g1_sw"]),
         (*single("g1_sw", "sw_p", "g1_p", 4), 2.9, SHORT, ["g1_p", "g1_sw"])],
        [(*pair("g1_cs", ("q_n", "g1_n"), ("q_p", "g1_p"), 2), 3.625, SHORT, ["g1_cs", "g1_n", "g1_p"])],
    ]
    return gate(x, "g1", rows)


def retime(x):
    """g2 = modin & q: lower pair on mi, upper pair on q."""
    rows = [
        [(*single("vss", "nbias", "g2_tail", 16), 4.0, LONG, ["g2_tail"])],
        [(*pair("g2_tail", ("mi_p", "g2_cs"), ("mi_n", "g2_p"), 2), 2.9, SHORT, ["g2_tail", "g2_cs", "g2_p"])],
        [(*pair("g2_cs", ("q_p", "g2_n"), ("q_n", "g2_p"), 2), 3.625, SHORT, ["g2_cs", "g2_n", "g2_p"])],
    ]
    return gate(x, "g2", rows)


def gate(x, tag, rows):
    right, top = stack(x, rows, tag)
    resistor(x + 0.6, 1.5, 3.1, "vdd", tag + "_n", tag)
    resistor(x + 3.0, 1.5, 3.1, "vdd", tag + "_p", tag)
    assert top < CHANNEL, (tag, top)
    return right


def bias(x):
    """Tail reference and the static inverter of p."""
    rows = [[(*single("vss", "nbias", "nbias", 1), 4.0, LONG, ["nbias"]),
             (*single("vss", "p", "p_b", 4), 0.74, SHORT, ["p_b"])]]
    right, top = stack(x, rows, "bias")

    # inverter's PMOS and its well tie, beside the NMOS row
    y = FIRST_ROW + 0.6
    edge, columns = mos(right + 1.2, y, *single("vdd", "p", "p_b", 4), 1.12, SHORT, "bias", pmos=True,
                        straps=["p_b"], bars=("bottom",))
    tie = edge + 0.6
    for cx in columns[::2]:
        box(METAL1, cx - STRIP / 2, y + 1.0, cx + STRIP / 2, y + 1.6)
    box(METAL1, columns[0] - STRIP / 2, y + 1.39, tie + 0.92, y + 1.6)
    box(METAL1, tie + 0.08, y + 0.9, tie + 0.92, y + 1.6)
    box(NWELL, edge + 0.31, y - 0.31, edge + 1.9, y + 1.43)
    box(ACTIV, tie, y, tie + 1.0, y + 1.0)
    box(METAL1, tie + 0.08, y + 0.03, tie + 0.92, y + 0.97)
    for cx in (tie + 0.16, tie + 0.5, tie + 0.84):
        for cy in (y + 0.16, y + 0.5, y + 0.84):
            box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    box(METAL2, tie + 0.08, y + 0.35, tie + 0.92, y + 0.65)
    via(VIA1, tie + 0.5, y + 0.5)
    pin("vdd", tie + 0.08, tie + 0.92, y + 0.5, "bias")
    right = max(right, tie + 1.9)

    # 28 um reference resistor as four 7 um segments in series, under the
    # channel; the first one's vdd head reaches the rail on Metal1
    heads = []
    ytop = CHANNEL - 1.0
    for index in range(4):
        left = x + 0.3 + (3 - index) * 1.5
        top_net = "vdd" if index == 0 else ("nbias" if index == 3 else None)
        resistor(left, 0.5, 7.0, top_net, None, "bias", ytop=ytop)
        heads.append(left)
    low = ytop - 7.0 - 0.43
    high = ytop + 0.13
    box(METAL1, heads[1] + 0.02, low, heads[0] + 0.48, low + 0.30)
    box(METAL1, heads[2] + 0.02, high, heads[1] + 0.48, high + 0.30)
    box(METAL1, heads[3] + 0.02, low, heads[2] + 0.48, low + 0.30)
    assert low - 0.61 > max(top, y + 1.5)
    return max(right, heads[0] + 0.5)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
PORTS = ["clk_p", "clk_n", "modin_p", "modin_n", "p", "restart", "out_p", "out_n",
         "modout_p", "modout_n", "vdd", "vss"]

# order in which nets take their channel tracks, the toggle loop's first
TRACKS = ["q_p", "q_n", "m1_p", "m1_n", "g1_p", "g1_n", "clk_p", "clk_n",
          "g2_p", "g2_n", "m2_p", "m2_n", "modout_p", "modout_n", "sw_p", "sw_n",
          "out_p", "out_n", "mi_p", "mi_n", "modin_p", "modin_n", "restart", "p", "p_b", "nbias"]
STAGE_GAP = 1.2


def draw():
    x = 0.0
    edges = {}
    for name, build in (
            ("ls", lambda x: shifter(x, "ls", "q_p", "q_n", "out_p", "out_n", 11, 1.0, 3.6)),
            ("s1", lambda x: latch(x, "s1", "clk_p", "clk_n", ("m1_p", "q_n"), ("m1_n", "q_p"),
                                   "q_n", "q_p", 16, force="q_n")),
            ("m1", lambda x: latch(x, "m1", "clk_n", "clk_p", ("g1_p", "m1_n"), ("g1_n", "m1_p"), "m1_n", "m1_p", 16)),
            ("bias", lambda x: bias(x)),
            ("g1", lambda x: swallow(x)),
            ("g2", lambda x: retime(x)),
            ("lm", lambda x: shifter(x, "lm", "modout_p", "modout_n", "sw_p", "sw_n", 16, 1.0, 3.7)),
            ("s2", lambda x: latch(x, "s2", "clk_p", "clk_n", ("m2_p", "modout_n"), ("m2_n", "modout_p"),
                                   "modout_n", "modout_p", 16, force="modout_p")),
            ("m2", lambda x: latch(x, "m2", "clk_n", "clk_p", ("g2_p", "m2_n"), ("g2_n", "m2_p"), "m2_n", "m2_p", 16)),
            ("mi", lambda x: shifter(x, "mi", "modin_p", "modin_n", "mi_p", "mi_n", 11, 1.0, 3.6))):
        right = build(x)
        edges[name] = (x - STAGE_GAP / 2, right + STAGE_GAP / 2)
        x = right + STAGE_GAP
    return edges, x - STAGE_GAP


def rails(width):
    # Each rail carries the cell's 4.7 to 7.4 mA on Metal1 and Metal2 in parallel.
    for y0, y1 in ((0.0, VSS_TOP), (VDD_BOTTOM, VDD_BOTTOM + RAIL)):
        box(METAL1, -0.5, y0, width + 0.5, y1)
        box(METAL2, -0.5, y0, width + 0.5, y1)
        for k in range(int((width + 0.6) / 0.6)):
            via(VIA1, -0.2 + k * 0.6, (y0 + y1) / 2)
    box(ACTIV, -0.4, 0.15, width + 0.4, VSS_TOP - 0.15)
    box(PSD, -0.43, 0.12, width + 0.43, VSS_TOP - 0.12)
    for k in range(int((width + 0.6) / 0.36)):
        box(CONT, -0.3 + k * 0.36, 0.42, -0.14 + k * 0.36, 0.58)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
RAILS = {"vss": VSS_TOP / 2, "vdd": VDD_BOTTOM + RAIL / 2}


def bridges(items):
    """Join same-net pieces at one height when no other piece lies between."""
    items = sorted(items, key=lambda p: (p[3], p[1]))
    merged = []
    for net, x0, x1, y in items:
        if merged:
            last = merged[-1]
            between = [p for p in items if abs(p[3] - y) < PITCH - 0.01 and p[0] != net and p[1] < x0 and p[2] > last[2]]
            if last[0] == net and abs(last[3] - y) < 1e-6 and x0 - last[2] < 5.0 and not between:
                box(METAL2, last[2] - 0.1, y - WIRE / 2, x0 + 0.1, y + WIRE / 2)
                merged[-1] = (net, last[1], x1, y)
                continue
        merged.append((net, x0, x1, y))
    return merged


def clusters(items):
    """Group pieces whose x ranges share a stretch wide enough for a via."""
    groups = []
    for piece in sorted(items, key=lambda p: p[1]):
        for group in groups:
            low = max([p[1] for p in group] + [piece[1]]) + 0.15
            high = min([p[2] for p in group] + [piece[2]]) - 0.15
            if high - low >= 0:
                group.append(piece)
                break
        else:
            groups.append([piece])
    return groups


def pack(spans):
    """Tracks for the channel: the halves of a differential net two tracks
    apart, so the coupling between them is small, and nets that do not
    overlap in x sharing a track."""
    order = [net for net in TRACKS if net in spans] + sorted(set(spans) - set(TRACKS))
    items = []
    for net in order:
        if net.endswith("_n") and net[:-2] + "_p" in spans:
            continue
        other = net[:-2] + "_n"
        items.append([net, other] if net.endswith("_p") and other in spans else [net])
    used = []                       # per track, the spans already on it
    track_y = {}
    for item in items:
        x0 = min(spans[n][0] for n in item) - 1.0
        x1 = max(spans[n][1] for n in item) + 1.0
        slots = [0, 2][:len(item)]
        index = 0
        while True:
            while len(used) < index + slots[-1] + 1:
                used.append([])
            if all(b1 < x0 or x1 < b0 for k in slots for b0, b1 in used[index + k]):
                break
            index += 1
        for k, net in zip(slots, item):
            used[index + k].append((x0, x1))
            track_y[net] = CHANNEL + (index + k) * TRACK_PITCH
    assert len(used) <= CHANNEL_TRACKS, len(used)
    return track_y


def route(edges, width):
    stage_of = {}
    for stage, items in pins.items():
        for net, *_ in items:
            stage_of.setdefault(net, set()).add(stage)
    leaving = {net for net, stages in stage_of.items() if len(stages) > 1 or net in PORTS} - set(RAILS)

    # clusters of each stage, and the nets that need the channel
    groups_of = []
    channel_spans = {}
    for stage, items in pins.items():
        left, right = edges[stage]
        items = bridges(items)
        nets = dict.fromkeys(net for net, *_ in items)
        for net in nets:
            own = [p for p in items if p[0] == net]
            if net in RAILS:
                groups = [[p, (net, left, right, RAILS[net])] for p in own]
            else:
                groups = clusters(own)
            channel = net not in RAILS and (net in leaving or len(groups) > 1)
            if not channel and len(groups[0]) == 1:
                continue
            groups_of.append((net, groups, channel))
            if channel:
                span = channel_spans.setdefault(net, [left, right])
                span[0], span[1] = min(span[0], left), max(span[1], right)
    track_y = pack(channel_spans)

    verticals = []
    for net, groups, channel in groups_of:
        for group in groups:
            low = max(p[1] for p in group) + 0.15
            high = min(p[2] for p in group) - 0.15
            ys = [p[3] for p in group] + ([track_y[net]] if channel else [])
            verticals.append([net, low, high, min(ys), max(ys), [p[3] for p in group]])

    # columns: narrowest choice first, nearest the middle of its range
    placed = []
    for vertical in sorted(verticals, key=lambda v: v[2] - v[1]):
        net, low, high, y0, y1, stops = vertical
        middle = (low + high) / 2
        choices = sorted({snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)} | {snap(middle)},
                         key=lambda c: abs(c - middle))
        for column in choices:
            if low - 1e-6 <= column <= high + 1e-6 and all(
                    abs(column - c) >= PITCH - 1e-6 or y1 + 0.55 < b0 or b1 + 0.55 < y0
                    or (other == net and abs(column - c) < 1e-6)
                    for c, b0, b1, other in placed):
                break
        else:
            near = sorted((round(c, 2), o) for c, b0, b1, o in placed if low - PITCH < c < high + PITCH)
            raise RuntimeError(f"no column for {net} in {low:.2f}..{high:.2f}, y {y0:.2f}..{y1:.2f}: {near}")
        placed.append((column, y0, y1, net))
        box(METAL3, column - WIRE / 2, y0 - 0.15, column + WIRE / 2, y1 + 0.15)
        for y in stops:
            via(VIA2, column, y)
        if net in track_y:
            via(VIA3, column, track_y[net])
        vertical.append(column)

    # channel tracks
    length = {}
    for net, low, high, y0, y1, stops, column in verticals:
        length[net] = length.get(net, 0.0) + y1 - y0
    spans = {}
    for net, y in track_y.items():
        columns = [v[6] for v in verticals if v[0] == net]
        if columns:
            spans[net] = [min(min(columns), max(columns) - 0.6), max(columns)]
            length[net] += spans[net][1] - spans[net][0]

    # The shorter half of a differential net gets a stub on its track, so
    # both halves carry the same length of wire.
    for net in list(spans):
        other = net[:-2] + "_n"
        if net.endswith("_p") and other in spans:
            short = net if length[net] < length[other] else other
            extra = abs(length[net] - length[other])
            x0, x1 = spans[short]
            others = [b for n, b in spans.items() if n != short and track_y[n] == track_y[short]]
            right = min([b[0] - 0.6 for b in others if b[0] >= x1] + [width])
            left = max([b[1] + 0.6 for b in others if b[1] <= x0] + [0.0])
            grow = min(extra, max(0.0, right - x1))
            spans[short][1] += grow
            spans[short][0] -= min(extra - grow, max(0.0, x0 - left))
            length[short] += spans[short][1] - spans[short][0] - (x1 - x0)

    for net, (x0, x1) in spans.items():
        y = track_y[net]
        box(METAL4, x0 - 0.15, y - WIRE / 2, x1 + 0.15, y + WIRE / 2)
        if net in PORTS:
            end = x0 - 0.15 if x0 < width - x1 else x1 - 0.45
            label(METAL4, net, end, y - WIRE / 2, end + 0.6, y + WIRE / 2)
    return length


def label(layer, net, x0, y0, x1, y1):
    pin_layer, pin_type, text_type = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=pin_layer, datatype=pin_type))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=pin_layer, texttype=text_type))


def main():
    edges, width = draw()
    rails(width)
    length = route(edges, width)
    label(METAL1, "vss", -0.5, 0.0, 0.5, VSS_TOP)
    label(METAL1, "vdd", -0.5, VDD_BOTTOM, 0.5, VDD_BOTTOM + RAIL)

    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "div23_cml.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for net in TRACKS[::2]:
        if net.endswith("_p"):
            other = net[:-2] + "_n"
            print(f"  {net[:-2]:7s} wire {length.get(net, 0):6.1f} and {length.get(other, 0):6.1f} um")


if __name__ == "__main__":
    main()
