import os
import sys

import klayout.db as db

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
NSDM = (93, 44)
PSDM = (94, 20)

# RULES
RING_WIDTH = 0.41  # licon.1 + 2 x licon.7
CUT = 0.17  # licon.1, mcon.1
PITCH = 0.34
CUT_END = 0.12  # licon.7
IMPLANT_OVER = 0.125  # psdm.5a, nsdm.5a
NWELL_OVER = 0.18  # nwell.7
GATE_LENGTH = 0.15
POLY_OVER = 0.13  # poly.8
GAP = PITCH

# The ring's inner edge is on this box, and the gates sit well inside it.
INNER = (0.0, 0.0, 6.0, 4.0)


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(string, x, y))

    def cut_row(self, layer, x0, y0, x1, y1):
        along_x = x1 - x0 >= y1 - y0
        start, end = (x0, x1) if along_x else (y0, y1)
        middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
        count = int((end - start - 2 * CUT_END - CUT) / PITCH + 1e-6) + 1
        first = (start + end - (count - 1) * PITCH - CUT) / 2
        for index in range(count):
            a = first + index * PITCH
            if along_x:
                self.box(layer, a, middle - CUT / 2, a + CUT, middle + CUT / 2)
            else:
                self.box(layer, middle - CUT / 2, a, middle + CUT / 2, a + CUT)


def gates(drawing, count, pmos=False):
    implant = PSDM if pmos else NSDM
    x0, y0, x1, y1 = 1.0, 1.0, 5.0, 3.0
    drawing.box(DIFF, x0, y0, x1, y1)
    drawing.box(implant, x0 - IMPLANT_OVER, y0 - IMPLANT_OVER,
                x1 + IMPLANT_OVER, y1 + IMPLANT_OVER)
    for index in range(count):
        x = 2.0 + index * 1.85
        drawing.box(POLY, x, y0 - POLY_OVER, x + GATE_LENGTH, y1 + POLY_OVER)


def ring(drawing, kind="ptap", gap=False, bare_side=False, label="vss", local=True):
    x0, y0, x1, y1 = INNER
    w = RING_WIDTH
    sides = {
        "bottom": [(x0 - w, y0 - w, x1 + w, y0)],
        "top": [(x0 - w, y1, x1 + w, y1 + w)],
        "left": [(x0 - w, y0, x0, y1)],
        "right": [(x1, y0, x1 + w, y1)],
    }
    if gap:
        middle = (y0 + y1) / 2
        sides["right"] = [(x1, y0, x1 + w, middle - GAP / 2),
                          (x1, middle + GAP / 2, x1 + w, y1)]

    implant = PSDM if kind == "ptap" else NSDM
    for side, boxes in sides.items():
        for box in boxes:
            left, bottom, right, top = box
            drawing.box(TAP, *box)
            drawing.box(implant, left - IMPLANT_OVER, bottom - IMPLANT_OVER,
                        right + IMPLANT_OVER, top + IMPLANT_OVER)
            if local:
                drawing.box(LI1, *box)
            drawing.box(MET1, *box)
            drawing.cut_row(MCON, *box)
            if not (bare_side and side == "right"):
                drawing.cut_row(LICON, *box)

    if kind == "ntap":
        drawing.box(NWELL, x0 - w - NWELL_OVER, y0 - w - NWELL_OVER,
                    x1 + w + NWELL_OVER, y1 + w + NWELL_OVER)

    # Magic writes a port as a pin box on 68/16 and its name on 68/5.
    if label:
        x = (x0 + x1) / 2
        drawing.box(MET1_PIN, x - 0.2, y0 - w, x + 0.2, y0)
        drawing.text(MET1_LABEL, label, x, y0 - w / 2)


def strip_label(drawing, label="vss"):
    x0, y0, x1, y1 = 0.0, -2.0, 6.0, -1.5
    drawing.box(MET1, x0, y0, x1, y1)
    drawing.box(MET1_PIN, x0, y0, x1, y1)
    drawing.text(MET1_LABEL, label, (x0 + x1) / 2, (y0 + y1) / 2)


def closed(drawing):
    gates(drawing, 2)
    ring(drawing)


def gap(drawing):
    gates(drawing, 2)
    ring(drawing, gap=True)


def vdd_label(drawing):
    gates(drawing, 2)
    ring(drawing, label="vdd")


def label_off_ring(drawing):
    gates(drawing, 2)
    ring(drawing, label=None)
    strip_label(drawing)


def no_ring(drawing):
    gates(drawing, 2)
    strip_label(drawing)


def three_sides(drawing):
    gates(drawing, 2)
    ring(drawing, bare_side=True)


def no_li1(drawing):
    gates(drawing, 2)
    ring(drawing, local=False)


def ntap(drawing):
    gates(drawing, 1, pmos=True)
    ring(drawing, kind="ntap", label="vdd")


def no_devices(drawing):
    ring(drawing)


LAYOUTS = {
    "closed": [closed],
    "gap": [gap],
    "vdd_label": [vdd_label],
    "label_off_ring": [label_off_ring],
    "no_ring": [no_ring],
    "three_sides": [three_sides],
    "no_li1": [no_li1],
    "ntap": [ntap],
    "no_devices": [no_devices],
    "two_cells": [closed, gap],
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, cells in LAYOUTS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        for make in cells:
            make(Drawing(layout, make.__name__))
        layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE tests/cases/guard_layouts.py DIR")
    main(sys.argv[1])
