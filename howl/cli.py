"""The howl command."""
import argparse
import sys
from pathlib import Path

from . import build, cells, kits, sizing
from .kits.rules import NoRules
from .benches import catalog
from .benches.cell import decks as cell_decks, strike as strikes
from .benches.runner import BenchError, Condition, OutOfRange, check_range
from .benches.sa import offset
from .prims import TileError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="howl")
    commands = parser.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="build one cell's views (a bitcell or the sense amplifier)")
    cell.add_argument("variant", choices=sorted(sizing.VARIANTS) + ["sa_latch"])
    cell.add_argument("--kit", default="sky130")
    cell.add_argument("--out")
    cell.add_argument("--sizing", help="a sizing file in place of the default")
    cell.add_argument("--no-drc", action="store_true", help="skip Magic's DRC report")

    bench = commands.add_parser("bench", help="run one bench on the schematic netlist")
    bench.add_argument("name", choices=sorted(catalog.FIGURES))
    bench.add_argument("--kit", default="sky130")
    bench.add_argument("--variant", default="q10p", choices=sorted(sizing.VARIANTS))
    bench.add_argument("--corner", default="tt")
    bench.add_argument("--temp", type=float, nargs="+", default=[27.0])
    bench.add_argument("--vdd", type=float, nargs="+", default=[None])
    bench.add_argument("--out", help="run folder (default build/work/bench)")
    bench.add_argument("--extracted", action="store_true",
                       help="run the netlist that 'signoff extract' wrote to build/extracted")

    strike = commands.add_parser("strike", help="critical charge of one node, edge and bias, and a strike at "
                                                "the specification's charge")
    strike.add_argument("variant", choices=sorted(sizing.VARIANTS))
    strike.add_argument("--node", required=True, type=str.lower, choices=["a", "b", "c", "d"])
    strike.add_argument("--edge", required=True, choices=["1to0", "0to1"])
    strike.add_argument("--read", action="store_true", help="strike during a read (WL active, bitlines at VSS)")
    strike.add_argument("--kit", default="sky130")
    strike.add_argument("--corner", default="tt")
    strike.add_argument("--temp", type=float, default=27.0)
    strike.add_argument("--vdd", type=float)
    strike.add_argument("--out", help="run folder (default build/work/strike)")
    strike.add_argument("--extracted", action="store_true",
                        help="run the netlist that 'signoff extract' wrote to build/extracted")

    sense = commands.add_parser("sa", help="input offset of the sense amplifier on its schematic netlist")
    sense.add_argument("cell", choices=["latch"])
    sense.add_argument("--kit", default="sky130")
    sense.add_argument("--mc", type=int, metavar="N", help="mismatch samples with seeds 1 to N")
    sense.add_argument("--corner", default="tt")
    sense.add_argument("--temp", type=float, default=27.0)
    sense.add_argument("--vdd", type=float, help="one supply (default: both ends of the kit's range)")
    sense.add_argument("--out", help="run folder (default build/work/sa)")
    sense.add_argument("--extracted", action="store_true",
                       help="run the netlist that 'signoff extract' wrote to build/extracted")

    array = commands.add_parser("array", help="tile a bitcell into an array with its tap columns")
    array.add_argument("variant", choices=sorted(sizing.VARIANTS))
    array.add_argument("--rows", type=int, default=16)
    array.add_argument("--cols", type=int, default=16)
    array.add_argument("--kit", default="sky130")
    array.add_argument("--out")
    array.add_argument("--no-drc", action="store_true", help="skip Magic's DRC report")

    decks = commands.add_parser("decks", help="write the signoff decks of every bench")
    decks.add_argument("--kit", default="sky130")
    decks.add_argument("--out")

    args = parser.parse_args(argv)
    try:
        kit = kits.get(args.kit)
    except kits.UnknownKit as error:
        print(f"howl: {error}", file=sys.stderr)
        return 2
    out = args.out or kit.build

    # supply and temperature limits
    if args.command in ("bench", "strike", "sa"):
        try:
            notes = check_range(kit, conditions(args, kit))
        except OutOfRange as error:
            print(f"howl: {error}", file=sys.stderr)
            return 2
        for note in notes:
            print(f"note: {note}")

    try:
        if args.command == "cell" and args.variant == "sa_latch":
            result = build.sense_amplifier(kit, out, args.sizing, drc=not args.no_drc)
            area = result["width"] * result["height"]
            print(f"{result['name']}: {result['width']:.3f} x {result['height']:.3f} um = {area:.1f} um2 in {out}")
            for rule, count in result["drc"].items():
                print(f"{result['name']}: magic drc {count} x {rule}")
        elif args.command == "cell":
            result = build.cell(args.variant, kit, out, args.sizing, drc=not args.no_drc)
            frame = result["frame"]
            print(f"{result['cell']}: {frame.width:.3f} x {frame.height:.3f} um = {frame.width * frame.height:.3f} um2 in {out}")
            for name, findings in result["drc"].items():
                for rule, count in findings.items():
                    print(f"{name}: magic drc {count} x {rule}")
        elif args.command in ("bench", "strike"):
            netlist = None
            if args.extracted:
                netlist = Path("build/extracted") / f"{cells.cell_name(args.variant)}.spice"
                if not netlist.is_file():
                    raise BenchError(f"{netlist} is missing; run 'signoff extract "
                                     f"signoff/{args.variant}_{kit.name}.toml {netlist.stem}' first")
            try:
                kit.rules
            except NoRules:
                raise BenchError(f"the {kit.name} cell is not drawn yet, so its benches cannot run") from None
        if args.command == "strike":
            return _strike(args, kit, netlist)
        elif args.command == "sa":
            return _sense(args, kit)
        elif args.command == "bench":
            # The runs load Matplotlib for their plots, which would slow every other command, so
            # only the commands that run benches import them.
            from .benches.cell import runs as cell_runs
            folder = args.out or "build/work/bench"
            catalog.standalone(args.name)
            result = cell_runs.sweep(args.name, folder, kit, (args.corner,), args.vdd, args.temp, args.variant,
                                     netlist, plot=True)
            labels = cell_decks.elements(args.name)
            for (corner, vdd, temp), figures in result.items():
                where = f"{cells.cell_name(args.variant)} on {kit.name} {corner}, {vdd:g} V, {temp:g} C"
                for name, values in figures.items():
                    for value, label in zip(values, labels[name]):
                        print(f"{where}: {name} = {value:.6g}" + (f" ({label})" if label else ""))
        elif args.command == "array":
            result = build.array(args.variant, kit, out, args.rows, args.cols, drc=not args.no_drc)
            bits = args.rows * args.cols
            area = result["width"] * result["height"]
            print(f"{result['name']}: {result['width']:.3f} x {result['height']:.3f} um = {area:.1f} um2, "
                  f"{area / bits:.3f} um2 a bit, tap columns between groups of {result['columns'].groups} cells in {out}")
            for rule, count in result["drc"].items():
                print(f"{result['name']}: magic drc {count} x {rule}")
        elif args.command == "decks":
            for path in build.bench_decks(kit, out):
                print(path)
    except (sizing.SizingError, build.magic.MagicError, NoRules, BenchError,
            TileError) as error:
        print(f"howl: {error}", file=sys.stderr)
        return 1
    return 0


