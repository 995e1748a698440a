# =============================================================================
# pin_check.py  Width, metal and edge of every port's pin
# =============================================================================
"""Reads a GDS written by Magic and checks each port's pin shape on the top
cell: at least the minimum in both dimensions, wholly covered by drawn metal
of its layer, and on the cell's edge. Exit status 0 when every pin passes, 1
when one fails, 2 when the layout cannot be read, holds no pin, or lacks an
expected port."""

import argparse
import sys

import klayout.db as db

from gds_read import Unreadable, load

# sky130 layers as Magic writes them: drawing, label and pin datatypes
METALS = {67: "li", 68: "metal1", 69: "metal2", 70: "metal3", 71: "metal4", 72: "metal5"}
DRAWING = 20
LABEL = 5
PIN = 16

MINIMUM_UM = 0.5
TOLERANCE_UM = 0.005


def find_pins(layout, cell):
    """Each pin of the cell itself as (name, layer, box in um, uncovered area in um^2)."""
    dbu = layout.dbu
    pins = []
    for number, name in METALS.items():
        pin_index = layout.find_layer(number, PIN)
        if pin_index is None:
            continue
        drawn_index = layout.find_layer(number, DRAWING)
        metal = db.Region() if drawn_index is None else db.Region(cell.begin_shapes_rec(drawn_index))
        metal.merge()
        texts = []
        for datatype in (LABEL, PIN):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    texts.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
        for shape in cell.shapes(pin_index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            box = polygon.bbox()
            names = sorted({text for text, point in texts if box.contains(point)})
            if len(names) != 1:
                raise Unreadable(f"pin on {name} at {box.to_dtype(dbu)} carries labels {names or 'none'}")
            uncovered = (db.Region(polygon) - metal).area() * dbu * dbu
            pins.append((names[0], name, box.to_dtype(dbu), uncovered))
    return pins


def outline(layout, cell):
    """Box of the cell's drawn li and metals, which is where an abutting route meets it."""
    region = db.Region()
    for number in METALS:
        index = layout.find_layer(number, DRAWING)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise Unreadable("the cell has no drawn metal")
    return region.bbox().to_dtype(layout.dbu)


def edge_of(box, frame):
    gaps = {"left": box.left - frame.left, "right": frame.right - box.right,
            "bottom": box.bottom - frame.bottom, "top": frame.top - box.top}
    side = min(gaps, key=gaps.get)
    return side, gaps[side]


def check(pins, frame, ports, minimum):
    """Lines of the pin table and the list of faults."""
    lines = []
    faults = []
    for name, layer, box, uncovered in pins:
        width = min(box.width(), box.height())
        side, gap = edge_of(box, frame)
        lines.append(f"pin {name} {layer} {side} {box.left:.3f} {box.bottom:.3f} "
                     f"{box.right:.3f} {box.top:.3f} width {width:.3f}")
        if width < minimum - TOLERANCE_UM:
            faults.append(f"pin {name} on {layer} is {width:.3f} um wide, under {minimum} um")
        if uncovered > TOLERANCE_UM * TOLERANCE_UM:
            faults.append(f"pin {name} on {layer} has {uncovered:.4f} um^2 without {layer} under it")
        if gap > TOLERANCE_UM:
            faults.append(f"pin {name} on {layer} lies {gap:.3f} um inside the {side} edge")
    if ports:
        missing = [port for port in ports if port not in {pin[0] for pin in pins}]
        if missing:
            raise Unreadable(f"no pin for port {', '.join(missing)}")
    return lines, faults


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    parser.add_argument("--ports", default="", help="ports that must each have a pin, comma-separated")
    parser.add_argument("--minimum", type=float, default=MINIMUM_UM)
    options = parser.parse_args(argv)
    ports = [port for port in options.ports.split(",") if port]
    try:
        layout, cell = load(options.gds, options.cell)
        pins = find_pins(layout, cell)
        if not pins:
            raise Unreadable(f"cell {cell.name} has no pin")
        lines, faults = check(pins, outline(layout, cell), ports, options.minimum)
    except Unreadable as error:
        print(f"pins: {error}")
        return 2
    for line in lines:
        print(line)
    for fault in faults:
        print(f"pins: {fault}")
    narrowest = min(min(box.width(), box.height()) for _, _, box, _ in pins)
    if faults:
        print(f"pins: FAIL, {len(faults)} faults on {len(pins)} pins")
        return 1
    print(f"pins: PASS, {len(pins)} pins, narrowest {narrowest:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
