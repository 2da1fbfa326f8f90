#!/usr/bin/env python3
"""Render a drawn block to a PNG (doc/img/banlo_bank.png, doc/img/banlo_core.png:
generated files).

Run with the Python that has the klayout module, after make layout:
    $PYTHON_EXE layout/render.py [IN.gds] [OUT.png]
Uses the kit's layer colours (sky130A.lyp); klayout.lay draws without a
display. The PNG is committed beside this generator; the GDS is not.
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 600   # pixels: small enough to commit (under ~200 kB)


def main(argv):
    gds = argv[1] if len(argv) > 1 else os.path.join("build", "gds", "banlo_bank.gds")
    png = argv[2] if len(argv) > 2 else os.path.join("doc", "img", "banlo_bank.png")
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.exists(gds):
        raise SystemExit("render.py: %s is missing; run make layout" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, HEIGHT)
    print("render: %s (%d bytes)" % (png, os.path.getsize(png)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
