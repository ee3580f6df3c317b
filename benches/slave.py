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
from benches import model as model_bench  # noqa: E402
from benches.blocks import device_sigma  # noqa: E402
from benches.lane import cpu_seconds, instance_line, static_slave_line  # noqa: E402
from measure import waveform  # noqa: E402
from scripts import line_code  # noqa: E402

PERIOD = 250e-12
HALF = PERIOD / 2
QUARTER = PERIOD / 4
LOCK_DELAY = 250e-12

SEEDS = tuple(range(1, 11))
# locks run at once, one ngspice run each, which a machine of two cores holds
WORKERS = 2

# controller start for every lock of the bench
START_STEP = 4
STEADY_CYCLES = 16
# a lock this far from one period in the code table is on the wrong edge, whatever mismatch does
LOCK_TOLERANCE = 40e-12
CYCLE_LIMIT = 200
FULL_CYCLE_LIMIT = 600

# strobe source, through a clock buffer as strong as rx_strobe's output stage. The first edge of a slave
# run must reach the line after its power-up ripple, which lasts up to 135 ps at ss.
FIRST_EDGE = 180e-12
SOURCE_EDGE = 30e-12
SOURCE_OHMS = 100
SUPPLY_RAMP = 30e-12
# rstb reaches only the load gates of the cut lines, and is released before the first strobe edge of
# every deck
RESET_RELEASE = 40e-12
RESET_EDGE = 20e-12
RESET_OHMS = 200
LOAD_CAP = "1f"
# upw, dnw and ck_dll drive the controller's flops in the logic
LOGIC_LOAD = "1f"

# a decision level must sit this far from mid-rail
LEVEL_MARGIN = 0.25

# The decision is read from pd_window's set-reset latches (dec_u, dec_d), which its output flip-flops
# pass to upw and dnw unchanged at the next falling edge of ck_dll. Reading them there needs no known
# phase of the divider, which the power-up ripple of ref clocks. Both set is passed on, and the
# controller reads it as in the window. The first edge through each line is not compared. It may meet
# the ripple of the cut lines, because the later edges hardly depend on when it comes: starting it at
# 60 ps instead of 150 ps changed no decision of the bench's locks and moved no phase by as much as 0.003 ps.
DECISION_FIRST_EDGE = 60e-12
DECIDING_EDGE = 2
LATCHES = ("dec_u", "dec_d")
LATCH_READ = 5e-12
DECISION_STOP = DECISION_FIRST_EDGE + SOURCE_EDGE + DECIDING_EDGE * PERIOD + 0.3e-9
# A detector run stops this long after the latest deciding reference fall seen so far at the corner,
# because nothing after it is read. A run that stops before its own fall is repeated to DECISION_STOP.
STOP_MARGIN = 10e-12
STOP_FILE = "decision_stop.json"

# slave runs: edges of the strobe, of which the last rising and falling ones are measured. These are
# the second of each direction, which the edges after them repeat within 0.0001 ps.
SLAVE_EDGES = 4
# the output edge of the last measured input edge comes within this time at every corner
SLAVE_SPAN = 300e-12
# a slave delay outside this band about a quarter period is a lost or extra edge
SLAVE_TOLERANCE = 40e-12
# the specification's band about a quarter period, which the spread of many seeds counts against
SPREAD_LIMIT = 6e-12

