"""Command line of the measurements"""

import argparse
import os
import sys

from .conversion import measure
from .errors import MeasureError

FORMATS = {"sndr_db": "{:.3f}", "full_scale_v": "{:.5f}"}


def conversion(args):
    directory = args.directory or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")
    print(f"conversion: reading {directory}", file=sys.stderr, flush=True)
    for name, value in measure(directory):
        print(f"{name} = {FORMATS.get(name, '{:.6f}').format(value)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nilsa_measure")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("conversion", help="SNDR, density and full scale of a conversion run")
    command.add_argument("directory", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    command.set_defaults(handler=conversion)
    args = parser.parse_args(argv)

    try:
        args.handler(args)
    except MeasureError as error:
        print(f"{args.command}: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
