#!/usr/bin/env python3
# ==============================================================================
# layout_plot.py       picture of the drawn CML 2/3 cell
# ==============================================================================

# Runs under the Python that carries the klayout module ($PYTHON_EXE) and
# writes layout_div23_cml.png from build/gds/div23_cml.gds.

import os
import sys

import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "div23_cml.gds")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds}: no layout, run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(HERE, "layout_div23_cml.png"), 1200, 480)


if __name__ == "__main__":
    main()
