# Conveyor guard ring check
import argparse
import pathlib
import sys

import klayout.db as db

TAP, DIFF, NWELL, POLY = (65, 44), (65, 20), (64, 20), (66, 20)
PSDM, NSDM, CAPM, RPM, URPM = (94, 20), (93, 44), (89, 44), (86, 20), (79, 20)
SHOWN = 5


class Unusable(Exception):
    pass


def load(path, name):
    # Open the file
    if not path.is_file():
        raise Unusable("file is missing")
    if path.stat().st_size == 0:
        raise Unusable("file is empty (zero bytes)")
    if path.read_bytes()[:4] != b"\x00\x06\x00\x02":
        raise Unusable("file is unreadable (no GDS header)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"file is unreadable ({str(error).splitlines()[0]})")
    if layout.cells() == 0:
        raise Unusable("file is empty (no cells)")

    # Pick the cell
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Unusable(f"file has no cell named {name}")
    else:
        tops = layout.top_cells()
        named = [top for top in tops if top.name == path.stem]
        if len(tops) > 1 and not named:
            listed = ", ".join(sorted(top.name for top in tops))
            raise Unusable(f"top cell is ambiguous ({listed}), choose one with --cell")
        cell = tops[0] if len(tops) == 1 else named[0]
    if all(db.Region(cell.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes()):
        raise Unusable(f"file is empty (cell {cell.name} has no shapes)")
    return layout, cell


def flat(layout, cell, *layers):
    region = db.Region()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def holes(region):
    for polygon in region.each_merged():
        for index in range(polygon.holes()):
            yield polygon, db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def outside(devices, hole):
    return [(kind, polygon) for kind, region in devices.items() for polygon in region.not_inside(hole).each()]


def closures(ptap):
    # Grow and shrink back by doubling steps, which bridges a gap narrower than twice the step
    limit = max(ptap.bbox().width(), ptap.bbox().height()) // 2
    step = 1
    while step <= limit:
        yield ptap.sized(step).sized(-step)
        step *= 2

    # Close each shape along its bounding box, for a gap too wide to bridge
    for polygon in ptap.each_merged():
        box = db.Region(polygon.bbox())
        yield (ptap + (box - box.sized(-1))).merged()


def side(piece, box):
    center = piece.center()
    distances = {"left": center.x - box.left, "right": box.right - center.x,
                 "bottom": center.y - box.bottom, "top": box.top - center.y}
    return min(distances, key=distances.get)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def point(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


def check(layout, cell):
    # Collect the p+ tap and every device shape
    dbu = layout.dbu
    ptap = (flat(layout, cell, TAP) & flat(layout, cell, PSDM)) - flat(layout, cell, NWELL)
    devices = {
        "diffusion": flat(layout, cell, DIFF),
        "MIM capacitor": flat(layout, cell, CAPM),
        "poly resistor": flat(layout, cell, POLY) & flat(layout, cell, RPM, URPM),
        "n-tap": flat(layout, cell, TAP) & flat(layout, cell, NSDM),
    }
    count = sum(region.count() for region in devices.values())
    if count == 0:
        raise Unusable(f"cell {cell.name} has no device shapes to enclose")

    # Pass on the tightest ring that holds every device
    rings = [(hole.area(), ring, hole) for ring, hole in holes(ptap) if not outside(devices, hole)]
    if rings:
        _, ring, hole = min(rings, key=lambda entry: entry[0])
        outer, inner = ring.bbox(), hole.bbox()
        return 0, [f"pass, cell {cell.name}, p+ ring {um(outer.width(), dbu)} x {um(outer.height(), dbu)} um outside, "
                   f"{um(inner.width(), dbu)} x {um(inner.height(), dbu)} um inside, {count} device shapes enclosed"]
    if ptap.is_empty():
        return 1, [f"no p+ ring in cell {cell.name} (no p+ tap at all)"]

    # Look for a ring that closes once its gap is bridged
    for closed in closures(ptap):
        for ring, hole in holes(closed):
            if outside(devices, hole):
                continue
            around = db.Region(ring.bbox().enlarged(1, 1)) - db.Region(ring).hulls()
            bridged = db.Region(ring) - ptap
            pieces = bridged.interacting(hole).interacting(around)
            boxes = sorted((piece.bbox() for piece in (bridged if pieces.is_empty() else pieces).each()),
                           key=lambda box: (box.left, box.bottom))
            return 1, [f"the p+ ring has a gap on the {side(box, ring.bbox())} side, "
                       f"from {point(box.left, box.bottom, dbu)} to {point(box.right, box.top, dbu)} um" for box in boxes]

    # Name the devices left outside the ring that holds the most
    rings = [(count - len(outside(devices, hole)), hole) for ring, hole in holes(ptap)]
    held, hole = max(rings, key=lambda entry: entry[0], default=(0, None))
    if held == 0:
        return 1, [f"no p+ ring around the devices of cell {cell.name}"]
    left = sorted(outside(devices, hole), key=lambda entry: (entry[1].bbox().left, entry[1].bbox().bottom))
    centers = [(kind, polygon.bbox().center()) for kind, polygon in left[:SHOWN]]
    lines = [f"device outside the p+ ring at {point(center.x, center.y, dbu)} um ({kind})" for kind, center in centers]
    if len(left) > SHOWN:
        lines.append(f"device outside the p+ ring: {len(left) - SHOWN} more")
    return 1, lines


def main():
    parser = argparse.ArgumentParser(description="Check that one closed p+ tap ring encloses every device of a cell.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        status, lines = check(layout, cell)
    except Unusable as error:
        print(f"guard ring: error: {arguments.gds}: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(f"guard ring: {'fail: ' if status else ''}{line}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
