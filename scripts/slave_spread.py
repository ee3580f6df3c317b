#!/usr/bin/env python3
"""Sources of the slave's delay spread under mismatch: the slave line's own devices one at a time, the
master line and the replica that set the lock, and pd_window's window under seeds."""

import argparse
import hashlib
import json
import math
import queue
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import line_sweep, pd_window, slave, spicerun  # noqa: E402
from benches.blocks import device_sigma  # noqa: E402
from benches.lane import cpu_seconds, instance_line  # noqa: E402
from measure import waveform  # noqa: E402
from scripts import line_code  # noqa: E402

EDGES = ("rise", "fall")
TARGET = 1.2e-12
# standard deviations of the slave delay over the 100 seeds at ss (make slave-seeds, second cut)
RECORDED = {"ss": {"rise": 2.61e-12, "fall": 2.07e-12}}

WORKERS = 2
LINEARITY_SLAVE = 5
LINEARITY_MASTER = 3
PD_SEEDS = tuple(range(1, 11))

# master and search runs: the third input edge is the rising one compared, as the detector compares
# the second edge through each line
MASTER_EDGES = 4
SPAN_MARGIN = 150e-12
# slopes are taken over the codes that the seeds reach: master codes 275 to 297 at ss
MASTER_SLOPE_CODES = 8
SLAVE_SLOPE_CODES = 2

FACTORS = (1, 1.5, 2, 3, 4, 6, 8)
RAILS = {"vdd", "vss", "0", "gnd"}

# device roles by the nets on their channel, first match wins; a leg index in the pattern ties the
# device to one interpolator leg
ROLES = {
    "dl_coarse_cell": [(r"fwd_out|fm", "forward"), (r"turn|tm", "turn"), (r"reta_out|am", "return a"),
                       (r"retb_out|bm", "return b")],
    "dl_interp": [(r"(?:xu|xd)(?P<leg>\d+)", "x unit"), (r"(?:mu|md)(?P<leg>\d+)", "middle unit"),
                  (r"fb(?P<leg>\d+)", "leg inverter"), (r"xpa|xna", "x mux a"), (r"xpb|xnb", "x mux b"),
                  (r"ina_b", "input inverter a"), (r"inb_b", "input inverter b"), (r"pa", "pa driver"),
                  (r"pb", "pb driver"), (r"fsel[bp]", "fsel buffer"), (r"out", "output inverter")],
}


# grouping

def device_fins(line):
    fins = re.search(r"\bnfin=(\d+)", line)
    multiplier = re.search(r"\bm=(\d+)", line)
    if not fins:
        raise ValueError(f"device without nfin: {line}")
    return int(fins.group(1)) * (int(multiplier.group(1)) if multiplier else 1)


def role_of(cell, line, code):
    """(role, leg state or None) of one device line of a leaf cell, for a line at `code`.

    A cell without rules is one role. A device of a cell with rules that none matches takes its drain
    net, digits dropped, as its role."""
    words = line.split()
    drain, source = words[1], words[3]
    channel = [net for net in (drain, source) if net not in RAILS]
    rules = ROLES.get(cell)
    if rules is None:
        return cell, None
    for pattern, role in rules:
        for net in channel:
            match = re.fullmatch(pattern, net)
            if match:
                leg = match.groupdict().get("leg")
                if leg is None:
                    return role, None
                on_middle = line_code.controls(code)[f"f{int(leg)}"]
                return role, "legs on middle" if on_middle else "legs on x"
    stem = re.sub(r"\d+$", "", drain)
    return f"{cell} {stem}", None


def short_instance(instance):
    """Leaf instance path inside a line without the core level and the leading x of each name."""
    parts = [part[1:] if part[:1] in "xX" else part for part in instance.split(".") if part.lower() != "xcore"]
    return ".".join(parts) or "line"


def group_name(instance, cell, line, code):
    role, state = role_of(cell, line, code)
    name = f"{short_instance(instance)} {role}"
    return f"{name}, {state}" if state else name


def rss(values):
    return math.sqrt(sum(float(value) ** 2 for value in values))


def aggregate(items, key):
    """{name: {"var": {edge: sum}, "devices": n, "fins": [..]}} of items grouped by item[key]."""
    groups = {}
    for item in items:
        group = groups.setdefault(item[key], {"var": {edge: 0.0 for edge in EDGES}, "devices": 0, "fins": []})
        for edge in EDGES:
            group["var"][edge] += item["var"][edge]
        group["devices"] += 1
        group["fins"].append(item["fins"])
    return groups


def rank(entries, totals):
    """(name, {edge: share}) of every entry ({name: {"var": {edge: v}}}), largest share on either edge
    first; totals holds the variance of each edge that the shares are taken of."""
    rows = []
    for name, entry in entries.items():
        shares = {edge: entry["var"][edge] / totals[edge] if totals[edge] > 0 else 0.0 for edge in EDGES}
        rows.append((name, shares))
    return sorted(rows, key=lambda row: (-max(row[1].values()), row[0]))


