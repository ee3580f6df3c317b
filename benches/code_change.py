#!/usr/bin/env python3
"""Code change bench: the slave line of rx_bit stepped across a coarse and a half boundary under a running
strobe."""

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import line_sweep, spicerun  # noqa: E402
from benches.lane import cpu_seconds, subcircuit  # noqa: E402
from measure import clock_edges, waveform  # noqa: E402
from scripts import line_code  # noqa: E402

SEGMENT = line_code.SEGMENT
PERIOD = 250e-12
HALF = PERIOD / 2
PHASES = 16

# the logic updates a slave's controls on its core clock
UPDATE = 2e-9
COARSE_LOADS = 16
HALF_LOADS = 8

# strobe at the pads, as the strobe-path run drives rx_strobe
STROBE_SWING = 0.35
STROBE_EDGE = 40e-12
PAD_OHMS = 43
FIRST_EDGE = 100e-12

# controls and load come from core flops
CONTROL_OHMS = 1000
CONTROL_EDGE = 20e-12

# the pad sits 50 mV above vref, so the samplers resolve at once and load their clocks as in service
PAD_OFFSET = 50e-3
VREF_OHMS = 200
VREF_FARADS = "200f"

# load is high for more than a period, so that one whole rising edge of the line's output always takes
# it, and the controls hold for one period after load falls, as the register needs
LOAD_WIDTH = PERIOD + 3 * PERIOD / 16
HOLD = PERIOD

# runs start with the register set by .ic, and the first load comes after two strobe periods, once the
# power-up ripple has left the line
SETTLE_PERIODS = 2
TAIL_PERIODS = 2

# a lock code is 250 ps of line above code 0
LOCK_DELAY = 250e-12

# timing run: code 128 on a short line, with one load up a fine code and one back down to time the
# register, which takes a load up to a period after it rises
TIMING_CODE = 4 * SEGMENT
TIMING_PERIODS = 7

# the runs without steps repeat every period within 0.0003 ps once settled
REFERENCE_PERIODS = 2

# The logic leaves the line at rest for at least an update (eight periods) before every load, which would
# cost eight periods a load to simulate. A run takes the loads of a boundary in turn instead, each at its
# own phase once the load before it has had LOAD_SPAN, the span that a run of its own gives a load. In
# runs of one load each, every clock edge was back within 0.01 ps of its final time 2.9 periods after the
# request at the latest, so the next load still finds the line at rest.
LOAD_SPAN = LOAD_WIDTH + HOLD + TAIL_PERIODS * PERIOD
LOADS_PER_RUN = 16

CELLS = ["rx_strobe", "dl_coarse_cell", "dl_interp", "dl_latch", "dl_latch_set", "dl_load_gate", "ck_split", "ck_buf",
         "rx_sampler", "des_dff", "clk_div2"]

# the flip-flops and dividers behind the sampler clocks, replaced by the load of their clock pins. These
# capacitors move each clock edge as they do within 0.12 fF at every corner, 0.3 ps at most.
DESERIALISER = ("des_dff", "clk_div2")
CLOCK_PINS = {"ck_rise": "2.0f", "ck_fall": "2.1f"}

LINE = "xrx.xline"
LATCHES = ("dl_latch", "dl_latch_set")
HELD = "dl_latch_held"
CLOCKS = ("xrx.ck_rise", "xrx.ck_fall")
OUTPUT = "xrx.strobe_delayed"

METHOD = "trap"
LARGEST_STEP = 2e-12

WEIGHT = re.compile(r"f\d+$")
TURN = re.compile(r"turn\d+$")


# line and register
def subcircuit_ports(name):
    """Port names of a leaf cell as the build netlisted it."""
    text = (ROOT / "build" / "xschem" / f"{name}.spice").read_text()
    match = re.search(rf"^\.subckt {name}\s(.*)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no subcircuit {name} in build/xschem/{name}.spice")
    return match.group(1).split()


