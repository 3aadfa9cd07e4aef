# ----------------------------------------------------------------------------
# implants.py    Resistor implants over the other resistor type
# ----------------------------------------------------------------------------
# Also run as a script, by a Python that has the klayout module, when the
# Python of pytest lacks it.

import json
import os
import re
import sys

# kit layer names
NAMES = {
    "body": "poly.res",
    "rpm":  "rpm.drawing",
    "urpm": "urpm",
}


def kit_layers():
    """GDS layer and datatype of each name, from the kit's KLayout layer properties."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    with open(path) as handle:
        text = handle.read()

    layers = {}
    for key, name in NAMES.items():
        match = re.search(r"<name>" + re.escape(name) + r" - (\d+)/(\d+)</name>", text)
        if not match:
            raise RuntimeError(f"{path} names no layer {name}")
        layers[key] = (int(match.group(1)), int(match.group(2)))
    return layers


def boxes(region, scale):
    """Bounding boxes of a region's polygons, in um."""
    return [[round(value * scale, 3) for value in (box.left, box.bottom, box.right, box.top)]
            for box in (polygon.bbox() for polygon in region.each())]


def check(gds, layers):
    """Bodies of each resistor type that the other type's implant reaches."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds} has {len(tops)} top cells")
    top = tops[0]

    def region(key):
        index = layout.find_layer(*layers[key])
        if index is None:
            return db.Region()
        shapes = db.Region(top.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    bodies = region("body")
    rpm    = region("rpm")
    urpm   = region("urpm")

    # A body is of the type whose implant it sits in. GDS does not tell which
    # implant is its own, so a body in both shows up in both lists.
    xhigh = bodies.interacting(urpm)
    high  = bodies.interacting(rpm)

    return {
        "bodies":         bodies.count(),
        "xhigh":          xhigh.count(),
        "high":           high.count(),
        "rpm_over_xhigh": boxes(xhigh & rpm, layout.dbu),
        "urpm_over_high": boxes(high & urpm, layout.dbu),
    }


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: implants.py CELL.gds ...")
    layers = kit_layers()
    print(json.dumps({gds: check(gds, layers) for gds in sys.argv[1:]}))


if __name__ == "__main__":
    main()
