"""empix command line"""

import argparse
import sys

from empix.kit import KitError, known_kits


def _tables(options):
    from empix.tables.build import BuildError, build_kit

    temperatures = [float(value) for value in options.temp] if options.temp else None
    try:
        build_kit(options.kit, jobs=options.jobs, devices=options.device, processes=options.corner,
                  temperatures=temperatures, log=lambda line: print(line, flush=True), ci=options.ci)
    except (BuildError, KitError) as error:
        print(f"empix tables: {error}", file=sys.stderr)
        return 1
    return 0


def _point(words):
    point = {}
    for word in words:
        name, separator, value = word.partition("=")
        if not separator:
            raise ValueError(f"'{word}' is not NAME=VALUE")
        point[name] = float(value)
    return point


def _lookup(options):
    from empix.tables.lookup import TableError, load_table

    try:
        point = _point(options.point)
        table = load_table(options.kit, options.device, options.corner, options.temp, options.width)
        value = table.lookup(options.quantity, **point)
    except (TableError, ValueError, TypeError) as error:
        print(f"empix lookup: {error}", file=sys.stderr)
        return 1
    print(f"{options.quantity} = {float(value):.6g}")
    return 0


def _plots(options):
    from empix.tables.lookup import TableError
    from empix.tables.plots import PlotError, plot_kit

    try:
        for path in plot_kit(options.kit, options.out, options.device, options.summary):
            print(f"plots: wrote {path}", flush=True)
    except (TableError, PlotError, KitError) as error:
        print(f"empix plots: {error}", file=sys.stderr)
        return 1
    return 0


def _predict(options):
    from empix.predict import CORNERS, PredictError, output_path, predict, report

    corners = tuple(options.corner or CORNERS)
    print(f"predict: {options.kit} at {', '.join(corners)}", flush=True)
    try:
        results = predict(options.kit, corners, netlist=options.netlist, write=options.out or True)
    except PredictError as error:
        print(f"PREDICT FAIL: {error}", flush=True)
        return 1
    for line in report(results):
        print(line)
    print(f"predict: wrote {options.out or output_path(options.kit)}")
    return 0


def _agree(options):
    from empix.agree import PARTS, AgreeError, agree

    try:
        passed = agree(options.kit, jobs=options.jobs, log=lambda line: print(line, flush=True),
                       parts=tuple(options.netlist or PARTS), benches=options.bench)
    except AgreeError as error:
        print(f"AGREE FAIL: {error}", flush=True)
        return 1
    return 0 if passed else 1


