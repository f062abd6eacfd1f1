import os

import pya

gds_path = globals().get("gds", "build/gds/sqrt_core.gds")
png_path = globals().get("png", "doc/sqrt_core_layout.png")
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_properties = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sqrt_core")

layer_numbers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
    "m1_text": (8, 25), "m2_text": (10, 25), "m3_text": (30, 25), "m4_text": (50, 25),
}
layer = {name: layout.layer(*numbers) for name, numbers in layer_numbers.items()}
metals = ["m1", "m2", "m3", "m4", "m5"]
vias = ["v1", "v2", "v3", "v4"]


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(name, x0, x1, y, width=0.4):
    box(name, x0, y - width / 2, x1, y + width / 2)


def vline(name, x, y0, y1, width=0.4):
    box(name, x - width / 2, y0, x + width / 2, y1)


def stack(x, y, low, high):
    for level in range(low, high):
        square(vias[level - 1], x, y, 0.19)
        square(metals[level - 1], x, y, 0.4)
        square(metals[level], x, y, 0.4)


def label(name, text, x, y):
    top.shapes(layer[name + "_text"]).insert(pya.DText(text, pya.DTrans(x, y)))


def place(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def um(value):
    return "%gu" % value


class Mos:
    def __init__(self, kind, w, l, ng, x, y):
        place(kind, x, y, w=um(w), l=um(l), ng=ng)
        pitch = l + 0.38
        self.bottom = y
        self.top = y + w / ng
        self.strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [(x + 0.34 + k * pitch, x + 0.34 + l + k * pitch) for k in range(ng)]
        self.right = x + ng * pitch + 0.3
        for strip in self.strips:
            vline("m1", strip, self.bottom, self.top, 0.29)

    def head(self, side, left=None, right=None):
        edge, sign = (self.top, 1) if side == "top" else (self.bottom, -1)
        for x0, x1 in self.gates:
            box("poly", x0, edge, x1, edge + sign * 0.7)
            count = int((x1 - x0 - 0.02) / 0.34)
            start = (x0 + x1) / 2 - (count * 0.34 - 0.18) / 2
            for k in range(count):
                box("cont", start + k * 0.34, edge + sign * 0.41, start + k * 0.34 + 0.16, edge + sign * 0.57)
        left = self.gates[0][0] if left is None else left
        right = self.gates[-1][1] if right is None else right
        box("m1", left, edge + sign * 0.36, right, edge + sign * 0.62)
        return edge + sign * 0.49

    def gate_centre(self, k=0):
        return sum(self.gates[k]) / 2

    def tie_dummy(self, side, tie):
        self.head(side, self.strips[0] - 0.145, self.strips[-1] + 0.145)
        for strip in self.strips:
            vline("m1", strip, self.top if side == "top" else self.bottom, tie, 0.29)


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
mirror_x = 2.0
leg_pitch = 5.0
cascode_x = mirror_x + 22.0
sink_gate_x = mirror_x + 5.0
column_x = {"a": mirror_x + 30.0, "e": mirror_x + 31.0, "d": mirror_x + 32.0, "io": mirror_x + 33.0,
            "g1": mirror_x + 34.0, "g2": mirror_x + 35.0, "g3": mirror_x + 36.0}
legs = [
    ("s1o", "a", "i1"), ("s1i", "g1", "i1"),
    ("s2o", "e", "i2"), ("s2i", "g2", "i2"),
    ("so", "io", "f"), ("s3i", "g3", "f"), ("s4", "d", "f"),
]
mirror_legs = {"i1": (cascode_x + 0.8, 0, 1), "i2": (cascode_x + 2.53, 2, 3), "f": (cascode_x + 4.3, 4, 6)}
tap_right = cascode_x + 5.06 + 1.0
bar_y = []
for k, (source, drain, cascode_gate) in enumerate(legs):
    y = k * leg_pitch
    sink = Mos("nmosHV", 4, 10, 2, mirror_x, y)
    cascode = Mos("nmosHV", 4, 2, 2, cascode_x, y)
    bar_y.append(sink.head("top"))
    cascode.head("top")
    stack(sink_gate_x, bar_y[k], 1, 3)
    stack(mirror_legs[cascode_gate][0], bar_y[k], 1, 3)
    for strip in (sink.strips[0], sink.strips[2]):
        vline("m1", strip, y - 0.95, y, 0.29)
    hline("m1", mirror_x - 1.6, tap_right + 1.0, y - 0.95, 0.3)
    for strip in (sink.strips[1], cascode.strips[0], cascode.strips[2]):
        stack(strip, y + 0.6, 1, 2)
    hline("m2", sink.strips[1], cascode.strips[2], y + 0.6)
    label("m2", source, sink.strips[1], y + 0.6)
    stack(cascode.strips[1], y + 1.5, 1, 2)
    column = column_x[drain]
    start = sink_gate_x if drain in ("g1", "g2", "g3") else cascode.strips[1]
    hline("m2", start, column, y + 1.5)
    if start == sink_gate_x:
        stack(sink_gate_x, y + 1.5, 2, 3)
    stack(column, y + 1.5, 2, 4)

for cascode_gate_x, first, last in mirror_legs.values():
    vline("m3", sink_gate_x, bar_y[first], bar_y[last])
    vline("m3", cascode_gate_x, bar_y[first], bar_y[last])

mirror_top = (len(legs) - 1) * leg_pitch + 3.0
place("ptap1", mirror_x - 1.6, -1.2, w=um(1), l=um(mirror_top + 1.2))
place("ptap1", tap_right, -1.2, w=um(1), l=um(mirror_top + 1.2))
box("tgo", mirror_x - 2.2, -1.8, tap_right + 1.6, mirror_top + 0.6)
label("m1", "vss", mirror_x - 1.1, 10.0)

# bias resistors
resistor_x = {"g1": mirror_x + 38.0, "g2": mirror_x + 43.0, "g3": mirror_x + 48.0}
resistor_y = 1.0
bottom_track = {"g1": -2.0, "g2": -2.8, "g3": -3.6}
top_track = {"i1": 34.0, "i2": 34.8, "f": 35.6}
for (gate, x), top_net in zip(resistor_x.items(), ("i1", "i2", "f")):
    resistor = place("rhigh", x, resistor_y, w=um(0.5), l=um(30), b=4)
    bottom, top_end = sorted((pad.dbox.moved(x, resistor_y) for pad in resistor.each_shape(layer["m1"])),
                             key=lambda pad: pad.bottom)
    bottom_pad = bottom.center().x
    vline("m1", bottom_pad, bottom.top, bottom_track[gate] - 0.2, 0.46)
    stack(bottom_pad, bottom_track[gate], 1, 3)
    column = column_x[gate]
    hline("m3", column, bottom_pad, bottom_track[gate])
    stack(column, bottom_track[gate], 3, 4)
    label("m3", gate, bottom_pad, bottom_track[gate])
    top_pad = top_end.center().x
    vline("m1", top_pad, top_end.bottom, top_track[top_net] + 0.2, 0.46)
    stack(top_pad, top_track[top_net], 1, 3)
    riser = mirror_legs[top_net][0]
    hline("m3", riser, top_pad, top_track[top_net])
    stack(riser, top_track[top_net], 3, 4)
    label("m3", top_net, top_pad, top_track[top_net])

# mirror drains and cascode gates to the core
leg_y = {drain: k * leg_pitch + 1.5 for k, (_, drain, _) in enumerate(legs)}
for gate in ("g1", "g2", "g3"):
    vline("m4", column_x[gate], bottom_track[gate], leg_y[gate])
for top_net, (cascode_gate_x, first, last) in mirror_legs.items():
    vline("m4", cascode_gate_x, bar_y[last], top_track[top_net])
    stack(cascode_gate_x, bar_y[last], 3, 4)
f_riser = mirror_legs["f"][0]
vline("m4", f_riser, top_track["f"], lower_f_bus)
stack(f_riser, lower_f_bus, 2, 4)
vline("m4", column_x["a"], leg_y["a"], upper_a_bus)
stack(column_x["a"], a_line, 3, 4)
stack(column_x["a"], upper_a_bus, 2, 4)
vline("m4", column_x["d"], leg_y["d"], upper_d_bus)
stack(column_x["d"], d_lower_line, 3, 4)
stack(column_x["d"], d_upper_line, 3, 4)
stack(column_x["d"], upper_d_bus, 2, 4)
vline("m4", column_x["e"], leg_y["e"], lower_e_bus)
stack(column_x["e"], lower_e_bus, 2, 4)
vline("m4", column_x["io"], leg_y["io"], top_track["f"] + 1.0)
label("m4", "io", column_x["io"], top_track["f"] + 0.8)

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

os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
layout.write(gds_path)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds_path, False)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
bounds = top.dbbox()
width = 800
height = int(width * bounds.height() / bounds.width())
os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
view.save_image_with_options(png_path, width, height, 0, 0, 0, pya.DBox(), False)
