# ----------------------------------------------------------------------------
# make_implant_cases.py    Hand-made GDS cases for the implant test
# ----------------------------------------------------------------------------
# The implant test runs this script into its own temporary folder, so no GDS
# is kept. Run with a Python that has the klayout module.

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from implants import kit_layers  # noqa: E402

POLY = (66, 20)

# body width and length, implant margin, in um
WIDTH  = 0.35
LENGTH = 4.0
GROW   = 0.2


def body(cell, layout, layers, x):
    shape = db.DBox(x, 0, x + WIDTH, LENGTH)
    cell.shapes(layout.layer(*POLY)).insert(shape)
    cell.shapes(layout.layer(*layers["body"])).insert(shape)
    return shape


def implant(cell, layout, layer, left, right):
    shape = db.DBox(left - GROW, -GROW, right + GROW, LENGTH + GROW)
    cell.shapes(layout.layer(*layer)).insert(shape)


def write(folder, name, layers, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell, layout, layers)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = "MAKE_IMPLANT_CASES"
    options.gds2_write_timestamps = False
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path, options)
    print(f"make_implant_cases.py: wrote {path}")


# ==== Cases ==================================================================

def rpm_over_xhigh(cell, layout, layers):
    """The RPM of a high body bridges over the xhigh body beside it."""
    high  = body(cell, layout, layers, 0.0)
    xhigh = body(cell, layout, layers, 0.9)
    implant(cell, layout, layers["urpm"], xhigh.left, xhigh.right)
    implant(cell, layout, layers["rpm"], high.left, xhigh.right)


def urpm_over_high(cell, layout, layers):
    """The URPM of an xhigh body bridges over the high body beside it."""
    high  = body(cell, layout, layers, 0.0)
    xhigh = body(cell, layout, layers, 0.9)
    implant(cell, layout, layers["rpm"], high.left, high.right)
    implant(cell, layout, layers["urpm"], high.left, xhigh.right)


def apart(cell, layout, layers):
    """Each body in its own implant, far enough apart that they do not meet."""
    high  = body(cell, layout, layers, 0.0)
    xhigh = body(cell, layout, layers, 3.0)
    implant(cell, layout, layers["rpm"], high.left, high.right)
    implant(cell, layout, layers["urpm"], xhigh.left, xhigh.right)


def main():
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: make_implant_cases.py FOLDER")
    layers = kit_layers()
    write(sys.argv[1], "implant_rpm_over_xhigh", layers, rpm_over_xhigh)
    write(sys.argv[1], "implant_urpm_over_high", layers, urpm_over_high)
    write(sys.argv[1], "implant_apart", layers, apart)


if __name__ == "__main__":
    main()
