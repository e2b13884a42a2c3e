"""Layout picture for the docs."""

import sys

import pya

try:
    source, target = gds, png  # noqa: F821, set by -rd
except NameError:
    print("layout_picture: give -rd gds=FILE -rd png=FILE")
    sys.exit(2)
pixels = int(globals().get("width", 1600))

# Draw every level on white, fitted to the top cell
view = pya.LayoutView()
view.load_layout(source, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).cell.dbbox()
height = max(1, round(pixels * box.height() / box.width()))
view.resize(pixels, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(target, pixels, height)
print(f"layout_picture: {target}, {pixels} x {height} pixels")
