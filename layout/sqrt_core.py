import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Mos, box, finish, hline, label, place, square, stack, start, um, vline  # noqa: E402

gds_path = globals().get("gds", "build/gds/sqrt_core.gds")
png_path = globals().get("png", "doc/sqrt_core_layout.png")
start("sqrt_core")

# translinear pair rows
# Five fingers each cannot share one centroid in a row, so ABBAABBAAB leaves the centroid of M1 a fifth of a
# finger pitch (1.04 um) left of that of M4. M2 and M3, with ten fingers each, share theirs exactly.
row_x = 6.0
lower_y = 40.0
upper_y = lower_y + 27.8
upper_pitch = 4.0 + 1.18
lower_pitch = 2.0 + 1.18
upper_pattern = "ABBAABBAAB"
lower_pattern = "ABBAABBAABBAABBAABBA"
upper_end = row_x + (len(upper_pattern) + 2) * upper_pitch - 0.5
lower_end = row_x + (len(lower_pattern) + 2) * lower_pitch - 0.5

d_lower_line = lower_y + 23.0
a_line = lower_y + 24.5
d_upper_line = lower_y + 26.0
upper_a_bus, upper_d_bus = upper_y + 6.0, upper_y + 14.0
lower_f_bus, lower_c_bus, lower_e_bus = lower_y + 6.0, lower_y + 11.0, lower_y + 14.0
upper_rail, upper_gate_tie = upper_y + 21.0, upper_y - 2.0
lower_rail, lower_gate_tie = lower_y - 2.0, lower_y + 21.0

hline("m3", row_x, lower_end, a_line, 1.4)
hline("m3", row_x, upper_end, d_upper_line, 0.5)
hline("m3", row_x, lower_end, d_lower_line, 0.5)
hline("m2", row_x, upper_end, upper_a_bus, 0.5)
hline("m2", row_x, upper_end, upper_d_bus, 0.5)
hline("m2", row_x, lower_end, lower_f_bus, 0.5)


def pair_row(pattern, length, pitch, y, end, rail, gate_tie, lines, source_bus=None):
    """One row of fingers in its own well: sources to the rail on one side, gates headed on the other, drains to the
    bus of their device, and a dummy at each end tied off."""
    rail_side, gate_side = ("top", "bottom") if rail > y else ("bottom", "top")
    for k, kind in enumerate("D" + pattern + "D"):
        finger = Mos("pmosHV", 20, length, 1, row_x + k * pitch, y)
        source, drain = finger.strips
        edge = finger.top if rail_side == "top" else finger.bottom
        vline("m1", source, edge, rail + 0.5, 0.29)
        if source_bus is not None:
            stack(source, source_bus, 1, 2)
        if kind == "D":
            vline("m1", drain, edge, rail + 0.5, 0.29)
            finger.tie_dummy(gate_side, gate_tie + 0.5)
            continue
        bar = finger.head(gate_side)
        gate = finger.gate_centre()
        line, bus = lines[kind]
        stack(gate, bar, 1, 2)
        vline("m2", gate, bar, line, 0.3)
        stack(gate, line, 2, 3)
        stack(drain, bus, 1, 2)
    for tap_y in (rail, gate_tie):
        place("ntap1", row_x, tap_y, w=um(end - row_x), l=um(1))
    for name in ("nwell", "tgo"):
        box(name, row_x - 1.0, min(rail, gate_tie) - 0.7, end + 1.0, max(rail, gate_tie) + 1.7)
    box("psd", row_x - 0.18, y - 0.4, end + 0.18, y + 20.4)


# vint well, m1 and m4
pair_row(upper_pattern, 4, upper_pitch, upper_y, upper_end, upper_rail, upper_gate_tie,
         {"A": (a_line + 0.4, upper_a_bus), "B": (d_upper_line, upper_d_bus)})

# node c well, m2 and m3
pair_row(lower_pattern, 2, lower_pitch, lower_y, lower_end, lower_rail, lower_gate_tie,
         {"A": (a_line - 0.4, lower_f_bus), "B": (d_lower_line, lower_e_bus)}, source_bus=lower_c_bus)

# common source feed
feed_x = lower_end + 4.0
feed = Mos("pmosHV", 20, 2, 2, feed_x, lower_y + 10.0)
feed_gate = feed.gate_centre()
stack(feed_gate, feed.head("top"), 1, 3)
vline("m3", feed_gate, lower_e_bus, lower_y + 20.49)
stack(feed_gate, lower_e_bus, 2, 3)
hline("m2", row_x, feed_gate + 0.2, lower_e_bus, 0.5)
hline("m2", row_x, feed.strips[1], lower_c_bus, 0.5)
stack(feed.strips[1], lower_c_bus, 1, 2)
feed_tap_x = feed.right + 1.0
place("ntap1", feed_tap_x, lower_y + 10.0, w=um(1), l=um(10))
vint_x = feed_tap_x + 8.0
for x in (feed.strips[0], feed.strips[2], feed_tap_x + 0.5):
    stack(x, lower_y + 17.0, 1, 2)
