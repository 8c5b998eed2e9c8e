#!/usr/bin/env python3
"""Render a GDS file to a PNG with the kit's layer colours (klayout module).

    python3 tools/render_gds.py LAYOUT.gds OUT.png [WIDTH HEIGHT [X0 Y0 X1 Y1]]

Used for docs/stil_ladder.png: `python3 tools/render_gds.py build/gds/stil_ladder.gds
docs/stil_ladder.png 420 1700`.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 5, 9):
        print(__doc__, file=sys.stderr)
        return 2
    src, out = argv[1], argv[2]
    if not os.path.isfile(src):
        print(f"error: {src}: missing", file=sys.stderr)
        return 2
    w, h = (int(argv[3]), int(argv[4])) if len(argv) >= 5 else (600, 1600)
    view = lay.LayoutView()
    view.load_layout(src, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                       "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    if len(argv) == 9:
        view.zoom_box(db.DBox(*map(float, argv[5:9])))
    else:
        view.zoom_fit()
    view.save_image(out, w, h)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
