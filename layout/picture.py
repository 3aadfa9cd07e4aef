# ----------------------------------------------------------------------------
# picture.py    Small PNG picture of a drawn cell
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640

# layer, datatype, name, colour
FALLBACK = [
    (65, 20, "diff",  0x4caf50),
    (65, 44, "tap",   0x2e7d32),
    (66, 20, "poly",  0xe53935),
    (66, 44, "licon", 0x212121),
    (67, 20, "li1",   0xab47bc),
    (67, 44, "mcon",  0x212121),
    (68, 20, "met1",  0x1e88e5),
    (68, 44, "via",   0x212121),
    (69, 20, "met2",  0xfbc02d),
]


def kit_properties():
    pdk = os.environ.get("PDK_ROOT", "")
    path = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    return path if pdk and os.path.isfile(path) else None


def fallback_properties(view):
    view.clear_layers()
    for layer, datatype, name, colour in FALLBACK:
        properties = lay.LayerProperties()
        properties.source         = f"{layer}/{datatype}@1"
        properties.name           = name
        properties.fill_color     = colour
        properties.frame_color    = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: {gds} is missing, run make layout")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()

    # kit colours
    source = kit_properties()
    loaded = False
    if source:
        try:
            view.load_layer_props(source)
            loaded = any(True for _ in view.each_layer())
        except RuntimeError as error:
            print(f"picture.py: {source} did not load ({error})", file=sys.stderr)
    if not loaded:
        fallback_properties(view)

    # frame
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    box = view.cellview(0).cell.dbbox()
    box = box.enlarged(0.05 * box.width(), 0.03 * box.width())
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"picture.py: wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
