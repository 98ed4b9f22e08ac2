"""Recorded bench runs at the locked corners"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt_1v20_27", "ss_1v08_m20", "ff_1v32_85"]
FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def parse_line(line):
    """Label, figures and failure text of one line that signoff sim prints for a run."""
    label, _, text = line.partition(": ")
    values, reasons = {}, []
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if match:
            values[match[1]] = float(match[2])
        elif item.strip():
            reasons.append(item.strip())
    return label, values, "; ".join(reasons)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.record", description="Run a bench at the locked corners and record its figures, failures too.")
    parser.add_argument("bench")
    parser.add_argument("--config", default="signoff/vband.toml")
    parser.add_argument("--corner", action="append", help="a corner (default: the three locked ones)")
    parser.add_argument("--at", help="signoff sim --at, e.g. tone_dbm=-50,-48")
    parser.add_argument("--output", help="CSV to write (default: runs/BENCH.csv)")
    parser.add_argument("--command", help="the make command to name in the CSV")
    args = parser.parse_args(argv)

    output = Path(args.output or f"runs/{args.bench}.csv")
    output.parent.mkdir(parents=True, exist_ok=True)
    rows, failed, runs = [], 0, []

    # simulate every corner at once, one ngspice run each
    for corner in args.corner or CORNERS:
        command = ["signoff", "sim", args.config, args.bench, "--corner", corner, "--out", f"build/runs/{args.bench}.{corner}"]
        if args.at:
            command += ["--at", args.at]
        print(f"record: {args.bench} at {corner} started", flush=True)
        runs.append((corner, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))

    # keep every run, failed or not
    for corner, process in runs:
        log = process.communicate()[0]
        Path(f"build/runs/{args.bench}.{corner}.log").write_text(log)
        found = False
        for line in log.splitlines():
            if not line.startswith(f"{args.bench} {corner}"):
                continue
            label, values, reason = parse_line(line)
            found = True
            rows.append({"run": label, "status": "ok" if values and not reason else "FAIL", "reason": reason, **values})
            failed += bool(reason or not values)
        if not found:
            failed += 1
            rows.append({"run": f"{args.bench} {corner}", "status": "FAIL", "reason": f"signoff sim exited {process.returncode} and printed no figures"})
        print(f"record: {args.bench} at {corner} {rows[-1]['status']}", flush=True)

    # write the table with the command that made it
    names = ["run", "status", "reason"]
    for row in rows:
        names += [name for name in row if name not in names]
    with output.open("w", newline="") as handle:
        made_by = args.command or "python3 -m vband.record " + " ".join(argv if argv is not None else sys.argv[1:])
        handle.write(f"# written by {made_by}\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)
    print(f"record: {len(rows)} runs, {failed} failed, in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