DLL_FILES = ("delay_line", "dll_master")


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
    """The code that a delay_line holds with static levels on its ports ({port: 0, 1 or None}).

    A line whose load is tied low never loads its register, which holds code 0 from reset whatever
    its control ports carry. Any other line holds the code of its control levels, which must be one.
    """
    if levels.get("load") == 0:
        return 0
    missing = [port for port in line_code.controls(0) if levels.get(port) not in (0, 1)]
    if missing:
        raise ValueError(f"control {missing[0]} of a line has no static level")
    return line_code.value(levels)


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
        # a device missing from a seed's draws would run nominal unnoticed
        if self.draws and path not in self.draws:
            raise ValueError(f"no mismatch draw for {path}")
        total = self.draws.get(path, 0.0)
        for prefix, value in self.shifts.items():
            if path.startswith(prefix + "."):
                total += value
        return total

    def line_cell(self, code):
        """Name of the static line at `code`, whose definitions join the library on first use. The code
        is set inside the cut line, so its control ports reach nothing."""
        name = f"delay_line_c{code}"
        if name not in self.library:
            _, text = static_slave_line(code, fixed=True)
            text = re.sub(r"\bdelay_core\b", f"delay_core_c{code}", text)
            text = re.sub(r"\bdelay_line\b", name, text)
            self.library = dict(self.library, **definitions(text))
        return name

    def add(self, path, cell, levels):
        """Subcircuit name for the instance at `path` of `cell`, whose ports carry `levels`."""
        self.count += 1
        if cell == "delay_line":
            cell = self.line_cell(code_of(levels))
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


def strobe(vdd, name="strobe", node="dqs", wait=0.0):
    return [f"v{name} {name}_src 0 pulse(0 {vdd} {FIRST_EDGE + wait:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
            f"{HALF - SOURCE_EDGE:.4e} {PERIOD:.4e})",
            f"r{name} {name}_src {name} {SOURCE_OHMS}",
            f"xdrive_{node} {name} {node} vdd 0 ck_buf"]


def transient(vectors, tstop, max_step, output):
    # every run starts from 0 V on all nodes, because the latches have no unique operating point
    return spicerun.control(vectors, tstop, max_step, output, method="trap", stop_digits=5)


# slave

def reset_release(vdd):
    """rstb, low from the start and released before the first strobe edge."""
    return [f"vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE - RESET_EDGE / 2:.4e} 0 {RESET_RELEASE + RESET_EDGE / 2:.4e} "
            f"{vdd})", f"rrstb rstb_src rstb {RESET_OHMS}"]


def line_deck(corner, flat, lines_run, max_step, library, title, edges=SLAVE_EDGES, span=SLAVE_SPAN,
              load_high=False, wait=0.0):
    """Delay lines at static codes, each fed by its own strobe buffer and loaded as in rx_bit.
    lines_run is a list of (label, code, path), the path naming the devices whose draws a line takes.
    The strobe has `edges` edges from `wait` after the bench's first one, and load is held low unless
    load_high is set."""
    vdd = corner["vdd"]
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}", ".include cells.sp",
             f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})"] + ([] if load_high else ["vload load 0 0"])
    lines += reset_release(vdd)
    ports = library["delay_line"][0]
    vectors = []
    for label, setting, path in lines_run:
        controls = line_code.controls(setting)
        cell = flat.add(path, "delay_line", dict(controls, load=1))
        nodes = {port: ("vdd" if level else "0") for port, level in controls.items()}
        nodes.update({"in": f"in_{label}", "out": f"out_{label}", "rstb": "rstb",
                      "load": "vdd" if load_high else "load", "vdd": "vdd", "vss": "0"})
        lines += strobe(vdd, f"strobe_{label}", f"in_{label}", wait)
        lines += [instance_line(f"xline_{label}", cell, ports, nodes),
                  f"xsplit_{label} out_{label} ck_{label} ckb_{label} vdd 0 ck_split",
                  f"cck_{label} ck_{label} 0 {LOAD_CAP}", f"cckb_{label} ckb_{label} 0 {LOAD_CAP}"]
        vectors += [f"v(in_{label})", f"v(out_{label})"]
    tstop = FIRST_EDGE + wait + (edges - 1) * HALF + SOURCE_EDGE + span
    lines += transient(vectors, tstop, max_step, "lines.txt")
    return "\n".join(lines) + "\n"


def run_lines(corner, folder, name, flat, lines_run, max_step, library, title):
    """{label: {"rise": s, "fall": s}} of each line of line_deck()."""
    deck = line_deck(corner, flat, lines_run, max_step, library, title)
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "cells.sp").write_text("\n".join(flat.text) + "\n")
    path = spicerun.run(name, deck, folder, minutes=20)
    data = waveform.read_wrdata(path / "lines.txt")
    return {label: line_delays(data["time"], data[f"v(in_{label})"], data[f"v(out_{label})"], corner["vdd"])
            for label, _, _ in lines_run}


