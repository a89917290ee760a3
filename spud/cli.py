import argparse
import sys

from spud.views import ViewError, write_views


def netlist(arguments):
    for path in write_views(arguments.root, arguments.sizing, arguments.build):
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spud")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("netlist", help="write the sized netlists and the layout sizes")
    views.add_argument("--root", default=".")
    views.add_argument("--sizing", default="design/sizing.toml")
    views.add_argument("--build", default="build")
    views.set_defaults(run=netlist)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except ViewError as error:
        print(f"spud: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
