#!/usr/bin/env python3
"""Logic bench: the RTL in Icarus under cocotb, its loops closed around the phase-domain model."""

import json
import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
OUTPUT_COUNT = 20


class BenchError(RuntimeError):
    """The simulator or cocotb did not run, or left no results."""


def tally(results_xml):
    """Cases and failures in cocotb's xUnit file; a skipped case counts as failed."""
    if not results_xml.is_file():
        raise BenchError(f"cocotb wrote no results to {results_xml}")
    try:
        cases = ElementTree.parse(results_xml).getroot().iter("testcase")
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results in {results_xml}: {error}") from error
    names, failed = [], []
    for case in cases:
        names.append(case.get("name"))
        if any(case.find(kind) is not None for kind in ("failure", "error", "skipped")):
            failed.append(case.get("name"))
    if not names:
        raise BenchError("cocotb ran no case")
    return names, failed


def unknown_outputs(path):
    """Outputs still unknown after reset, as the reset case wrote them; all of them if it wrote nothing."""
    try:
        return int(json.loads(path.read_text())["unknown_outputs"])
    except (OSError, ValueError, KeyError, TypeError):
        return OUTPUT_COUNT


def main():
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results_xml = folder / "results.xml"
    reset_file = folder / "reset.json"
    for stale in (results_xml, reset_file):
        stale.unlink(missing_ok=True)

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    sys.path[:0] = [str(TESTS), str(ROOT)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="dll_ctrl", build_dir=folder / "sim", always=True)
        runner.test(hdl_toplevel="dll_ctrl", test_module="logic_cases", test_dir=TESTS, build_dir=folder / "sim",
                    results_xml=str(results_xml),
                    extra_env={"LOGIC_RESULTS": str(reset_file)})
    except SystemExit as error:
        raise BenchError(f"the simulator exited with {error.code}") from error

    names, failed = tally(results_xml)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(names)}")
    print(f"unknown_outputs = {unknown_outputs(reset_file)}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