def register_latches(rows):
    """{control port: (latch instance, output net)} of the register in the rows of delay_line."""
    latches = {}
    for cell in LATCHES:
        ports = subcircuit_ports(cell)
        data, output = ports.index("d"), ports.index("q")
        for row in rows:
            nodes = row.split()
            if nodes and nodes[-1] == cell:
                latches[nodes[1 + data]] = (nodes[0], nodes[1 + output])
    expected = set(line_code.controls(0))
    if set(latches) != expected:
        raise ValueError(f"delay_line's register latches {sorted(set(latches) ^ expected)[:6]} do not match the "
                         f"code map")
    return latches


def held_latch():
    """A latch that holds its input throughout a run, cut to the two pass devices that load open and
    openb, with its output tied to its input."""
    text = (ROOT / "build" / "xschem" / "dl_latch.spice").read_text()
    ports = subcircuit_ports("dl_latch")
    rows = []
    for row in text.splitlines():
        nodes = row.split()
        if nodes and nodes[0][0] in "Nn" and nodes[2] in ("g", "gb"):
            rows.append(row)
        if nodes and nodes[0][0] in "Cc" and nodes[1] in ("d", "g", "gb", "q"):
            rows.append(row)
    if sum(row[0] in "Nn" for row in rows) != 2:
        raise ValueError("dl_latch has no pair of pass devices on g and gb")
    return [f".subckt {HELD} {' '.join(ports)}"] + rows + ["rtie q d 1", f".ends {HELD}"]


def slave_line(last, moving):
    """delay_core cut after stage `last` (line_sweep.short_core), delay_line with the latches of every
    control but those in `moving` as held_latch(), and rx_bit with its deserialiser replaced by
    CLOCK_PINS."""
    text = (ROOT / "spice" / "delay_line.sp").read_text()
    line = subcircuit(text, "delay_line")
    held = {instance for port, (instance, _) in register_latches(line).items() if port not in moving}
    line = [" ".join(row.split()[:-1] + [HELD]) if row.split() and row.split()[0] in held else row for row in line]
    bit = [row for row in subcircuit((ROOT / "spice" / "rx_bit.sp").read_text(), "rx_bit")
           if not row.split() or row.split()[-1] not in DESERIALISER]
    ending = bit.pop()
    bit += [f"cpins_{clock} {clock} vss {farads}" for clock, farads in CLOCK_PINS.items()] + [ending]
    return "\n".join([line_sweep.short_core(last)] + held_latch() + line + [""] + bit) + "\n"


def register_state(lines, vdd, moving):
    """.ic lines that start the complete latches of the register (those in `moving`) and the load gate at
    the controls `lines` with load low."""
    latches = register_latches(subcircuit((ROOT / "spice" / "delay_line.sp").read_text(), "delay_line"))
    values = []
    for port, (instance, output) in latches.items():
        if port not in moving:
            continue
        level = lines[port]
        values += [f"v({LINE}.{output})={level * vdd:.4f}", f"v({LINE}.{instance}.qb)={(1 - level) * vdd:.4f}"]
    values += [f"v({LINE}.xgate.held)=0", f"v({LINE}.xgate.heldb)={vdd:.4f}"]
    return [".ic " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]


# loads as the logic issues them
def load_kind(before, after):
    """(kind, ports) of one load: weight when only f wires move, turn when only turns move, fsel when only
    fsel moves."""
    changed = [port for port in before if before[port] != after[port]]
    kinds = {"weight" if WEIGHT.match(port) else "turn" if TURN.match(port) else "fsel" for port in changed}
    if len(kinds) != 1:
        raise ValueError(f"a load moves {sorted(changed)}, which is no single kind")
    return kinds.pop(), changed


def code_of(lines):
    try:
        return line_code.value(lines)
    except ValueError:
        return None


