import os
import sys
from collections import defaultdict

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawing  # noqa: E402
from drawing import Mos, box, finish, hline, label, place, stack, start, um, vline  # noqa: E402

gds_path = globals().get("gds", "build/gds/comparator.gds")
png_path = globals().get("png", "doc/comparator_layout.png")
start("comparator")

gap = 0.5
pitch = 0.8


def side_by_side(x, fingers):
    """fingers (w, l, left strip, gate, right strip) from x, each its own device; devices with ng > 1 are drawn as
    ng such fingers, which the match merges again"""
    placed = []
    for finger in fingers:
        placed.append((x, finger))
        x += finger[1] + 0.68 + gap
    return placed


def end(placed):
    x, finger = placed[-1]
    return x + finger[1] + 0.68


def mirrored(half, axis=None, partner=None):
    """the other half of a group symmetric about its centre line: order and strips reversed, every net given its
    partner's; with an axis, the half is (x, finger) pairs and is reflected about it"""
    other = partner or {}

    def flip(w, l, left, gate, right):
        return (w, l, other.get(right, right), other.get(gate, gate), other.get(left, left))

    if axis is None:
        return [flip(*finger) for finger in reversed(half)]
    return [(2 * axis - x - finger[1] - 0.68, flip(*finger)) for x, finger in reversed(half)]


def dummy(w, l, net):
    return (w, l, net, net, net)


partner = {"xa": "xb", "up": "down", "qn": "qp", "up_n": "down_n", "out": "outb", "nq1": "nq2",
           "up:cross": "down:cross"}
partner.update({b: a for a, b in list(partner.items())})

# the load resistors sit left of a channel of metal3 trunks, three rows of devices right of it: row a the
# preamplifier's pmos pairs, row c the pmos of the bias, clock inverter and latch, row b their nmos, with a band
# between rows b and c that carries the gates of both, as in an inverter
row_x = 53.0
trunk_x = {net: 45.0 + k for k, net in enumerate(["vss", "rtop", "qp", "dn", "dp", "qn"])}

# row a: the input pair ABBAABBA and its mirror image in the tail1 well, a dummy at each end, so that both
# devices share one centroid with half their fingers each way round; the second stage likewise in the tail2 well
pair = (5, 2)
inputs = [(*pair, "tail1", "inp", "dn") if kind == "A" else (*pair, "tail1", "inn", "dp") for kind in "ABBAABBA"]
inputs = [dummy(*pair, "tail1")] + inputs + mirrored(inputs) + [dummy(*pair, "tail1")]
second = [(*pair, "tail2", "dn", "qp") if kind == "A" else (*pair, "tail2", "dp", "qn") for kind in "ABBA"]
second = [dummy(*pair, "tail2")] + second + mirrored(second) + [dummy(*pair, "tail2")]
a_tail1 = side_by_side(row_x, inputs)
a_tail2 = side_by_side(end(a_tail1) + 4.0, second)

# row c, bias: xmpb between the halves of xmpt1 and xmpt2, dummies at the ends, then xmpoff and the clock inverter
mirror = (2, 4)
half = [dummy(*mirror, "vdd"), (*mirror, "vdd", "pb", "tail1"), (*mirror, "tail1", "pb", "vdd"),
        (*mirror, "vdd", "pb", "tail2")]
c_bias = side_by_side(row_x, half + [(*mirror, "vdd", "pb", "pb")] + mirrored(half)
                      + [(0.5, 0.4, "vdd", "en", "pb"), (2, 0.4, "vdd", "clk", "clkb")])
off, clock = c_bias[-2][0], c_bias[-1][0]

# row b, bias: the gates of xmnsw and xmnc under those of xmpoff and xmpc, whose nets they share
b_bias = [(off - 3.26, (0.5, 0.45, "dn", "enb", "vss")), (off - 1.63, (0.5, 0.45, "vss", "enb", "dp")),
          (off, (1, 0.45, "pb", "en", "rtop")), (clock + 0.05, (1, 0.45, "vss", "clk", "clkb"))]

