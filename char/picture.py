import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640
HEIGHT = 320
MARGIN = 0.04


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 4:
        print("usage: picture.py GDS CELL OUT.png", file=sys.stderr)
        sys.exit(2)
    gds, cell_name, out = argv[1:]

    # layout and cell
    if not os.path.isfile(gds) or not os.access(gds, os.R_OK):
        fail(f"{gds}: GDS cannot be read")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"{gds}: GDS cannot be read ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"{gds}: no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        fail(f"{gds}: cell {cell_name} is empty")

    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layer_file):
        fail(f"{layer_file}: layer properties cannot be read")

    # view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(layer_file, index, True)
    view.select_cell(layout.cell_by_name(cell_name), index)
    view.max_hier()

    # picture of the cell's box with a thin margin, to scale within the frame
    margin = MARGIN * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    scale = min(WIDTH / target.width(), HEIGHT / target.height())
    width = round(target.width() * scale)
    height = round(target.height() * scale)
    directory = os.path.dirname(out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    partial = out + ".part"
    try:
        view.save_image_with_options(partial, width, height, 0, 1, 0, target, False)
        os.replace(partial, out)
    except (RuntimeError, OSError) as error:
        if os.path.exists(partial):
            os.remove(partial)
        fail(f"{out}: picture cannot be written ({error})")


if __name__ == "__main__":
    main(sys.argv)
