"""Calibration logic bench in Icarus"""

import argparse
import logging
import os
import shutil
import sys
import time
from pathlib import Path

from .model import ParamsError, load_params
from .results import ResultsError, case_names, read_results, read_unknown_outputs

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parent / "cases.py"


def say(text):
    print(f"calbench: {text}", flush=True)


def simulate(rtl, build, params_path, seed):
    """Build cal_sar in Icarus and run every case, returning the results and report files."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        from cocotb.runner import get_runner

    # keep the runner's own messages off stdout, where the figures go
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    results = build / "results.xml"
    report = build / "unknown_outputs.json"
    for stale in (results, report):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    say(f"building {rtl} in Icarus")
    runner.build(sources=[rtl], hdl_toplevel="cal_sar", build_dir=build / "sim", timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=build / "build.log")

    say(f"running the cases (log {build / 'sim.log'})")
    environment = {
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
        "CALBENCH_PARAMS": str(params_path.resolve()),
        "CALBENCH_REPORT": str(report),
        "CALBENCH_SEED": str(seed),
    }
    runner.test(test_module="vband.calbench.cases", hdl_toplevel="cal_sar", build_dir=build / "sim",
                test_dir=build / "sim", results_xml=str(results), extra_env=environment,
                log_file=build / "sim.log")
    return results, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.calbench",
                                     description="Run the cocotb bench of cal_sar in Icarus and print its failures.")
    parser.add_argument("--params", type=Path, default=Path("model/params/tt_1v20_27.json"),
                        help="fitted model parameters (default: model/params/tt_1v20_27.json)")
    parser.add_argument("--rtl", type=Path, default=Path("rtl/cal_sar.sv"), help="SAR source (default: rtl/cal_sar.sv)")
    parser.add_argument("--build", type=Path, default=Path("build/calbench"), help="build folder (default: build/calbench)")
    parser.add_argument("--seed", type=int, default=1, help="base seed of the comparator noise (default: 1)")
    args = parser.parse_args(argv)

    # check the inputs
    try:
        params = load_params(args.params)
    except ParamsError as error:
        say(f"model parameters: {error}")
        return 1
    say(f"model parameters of {params['corner']} from {args.params} ({params['made_by']})")
    if not args.rtl.is_file():
        say(f"no SAR source {args.rtl}")
        return 1
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            say(f"{tool} is not on PATH")
            return 1

    # build and simulate
    build = args.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        results, report = simulate(args.rtl.resolve(), build, args.params, args.seed)
    except ImportError as error:
        say(f"cocotb is not installed ({error}); install requirements.txt")
        return 1
    except (Exception, SystemExit) as error:
        say(f"the simulation did not run: {error!r}; see {build}")
        return 1
    say(f"simulated in {time.monotonic() - started:.1f} s")

    # read the results
    try:
        outcomes = read_results(results, case_names(CASES))
        unknown = read_unknown_outputs(report)
    except ResultsError as error:
        say(str(error))
        return 1
    for name, failure in outcomes.items():
        say(f"{'PASS' if failure is None else 'FAIL'} {name}" + (f" ({failure})" if failure else ""))
    failures = sum(failure is not None for failure in outcomes.values())
    say(f"{len(outcomes) - failures} of {len(outcomes)} cases passed")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