def _parasitics(options):
    from empix.agree import commit_of
    from empix.parasitics import ParasiticsError, study, study_report, write
    from empix.study import ROOT, StudyError

    try:
        if not options.study:
            write(options.kit, log=lambda line: print(line, flush=True))
            return 0
        corner, results = study(options.kit, options.corner, jobs=options.jobs,
                                log=lambda line: print(line, flush=True))
    except (ParasiticsError, StudyError, KitError, OSError) as error:
        print(f"empix parasitics: {error}", file=sys.stderr)
        return 1
    path = ROOT / "build" / options.kit / "parasitics_study.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(study_report(options.kit, corner, results, commit_of()))
    print(path.read_text(), end="")
    print(f"parasitics: wrote {path.relative_to(ROOT)}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="empix", description="Sizing of pixel readout channels from gm/ID tables.")
    steps = top.add_subparsers(dest="step", required=True, metavar="STEP")
    kits = ", ".join(known_kits())

    tables = steps.add_parser("tables", help="build the gm/ID tables of a kit",
                              description="Build one table per device, width, process corner and temperature "
                                          "into build/tables/KIT, one ngspice run a table and a table a core.")
    tables.add_argument("kit", help=f"kit ({kits})")
    tables.add_argument("--jobs", type=int, help="tables built at once (default: one a core)")
    tables.add_argument("--device", action="append", help="build only this device (repeatable)")
    tables.add_argument("--corner", action="append", help="build only this process corner (repeatable)")
    tables.add_argument("--temp", action="append", help="build only this temperature in C (repeatable)")
    tables.add_argument("--ci", action="store_true",
                        help="build only the tables that CI uses: the channel's devices at the sign-off "
                             "corners, and the kit's [[sweep.ci]] entries")
    tables.set_defaults(run=_tables)

    lookup = steps.add_parser("lookup", help="read a quantity from a table",
                              description="Read a quantity at a point, or at the V_GS where another quantity "
                                          "takes a value, for example: empix lookup sky130 nfet_01v8_lvt GM_ID "
                                          "L=0.5 VDS=0.6 VSB=0 ID_W=2e-6")
    lookup.add_argument("kit")
    lookup.add_argument("device")
    lookup.add_argument("quantity", help="ID, GM, GDS, GMB, CGG, CGS, CGD, CDD, CDG, CDS, CSG, CSD, CSS, VT, "
                                         "VDSAT, STH, SFL, EF, FT, GAMMA, W, or a ratio of two such as GM_ID")
    lookup.add_argument("point", nargs="+", metavar="NAME=VALUE", help="L, VDS, VSB and VGS or one target")
    lookup.add_argument("--corner", default="tt")
    lookup.add_argument("--temp", type=float, default=27)
    lookup.add_argument("--width", type=float, help="table width in um (default: the sweep's own)")
    lookup.set_defaults(run=_lookup)

    plots = steps.add_parser("plots", help="draw the gm/ID charts of a kit at tt and 27 C")
    plots.add_argument("kit")
    plots.add_argument("--out", help="folder of the PNG files (default: build/tables/KIT/plots)")
    plots.add_argument("--device", action="append", help="draw only this device (repeatable)")
    plots.add_argument("--summary", help="also write one small figure of every device to this file")
    plots.set_defaults(run=_plots)

    predict = steps.add_parser("predict", help="predict every row of the channel from the tables",
                               description="Read the sizes from cells/KIT/channel.spice, solve the channel's "
                                           "bias and small-signal network from the tables at each corner, and "
                                           "print every row beside the published chain. Writes "
                                           "build/KIT/predicted.json.")
    predict.add_argument("kit", help=f"kit ({kits})")
    predict.add_argument("--corner", action="append", help="predict only this corner (repeatable)")
    predict.add_argument("--netlist", help="channel netlist to read (default: cells/KIT/channel.spice)")
    predict.add_argument("--out", help="file of the predicted figures (default: build/KIT/predicted.json)")
    predict.set_defaults(run=_predict)

    parasitics = steps.add_parser("parasitics", help="write the parasitic model from the layout's extraction",
                                  description="Read build/extracted/channel.spice and write cells/KIT/parasitics.toml: "
                                              "the wiring capacitance between the chain's nodes, the footprint of "
                                              "each net's units and the drawn diffusion of each transistor role. "
                                              "With --study, run the charge and supply benches with one class of "
                                              "extracted capacitance taken out at a time instead.")
    parasitics.add_argument("kit", help=f"kit ({kits})")
    parasitics.add_argument("--study", action="store_true", help="take out one class of capacitance at a time")
    parasitics.add_argument("--corner", default="tt", help="corner of the study (default: tt)")
    parasitics.add_argument("--jobs", type=int, help="runs at once (default: one a core)")
    parasitics.set_defaults(run=_parasitics)

    agree = steps.add_parser("agree", help="compare the predicted figures with signoff sim",
                             description="Predict the channel's figures at tt, ss_hot and ff_cold, simulate "
                                         "the benches charge, noise, supply and core on the schematic and on "
                                         "the extracted netlist with signoff sim, and 30 mismatch samples of "
                                         "charge, noise and supply at tt, and judge each difference against "
                                         "the tool's own tolerance. Writes the table to build/KIT/agreement.md.")
    agree.add_argument("kit", help=f"kit ({kits})")
    agree.add_argument("--bench", action="append", choices=("charge", "noise", "supply", "core"),
                       help="compare only this bench's figures on the netlists chosen (repeatable; needs --netlist "
                            "without samples)")
    agree.add_argument("--netlist", action="append", choices=("schematic", "extracted", "samples"),
                       help="compare only this part (repeatable; default: all, with the area and the "
                            "specification's coverage)")
    agree.add_argument("--jobs", type=int,
                       help="benches simulated at once, one core each (default: one a core, at most four)")
    agree.set_defaults(run=_agree)
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    return options.run(options)


if __name__ == "__main__":
    sys.exit(main())
