import os
import sys
from collections import defaultdict

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Mos, box, finish, hline, label, place, square, stack, start, um, vline  # noqa: E402

gds_path = globals().get("gds", "build/gds/i2_gen.gds")
png_path = globals().get("png", "doc/i2_gen_layout.png")
start("i2_gen")

# every net that leaves its row runs on metal2 to a metal3 trunk in the channel at the left
trunk_x = {net: 1.0 + k for k, net in enumerate(["vss", "vdd", "gp", "gn", "vbp", "vbn", "st", "na", "nb"])}
taps, reach = defaultdict(list), defaultdict(list)
row_x = 11.0


def tap(net, x, y):
    taps[net, y].append(x)


def trunk(net, y, low):
    stack(trunk_x[net], y, low, 3)
    reach[net].append(y)


def row(kind, y, rail_y, segments, tracks, gates, gap=0.5, well_gap=4.0):
    """single fingers side by side, each finger given as (w, l, left strip, gate, right strip): gates headed on
    the side away from the rail, strips to the rail or to their track, dummies tied to the rail; one tie and, for
    pmos, one well for each segment"""
    gate_side = "bottom" if rail_y > y else "top"
    x, tallest, spans = row_x, 0.0, []
    for rail, fingers in segments:
        first = x
        for w, l, left, gate, right in fingers:
            finger = Mos(kind, w, l, 1, x, y)
            tallest = max(tallest, w)
            edge = finger.top if rail_y > y else finger.bottom
            if left == gate == right == rail:
                bar = finger.head(gate_side, finger.strips[0] - 0.145, finger.strips[1] + 0.145)
                for strip in finger.strips:
                    vline("m1", strip, bar, rail_y, 0.29)
            else:
                bar = finger.head(gate_side)
                centre = finger.gate_centre()
                vline("m1", centre, bar, gates[gate], 0.3)
                stack(centre, gates[gate], 1, 2)
                tap(gate, centre, gates[gate])
                for strip, net in zip(finger.strips, (left, right)):
                    target = rail_y if net == rail else tracks[net]
                    vline("m1", strip, edge, target, 0.29)
                    if net != rail:
                        stack(strip, target, 1, 2)
                        tap(net, strip, target)
            x += l + 0.68 + gap
        last = x - gap
        spans.append((first, last))
        tie = "ntap1" if kind == "pmosHV" else "ptap1"
        place(tie, first, rail_y - 0.5, w=um(last - first), l=um(1))
        if kind == "pmosHV":
            low, high = min(y - 1.2, rail_y - 1.3), max(y + tallest + 1.2, rail_y + 1.3)
            box("nwell", first - 0.8, low, last + 0.8, high)
        x += well_gap - gap
    if kind == "pmosHV":
        box("psd", row_x - 0.18, y - 0.4, last + 0.18, y + tallest + 0.4)
    return spans


def dummy(w, l, net):
    return (w, l, net, net, net)


# nmos mirror, ABAB between dummies, and the replica feed mrpf
nm_y, nm_rail = 2.0, 0.5
nm_tracks = {"na": 3.0, "nb": 4.0, "vbp": 5.0}
nm_gates = {"gn": nm_y + 4.49}
unit = (4, 20)
row("nmosHV", nm_y, nm_rail, [("vss", [
    dummy(*unit, "vss"), (*unit, "vss", "gn", "na"), (*unit, "vss", "gn", "nb"),
    (*unit, "na", "gn", "vss"), (*unit, "nb", "gn", "vss"), dummy(*unit, "vss"),
    (*unit, "vss", "gn", "vbp")])], nm_tracks, nm_gates)

# nmos cascodes, replica mrn and the start-up devices
nc_y = 9.4
nc_tracks = {net: nc_y + 2.8 + 0.8 * k for k, net in enumerate(["na", "nb", "gp", "gn", "st", "vbp", "vbn"])}
nc_rail = nc_tracks["vbn"] + 1.3
nc_gates = {"vbn": nc_y - 0.49, "st": nc_y - 1.3, "gn": nc_y - 2.1}
row("nmosHV", nc_y, nc_rail, [("vss", [
    (2, 2, "na", "vbn", "gp"), (2, 2, "gp", "vbn", "na"), (2, 2, "nb", "vbn", "gn"), (2, 2, "gn", "vbn", "nb"),
    (1, 23.5, "vss", "vbn", "vbn"), (2, 1, "vss", "gn", "st"), (1, 1, "vss", "st", "gp"),
    (1, 1, "vss", "st", "vbp")])], nc_tracks, nc_gates)