def fins_text(fins):
    kinds = sorted(set(fins))
    return "/".join(str(kind) for kind in kinds)


# widths

def widened(fins, factor):
    return math.ceil(fins * factor - 1e-9)


def totals_with(devices, fixed, factors):
    """Variance of each edge with every role's fins multiplied by its factor, at 1/sqrt(fins)."""
    result = dict(fixed)
    for device in devices:
        scale = device["fins"] / widened(device["fins"], factors.get(device["role"], 1))
        for edge in EDGES:
            result[edge] += device["var"][edge] * scale
    return result


def added_fins(line_fins, role, factor):
    return sum(widened(fins, factor) - fins for fins in line_fins.get(role, []))


def propose(devices, fixed, target, line_fins, steps=FACTORS):
    """Fin factors per role that bring the variance of both edges under target**2 for the fewest added
    fins per full line, taken greedily one factor step at a time.

    devices: [{"role", "fins", "var": {edge: v}}], fixed: variance no role moves, line_fins: {role: fins
    of each of its devices in one full line}. Returns (factors, totals, reached)."""
    factors = {}
    limit = target ** 2 * (1 + 1e-9)

    def excess(candidate):
        totals = totals_with(devices, fixed, candidate)
        return sum(max(0.0, totals[edge] - limit) for edge in EDGES)

    roles = sorted({device["role"] for device in devices})
    while excess(factors) > 0:
        now = excess(factors)
        best = None
        for role in roles:
            current = factors.get(role, 1)
            for step in (step for step in steps if step > current):
                cost = added_fins(line_fins, role, step) - added_fins(line_fins, role, current)
                if cost <= 0:
                    continue
                gain = now - excess(dict(factors, **{role: step}))
                if gain > 0 and (best is None or gain / cost > best[0]):
                    best = (gain / cost, role, step)
                break
        if best is None:
            break
        factors[best[1]] = best[2]
    totals = totals_with(devices, fixed, factors)
    return factors, totals, all(totals[edge] <= limit for edge in EDGES)


# netlist walk

def walk(library, cell, path, instance=""):
    """Every device under `cell`: {"path", "line", "cell", "instance"} with the instance path of its
    leaf inside the top."""
    if cell not in library:
        raise ValueError(f"no subcircuit {cell} for {path}")
    found = []
    for line in library[cell][1]:
        if slave.is_device(line):
            found.append({"path": f"{path}.{line.split()[0]}", "line": line, "cell": cell, "instance": instance})
            continue
        child = slave.instance(line)
        if child:
            inner = f"{instance}.{child[0]}" if instance else child[0]
            found += walk(library, child[2], f"{path}.{child[0]}", inner)
    return found


def line_devices(library, leaves, codes, prefix):
    """Devices of the cut lines at `codes` (union, first code's listing first), and the library with
    those lines in it."""
    flat = slave.Flattened(library, leaves, {})
    cells = [flat.line_cell(code) for code in codes]
    seen, devices = set(), []
    for cell in cells:
        for device in walk(flat.library, cell, prefix):
            if device["path"] not in seen:
                seen.add(device["path"])
                devices.append(device)
    return devices, flat.library


def role_key(cell, role, instance, by_stage):
    """Name of a device role for resizing: the cell and role, and for a ladder cell sized stage by stage
    its stage too."""
    if by_stage and cell == "dl_coarse_cell":
        return f"{cell}: {role}, {short_instance(instance)}"
    return f"{cell}: {role}"


def line_roles(library, by_stage=False):
    """Fins of each device role in one full delay_line, {role key: [fins]}."""
    result = {}
    for device in walk(library, "delay_line", "line"):
        role, _ = role_of(device["cell"], device["line"], 0)
        key = role_key(device["cell"], role, device["instance"], by_stage)
        result.setdefault(key, []).append(device_fins(device["line"]))
    return result


def proposal(entries, key, fixed, line_fins, variance):
    """propose() on entries resized by entry[key], as a record of each role it widens."""
    factors, predicted, reached = propose(
        [{"role": entry[key], "fins": entry["fins"], "var": entry["var"]} for entry in entries], fixed, TARGET,
        line_fins)
    shares = aggregate(entries, key)
    roles = []
    def largest(role):
        return max(shares[role]["var"][edge] / variance[edge] for edge in EDGES)

    for role in sorted(factors, key=lambda role: (-largest(role), role)):
        factor = factors[role]
        fins = line_fins[role]
        roles.append({"role": role, "factor": factor, "fins_now": fins_text(fins),
                      "fins_then": fins_text([widened(count, factor) for count in fins]),
                      "devices_per_line": len(fins), "added_fins_per_line": added_fins(line_fins, role, factor),
                      **{f"share_{edge}": shares[role]["var"][edge] / variance[edge] for edge in EDGES}})
    return {"roles": roles, "reached": reached,
            "predicted_ps": {edge: math.sqrt(value) * 1e12 for edge, value in predicted.items()},
            "added_fins_per_line": sum(role["added_fins_per_line"] for role in roles),
            "fins_per_line": sum(sum(fins) for fins in line_fins.values())}


