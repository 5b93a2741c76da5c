#!/usr/bin/env python3
# Cell picture with the kit's layer colours

import argparse
import os
import sys

LAYER_PROPERTIES_RELATIVE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def fail(message):
    print(f"picture: error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of one cell of a GDS file.")
    parser.add_argument("gds", help="GDS file to draw")
    parser.add_argument("png", help="PNG file to write")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--height", type=int, default=560, help="picture height in pixels; the width follows the cell")
    parser.add_argument("--dark", action="store_true", help="black background instead of white")
    arguments = parser.parse_args()

    # Locate inputs
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    properties_path = os.path.join(pdk_root, LAYER_PROPERTIES_RELATIVE)
    if not os.path.isfile(properties_path):
        fail(f"layer properties not found: {properties_path}")
    if not os.path.isfile(arguments.gds):
        fail(f"GDS not found: {arguments.gds}")
    try:
        import klayout.lay as lay
    except ImportError:
        fail(f"the klayout.lay module is not available in {sys.executable}")

    # Load layout and colours
    view = lay.LayoutView()
    cellview_index = view.load_layout(arguments.gds, False)
    layout = view.cellview(cellview_index).layout()
    if arguments.cell:
        cell = layout.cell(arguments.cell)
        if cell is None:
            fail(f"cell {arguments.cell} not in {arguments.gds}")
    else:
        top_cells = layout.top_cells()
        if len(top_cells) != 1:
            fail(f"{arguments.gds} has {len(top_cells)} top cells; choose one with --cell")
        cell = top_cells[0]
    if not view.load_layer_props(properties_path):
        fail(f"cannot load {properties_path}")
    print(f"cell {cell.name} from {arguments.gds}")

    # Set view options
    background = "#000000" if arguments.dark else "#ffffff"
    view.set_config("background-color", background)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.select_cell(cell.cell_index(), cellview_index)
    view.max_hier()
    view.zoom_fit()

    # Size picture to the cell
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell.name} is empty")
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = arguments.height
    width = max(1, round(height * box.width() / box.height()))
    print(f"cell box {cell.dbbox().width():.3f} x {cell.dbbox().height():.3f} um, "
          f"picture {width} x {height} px")

    # Render and check for content
    pixels = view.get_pixels_with_options(width, height, 0, 0, 0, box)
    background_pixel = pixels.pixel(0, 0)
    drawn = sum(1 for y in range(0, height, 4) for x in range(0, width, 4)
                if pixels.pixel(x, y) != background_pixel)
    sampled = len(range(0, height, 4)) * len(range(0, width, 4))
    print(f"drawn pixels {100.0 * drawn / sampled:.1f} % of samples")
    if drawn == 0:
        fail(f"picture of {cell.name} is blank")

    # Write picture
    output_directory = os.path.dirname(os.path.abspath(arguments.png))
    os.makedirs(output_directory, exist_ok=True)
    pixels.write_png(arguments.png)
    if not os.path.isfile(arguments.png):
        fail(f"no picture written to {arguments.png}")
    size = os.path.getsize(arguments.png)
    print(f"wrote {arguments.png} ({size} bytes)")
    if size > 100_000:
        print(f"warning: {arguments.png} is over 100 kB; use a smaller --height")

if __name__ == "__main__":
    main()
