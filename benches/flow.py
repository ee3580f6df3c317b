#!/usr/bin/env python3
"""slice_top through the kit's stock OpenROAD flow, its lane hardened first as a block, with slack, derate, routing
and pins read from the reports of both, the flow's cost (detailed routing's iterations, CPU and wall time by stage)
read from their logs, and the top's routed wire by kind read from its final DEF."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import def_wire, pin_plan  # noqa: E402

PLATFORM, VARIANT = "asap7", "base"
TOP, LANE = "slice", "slice_pin_lane"
THREADS = 4
TIMEOUT_S = 3 * 3600
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


def stage_folders(work, nickname=TOP):
    parts = (PLATFORM, nickname, VARIANT)
    return {kind: Path(work, kind, *parts) for kind in ("results", "reports", "logs")}


def corner_slacks(text):
    """Setup and hold slack of each corner in ns, from the flow's corner report."""
    unit = re.search(r"^time_unit\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit:
        raise FlowError("corner report gives no time unit")
    scale = {"ps": 1e-3, "ns": 1.0}.get(unit.group(1))
    if scale is None:
        raise FlowError(f"corner report has an unknown time unit {unit.group(1)}")
    slacks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] in ("time_unit", "instances"):
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("setup", "hold"):
            raise FlowError(f"unread line in corner report: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"unread slack in corner report: {line!r}") from None
        # an infinite slack means that no path was timed
        if not math.isfinite(value):
            raise FlowError(f"unread slack in corner report: {line!r}")
        slacks[(fields[0], fields[1])] = value * scale
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return slacks


DERATE = re.compile(r"^set_timing_derate\s+(.*)$", re.MULTILINE)


def derate_pct(sdc_text):
    """The smallest of the early and late derates on cell and net delays, in percent."""
    found = {}
    for match in DERATE.finditer(sdc_text):
        words = match.group(1).split()
        timing = [word for word in words if word in ("-early", "-late")]
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay")] or ["-cell_delay", "-net_delay"]
        values = [word for word in words if re.fullmatch(r"[0-9.]+", word)]
        if len(timing) != 1 or len(values) != 1:
            raise FlowError(f"unread derate: {match.group(0)!r}")
        factor = float(values[0])
        share = factor - 1.0 if timing[0] == "-late" else 1.0 - factor
        for kind in kinds:
            key = (timing[0], kind)
            found[key] = min(found.get(key, share), share)
    needed = [(timing, kind) for timing in ("-early", "-late") for kind in ("-cell_delay", "-net_delay")]
    missing = [" ".join(key) for key in needed if key not in found]
    if missing:
        raise FlowError(f"final SDC sets no derate for {', '.join(missing)}")
    return 100.0 * min(found[key] for key in needed)


VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(log_text):
    """Violations left by detailed routing: the count after its last pass, from the route step's log."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("route log gives no count of violations")
    return int(counts[-1])


# the detailed router's marks: a run's start (DRT-0194) and end (DRT-0198), an iteration's start (DRT-0195,
# "Start 0th optimization iteration.", later "guides tiles" or "stubborn tiles" in place of "optimization") and
# the count of violations that ends an iteration (DRT-0199)
ROUTE_MARK = re.compile(r"^\[INFO DRT-(0194|0195|0198|0199)\]\s+(.*?)\s*$", re.MULTILINE)
ITERATION = re.compile(r"Start (\d+)(?:st|nd|rd|th) [a-z ]+ iteration\.")


def route_iterations(log_text):
    """Detailed routing's iterations in the route step's log, in order, as (number, violations after it). A count
    of violations outside an iteration (one of pin access or of guides, before the first) is no iteration's, and
    an iteration that gives no count has None. The flow's repair of antennas may run detailed routing again, whose
    iterations count from 0 again and are listed after the first run's."""
    iterations, current = [], None
    for mark, text in ROUTE_MARK.findall(log_text):
        if mark == "0195":
            number = ITERATION.fullmatch(text)
            if not number:
                raise FlowError(f"unread start of an iteration in route log: {text!r}")
            current = [int(number.group(1)), None]
            iterations.append(current)
        elif mark == "0199" and current is not None and current[1] is None:
            count = VIOLATIONS.match(f"[INFO DRT-0199]   {text}")
            if not count:
                raise FlowError(f"unread count of violations in route log: {text!r}")
            current[1] = int(count.group(1))
        elif mark in ("0194", "0198"):
            current = None
    if not iterations:
        raise FlowError("route log gives no iteration of detailed routing")
    return [tuple(iteration) for iteration in iterations]


def route_first_violations(log_text):
    """Violations left by detailed routing's first iteration (iteration 0), from the route step's log."""
    iterations = route_iterations(log_text)
    number, count = iterations[0]
    if number != 0:
        raise FlowError(f"route log starts detailed routing at iteration {number}, not 0")
    if count is None:
        raise FlowError("route log gives no count of violations after iteration 0")
    return count


def instance_count(text):
    """Instances of the routed design, from the flow's corner report."""
    match = re.search(r"^instances\s+(\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("corner report gives no instance count")
    return int(match.group(1))


# the flow's stages by the prefix of their logs
STAGES = (("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"), ("grt", "5_1_"), ("route", "5_2_"),
          ("finish", ("5_3_", "6_")), ("abstract", "generate_abstract"))
# GNU time's line, as the flow's TIME_CMD words it: the elapsed time is M:SS.ss below an hour and H:MM:SS above
STAGE_TIME = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+) ", re.MULTILINE)
ELAPSED = re.compile(r"(?:(\d+):(?=\d\d:))?(\d+):(\d\d(?:\.\d+)?)")


def elapsed_s(text):
    """Seconds of an elapsed time in GNU time's form, M:SS.ss or H:MM:SS."""
    match = ELAPSED.fullmatch(text)
    if not match:
        raise FlowError(f"unread elapsed time {text!r}")
    hours, minutes, seconds = match.groups()
    if int(minutes) >= 60 and hours is not None or float(seconds) >= 60:
        raise FlowError(f"unread elapsed time {text!r}")
    return 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)


