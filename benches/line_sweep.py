"""Delay of delay_core against its 10-bit code, measured on transistors with the strobe running."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import spicerun  # noqa: E402
from measure import waveform  # noqa: E402
from scripts import line_code  # noqa: E402

STAGES = line_code.STAGES
SEGMENT = 32
# the input toggles every half strobe period, or more slowly where the control changes need it
HALF = 125e-12
FIRST_EDGE = 250e-12
SUPPLY_RAMP = 50e-12

# input edge, through a clock buffer as strong as the output stage of rx_strobe
SOURCE_EDGE = 30e-12
SOURCE_OHMS = 100

CONTROL_OHMS = 1000
CONTROL_EDGE = 10e-12
LOAD_CAP = "1f"

# integration
METHOD = "trap"
MAX_STEP = 1e-12
# the largest step follows the corner's coarse step, as the error of a step between codes does: 1.8 ps at
# tt, 2 ps at ss and 1.2 ps at ff read every step within 0.09 ps of a 1 ps run, where 1.5 ps at ff
# misread the first coarse boundary by 0.05 ps
STEP_SHARE = 1 / 10.5
LARGEST_STEP = 2e-12
# the table feeds a model, which needs delays to a few tenths of a ps more than it needs the CPU
TABLE_STEP = 2e-12

# timing run: four stages pass, so that the forward and return delay of a stage can be read
TIMING_CODE = 4 * SEGMENT
TIMING_STOP = FIRST_EDGE + 0.55e-9

# control changes sit GUARD after the last edge of a code was due at the stage that changes, and the
# next edge must reach that stage no sooner than the settling time after it
GUARD = 20e-12
COARSE_SETTLE = 30e-12
FINE_SETTLE = 35e-12
QUIET_BEFORE = 5e-12
# the expected edge times are extrapolated from four stages, and the first stage is faster than the
# rest because the core's input drives it, so changes are placed this much further from the next edge
MARGIN = 10e-12
TOLERANCE = 30e-12
SETTLED = 120e-12

# the first edge after a control change comes out up to 0.5 ps early, because nodes of the
# interpolator that float between edges still hold the old code's charge, so it is never measured
SWEEP_EDGES = 3
TABLE_EDGES = 2
WARMUP_EDGES = 2

CODES_PER_RUN = 160
TABLE_SEGMENT = 3
# fine codes of the table's segment that are measured, close together where each half of the segment
# starts and its delay bends most; the rest lie within 0.09 ps of a cubic through their neighbours
TABLE_FINE = (0, 1, 2, 6, 11, 15, 16, 17, 18, 22, 27, 31)
# the model and the training use codes up to the master's lock code, a strobe period above code 0, so
# the table measures coarse codes up to two segments past the segment that the timing run puts it in
LOCK_DELAY = 250e-12
TABLE_MARGIN = 2
# steps above the highest measured coarse code: the mean of the last six measured steps of the same
# position, even or odd
EXTENSION_STEPS = 6

# run cost in coarse stages: the interpolator, late-phase stage, driver and load cost about as much CPU
# as 6 stages, and a new run spends about eight edges on power-up, warm-up and the last code's delay
FIXED_STAGES = 6
RUN_EDGES = 8


def core_ports():
    return [f"pass{stage}" for stage in range(STAGES - 1)] + ["fsel_q"] + [f"f{leg}_q" for leg in range(16)]


def levels(code):
    """Control levels (0 or 1) on the delay_core ports for one code."""
    lines = line_code.controls(code)
    result = {f"pass{stage}": lines[f"csel{stage}"] for stage in range(STAGES - 1)}
    result["fsel_q"] = lines["fsel"]
    result.update({f"f{leg}_q": lines[f"f{leg}"] for leg in range(16)})
    return result


def sequence(codes):
    """Codes in the order that one run steps through, lowest first, with every coarse step between two
    of them added. Opening two stages at once sends a false edge down the line, so the coarse part moves
    by one stage at most from one code to the next."""
    wanted = sorted({_check_code(code) for code in codes})
    if not wanted:
        raise ValueError("no codes to sweep")
    order = [wanted[0]]
    for code in wanted[1:]:
        previous = order[-1] >> 5
        for coarse in range(previous + 1, code >> 5):
            order.append(coarse * SEGMENT)
        order.append(code)
    return order


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < line_code.CODES:
        raise ValueError(f"code must be an integer from 0 to {line_code.CODES - 1}, got {code!r}")
    return int(code)


# line cut after the last stage that a run can reach
def last_stage(codes):
    return min(max(code >> 5 for code in codes) + 1, STAGES - 1)


def short_core(last):
    """delay_core with stages 0 to `last` only, and the same ports.

    At coarse setting c stage c turns the edge and holds its forward output high, so stage c+1 returns
    a steady high and every stage beyond is still. Codes up to coarse setting last-1 therefore see the
    same devices and loads on the cut line, with the return input of stage `last` tied high where the
    full line holds it.
    """
    if not 0 < last < STAGES:
        raise ValueError(f"the line needs stages 0 to 1 at least and has {STAGES}, got {last}")
    text = (ROOT / "spice" / "delay_line.sp").read_text()
    core = text[text.index(".subckt delay_core"):text.index(".ends delay_core")].splitlines()
    kept = []
    for row in core:
        if row.startswith("xstage"):
            stage = int(row.split()[0][6:])
            if stage > last:
                continue
            if stage == last and last < STAGES - 1:
                nodes = row.split()
                nodes[3] = "vdd"
                row = " ".join(nodes)
        kept.append(row)
    stages = sum(row.startswith("xstage") for row in kept)
    if stages != last + 1:
        raise ValueError(f"delay_core in spice/delay_line.sp gave {stages} stages for {last + 1}")
    return "\n".join(kept + [".ends delay_core", ""])


def split(order, edges_per_code):
    """Pieces of `order` for separate runs, each on a line cut after its highest coarse setting.

    The split minimises the estimated CPU: the edges of a run, warm-up included, times the stages kept
    plus FIXED_STAGES. A piece holds at most CODES_PER_RUN codes.
    """
    if not order:
        raise ValueError("no codes to split")
    size = len(order)
    best = [0.0] + [np.inf] * size
    cut = [0] * (size + 1)
    for end in range(1, size + 1):
        highest = 0
        for start in range(end - 1, max(end - CODES_PER_RUN, 0) - 1, -1):
            highest = max(highest, order[start] >> 5)
            stages = min(highest + 1, STAGES - 1) + 1
            cost = best[start] + (RUN_EDGES + (end - start) * edges_per_code) * (stages + FIXED_STAGES)
            if cost < best[end]:
                best[end], cut[end] = cost, start
    pieces = []
    end = size
    while end > 0:
        pieces.append(order[cut[end]:end])
        end = cut[end]
    return pieces[::-1]


# edge timing from the timing run
class Timing:
    """Where an edge entering delay_core is expected, for each code, from one run at TIMING_CODE.

    Times are measured from the crossing at the core's input and kept for a rising and a falling input
    edge. Stages beyond the fourth are extrapolated, which is only used to place control changes; every
    change is checked against the waveforms afterwards.
    """

    def __init__(self, figures):
        self.figures = figures

    def forward(self, edge, stage):
        figure = self.figures[edge]
        if stage == 0:
            return 0.0
        return figure["fwd1"] + (stage - 1) * figure["forward_stage"]

    def returned(self, edge, code, stage):
        """Time at which an edge leaves stage `stage` on its way back (ret{stage}, early for stage 0)."""
        figure = self.figures[edge]
        coarse = code >> 5
        if stage > coarse:
            raise ValueError(f"an edge at code {code} never reaches stage {stage}")
        turned = self.forward(edge, coarse) + figure["turn"]
        if stage > 0:
            return turned + (coarse - stage) * figure["return_stage"]
        return turned + coarse * figure["return_stage"] + figure["early_extra"]

    def early(self, edge, code):
        return self.returned(edge, code, 0)

    def late(self, edge, code):
        return self.early(edge, code) + self.figures[edge]["late"]

    def out(self, edge, code):
        figure = self.figures[edge]
        return self.early(edge, code) + figure["mix"] + (code % SEGMENT) / SEGMENT * figure["late"]

    def source_to_input(self, edge):
        return self.figures[edge]["input"]


def time_step(timing):
    """Largest time step for a corner, from its coarse step in the timing run, rounded down to 0.1 ps
    and kept between MAX_STEP and LARGEST_STEP."""
    coarse = min(timing.out(edge, 2 * SEGMENT) - timing.out(edge, SEGMENT) for edge in ("rise", "fall"))
    step = np.floor(coarse * STEP_SHARE / 0.1e-12 + 1e-9) * 0.1e-12
    return float(min(max(step, MAX_STEP), LARGEST_STEP))


def timing_from_crossings(crossings, first_rise, first_fall):
    """Timing figures from the first crossing of each probed node after each input edge.

    crossings maps a node name (in, fwd1..fwd4, ret1..ret4, early, late, out) to its crossing times.
    first_rise and first_fall are the times at which the source's rising and falling edges were centred.
    """
    figures = {}
    names = ["fwd1", "fwd2", "fwd3", "fwd4", "ret4", "ret3", "ret2", "ret1", "early", "late", "out"]
    for edge, source in (("rise", first_rise), ("fall", first_fall)):
        entered = [moment for moment in crossings["in"] if moment > source - SOURCE_EDGE]
        if not entered:
            raise spicerun.SimulationError(f"timing run: no {edge} edge at the core's input")
        start = entered[0]
        seen = {}
        previous = start
        for name in names:
            later = [moment for moment in crossings[name] if moment > previous]
            if name == "late":
                later = [moment for moment in crossings[name] if moment > seen["early"]]
            if not later:
                raise spicerun.SimulationError(f"timing run: the {edge} edge never reached {name}")
            seen[name] = later[0]
            if name != "late":
                previous = later[0]
        relative = {name: moment - start for name, moment in seen.items()}
        figure = {
            "input": start - source,
            "fwd1": relative["fwd1"],
            "forward_stage": (relative["fwd4"] - relative["fwd1"]) / 3,
            "turn": relative["ret4"] - relative["fwd4"],
            "return_stage": (relative["ret1"] - relative["ret4"]) / 3,
            "late": relative["late"] - relative["early"],
            "mix": relative["out"] - relative["early"],
        }
        figure["early_extra"] = relative["early"] - relative["ret1"] - figure["return_stage"]
        for name in ("fwd1", "forward_stage", "turn", "return_stage", "late", "mix"):
            if not 0 < figure[name] < HALF:
                raise spicerun.SimulationError(f"timing run: {name} of the {edge} edge is "
                                               f"{figure[name] * 1e12:.1f} ps")
        figures[edge] = figure
    return Timing(figures)


# input edges and the code that each one sees
def polarity(edge):
    return "rise" if edge % 2 == 0 else "fall"


def plan(order, edges_per_code, last_rise=False):
    """The code held at each input edge, and the edges that are measured.

    The first code is also held for the warm-up edges after power-up. Each code then holds for
    `edges_per_code` edges, of which all but the first are measured. With last_rise the warm-up is
    shortened by one edge where needed so that every code ends on a rising edge.
    """
    if edges_per_code < 2:
        raise ValueError("a code needs at least two edges, because the first one is not measured")
    warmup = WARMUP_EDGES
    if last_rise and (warmup + edges_per_code - 1) % 2:
        warmup -= 1
    held = [order[0]] * warmup
    measured = []
    for code in order:
        start = len(held)
        held += [code] * edges_per_code
        measured += [(edge, code) for edge in range(start + 1, start + edges_per_code)]
    return held, measured


def input_time(edge, half, timing):
    """Where an input edge crosses mid-rail at the core's input."""
    return source_edge(edge, half) + timing.source_to_input(polarity(edge))


