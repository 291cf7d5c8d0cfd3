#!/usr/bin/env python3
"""Render the drawn column (build/layout/column.gds) to doc/column_layout.png with KLayout's own layer
colours from the kit, for the README. Run with a Python that has the klayout module ($PYTHON_EXE)."""
import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/column.gds")
    parser.add_argument("--out", default="doc/column_layout.png")
    parser.add_argument("--size", type=int, nargs=2, default=(420, 1800), metavar=("W", "H"))
    args = parser.parse_args(argv)
    gds = pathlib.Path(args.gds)
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path in (gds, lyp):
        if not path.is_file():
            print(f"plot_column: no file {path}", file=sys.stderr)
            return 2
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    width, height = args.size
    view.save_image(args.out, width, height)
    print(f"wrote {args.out}: {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