hline("m2", feed.strips[0], vint_x, lower_y + 17.0)
stack(vint_x, lower_y + 17.0, 2, 4)
for name in ("nwell", "tgo"):
    box(name, feed_x - 1.0, lower_y + 9.0, feed_tap_x + 1.7, lower_y + 21.0)
box("psd", feed_x - 0.18, lower_y + 9.6, feed.right + 0.18, lower_y + 20.4)

# vint supply
hline("m1", row_x, vint_x, upper_rail + 0.5, 0.94)
stack(vint_x, upper_rail + 0.5, 1, 4)

# cascode mirrors
# Each mirror's sinks sit in rows of two fingers that share one gate strap, crossed (AB over BA) so that their
# centroids coincide; the io mirror's third sink takes its middle row whole. Each row ends in one cascode.
mirror_x = 2.0
mirror_y = 0.85
row_pitch = 5.3
cascode_x = mirror_x + 42.5
input_x = mirror_x + 36.0
link_x = {"up": mirror_x + 39.8, "down": mirror_x + 40.6}
bias_x = {"b1": cascode_x + 0.8, "b2": cascode_x + 2.53, "b3": cascode_x + 4.3}
column_x = {"a": mirror_x + 49.2, "e": mirror_x + 50.2, "d": mirror_x + 51.2, "io": mirror_x + 52.2}
rows = [
    ("s1i", "s1o", "i1", "b1", "i1"), ("s1o", "s1i", "i1", "b1", "a"),
    ("s2i", "s2o", "i2", "b2", "i2"), ("s2o", "s2i", "i2", "b2", "e"),
    ("s3i", "s4", "f", "b3", "f"), ("so", "so", "f", "b3", "io"), ("s4", "s3i", "f", "b3", "d"),
]
row_y = [mirror_y + k * row_pitch for k in range(len(rows))]
rail_y = [row_y[k] - 0.65 for k in (0, 2, 4, 6)]
rail_right = cascode_x + 6.68
source_track = {left: row_y[k] + 0.6 for k, (left, _, _, _, _) in enumerate(rows)}
sinks, bias_bars = [], {}
for k, (left, right, gate, bias, drain) in enumerate(rows):
    y = row_y[k]
    sink = Mos("nmosHV", 8, 20, 2, mirror_x, y)
    cascode = Mos("nmosHV", 4, 2, 2, cascode_x, y)
    sinks.append(sink)
    rail = y - 0.65 if k % 2 == 0 else y + 4.65
    vline("m1", sink.strips[1], min(rail, y), max(rail, y + 4.0), 0.29)
    bar = cascode.head("top")
    stack(bias_x[bias], bar, 1, 3)
    bias_bars.setdefault(bias, []).append(bar)
    for strip in (sink.strips[0], cascode.strips[0], cascode.strips[2]):
        stack(strip, y + 0.6, 1, 2)
    hline("m2", sink.strips[0], cascode.strips[2], y + 0.6)
    label("m2", left, sink.strips[0] + 4.0, y + 0.6)
    if right == left:
        stack(sink.strips[2], y + 0.6, 1, 2)
    else:
        link = link_x["up" if source_track[right] > y else "down"]
        stack(sink.strips[2], y + 3.0, 1, 2)
        hline("m2", sink.strips[2], link, y + 3.0)
        stack(link, y + 3.0, 2, 3)
        vline("m3", link, y + 3.0, source_track[right])
        stack(link, source_track[right], 2, 3)
    stack(cascode.strips[1], y + 1.5, 1, 2)
    end = input_x if drain == gate else column_x[drain]
    hline("m2", cascode.strips[1], end, y + 1.5)
    stack(end, y + 1.5, 2, 3 if drain == gate else 4)


def strap(lower, upper):
    """The gate strap between two rows of one mirror: their gates joined in poly across the gap."""
    for x0, x1 in lower.gates:
        box("poly", x0, lower.top, x1, upper.bottom)
        count = int((x1 - x0 - 0.02) / 0.34)
        start = (x0 + x1) / 2 - (count * 0.34 - 0.18) / 2
        middle = (lower.top + upper.bottom) / 2
        for k in range(count):
            box("cont", start + k * 0.34, middle - 0.08, start + k * 0.34 + 0.16, middle + 0.08)
    hline("m1", lower.gates[0][0], lower.gates[-1][1], (lower.top + upper.bottom) / 2, 0.26)
    return (lower.top + upper.bottom) / 2


gate_bars = {"i1": [strap(sinks[0], sinks[1])], "i2": [strap(sinks[2], sinks[3])],
             "f": [strap(sinks[4], sinks[5]), sinks[6].head("top")]}
for gate, bars in gate_bars.items():
    first = row_y[[k for k, row in enumerate(rows) if row[4] == gate][0]] + 1.5
    vline("m3", input_x, first, bars[-1])
    for bar in bars:
        stack(input_x, bar, 1, 3)
    label("m3", gate, input_x, first + 1.0)