# runs

class Runs:
    """Simulations of the study, at most `workers` at once in their own slot folders, each result kept
    under its name so that a run cut short resumes where it stopped."""

    def __init__(self, folder, fingerprint, workers):
        self.folder = Path(folder)
        self.path = self.folder / "runs.json"
        self.lock = threading.Lock()
        self.results = {}
        if self.path.exists():
            stored = json.loads(self.path.read_text())
            if stored.get("fingerprint") == fingerprint:
                self.results = stored["runs"]
        self.fingerprint = fingerprint
        self.reused = 0
        self.slots = queue.Queue()
        for index in range(workers):
            self.slots.put(f"slot{index}")
        self.workers = workers

    def many(self, jobs):
        """{name: result} of jobs [(name, function(slot) -> JSON-able result)]."""
        def one(job):
            name, function = job
            with self.lock:
                if name in self.results:
                    self.reused += 1
                    return name, self.results[name]
            slot = self.slots.get()
            try:
                result = function(slot)
            finally:
                self.slots.put(slot)
            with self.lock:
                self.results[name] = result
                self.path.write_text(json.dumps({"fingerprint": self.fingerprint, "runs": self.results}) + "\n")
            return name, result

        # a failed run stops the jobs not yet started
        pool = ThreadPoolExecutor(self.workers)
        try:
            return dict(pool.map(one, jobs))
        finally:
            pool.shutdown(wait=True, cancel_futures=True)

    def one(self, name, function):
        return self.many([(name, function)])[name]


def fingerprint(corner):
    """Hash of everything that the decks are made of, so that results of another line are never reused."""
    digest = hashlib.sha256()
    for path in (corner["header"], corner["netlist"], ROOT / "spice" / "delay_line.sp",
                 ROOT / "spice" / "dll_master.sp", ROOT / "benches" / "slave.py", ROOT / "benches" / "lane.py",
                 ROOT / "benches" / "pd_window.py"):
        digest.update(Path(path).read_bytes())
    digest.update(repr((MASTER_EDGES, SPAN_MARGIN, MASTER_SLOPE_CODES, SLAVE_SLOPE_CODES, PD_SEEDS)).encode())
    return digest.hexdigest()


def seconds(delays):
    return {label: {edge: float(value) for edge, value in edges.items()} for label, edges in delays.items()}


def run_deck(corner, folder, slot, flat, lines_run, max_step, library, title, edges, span, load_high, wait=0.0):
    deck = slave.line_deck(corner, flat, lines_run, max_step, library, title, edges, span, load_high, wait)
    place = Path(folder) / slot
    place.mkdir(parents=True, exist_ok=True)
    (place / "cells.sp").write_text("\n".join(flat.text) + "\n")
    path = spicerun.run(slot, deck, folder, minutes=20)
    data = waveform.read_wrdata(path / "lines.txt")
    return seconds({label: slave.line_delays(data["time"], data[f"v(in_{label})"], data[f"v(out_{label})"],
                                             corner["vdd"], edges) for label, _, _ in lines_run})


def single_shift(devices, path, value):
    """Draws of zero on every device but `path`, which takes `value`."""
    draws = {device["path"]: 0.0 for device in devices}
    if path is not None:
        if path not in draws:
            raise ValueError(f"{path} is not a device of the deck")
        draws[path] = value
    return draws


def pd_netlist(corner, folder, seed, library):
    """The corner's netlist with pd_window's devices drawn as the slave bench draws them for `seed`."""
    from benches import blocks

    draws = slave.seed_draws(seed, library)
    detector = next(slave.instance(line)[0] for line in library["dll_master"][1]
                    if slave.instance(line) and slave.instance(line)[2] == "pd_window")
    prefix = f"master.{detector}."
    leaf = blocks.leaf_text(corner["netlist"], "pd_window")
    lines = []
    for line in leaf.splitlines():
        if slave.is_device(line):
            key = prefix + line.split()[0]
            if key not in draws:
                raise ValueError(f"no draw for {key}")
            line = f"{line} delvtrand={draws[key]:.6e}"
        lines.append(line)
    text = Path(corner["netlist"]).read_text()
    path = Path(folder) / f"pd_seed{seed}.spice"
    path.write_text(text.replace(leaf, "\n".join(lines)))
    return path