# ratio pair: mpa's two fingers in a vdd well at each end of mpb's sb well
r_y = nc_rail + 2.5
r_rail = r_y + 8.25
r_tracks = {"pa": r_y + 2.0, "pb": r_y + 4.5}
r_gates = {"gp": r_y - 0.49}
ratio = (7.25, 10)
r_spans = row("pmosHV", r_y, r_rail, [
    ("vdd", [dummy(*ratio, "vdd"), (*ratio, "vdd", "gp", "pa")]),
    ("sb", [dummy(*ratio, "sb")] + [(*ratio, "sb", "gp", "pb")] * 4 + [(*ratio, "pb", "gp", "sb")] * 4
     + [dummy(*ratio, "sb")]),
    ("vdd", [(*ratio, "pa", "gp", "vdd"), dummy(*ratio, "vdd")])], r_tracks, r_gates)

# pmos cascodes, each in a well on its own source
c_y = r_rail + 4.4
c_rail = c_y + 8.25
c_tracks = {"gp": c_y + 2.0, "gn": c_y + 3.5, "i2": c_y + 5.0}
c_gates = {"vbp": c_y - 0.49}
cascode = (7.25, 2)
c_spans = row("pmosHV", c_y, c_rail, [
    ("pa", [(*cascode, "pa", "vbp", "gp"), (*cascode, "gp", "vbp", "pa")]),
    ("pb", [(*cascode, "pb", "vbp", "gn"), (*cascode, "gn", "vbp", "pb")] * 4),
    ("po", [(*cascode, "po", "vbp", "i2"), (*cascode, "i2", "vbp", "po")])], c_tracks, c_gates)

# output mirror, bias copies and replica mrnf, mrp in the vdd well
v_y = c_rail + 4.5
v_rail = v_y + 8.25
v_tracks = {net: v_y + 1.6 + k for k, net in enumerate(["vbp", "vbn", "b3", "b2", "po"])}
v_gates = {"gp": v_y - 0.49, "vbp": v_y - 1.3}
copy = (7.25, 10)
v_end = row("pmosHV", v_y, v_rail, [("vdd", [
    (1, 4.5, "vdd", "vbp", "vbp"), (*copy, "vdd", "gp", "vbn"), (3.625, 10, "vdd", "gp", "b3"),
    (*copy, "vdd", "gp", "b2")] + [(7.25, 20, "vdd", "gp", "po"), (7.25, 20, "po", "gp", "vdd")] * 2)],
    v_tracks, v_gates)[0][1]

# start-up source ms1 above the vdd rail, in the same well
s_y = v_rail + 1.45
ms1 = Mos("pmosHV", 0.5, 100, 1, row_x, s_y)
st_line = s_y + 0.25
stack(ms1.strips[0], st_line, 1, 2)
tap("st", ms1.strips[0], st_line)
vbn_line = ms1.head("top") + 0.8
vline("m1", ms1.gate_centre(), vbn_line - 0.8, vbn_line, 0.3)
stack(ms1.gate_centre(), vbn_line, 1, 2)
tap("vbn", ms1.gate_centre(), vbn_line)

# power-down devices beside ms1: the series switch ms1e and the pmos parks in ms1's well, gates headed up; the
# nmos parks and the start-up clamp in a row above, gates headed down, rail on top. Drains rise or fall on
# metal3 to a metal2 track for each net between the rows, which the taps join to the trunks
a = ms1.right + 0.5
assert a + 9.4 < v_end, "the pmos parks' sources drop to the vdd rail's tie"
ms1e = Mos("pmosHV", 0.5, 0.4, 1, a, s_y)
hline("m1", ms1.strips[1], ms1e.strips[0], s_y + 0.25, 0.29)
vline("m1", ms1e.strips[1], v_rail, s_y, 0.29)
p_bar = ms1e.head("top")
stack(ms1e.gate_centre(), p_bar, 1, 3)
pd_tracks = {net: s_y + 2.6 + 0.8 * k for k, net in enumerate(["gp", "vbp", "gn", "vbn", "st"])}
n_y = s_y + 8.0
n_bar, stc_line, n_rail = n_y - 0.49, n_y - 1.3, n_y + 1.5
pd_end = a
for x, net in ((a + 2.5, "gp"), (a + 5.0, "vbp"), (a + 7.5, "stc")):
    park = Mos("pmosHV", 0.5, 0.4, 1, x, s_y)
    vline("m1", park.strips[0], v_rail, s_y, 0.29)
    park.head("top")
    stack(park.gate_centre(), p_bar, 1, 2)
    stack(park.strips[1], s_y + 0.25, 1, 3)
    end = pd_tracks[net] if net in pd_tracks else stc_line
    vline("m3", park.strips[1], s_y + 0.25, end)
    stack(park.strips[1], end, 2, 3)
    if net in pd_tracks:
        tap(net, park.strips[1], end)
    pd_end = park.right