def line_delays(t, v_in, v_out, vdd, edges=SLAVE_EDGES):
    """{"rise": s, "fall": s}: delay of the last rising and the last falling edge among the first
    `edges` input edges.

    Output crossings before the first input edge are the power-up ripple and are left out. After that
    the n-th output crossing belongs to the n-th input crossing, as a delay may exceed half a period,
    and each pair must go the same way.
    """
    inputs = line_sweep._directed(t, v_in, vdd)[:edges]
    if len(inputs) < edges:
        raise spicerun.SimulationError(f"{len(inputs)} input edges for {edges}")
    outputs = [crossing for crossing in line_sweep._directed(t, v_out, vdd) if crossing[0] > inputs[0][0]]
    if len(outputs) < edges:
        raise spicerun.SimulationError(f"{len(outputs)} output edges for {edges} input edges")
    result = {}
    for (entered, way_in), (left, way_out) in zip(inputs, outputs):
        if way_in != way_out:
            raise spicerun.SimulationError(f"a {way_in} input edge at {entered * 1e12:.1f} ps came out as a {way_out}")
        result[way_in] = left - entered
    if set(result) != {"rise", "fall"}:
        raise spicerun.SimulationError("the input edges are all of one direction")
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


def worst_error(runs, edges=("rise", "fall")):
    """(largest |delay - 62.5 ps| over runs and the given edges, its run label), from
    {label: {"rise": s, "fall": s}}."""
    if not runs:
        raise ValueError("no slave runs")
    worst, label = -1.0, None
    for name, delays in runs.items():
        if set(delays) != {"rise", "fall"}:
            raise ValueError(f"run {name} lacks an edge")
        for direction in edges:
            error = abs(delays[direction] - QUARTER)
            if not np.isfinite(error):
                raise ValueError(f"run {name} has a delay that is not finite")
            if error > worst:
                worst, label = error, name
    return worst, label


def run_slave(corner, folder, name, code, draws, max_step, library, leaves):
    """Slave delay above code 0: the line at `code` and at code 0, two copies of the same devices."""
    flat = Flattened(library, leaves, draws)
    delays = run_lines(corner, folder, name, flat, [("q", code, "slave"), ("z", 0, "slave")], max_step, library,
                       f"slave line at code {code} and at code 0")
    return slave_delay(delays["q"], delays["z"])




# master

def master_levels(ports, code):
    """{port: level} of dll_master's ports with the master's controls at `code`."""
    controls = line_code.controls(code)
    return {port: controls[port] if port in controls else _level(port, {}) for port in ports}


def detector_nets(body):
    """(ref, fb) nets of the pd_window instance in dll_master's body."""
    found = [instance(line) for line in body if instance(line) and instance(line)[2] == "pd_window"]
    if len(found) != 1:
        raise ValueError(f"dll_master holds {len(found)} pd_window instances, not one")
    return found[0][1][0], found[0][1][1]


def decision_deck(corner, code, flat, max_step, library, stop=DECISION_STOP):
    vdd = corner["vdd"]
    ports, body = library["dll_master"]
    cell = flat.add("master", "dll_master", master_levels(ports, code))
    ref, fb = detector_nets(body)
    detector = [line for line in body if instance(line) and instance(line)[2] == "pd_window"][0].split()[0]
    controls = line_code.controls(code)
    nodes = {port: f"c_{port}" for port in controls}
    nodes.update({"dqs": "dqs", "rstb": "rstb", "load": "vdd", "upw": "upw", "dnw": "dnw", "ck_dll": "ck_dll",
                  "vdd": "vdd", "vss": "0"})
    lines = [f"* dll_master at code {code}", f".include {corner['header']}", f".include {corner['netlist']}",
             ".include cells.sp", f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})"] + reset_release(vdd)
    lines += [f"vstrobe strobe 0 pulse(0 {vdd} {DECISION_FIRST_EDGE:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
             f"{HALF - SOURCE_EDGE:.4e} {PERIOD:.4e})",
             f"rstrobe strobe strobe_in {SOURCE_OHMS}", "xdrive strobe_in dqs vdd 0 ck_buf"]
    lines += [f"vc_{port} c_{port} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {level * vdd})" for port, level in controls.items()]
    lines += [instance_line("xdll", cell, ports, nodes)]
    lines += [f"c{net} {net} 0 {LOGIC_LOAD}" for net in ("upw", "dnw", "ck_dll")]
    vectors = ["v(dqs)", f"v(xdll.{ref})", f"v(xdll.{fb})"] + [f"v(xdll.{detector}.{net})" for net in LATCHES]
    lines += transient(vectors, stop, max_step, "decision.txt")
    return "\n".join(lines) + "\n", vectors