def source_edge(edge, half=HALF):
    """Centre of an edge of the strobe source."""
    return FIRST_EDGE + edge * half + SOURCE_EDGE / 2


def half_time(held, timing):
    """Half period of the input that lets every control change settle between the last edge of one code
    and the first edge of the next, rounded up to 5 ps and never under HALF."""
    need = HALF
    for edge in range(1, len(held)):
        old, new = held[edge - 1], held[edge]
        if old == new:
            continue
        before, after = polarity(edge - 1), polarity(edge)
        offset = timing.source_to_input(before) - timing.source_to_input(after)
        if old >> 5 != new >> 5:
            stage = min(old >> 5, new >> 5)
            need = max(need, timing.returned(before, old, stage) + GUARD + COARSE_SETTLE + MARGIN
                       - timing.forward(after, stage) + offset)
        if old % SEGMENT != new % SEGMENT:
            need = max(need, timing.out(before, old) + GUARD + FINE_SETTLE + MARGIN
                       - timing.early(after, new) + offset)
    return float(np.ceil(need / 5e-12 - 1e-9) * 5e-12)


# control schedule
def schedule(held, timing, half):
    """Control changes between the input edges of a run.

    Returns a list of (time, edge, kind, stage): the change comes after input edge `edge - 1`, kind is
    "coarse" (stage is the stage whose control moves) or "fine" (stage is None). Raises if an edge of
    the new code would reach the changing stage before the new control has settled.
    """
    changes = []
    for edge in range(1, len(held)):
        old, new = held[edge - 1], held[edge]
        if old == new:
            continue
        before, after = polarity(edge - 1), polarity(edge)
        leaving = input_time(edge - 1, half, timing)
        entering = input_time(edge, half, timing)
        if old >> 5 != new >> 5:
            if abs((old >> 5) - (new >> 5)) > 1:
                raise ValueError(f"code {old} to {new} moves more than one coarse stage")
            stage = min(old >> 5, new >> 5)
            moment = leaving + timing.returned(before, old, stage) + GUARD
            arrival = entering + timing.forward(after, stage)
            if arrival < moment + COARSE_SETTLE + MARGIN - 1e-15:
                raise spicerun.SimulationError(f"code {old} to {new}: the next edge reaches stage {stage} "
                                               f"{(arrival - moment) * 1e12:.0f} ps after the change")
            changes.append((moment, edge, "coarse", stage))
        if old % SEGMENT != new % SEGMENT:
            moment = leaving + timing.out(before, old) + GUARD
            arrival = entering + timing.early(after, new)
            if arrival < moment + FINE_SETTLE + MARGIN - 1e-15:
                raise spicerun.SimulationError(f"code {old} to {new}: the next edge reaches the interpolator "
                                               f"{(arrival - moment) * 1e12:.0f} ps after the change")
            changes.append((moment, edge, "fine", None))
    return changes


