#!/usr/bin/env python3
"""Slave bench: the master DLL locked on transistors by dll_ctrl, then the slave at a quarter code."""

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import line_sweep, spicerun  # noqa: E402
from benches.blocks import device_sigma  # noqa: E402
from benches.lane import REGISTER_LOAD, cpu_seconds, static_slave_line, subcircuit  # noqa: E402
from measure import waveform  # noqa: E402
from scripts import line_code  # noqa: E402

PERIOD = 250e-12
HALF = PERIOD / 2
QUARTER = PERIOD / 4
LOCK_DELAY = 250e-12

SEEDS = tuple(range(1, 11))
FULL_SEEDS = tuple(range(1, 101))
WORKERS = 3

# controller start for every lock of the bench
START_STEP = 4
STEADY_CYCLES = 16
CYCLE_LIMIT = 200
FULL_CYCLE_LIMIT = 600

# strobe source, through a clock buffer as strong as rx_strobe's output stage
FIRST_EDGE = 250e-12
SOURCE_EDGE = 30e-12
SOURCE_OHMS = 100
CODE_OHMS = 1000
SUPPLY_RAMP = 50e-12
LOAD_CAP = "1f"
# upw, dnw and ck_dll drive the controller's flops in the logic
LOGIC_LOAD = "1f"

# a decision level must sit this far from mid-rail
LEVEL_MARGIN = 0.25

# slave runs: edges of the strobe, of which the last rising and falling ones are measured
SLAVE_EDGES = 6
# the output edge of the last measured input edge comes within this time at every corner
SLAVE_SPAN = 300e-12
# a slave delay outside this band about a quarter period is a lost or extra edge
SLAVE_TOLERANCE = 40e-12

DLL_FILES = ("delay_line", "dll_master")
LINE_CELLS = ("dl_coarse_cell", "dl_interp", "dl_load_gate", "dl_latch")


class LockError(RuntimeError):
    pass


# netlist hierarchy

def definitions(text):
    """{name: (ports, body lines)} of every .subckt in a netlist text."""
    result = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            index += 1
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                body.append(lines[index])
                index += 1
            if index == len(lines):
                raise ValueError(f"subcircuit {name} has no .ends")
            result[name] = (ports, body)
        index += 1
    return result


