# Layout pictures for the guides
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from beisize.layout import layers

WIDTH = 640
HEIGHT = 480


def picture(gds, png, width=WIDTH, height=HEIGHT):
    """Draw one GDS with the kit's layer colours into a PNG, fitted to its top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers.lyp_path()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return Path(png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beisize.layout.pictures")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc/layout")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    parser.add_argument("--height", type=int, default=HEIGHT, help="picture height in pixels")
    args = parser.parse_args(argv)
    for gds in args.gds:
        try:
            png = picture(gds, Path(args.out) / (Path(gds).stem + ".png"), args.width, args.height)
        except (FileNotFoundError, RuntimeError) as error:
            print(f"pictures: {error}", file=sys.stderr)
            return 1
        print(f"pictures: wrote {png} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
