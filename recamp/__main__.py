# ==============================================================================
# __main__.py         Command line of the sizer
# ==============================================================================

import argparse
import sys
from pathlib import Path

from recamp import design, gmid, predict, sweep


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m recamp", description="gm/ID sizer of coa")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="sweep the gm/ID tables in ngspice")
    tables.add_argument("--out", default=str(gmid.TABLES))
    tables.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the cores it may use)")
    tables.add_argument("--small", action="store_true", help="the small table of the unit tests")
    tables.add_argument("--envelope", action="store_true",
                        help="the lvt tables at the hot skewed corners of the envelope")
    size = commands.add_parser("size", help="size coa from the budgets into build/sizing")
    size.add_argument("--out", default=str(design.SIZING))
    size.add_argument("--tables", default=str(gmid.TABLES))
    netlist = commands.add_parser("netlist", help="write design/coa from the sizing")
    netlist.add_argument("--sizing", default=str(design.SIZING))
    check = commands.add_parser("check", help="loop gain of the sized stage at zero bias")
    check.add_argument("--sizing", default=str(design.SIZING))
    check.add_argument("--tables", default=str(gmid.TABLES))
    comparison = commands.add_parser("predict", help="compare the predictions with ngspice")
    comparison.add_argument("--sizing", default=str(design.SIZING))
    comparison.add_argument("--tables", default=str(gmid.TABLES))
    comparison.add_argument("--jobs", type=int, default=2)
    comparison.add_argument("--run", default="", help="the run named in the report")
    fault_sweep = commands.add_parser("fault-sweep", help="zero-bias G over the factor of the M10 fault")
    fault_sweep.add_argument("--sizing", default=str(design.SIZING))
    fault_sweep.add_argument("--tables", default=str(gmid.TABLES))
    fault_sweep.add_argument("--rst", help="also write the table here as rst")
    fault_sweep.add_argument("--run", default="", help="the run named in the rst table")
    tables_report = commands.add_parser("report", help="tables of doc/coa_sizing.rst")
    tables_report.add_argument("--sizing", default=str(design.SIZING))
    tables_report.add_argument("--run", default="", help="the run named in the tables")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            gmid.build(arguments.out, arguments.jobs, arguments.small, envelope=arguments.envelope)
        elif arguments.command == "size":
            sizing = design.run_size(arguments.out, arguments.tables)
            print("\n".join(sizing.log))
            print(design.corner_table(sizing.corners))
            print(design.split_table(sizing.corners))
            for problem in design.offset_budget(sizing.corners):
                print(f"note: the offset budget is missed: {problem}")
            short = design.fault_reach(sizing.corners)
            if short:
                listed = ", ".join(f"{corner} {gain:.3f}" for corner, gain in short.items())
                print(f"note: with M10 at {design.FAULT_FACTOR} times the coupled G at zero "
                      f"bias stays under {design.G_FAULT_FLOOR} at {listed}")
            print(f"size: wrote {arguments.out}")
        elif arguments.command == "netlist":
            document = design.read_json(arguments.sizing)
            for path in design.write_netlists(document["cells"]):
                print(f"netlist: wrote {path}")
        elif arguments.command == "check":
            results, problems = design.run_check(arguments.sizing, arguments.tables)
            print(design.check_table(results))
            if problems:
                for problem in problems:
                    print(f"check: {problem}")
                return 1
            print("check: G at zero bias under the set point and G + 4 sigma under 1 "
                  "at every corner")
        elif arguments.command == "predict":
            predict.run_predict(arguments.sizing, jobs=arguments.jobs, run=arguments.run,
                                tables_folder=arguments.tables)
        elif arguments.command == "fault-sweep":
            base, gains = sweep.run_sweep(arguments.sizing, arguments.tables)
            print(sweep.text_table(base, gains))
            top = sweep.highest(gains, allowed=lambda factor: sweep.drawable(base, factor))
            listed = ", ".join(f"{factor:.1f} ({sweep.fingers(base, factor)} fingers, G "
                               f"{sweep.peak(gains[factor])[0]:.3f} at "
                               f"{sweep.peak(gains[factor])[1]})" for factor in top)
            print("fault-sweep: * an odd count of M10 fingers, which its two wells cannot share")
            print(f"fault-sweep: highest G of the drawn factors at {listed}")
            if arguments.rst:
                if not arguments.run:
                    print("fault-sweep: --rst needs --run", file=sys.stderr)
                    return 1
                Path(arguments.rst).write_text(sweep.rst_table(base, gains, arguments.run))
                print(f"fault-sweep: wrote {arguments.rst}")
        elif arguments.command == "report":
            predict.run_report(arguments.sizing, run=arguments.run)
    except (gmid.TableError, gmid.GridError, design.DesignError, predict.PredictError) as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