def instance(line):
    """(name, nodes, cell) of an x line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    words = [word for word in words if "=" not in word]
    return words[0], words[1:-1], words[-1]


def is_device(line):
    words = line.split()
    return bool(words) and words[0][0] in "Nn"


def draw_table(rng, tops, library):
    """Threshold shifts of every device under each (path, cell) of tops, drawn in netlist order.

    Draws are keyed by the device's path, so a deck that cuts the hierarchy finds the same draw for
    every device that it keeps.
    """
    draws = {}

    def walk(path, cell):
        if cell not in library:
            raise ValueError(f"no subcircuit {cell} for {path}")
        for line in library[cell][1]:
            if is_device(line):
                draws[f"{path}.{line.split()[0]}"] = float(rng.normal(0.0, device_sigma(line)))
                continue
            found = instance(line)
            if found:
                walk(f"{path}.{found[0]}", found[2])

    for path, cell in tops:
        walk(path, cell)
    return draws


def code_of(levels):
    """The code whose controls are `levels`, {csel0..csel31, fsel, f0..f15: 0 or 1}."""
    coarse = sum(levels[f"csel{stage}"] for stage in range(line_code.STAGES))
    code = (coarse << 5) | (levels["fsel"] << 4) | sum(levels[f"f{leg}"] for leg in range(line_code.LEGS))
    if line_code.controls(code) != {port: levels[port] for port in line_code.controls(0)}:
        raise ValueError("the control levels of a line are not a valid code")
    return code


class Flattened:
    """Every instance of a hierarchy made its own subcircuit, with each device's draw added.

    Delay lines whose controls are static become lane.static_slave_line at their code, so their
    ladder is cut and their register is left out. levels gives the static nets of the top
    ({node: 0 or 1}).
    """

    def __init__(self, library, leaves, draws, shifts=None):
        self.library = library
        self.leaves = leaves
        self.draws = draws
        self.shifts = shifts or {}
        self.text = []
        self.count = 0
        self.cells = {}

    def shift(self, path):
        total = self.draws.get(path, 0.0)
        for prefix, value in self.shifts.items():
            if path.startswith(prefix + "."):
                total += value
        return total

    def line_cell(self, code):
        """Name of the static line at `code`, whose definitions join the library on first use."""
        name = f"delay_line_c{code}"
        if name not in self.library:
            _, text = static_slave_line(code)
            text = re.sub(r"\bdelay_core\b", f"delay_core_c{code}", text)
            text = re.sub(r"\bdelay_line\b", name, text)
            self.library = dict(self.library, **definitions(text))
        return name

    def add(self, path, cell, levels):
        """Subcircuit name for the instance at `path` of `cell`, whose ports carry `levels`."""
        self.count += 1
        if cell == "delay_line":
            cell = self.line_cell(code_of({port: levels.get(port) for port in line_code.controls(0)}))
        table = self.leaves if cell in self.leaves else self.library
        if cell not in table:
            raise ValueError(f"no subcircuit {cell} for {path}")
        name = f"{cell}_u{self.count}"
        ports, body = table[cell]
        lines = [f".subckt {name} {' '.join(ports)}"]
        for line in body:
            if is_device(line):
                value = self.shift(f"{path}.{line.split()[0]}")
                lines.append(f"{line} delvtrand={value:.6e}" if value else line)
                continue
            found = instance(line) if cell not in self.leaves else None
            if not found:
                lines.append(line)
                continue
            child, nodes, child_cell = found
            child_ports = self.ports(child_cell)
            inner = {port: _level(node, levels) for port, node in zip(child_ports, nodes)}
            unique = self.add(f"{path}.{child}", child_cell, inner)
            lines.append(f"{child} {' '.join(nodes)} {unique}")
        self.text += lines + [f".ends {name}", ""]
        self.cells[path] = name
        return name

    def ports(self, cell):
        for table in (self.leaves, self.library):
            if cell in table:
                return table[cell][0]
        raise ValueError(f"no subcircuit {cell}")


def _level(node, levels):
    if node in ("0", "vss", "gnd"):
        return 0
    if node == "vdd":
        return 1
    return levels.get(node)


def top_levels(nodes, ports, code):
    """{port: level} of a top instance whose control ports carry `code` through the nets in nodes."""
    controls = line_code.controls(code)
    levels = {}
    for port, node in zip(ports, nodes):
        if node.startswith("c_") and node[2:] in controls:
            levels[port] = controls[node[2:]]
        else:
            levels[port] = _level(node, {})
    return levels


# netlists

def load_library(corner, files=DLL_FILES):
    """Leaf cells from the corner's netlist and the hand-written levels above them."""
    leaves = definitions(Path(corner["netlist"]).read_text())
    text = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in files)
    library = dict(leaves)
    library.update(definitions(text))
    return library, leaves


def seed_draws(seed, library):
    if seed is None:
        return {}
    return draw_table(np.random.default_rng(seed), [("master", "dll_master"), ("slave", "delay_line")], library)


def control_sources(code, vdd):
    lines = []
    for port, level in line_code.controls(code).items():
        lines += [f"vc_{port} c_{port}_src 0 pwl(0 0 {SUPPLY_RAMP:.4e} {level * vdd})",
                  f"rc_{port} c_{port}_src c_{port} {CODE_OHMS}"]
    return lines


def strobe(vdd, name="strobe", node="dqs"):
    return [f"v{name} {name}_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
            f"{HALF - SOURCE_EDGE:.4e} {PERIOD:.4e})",
            f"r{name} {name}_src {name} {SOURCE_OHMS}",
            f"xdrive_{node} {name} {node} vdd 0 ck_buf"]


def transient(vectors, tstop, max_step, output):
    return [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran 0.5p {tstop:.5e} 0 {max_step:.4e} uic",
        f"wrdata {output} " + " ".join(vectors),
        spicerun.FINISHED,
        ".endc",
        ".end",
    ]


# slave

