# beisize command line
import argparse
import math
import sys

TRAP_SIZES = "design/trap_sizes.toml"
LNA_SIZES = "design/lna_sizes.toml"
LNA_FIRST_CUT = "design/lna_first_cut.toml"


def _netlist(args):
    from beisize import netlist
    if args.cell == "primitives":
        from beisize import primitives
        argv = (["--sizes", args.sizes] if args.sizes else []) + (["--out", args.out] if args.out else [])
        raise SystemExit(primitives.main(argv))
    cells = {
        "trap": (TRAP_SIZES, "xschem/trap.sch", netlist.write_trap_schematic),
        "lna": (LNA_SIZES, "xschem/lna.sch", netlist.write_lna_schematic),
    }
    if args.cell not in cells:
        raise SystemExit(f"beisize netlist: no generator for cell {args.cell}")
    sizes_path, out_path, write = cells[args.cell]
    try:
        write(args.sizes or sizes_path, args.out or out_path)
    except (ValueError, FileNotFoundError) as error:
        raise SystemExit(f"beisize netlist: {error}") from error


def _layout(args):
    from beisize.layout import trap
    if args.cell == "primitives":
        from beisize.layout import primitives
        argv = ["--sizes", args.sizes or LNA_SIZES, "--out", args.out or "build/primitives"]
        raise SystemExit(primitives.main(argv + (["--cells", *args.cells] if args.cells else [])))
    if args.cell == "lna":
        from beisize.layout import lna
        raise SystemExit(lna.main(["--sizes", args.sizes or LNA_SIZES, "--out", args.out or "build/lna"]))
    if args.cell != "trap":
        raise SystemExit(f"beisize layout: no generator for cell {args.cell}")
    trap.main(["--sizes", args.sizes or TRAP_SIZES, "--out", args.out or "build/trap"])


def _extract(args):
    from beisize import extract
    argv = ["--read-back"] if args.read_back else [args.cell] if args.cell else []
    if args.build:
        argv += ["--build", args.build]
    extract.main(argv)


def _size(args):
    from beisize import sizing
    if args.cell == "trap":
        sizing.main_trap(args.out or TRAP_SIZES)
        return
    if args.cell != "lna":
        raise SystemExit(f"beisize size: no sizing for cell {args.cell}")
    command = "beisize size lna" + "".join(f" --{name} {getattr(args, name):g}" for name in ("rf", "image")
                                           if getattr(args, name) != {"rf": 5.9, "image": 7.3}[name])
    try:
        sizing.main_lna(args.out or LNA_FIRST_CUT, args.tables, args.work, args.rf * 1e9, args.image * 1e9, command)
    except (ValueError, FileNotFoundError) as error:
        raise SystemExit(f"beisize size: {error}") from error


def _optimise(args):
    from beisize import optimise
    return optimise.main(args.argv)


def _judge(args):
    from beisize import judge
    return judge.main(args.argv)


def _sweep(args):
    from beisize import sweep
    return sweep.main(args.argv)


def _tables(args):
    from beisize import tables
    return tables.run(args, args.argv)


def _trap(args):
    from beisize import trap
    if args.from_y:
        from beisize import interstage, kit, tables
        try:
            for corner in interstage.CORNERS:
                result = interstage.trap_from_y(args.from_y, corner, args.tables, args.work)
                for line in interstage.lines(result):
                    print(line)
        except (ValueError, FileNotFoundError, kit.KitError, kit.SimulationError, tables.TableError) as error:
            raise SystemExit(f"beisize trap: {error}") from error
        print(interstage.COUNTED)
        return
    if args.published:
        from beisize import sizing, tables
        for line in trap.published_lines(trap.published_case()):
            print(line)
        table = tables.load("sg13_lv_nmos", "mos_tt", args.tables)
        cut = sizing.first_cut_trap(table, width2=args.width2, load=args.load)
        for line in sizing.first_cut_lines(cut, width2=args.width2, load=args.load):
            print(line)
        return

    # closed forms of one trap
    if None in (args.l1, args.c1, args.cin2):
        raise SystemExit("beisize trap: give --published, or --l1, --c1 and --cin2")
    l1, c1, cin2 = args.l1 * 1e-9, args.c1 * 1e-15, args.cin2 * 1e-15
    print(f"f_image_ghz = {trap.image_frequency(l1, c1) / 1e9:.4f}")
    print(f"f_rf_ghz = {trap.rf_frequency(l1, c1, cin2) / 1e9:.4f}")
    print(f"av_factor = {trap.high_frequency_factor(c1, cin2):.4f}")
    rejection = trap.rejection_db(lambda f: trap.av_driven(f, l1, c1, cin2, source=args.source),
                                  args.rf * 1e9, args.image * 1e9)
    print(f"rejection_db = {rejection:.2f}")


def _spiral(args):
    from beisize import spiral
    if args.inductance is not None:
        geometry = spiral.design(args.inductance * 1e-9, args.width, args.spacing)
    else:
        geometry = spiral.Spiral(args.turns, args.width, args.spacing, args.inner_diameter)
    for key, value in spiral.describe(geometry, args.temp).items():
        print(f"{key} = {value}")
    inductance = spiral.inductance(geometry)
    for freq in args.q_at:
        resistance = float(spiral.resistance_exact(geometry, freq * 1e9, args.temp))
        print(f"q_at_{freq:g}ghz = {2 * math.pi * freq * 1e9 * inductance / resistance}")


