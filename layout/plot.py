import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LARGEST_SIDE = 1000  # pixels
LARGEST_FILE = 300e3  # bytes


def plot(gds, png):
    for path in (gds, LYP):
        if not os.path.isfile(path):
            raise RuntimeError(f"no such file: {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    cellview = view.cellview(index)
    tops = cellview.layout().top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds} has {len(tops)} top cells")
    cellview.cell = tops[0]

    view.load_layer_props(LYP, index, False)
    view.max_hier()
    box = tops[0].dbbox()
    if box.empty():
        raise RuntimeError(f"{tops[0].name} in {gds} is empty")
    box = box.enlarged(0.03 * max(box.width(), box.height()))

    # Dense stipples compress poorly, so the image is shrunk until the file is small enough
    side = LARGEST_SIDE
    while True:
        scale = side / max(box.width(), box.height())
        width, height = round(box.width() * scale), round(box.height() * scale)
        view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
        size = os.path.getsize(png)
        if size <= LARGEST_FILE:
            break
        if side < 300:
            raise RuntimeError(f"{png} is {size / 1e3:.0f} kB at {width} x {height} px")
        side *= 0.8
    print(f"{png}: {width} x {height} px, {size / 1e3:.0f} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    try:
        plot(sys.argv[1], sys.argv[2])
    except RuntimeError as error:
        sys.exit(f"plot: {error}")