# latch and output latch, one half drawn and mirrored onto the other about one axis with every net given its
# partner's. From the axis outwards in row c: xmc1, xmi1's four fingers, a half of xmt, a dummy, xmpu, xmpq1 and
# xmpq2; in row b xmc3 under xmc1, xmr1 and xmr3, xmnu, and xmnq1 and xmnq2 under xmpq1 and xmpq2. A gate of row b
# sits under a gate of row c only where both are of one net, or where their drops to the middle band stay apart.
latch_half = [
    (1, 0.4, "vdd", "outb", "out"), (1, 0.4, "out", "up_n", "vdd"), (2, 0.4, "vdd", "up", "up_n"),
    dummy(4, 1, "vdd"), (4, 0.4, "vdd", "clkb", "latch_tail"),
    (4, 1, "latch_tail", "qn", "xa"), (4, 1, "xa", "qn", "latch_tail"),
    (4, 1, "latch_tail", "qn", "xa"), (4, 1, "xa", "qn", "latch_tail"),
    (4, 2, "xa", "down:cross", "up")]
latch_c = side_by_side(end(c_bias) + 4.0, latch_half)
axis = end(latch_c) + gap / 2
latch_b = [(axis - 20.2, (1, 0.45, "vss", "outb", "nq1")), (axis - 18.6, (1, 0.45, "nq1", "up_n", "out")),
           (axis - 9.37, (0.5, 2, "vss", "up", "up_n")), (axis - 6.19, (1, 0.45, "vss", "clkb", "xa")),
           (axis - 4.56, (1, 0.45, "vss", "clkb", "up")), (axis - 2.93, (4, 2, "vss", "down:cross", "up"))]
latch_c += mirrored(latch_c, axis, partner)
latch_b += mirrored(latch_b, axis, partner)

rows = {"a": a_tail1 + a_tail2, "b": b_bias + latch_b, "c": c_bias + latch_c}
rails = {"a": ("tail1", "tail2"), "b": ("vss",), "c": ("vdd",)}
gate_band = {"a": "a_gate", "b": "middle", "c": "middle"}
strip_band = {"a": "a_strip", "b": "b_strip", "c": "c_strip"}

# tracks
# each band's levels from the bottom up; names on one level must keep apart along it. Partners share a
# level so that the latch's wiring is its own mirror image; only the cross-coupling of xmc1..xmc4 takes a short
# track each near the axis, up:cross and down:cross.
order = {
    "a_strip": [["dn"], ["qp"], ["qn"], ["dp"]],
    "a_gate": [["inp"], ["dn"], ["dp"], ["inn"]],
    "b_strip": [["nq1", "nq2"], ["out", "outb", "dn"], ["up_n", "down_n", "dp"], ["up", "down", "pb"],
                ["xa", "xb", "clkb", "rtop"]],
    "middle": [["enb", "out"], ["en", "outb"], ["clkb"], ["clk", "up_n", "down_n"], ["pb", "up", "down"],
               ["up:cross"], ["down:cross"], ["qn", "qp"]],
    "c_strip": [["latch_tail", "tail1"], ["xa", "xb", "pb"], ["up", "down", "clkb"], ["up_n", "down_n"],
                ["out", "outb"], ["tail2"]],
}

# each net that leaves its row rises on metal3 at one column, the latch's partners at mirrored columns in the gaps
# between its fingers
latch_risers = {"up": 3.18, "xa": 5.36, "qn": 7.54, "up_n": 17.24, "out": 21.2}
riser_x = {"pb": off - 1.2, "clkb": end(c_bias) + 1.0, "tail1": row_x + 7.5, "tail2": end(latch_c) + 2.5}
for net, offset in latch_risers.items():
    riser_x[net], riser_x[partner[net]] = axis - offset, axis + offset
across = ("c_strip", "middle", "b_strip")
joins = {net: [(band, net) for band in bands] for net, bands in [
    ("pb", across), ("clkb", across), ("up", across), ("down", across), ("up_n", across), ("down_n", across),
    ("out", across), ("outb", across), ("xa", ("c_strip", "b_strip")), ("xb", ("c_strip", "b_strip")),
    ("qn", ("a_strip", "middle")), ("qp", ("a_strip", "middle")), ("tail1", ("c_strip",)),
    ("tail2", ("c_strip",))]}
joins["up"].append(("middle", "up:cross"))
joins["down"].append(("middle", "down:cross"))
trunk_joins = {net: [(band, net) for band in bands] for net, bands in [
    ("rtop", ("b_strip",)), ("qp", ("a_strip",)), ("qn", ("a_strip",)), ("dn", ("a_strip", "a_gate", "b_strip")),
    ("dp", ("a_strip", "a_gate", "b_strip"))]}