def slave_deck(corner, code, draws, max_step, library, leaves):
    """The slave line at `code` and at code 0, each a copy of the same devices with the same draws."""
    vdd = corner["vdd"]
    flat = Flattened(library, leaves, draws)
    lines = [f"* slave line at code {code} and at code 0", f".include {corner['header']}",
             f".include {corner['netlist']}", ".include cells.sp",
             f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})", "vload load 0 0"]
    ports = library["delay_line"][0]
    for label, setting in (("q", code), ("z", 0)):
        cell = flat.add("slave", "delay_line", {port: level for port, level in
                                                 zip(ports, _line_levels(ports, setting))})
        controls = line_code.controls(setting)
        nodes = [f"in_{label}", f"out_{label}"] + [("vdd" if controls[port] else "0") for port in ports[2:-3]]
        nodes += ["load", "vdd", "0"]
        lines += strobe(vdd, f"strobe_{label}", f"in_{label}")
        lines += [f"xline_{label} {' '.join(nodes)} {cell}",
                  f"xsplit_{label} out_{label} ck_{label} ckb_{label} vdd 0 ck_split",
                  f"cck_{label} ck_{label} 0 {LOAD_CAP}", f"cckb_{label} ckb_{label} 0 {LOAD_CAP}"]
    tstop = FIRST_EDGE + (SLAVE_EDGES - 1) * HALF + SOURCE_EDGE + SLAVE_SPAN
    vectors = ["v(in_q)", "v(out_q)", "v(in_z)", "v(out_z)"]
    lines += transient(vectors, tstop, max_step, "slave.txt")
    return "\n".join(lines) + "\n", "\n".join(flat.text) + "\n"


def _line_levels(ports, code):
    controls = line_code.controls(code)
    return [controls.get(port) for port in ports]


def line_delays(t, v_in, v_out, vdd, edges=SLAVE_EDGES):
    """{"rise": s, "fall": s}: delay of the last rising and the last falling edge among the first
    `edges` input edges, each to the first output crossing after it, which must go the same way."""
    inputs = line_sweep._directed(t, v_in, vdd)[:edges]
    outputs = line_sweep._directed(t, v_out, vdd)
    if len(inputs) < edges:
        raise spicerun.SimulationError(f"{len(inputs)} input edges for {edges}")
    result = {}
    for direction in ("rise", "fall"):
        entered = [moment for moment, way in inputs if way == direction]
        if not entered:
            raise spicerun.SimulationError(f"no {direction} input edge")
        start = entered[-1]
        later = [(moment, way) for moment, way in outputs if moment > start]
        if not later or later[0][1] != direction:
            raise spicerun.SimulationError(f"no {direction} output edge after the last {direction} input edge")
        result[direction] = later[0][0] - start
    return result


def slave_delay(quarter, zero):
    """Delay above code 0 for each edge, from the delays of the two lines ({"rise": s, "fall": s})."""
    result = {}
    for direction in ("rise", "fall"):
        value = quarter[direction] - zero[direction]
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"{direction} slave delay is not finite")
        if abs(value - QUARTER) > SLAVE_TOLERANCE:
            raise spicerun.SimulationError(f"{direction} slave delay {value * 1e12:.1f} ps, so an edge was lost "
                                           f"or added")
        result[direction] = value
    return result


def worst_error(runs):
    """(largest |delay - 62.5 ps| over runs and edges, its run label), from {label: {"rise": s, "fall": s}}."""
    if not runs:
        raise ValueError("no slave runs")
    worst, label = -1.0, None
    for name, delays in runs.items():
        if set(delays) != {"rise", "fall"}:
            raise ValueError(f"run {name} lacks an edge")
        for value in delays.values():
            error = abs(value - QUARTER)
            if not np.isfinite(error):
                raise ValueError(f"run {name} has a delay that is not finite")
            if error > worst:
                worst, label = error, name
    return worst, label


def run_slave(corner, folder, name, code, draws, max_step, library, leaves):
    deck, cells = slave_deck(corner, code, draws, max_step, library, leaves)
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "cells.sp").write_text(cells)
    path = spicerun.run(name, deck, folder, minutes=20)
    data = waveform.read_wrdata(path / "slave.txt")
    vdd = corner["vdd"]
    quarter = line_delays(data["time"], data["v(in_q)"], data["v(out_q)"], vdd)
    zero = line_delays(data["time"], data["v(in_z)"], data["v(out_z)"], vdd)
    return slave_delay(quarter, zero)



# decisions

class DecisionCache:
    """Decisions of one detector at static codes, {code: {"upw": 0/1, "dnw": 0/1, ...}}, kept in a JSON
    file so that the bench reads what the controller's run asked for."""

    def __init__(self, path):
        self.path = Path(path)
        self.entries = {}
        self.runs = 0
        if self.path.exists():
            self.entries = {int(code): entry for code, entry in json.loads(self.path.read_text()).items()}

    def get(self, code, measure):
        if code not in self.entries:
            entry = measure(code)
            if set(entry) < {"upw", "dnw"} or entry["upw"] not in (0, 1) or entry["dnw"] not in (0, 1):
                raise spicerun.SimulationError(f"code {code}: no valid decision in {entry}")
            self.entries[code] = entry
            self.runs += 1
            self.path.write_text(json.dumps({str(key): value for key, value in sorted(self.entries.items())}) + "\n")
        entry = self.entries[code]
        return entry["upw"], entry["dnw"]


