"""Layout pictures of the drawn cells."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000            # pixels across; the height follows the cell's shape
MAX_BYTES = 400_000     # a picture for the docs, not an archive


def layer_file():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        sys.exit(f"png: no layer file at {path}")
    return path


def draw(gds, png, lyp):
    if not os.path.isfile(gds):
        sys.exit(f"png: no GDS at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"png: {gds} has an empty top cell")
    height = max(200, int(WIDTH * box.height() / box.width()))
    print(f"png: {gds} ({view.active_cellview().cell.name}, {box.width():.1f} x {box.height():.1f} um)"
          f" -> {png}, {WIDTH} x {height} px", flush=True)
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, WIDTH, height)
    size = os.path.getsize(png)
    if size == 0:
        sys.exit(f"png: {png} is empty")
    if size > MAX_BYTES:
        sys.exit(f"png: {png} is {size} bytes, over {MAX_BYTES}")
    print(f"png: wrote {png}, {size} bytes", flush=True)


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        sys.exit("usage: layout/png.py GDS PNG [GDS PNG ...]")
    lyp = layer_file()
    for gds, png in zip(argv[0::2], argv[1::2]):
        draw(gds, png, lyp)


if __name__ == "__main__":
    main(sys.argv[1:])
