"""Input 1 dB compression from a recorded power sweep"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError


class NoCompression(MeasureError):
    """A sweep whose gain falls by less than 1 dB at its highest level."""


def p1db(inputs_dbm, gains_db):
    """Input power at which the gain has fallen 1 dB below its small-signal value (the two lowest levels)."""
    inputs = np.asarray(inputs_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if inputs.size < 3 or inputs.size != gains.size or not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(gains)):
        raise MeasureError("a compression point needs at least three finite levels")
    order = np.argsort(inputs)
    inputs, gains = inputs[order], gains[order]
    drop = gains[:2].mean() - gains
    beyond = np.nonzero(drop >= 1.0)[0]
    if not len(beyond):
        raise NoCompression(f"the gain falls only {drop.max():.2f} dB up to {inputs[-1]:.1f} dBm, so the input P1dB lies above it")
    high = beyond[0]
    low = high - 1
    return float(np.interp(1.0, [drop[low], drop[high]], [inputs[low], inputs[high]]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.p1db", description="Print the input P1dB of each corner of a recorded sweep.")
    parser.add_argument("table", type=Path)
    args = parser.parse_args(argv)
    if not args.table.is_file():
        print(f"p1db: no table {args.table}", file=sys.stderr)
        return 1

    # group the sweep's runs by corner
    corners = {}
    lines = [line for line in args.table.read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row.get("status") != "ok":
            continue
        corner = row["run"].split()[1]
        corners.setdefault(corner, []).append((float(row["input_dbm"]), float(row["gain_db"])))

    # print each corner's small-signal gain and compression point
    failed = 0
    for corner, points in corners.items():
        inputs, gains = zip(*points)
        try:
            print(f"{corner}: gain {np.mean(sorted(points)[0:2], axis=0)[1]:.2f} dB, input P1dB {p1db(inputs, gains):.1f} dBm, {len(points)} levels")
        except NoCompression as error:
            print(f"{corner}: {error}")
        except MeasureError as error:
            failed += 1
            print(f"{corner}: {error}")
    if not corners:
        print("p1db: no finished run in the table", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
