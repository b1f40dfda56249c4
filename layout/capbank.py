"""capbank layout"""

import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCells as SG13_dev

OUT = Path(__file__).resolve().parent.parent / "build/gds/capbank.gds"
UM = 1e-6

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# floorplan (um): switches on the axis x = 0, plate tracks, unit caps, then bias resistors outward
ROW_PITCH = 5.2
ROW_BITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]  # each bit's units centred on row 7
UNIT = 3.62
FIXED = 8.63
CAP_INNER = 8.6              # inner MIM edge of the unit caps
STACK_X = 7.65               # plate via stack from Metal2 to the caps' Metal5
SWITCH_Y = 1.5               # switch active above the row's base
BAND_X = [-1.5, -0.5, 0.5, 1.5]


def plate_track_x(bit):
    return 4.4 + 0.8 * bit


def resistor_x(bit):
    return 14.0 + 1.5 * bit


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = db.DCplxTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        region = db.Region(cell.begin_shapes_rec(self.index[layer]))
        return sorted((b.bbox().to_dtype(self.layout.dbu).transformed(trans) for b in region.each_merged()),
                      key=lambda box: (box.left, box.bottom))

    def via(self, lower, upper, x, y, pad=0.4):
        """Vias stacked from metal lower to metal upper, each metal with a square pad."""
        first, last = STACK.index(lower), STACK.index(upper)
        for metal in STACK[first:last + 1]:
            self.square(metal, x, y, pad)
        for metal in STACK[first:last]:
            self.square(VIAS[metal], x, y, 0.19)

    def name(self, layer, text, x, y):
        """Net name on an inner net, so the extraction keeps the schematic's name."""
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def label(self, layer, text, x, y, w=0.4, h=0.4):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(db.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
        self.top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def switch(canvas, row_y, bit):
    """One unit switch of 11 fingers, drains to the tank_p plate, sources to the tank_n plate."""
    cell, trans = canvas.place("nmos", {"w": 22 * UM, "l": 0.13 * UM, "ng": 11}, -2.955, row_y + SWITCH_Y)
    strips = canvas.shapes(cell, trans, "Metal1")
    fingers = canvas.shapes(cell, trans, "GatPoly")
    bottom, top = strips[0].bottom, strips[0].top
    right = strips[-1].right + 0.07

    # drain comb above the active, source comb below
    for index, strip in enumerate(strips):
        if index % 2:
            canvas.box("Metal1", strip.left, top, strip.right, top + 0.85)
        else:
            canvas.box("Metal1", strip.left, bottom - 0.85, strip.right, bottom)
    drains, sources = strips[1::2], strips[0::2]
    canvas.box("Metal1", drains[0].left - 0.1, top + 0.55, drains[-1].right + 0.1, top + 0.85)
    canvas.box("Metal1", sources[0].left - 0.1, bottom - 0.85, sources[-1].right + 0.1, bottom - 0.55)
    drain_y, source_y = top + 0.7, bottom - 0.7
    canvas.box("Metal2", -STACK_X, drain_y - 0.2, drains[-1].right + 0.1, drain_y + 0.2)
    canvas.box("Metal2", sources[0].left - 0.1, source_y - 0.2, STACK_X, source_y + 0.2)
    for strip in drains:
        canvas.square("Via1", strip.center().x, drain_y, 0.19)
    for strip in sources:
        canvas.square("Via1", strip.center().x, source_y, 0.19)

    # gate bar over the drain side, contact beyond the active to the band track
    gate_x, gate_y = right + 0.45, top + 0.275
    canvas.box("GatPoly", fingers[0].left, top + 0.1, gate_x, top + 0.45)
    canvas.square("GatPoly", gate_x, gate_y, 0.4)
    canvas.square("Cont", gate_x, gate_y, 0.16)
    canvas.via("Metal1", "Metal3", gate_x, gate_y)
    canvas.box("Metal3", BAND_X[bit] - 0.2, gate_y - 0.2, gate_x, gate_y + 0.2)
    canvas.square("Via3", BAND_X[bit], gate_y, 0.19)

    # plates onto their bit's tracks and up to the caps' bottom plates
    canvas.square("Via2", -plate_track_x(bit), drain_y, 0.19)
    canvas.square("Via2", plate_track_x(bit), source_y, 0.19)
    canvas.via("Metal2", "Metal5", -STACK_X, drain_y)
    canvas.via("Metal2", "Metal5", STACK_X, source_y)
    canvas.box("Metal5", -CAP_INNER + 0.6, drain_y - 0.2, -STACK_X, drain_y + 0.2)
    canvas.box("Metal5", STACK_X, source_y - 0.2, CAP_INNER - 0.6, source_y + 0.2)
    return drain_y, source_y


def substrate_ties(canvas, row_y):
    """Substrate ties on both sides of the switch, within reach of the latch-up rule."""
    for x in (-4.99, 4.21):
        canvas.place("ptap1", {"w": 0.78 * UM, "l": 0.78 * UM}, x, row_y + SWITCH_Y + 0.61)


def unit_caps(canvas, row_y):
    """One unit cap each side, top plate up to the tank strap."""
    y = row_y + (ROW_PITCH - UNIT) / 2
    canvas.place("cmim", {"w": UNIT * UM, "l": UNIT * UM}, -CAP_INNER - UNIT, y)
    canvas.place("cmim", {"w": UNIT * UM, "l": UNIT * UM}, CAP_INNER, y)


def inverters(canvas):
    """Plate bias drivers below the array, one band each, nmos over pmos."""
    centres = [-4.5, -1.5, 2.0, 4.5]
    outputs = []
    for bit, centre in enumerate(centres):
        x0 = centre - 0.405
        canvas.place("nmos", {"w": 0.5 * UM, "l": 0.13 * UM, "ng": 1}, x0, -4.0)
        canvas.place("pmos", {"w": 1.0 * UM, "l": 0.13 * UM, "ng": 1}, x0, -7.0)

        # joined gate, contact to the left
        canvas.box("GatPoly", x0 + 0.34, -5.82, x0 + 0.47, -4.18)
        canvas.box("GatPoly", x0 - 1.0, -5.15, x0 + 0.47, -4.85)
        canvas.square("GatPoly", x0 - 1.0, -5.0, 0.4)
        canvas.square("Cont", x0 - 1.0, -5.0, 0.16)
        canvas.via("Metal1", "Metal3", x0 - 1.0, -5.0)

        # sources to the rails, drains joined
        canvas.box("Metal1", x0 + 0.07, -3.5, x0 + 0.23, -2.9)
        canvas.box("Metal1", x0 + 0.07, -7.6, x0 + 0.23, -7.0)
        canvas.box("Metal1", x0 + 0.58, -6.0, x0 + 0.74, -4.0)
        canvas.via("Metal1", "Metal3", x0 + 0.66, -5.0)
        outputs.append(x0 + 0.66)

        # band track down to the gate
        jog_y = -2.0 if bit == 1 else -1.2
        canvas.box("Metal4", BAND_X[bit] - 0.2, jog_y - 0.2, BAND_X[bit] + 0.2, 0.0)
        canvas.square("Via3", BAND_X[bit], jog_y, 0.19)
        canvas.box("Metal3", min(BAND_X[bit], x0 - 1.0) - 0.2, jog_y - 0.2,
                   max(BAND_X[bit], x0 - 1.0) + 0.2, jog_y + 0.2)
        canvas.box("Metal3", x0 - 1.2, -5.0, x0 - 0.8, jog_y)
    return outputs


def rails(canvas, top_row_y):
    """vss bar with the two tie rails up the array, vdd bar under the pmos in its n-well."""
    canvas.box("Metal1", -4.9, -3.2, 4.9, -2.9)
    for x in (-4.6, 4.6):
        canvas.box("Metal1", x - 0.3, -3.2, x + 0.3, top_row_y + ROW_PITCH - 0.5)
    canvas.box("Metal1", -6.9, -7.9, 5.0, -7.6)
    canvas.box("NWell", -7.3, -7.4, 5.3, -5.6)
    canvas.place("ntap1", {"w": 1.0 * UM, "l": 1.0 * UM}, -6.9, -7.0)
    canvas.box("Metal1", -6.8, -7.9, -6.0, -6.9)


def bias_resistors(canvas, outputs, plate_bottoms):
    """rhigh per plate at the top, next to its plate's line, with the long run on the driven side."""
    for bit in range(4):
        band_y = -10.0 - 0.8 * bit
        line_y = 15 * ROW_PITCH + 1.0 + 0.8 * bit
        canvas.box("Metal2", -resistor_x(bit) - 0.2, band_y - 0.2, resistor_x(bit) + 0.2, band_y + 0.2)
        canvas.box("Metal3", outputs[bit] - 0.2, band_y - 0.2, outputs[bit] + 0.2, -5.0)
        canvas.square("Via2", outputs[bit], band_y, 0.19)
        canvas.name("Metal2", f"bandb{bit}", 0.0, band_y)
        for side in (-1, 1):
            x = side * resistor_x(bit)
            base_y = line_y - 15.28
            canvas.place("rhigh", {"w": 0.5 * UM, "l": 15 * UM}, x - 0.25, base_y)
            canvas.via("Metal1", "Metal2", x, line_y)
            canvas.via("Metal1", "Metal2", x, base_y - 0.28)
            canvas.box("Metal2", x - 0.2, band_y - 0.2, x + 0.2, base_y - 0.28)
            track = side * plate_track_x(bit)
            first = plate_bottoms[bit][0 if side < 0 else 1]
            canvas.box("Metal2", min(x, track) - 0.2, line_y - 0.2, max(x, track) + 0.2, line_y + 0.2)
            canvas.box("Metal3", track - 0.2, first - 0.2, track + 0.2, line_y + 0.2)
            canvas.square("Via2", track, line_y, 0.19)
            canvas.name("Metal3", f"plate_{'p' if side < 0 else 'n'}{bit}", track, line_y)


def fixed_caps(canvas, y):
    """Fixed share as two mirrored halves, so each tank node carries one bottom plate."""
    for side, base in ((-1, y), (1, y + FIXED + 1.8)):
        x = -CAP_INNER - FIXED if side < 0 else CAP_INNER
        canvas.place("cmim", {"w": FIXED * UM, "l": FIXED * UM}, x, base)
        strap = -side * (CAP_INNER + UNIT / 2)
        canvas.box("Metal5", min(strap, side * CAP_INNER) - 0.31, base - 0.6,
                   max(strap, side * CAP_INNER) + 0.31, base + 0.4)
        canvas.place("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1},
                     strap, base - 0.1)
    return y + 2 * FIXED + 1.8


def main():
    canvas = Canvas("capbank")

    # unit rows
    plate_bottoms = {}
    for row, bit in enumerate(ROW_BITS):
        row_y = row * ROW_PITCH
        drain_y, source_y = switch(canvas, row_y, bit)
        substrate_ties(canvas, row_y)
        unit_caps(canvas, row_y)
        plate_bottoms.setdefault(bit, (drain_y, source_y))
    top_row_y = (len(ROW_BITS) - 1) * ROW_PITCH
    for bit in range(4):
        canvas.box("Metal4", BAND_X[bit] - 0.2, 0.0, BAND_X[bit] + 0.2, top_row_y + ROW_PITCH)

    # drivers, bias and fixed share
    outputs = inverters(canvas)
    rails(canvas, top_row_y)
    bias_resistors(canvas, outputs, plate_bottoms)
    fixed_top = fixed_caps(canvas, 15 * ROW_PITCH + 5.0)

    # tank straps on TopMetal1 over each cap column
    for side in (-1, 1):
        centre = side * (CAP_INNER + UNIT / 2)
        canvas.box("TopMetal1", centre - 1.26, (ROW_PITCH - UNIT) / 2 + 0.39, centre + 1.26, fixed_top - 0.39)

    # ports
    canvas.label("TopMetal1", "tank_p", -(CAP_INNER + UNIT / 2), 40.0, 2.0, 2.0)
    canvas.label("TopMetal1", "tank_n", CAP_INNER + UNIT / 2, 40.0, 2.0, 2.0)
    for bit in range(4):
        canvas.label("Metal4", f"band{bit}", BAND_X[bit], -0.6, 0.4, 0.2)
    canvas.label("Metal1", "vdd", 0.0, -7.75, 0.4, 0.3)
    canvas.label("Metal1", "vss", 0.0, -3.05, 0.4, 0.3)
    canvas.write(OUT)
    print(f"capbank: wrote {OUT}")


if __name__ == "__main__":
    main()
