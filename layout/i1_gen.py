import os

import pya

gds_path = globals().get("gds", "build/gds/i1_gen.gds")
png_path = globals().get("png", "doc/i1_gen_layout.png")
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_properties = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("i1_gen")

layer_numbers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "m1_text": (8, 25), "m2_text": (10, 25), "m3_text": (30, 25),
}
layer = {name: layout.layer(*numbers) for name, numbers in layer_numbers.items()}
metals = ["m1", "m2", "m3"]
vias = ["v1", "v2"]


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

    def tie_dummy(self, side, tie):
        self.head(side, self.strips[0] - 0.145, self.strips[-1] + 0.145)
        for strip in self.strips:
            vline("m1", strip, self.top if side == "top" else self.bottom, tie, 0.29)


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
