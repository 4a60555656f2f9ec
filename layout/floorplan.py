"""Wire loads between the drawn cells"""

import argparse
import sys
from pathlib import Path

# Cell origins in the chain's floor plan, in um. The LNA's outputs face the mixer, the LO buffer sits
# under the mixer with its outputs facing up, the baseband amplifier takes the mixer's outputs on its
# west edge, and the bias generator runs under the whole row.
PLACEMENT = {
    "lna_balun": (0.0, 0.0),
    "mixer": (368.4, 10.0),
    "lo_buffer": (365.1, -78.0),
    "bb_amp": (396.6, 38.5),
    "bias_gen": (0.0, -110.3),
}

# Nets between cells: the net of rxfe and the cell ports that it joins
NETS = {
    "lna_p": [("lna_balun", "out_p"), ("mixer", "rf_p")],
    "lna_n": [("lna_balun", "out_n"), ("mixer", "rf_n")],
    "lo_p": [("lo_buffer", "lo_p"), ("mixer", "lo_p")],
    "lo_n": [("lo_buffer", "lo_n"), ("mixer", "lo_n")],
    "if_p": [("mixer", "if_p"), ("bb_amp", "in_p")],
    "if_n": [("mixer", "if_n"), ("bb_amp", "in_n")],
    "vbn": [("bias_gen", "vbn"), ("lna_balun", "vbn")],
    "vbp": [("bias_gen", "vbp"), ("lna_balun", "vbp")],
    "vmix": [("bias_gen", "vmix"), ("mixer", "vmix")],
    "vcmi": [("bias_gen", "vcmi"), ("bb_amp", "vcmi")],
    "vbb": [("bias_gen", "vbb"), ("bb_amp", "vbb")],
}

# Differential pairs are routed side by side at the length of the longer one
PAIRS = [("lna_p", "lna_n"), ("lo_p", "lo_n"), ("if_p", "if_n")]

# Metal3, 1 um wide, over the substrate: 12.0 aF/um2 of area and 31.4 aF/um of fringe on each edge
# in the kit's Magic extraction rules
FARADS_PER_UM = 1.0 * 12.0e-18 + 2 * 31.4e-18


class BadFloorplan(Exception):
    pass


def read_cells(folder, names):
    """Bounding box and port label positions of each cell's GDS, in um."""
    import klayout.db as db

    cells = {}
    for name in names:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise BadFloorplan(f"{path}: no such file")
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        ports = {}
        for index in layout.layer_indexes():
            for shape in top.shapes(index).each():
                if shape.is_text():
                    place = shape.text_dtrans.disp
                    ports.setdefault(shape.text_string, (place.x, place.y))
        box = top.dbbox()
        cells[name] = {"box": (box.left, box.bottom, box.right, box.top), "ports": ports}
    return cells


def placed_boxes(cells, placement):
    boxes = {}
    for name, (dx, dy) in placement.items():
        if name not in cells:
            raise BadFloorplan(f"no layout for {name}")
        left, bottom, right, top = cells[name]["box"]
        boxes[name] = (left + dx, bottom + dy, right + dx, top + dy)
    return boxes


def overlaps(boxes):
    """Pairs of placed cells whose bounding boxes overlap."""
    names = sorted(boxes)
    found = []
    for first, name in enumerate(names):
        for other in names[first + 1:]:
            a, b = boxes[name], boxes[other]
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                found.append((name, other))
    return found


def lengths(cells, placement, nets, pairs):
    """Manhattan length of each net between its placed ports, pairs made equal to their longer side."""
    found = {}
    for net, ends in nets.items():
        points = []
        for cell, port in ends:
            if port not in cells.get(cell, {}).get("ports", {}):
                raise BadFloorplan(f"{cell} has no port {port}")
            x, y = cells[cell]["ports"][port]
            dx, dy = placement[cell]
            points.append((x + dx, y + dy))
        (x1, y1), (x2, y2) = points
        found[net] = abs(x1 - x2) + abs(y1 - y2)
    for plus, minus in pairs:
        found[plus] = found[minus] = max(found[plus], found[minus])
    return found


def spice_lines(found):
    return [f"xwire_{net} {net} vss cparasitic c={length * FARADS_PER_UM * 1e15:.1f}f" for net, length in found.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire lengths and loads between the drawn cells in the chain's floor plan")
    parser.add_argument("folder", nargs="?", default="build/layout", help="folder of the cells' GDS files")
    args = parser.parse_args(argv)
    try:
        cells = read_cells(args.folder, PLACEMENT)
        boxes = placed_boxes(cells, PLACEMENT)
        if overlaps(boxes):
            raise BadFloorplan("cells overlap: " + ", ".join(f"{a} and {b}" for a, b in overlaps(boxes)))
        found = lengths(cells, PLACEMENT, NETS, PAIRS)
    except BadFloorplan as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    for name, box in boxes.items():
        print(f"* {name}: {box[0]:.1f} to {box[2]:.1f} um in x, {box[1]:.1f} to {box[3]:.1f} um in y")
    for net, length in found.items():
        print(f"* {net}: {length:.0f} um")
    print("\n".join(spice_lines(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