def crossings_of(t, v, vdd, way, after=None):
    moments = [moment for moment, direction in line_sweep._directed(t, v, vdd) if direction == way]
    return [moment for moment in moments if after is None or moment > after]


def decision_from(t, dqs, ref, fb, early, late, vdd, edge=DECIDING_EDGE):
    """Decision and feedback phase from one detector run.

    Reference edge n is the first rising edge of ref after rising strobe edge n, which the replica's
    zero-code delay puts less than a period behind it (more than half a period at ss with doubled wire
    loads under some seeds). The decision is what
    the set-reset latches hold just before reference edge `edge` falls, and the phase is the rising
    feedback edge nearest that reference edge less the reference edge, so one period plus the phase is
    the master delay above the replica wherever it lies within half a period of one period.
    """
    strobes = crossings_of(t, dqs, vdd, "rise")
    if len(strobes) <= edge:
        raise spicerun.SimulationError(f"{len(strobes)} rising strobe edges for {edge + 1}")
    # a power-up glitch on dqs would shift every edge index by one
    if not DECISION_FIRST_EDGE < strobes[0] < DECISION_FIRST_EDGE + HALF:
        raise spicerun.SimulationError(f"the first rising strobe edge is at {strobes[0] * 1e12:.1f} ps, not the "
                                       f"source's first edge")
    ups = crossings_of(t, ref, vdd, "rise")
    references = []
    for moment in strobes[:edge + 1]:
        later = [rise for rise in ups if rise > moment]
        if not later or later[0] - moment > PERIOD:
            raise spicerun.SimulationError(f"no reference edge within a period of the strobe edge at "
                                           f"{moment * 1e12:.1f} ps")
        references.append(later[0])
    deciding = references[edge]
    downs = crossings_of(t, ref, vdd, "fall", deciding)
    if not downs:
        raise spicerun.SimulationError("the deciding reference edge does not fall inside the run")
    feedbacks = crossings_of(t, fb, vdd, "rise")
    if not feedbacks:
        raise spicerun.SimulationError("no rising feedback edge")
    nearest = min(feedbacks, key=lambda moment: abs(moment - deciding))
    moment = downs[0] - LATCH_READ
    levels = []
    for name, wave in (("early", early), ("late", late)):
        value = float(np.interp(moment, t, wave))
        if LEVEL_MARGIN * vdd < value < (1 - LEVEL_MARGIN) * vdd:
            raise spicerun.SimulationError(f"{name} latch at {value * 1e3:.0f} mV")
        levels.append(int(value > vdd / 2))
    phase = nearest - deciding
    return {"upw": levels[0], "dnw": levels[1], "phase": float(phase), "master_delay": float(PERIOD + phase),
            "compared": float(deciding), "reference_fall": float(downs[0])}


