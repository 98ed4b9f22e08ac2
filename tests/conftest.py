"""Shared fixtures"""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_case(tmp_path):
    """Run a case deck in ngspice with some .param values changed, and return its folder."""

    def run(name, **parameters):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH, so the case cannot run")
        text = (CASES / name).read_text()
        lines = [f".param {key}={value}" for key, value in parameters.items()]
        text = text.replace("\n.control", "\n" + "\n".join(lines) + "\n.control", 1)
        deck = tmp_path / name
        deck.write_text(text)
        print(f"running {name} {parameters or ''}")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        return tmp_path

    return run


def write_raw(path, plots):
    """An ASCII raw file of real plots, each a dict of arrays with its scale ('time', 'frequency') first, or an operating point."""
    lines = []
    for plot in plots:
        names = list(plot)
        count = len(plot[names[0]])
        kind = "AC Analysis" if "frequency" in plot else "Transient Analysis" if "time" in plot else "Operating Point"
        lines += ["Title: test case", f"Plotname: {kind}", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
        lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
        lines.append("Values:")
        for point in range(count):
            lines.append(f" {point}\t{plot[names[0]][point]:.15e}")
            lines += [f"\t{plot[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