def window_run(corner, folder, slot, timing):
    """pd_window's window edges in seconds, as the pd_window bench measures them, with each latch read
    as the slave bench reads its decisions."""
    step = pd_window.fine_step(timing)
    skews = [0.0] * pd_window.WARMUP_PERIODS + [float(code) * step for code in pd_window.SKEW_CODES]
    path = spicerun.run(slot, pd_window.deck(corner, skews), folder, minutes=20)
    data = waveform.read_wrdata(path / "pd_window.txt")
    rows, soft = window_readings(data, corner["vdd"])
    early, late, misread = pd_window.window(rows)
    errors, _ = pd_window.output_errors(data, corner["vdd"])
    return {"early": early, "late": late, "offset": (early + late) / 2, "width": late - early,
            "misread": int(misread), "soft": soft, "output_errors": int(errors), "readings": len(rows)}


def window_readings(data, vdd, first=pd_window.WARMUP_PERIODS):
    """pd_window.readings() with the slave bench's level rule: a latch reads high or low when it lies
    LEVEL_MARGIN of the supply from mid-rail, and readings off the pd_window bench's rail band are
    counted. Returns (rows, soft readings)."""
    t = data["time"]
    ref = pd_window._rising(t, data["v(ref)"], vdd)
    fb = pd_window._rising(t, data["v(fb)"], vdd)
    if len(ref) <= first or not len(fb):
        raise spicerun.SimulationError(f"{len(ref)} rising edges of ref and {len(fb)} of fb")
    rows, soft = [], 0
    for edge in ref[first:]:
        moment = edge + pd_window.READ_AFTER
        if moment > t[-1]:
            break
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > pd_window.PERIOD / 4:
            raise spicerun.SimulationError(f"no fb edge near the ref edge at {edge * 1e12:.1f} ps")
        levels = []
        for name in ("v(xpd.dec_u)", "v(xpd.dec_d)"):
            value = float(np.interp(moment, t, data[name]))
            if slave.LEVEL_MARGIN * vdd < value < (1 - slave.LEVEL_MARGIN) * vdd:
                raise spicerun.SimulationError(f"{name} at {value * 1e3:.0f} mV in the period at "
                                               f"{edge * 1e12:.1f} ps")
            soft += int(pd_window.RAIL_SHARE * vdd < value < (1 - pd_window.RAIL_SHARE) * vdd)
            levels.append(value > vdd / 2)
        rows.append((float(nearest - edge), levels[0], levels[1]))
    return rows, soft


class CoarseTiming:
    """Stands in for line_sweep's timing run where pd_window only needs the coarse step."""

    def __init__(self, delays):
        self.delays = delays

    def out(self, edge, code):
        return self.delays[code][edge]


# study