def control_sources(held, changes, vdd):
    """One PWL source behind CONTROL_OHMS for every control port."""
    when = {(edge, kind): moment for moment, edge, kind, _ in changes}
    lines = []
    for port in core_ports():
        kind = "fine" if port.startswith("f") else "coarse"
        level = levels(held[0])[port]
        points = [(0.0, 0), (SUPPLY_RAMP, level)]
        for edge in range(1, len(held)):
            target = levels(held[edge])[port]
            if target == level:
                continue
            moment = when[(edge, kind)]
            points += [(moment, level), (moment + CONTROL_EDGE, target)]
            level = target
        text = " ".join(f"{moment:.5e} {value * vdd:.4f}" for moment, value in points)
        lines += [f"vc_{port} c_{port}_src 0 pwl({text})", f"rc_{port} c_{port}_src c_{port} {CONTROL_OHMS}"]
    return lines


def deck(corner, held, changes, half, tstop, probes, output, title, max_step=None, core="delay_core.sp"):
    vdd = corner["vdd"]
    lines = [
        f"* {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {core}",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})",
        f"vstrobe strobe_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
        f"{half - SOURCE_EDGE:.4e} {2 * half:.4e})",
        f"rstrobe strobe_src strobe {SOURCE_OHMS}",
        "xdrive strobe in vdd 0 ck_buf",
    ]
    lines += control_sources(held, changes, vdd)
    lines += ["xcore in out " + " ".join(f"c_{port}" for port in core_ports()) + " vdd 0 delay_core"]

    # register clock gate and the clock splitter of rx_bit on the output
    lines += [
        "vload load_src 0 0",
        f"rload load_src load {CONTROL_OHMS}",
        "xgate out load open openb vdd 0 dl_load_gate",
        "copen open 0 10f",
        "copenb openb 0 10f",
        "xsplit out split_ck split_ckb vdd 0 ck_split",
        f"csplit_ck split_ck 0 {LOAD_CAP}",
        f"csplit_ckb split_ckb 0 {LOAD_CAP}",
    ]

    vectors = [f"v({_node(probe)})" for probe in probes]
    lines += spicerun.control(vectors, tstop, max_step or MAX_STEP, output, method=METHOD, stop_digits=5)
    return "\n".join(lines) + "\n"