def stage_times(log_texts):
    """CPU seconds (user and system) and wall seconds of each stage, summed over its logs, from the time line
    that ends each of the flow's logs: {stage: (cpu, wall)}."""
    times = {}
    for name, text in sorted(log_texts.items()):
        if name.endswith(".tmp"):
            raise FlowError(f"log {name} belongs to a stage that did not end")
        stage = next((stage for stage, prefix in STAGES if name.startswith(prefix)), None)
        if stage is None:
            continue
        lines = STAGE_TIME.findall(text)
        if not lines:
            raise FlowError(f"log {name} gives no CPU and wall time")
        elapsed, user, system = lines[-1]
        try:
            wall = elapsed_s(elapsed)
        except FlowError as error:
            raise FlowError(f"log {name}: {error}") from None
        cpu, before = float(user) + float(system), times.get(stage, (0.0, 0.0))
        times[stage] = (before[0] + cpu, before[1] + wall)
    if not times:
        raise FlowError("no stage log of the flow found")
    return times


def stage_cpu(log_texts):
    """CPU seconds of each stage, user and system, from the time line that ends each of the flow's logs."""
    return {stage: cpu for stage, (cpu, _) in stage_times(log_texts).items()}


def stage_wall(log_texts):
    """Wall seconds of each stage, from the time line that ends each of the flow's logs."""
    return {stage: wall for stage, (_, wall) in stage_times(log_texts).items()}


WIRE = re.compile(r"^Total wire length = ([0-9.]+) um\.?\s*$", re.MULTILINE)


def wire_length_um(log_text):
    """Routed wire length after detailed routing's last pass, from the route step's log."""
    lengths = WIRE.findall(log_text)
    if not lengths:
        raise FlowError("route log gives no wire length")
    return float(lengths[-1])


CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$", re.MULTILINE)


def synthesised_cells(stat_text, block=None):
    """Cells after synthesis from Yosys's statistics, less the instances of a hardened block."""
    counts = CELLS.findall(stat_text)
    if not counts:
        raise FlowError("synthesis report gives no cell count")
    cells = int(counts[-1])
    if block:
        instances = re.search(rf"^\s*(\d+)\s+\S+\s+{block}\s*$", stat_text, re.MULTILINE)
        if not instances:
            raise FlowError(f"synthesis report lists no {block}")
        cells -= int(instances.group(1))
    return cells


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path.read_text(errors="replace")