class MasterRuns:
    """Transistor runs of dll_master at static codes for one seed (or nominal)."""

    def __init__(self, context):
        self.corner = context["corner"]
        self.folder = Path(context["folder"])
        self.max_step = context["max_step"]
        self.shifts = context.get("shifts", {})
        self.library, self.leaves = load_library(self.corner)
        self.draws = seed_draws(context["seed"], self.library)
        self.falls = []
        self.shared = Path(context["stop_file"]) if context.get("stop_file") else None

    def latest_fall(self):
        falls = list(self.falls)
        if self.shared is not None and self.shared.exists():
            falls.append(float(json.loads(self.shared.read_text())["reference_fall"]))
        return max(falls) if falls else None

    def stop(self):
        """Stop time of the next run: STOP_MARGIN past the latest deciding fall seen, or DECISION_STOP."""
        latest = self.latest_fall()
        return DECISION_STOP if latest is None else min(DECISION_STOP, latest + STOP_MARGIN)

    def learn(self, moment):
        self.falls.append(moment)
        if self.shared is None:
            return
        # locks run in parallel processes, so the file is replaced whole
        partial = self.shared.with_name(f"{self.shared.name}.{os.getpid()}")
        partial.write_text(json.dumps({"reference_fall": self.latest_fall()}) + "\n")
        os.replace(partial, self.shared)

    def run(self, code, stop):
        flat = Flattened(self.library, self.leaves, self.draws, self.shifts)
        deck, vectors = decision_deck(self.corner, code, flat, self.max_step, self.library, stop)
        name = f"code{code}"
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "cells.sp").write_text("\n".join(flat.text) + "\n")
        path = spicerun.run(name, deck, self.folder, minutes=20)
        data = waveform.read_wrdata(path / "decision.txt")
        return decision_from(data["time"], *(data[vector] for vector in vectors), self.corner["vdd"])

    def decide(self, code):
        before = cpu_seconds()
        stop = self.stop()
        repeated = False
        try:
            entry = self.run(code, stop)
        except spicerun.SimulationError:
            if stop >= DECISION_STOP:
                raise
            entry = self.run(code, DECISION_STOP)
            repeated = True
        self.learn(entry["reference_fall"])
        return dict(entry, stop=stop, repeated=repeated, cpu_s=cpu_seconds() - before)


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


def lock_verdict(result, table=None):
    """The locked code, or LockError for a run that did not lock and hold, or that locked where the
    code table puts the master more than LOCK_TOLERANCE from one period above code 0 (half a period
    is the opposite reference edge)."""
    if result["outcome"] != "locked":
        raise LockError(f"no lock: {result['outcome']} after {len(result['cycles'])} cycles at code {result['code']}")
    cycles = result["cycles"]
    if len(cycles) < STEADY_CYCLES or any(cycle["next"] != result["code"] or not cycle["locked"]
                                          for cycle in cycles[-STEADY_CYCLES:]):
        raise LockError("the code moved after lock")
    if table is not None and abs(table[result["code"]] - LOCK_DELAY) > LOCK_TOLERANCE:
        raise LockError(f"locked at code {result['code']}, {table[result['code']] * 1e12:.1f} ps above code 0 in "
                        f"the code table")
    return result["code"]



# corner

def lock_code(table, delay=LOCK_DELAY):
    """Code whose delay above code 0 in the table is nearest `delay`."""
    table = np.asarray(table, dtype=float)
    if table.shape != (line_code.CODES,) or not np.all(np.isfinite(table)):
        raise ValueError("the code table must hold a finite delay for every code")
    return int(np.argmin(np.abs(table - delay)))


def time_step(table):
    """Largest time step of the corner, a share of its coarse step as line_sweep takes it."""
    coarse = float(table[2 * line_sweep.SEGMENT] - table[line_sweep.SEGMENT])
    step = np.floor(coarse * line_sweep.STEP_SHARE / 0.1e-12 + 1e-9) * 0.1e-12
    return float(min(max(step, line_sweep.MAX_STEP), line_sweep.LARGEST_STEP))


def plain(corner):
    return {key: str(value) if isinstance(value, Path) else value for key, value in corner.items()}


# one lock and its slave

