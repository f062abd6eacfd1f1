import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Mos, box, finish, hline, label, place, stack, start, um, vline  # noqa: E402

gds_path = globals().get("gds", "build/gds/i1_gen.gds")
png_path = globals().get("png", "doc/i1_gen_layout.png")
start("i1_gen")

# vint well, two rows about one centroid: M5 (A) and M8 (B) cross-coupled, M8b (C) above M8c (E) in the middle
# column, dummies at the row ends; all gates meet on the g5 bar between the rows
length = 10
pitch = length + 1.18
x0 = 4.7
columns = [x0 + k * pitch for k in range(5)]
finger_end = columns[-1] + length + 0.68
lower_y, upper_y = 4.7, 9.1
lower_top = lower_y + 3
lower_rail, upper_rail = lower_y - 2.0, upper_y + 4.0
bar_low, bar_high = lower_top + 0.36, upper_y - 0.36
bar_y = (bar_low + bar_high) / 2
width = finger_end + 4.7

upper_i1, upper_b1 = upper_y + 2.2, upper_y + 0.8
lower_i1, lower_b3 = lower_y + 0.8, lower_y + 2.3
drains = {}
for row, y, pattern in (("upper", upper_y, "DACBD"), ("lower", lower_y, "DBEAD")):
    rail, rail_side = (upper_rail, "top") if row == "upper" else (lower_rail, "bottom")
    bar_side = "bottom" if row == "upper" else "top"
    for x, kind in zip(columns, pattern):
        w = 1.5 if kind == "E" else 3
        finger = Mos("pmosHV", w, length, 1, x, lower_top - w if row == "lower" else y)
        source, drain = finger.strips
        if kind == "D":
            finger.tie_dummy(rail_side, rail + 0.5)
            continue
        rail_edge = finger.top if rail_side == "top" else finger.bottom
        vline("m1", source, rail_edge, rail + 0.5, 0.29)
        finger.head(bar_side)
        drains[row + kind] = drain
    place("ntap1", columns[0] - 2.0, rail, w=um(finger_end - columns[0] + 4.0), l=um(1))
box("m1", columns[1] + 0.34, bar_low, drains["lowerA"] + 0.145, bar_high)
vline("m1", drains["upperA"], bar_high, upper_y, 0.29)
vline("m1", drains["lowerA"], lower_top, bar_low, 0.29)
box("psd", columns[0] - 0.18, lower_y - 0.4, finger_end + 0.18, upper_y + 3.4)

# well ties at the sides, joined to both rails
for x in (columns[0] - 2.0, finger_end + 1.0):
    place("ntap1", x, lower_rail + 1.4, w=um(1), l=um(upper_rail - lower_rail - 1.8))
    box("m1", x + 0.08, lower_rail + 0.5, x + 0.92, upper_rail + 0.5)
well_top = upper_rail + 1.7
box("nwell", columns[0] - 2.7, lower_rail - 0.7, finger_end + 2.7, well_top)

# drains to the right side on metal2; i1's two halves joined on metal3
riser = columns[4] + length / 2
for drain, y in ((drains["upperB"], upper_i1), (drains["lowerB"], lower_i1),
                 (drains["upperC"], upper_b1), (drains["lowerE"], lower_b3)):
    stack(drain, y, 1, 2)
    hline("m2", drain, width, y)
vline("m3", riser, lower_i1, upper_i1)
stack(riser, lower_i1, 2, 3)
stack(riser, upper_i1, 2, 3)

# m6 in its own well above the centre column, its well tied to g5, dummies beside it tied to g5
m6_well = well_top + 3.0
m6_y = m6_well + 1.0
m6_tap = m6_y + 2.5
m6 = Mos("pmosHV", 1.5, length, 1, columns[2], m6_y)
m6.head("bottom", right=m6.strips[1] + 0.145)
vline("m1", m6.strips[0], m6.top, m6_tap + 0.5, 0.29)
vline("m1", m6.strips[1], well_top + 1.5, m6.bottom, 0.29)
for x in (columns[1], columns[3]):
    Mos("pmosHV", 1.5, length, 1, x, m6_y).tie_dummy("top", m6_tap + 0.5)
place("ntap1", columns[1], m6_tap, w=um(columns[3] + length + 0.68 - columns[1]), l=um(1))
box("nwell", columns[1] - 0.7, m6_well, columns[3] + length + 1.38, m6_tap + 1.7)
box("psd", columns[1] - 0.18, m6_y - 0.4, columns[3] + length + 0.86, m6.top + 0.4)

# g5 from the bar up to m6's source and well tie
g5_x = columns[2] + length / 2
stack(g5_x, bar_y, 1, 3)
vline("m3", g5_x, bar_y, m6_tap + 0.5)
stack(g5_x, m6_tap + 0.5, 1, 3)

# substrate ties around the vint well, vss
for y in (0.0, well_top + 1.0):
    place("ptap1", 0.0, y, w=um(width), l=um(1))
for x in (0.0, width - 1.0):
    place("ptap1", x, 1.5, w=um(1), l=um(well_top - 1.0))
    box("m1", x + 0.08, 0.5, x + 0.92, well_top + 1.5)
box("tgo", -1.0, -1.0, width + 1.0, m6_tap + 2.7)

# net names
label("m1", "vint", columns[0], upper_rail + 0.5)
label("m1", "vss", 0.5, 0.5)
label("m1", "g5", columns[1] + 1.0, bar_y)
label("m2", "i1", width - 0.5, upper_i1)
label("m2", "b1", width - 0.5, upper_b1)
label("m2", "b3", width - 0.5, lower_b3)

finish(gds_path, png_path)