def design_figures(work, nickname, block=None):
    folders = stage_folders(work, nickname)
    report = read_text(folders["reports"] / "6_corner_slack.rpt")
    route_log = read_text(folders["logs"] / "5_2_route.log")
    logs = {path.stem: path.read_text(errors="replace") for path in folders["logs"].glob("*.log")}
    return {"slacks": corner_slacks(report), "instances": instance_count(report),
            "derate": derate_pct(read_text(folders["results"] / "6_final.sdc")),
            "violations": route_violations(route_log), "wire_um": wire_length_um(route_log),
            "first_violations": route_first_violations(route_log), "iterations": len(route_iterations(route_log)),
            "cells": synthesised_cells(read_text(folders["reports"] / "synth_stat.txt"), block),
            "times": stage_times(logs)}


def figures_from(work):
    """The worse of the lane's and the top's figure, and their violations together. Every path that crosses
    a lane's edge is timed at the top on the lane's model, and every path inside it in the lane's own run."""
    lane, top = design_figures(work, LANE), design_figures(work, TOP, "pin_lane")
    top_def = read_text(stage_folders(work)["results"] / "6_final.def")
    misplaced = pin_plan.misplaced(pin_plan.read_def(top_def))
    kinds, def_um = def_wire.wire_by_kind(top_def)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            worst = min(lane["slacks"][(corner, check)], top["slacks"][(corner, check)])
            figures[f"{check}_slack_{corner}_ns"] = round(worst, 4)
    figures.update({
        "derate_pct": round(min(lane["derate"], top["derate"]), 3),
        "route_violations": lane["violations"] + top["violations"],
        "instances": top["instances"],
        "lane_instances": lane["instances"],
        "cells": top["cells"],
        "lane_cells": lane["cells"],
        "lane_route_first_violations": lane["first_violations"],
        "top_route_first_violations": top["first_violations"],
        "lane_route_iterations": lane["iterations"],
        "top_route_iterations": top["iterations"],
        "wire_mm": round(top["wire_um"] / 1000, 2),
        "lane_wire_mm": round(lane["wire_um"] / 1000, 2),
        # the top's routed wire by kind from its final DEF, which add up to the DEF's whole routed length,
        # wire_def_mm, to the rounding of each to the micron. wire_mm is the router's own total from its log,
        # which drops the fraction of a micron: the DEF's total is up to 1 um above it (c5 run: 129861.891 um
        # in the DEF, 129861 um in the log)
        "wire_def_mm": round(def_um / 1000, 3),
        **{f"wire_{kind}_mm": round(kinds[kind] / 1000, 3) for kind in def_wire.KINDS},
        "pins_misplaced": len(misplaced),
    })
    for design, times in (("lane", lane["times"]), ("top", top["times"])):
        for stage, _ in STAGES:
            if stage in times:
                figures[f"{design}_{stage}_cpu_s"] = round(times[stage][0], 1)
                figures[f"{design}_{stage}_wall_s"] = round(times[stage][1], 1)
    return figures


def main(argv):
    if len(argv) == 2 and argv[1] == "--run" and os.environ.get("SIGNOFF_DIR"):
        argv = argv + [os.environ["SIGNOFF_DIR"]]
    if len(argv) != 3 or argv[1] not in ("--run", "--read"):
        sys.exit("usage: benches/flow.py --run [WORK_DIR] | --read WORK_DIR (WORK_DIR defaults to $SIGNOFF_DIR)")
    work = Path(argv[2]).resolve()
    started = time.time()
    try:
        if argv[1] == "--run":
            work.mkdir(parents=True, exist_ok=True)
            environment = dict(os.environ)
            environment.setdefault("FLOW_THREADS", str(THREADS))
            with open(work / "flow.log", "w") as log:
                run = subprocess.run([str(ROOT / "flow" / "run_flow.sh"), str(work)], stdout=log,
                                     stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT_S)
            if run.returncode != 0:
                raise FlowError(f"flow failed with code {run.returncode}, see {work / 'flow.log'}")
        figures = figures_from(work)
    except (FlowError, pin_plan.PinError, def_wire.DefError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"flow: {error}")
    if argv[1] == "--run":
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["threads"] = int(os.environ.get("FLOW_THREADS", THREADS))
        figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
        figures["wall_s"] = round(time.time() - started, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
