# ------------------------------------------------------------------
# picture.py -- PNG of a layout, rendered by KLayout
# ------------------------------------------------------------------

# usage: $PYTHON_EXE layout/picture.py GDS PNG [WIDTH]

import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: picture.py GDS PNG [WIDTH]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1400

    layout = db.Layout()
    layout.read(gds)
    if len(layout.top_cells()) != 1:
        sys.exit(f"picture: {gds} has no single top cell")
    box = layout.top_cell().dbbox()
    if box.empty():
        sys.exit(f"picture: {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.02))
    height = max(200, round(width * box.height() / box.width() * 1.04))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