en_x = a + 11.0
hline("m2", a + 2.5 + 0.54, en_x, p_bar)
stack(en_x, p_bar, 2, 3)
vline("m3", en_x, p_bar, n_bar)
stack(en_x, n_bar, 2, 3)
vline("m3", ms1e.gate_centre(), p_bar, n_bar)
stack(ms1e.gate_centre(), n_bar, 2, 3)
box("nwell", row_x - 0.8, v_rail - 1.3, pd_end + 0.8, s_y + 1.5)
box("psd", row_x - 0.18, s_y - 0.4, pd_end + 0.18, s_y + 0.9)

n_parts = {}
for name, x, l, gate, net in (("mpkgn", a + 1.0, 0.45, "enb", "gn"), ("mpkvn", a + 3.0, 0.45, "enb", "vbn"),
                              ("mcn", a + 5.0, 4, "en", "stc"), ("mstc", a + 11.8, 0.45, "stc", "st")):
    park = Mos("nmosHV", 0.5, l, 1, x, n_y)
    vline("m1", park.strips[0], n_y + 0.5, n_rail, 0.29)
    bar = park.head("bottom")
    stack(park.strips[1], n_y + 0.25, 1, 3)
    end = pd_tracks.get(net, stc_line)
    vline("m3", park.strips[1], n_y + 0.25, end)
    stack(park.strips[1], end, 2, 3)
    if net in pd_tracks:
        tap(net, park.strips[1], end)
    if gate == "stc":
        vline("m1", park.gate_centre(), bar, stc_line, 0.3)
        stack(park.gate_centre(), stc_line, 1, 2)
    else:
        stack(park.gate_centre(), bar, 1, 2)
    n_parts[name] = park
hline("m2", ms1e.gate_centre(), n_parts["mpkvn"].gate_centre(), n_bar)
hline("m2", n_parts["mcn"].gate_centre(), en_x, n_bar)
hline("m2", a + 7.5 + 0.93, n_parts["mstc"].gate_centre(), stc_line)
n_end = n_parts["mstc"].right
place("ptap1", a + 1.0, n_rail - 0.5, w=um(n_end - a - 1.0), l=um(1))
stack(a + 2.0, n_rail, 1, 2)
tap("vss", a + 2.0, n_rail)
box("tgo", a - 1.0, s_y + 1.0, n_end + 1.6, n_rail + 1.2)

r_end = r_spans[-1][1]
box("tgo", row_x - 2.0, -0.6, r_end + 1.6, s_y + 1.9)

# local risers: cascode wells to the drains below and above them
riser = {net: (first + last) / 2 for net, (first, last) in zip(("pa", "pb", "po"), c_spans)}
for net, x, low in (("pa", riser["pa"], r_tracks["pa"]), ("pb", riser["pb"], r_tracks["pb"])):
    stack(x, c_rail, 1, 3)
    vline("m3", x, low, c_rail)
    stack(x, low, 2, 3)
    tap(net, x, low)
stack(riser["po"], c_rail, 1, 3)
vline("m3", riser["po"], c_rail, v_tracks["po"])
stack(riser["po"], v_tracks["po"], 2, 3)
tap("po", riser["po"], v_tracks["po"])

