"""Layout pictures."""

import argparse
import os
import sys
from pathlib import Path

WIDTH = 1600
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


class PictureError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"no layer properties file {path}; is PDK_ROOT right?")
    return path


def render(lay, gds, properties, png, width=WIDTH):
    """Draw the top cell of gds into png, width pixels wide"""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"{gds}: unreadable GDS ({error})") from None
    tops = view.cellview(index).layout().top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, not one")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect so that it fills the picture
    box = tops[0].dbbox()
    height = max(1, round(width * box.height() / box.width())) if box.width() else width
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the top cell of each GDS file as a PNG.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files")
    parser.add_argument("out", type=Path, help="folder for the pictures")
    parser.add_argument("--width", type=int, default=WIDTH, help="pixels across (default 1600)")
    args = parser.parse_args(argv)

    try:
        # check every input before drawing any
        if args.width < 1:
            raise PictureError(f"a picture needs a width of at least one pixel, not {args.width}")
        properties = layer_properties()
        missing = [str(path) for path in args.gds if not path.is_file()]
        if missing:
            raise PictureError(f"no GDS file {', '.join(missing)}")
        try:
            import klayout.lay as lay
        except ImportError:
            raise PictureError(f"{sys.executable} has no klayout.lay; "
                               f"install the klayout package for it") from None

        args.out.mkdir(parents=True, exist_ok=True)
        for gds in args.gds:
            png = args.out / f"{gds.stem}.png"
            print(f"drawing {gds} into {png}")
            width, height = render(lay, gds, properties, png, args.width)
            print(f"wrote {png} ({width} x {height} px)")
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
