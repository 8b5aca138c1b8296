"""Renders a built GDS to a small PNG for the README and the datasheet, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def image_size(width_um, height_um, height_px):
    """Pixel size that keeps the cell's aspect ratio at the given height."""
    if width_um <= 0 or height_um <= 0 or height_px <= 0:
        raise ValueError("the cell and the image must have a positive size")
    return max(1, round(height_px * width_um / height_um)), height_px


def render(gds, png, height_px):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no GDS {gds}")
    if not LAYER_PROPERTIES.is_file():
        raise FileNotFoundError(f"no layer properties {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    tops = view.cellview(index).layout().top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    width, height = image_size(box.width(), box.height(), height_px)

    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--height", type=int, default=900, help="image height in pixels")
    args = parser.parse_args()
    try:
        width_um, height_um = render(args.gds, args.output, args.height)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"error: {error}")
    print(f"wrote {args.output} ({width_um:.1f} x {height_um:.1f} um)")


if __name__ == "__main__":
    main()