for y in rail_y:
    place("ptap1", mirror_x - 0.2, y - 0.2, w=um(rail_right - mirror_x + 0.2), l=um(0.4))
    hline("m1", mirror_x - 1.1, mirror_x, y, 0.26)

# bias replicas
# Two rows under the mirrors, each replica's drain tied to its gate strap at its right end.
replica_y = {"b1": rail_y[0] - 4.27, "b2": rail_y[0] - 1.65, "b3": rail_y[0] - 1.65}
replica_x = {"b1": mirror_x + 25.0, "b2": mirror_x + 25.0, "b3": mirror_x}
bottom_rail = rail_y[0] - 4.92
for bias in ("b1", "b2", "b3"):
    replica = Mos("nmosHV", 1, 23.5, 1, replica_x[bias], replica_y[bias])
    source, drain = replica.strips
    side = "top" if bias == "b1" else "bottom"
    bar = replica.head(side, right=drain + 0.145)
    vline("m1", drain, min(bar, replica.bottom), max(bar, replica.top), 0.29)
    rail = bottom_rail if bias == "b1" else rail_y[0]
    vline("m1", source, min(rail, replica.bottom), max(rail, replica.top), 0.29)
    if bias == "b3":
        track = replica.bottom + 0.5
        stack(drain, track, 1, 2)
        hline("m2", drain, bias_x[bias], track)
        stack(bias_x[bias], track, 2, 3)
        vline("m3", bias_x[bias], track, bias_bars[bias][-1])
    else:
        stack(bias_x[bias], bar, 1, 3)
        vline("m3", bias_x[bias], bar, bias_bars[bias][-1])
    label("m3", bias, bias_x[bias], rail_y[0])
place("ptap1", mirror_x - 0.2, bottom_rail - 0.2, w=um(rail_right - mirror_x + 0.2), l=um(0.4))
hline("m1", mirror_x - 1.1, mirror_x, bottom_rail, 0.26)
box("tgo", mirror_x - 2.2, bottom_rail - 0.47, rail_right + 0.6, lower_rail - 0.5)
place("ptap1", mirror_x - 1.6, bottom_rail - 0.2, w=um(1), l=um(rail_y[-1] - bottom_rail + 0.4))
label("m1", "vss", mirror_x - 1.1, 10.0)

# mirror drains and cascode gates to the core
drain_y = {row[4]: row_y[k] + 1.5 for k, row in enumerate(rows)}
f_riser = gate_bars["f"][-1]
stack(input_x, f_riser, 3, 4)
vline("m4", input_x, f_riser, lower_f_bus)
stack(input_x, lower_f_bus, 2, 4)
vline("m4", column_x["a"], drain_y["a"], upper_a_bus)
stack(column_x["a"], a_line, 3, 4)
stack(column_x["a"], upper_a_bus, 2, 4)
vline("m4", column_x["d"], drain_y["d"], upper_d_bus)
stack(column_x["d"], d_lower_line, 3, 4)
stack(column_x["d"], d_upper_line, 3, 4)
stack(column_x["d"], upper_d_bus, 2, 4)
vline("m4", column_x["e"], drain_y["e"], lower_e_bus)
stack(column_x["e"], lower_e_bus, 2, 4)
vline("m4", column_x["io"], drain_y["io"], row_y[-1] + 4.0)
label("m4", "io", column_x["io"], row_y[-1] + 3.8)

# filter capacitor
cap_x, cap_y = mirror_x + 55.0, -4.6
place("cmim", cap_x, cap_y, w=um(40), l=um(40))
e_drop = lower_end + 1.6
box("m5", e_drop - 0.5, cap_y + 40.0, e_drop + 0.5, cap_y + 42.0)
vline("m4", e_drop, cap_y + 41.5, lower_e_bus)
stack(e_drop, lower_e_bus, 2, 4)
stack(e_drop, cap_y + 41.5, 4, 5)
box("tm1", vint_x - 3.5, cap_y + 39.0, vint_x + 0.5, cap_y + 44.5)
box("m5", vint_x - 1.8, cap_y + 41.6, vint_x + 0.6, cap_y + 43.6)
square("tv1", vint_x - 1.0, cap_y + 42.6, 0.42)
vline("m4", vint_x, cap_y + 42.6, upper_rail + 0.5)
stack(vint_x, cap_y + 42.6, 4, 5)

# net names
label("m1", "vint", row_x + 1.0, upper_rail + 0.5)
label("m1", "c", row_x + 1.0, lower_rail + 0.5)
label("m2", "a", row_x + 1.0, upper_a_bus)
label("m2", "d", row_x + 1.0, upper_d_bus)
label("m2", "e", row_x + 1.0, lower_e_bus)
label("m2", "f", row_x + 1.0, lower_f_bus)

finish(gds_path, png_path)
