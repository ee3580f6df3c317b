#!/usr/bin/env python3
"""Build slice_top with its testbench once and run scenarios on it."""

import argparse
import hashlib
import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import line_model  # noqa: E402

RTL = ROOT / "rtl"


def sources(rtl=RTL):
    # packages first, since Icarus reads the files in order
    return sorted(Path(rtl).glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name)) + [
        HERE / "slice_tb.sv"]


class SimulationError(RuntimeError):
    pass


def build(folder, rtl=RTL):
    """Compile the RTL in rtl and the testbench into folder, unless the sources there are the ones
    compiled."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    files = sources(rtl)
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in files)).hexdigest()
    stamp = folder / "sources.sha256"
    if (folder / "sim.vvp").exists() and stamp.exists() and stamp.read_text().strip() == digest:
        return
    stamp.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=files, hdl_toplevel="slice_tb", build_dir=folder, timescale=("1ns", "1ps"),
                 log_file=folder / "build.log", always=True)
    stamp.write_text(digest + "\n")


def run(folder, scenario_path, result_path, name="scenario", trace_path=None):
    """Run one scenario file on a build; return the result. Raises SimulationError on any failure. With
    trace_path, the lock state and every line code are written there at each core clock (CSV)."""
    from cocotb_tools.runner import get_runner

    test_dir = Path(folder) / name
    test_dir.mkdir(parents=True, exist_ok=True)
    result_path = Path(result_path).resolve()
    result_path.unlink(missing_ok=True)
    environment = {"SCENARIO_FILE": str(Path(scenario_path).resolve()), "RESULT_FILE": str(result_path),
                   "PYTHONPATH": str(HERE) + os.pathsep + os.environ.get("PYTHONPATH", "")}
    if trace_path is not None:
        environment["TRACE_FILE"] = str(Path(trace_path).resolve())
    # a runner a run, because a runner keeps the state of its last run
    runner = get_runner("icarus")
    try:
        xml = runner.test(test_module="scenario_bench", hdl_toplevel="slice_tb", hdl_toplevel_lang="verilog",
                          testcase="scenario", extra_env=environment, build_dir=folder, test_dir=test_dir, seed=1,
                          timescale=("1ns", "1ps"), log_file=test_dir / "sim.log", results_xml="results.xml")
    except Exception as error:  # the runner raises on a simulator that exits badly
        raise SimulationError(f"{name}: simulation failed: {error}") from error
    failures = [case for case in ElementTree.parse(xml).iter("testcase")
                if case.find("failure") is not None or case.find("error") is not None]
    cases = list(ElementTree.parse(xml).iter("testcase"))
    if not cases or failures:
        raise SimulationError(f"{name}: the cocotb test failed, see {test_dir / 'sim.log'}")
    if not result_path.exists():
        raise SimulationError(f"{name}: no result written")
    return json.loads(result_path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scenario", type=Path)
    parser.add_argument("result", type=Path)
    parser.add_argument("--build", type=Path,
                        help="build folder, kept and reused while the sources are unchanged (default: a temporary one)")
    parser.add_argument("--trace", type=Path, help="CSV of the lock state and line codes at every core clock")
    arguments = parser.parse_args(argv)
    try:
        line_model.check(json.loads(arguments.scenario.read_text()))
    except (OSError, ValueError) as error:
        print(f"bad scenario: {error}", file=sys.stderr)
        return 2
    folder = arguments.build or Path(tempfile.mkdtemp(prefix="slice_logic_"))
    try:
        build(folder.resolve())
        run(folder.resolve(), arguments.scenario, arguments.result, trace_path=arguments.trace)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    finally:
        if arguments.build is None:
            shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
