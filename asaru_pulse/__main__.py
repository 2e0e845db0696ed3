import argparse
import sys

from . import SizingError, require_tree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asaru_pulse")
    commands = parser.add_subparsers(dest="command", required=True)

    render_parser = commands.add_parser("render", help="render the pulse generator netlist from a sizing file")
    render_parser.add_argument("sizing", help="sizing JSON, such as build/pulsegen/sizing.json")
    render_parser.add_argument("--out", default="build/pulsegen", help="output folder")

    arguments = parser.parse_args(argv)
    require_tree()

    try:
        if arguments.command == "render":
            from .render import render
            print(render(arguments.sizing, arguments.out))
    except SizingError as error:
        print(f"asaru_pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