def lock_and_slave(corner, folder, build, label, seed, start, table_code, max_step, table, shifts=None,
                   cycle_limit=CYCLE_LIMIT):
    """Lock the master from `start` with the decisions of this seed's detector, then run its slave."""
    place = Path(folder) / label
    place.mkdir(parents=True, exist_ok=True)
    # decisions of an earlier run in the same folder are never reused
    (place / "decisions.json").unlink(missing_ok=True)
    context = {"kind": "transistor", "corner": plain(corner), "folder": str(place), "seed": seed,
               "shifts": shifts or {}, "max_step": max_step, "cache": str(place / "decisions.json"),
               "stop_file": str(Path(folder) / STOP_FILE)}
    record = {"label": label, "seed": seed, "start_code": table_code}
    before = cpu_seconds()
    try:
        result = run_lock(build, place, "controller", context, start, cycle_limit)
        decisions = json.loads((place / "decisions.json").read_text())
        record["cycles"] = len(result["cycles"])
        record["decision_runs"] = len(decisions)
        record["detector_cpu_max_s"] = max(entry["cpu_s"] for entry in decisions.values())
        record["detector_runs_repeated"] = sum(entry["repeated"] for entry in decisions.values())
        record["master"] = lock_verdict(result, table)
    except LockError as error:
        record["failure"] = str(error)
        record["cpu_s"] = cpu_seconds() - before
        return record
    record["master_delay"] = decisions[str(record["master"])]["master_delay"]
    # as code_dec rounds, half up
    record["slave_code"] = (record["master"] + 2) // 4
    library, leaves = load_library(corner)
    draws = seed_draws(seed, library)
    record["slave"] = run_slave(corner, place, "slave", record["slave_code"], draws, max_step, library, leaves)
    record["cpu_s"] = cpu_seconds() - before
    return record


def prepare(corner, folder):
    """The corner's code table, its lock code and time step, and the controller built in folder."""
    table = model_bench.code_table(corner, folder)["table"]
    build = folder / "controller"
    build_controller(build)
    return table, lock_code(table), time_step(table), build


def bench(corner, folder, seeds=SEEDS):
    folder = Path(folder)
    started = time.time()
    table, start_code, max_step, build = prepare(corner, folder)
    (folder / STOP_FILE).unlink(missing_ok=True)

    jobs = [("nominal", None)] + [(f"seed{seed}", seed) for seed in seeds]
    with ThreadPoolExecutor(WORKERS) as pool:
        records = list(pool.map(lambda job: lock_and_slave(corner, folder, build, job[0], job[1],
                                                           lock_start(start_code), start_code, max_step, table),
                                jobs))
    (folder / "slave.json").write_text(json.dumps(records, indent=1) + "\n")
    return summary(records, start_code, max_step, started)


def summary(records, start_code, max_step, started, nominal_label="nominal"):
    failed = [record for record in records if "failure" in record]
    for record in records:
        if "failure" in record:
            print(f"{record['label']}: lock failed: {record['failure']}", file=sys.stderr)
        else:
            print(f"{record['label']}: master {record['master']} after {record['cycles']} cycles and "
                  f"{record['decision_runs']} detector runs, slave {record['slave_code']} at "
                  f"{record['slave']['rise'] * 1e12:.2f} ps rising, {record['slave']['fall'] * 1e12:.2f} ps falling",
                  file=sys.stderr)
    locked = {record["label"]: record["slave"] for record in records if "failure" not in record}
    nominal = next((record for record in records if record["label"] == nominal_label), None)
    figures = {"locks_failed": len(failed), "lock_code_start": start_code, "time_step_ps": max_step * 1e12,
               "seeds": sum(1 for record in records if record["seed"] is not None and "failure" not in record)}
    if locked:
        worst, label = worst_error(locked)
        figures["error_ps"] = worst * 1e12
        figures["worst_seed"] = next(record["seed"] or 0 for record in records if record["label"] == label)
        figures["error_rise_ps"] = worst_error(locked, ("rise",))[0] * 1e12
        figures["error_fall_ps"] = worst_error(locked, ("fall",))[0] * 1e12
    if nominal and "failure" not in nominal:
        figures["nominal_error_ps"] = worst_error({"nominal": nominal["slave"]})[0] * 1e12
        figures["lock_code_nominal"] = nominal["master"]
        figures["master_delay_ps"] = nominal["master_delay"] * 1e12
    figures["decision_runs"] = sum(record.get("decision_runs", 0) for record in records)
    detector_cpu = [record["detector_cpu_max_s"] for record in records if "detector_cpu_max_s" in record]
    if detector_cpu:
        figures["detector_run_cpu_max_s"] = max(detector_cpu)
    figures["lock_cycles_max"] = max(record.get("cycles", 0) for record in records)
    figures["wall_s"] = time.time() - started
    figures["cpu_s"] = cpu_seconds(own=True)
    return figures, failed




