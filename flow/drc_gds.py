"""GDS of pll_ctrl for the kit's DRC deck"""

import sys

import klayout.db as db

PIN_DATATYPE = 2
STRAY_PIN_DATATYPE = 16


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()
    if len(top) != 1 or top[0].name != "pll_ctrl":
        print(f"drc_gds: {source} has top cells {[cell.name for cell in top]}, not pll_ctrl", file=sys.stderr)
        return 1
    top = top[0]

    # count the pin shapes by layer
    pins = {}
    stray = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        count = sum(1 for _ in top.begin_shapes_rec(index))
        if info.datatype == PIN_DATATYPE:
            pins[info.layer] = count
        elif info.datatype == STRAY_PIN_DATATYPE:
            stray += count

    # Fail on pins drawn on datatype 16, because the kit's deck reads pins on datatype 2 only.
    if stray:
        print(f"drc_gds: {stray} shapes on datatype {STRAY_PIN_DATATYPE}, which the deck does not read", file=sys.stderr)
        return 1
    if not pins:
        print(f"drc_gds: {source} has no pin shapes on datatype {PIN_DATATYPE}", file=sys.stderr)
        return 1
    for layer, count in sorted(pins.items()):
        print(f"{count} pin shapes on layer {layer}/{PIN_DATATYPE}")

    layout.write(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
