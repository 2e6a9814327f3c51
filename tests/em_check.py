"""Electromigration check of a drawn block's DC paths: em_check.py GDS CELL PATHS

PATHS holds NAME CURRENT_MA LAYER X1 Y1 X2 Y2 (um) a line. On a metal layer the
four numbers are a cut line across the strap, on a cut layer a box.
"""
import sys

import klayout.db as db

# GDS layer and datatype
LAYERS = {
    "mcon": (67, 44),
    "metal1": (68, 20),
    "via1": (68, 44),
    "metal2": (69, 20),
    "via2": (69, 44),
    "metal3": (70, 20),
    "via3": (70, 44),
    "metal4": (71, 20),
    "via4": (71, 44),
    "metal5": (72, 20),
}

# Average-current limits at 90 C from the kit's sky130_fd_sc_hd technology
# LEF (DCCURRENTDENSITY AVERAGE): mA per um of width for metal, mA per cut
LIMITS = {
    "mcon": 0.36,
    "metal1": 2.8,
    "via1": 0.29,
    "metal2": 2.8,
    "via2": 0.48,
    "metal3": 6.8,
    "via3": 0.48,
    "metal4": 6.8,
    "via4": 2.49,
    "metal5": 10.17,
}
DERATING = 0.5


class PathError(Exception):
    pass


def read_paths(path):
    paths = []
    with open(path) as chan:
        for number, line in enumerate(chan, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 7:
                raise PathError(f"{path}:{number}: expected 7 fields, found {len(fields)}")
            name, current, layer = fields[0], fields[1], fields[2]
            if layer not in LAYERS:
                raise PathError(f"{path}:{number}: unknown layer {layer}")
            try:
                current = float(current)
                x1, y1, x2, y2 = (float(value) for value in fields[3:])
            except ValueError:
                raise PathError(f"{path}:{number}: a current or coordinate is not a number")
            if not current > 0:
                raise PathError(f"{path}:{number}: current must be positive")
            if not layer.startswith("metal") and (x1 == x2 or y1 == y2):
                raise PathError(f"{path}:{number}: a cut layer needs a box")
            if layer.startswith("metal") and x1 != x2 and y1 != y2:
                raise PathError(f"{path}:{number}: a metal layer needs a horizontal or vertical cut line")
            paths.append((name, current, layer, (x1, y1, x2, y2)))
    if not paths:
        raise PathError(f"{path}: no path listed")
    return paths


def layer_regions(gds, cell_name):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise PathError(f"{gds}: no cell {cell_name}")
    regions = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[layer] = db.Region()
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        # cuts stay apart, metal merges into its straps
        regions[layer] = region.merged() if layer.startswith("metal") else region
    # the regions read the layout lazily, so it goes back with them
    return regions, layout.dbu, layout


def measure(regions, dbu, layer, coordinates):
    x1, y1, x2, y2 = (round(value / dbu) for value in coordinates)
    if layer.startswith("metal"):
        line = db.Edges([db.Edge(x1, y1, x2, y2)])
        covered = line & regions[layer]
        return sum(edge.length() for edge in covered.each()) * dbu
    box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    return sum(1 for polygon in regions[layer].each() if box.contains(polygon.bbox().center()))


def main(argv):
    if len(argv) != 4:
        print("usage: em_check.py GDS CELL PATHS", file=sys.stderr)
        return 2
    gds, cell_name, path_file = argv[1:]
    try:
        paths = read_paths(path_file)
        regions, dbu, layout = layer_regions(gds, cell_name)
    except (PathError, OSError, RuntimeError) as error:
        print(f"em_check: {error}", file=sys.stderr)
        return 1

    failures = 0
    print(f"{'path':28} {'layer':7} {'I (mA)':>7} {'found':>8} {'allowed (mA)':>12} {'use':>6}")
    for name, current, layer, coordinates in paths:
        found = measure(regions, dbu, layer, coordinates)
        allowed = DERATING * LIMITS[layer] * found
        unit = "um" if layer.startswith("metal") else "cuts"
        use = current / allowed if allowed > 0 else float("inf")
        verdict = "" if use <= 1.0 else (" MISSING" if found == 0 else " OVER")
        failures += verdict != ""
        shown = f"{found:.3f}" if unit == "um" else f"{found:d}"
        print(f"{name:28} {layer:7} {current:7.3f} {shown:>5} {unit:4} {allowed:8.3f} {100 * use:5.0f}%{verdict}")
    print(f"em_paths = {len(paths)}")
    print(f"em_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