# recorded runs outside signoff: the full sequence from reset, the replica offset cases, many seeds

CELLS = ["ck_buf", "ck_split", "dl_coarse_cell", "dl_interp", "dl_load_gate", "dl_latch", "dl_latch_set",
         "pd_window"]
# the replica's zero-code delay is moved by this much either way, through a threshold shift on all of
# its devices that a calibration run sets
REPLICA_OFFSET = 6e-12
CALIBRATION_SHIFT = 20e-3


def corner_files(name, folder, wire_scale=None):
    from benches import delay_line

    return delay_line.corner_files(name, folder, CELLS, wire_scale)


def replica_path(library):
    """Path of the zero-code replica in the master's draws: dll_master's delay line whose controls
    reach none of dll_master's ports."""
    ports, body = library["dll_master"]
    controls = set(line_code.controls(0))
    line_ports = library["delay_line"][0]
    found = []
    for line in body:
        item = instance(line)
        if item and item[2] == "delay_line":
            wired = {node for port, node in zip(line_ports, item[1]) if port in controls}
            if not wired & (set(ports) - {"vdd", "vss"}):
                found.append(item[0])
    if len(found) != 1:
        raise ValueError(f"dll_master holds {len(found)} delay lines with fixed controls, not one")
    return f"master.{found[0]}"


def replica_shifts(corner, folder, library, leaves, max_step):
    """Threshold shifts on the replica that make its zero-code delay REPLICA_OFFSET longer and shorter,
    from one calibration run, and the offsets that a second run measures with them."""
    flat = Flattened(library, leaves, {}, {"low": -CALIBRATION_SHIFT, "high": CALIBRATION_SHIFT})
    delays = run_lines(corner, folder, "replica_calibration", flat,
                       [("n", 0, "nominal"), ("l", 0, "low"), ("h", 0, "high")], max_step, library,
                       "zero-code line with its thresholds shifted")
    slope = (delays["h"]["rise"] - delays["l"]["rise"]) / (2 * CALIBRATION_SHIFT)
    if not slope < 0:
        raise spicerun.SimulationError("a lower threshold did not shorten the zero-code delay")
    shifts = {"longer": REPLICA_OFFSET / slope, "shorter": -REPLICA_OFFSET / slope}
    flat = Flattened(library, leaves, {}, {"longer": shifts["longer"], "shorter": shifts["shorter"]})
    check = run_lines(corner, folder, "replica_check", flat,
                      [("n", 0, "nominal"), ("l", 0, "longer"), ("s", 0, "shorter")], max_step, library,
                      "zero-code line with the replica's shifts")
    offsets = {"longer": check["l"]["rise"] - check["n"]["rise"], "shorter": check["s"]["rise"] - check["n"]["rise"]}
    return shifts, offsets