def _node(name):
    return name if name in ("in", "out") else f"xcore.{name}"


def _crossings(data, names, vdd):
    result = {}
    for name in names:
        vector = f"v({_node(name)})"
        if vector not in data:
            raise spicerun.SimulationError(f"no vector {vector} in the run's output")
        result[name] = list(waveform.crossings(data["time"], data[vector], vdd / 2))
    return result


def measure_timing(corner, folder, name, max_step=None):
    probes = ["in", "fwd1", "fwd2", "fwd3", "fwd4", "ret4", "ret3", "ret2", "ret1", "early", "late", "out"]
    text = deck(corner, [TIMING_CODE], [], HALF, TIMING_STOP, probes, "timing.txt",
                f"delay_core edge timing at code {TIMING_CODE}", max_step)
    path = _run(name, text, folder, short_core(last_stage([TIMING_CODE])), 10)
    data = waveform.read_wrdata(path / "timing.txt")
    crossings = _crossings(data, probes, corner["vdd"])
    return timing_from_crossings(crossings, source_edge(0), source_edge(1))


# one run over part of the order
def _run(name, text, folder, core, minutes):
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "delay_core.sp").write_text(core)
    return spicerun.run(name, text, folder, minutes=minutes)


def run_codes(corner, folder, order, timing, name, edges_per_code=SWEEP_EDGES, last_rise=False, max_step=None,
              half=None, full_line=False):
    """{code: {"rise": s, "fall": s}} for the measured edges of every code of `order`, which must
    already be a valid sequence. The line is cut after the stages that `order` can reach unless
    full_line is set. half, when given, must be at least what the run needs."""
    vdd = corner["vdd"]
    held, measured = plan(order, edges_per_code, last_rise)
    need = half_time(held, timing)
    if half is None:
        half = need
    elif half < need - 1e-15:
        raise ValueError(f"a half period of {half * 1e12:.0f} ps is shorter than the {need * 1e12:.0f} ps "
                         f"that the run needs")
    changes = schedule(held, timing, half)
    stages = sorted({stage for _, _, kind, stage in changes if kind == "coarse" and stage > 0})
    probes = ["in", "out", "early", "late"] + [f"{node}{stage}" for stage in stages for node in ("fwd", "ret")]
    last = len(held) - 1
    tstop = input_time(last, half, timing) + timing.out(polarity(last), held[last]) + 100e-12
    text = deck(corner, held, changes, half, tstop, probes, "sweep.txt",
                f"delay_core at {len(order)} codes from {order[0]} to {order[-1]}", max_step)
    core = short_core(STAGES - 1 if full_line else last_stage(order))
    path = _run(name, text, folder, core, max(10, len(held) // 5))
    data = waveform.read_wrdata(path / "sweep.txt")
    crossings = _crossings(data, probes, vdd)
    check_changes(crossings, held, changes, timing, half)
    delays = delays_from_crossings(data["time"], data["v(in)"], data["v(out)"], vdd, held, timing)
    result = {}
    for edge, code in measured:
        result.setdefault(code, {})[polarity(edge)] = delays[edge]
    return result


def check_changes(crossings, held, changes, timing, half):
    """Every control change must fall where the stage it moves is quiet, after the last edge of the old
    code has left that stage, so that no edge saw a control move under it."""
    for moment, edge, kind, stage in changes:
        old, before = held[edge - 1], polarity(edge - 1)
        leaving = input_time(edge - 1, half, timing)
        if kind == "coarse":
            due = {("in" if stage == 0 else f"fwd{stage}"): timing.forward(before, stage),
                   ("early" if stage == 0 else f"ret{stage}"): timing.returned(before, old, stage)}
            settle = COARSE_SETTLE
        else:
            due = {"early": timing.early(before, old), "late": timing.late(before, old),
                   "out": timing.out(before, old)}
            settle = FINE_SETTLE
        for node, expected in due.items():
            times = np.asarray(crossings[node])
            passed = times[(times >= leaving + expected - TOLERANCE) & (times < moment - QUIET_BEFORE)]
            inside = times[(times >= moment - QUIET_BEFORE) & (times <= moment + settle)]
            if len(passed) != 1 or len(inside):
                raise spicerun.SimulationError(
                    f"code {old} to {held[edge]}: {kind} change at {moment * 1e12:.1f} ps is not clear of "
                    f"the edges at {node} ({len(passed)} edge(s) before it, {len(inside)} inside)")


def delays_from_crossings(t, v_in, v_out, vdd, held, timing):
    """Delay of every input edge of a run, in the order of `held`.

    The line settles from power-up in a ripple that runs ahead of the first edge, so output crossings
    earlier than SETTLED before the first edge is due are left out. After that the n-th output crossing
    belongs to the n-th input crossing. Each pair must have one direction and a delay within TOLERANCE
    of the expected one, so that a lost or extra edge fails the run.
    """
    inputs = _directed(t, v_in, vdd)
    if len(inputs) < len(held):
        raise spicerun.SimulationError(f"{len(inputs)} input edges for {len(held)}")
    start = inputs[0][0] + timing.out("rise", held[0]) - SETTLED
    outputs = [crossing for crossing in _directed(t, v_out, vdd) if crossing[0] > start]
    if len(outputs) < len(held):
        raise spicerun.SimulationError(f"{len(outputs)} output edges for {len(held)} input edges")
    delays = []
    for edge, code in enumerate(held):
        direction = polarity(edge)
        (entered, direction_in), (left, direction_out) = inputs[edge], outputs[edge]
        if direction_in != direction or direction_out != direction:
            raise spicerun.SimulationError(f"edge {edge} at code {code} is not a {direction} at both ends")
        delay = left - entered
        expected = timing.out(direction, code)
        if abs(delay - expected) > TOLERANCE + 0.1 * expected:
            raise spicerun.SimulationError(f"code {code}: {direction} delay {delay * 1e12:.1f} ps, expected about "
                                           f"{expected * 1e12:.1f} ps, so an edge was lost or added")
        delays.append(float(delay))
    return delays


def _directed(t, v, vdd):
    """Mid-rail crossings as (time, "rise" or "fall").

    Each crossing is placed on the cubic through the two samples either side of it, with time taken as
    a function of voltage. A straight line between the two nearest samples reads a crossing up to
    0.06 ps off at a 2 ps spacing, and that error changes from code to code with where the samples fall.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    level = vdd / 2
    above = v > level
    result = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        moment = _cubic_crossing(t, v, index, level)
        result.append((moment, "rise" if above[index + 1] else "fall"))
    return result


def _cubic_crossing(t, v, index, level):
    linear = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    if index < 1 or index + 2 >= len(t):
        return float(linear)
    times = t[index - 1:index + 3] - t[index]
    volts = v[index - 1:index + 3] - level
    steps = np.diff(volts)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        return float(linear)

    # lagrange form of time against voltage, at the crossing level
    moment = 0.0
    for i in range(4):
        weight = 1.0
        for j in range(4):
            if j != i:
                weight *= -volts[j] / (volts[i] - volts[j])
        moment += weight * times[i]
    moment += t[index]
    if not t[index] <= moment <= t[index + 1]:
        return float(linear)
    return float(moment)


def measure(corner, folder, codes, name, edges_per_code=SWEEP_EDGES, last_rise=False, timing=None, store=None,
            max_step=None):
    """Delays of every code of sequence(codes) as {code: {"rise": s, "fall": s}}, in the runs that
    split() gives. store, when given, is called with the results after each run."""
    order = sequence(codes)
    if timing is None:
        timing = measure_timing(corner, folder, f"{name}_timing", max_step)

    # every run toggles at the half period of the whole order, as one long run would
    half = half_time(plan(order, edges_per_code, last_rise)[0], timing)

    result = {}
    for part, piece in enumerate(split(order, edges_per_code)):
        result.update(run_codes(corner, folder, piece, timing, f"{name}_{part}", edges_per_code, last_rise,
                                max_step, half))
        if store is not None:
            store(result)
    return result


def sweep(corner, folder, codes, name="sweep"):
    """Rise and fall delay of delay_core at each code, in seconds, as {code: (rise_s, fall_s)}.

    The delay runs from the 50% crossing at the core's input to the 50% crossing at its output. The
    input comes from a ck_buf fed by a strobe source behind SOURCE_OHMS, and the output carries the
    register's clock gate and the ck_split of rx_bit. Controls are static levels behind CONTROL_OHMS on
    the core's ports, past the register. The strobe toggles every HALF (longer at a corner whose
    interpolator needs it), each code is held for three of its edges and the last two are measured,
    and the controls move between edges where no edge is inside the stage that changes, as the
    register does in the slice.
    """
    wanted = {_check_code(code) for code in codes}
    measured = measure(corner, folder, wanted, name)
    return {code: (measured[code]["rise"], measured[code]["fall"]) for code in sorted(wanted)}


def table_codes(segment=TABLE_SEGMENT, top=STAGES - 1):
    """Codes that the table measures: the coarse codes up to coarse setting `top` and the TABLE_FINE
    codes of `segment`."""
    return sorted({coarse * SEGMENT for coarse in range(top + 1)}
                  | {segment * SEGMENT + fine for fine in TABLE_FINE})


def segment_shape(delays):
    """Delays above the segment's first code at all 32 fine codes, from those at TABLE_FINE.

    A fine code between two measured ones takes the cubic through the four nearest measured codes of
    its own half, because the two halves are made by different devices of the interpolator.
    """
    result = np.zeros(SEGMENT)
    for first in (0, SEGMENT // 2):
        known = [fine for fine in TABLE_FINE if first <= fine < first + SEGMENT // 2]
        for fine in range(first, first + SEGMENT // 2):
            if fine in known:
                result[fine] = delays[fine]
                continue
            place = int(np.searchsorted(known, fine))
            low = max(0, min(place - 2, len(known) - 4))
            points = known[low:low + 4]
            value = 0.0
            for point in points:
                weight = 1.0
                for other in points:
                    if other != point:
                        weight *= (fine - other) / (point - other)
                value += weight * delays[point]
            result[fine] = value
    return result


def build_table(rise, segment=TABLE_SEGMENT):
    """1024 rising-edge delays above code 0 from the coarse codes and one segment.

    rise maps code to rising delay and must hold the TABLE_FINE codes of `segment` and the coarse codes
    from 0 up to a highest one, at least one segment above `segment`. Each segment takes the measured
    segment's shape (segment_shape()), as a share of its own coarse step, on its own coarse step.
    Coarse codes above the highest measured one take the mean of the last measured steps of the same
    position, because the steps alternate between stages of even and odd position. The last segment
    takes the step below it.
    """
    if not 0 <= segment < STAGES - 1:
        raise ValueError(f"segment {segment} has no coarse code above it")
    top = 0
    while top + 1 < STAGES and (top + 1) * SEGMENT in rise:
        top += 1
    needed = table_codes(segment, top)
    missing = [code for code in needed if code not in rise]
    if top <= segment:
        missing = [(segment + 1) * SEGMENT]
    if missing:
        raise ValueError(f"codes {missing[:8]} are missing from the measured delays")
    values = {code: float(rise[code]) for code in needed}
    bad = [code for code, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"delay at code {bad[0]} is not finite")

    coarse = [values[stage * SEGMENT] for stage in range(top + 1)]
    measured_steps = np.diff(coarse)
    steps = list(measured_steps)
    while len(coarse) < STAGES:
        recent = measured_steps[-EXTENSION_STEPS:]
        alike = recent[(len(measured_steps) - len(recent) + np.arange(len(recent))) % 2 == len(steps) % 2]
        step = float(np.mean(alike)) if len(alike) else float(recent[-1])
        steps.append(step)
        coarse.append(coarse[-1] + step)
    coarse = np.array(coarse)
    steps = np.append(np.array(steps), steps[-1])
    base = segment * SEGMENT
    span = values[base + SEGMENT] - values[base]
    if span <= 0:
        raise ValueError(f"coarse step of segment {segment} is {span * 1e12:.2f} ps, so it has no shape")
    shape = segment_shape({fine: values[base + fine] - values[base] for fine in TABLE_FINE}) / span

    table = (coarse[:, None] + steps[:, None] * shape[None, :]).reshape(-1)
    return table - values[0]


def lock_segment(timing, delay=LOCK_DELAY):
    """Segment that holds `delay` above code 0, from the timing run's rising delays."""
    zero = timing.out("rise", 0)
    segment = 0
    while segment < STAGES - 1 and timing.out("rise", (segment + 1) * SEGMENT) - zero <= delay:
        segment += 1
    return segment


def code_table(corner, folder, name="table"):
    """Rising-edge delay of delay_core above code 0 at all 1024 codes, and the codes really simulated.

    Measured on transistors as in sweep(), at a TABLE_STEP largest time step, with each code held for
    two edges, a falling edge that is not measured and the rising edge that is: the TABLE_FINE codes of
    segment TABLE_SEGMENT (codes 96 to 127, where the slaves sit at a quarter of the lock code) and the
    coarse codes (c*32) up to TABLE_MARGIN segments past the lock segment that the timing run predicts.
    The other codes are built by build_table(). The run fails when the lock code of the table lies
    outside the measured coarse codes. Returns (table, measured), where table is a numpy array of 1024
    delays in seconds and measured is {code: rise_s} of every code simulated, as absolute delays.
    """
    timing = measure_timing(corner, folder, f"{name}_timing", TABLE_STEP)
    top = min(lock_segment(timing) + TABLE_MARGIN, STAGES - 1)
    measured = measure(corner, folder, table_codes(top=top), name, edges_per_code=TABLE_EDGES, last_rise=True,
                       timing=timing, max_step=TABLE_STEP)
    rise = {code: edges["rise"] for code, edges in measured.items()}
    table = build_table(rise)

    # every code up to the lock code must rest on measured coarse codes
    lock = int(np.argmin(np.abs(table - LOCK_DELAY)))
    if (lock >> 5) + 1 > top:
        raise spicerun.SimulationError(f"the lock code {lock} lies beyond coarse code {top * SEGMENT}, the "
                                       f"highest one measured")
    return table, rise
