"""Results of the calibration logic bench"""

import ast
import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ResultsError(Exception):
    pass


def case_names(source):
    """Names of the cocotb tests in a cases module, in their order."""
    tree = ast.parse(Path(source).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                call = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(call, ast.Attribute) and call.attr == "test":
                    names.append(node.name)
    return names


def read_results(path, expected):
    """Pass or the first failure message of each expected case, from cocotb's xUnit results."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path} is not XML: {error}") from None
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"{path} holds no test suite")

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: a test case has no name")
        if name in outcomes:
            raise ResultsError(f"{path}: {name} is reported twice")
        problems = [child for child in case if child.tag in ("failure", "error", "skipped")]
        if problems:
            first = problems[0]
            message = first.get("message") or (first.text or "").strip() or first.tag
            outcomes[name] = f"{first.tag}: {message.splitlines()[0] if message else first.tag}"
        else:
            outcomes[name] = None

    missing = [name for name in expected if name not in outcomes]
    if missing:
        raise ResultsError(f"{path} has no result for {', '.join(missing)}")
    unknown = [name for name in outcomes if name not in expected]
    if unknown:
        raise ResultsError(f"{path} reports cases that the bench does not hold: {', '.join(unknown)}")
    return {name: outcomes[name] for name in expected}


def read_unknown_outputs(path):
    """Count of output bits that the reset case saw unknown."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise ResultsError(f"the reset case wrote no report {path}") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} is not JSON: {error}") from None
    count = report.get("unknown_outputs") if isinstance(report, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ResultsError(f"{path} has no count of unknown outputs")
    return count