def full(name, part, seeds, wire_scale=None, workers=WORKERS):
    label = name if wire_scale is None else f"{name}_wire{wire_scale:g}"
    folder = ROOT / "build" / "slave_full" / label
    corner = corner_files(name, folder, wire_scale)
    started = time.time()
    table, start_code, max_step, build = prepare(corner, folder)
    library, leaves = load_library(corner)

    extra = {}
    if part == "sequence":
        jobs = [("sequence", None, None, {})]
    elif part == "bench":
        jobs = [("nominal", None, lock_start(start_code), {})]
        jobs += [(f"seed{seed}", seed, lock_start(start_code), {}) for seed in SEEDS]
    elif part == "r4":
        shifts, offsets = replica_shifts(corner, folder, library, leaves, max_step)
        replica = replica_path(library)
        extra = {f"replica_{way}_ps": offsets[way] * 1e12 for way in offsets}
        extra.update({f"replica_{way}_shift_mv": shifts[way] * 1e3 for way in shifts})
        jobs = [(f"replica_{way}", None, None, {replica: shifts[way]}) for way in ("longer", "shorter")]
    else:
        jobs = [(f"seed{seed}", seed, lock_start(start_code), {}) for seed in seeds]

    (folder / part / STOP_FILE).unlink(missing_ok=True)

    def one(job):
        label, seed, start, shifts = job
        limit = CYCLE_LIMIT if start else FULL_CYCLE_LIMIT
        return lock_and_slave(corner, folder / part, build, label, seed, start, start_code, max_step, table,
                              shifts, limit)

    with ThreadPoolExecutor(workers) as pool:
        records = list(pool.map(one, jobs))
    figures, failed = summary(records, start_code, max_step, started,
                              nominal_label="nominal" if part == "bench" else None)
    figures.update(extra)
    problem = None
    if part == "seeds":
        try:
            figures.update(seed_spread(records))
        except ValueError as error:
            problem = error
    record = {"corner": name, "part": part, "wire_scale": wire_scale, "figures": figures, "runs": records}
    name = f"{label}_{part}" + (f"_{seeds[0]}-{seeds[-1]}" if part == "seeds" else "")
    (ROOT / "build" / "slave_full" / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    if problem is not None:
        raise problem
    return report(figures, failed)


def seed_spread(records, limit=SPREAD_LIMIT):
    """Slave delay over the locked seeds of `records`, for each edge: mean and sample standard deviation,
    the seed farthest from a quarter period with its error (delay less 62.5 ps, so short is negative),
    and the seeds more than `limit` from it. seeds_past_limit counts the seeds with either edge out."""
    locked = [record for record in records if record["seed"] is not None and "failure" not in record]
    if len(locked) < 2:
        raise ValueError(f"{len(locked)} locked seed(s), and a spread needs two")
    figures = {}
    beyond = set()
    for direction in ("rise", "fall"):
        delays = np.array([record["slave"][direction] for record in locked], dtype=float)
        if not np.all(np.isfinite(delays)):
            raise ValueError(f"a {direction} slave delay is not finite")
        errors = delays - QUARTER
        worst = int(np.argmax(np.abs(errors)))
        out = [record["seed"] for record, error in zip(locked, errors) if abs(error) > limit]
        beyond.update(out)
        figures[f"{direction}_mean_ps"] = float(np.mean(delays)) * 1e12
        figures[f"{direction}_sd_ps"] = float(np.std(delays, ddof=1)) * 1e12
        figures[f"{direction}_worst_seed"] = locked[worst]["seed"]
        figures[f"{direction}_worst_error_ps"] = float(errors[worst]) * 1e12
        figures[f"{direction}_seeds_past_limit"] = len(out)
    figures["seeds_past_limit"] = len(beyond)
    figures["spread_limit_ps"] = limit * 1e12
    return figures


def report(figures, failed):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if failed:
        print(f"slave bench: {len(failed)} lock(s) failed, so the slave rows cannot pass", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", metavar="CORNER", help="a recorded run at CORNER, outside signoff")
    parser.add_argument("--part", choices=("sequence", "r4", "seeds", "bench"), default="sequence",
                        help="the full sequence from reset, the replica offsets from reset, seeds from the lock "
                             "code, or the bench's own locks")
    parser.add_argument("--seeds", default="1-100", help="first-last seed of --part seeds")
    parser.add_argument("--wire-scale", type=float, help="wire_scale in place of the corner's")
    parser.add_argument("--workers", type=int, default=WORKERS, help="locks run at once, one ngspice run each")
    arguments = parser.parse_args(argv)
    if arguments.full:
        first, last = (int(value) for value in arguments.seeds.split("-"))
        try:
            return full(arguments.full, arguments.part, range(first, last + 1), arguments.wire_scale,
                        arguments.workers)
        except (spicerun.SimulationError, LockError, ValueError) as error:
            sys.exit(f"slave bench: {error}")
    corner = spicerun.environment()
    try:
        figures, failed = bench(corner, corner["dir"])
    except (spicerun.SimulationError, LockError, ValueError) as error:
        sys.exit(f"slave bench: {error}")
    return report(figures, failed)


if __name__ == "__main__":
    sys.exit(main())