# rails to the channel
hline("m1", trunk_x["vss"], row_x + 1.0, nm_rail, 0.94)
hline("m1", trunk_x["vss"], row_x + 1.0, nc_rail, 0.94)
hline("m1", trunk_x["vdd"], row_x + 1.0, r_rail, 0.94)
hline("m1", trunk_x["vdd"], row_x + 1.0, v_rail, 0.94)
for net, y in (("vss", nm_rail), ("vss", nc_rail), ("vdd", r_rail), ("vdd", v_rail)):
    trunk(net, y, 1)

# rsil array: xr1..xr4 (A B C D) each split into two blocks of contiguous stripes, 11 and 12 of the 23, placed
# common-centroid as D1 C1 B1 A1 A2 B2 C2 D2 between a dummy stripe at each end; stripes lie along x, u counts
# across them and v along them
rsil_x, rsil_y, pitch = r_end + 8.0, 2.0, 0.8
side_v = {"bottom": -0.2, "top": 105.2}
# the links between the two blocks of a resistor run on metal2 along the top edge, beyond the reach of Magic's
# coupling (its sidehalo, 8 um) from the stripes' ends, so that they load no stripe
halo = 8.0
track_v = [105.35 + halo + 0.45 + 0.8 * j for j in range(3)]
blocks = [("D1", 11), ("C1", 11), ("B1", 11), ("A1", 11), ("A2", 12), ("B2", 12), ("C2", 12), ("D2", 12)]


def at(u, v):
    return rsil_x + v, rsil_y + u


def stripe_u(k):
    return k * pitch + 0.25


def strap(k, side, v):
    """metal1 from a stripe's head to a line at v, and a via there"""
    x0, y = at(stripe_u(k), side_v[side])
    x1, _ = at(0, v)
    hline("m1", x0, x1, y, 0.3)
    stack(x1, y, 1, 2)


def link(k0, k1, side, v):
    strap(k0, side, v)
    strap(k1, side, v)
    x, y0 = at(stripe_u(k0), v)
    vline("m2", x, y0, at(stripe_u(k1), v)[1])


def turn(k, side):
    """metal1 across the gap between the heads of neighbouring stripes k and k + 1"""
    x, y0 = at(stripe_u(k), side_v[side])
    box("m1", x - 0.13, y0 - 0.23, x + 0.13, at(stripe_u(k + 1), 0)[1] + 0.23)


first, span = 1, {}
for name, count in blocks:
    span[name] = list(range(first, first + count))
    first += count
stripes = first + 1
for k in range(stripes):
    place("rsil", *at(k * pitch, 0), pya.DTrans.M45, w=um(0.5), l=um(105))

# the chain from vdd to sb, each block a serpentine walked in the direction that brings its last stripe next to
# the following block where they are of different resistors, so that r1, r2 and r3 are turns like the others; vdd
# comes in at the middle, beside the vdd rail of the ratio pair, and sb leaves at the first stripe, clear of it
chain = (span["A1"] + span["A2"] + span["B2"] + span["B1"][::-1] + span["C1"][::-1] + span["C2"]
         + span["D2"] + span["D1"][::-1])
assert sorted(chain) == list(range(1, stripes - 1))
side, links = "bottom", []
vdd_k, vdd_side = chain[0], side
for k0, k1 in zip(chain, chain[1:]):
    side = "top" if side == "bottom" else "bottom"
    if abs(k1 - k0) == 1:
        turn(min(k0, k1), side)
    else:
        links.append((min(k0, k1), max(k0, k1), side))
sb_k, sb_side = chain[-1], "top" if side == "bottom" else "bottom"
assert vdd_side == sb_side == "bottom"
# the links nest, the shortest nearest to the array, so that none crosses another's strap
assert all(s == "top" for _, _, s in links)
nested = sorted((k1 - k0, k0, k1) for k0, k1, _ in links)
for track, (_, k0, k1) in enumerate(nested):
    assert all(k0 < j0 and j1 < k1 for _, j0, j1 in nested[:track])
    link(k0, k1, "top", track_v[track])
vdd_v, sb_v = -4.2, -5.0
# vdd's stripe lies beside the ratio pair's vdd rail, which its metal1 joins
vdd_y = at(stripe_u(vdd_k), 0)[1]
assert abs(vdd_y - r_rail) < 1.0
hline("m1", at(0, side_v["bottom"])[0], at(0, vdd_v)[0], vdd_y, 0.3)
box("m1", at(0, vdd_v - 0.2)[0], r_rail, at(0, vdd_v + 1.0)[0], vdd_y + 0.15)
strap(sb_k, "bottom", sb_v)