def schedule(boundary, base, loads):
    """Loads that step the line from code boundary-1 up across `boundary` and back, as the logic issues
    them.

    Each step is line_code.walk(), so it takes two loads. A load comes at least one update after the
    load before it, and a weight load at least two updates after the last turn or fsel load. Load j is
    requested 3j/loads of a period after a rising strobe edge at the source, so the loads visit `loads`
    phases evenly spread over the period. Returns one dict a load.
    """
    if not line_code.two_loads(boundary - 1):
        raise ValueError(f"{boundary} is no coarse or half boundary")
    if loads % 4 or PHASES % loads:
        raise ValueError(f"{loads} loads are no whole number of round trips on the phase grid")
    cycle = []
    for start, stop, direction in ((boundary - 1, boundary, "up"), (boundary, boundary - 1, "down")):
        states = line_code.walk(start, stop)
        for before, after in zip(states, states[1:]):
            kind, changed = load_kind(before, after)
            cycle.append({"direction": direction, "kind": kind, "changed": changed, "lines": after,
                          "code": code_of(after)})

    steps = []
    earliest = base
    selection = -np.inf
    for index in range(loads):
        step = dict(cycle[index % len(cycle)])
        if step["kind"] == "weight":
            earliest = max(earliest, selection + 2 * UPDATE)
        phase = (3 * index % loads) * (PHASES // loads)
        offset = phase * PERIOD / PHASES
        periods = int(np.ceil((earliest - base - offset) / PERIOD - 1e-9))
        step.update(request=base + periods * PERIOD + offset, phase=phase)
        steps.append(step)
        if step["kind"] != "weight":
            selection = step["request"]
        earliest = step["request"] + UPDATE
    return steps


def control_sources(start, steps, vdd):
    """PWL sources behind CONTROL_OHMS for every control line and load.

    The lines move to each step's controls at its request, and load rises with them and falls LOAD_WIDTH
    later.
    """
    lines = []
    for port in list(start) + ["load"]:
        if port == "load":
            level = 0
            changes = []
            for step in steps:
                changes += [(step["request"], 1), (step["request"] + LOAD_WIDTH, 0)]
        else:
            level = start[port]
            changes = [(step["request"], step["lines"][port]) for step in steps]
        points = [(0.0, level)]
        for moment, target in changes:
            if target == level:
                continue
            begin = moment - CONTROL_EDGE / 2
            points += [(begin, level), (begin + CONTROL_EDGE, target)]
            level = target
        if len(points) == 1:
            lines += [f"vc_{port} c_{port}_src 0 {level * vdd:.4f}"]
        else:
            text = " ".join(f"{moment:.5e} {value * vdd:.4f}" for moment, value in points)
            lines += [f"vc_{port} c_{port}_src 0 pwl({text})"]
        lines += [f"rc_{port} c_{port}_src c_{port} {CONTROL_OHMS}"]
    return lines


def strobe_edge(index):
    """Centre of strobe edge `index` at the source, rising for even index."""
    return FIRST_EDGE + index * HALF + STROBE_EDGE / 2


def deck(corner, line_file, start, steps, tstop, vectors, output, title, max_step, moving):
    vdd = corner["vdd"]
    swing = STROBE_SWING * vdd
    low, high = vdd / 2 - swing / 2, vdd / 2 + swing / 2
    lines = [
        f"* {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {line_file}",
        f"vdd vdd 0 {vdd}",
        f"vsp sp_src 0 pulse({low:.4f} {high:.4f} {FIRST_EDGE:.4e} {STROBE_EDGE:.4e} {STROBE_EDGE:.4e} "
        f"{HALF - STROBE_EDGE:.4e} {PERIOD:.4e})",
        f"vsn sn_src 0 pulse({high:.4f} {low:.4f} {FIRST_EDGE:.4e} {STROBE_EDGE:.4e} {STROBE_EDGE:.4e} "
        f"{HALF - STROBE_EDGE:.4e} {PERIOD:.4e})",
        f"rsp sp_src dqs_t {PAD_OHMS}",
        f"rsn sn_src dqs_c {PAD_OHMS}",
        "xrxs dqs_t dqs_c dqs dqsb vdd 0 rx_strobe",

        # rstb stays high, because a reset would put the register at code 0 over its .ic
        f"vrstb rstb 0 {vdd}",
        f"vpad pad_src 0 {vdd / 2 + PAD_OFFSET:.4f}",
        f"rpad pad_src pad {PAD_OHMS}",
        f"vvref vref_src 0 {vdd / 2:.4f}",
        f"rvref vref_src vref {VREF_OHMS}",
        f"cvref vref 0 {VREF_FARADS}",
    ]
    lines += control_sources(start, steps, vdd)
    ports = " ".join(f"c_{port}" for port in start)
    words = " ".join(f"w{bit}" for bit in range(8))
    lines += [f"xrx pad vref dqs rstb {ports} c_load {words} wck vdd 0 rx_bit"]
    lines += register_state(start, vdd, moving)
    lines += spicerun.control(vectors, tstop, max_step, output, method=METHOD, stop_digits=5)
    return "\n".join(lines) + "\n"


KINDS = ("lost", "doubled", "moved", "narrow", "swing", "runt", "between")

# CPU and simulated time of each ngspice run, for the record
RUN_CPU = {}
RUN_NS = {}


def _run(name, folder, last, tstop, text_of, moving):
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    line_file = place / "slave_line.sp"
    line_file.write_text(slave_line(last, moving))
    before = cpu_seconds()
    path = spicerun.run(name, text_of(line_file.resolve()), folder, minutes=30)
    RUN_CPU[name] = cpu_seconds() - before
    RUN_NS[name] = tstop * 1e9
    return path


# timing of the line and of its register
def timing_nodes():
    nodes = {name: f"{LINE}.xcore.{name}" for name in line_sweep.timing_probes()}
    nodes.update({"in": "dqs", "out": OUTPUT})
    return nodes


def measure_timing(corner, folder, max_step=LARGEST_STEP):
    """line_sweep.Timing of the line behind rx_strobe, and the register's delay from a rising output
    edge to its outputs, for a rising and a falling control."""
    vdd = corner["vdd"]
    up = strobe_edge(2 * 3) - HALF / 2
    start = line_code.controls(TIMING_CODE)
    steps = [{"request": up, "lines": line_code.controls(TIMING_CODE + 1)},
             {"request": up + 2 * PERIOD, "lines": start}]
    tstop = strobe_edge(2 * TIMING_PERIODS)
    latch = register_latches(subcircuit((ROOT / "spice" / "delay_line.sp").read_text(), "delay_line"))["f0"][1]
    nodes = timing_nodes()
    vectors = [f"v({node})" for node in nodes.values()] + [f"v({LINE}.{latch})"]
    last = line_sweep.last_stage([TIMING_CODE + 1])
    path = _run("timing", folder, last, tstop, lambda line: deck(
        corner, line, start, steps, tstop, vectors, "timing.txt", f"slave line timing at code {TIMING_CODE}",
        max_step, ["f0"]), ["f0"])
    data = waveform.read_wrdata(path / "timing.txt")
    t = data["time"]
    crossings = {name: list(waveform.crossings(t, data[f"v({node})"], vdd / 2)) for name, node in nodes.items()}
    timing = line_sweep.timing_from_crossings(crossings, strobe_edge(2), strobe_edge(3))

    # register: output edge to f0's latch output, up at the first load and down at the second
    register = {}
    out_rise = list(waveform.crossings(t, data[f"v({OUTPUT})"], vdd / 2, "rise"))
    for step, direction in zip(steps, ("rise", "fall")):
        moment = step["request"]
        changes = [change for change in waveform.crossings(t, data[f"v({LINE}.{latch})"], vdd / 2, direction)
                   if change > moment]
        if not changes:
            raise spicerun.SimulationError(f"timing run: the register never took the load at {moment * 1e12:.0f} ps")
        edges = [edge for edge in out_rise if moment < edge < changes[0]]
        if not edges:
            raise spicerun.SimulationError("timing run: the register changed before a rising output edge")
        register[direction] = changes[0] - edges[-1]
    return timing, register


def lock_code(timing):
    zero = timing.out("rise", 0)
    for code in range(line_code.CODES):
        if timing.out("rise", code) - zero >= LOCK_DELAY:
            return code
    raise spicerun.SimulationError("the line never reaches a strobe period above code 0")


def boundaries_in_use(lock):
    """Coarse and half boundaries from code 16 up to the lock code: training sweeps a slave from code 0 to
    the master code, and tracking keeps it between a quarter and three quarters of it."""
    coarse = [segment * SEGMENT for segment in range(1, lock // SEGMENT + 1)]
    half = [segment * SEGMENT + line_code.HALF for segment in range((lock - line_code.HALF) // SEGMENT + 1)
            if lock >= line_code.HALF]
    return coarse, half


def one_code(timing):
    """Mean delay of one code at the corner: a coarse step over 32, both edges."""
    steps = [timing.out(edge, 2 * SEGMENT) - timing.out(edge, SEGMENT) for edge in ("rise", "fall")]
    return float(np.mean(steps)) / SEGMENT


# where edges are when a load lands
def edges_at_update(timing, register, code, window):
    """Where the input edges that follow the register's clock edge are when it takes a load at `code`.

    The register updates register["rise"] after a rising output edge. window(polarity) gives the span
    (entry, exit) after an edge crosses the line's input that counts as inside. Returns one dict for each
    of the next five input edges: behind (half periods after the rising edge that clocks the register),
    polarity, entered and left (s), the time spent in the span and the time still to go, negative
    outside it.
    """
    update = timing.out("rise", code) + register["rise"]
    result = []
    for behind in range(1, 6):
        polarity = "fall" if behind % 2 else "rise"
        age = update - behind * HALF - (timing.source_to_input(polarity) - timing.source_to_input("rise"))
        begin, end = window(polarity)
        result.append({"behind": behind, "polarity": polarity, "entered": age - begin, "left": end - age})
    return result


def depth(edge):
    return min(edge["entered"], edge["left"])


def coarse_window(timing, boundary):
    """From the edge's arrival at the stage whose turn moves until it leaves that stage again on the chain
    with weight, which turns one stage on."""
    stage = boundary // SEGMENT - 1
    chain = next(chain for chain, turn in line_sweep.turn_stages(boundary).items() if turn == stage + 1)
    return lambda polarity: (timing.forward(polarity, stage), timing.returned(polarity, chain, stage + 1, stage))


def half_window(timing, boundary):
    """From the early chain's output to the line's output, the edge's way through the interpolator."""
    return lambda polarity: (timing.early(polarity, boundary), timing.out(polarity, boundary))


def choose(timing, register, boundaries, window):
    """The boundary whose turn or fsel load finds an edge deepest inside its window, or nearest to it, with
    that edge.

    Both loads that change a turn or fsel land while the line holds the delay of the upper code, so one
    placement serves the step up and the step down.
    """
    if not boundaries:
        raise spicerun.SimulationError("no boundary is in use")
    placed = [(boundary, max(edges_at_update(timing, register, boundary, window(timing, boundary)), key=depth))
              for boundary in boundaries]
    return max(placed, key=lambda item: depth(item[1]))


# runs
def last_stage(boundary):
    """Last stage of the cut line for a run across `boundary`, one above its highest turn."""
    return line_sweep.last_stage([boundary - 1, boundary])


def latch_outputs(ports):
    latches = register_latches(subcircuit((ROOT / "spice" / "delay_line.sp").read_text(), "delay_line"))
    return {port: f"{LINE}.{latches[port][1]}" for port in ports}


def run_line(corner, folder, name, boundary, start, steps, tstop, ports, max_step, moving):
    nodes = list(CLOCKS) + [OUTPUT, "dqs"] + list(latch_outputs(ports).values())
    vectors = [f"v({node})" for node in nodes]
    title = f"slave line from code {code_of(start)}" + (f", {len(steps)} loads across {boundary}" if steps else "")
    path = _run(name, folder, last_stage(boundary), tstop, lambda line: deck(
        corner, line, start, steps, tstop, vectors, f"{name}.txt", title, max_step, moving), moving)
    return waveform.read_wrdata(path / f"{name}.txt")


def reference(corner, folder, boundary, name, lines, base, max_step, moving):
    """steady() of both sampler clocks in a run without steps at the controls `lines`."""
    tstop = base + (REFERENCE_PERIODS + 0.5) * PERIOD
    data = run_line(corner, folder, f"steady_{name}", boundary, lines, [], tstop, [], max_step, moving)
    vdd = corner["vdd"]
    return {clock: clock_edges.steady(data["time"], data[f"v({clock})"], vdd, PERIOD, base, tstop - HALF / 2)
            for clock in CLOCKS}


def landings(data, steps, vdd, tstop):
    """For each load: whether every latch that it moves crossed mid-rail once, in its direction, before the
    next request, and when the first of them did (the update)."""
    t = data["time"]
    ends = [step["request"] for step in steps[1:]] + [tstop]
    outputs = latch_outputs({port for step in steps for port in step["changed"]})
    result = []
    for step, end in zip(steps, ends):
        landed = True
        moments = []
        for port in step["changed"]:
            trace = data[f"v({outputs[port]})"]
            every = [float(moment) for moment in waveform.crossings(t, trace, vdd / 2) if step["request"] < moment < end]
            direction = "rise" if step["lines"][port] else "fall"
            right = [float(moment) for moment in waveform.crossings(t, trace, vdd / 2, direction)
                     if step["request"] < moment < end]
            landed = landed and len(every) == 1 and len(right) == 1
            moments += every
        result.append({"landed": landed, "update": min(moments) if moments else None})
    return result


def between_check(references, boundary, tolerance):
    """The state between codes boundary-1 and boundary against the run without steps at `boundary`,
    whose delay it has: all weight on the chain that keeps its turn, or on the middle phase at a half
    boundary. Returns a finding for each edge of either clock that lies more than one code from it, and
    the largest distance."""
    found = []
    largest = 0.0
    for clock in CLOCKS:
        for direction in ("rise", "fall"):
            moment = references["between"][clock][direction]
            error = abs((moment - references[boundary][clock][direction] + HALF) % PERIOD - HALF)
            largest = max(largest, error)
            if error > tolerance:
                found.append((moment, "between", error, f"{clock} {direction} edge between codes {boundary - 1} and "
                                                        f"{boundary} is {error * 1e12:.2f} ps from code {boundary}"))
    return found, largest


def check(data, vdd, references, start, tstop, tolerance):
    """clock_edges.bad_edges() of both sampler clocks against the runs without steps."""
    return {clock: clock_edges.bad_edges(data["time"], data[f"v({clock})"], vdd, PERIOD,
                                         [references[code][clock] for code in references], start, tstop - HALF,
                                         tolerance)
            for clock in CLOCKS}


def distance(data, vdd, references, start, tstop):
    """The largest distance of a clock edge in the window of check() from the nearer run without steps."""
    t = data["time"]
    largest = 0.0
    for clock in CLOCKS:
        for direction in ("rise", "fall"):
            moments = np.array([moment for moment in waveform.crossings(t, data[f"v({clock})"], vdd / 2, direction)
                                if start <= moment <= tstop - HALF])
            if moments.size:
                gaps = [np.abs((moments - reference[clock][direction] + HALF) % PERIOD - HALF)
                        for reference in references.values()]
                largest = max(largest, float(np.min(gaps, axis=0).max()))
    return largest


def attribute(findings, steps, moments):
    """The load before each finding: its index, kind, direction and phase, and the time since its update."""
    result = []
    for moment, kind, size, text in findings:
        before = [index for index, landing in enumerate(moments)
                  if landing["update"] is not None and landing["update"] <= moment]
        if before:
            index = before[-1]
            step = steps[index]
            cause = {"load": index, "load_kind": step["kind"], "direction": step["direction"], "phase": step["phase"],
                     "after_ps": (moment - moments[index]["update"]) * 1e12}
        else:
            cause = {"load": None}
        result.append({"time_ps": moment * 1e12, "kind": kind, "size": size, "text": text, **cause})
    return result


def pieces(steps, start, base, size, spacing=None):
    """The loads in runs of `size`, as (index of the first load, controls at the start, loads).

    A run starts at rest in the state before its first load, which lands at its own phase after base.
    The loads after it keep their spacing, or with `spacing` each comes at its own phase as soon as it
    is `spacing` after the load before it.
    """
    result = []
    for first in range(0, len(steps), size):
        part = steps[first:first + size]
        before = start if first == 0 else steps[first - 1]["lines"]
        shift = part[0]["request"] - (base + part[0]["phase"] * PERIOD / PHASES)
        moved = [dict(step, request=step["request"] - shift) for step in part]
        if spacing is not None:
            for earlier, step in zip(moved, moved[1:]):
                offset = step["phase"] * PERIOD / PHASES
                periods = int(np.ceil((earlier["request"] + spacing - base - offset) / PERIOD - 1e-9))
                step["request"] = base + periods * PERIOD + offset
        result.append((first, before, moved))
    return result


def boundary_run(corner, folder, boundary, timing, loads, max_step):
    """Runs without steps at both codes and the stepped runs across `boundary`, with their findings."""
    vdd = corner["vdd"]
    base = strobe_edge(2 * SETTLE_PERIODS)
    tolerance = one_code(timing)
    steps = schedule(boundary, base, loads)
    ports = sorted({port for step in steps for port in step["changed"]})
    references = {code: reference(corner, folder, boundary, str(code), line_code.controls(code), base, max_step, ports)
                  for code in (boundary - 1, boundary)}
    between = reference(corner, folder, boundary, f"between_{boundary}", line_code.between(boundary - 1), base,
                        max_step, ports)
    findings, offset = between_check(references | {"between": between}, boundary, tolerance)
    by_load = [{"time_ps": moment * 1e12, "kind": kind, "size": size, "text": text, "load": None}
               for moment, kind, size, text in findings]
    moments = []
    farthest = 0.0
    for first, start, part in pieces(steps, line_code.controls(boundary - 1), base, LOADS_PER_RUN, LOAD_SPAN):
        tstop = part[-1]["request"] + LOAD_SPAN
        data = run_line(corner, folder, f"steps_{boundary}_{first}", boundary, start, part, tstop, ports, max_step,
                        ports)
        found = check(data, vdd, references, base, tstop, tolerance)
        farthest = max(farthest, distance(data, vdd, references, base, tstop))
        landed = [dict(landing, run_request=step["request"]) for step, landing in
                  zip(part, landings(data, part, vdd, tstop))]
        items = sorted([item for items in found.values() for item in items], key=lambda item: item[0])
        findings += items
        for item in attribute(items, part, landed):
            if item["load"] is not None:
                item["load"] += first
            by_load.append(item)
        moments += landed
    kinds = {kind: sum(item[1] == kind for item in findings) for kind in KINDS}
    return {
        "boundary": boundary, "loads": sum(landing["landed"] for landing in moments), "requested": len(steps),
        "bad_edges": len(findings), "kinds": kinds,
        "largest_move_ps": max([size for _, kind, size, _ in findings if kind == "moved"], default=0.0) * 1e12,
        "largest_distance_ps": farthest * 1e12,
        "between_offset_ps": offset * 1e12,
        "findings": by_load,
        "after": {kind: sum(item.get("load_kind") == kind for item in by_load) for kind in ("weight", "turn", "fsel")},
        "steps": [{key: step[key] for key in ("direction", "kind", "changed", "code", "request", "phase")} | landing
                  for step, landing in zip(steps, moments)],
        "references": {str(code): value for code, value in references.items()} | {"between": between},
        "one_code_ps": tolerance * 1e12,
    }


def bench(corner, folder):
    timing, register = measure_timing(corner, folder)
    lock = lock_code(timing)
    coarse, half = boundaries_in_use(lock)
    chosen = {"coarse": choose(timing, register, coarse, coarse_window),
              "half": choose(timing, register, half, half_window)}
    loads = {"coarse": COARSE_LOADS, "half": HALF_LOADS}
    results = {name: boundary_run(corner, folder, boundary, timing, loads[name], LARGEST_STEP)
               for name, (boundary, _) in chosen.items()}
    coarse_run, half_run = results["coarse"], results["half"]
    figures = {
        "bad_edges": coarse_run["bad_edges"] + half_run["bad_edges"],
        "loads": coarse_run["loads"],
        "half_loads": half_run["loads"],
        "coarse_bad_edges": coarse_run["bad_edges"], "half_bad_edges": half_run["bad_edges"],
        **{f"{kind}_edges": coarse_run["kinds"][kind] + half_run["kinds"][kind] for kind in KINDS},
        **{f"bad_edges_after_{kind}": coarse_run["after"][kind] + half_run["after"][kind]
           for kind in ("weight", "turn", "fsel")},
        "largest_move_ps": max(coarse_run["largest_move_ps"], half_run["largest_move_ps"]),
        "coarse_largest_distance_ps": coarse_run["largest_distance_ps"],
        "half_largest_distance_ps": half_run["largest_distance_ps"],
        "coarse_between_offset_ps": coarse_run["between_offset_ps"],
        "half_between_offset_ps": half_run["between_offset_ps"],
        "coarse_boundary": chosen["coarse"][0], "half_boundary": chosen["half"][0],
        "lock_code": lock, "coarse_boundaries_in_use": len(coarse), "half_boundaries_in_use": len(half),
        "coarse_edge_entered_ps": chosen["coarse"][1]["entered"] * 1e12,
        "coarse_edge_left_ps": chosen["coarse"][1]["left"] * 1e12,
        "half_edge_entered_ps": chosen["half"][1]["entered"] * 1e12,
        "half_edge_left_ps": chosen["half"][1]["left"] * 1e12,
        "register_rise_ps": register["rise"] * 1e12, "register_fall_ps": register["fall"] * 1e12,
        "one_code_ps": coarse_run["one_code_ps"], "time_step_ps": LARGEST_STEP * 1e12,
        "simulated_ns": sum(RUN_NS.values()),
        "largest_run_cpu_s": max(RUN_CPU.values()),
    }
    record = {"corner": corner["corner"], "figures": figures, "runs": results, "run_cpu_s": RUN_CPU,
              "run_ns": RUN_NS, "timing": timing.figures, "register": register}
    (Path(folder) / "code_change.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    for name, result in results.items():
        for item in result["findings"]:
            cause = (f"load {item['load']} ({item['load_kind']} {item['direction']}, phase {item['phase']}, "
                     f"{item['after_ps']:.0f} ps after its update)" if item["load"] is not None else "before any load")
            print(f"{name} boundary {result['boundary']}: {item['kind']}: {item['text']}, {cause}", file=sys.stderr)
    return figures


# every boundary in use at one corner, outside signoff
def all_boundaries(name):
    from benches import delay_line

    folder = ROOT / "build" / "code_change" / name
    corner = delay_line.corner_files(name, folder, CELLS)
    output = ROOT / "build" / "code_change" / f"code_change_{name}.json"
    started = time.time()
    timing, register = measure_timing(corner, folder)
    lock = lock_code(timing)
    coarse, half = boundaries_in_use(lock)
    record = {"corner": name, "lock_code": lock, "time_step_ps": LARGEST_STEP * 1e12, "timing": timing.figures,
              "register": register, "boundaries": {}}
    plan = [(boundary, COARSE_LOADS) for boundary in coarse] + [(boundary, HALF_LOADS) for boundary in half]
    for boundary, loads in sorted(plan):
        before = cpu_seconds()
        try:
            result = boundary_run(corner, folder, boundary, timing, loads, LARGEST_STEP)
        except (spicerun.SimulationError, ValueError) as error:
            result = {"boundary": boundary, "error": str(error)}
        result["cpu_s"] = cpu_seconds() - before
        record["boundaries"][str(boundary)] = result
        record["wall_s"] = time.time() - started
        output.write_text(json.dumps(record, indent=1, default=float) + "\n")
        print(f"boundary {boundary}: " + (f"error {result['error']}" if "error" in result else
              f"{result['bad_edges']} bad edges {result['kinds']}, {result['loads']} of {loads} loads, edges up to "
              f"{result['largest_distance_ps']:.2f} ps from the nearer code"), flush=True)
    failed = [boundary for boundary, result in record["boundaries"].items()
              if "error" in result or result["bad_edges"] or result["loads"] < result["requested"]]
    return {"boundaries": len(plan), "failed_boundaries": len(failed), "lock_code": lock}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--all", metavar="CORNER", help="every coarse and half boundary in use at one corner, "
                                                        "outside signoff")
    arguments = parser.parse_args()
    started = time.time()
    if arguments.all:
        figures = all_boundaries(arguments.all)
    else:
        corner = spicerun.environment()
        figures = bench(corner, corner["dir"])
    figures["cpu_s"] = cpu_seconds(own=True)
    figures["wall_s"] = time.time() - started

    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