def _check_shield(args):
    from beisize.checks import shield
    return shield.main(args.argv)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="beisize")
    commands = parser.add_subparsers(dest="command", required=True)

    # size
    command = commands.add_parser("size", help="first-cut sizes of a cell")
    command.add_argument("cell")
    command.add_argument("--out", default=None,
                         help="sizes file, design/trap_sizes.toml or design/lna_first_cut.toml by default")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--work", default="build/size_lna", help="run folder of the stage runs")
    command.add_argument("--rf", type=float, default=5.9, help="RF frequency in GHz")
    command.add_argument("--image", type=float, default=7.3, help="image frequency in GHz")
    command.set_defaults(run=_size)

    # netlist
    command = commands.add_parser("netlist", help="xschem schematic from the sizes")
    command.add_argument("cell")
    command.add_argument("--sizes", default=None, help="sizes file, design/<cell>_sizes.toml by default")
    command.add_argument("--out", default=None, help="schematic, xschem/<cell>.sch by default")
    command.set_defaults(run=_netlist)

    # layout
    command = commands.add_parser("layout", help="GDS and spiral record")
    command.add_argument("cell")
    command.add_argument("--sizes", default=None, help="sizes file, design/trap_sizes.toml for the trap")
    command.add_argument("--out", default=None, help="output folder, build/CELL by default")
    command.add_argument("--cells", nargs="+", help="only these primitive cells")
    command.set_defaults(run=_layout)

    # extract
    command = commands.add_parser("extract", help="own extraction for signoff")
    command.add_argument("cell", nargs="?")
    command.add_argument("--build", default=None)
    command.add_argument("--read-back", action="store_true",
                         help="draw probe spirals, run the kit's deck and print what it reads")
    command.set_defaults(run=_extract)

    # optimise
    command = commands.add_parser("optimise", help="optuna search of the sizes", add_help=False)
    command.add_argument("rest", nargs=argparse.REMAINDER)
    command.set_defaults(run=_optimise)

    # sweep
    command = commands.add_parser("sweep", help="one LNA element swept by a factor", add_help=False)
    command.add_argument("rest", nargs=argparse.REMAINDER)
    command.set_defaults(run=_sweep)

    # judge
    command = commands.add_parser("judge", help="binding rows over an extraction that signoff can't take",
                                  add_help=False)
    command.add_argument("rest", nargs=argparse.REMAINDER)
    command.set_defaults(run=_judge)

    # tables
    from beisize import sizing, tables
    command = commands.add_parser("tables", help="gm/ID, fT and Cgg tables from ngspice sweeps")
    tables.add_arguments(command)
    command.set_defaults(run=_tables)

    # trap
    command = commands.add_parser("trap", help="trap closed forms and the published case")
    command.add_argument("--published", action="store_true", help="the published case and the first cut")
    command.add_argument("--from-y", metavar="SIZES", help="the sized trap driven from node y at every corner")
    command.add_argument("--work", default="build/interstage", help="run folder of the --from-y runs")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--width2", type=float, default=sizing.FIRST_CUT_WIDTH2, help="M2 width in um")
    command.add_argument("--load", type=float, default=sizing.FIRST_CUT_LOAD, help="second-stage load in ohm")
    command.add_argument("--l1", type=float, help="L1 in nH")
    command.add_argument("--c1", type=float, help="C1 in fF")
    command.add_argument("--cin2", type=float, help="Cin2 in fF")
    command.add_argument("--source", type=float, default=0.0, help="source resistance at y in ohm")
    command.add_argument("--rf", type=float, default=5.9, help="RF frequency in GHz")
    command.add_argument("--image", type=float, default=7.3, help="image frequency in GHz")
    command.set_defaults(run=_trap)

    # spiral
    command = commands.add_parser("spiral", help="spiral model figures")
    command.add_argument("--inductance", type=float, help="wanted L in nH")
    command.add_argument("--turns", type=int, default=3)
    command.add_argument("--width", type=float, default=8.0)
    command.add_argument("--spacing", type=float, default=3.0)
    command.add_argument("--inner-diameter", type=float, default=80.0)
    command.add_argument("--temp", type=float, default=27.0)
    command.add_argument("--q-at", type=float, action="append", default=[], metavar="GHZ",
                         help="also print Q = 2 pi f L / R(f) at this frequency")
    command.set_defaults(run=_spiral)

    # check-shield, whose own parser reads the arguments and gives the help
    command = commands.add_parser("check-shield", help="pad shields, guard rings and spiral keep-outs of a GDS",
                                  add_help=False)
    command.add_argument("-h", "--help", action="store_true")
    command.add_argument("gds", nargs="?")
    command.add_argument("--cell")
    command.set_defaults(run=_check_shield)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    args.argv = argv[1:]
    return args.run(args) or 0


if __name__ == "__main__":
    sys.exit(main())
