# Extraction command
import argparse
import sys

from beisize.checks import spirals
from beisize.extract.cell import COMMAND, extract
from beisize.extract.errors import ExtractError
from beisize.extract.readback import READ_BACK_FOLDER, main_read_back


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--build", default=None)
    parser.add_argument("--sizes", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--read-back", action="store_true",
                        help="draw probe spirals, run the kit's deck and print what it reads")
    args = parser.parse_args(argv)
    if args.read_back:
        try:
            return main_read_back(args.build or READ_BACK_FOLDER)
        except (ExtractError, OSError, ValueError) as error:
            raise SystemExit(f"extract: FAIL {error}") from None
    if args.cell is None:
        parser.error("give a cell, or --read-back")
    build = args.build or f"build/{args.cell}"
    sizes_path = args.sizes or f"design/{args.cell}_sizes.toml"
    try:
        extract(args.cell, build, sizes_path, args.out)
    except (ExtractError, spirals.SpiralCheckError, OSError, ValueError) as error:
        raise SystemExit(f"extract: FAIL {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
