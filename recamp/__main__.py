# ==============================================================================
# __main__.py         Command line of the sizer
# ==============================================================================

import argparse
import sys

from recamp import gmid


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m recamp", description="gm/ID sizer of coa")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="sweep the gm/ID tables in ngspice")
    tables.add_argument("--out", default=str(gmid.TABLES))
    tables.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the cores it may use)")
    tables.add_argument("--small", action="store_true", help="the small table of the unit tests")
    arguments = parser.parse_args(argv)

    if arguments.command == "tables":
        try:
            gmid.build(arguments.out, arguments.jobs, arguments.small)
        except gmid.TableError as error:
            print(f"tables: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