def conditions(args, kit):
    """The supplies and temperatures that a bench, strike or sa command asks for."""
    if args.command == "bench":
        supplies, temps = [kit.vdd_nominal if vdd is None else vdd for vdd in args.vdd], args.temp
    elif args.command == "strike":
        supplies, temps = [kit.vdd_nominal if args.vdd is None else args.vdd], [args.temp]
    else:
        supplies, temps = [kit.vdd_low, kit.vdd_high] if args.vdd is None else [args.vdd], [args.temp]
    return [Condition(vdd, temp) for vdd in supplies for temp in temps]


def _strike(args, kit, netlist):
    from .benches.cell import runs as cell_runs
    each = strikes.case(args.node, args.edge, "read" if args.read else "hold")
    folder = Path(args.out or "build/work/strike")
    [condition] = conditions(args, kit)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or cell_decks.cell_netlist(folder, kit, args.variant)
    result = cell_runs.single(folder, kit, args.corner, condition, netlist, each, args.variant)
    charge = strikes.DEFAULT_STRIKE["strike_fc"]
    print(f"{cells.cell_name(args.variant)} on {kit.name} {args.corner}, {condition.vdd:g} V, {condition.temp:g} C: "
          f"{each.edge} strike on {each.node.upper()} in {each.bias}, stored {each.state}")
    for line in result.notes:
        print(line)
    print(f"critical charge = {result.qcrit_fc:.6g} fC")
    print(f"recovered at {charge:g} fC = {result.recovered:g}")
    if result.settle_ns is not None:
        print(f"settle_ns = {result.settle_ns:.4g}")
    print(f"plot: {result.plot}")
    return 0