def study(name, lock=None, workers=WORKERS):
    started = time.time()
    folder = ROOT / "build" / "slave_spread" / name
    corner = slave.corner_files(name, folder)
    library, leaves = slave.load_library(corner)
    runs = Runs(folder, fingerprint(corner), workers)
    cpu = {}
    mark = cpu_seconds()

    def charge(part):
        nonlocal mark
        now = cpu_seconds()
        cpu[part] = cpu.get(part, 0.0) + now - mark
        mark = now

    # time step as the slave bench takes it, from the rising coarse step
    calibration = runs.one("calibration", lambda slot: run_deck(
        corner, folder, slot, slave.Flattened(library, leaves, {}),
        [("c0", 0, "n"), ("c32", line_sweep.SEGMENT, "n"), ("c64", 2 * line_sweep.SEGMENT, "n")],
        line_sweep.MAX_STEP, library, "lines at codes 0, 32 and 64", MASTER_EDGES, 300e-12, False))
    coarse = calibration["c64"]["rise"] - calibration["c32"]["rise"]
    max_step = slave.time_step({line_sweep.SEGMENT: 0.0, 2 * line_sweep.SEGMENT: coarse})

    def span(code):
        return calibration["c0"]["rise"] + (code / line_sweep.SEGMENT + 1) * coarse + SPAN_MARGIN

    # Master line runs hold load high, as the detector deck does. Their strobe starts one line delay late,
    # because the power-up ripple of a line cut past stage 10 is still at its output at the bench's
    # first edge.
    def master_run(code, run_library=library, draws=None):
        def function(slot):
            flat = slave.Flattened(run_library, leaves, draws or {})
            return run_deck(corner, folder, slot, flat, [("m", code, "master")], max_step, run_library,
                            f"master line at code {code}", MASTER_EDGES, span(code), True, span(code))["m"]
        return function

    # lock code
    lock_source = "given"
    if lock is None:
        guess = round(slave.LOCK_DELAY / coarse * line_sweep.SEGMENT)
        lock = search_lock(lambda code: runs.one(f"search/{code}", master_run(code))["rise"], guess)
        lock_source = "search"
    code = (lock + 2) // 4
    charge("setup")

    # part 1: the slave's own devices
    slave_devices, slave_library = line_devices(library, leaves, (code, 0), "slave")
    zero_paths = {device["path"] for device in line_devices(library, leaves, (0,), "slave")[0]}

    def slave_run(path, value):
        draws = single_shift(slave_devices, path, value)

        def function(slot):
            flat = slave.Flattened(slave_library, leaves, draws)
            return seconds(slave.run_lines(corner, folder, slot, flat, [("q", code, "slave"), ("z", 0, "slave")],
                                           max_step, slave_library, f"slave line at code {code} and at code 0"))
        return function

    jobs = [("slave/nominal", slave_run(None, 0.0))]
    jobs += [(f"slave/+/{device['path']}", slave_run(device["path"], device_sigma(device["line"])))
             for device in slave_devices]
    results = runs.many(jobs)
    base = results["slave/nominal"]
    base_delay = slave.slave_delay(base["q"], base["z"])
    rows, replica_rows = [], []
    for device in slave_devices:
        shifted = results[f"slave/+/{device['path']}"]
        delay = slave.slave_delay(shifted["q"], shifted["z"])
        delta = {edge: delay[edge] - base_delay[edge] for edge in EDGES}
        rows.append(dict(device_record(device, code, "slave"), delta=delta,
                         var={edge: delta[edge] ** 2 for edge in EDGES}))
        if device["path"] in zero_paths:
            replica_rows.append(dict(device_record(device, 0, "replica"),
                                     shift=shifted["z"]["rise"] - base["z"]["rise"]))
    slave_totals = {edge: sum(row["var"][edge] for row in rows) for edge in EDGES}

    top = sorted(rows, key=lambda row: -max(row["var"][edge] / slave_totals[edge] for edge in EDGES))
    top = top[:LINEARITY_SLAVE]
    results = runs.many([(f"slave/-/{row['path']}", slave_run(row["path"], -row["sigma_v"])) for row in top])
    linearity_slave = []
    for row in top:
        shifted = results[f"slave/-/{row['path']}"]
        delay = slave.slave_delay(shifted["q"], shifted["z"])
        linearity_slave.append({"path": row["path"], "plus": row["delta"],
                                "minus": {edge: delay[edge] - base_delay[edge] for edge in EDGES}})
    charge("slave")

    # slopes that turn a shift of the master above the replica into a shift of the slave
    slopes = runs.one("slopes/slave", lambda slot: seconds(slave.run_lines(
        corner, folder, slot, slave.Flattened(library, leaves, {}),
        [("a", code - SLAVE_SLOPE_CODES, "n"), ("b", code + SLAVE_SLOPE_CODES, "n"), ("z", 0, "n")], max_step,
        library, "slave line either side of its code")))
    lower = slave.slave_delay(slopes["a"], slopes["z"])
    upper = slave.slave_delay(slopes["b"], slopes["z"])
    slave_slope = {edge: (upper[edge] - lower[edge]) / (2 * SLAVE_SLOPE_CODES) for edge in EDGES}
    below = runs.one("slopes/master_low", master_run(lock - MASTER_SLOPE_CODES))["rise"]
    beyond = runs.one("slopes/master_high", master_run(lock + MASTER_SLOPE_CODES))["rise"]
    master_slope = (beyond - below) / (2 * MASTER_SLOPE_CODES)
    factor = {edge: slave_slope[edge] / (4 * master_slope) for edge in EDGES}
    charge("slopes")

    # part 2: the master line device by device; the replica came with part 1's code-0 copies
    master_devices, master_library = line_devices(library, leaves, (lock,), "master")

    def master_shift(path, value):
        return master_run(lock, master_library, single_shift(master_devices, path, value))

    jobs = [("master/nominal", master_shift(None, 0.0))]
    jobs += [(f"master/+/{device['path']}", master_shift(device["path"], device_sigma(device["line"])))
             for device in master_devices]
    results = runs.many(jobs)
    master_base = results["master/nominal"]["rise"]
    master_rows = [dict(device_record(device, lock, "master"),
                        shift=results[f"master/+/{device['path']}"]["rise"] - master_base)
                   for device in master_devices]
    for entry in master_rows + replica_rows:
        entry["var"] = {edge: (factor[edge] * entry["shift"]) ** 2 for edge in EDGES}
    top = sorted(master_rows, key=lambda entry: -entry["shift"] ** 2)[:LINEARITY_MASTER]
    results = runs.many([(f"master/-/{entry['path']}", master_shift(entry["path"], -entry["sigma_v"]))
                         for entry in top])
    linearity_master = [{"path": entry["path"], "plus": entry["shift"],
                         "minus": results[f"master/-/{entry['path']}"]["rise"] - master_base} for entry in top]
    charge("master")

    # pd_window with the slave bench's own draws on the detector alone
    timing = CoarseTiming({line_sweep.SEGMENT: calibration["c32"], 2 * line_sweep.SEGMENT: calibration["c64"]})

    def zone(netlist):
        return lambda slot: window_run(dict(corner, netlist=netlist), folder, slot, timing)

    jobs = [("window/nominal", zone(corner["netlist"]))]
    jobs += [(f"window/seed{seed}", zone(pd_netlist(corner, folder, seed, library))) for seed in PD_SEEDS]
    zones = runs.many(jobs)
    nominal_zone = zones["window/nominal"]
    centre = [zones[f"window/seed{seed}"]["offset"] - nominal_zone["offset"] for seed in PD_SEEDS]
    moved = [zones[f"window/seed{seed}"][key] - nominal_zone[key] for seed in PD_SEEDS for key in ("early", "late")]
    pd_sigma = math.sqrt(np.mean(np.square(centre)))
    charge("pd_window")

    # parts, groups and ranking
    parts = {
        "slave": {edge: rss(row["delta"][edge] for row in rows) for edge in EDGES},
        "master": {edge: factor[edge] * rss(entry["shift"] for entry in master_rows) for edge in EDGES},
        "replica": {edge: factor[edge] * rss(entry["shift"] for entry in replica_rows) for edge in EDGES},
        "pd_window": {edge: factor[edge] * pd_sigma for edge in EDGES},
        "rounding": {edge: abs(slave_slope[edge]) / math.sqrt(12) for edge in EDGES},
    }
    parts["lock"] = {edge: rss(parts[part][edge] for part in ("master", "replica", "pd_window")) for edge in EDGES}
    parts["total"] = {edge: rss(parts[part][edge] for part in ("slave", "lock", "rounding")) for edge in EDGES}
    parts["lock_quarter"] = {edge: parts["lock"][edge] / (4 * factor[edge]) for edge in EDGES}
    parts["total_quarter"] = {edge: rss(parts[part][edge] for part in ("slave", "lock_quarter", "rounding"))
                              for edge in EDGES}
    fixed = {edge: parts["pd_window"][edge] ** 2 + parts["rounding"][edge] ** 2 for edge in EDGES}
    variance = {edge: parts["total"][edge] ** 2 for edge in EDGES}

    entries = rows + master_rows + replica_rows
    groups = {}
    for part, members in (("slave", rows), ("master", master_rows), ("replica", replica_rows)):
        for group, entry in aggregate(members, "group").items():
            groups[f"{part}: {group}"] = entry
    for entry in entries:
        entry["name"] = f"{entry['part']}: {entry['path'].split('.', 1)[1]}"
    devices = {entry["name"]: entry for entry in entries}
    slave_groups = aggregate(rows, "group")

    # widths, every ladder stage alike and stage by stage
    proposals = {"uniform": proposal(entries, "cell_role", fixed, line_roles(library), variance),
                 "by_stage": proposal(entries, "stage_role", fixed, line_roles(library, True), variance)}
    charge("report")

    record = {
        "corner": name, "netlists": "schematic leaves from build/xschem, cut lines", "lock_code": lock,
        "lock_source": lock_source, "slave_code": code, "max_step_ps": max_step * 1e12,
        "coarse_step_ps": coarse * 1e12, "slave_slope_ps": picoseconds(slave_slope),
        "master_slope_ps": master_slope * 1e12, "factor": factor,
        "nominal_slave_ps": picoseconds(base_delay), "nominal_master_ps": master_base * 1e12,
        "parts_ps": {part: picoseconds(sigma) for part, sigma in parts.items()},
        "recorded_ps": picoseconds(RECORDED.get(name, {})),
        "slave_devices": [public(row) for row in rows],
        "master_devices": [public(entry) for entry in master_rows],
        "replica_devices": [public(entry) for entry in replica_rows],
        "linearity_slave": [{"path": item["path"], **{f"{sign}_{edge}_ps": item[sign][edge] * 1e12
                                                      for sign in ("plus", "minus") for edge in EDGES}}
                            for item in linearity_slave],
        "linearity_master": [{"path": item["path"], "plus_ps": item["plus"] * 1e12, "minus_ps": item["minus"] * 1e12}
                             for item in linearity_master],
        "pd_window": {"seeds": list(PD_SEEDS), "centre_shift_ps": [value * 1e12 for value in centre],
                      "edge_shift_rms_ps": math.sqrt(np.mean(np.square(moved))) * 1e12,
                      "centre_rms_ps": pd_sigma * 1e12, "width_ps": nominal_zone["width"] * 1e12,
                      "soft_readings": sum(zone["soft"] for zone in zones.values()),
                      "misread": sum(zone["misread"] for zone in zones.values()),
                      "output_errors": sum(zone["output_errors"] for zone in zones.values()),
                      "runs": zones},
        "groups": [{"name": group, "devices": groups[group]["devices"], "fins": fins_text(groups[group]["fins"]),
                    **{f"sigma_{edge}_ps": math.sqrt(groups[group]["var"][edge]) * 1e12 for edge in EDGES},
                    **{f"share_{edge}": shares[edge] for edge in EDGES}}
                   for group, shares in rank(groups, variance)],
        "proposals": proposals,
        "runs_reused": runs.reused, "cpu_s": cpu, "cpu_total_s": cpu_seconds(own=True),
        "wall_s": time.time() - started,
    }
    text = report(record, groups, devices, slave_groups, slave_totals, variance)
    out = ROOT / "build" / "slave_spread"
    (out / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    (out / f"{name}.txt").write_text(text)
    print(text, end="")
    return 0


def search_lock(rising, guess):
    """Code whose rising delay above code 0 is nearest one period, by bisection within a segment either
    side of `guess`; rising(code) gives the absolute rising delay of the master line at a code.

    The search stays near the lock, because a cut line far beyond it ripples past the first strobe
    edge."""
    zero = rising(0)
    low = max(guess - line_sweep.SEGMENT, 1)
    high = min(guess + line_sweep.SEGMENT, line_code.CODES - 1)
    above = {code: rising(code) - zero for code in (low, high)}
    if not above[low] < slave.LOCK_DELAY <= above[high]:
        raise spicerun.SimulationError(f"one period above code 0 lies outside codes {low} to {high} "
                                       f"({above[low] * 1e12:.1f} and {above[high] * 1e12:.1f} ps)")
    while high - low > 1:
        middle = (low + high) // 2
        above[middle] = rising(middle) - zero
        if above[middle] >= slave.LOCK_DELAY:
            high = middle
        else:
            low = middle
    return min((low, high), key=lambda code: abs(above[code] - slave.LOCK_DELAY))


def picoseconds(values):
    return {edge: float(value) * 1e12 for edge, value in values.items()}


def device_record(device, code, part):
    role, _ = role_of(device["cell"], device["line"], code)
    return {"part": part, "path": device["path"], "instance": device["instance"], "cell": device["cell"],
            "line": device["line"], "fins": device_fins(device["line"]), "sigma_v": device_sigma(device["line"]),
            "group": group_name(device["instance"], device["cell"], device["line"], code),
            "cell_role": role_key(device["cell"], role, device["instance"], False),
            "stage_role": role_key(device["cell"], role, device["instance"], True)}


def public(entry):
    result = {key: entry[key] for key in ("part", "path", "cell", "group", "cell_role", "fins")}
    result["sigma_mv"] = entry["sigma_v"] * 1e3
    if "delta" in entry:
        result.update({f"{edge}_ps": entry["delta"][edge] * 1e12 for edge in EDGES})
    if "shift" in entry:
        result["line_rise_ps"] = entry["shift"] * 1e12
    return result


def report(record, groups, devices, slave_groups, slave_totals, variance):
    parts = record["parts_ps"]
    lines = [f"slave spread at {record['corner']}: schematic leaves, cut lines, one device's threshold shifted by "
             f"its own sigma a run",
             f"lock code {record['lock_code']} ({record['lock_source']}), slave code {record['slave_code']}, "
             f"max step {record['max_step_ps']:.1f} ps, nominal slave {record['nominal_slave_ps']['rise']:.2f} ps "
             f"rising and {record['nominal_slave_ps']['fall']:.2f} ps falling",
             f"slave slope {record['slave_slope_ps']['rise']:.3f} ps a code rising and "
             f"{record['slave_slope_ps']['fall']:.3f} falling, master slope {record['master_slope_ps']:.3f} ps a "
             f"code, so a shift of the master above the replica moves the slave by {record['factor']['rise']:.3f} "
             f"of it rising and {record['factor']['fall']:.3f} falling (a plain quarter is 0.250)", ""]
    table = [
        ("slave's own devices", f"{len(record['slave_devices'])} devices, +1 sigma each", parts["slave"]),
        ("lock: master line", f"{len(record['master_devices'])} devices, +1 sigma each", parts["master"]),
        ("lock: replica", f"{len(record['replica_devices'])} devices, code-0 copies", parts["replica"]),
        ("lock: pd_window", f"{len(record['pd_window']['seeds'])} seeds, window centre", parts["pd_window"]),
        ("lock, all three", "root sum of squares", parts["lock"]),
        ("lock at a plain quarter", "root sum of squares", parts["lock_quarter"]),
        ("slave code rounding", "estimated, slope/sqrt(12)", parts["rounding"]),
        ("total", "root sum of squares", parts["total"]),
        ("total, lock at a plain quarter", "root sum of squares", parts["total_quarter"]),
    ]
    if record["recorded_ps"]:
        table.append(("recorded seeds", "100 seeds, make slave-seeds", record["recorded_ps"]))
    table.append(("target", "", {edge: TARGET * 1e12 for edge in EDGES}))
    lines.append(f"{'part':<32} {'method':<36} {'rise ps':>8} {'fall ps':>8}")
    for label, method, sigma in table:
        lines.append(f"{label:<32} {method:<36} {sigma['rise']:8.3f} {sigma['fall']:8.3f}")

    lines += ["", "top groups of the total", group_header()]
    for name, shares in rank(groups, variance)[:10]:
        lines.append(group_row(name, groups[name], shares))
    lines += ["", "top devices of the total", group_header()]
    for name, shares in rank(devices, variance)[:10]:
        entry = devices[name]
        lines.append(group_row(name, {"var": entry["var"], "devices": 1, "fins": [entry["fins"]]}, shares))
    lines += ["", "slave's own groups, shares of the slave's own variance", group_header()]
    for name, shares in rank(slave_groups, slave_totals)[:15]:
        lines.append(group_row(name, slave_groups[name], shares))

    lines += ["", "linearity, shift of the slave delay at +1 and -1 sigma, ps",
              f"{'device':<40} {'+ rise':>8} {'- rise':>8} {'+ fall':>8} {'- fall':>8}"]
    for item in record["linearity_slave"]:
        lines.append(f"{item['path']:<40} {item['plus_rise_ps']:8.3f} {item['minus_rise_ps']:8.3f} "
                     f"{item['plus_fall_ps']:8.3f} {item['minus_fall_ps']:8.3f}")
    lines.append(f"{'master line device, its rising delay':<40} {'+':>8} {'-':>8}")
    for item in record["linearity_master"]:
        lines.append(f"{item['path']:<40} {item['plus_ps']:8.3f} {item['minus_ps']:8.3f}")

    pd = record["pd_window"]
    lines += ["", f"pd_window over seeds {pd['seeds'][0]} to {pd['seeds'][-1]}: window centre moved by "
              f"{pd['centre_rms_ps']:.3f} ps rms and the edges by {pd['edge_shift_rms_ps']:.3f} ps rms, nominal "
              f"window {pd['width_ps']:.2f} ps, {pd['misread']} readings on the wrong side of an edge, "
              f"{pd['soft_readings']} latch readings off the rails but clear of mid-rail, {pd['output_errors']} "
              f"upw/dnw output errors"]

    for name, title in (("uniform", "every ladder stage alike"), ("by_stage", "ladder stage by stage")):
        plan = record["proposals"][name]
        lines += ["", f"widths for {TARGET * 1e12:.1f} ps on each edge, {title}, sigma as 1/sqrt(fins), shares of "
                  f"today's total, devices and added fins in one full line",
                  f"{'cell: role':<38} {'rise':>6} {'fall':>6} {'fins now':>9} {'factor':>7} {'fins then':>10} "
                  f"{'devices':>8} {'added':>6}"]
        for role in plan["roles"]:
            lines.append(f"{role['role']:<38} {role['share_rise'] * 100:5.1f}% {role['share_fall'] * 100:5.1f}% "
                         f"{role['fins_now']:>9} {role['factor']:7.3g} {role['fins_then']:>10} "
                         f"{role['devices_per_line']:8d} {role['added_fins_per_line']:6d}")
        predicted = plan["predicted_ps"]
        lines.append(f"predicted total {predicted['rise']:.3f} ps rising and {predicted['fall']:.3f} ps falling, "
                     f"{plan['added_fins_per_line']} fins added to the {plan['fins_per_line']} of a full line"
                     + ("" if plan["reached"] else f", short of the target with factors up to {FACTORS[-1]}"))

    cpu = record["cpu_s"]
    lines += ["", "cpu in core-minutes: " + ", ".join(f"{part} {value / 60:.1f}" for part, value in cpu.items())
              + f", {record['cpu_total_s'] / 60:.1f} in all with this process; {record['runs_reused']} runs "
              f"were reused from an earlier start, whose CPU is not counted here"]
    return "\n".join(lines) + "\n"


def group_header():
    return (f"{'group':<50} {'devices':>7} {'fins':>6} {'rise ps':>8} {'share':>6} {'fall ps':>8} {'share':>6}")


def group_row(name, entry, shares):
    sigma = {edge: math.sqrt(entry["var"][edge]) * 1e12 for edge in EDGES}
    return (f"{name:<50} {entry['devices']:7d} {fins_text(entry['fins']):>6} {sigma['rise']:8.3f} "
            f"{shares['rise'] * 100:5.1f}% {sigma['fall']:8.3f} {shares['fall'] * 100:5.1f}%")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--lock-code", type=int, help="master code in place of the search for one period")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=WORKERS,
                        help="simulations at once, one ngspice thread each")
    arguments = parser.parse_args(argv)
    try:
        return study(arguments.corner, arguments.lock_code, arguments.workers)
    except (spicerun.SimulationError, ValueError) as error:
        sys.exit(f"slave spread: {error}")


if __name__ == "__main__":
    sys.exit(main())
