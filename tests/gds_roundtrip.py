#!/usr/bin/env python3
"""List the rectangles and texts of a GDS file, read with KLayout, one sorted line each."""

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: gds_roundtrip.py INPUT.gds OUTPUT.txt")
    source, target = sys.argv[1], sys.argv[2]

    # Read the layout
    print(f"reading {source}")
    layout = db.Layout()
    layout.read(source)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        sys.exit(f"{source} has {len(tops)} top cells, expected one")
    cell = layout.cell(tops[0])

    # List rectangles and texts
    lines = [f"cell {cell.name}", f"dbu {layout.dbu:g}"]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = f"{info.layer}/{info.datatype}"
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                lines.append(f"{name} TEXT {text.string} {text.x} {text.y}")
            elif shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                box = shape.bbox()
                lines.append(f"{name} {box.left} {box.bottom} {box.right} {box.top}")
            else:
                sys.exit(f"{source} has a shape that is not a rectangle on {name}: {shape}")

    # Write the sorted list
    lines.sort()
    with open(target, "w", encoding="utf-8") as out:
        out.write("\n".join(lines) + "\n")
    print(f"wrote {len(lines)} lines to {target}")


if __name__ == "__main__":
    main()