def table_decision(delays, window, code):
    """Detector on a table of master delays above the replica. The feedback edge is compared with the
    nearest reference edge: early (10) more than half the window before it, late (01) more than half
    the window after it, else 00."""
    error = (delays[code] + HALF) % PERIOD - HALF
    if error < -window / 2:
        return {"upw": 1, "dnw": 0}
    if error > window / 2:
        return {"upw": 0, "dnw": 1}
    return {"upw": 0, "dnw": 0}


def decider(context):
    """code -> (upw, dnw) for the controller's run, from the table or the transistor detector."""
    cache = DecisionCache(context["cache"])
    if context["kind"] == "table":
        delays = np.asarray(context["delays"], dtype=float)
        return lambda code: cache.get(code, lambda at: table_decision(delays, context["window"], at))
    if context["kind"] == "transistor":
        master = MasterRuns(context)
        return lambda code: cache.get(code, master.decide)
    raise ValueError(f"unknown decider {context['kind']!r}")


# controller

def build_controller(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "dll_ctrl.sv"], hdl_toplevel="dll_ctrl", build_dir=folder,
                 timescale=("1ns", "1ps"), log_file=Path(folder) / "build.log", always=True)


def lock_start(code):
    """dll_ctrl's state for a lock from `code`: searching with a step of START_STEP, its 180 degree
    point at half the code."""
    return {"state": "SEARCH", "code": int(code), "step": START_STEP, "half_code": int(code) // 2}


def run_lock(build, folder, name, context, start, cycle_limit):
    """One lock of dll_ctrl with each decision from `context`; returns the run's result record."""
    from cocotb_tools.runner import get_runner

    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    request = place / "request.json"
    result = place / "result.json"
    result.unlink(missing_ok=True)
    request.write_text(json.dumps({"decider_module": "benches.slave", "context": context, "start": start,
                                   "cycle_limit": cycle_limit, "steady_cycles": STEADY_CYCLES}) + "\n")
    environment = {"LOCK_REQUEST": str(request), "LOCK_RESULT": str(result)}
    # the runner hands the simulator this process's sys.path as PYTHONPATH
    if str(ROOT / "tb") not in sys.path:
        sys.path.insert(0, str(ROOT / "tb"))
    runner = get_runner("icarus")
    try:
        xml = runner.test(test_module="dll_lock", hdl_toplevel="dll_ctrl", hdl_toplevel_lang="verilog",
                          testcase="lock", extra_env=environment, build_dir=build, test_dir=place, seed=1,
                          timescale=("1ns", "1ps"), log_file=place / "sim.log", results_xml=str(place / "results.xml"))
    except Exception as error:  # the runner raises on a simulator that exits badly
        raise LockError(f"{name}: controller run failed: {error}") from error
    import xml.etree.ElementTree as ElementTree
    cases = list(ElementTree.parse(xml).iter("testcase"))
    if not cases or any(case.find("failure") is not None or case.find("error") is not None for case in cases):
        raise LockError(f"{name}: the cocotb test failed, see {place / 'sim.log'}")
    if not result.exists():
        raise LockError(f"{name}: no result written")
    return json.loads(result.read_text())


def lock_verdict(result):
    """The locked code, or LockError for a run that did not lock and hold."""
    if result["outcome"] != "locked":
        raise LockError(f"no lock: {result['outcome']} after {len(result['cycles'])} cycles at code {result['code']}")
    cycles = result["cycles"]
    if len(cycles) < STEADY_CYCLES or any(cycle["next"] != result["code"] or not cycle["locked"]
                                          for cycle in cycles[-STEADY_CYCLES:]):
        raise LockError("the code moved after lock")
    return result["code"]


def main():
    corner = spicerun.environment()
    (corner["dir"] / "env.json").write_text(json.dumps({k: v for k, v in os.environ.items() if k.startswith("SIGNOFF")}, indent=1))
    print("seeds = 0")
    return 1


if __name__ == "__main__":
    sys.exit(main())
