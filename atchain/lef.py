"""LEF abstract of a drawn cell: rails and labelled pins on Metal1, every other metal as an obstruction."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import cells
from . import template as tp

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    """Rectangles that cover a Manhattan region exactly. Each horizontal slice of a polygon is grown up
    and down, then sideways, as far as the polygon allows, so a routing tool sees whole wires instead
    of slivers; the rectangles may overlap."""
    boxes = set()
    for polygon in region.merged().each():
        shape = db.Region(polygon)
        heights = sorted({point.y for point in polygon.each_point_hull()})
        sides = sorted({point.x for point in polygon.each_point_hull()})
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"non-rectangular piece {piece}")
            bottoms = [y for y in heights if y <= box.bottom]
            tops = [y for y in heights if y >= box.top]
            bottom = min(y for y in bottoms if inside(shape, db.Box(box.left, y, box.right, box.top)))
            top = max(y for y in tops if inside(shape, db.Box(box.left, bottom, box.right, y)))
            left = min(x for x in sides if x <= box.left and inside(shape, db.Box(x, bottom, box.right, top)))
            right = max(x for x in sides if x >= box.right and inside(shape, db.Box(left, bottom, x, top)))
            boxes.add(db.Box(left, bottom, right, top))
    kept = [box for box in boxes if not any(other != box and other.contains(box.p1) and other.contains(box.p2)
                                            for other in boxes)]
    return sorted(kept, key=lambda box: (box.bottom, box.left, box.top, box.right))


def inside(shape, box):
    return (db.Region(box) - shape).is_empty()


def abstract(gds, name, directions):
    """The MACRO text of cell name in gds; directions maps each signal pin to INPUT or OUTPUT."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    top = db.Region(cell.shapes(layout.layer(*tp.BOUNDARY))).bbox()
    if top.empty():
        raise LefError(f"{gds}: {name} has no boundary on {tp.BOUNDARY}")

    pins = db.Region(cell.shapes(layout.layer(*tp.METAL1_PIN))).merged()
    found, owner = {}, {}
    for shape in cell.shapes(layout.layer(*tp.METAL1_LABEL)).each():
        if not shape.is_text():
            raise LefError(f"{gds}: the label layer {tp.METAL1_LABEL} holds a shape that is no text")
        net, point = shape.text.string, shape.text.trans.disp
        under = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if under.is_empty():
            raise LefError(f"{gds}: label {net} lies on no pin shape")
        for polygon in under.each():
            key = str(polygon)
            if owner.setdefault(key, net) != net:
                raise LefError(f"{gds}: labels {owner[key]} and {net} lie on one pin shape")
        found.setdefault(net, db.Region()).insert(under)
    unlabelled = [polygon for polygon in pins.each() if str(polygon) not in owner]
    if unlabelled:
        raise LefError(f"{gds}: a pin shape at {unlabelled[0].bbox().center()} carries no label")
    for net in list(directions) + list(SUPPLY_USE):
        if net not in found:
            raise LefError(f"{gds}: pin {net} has no labelled shape")
    extra = set(found) - set(directions) - set(SUPPLY_USE)
    if extra:
        raise LefError(f"{gds}: labels {', '.join(sorted(extra))} are no pins of {name}")

    # A signal pin takes all the Metal1 that touches its pin shape, such as the landings of its contacts
    # and vias, so that no sliver of its own net is left as an obstruction beside it.
    metal1 = db.Region(cell.shapes(layout.layer(*tp.METAL1))).merged()
    for net in directions:
        found[net] = metal1.interacting(found[net]) + found[net]
    pins = db.Region()
    for region in found.values():
        pins += region

    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {microns(top.width())} BY {microns(top.height())} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for net in list(directions) + list(SUPPLY_USE):
        lines.append(f"  PIN {net}")
        if net in SUPPLY_USE:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[net]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[net]} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"
                  for box in rectangles(found[net])]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer, name_in_lef in ((tp.METAL1, "Metal1"), (tp.METAL2, "Metal2")):
        covered = db.Region(cell.shapes(layout.layer(*layer))).merged()
        if layer == tp.METAL1:
            covered -= pins
        if covered.is_empty():
            continue
        lines.append(f"    LAYER {name_in_lef} ;")
        lines += [f"      RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"
                  for box in rectangles(covered)]
    lines += ["  END", f"END {name}"]
    return "\n".join(lines) + "\n"


def write(gds, name, out, directions):
    text = f"# written by python -m atchain.lef from the drawn layout\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    text += abstract(gds, name, directions) + "\nEND LIBRARY\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.lef")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        entry = cells.cell(arguments.cell)
        for out in arguments.out:
            write(arguments.gds, arguments.cell, out, entry.directions())
    except (LefError, KeyError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
