# Binding rows over an inductive extraction
import argparse
import sys
from pathlib import Path

from beisize import optimise, sizes
from beisize.checks import nodex

SIZES = "design/lna_sizes.toml"
WORK = "build/judge"

# node-x conductance, the design's own constraint, judged beside the rows
NODEX_ROW = {"name": "g_min_ms", "figure": optimise.NODEX_FIGURE, "min": nodex.MARGIN_MS}


def rows():
    return optimise.read_rows() + [dict(NODEX_ROW)]


def verdicts(results, rows_judged, lost=None):
    """Each row's worst figure over the corners, as (row, value, corner, met), the first corner on a tie.

    A row whose figure a run could not give, as lost names it, is missed at that corner with no value,
    as signoff fails a row that finds no value.
    """
    lost = lost or {}
    found = []
    for row in rows_judged:
        gone = [corner for corner in results if row["figure"] in lost.get(corner, {})]
        if gone:
            found.append((row, None, gone[0], False))
            continue
        margin, corner = optimise.row_margins(results, [row])[row["name"]]
        found.append((row, optimise.figure_of(results, corner, row), corner, margin >= 0))
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="beisize judge",
                                     description="Run the LNA's benches on an extracted netlist that signoff "
                                                 "can't take, and hold every binding row to its limits.")
    parser.add_argument("cell")
    parser.add_argument("--parasitics", required=True, metavar="NETLIST",
                        help="the extraction with the feeds' L and K and the spirals' mutuals")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(argv)
    if args.cell != "lna":
        raise SystemExit(f"beisize judge: no rows for cell {args.cell}")

    # run the benches at every corner of both configurations
    try:
        if not Path(args.parasitics).is_file():
            raise FileNotFoundError(f"extracted netlist not found: {args.parasitics}")
        data = sizes.read_lna(args.sizes)
        corner_list, _ = optimise.search_corners()
        print(f"judge: {args.sizes} over {args.parasitics} at {', '.join(c['name'] for c in corner_list)}")
        lost = {}
        results = optimise.evaluate(data, Path(args.work), corner_list, parasitics=args.parasitics, lost=lost)
        found = verdicts(results, rows(), lost)
    except (optimise.EvaluationError, ValueError, FileNotFoundError) as error:
        print(f"judge: ERROR {error}", file=sys.stderr)
        return 2

    # print each row's worst corner
    for row, value, corner, met in found:
        shown = f"{value:10.4f}" if value is not None else "  no value"
        print(f"judge: {row['name']:13s} {shown} at {corner:11s} ({limit_text(row)}) {'met' if met else 'MISSED'}")
    for corner, figures in lost.items():
        for figure, reason in figures.items():
            print(f"judge: {corner} {figure}: {reason}")
    missed = [row["name"] for row, _, _, met in found if not met]
    for name in missed:
        print(f"judge: missed {name}")
    print(f"judge: {'FAIL' if missed else 'PASS'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
