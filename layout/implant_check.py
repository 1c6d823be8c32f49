#!/usr/bin/env python3
"""Enclosure of diffusion and tap by their n+ or p+ implant (nsd.5a, psd.5a) in a flattened GDS."""

import sys

import gdstk

DIFF, TAP = (65, 20), (65, 44)
IMPLANTS = {"nsd.5a": (93, 44), "psd.5a": (94, 20)}
ENCLOSURE = 0.125

# Offsets and booleans round to this, so a sliver below it is taken as exact abutment.
TOLERANCE = 0.001


def layer(polygons, pair):
    return [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == pair]


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)


def violations(path, cell_name=None):
    """Rule name and centre of every stretch of diffusion or tap its implant does not enclose.

    A diffusion shape belongs to the implant that covers most of it. Butted junctions are not
    recognised, so a shape split between both implants is reported under its larger one.
    """
    library = gdstk.read_gds(path)
    if cell_name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    else:
        top = next((cell for cell in library.cells if cell.name == cell_name), None)
        if top is None:
            raise ValueError(f"{path}: no cell {cell_name}")
    polygons = top.get_polygons()
    active = merged(layer(polygons, DIFF) + layer(polygons, TAP))
    if not active:
        raise ValueError(f"{path}: no diffusion or tap in {top.name}")
    implants = {rule: merged(layer(polygons, pair)) for rule, pair in IMPLANTS.items()}

    found = []
    for shape in active:
        covered = {rule: sum(piece.area() for piece in gdstk.boolean(shape, implant, "and"))
                   for rule, implant in implants.items()}
        rule = max(covered, key=covered.get)
        if covered[rule] == 0:
            found.append(("no implant", centre(shape)))
            continue
        grown = gdstk.offset(shape, ENCLOSURE - TOLERANCE, join="round", tolerance=TOLERANCE)
        for piece in gdstk.boolean(grown, implants[rule], "not"):
            if piece.area() > TOLERANCE ** 2:
                found.append((rule, centre(piece)))
    return found


def main(arguments):
    if not arguments:
        print("usage: implant_check.py GDS [CELL]", file=sys.stderr)
        return 2
    found = violations(*arguments[:2])
    for rule, (x, y) in found:
        print(f"{rule}: diffusion or tap not enclosed by {ENCLOSURE} um at ({x}, {y})")
    print(f"implant enclosure: {len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