def _sense(args, kit):
    from .benches.sa import plots as sa_plots
    from .cells import sa
    folder = Path(args.out or "build/work/sa")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = None
    if args.extracted:
        netlist = Path("build/extracted") / f"{sa.NAME}.spice"
        if not netlist.is_file():
            raise BenchError(f"{netlist} is missing; run signoff's extraction of {sa.NAME} first")
    supplies = [condition.vdd for condition in conditions(args, kit)]
    if args.mc is not None:
        if args.corner != "tt":
            raise BenchError("mismatch samples are run at tt only, as in the specification")
        samples, spreads = offset.monte_carlo(folder, kit, args.mc, supplies, temp=args.temp, netlist=netlist)
        print(f"{sa.NAME} on {kit.name} tt, {args.temp:g} C: {args.mc} mismatch samples (seeds 1 to {args.mc})")
        hand = offset.pelgrom_3sigma(kit)
        for spread in spreads:
            where = "the row's figure" if spread.vcm is None else f"vcm {spread.vcm:g} V"
            print(f"{spread.vdd:g} V, {where}: mean {spread.mean:.4g} mV, sigma {spread.sigma:.4g} mV, "
                  f"mean - 3 sigma {spread.low:.4g} mV, mean + 3 sigma {spread.high:.4g} mV, "
                  f"3 sigma over the Pelgrom hand figure of {hand:.4g} mV: {3 * spread.sigma / hand:.3g}")
        failed = sum(result.offsets[position].failed for result in samples.values()
                     for position in range(len(offset.COMMON_MODES)))
        print(f"plot: {sa_plots.offset_histogram(spreads, folder / 'offset_histogram.png')}")
        if failed:
            raise BenchError(f"{failed} offsets of the samples could not be measured (see the logs in {folder})")
        return 0
    runs = offset.run(folder, kit, args.corner, conditions(args, kit), netlist)
    output = (folder / f"offset_{args.corner}.log").read_text()
    failed = False
    for result in runs:
        condition = result.condition
        print(f"{sa.NAME} on {kit.name} {args.corner}, {condition.vdd:g} V, {condition.temp:g} C "
              f"({result.trials} transients):")
        for note in result.notes:
            print(f"  {note}")
        for each in result.offsets:
            failed |= each.failed
            print(f"  vcm {each.vcm:g} V: offset_mv = {each.offset_mv:.4g}  hysteresis_mv = {each.hysteresis_mv:.4g}  "
                  f"resolve_ns = {each.resolve_ns:.4g}")
        print(f"  offset_mv (the flip point of the larger magnitude, as the rows read it) = {result.offset_mv:.4g}")
        trials = [trial for trial in offset.trials(output) if trial[0].endswith(condition.tag)]
        print(f"  plot: {sa_plots.offset_trials(trials, folder / f'offset_{args.corner}{condition.tag}.png')}")
    if failed:
        raise BenchError("the offset could not be measured at every condition; the notes above say why")
    return 0


if __name__ == "__main__":
    sys.exit(main())
