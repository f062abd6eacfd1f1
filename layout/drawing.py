import os

import pya

layer_numbers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
    "m1_text": (8, 25), "m2_text": (10, 25), "m3_text": (30, 25), "m4_text": (50, 25),
}
metals = ["m1", "m2", "m3", "m4", "m5"]
vias = ["v1", "v2", "v3", "v4"]
layout, top, layer = None, None, {}


def start(name):
    global layout, top
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    layer.clear()
    layer.update({key: layout.layer(*numbers) for key, numbers in layer_numbers.items()})
    return top


def box(name, x0, y0, x1, y1):
    if abs(x1 - x0) < 1e-6 or abs(y1 - y0) < 1e-6:
        return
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


def place(kind, x, y, trans=pya.DTrans.R0, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(trans, pya.DVector(x, y))))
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


def finish(gds_path, png_path):
    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    layout.write(gds_path)
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds_path, False)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    view.load_layer_props(os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    bounds = top.dbbox()
    width = 800
    height = int(width * bounds.height() / bounds.width())
    os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
    view.save_image_with_options(png_path, width, height, 0, 0, 0, pya.DBox(), False)