# dummy stripes and substrate ties along the array
place("ptap1", *at(-2.0, -0.5), w=um(106), l=um(1))
place("ptap1", *at((stripes - 1) * pitch + 1.5, -0.5), w=um(106), l=um(1))
for k, tie_u in ((0, -1.5), (stripes - 1, (stripes - 1) * pitch + 2.0)):
    for side in side_v:
        x, y = at(stripe_u(k), side_v[side])
        vline("m1", x, y, at(tie_u, 0)[1], 0.26)
hline("m1", row_x, rsil_x, nm_rail, 0.94)

# vdd and sb from the array to the rows
vdd_x, sb_x = at(0, vdd_v)[0], at(0, sb_v)[0]
hline("m1", v_end - 1.0, vdd_x, v_rail, 0.94)
hline("m1", r_end - 1.0, vdd_x, r_rail, 0.94)
vline("m2", vdd_x, r_rail, v_rail)
stack(vdd_x, r_rail, 1, 2)
stack(vdd_x, v_rail, 1, 2)
sb_line = r_rail + 1.3
sb_rail_x = r_spans[1][1] - 2.0
stack(sb_rail_x, r_rail, 1, 2)
vline("m2", sb_rail_x, r_rail, sb_line)
hline("m2", sb_rail_x, sb_x, sb_line)
vline("m2", sb_x, at(stripe_u(sb_k), 0)[1], sb_line)

# start-up and gate capacitors above the channel
cst_x, cgp_x, cap_y = 2.5, 13.0, s_y + 5.0
place("cmim", cst_x, cap_y, w=um(6), l=um(6))
place("cmim", cgp_x, cap_y, w=um(10), l=um(10))
box("m5", trunk_x["vss"] - 0.2, cap_y - 1.2, cst_x + 1.0, cap_y)
stack(trunk_x["vss"], cap_y - 1.0, 3, 5)
reach["vss"].append(cap_y - 1.0)
cgp_bottom = cgp_x + 5.0
vline("m4", cgp_bottom, v_rail, cap_y)
stack(cgp_bottom, v_rail, 1, 4)
stack(cgp_bottom, cap_y - 0.2, 4, 5)


def top_plate(x, y, size, net):
    """the top plate's metal out past the capacitor to an island of metal5, then metal4 to the net's trunk"""
    island = y + size + 2.6
    box("tm1", x - 1.5, y + size - 1.0, x + 1.5, y + size + 4.5)
    box("m5", x - 1.2, island - 1.0, x + 1.2, island + 1.0)
    square("tv1", x - 0.5, island, 0.42)
    stack(x + 0.5, island, 4, 5)
    hline("m4", trunk_x[net], x + 0.5, island)
    vline("m4", trunk_x[net], s_y - 2.0, island)
    stack(trunk_x[net], s_y - 2.0, 3, 4)
    reach[net].append(s_y - 2.0)


top_plate(cst_x + 4.0, cap_y, 6, "st")
top_plate(cgp_x + 6.0, cap_y, 10, "gp")

# metal2 tracks, and the trunks that join them
for (net, y), xs in list(taps.items()):
    if net in trunk_x:
        xs = xs + [trunk_x[net]]
        trunk(net, y, 2)
    hline("m2", min(xs), max(xs), y)
for net, x in trunk_x.items():
    vline("m3", x, min(reach[net]), max(reach[net]))

# net names
label("m1", "vss", row_x + 1.0, nm_rail)
label("m1", "vdd", row_x + 1.0, v_rail)
for net in ("gp", "gn", "vbp", "vbn", "st"):
    label("m3", net, trunk_x[net], nc_tracks[net])
label("m2", "sb", sb_x, sb_line)
label("m2", "i2", max(taps["i2", c_tracks["i2"]]), c_tracks["i2"])
label("m2", "b2", max(taps["b2", v_tracks["b2"]]), v_tracks["b2"])
label("m2", "b3", max(taps["b3", v_tracks["b3"]]), v_tracks["b3"])
label("m2", "en", en_x, p_bar)
label("m2", "enb", n_parts["mpkgn"].gate_centre(), n_bar)

finish(gds_path, png_path)
