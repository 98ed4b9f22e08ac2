"""Bench figures from ngspice raw files"""

import argparse
import os
import sys
from pathlib import Path

from . import benches, model, stability
from .measure import MeasureError
from .raw import RawError


def design_current(text):
    name, _, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=AMPS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband", description="Print a bench's figures as 'name = value'.")
    parser.add_argument("bench", choices=["rx", "cal", "latch", "stress", "startup", "noise", "stability", "dacstep", "powerup", "sweep", "model"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="stability, model: models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="stability, model: the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--design", type=design_current, action="append", default=[], help="startup: NAME=AMPS of a sensed branch")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    try:
        if args.bench == "startup":
            if not args.design:
                parser.error("startup needs at least one --design NAME=AMPS")
            figures = benches.startup(args.dir, dict(args.design))
        elif args.bench == "stability":
            if not args.header or not args.netlist:
                parser.error("stability needs --header and --netlist, or SIGNOFF_HEADER and SIGNOFF_NETLIST")
            root = Path(__file__).resolve().parent.parent
            figures = stability.run(root, args.dir, args.header, args.netlist, benches.kelvin() - 273.15)
        elif args.bench == "model":
            if not args.header or not args.netlist:
                parser.error("model needs --header and --netlist, or SIGNOFF_HEADER and SIGNOFF_NETLIST")
            figures = model.run(Path(__file__).resolve().parent.parent, args.dir, args.header, args.netlist)
        elif args.bench == "noise":
            figures = benches.noise_estimate(args.dir, benches.kelvin())
        else:
            figures = getattr(benches, args.bench)(args.dir)
    except (RawError, MeasureError, stability.SimulationError) as error:
        print(f"vband {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