columns = sorted(list(riser_x.values()) + list(trunk_x.values()))
assert all(b - a >= 0.99 for a, b in zip(columns, columns[1:]))

taps = defaultdict(list)
for row, placed in rows.items():
    for x, (w, l, left, gate, right) in placed:
        if left == gate == right:
            continue
        taps[gate_band[row], gate].append(x + 0.34 + l / 2)
        for strip, net in ((x + 0.15, left), (x + l + 0.53, right)):
            if net not in rails[row]:
                taps[strip_band[row], net].append(strip)
for net, keys in joins.items():
    for key in keys:
        taps[key].append(riser_x[net])
for net, keys in trunk_joins.items():
    for key in keys:
        taps[key].append(trunk_x[net])
# clkb's gate track reaches as far right of the axis as its riser lies left of it, so that it runs beside up and
# down alike
taps["middle", "clkb"].append(2 * axis - riser_x["clkb"])

level = {}
for band, levels in order.items():
    for k, names in enumerate(levels):
        spans = sorted((min(taps[band, name]), max(taps[band, name])) for name in names)
        assert all(x1 + 0.65 < x0 for (_, x1), (x0, _) in zip(spans, spans[1:])), (band, names)
        level.update({(band, name): k for name in names})
assert set(level) == set(taps), set(taps) ^ set(level)

# heights
# row a carries its tracks inside its 5 um fingers
a_rail = 1.0
a_bottom = 2.6
a_top = a_bottom + 5
base = {"a_strip": a_bottom + 0.9, "a_gate": a_top + 1.5}
assert len(order["a_strip"]) * pitch < 4.2
b_rail = base["a_gate"] + len(order["a_gate"]) * pitch + 1.7
base["b_strip"] = b_rail + 1.5
b_edge = base["b_strip"] + len(order["b_strip"]) * pitch + 0.5 + 4
base["middle"] = b_edge + 1.5
c_edge = base["middle"] + len(order["middle"]) * pitch + 0.7
base["c_strip"] = c_edge + 4.9
c_rail = base["c_strip"] + len(order["c_strip"]) * pitch + 0.9
track = {key: base[key[0]] + k * pitch for key, k in level.items()}
rail_y = {"a": a_rail, "b": b_rail, "c": c_rail}
vias = defaultdict(list)


def drop(x, y):
    """a via from a metal1 drop onto its track, or metal1 to a via of the same track that lies closer than a via's
    own spacing (gates of rows b and c in one column)"""
    near = [x0 for x0 in vias[y] if abs(x0 - x) < 0.6]
    if near:
        hline("m1", near[0], x, y)
        return
    vias[y].append(x)
    stack(x, y, 1, 2)


def draw_row(row, kind, edge, up):
    """fingers grow from the gate edge, gates headed on that side to their tracks, strips to the rail or to their
    tracks on the other; a dummy has its gate and strips on the rail"""
    rail = rail_y[row]
    for x, (w, l, left, gate, right) in rows[row]:
        finger = Mos(kind, w, l, 1, x, edge if up else edge - w)
        side, far = ("bottom", finger.top) if up else ("top", finger.bottom)
        if left == gate == right:
            bar = finger.head(side, finger.strips[0] - 0.145, finger.strips[1] + 0.145)
            for strip in finger.strips:
                vline("m1", strip, bar, rail, 0.29)
            continue
        bar = finger.head(side)
        centre = finger.gate_centre()
        y = track[gate_band[row], gate]
        vline("m1", centre, bar, y, 0.3)
        drop(centre, y)
        for strip, net in zip(finger.strips, (left, right)):
            if net in rails[row]:
                vline("m1", strip, far, rail, 0.29)
            else:
                y = track[strip_band[row], net]
                vline("m1", strip, far, y, 0.29)
                stack(strip, y, 1, 2)


# row a, one well for each tail
draw_row("a", "pmosHV", a_top, False)
for placed in (a_tail1, a_tail2):
    first, last = placed[0][0], end(placed)
    place("ntap1", first, a_rail - 0.5, w=um(last - first), l=um(1))
    box("nwell", first - 0.8, a_rail - 1.3, last + 0.8, a_top + 1.2)
    box("psd", first - 0.18, a_bottom - 0.4, last + 0.18, a_top + 0.4)
# tail2 rises beyond the latch's far end, clear of its mirrored columns
hline("m1", end(a_tail2) - 1.0, riser_x["tail2"] + 0.5, a_rail, 0.94)

