"""Input 1 dB compression of each corner of a recorded power sweep"""

import argparse
import csv
import sys
from pathlib import Path

from .fit import NoCompression, p1db_from_sweep
from .measure import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.p1db", description="Print the input P1dB of each corner of a recorded sweep.")
    parser.add_argument("table", type=Path)
    args = parser.parse_args(argv)
    if not args.table.is_file():
        print(f"p1db: no table {args.table}", file=sys.stderr)
        return 1

    # group the sweep's finished runs by corner
    corners = {}
    lines = [line for line in args.table.read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row.get("status") == "ok":
            corner = row["run"].split()[1]
            corners.setdefault(corner, []).append((float(row["input_dbm"]), float(row["gain_db"])))
    if not corners:
        print("p1db: no finished run in the table", file=sys.stderr)
        return 1

    # print each corner's small-signal gain and compression point
    failed = 0
    for corner, points in corners.items():
        levels, gains = zip(*sorted(points))
        try:
            print(f"{corner}: gain {gains[0]:.2f} dB at {levels[0]:.1f} dBm, input P1dB {p1db_from_sweep(levels, gains):.1f} dBm, {len(points)} levels")
        except NoCompression as error:
            print(f"{corner}: {error}, so the input P1dB lies above it")
        except MeasureError as error:
            failed += 1
            print(f"{corner}: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
