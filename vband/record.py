"""Recorded bench runs at the locked corners"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt_1v20_27", "ss_1v08_m20", "ff_1v32_85"]
FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
# signoff sim shortens a long list of figures to its first few
SHORTENED = re.compile(r"^[A-Za-z_][\w.]*=\S+ and \d+ more$")


def parse_line(line):
    """Label, figures and failure text of one line that signoff sim prints for a run."""
    label, _, text = line.partition(": ")
    values, reasons = {}, []
    for item in text.split(", "):
        item = item.strip()
        match = FIGURE.match(item)
        if match:
            values[match[1]] = float(match[2])
        elif item and not SHORTENED.match(item):
            reasons.append(item)
    return label, values, "; ".join(reasons)


def printed(folder):
    """Every 'name = number' line that a run's deck and post script printed, from its logs."""
    values = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    values[match[1]] = float(match[2])
    return values


def run_folder(out, bench, label):
    """The folder of the run that signoff sim names with label ('BENCH CORNER name=value ...')."""
    return Path(out) / "spec" / bench / re.sub(r"[ =]", "_", label.split(" ", 1)[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.record", description="Run a bench at the locked corners and record its figures, failures too.")
    parser.add_argument("bench")
    parser.add_argument("--config", default="signoff/vband.toml")
    parser.add_argument("--corner", action="append", help="a corner (default: the three locked ones)")
    parser.add_argument("--at", help="signoff sim --at, e.g. tone_dbm=-50,-48")
    parser.add_argument("--samples", type=int, help="signoff sim --samples, mismatch samples a corner")
    parser.add_argument("--output", help="CSV to write (default: runs/BENCH.csv)")
    parser.add_argument("--command", help="the make command to name in the CSV")
    parser.add_argument("--from-logs", action="store_true", help="write the table from the logs of the last runs, without simulating")
    parser.add_argument("--serial", action="store_true", help="one corner at a time, for benches with many runs a corner")
    args = parser.parse_args(argv)

    output = Path(args.output or f"runs/{args.bench}.csv")
    output.parent.mkdir(parents=True, exist_ok=True)
    rows, failed, runs = [], 0, []

    # simulate every corner at once, one ngspice run each
    for corner in args.corner or CORNERS:
        out = f"build/runs/{output.stem}.{corner}"
        command = ["signoff", "sim", args.config, args.bench, "--corner", corner, "--out", out]
        if args.at:
            command += ["--at", args.at]
        if args.samples:
            command += ["--samples", str(args.samples)]
        if args.from_logs:
            runs.append((corner, out, None))
            continue
        print(f"record: {args.bench} at {corner} started", flush=True)
        runs.append((corner, out, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
        if args.serial:
            runs[-1][2].wait()

    # keep every run, failed or not
    for corner, out, process in runs:
        if process is None:
            if not Path(f"{out}.log").is_file():
                print(f"record: no log {out}.log to read", file=sys.stderr)
                return 1
            log = Path(f"{out}.log").read_text()
        else:
            log = process.communicate()[0]
            Path(f"{out}.log").write_text(log)
        found = False
        for line in log.splitlines():
            if not line.startswith(f"{args.bench} {corner}"):
                continue
            label, values, reason = parse_line(line)
            found = True
            if args.samples and label.endswith(" mismatch"):
                # signoff sim sums up the samples in one line of ranges: read each sample's own logs
                for sample in range(1, args.samples + 1):
                    name = label[:-len("mismatch")] + f"sample {sample}"
                    values = printed(run_folder(out, args.bench, name))
                    reason = "" if values else "no figures in the sample's logs"
                    rows.append({"run": name, "status": "FAIL" if reason else "ok", "reason": reason, **values})
                    failed += bool(reason)
                continue
            if values and not reason:
                values.update(printed(run_folder(out, args.bench, label)))
            rows.append({"run": label, "status": "ok" if values and not reason else "FAIL", "reason": reason, **values})
            failed += bool(reason or not values)
        if not found:
            failed += 1
            status = "no exit status" if process is None else f"exited {process.returncode}"
            rows.append({"run": f"{args.bench} {corner}", "status": "FAIL", "reason": f"signoff sim {status} and printed no figures"})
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
