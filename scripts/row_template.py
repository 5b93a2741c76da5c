#!/usr/bin/env python3
# Row template from the kit's one-site filler

import argparse
import json
import os
import re
import sys

CELL_NAME = "sg13g2_fill_1"
GDS_RELATIVE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LAYERS_RELATIVE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"

# The layer definitions list prBoundary only as 189/0, but the kit's cells
# draw their placement boundary on 189/4, so that pair is fixed here.
BOUNDARY_LAYER = (189, 4)

GRID_UM = 0.005


def fail(message):
    print(f"row_template: error: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def read_layer_numbers(path, names):
    if not os.path.isfile(path):
        fail(f"layer definitions not found: {path}")
    pattern = re.compile(r"^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and match.group(1) in names:
                found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{path} does not define {', '.join(missing)}")
    return found


def collect_boxes(layout, cell, layer_pair):
    layer_index = layout.find_layer(*layer_pair)
    if layer_index is None:
        fail(f"layer {layer_pair[0]}/{layer_pair[1]} not in the GDS")
    boxes = []
    shapes = cell.begin_shapes_rec(layer_index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            polygon = shape.polygon.transformed(shapes.trans())
            if not polygon.is_box():
                fail(f"non-rectangular shape on {layer_pair[0]}/{layer_pair[1]} in {cell.name}")
            box = polygon.bbox()
            boxes.append([snap(box.left * layout.dbu), snap(box.bottom * layout.dbu),
                          snap(box.right * layout.dbu), snap(box.top * layout.dbu)])
        shapes.next()
    if not boxes:
        fail(f"no shapes on {layer_pair[0]}/{layer_pair[1]} in {cell.name}")
    return boxes


def pick_one(boxes, test, what):
    chosen = [box for box in boxes if test(box)]
    unique = sorted({tuple(box) for box in chosen})
    if len(unique) != 1:
        fail(f"expected one {what} box, found {len(unique)}")
    return list(unique[0])


def main():
    parser = argparse.ArgumentParser(description="Measure the row template from sg13g2_fill_1.")
    parser.add_argument("output", help="JSON file to write")
    parser.add_argument("--gds", help="standard cell GDS (default: the kit's)")
    arguments = parser.parse_args()

    # Locate kit files
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    gds_path = arguments.gds or os.path.join(pdk_root, GDS_RELATIVE)
    layers_path = os.path.join(pdk_root, LAYERS_RELATIVE)
    if not os.path.isfile(gds_path):
        fail(f"GDS not found: {gds_path}")

    # Read layer numbers
    layers = read_layer_numbers(layers_path, ["activ_drw", "cont_drw", "psd_drw", "nwell_drw"])
    for name, pair in layers.items():
        print(f"layer {name} = {pair[0]}/{pair[1]}")
    print(f"layer prboundary = {BOUNDARY_LAYER[0]}/{BOUNDARY_LAYER[1]}")

    # Load filler cell
    try:
        import klayout.db as db
    except ImportError:
        fail(f"the klayout module is not available in {sys.executable}")
    print(f"reading {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        fail(f"cannot read {gds_path}: {error}")
    cell = layout.cell(CELL_NAME)
    if cell is None:
        fail(f"cell {CELL_NAME} not in {gds_path}")

    # Measure boundary
    boundary = pick_one(collect_boxes(layout, cell, BOUNDARY_LAYER), lambda box: True, "prBoundary")
    if boundary[0] != 0 or boundary[1] != 0:
        fail(f"prBoundary of {CELL_NAME} does not start at the origin: {boundary}")
    site_width = snap(boundary[2] - boundary[0])
    height = snap(boundary[3] - boundary[1])

    # Measure well, implant and taps
    nwell = pick_one(collect_boxes(layout, cell, layers["nwell_drw"]), lambda box: True, "NWell")
    implants = collect_boxes(layout, cell, layers["psd_drw"])
    psd_top = pick_one(implants, lambda box: box[1] + box[3] > height, "upper pSD")
    psd_bottom = pick_one(implants, lambda box: box[1] <= 0 <= box[3], "lower pSD")
    active = collect_boxes(layout, cell, layers["activ_drw"])
    tap_bottom = pick_one(active, lambda box: box[1] < 0 < box[3], "Activ across y = 0")
    tap_top = pick_one(active, lambda box: box[1] < height < box[3], f"Activ across y = {height}")
    contacts = collect_boxes(layout, cell, layers["cont_drw"])
    tap_contacts = [list(box) for box in sorted({tuple(box) for box in contacts},
                                                key=lambda box: (box[1], box[0]))]

    # Write template
    template = {
        "cell": CELL_NAME,
        "site_width": site_width,
        "height": height,
        "nwell": nwell,
        "psd_top": psd_top,
        "psd_bottom": psd_bottom,
        "tap_bottom": tap_bottom,
        "tap_top": tap_top,
        "tap_contacts": tap_contacts,
    }
    for key, value in template.items():
        print(f"{key}: {value}")
    output_directory = os.path.dirname(os.path.abspath(arguments.output))
    os.makedirs(output_directory, exist_ok=True)
    with open(arguments.output, "w") as handle:
        json.dump(template, handle, indent=2)
        handle.write("\n")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