# row b
draw_row("b", "nmosHV", b_edge, False)
b_first, b_last = b_bias[0][0], end(latch_b)
place("ptap1", b_first, b_rail - 0.5, w=um(b_last - b_first), l=um(1))

# row c, one vdd well
draw_row("c", "pmosHV", c_edge, True)
c_first, c_last = row_x, end(latch_c)
place("ntap1", c_first, c_rail - 0.5, w=um(c_last - c_first), l=um(1))
box("nwell", c_first - 0.8, c_edge - 1.2, c_last + 0.8, c_rail + 1.3)
box("psd", c_first - 0.18, c_edge - 0.4, c_last + 0.18, c_edge + 4.4)
box("tgo", row_x - 2.0, a_rail - 2.0, riser_x["tail2"] + 2.0, c_rail + 2.0)

# load resistors
# xrqp xrn xrp xrqn side by side in one orientation, mirror-symmetric in kind, each folded in four stripes. The
# match measures a bend as 2 w + ps of length, so l is chosen to give the schematic's 200 um that way.
heads_y = 3.5
resistors = [("qp", 1, 48.365, 3), ("dn", 2, 46.865, 3), ("dp", 2, 46.865, 3), ("qn", 1, 48.365, 3),
             ("rtop", 0.5, 20, 9)]
# their lines to the trunks all run the array's whole width, between two vss lines and in the order qn dp dn qp, so
# that each load's line has its partner's neighbours over the same length
lines = {"vss:top": 2.2, "qn": 1.4, "dp": 0.6, "dn": -0.2, "qp": -1.0, "vss:bottom": -1.8, "rtop": -2.6}
tie_y = -4.0
x = 2.0
m1 = drawing.layer["m1"]
line_end = max(trunk_x.values()) + 0.2
for net, w, l, bends in resistors:
    cell = place("rhigh", x, heads_y, w=um(w), l=um(l), b=bends)
    heads = sorted(pya.Region(cell.begin_shapes_rec(m1)).merged().each(), key=lambda piece: piece.bbox().left)
    signal, ground = [piece.bbox().to_dtype(drawing.layout.dbu).moved(x, heads_y).center() for piece in heads]
    vline("m1", signal.x, signal.y, lines[net], 0.3)
    stack(signal.x, lines[net], 1, 2)
    hline("m2", signal.x if net == "rtop" else 1.5, trunk_x[net] if net == "rtop" else line_end, lines[net])
    vline("m1", ground.x, ground.y, tie_y, 0.3)
    x += (bends + 1) * (w + 0.18) - 0.18 + 2.0
for name in ("vss:top", "vss:bottom"):
    hline("m2", 1.5, line_end, lines[name])
place("ptap1", 1.0, tie_y - 0.5, w=um(x - 2.0), l=um(1))
hline("m1", 1.0, trunk_x["vss"], tie_y, 0.94)

# tracks, risers and trunks
for (band, name), xs in taps.items():
    hline("m2", min(xs), max(xs), track[band, name])
reach = defaultdict(list)
for net, keys in joins.items():
    for key in keys:
        stack(riser_x[net], track[key], 2, 3)
        reach[riser_x[net]].append(track[key])
for net, keys in trunk_joins.items():
    for key in keys + [("lines", net)]:
        y = lines[net] if key[0] == "lines" else track[key]
        stack(trunk_x[net], y, 2, 3)
        reach[trunk_x[net]].append(y)
for name in ("vss:top", "vss:bottom"):
    stack(trunk_x["vss"], lines[name], 2, 3)
for column, y in ((riser_x["tail1"], a_rail), (riser_x["tail2"], a_rail), (trunk_x["vss"], tie_y),
                  (trunk_x["vss"], b_rail)):
    stack(column, y, 1, 3)
    reach[column].append(y)
hline("m1", trunk_x["vss"], b_first + 1.0, b_rail, 0.94)
for column, ys in reach.items():
    vline("m3", column, min(ys), max(ys))

# ports
label("m1", "vdd", c_first + 1.0, c_rail)
label("m1", "vss", b_first + 1.0, b_rail)
for net in ("inp", "inn"):
    label("m2", net, min(taps["a_gate", net]), track["a_gate", net])
for net in ("en", "enb", "clk"):
    label("m2", net, min(taps["middle", net]), track["middle", net])
label("m3", "out", riser_x["out"], track["middle", "out"])

finish(gds_path, png_path)
