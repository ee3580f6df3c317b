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
LEGS = line_code.LEGS
SEGMENT = line_code.SEGMENT
SEGMENTS = line_code.CODES // SEGMENT
CHAINS = ("a", "b")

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
# the largest step follows the corner's coarse step, as the error of a step between codes does: a ninth
# of it read every step within 0.07 ps of a 1 ps run
STEP_SHARE = 1 / 9
LARGEST_STEP = 3e-12
# the table feeds a model, which needs delays to a few tenths of a ps more than it needs the CPU
TABLE_STEP = 2e-12

# timing run: chain A turns at stage 4 and chain B at stage 5, all weight on A
TIMING_CODE = 4 * SEGMENT
TIMING_STAGES = 5
TIMING_STOP = FIRST_EDGE + 0.6e-9

# control changes sit GUARD after the last edge of a code was due at the part of the line that
# changes, and the next edge must reach that part no sooner than the settling time after it
GUARD = 20e-12
TURN_SETTLE = 30e-12
WEIGHT_SETTLE = 35e-12
QUIET_BEFORE = 5e-12
# the expected edge times are extrapolated from five stages, and the first stage is faster than the
# rest because the core's input drives it, so changes are placed this much further from the next edge
MARGIN = 10e-12
TOLERANCE = 30e-12
SETTLED = 120e-12

# the first edge after a control change is never measured, because it comes out up to 0.43 ps off
SWEEP_EDGES = 3
WARMUP_EDGES = 2

CODES_PER_RUN = 160
TABLE_SEGMENT = 3
# fine codes of the table's segment that are measured, close together where each half of the segment
# starts and its delay bends most
TABLE_FINE = (0, 1, 2, 6, 11, 15, 16, 17, 18, 22, 27, 31)
# the model and the training use codes up to the master's lock code, a strobe period above code 0, so
# the table measures coarse codes up to two segments past the segment that the timing run puts it in
LOCK_DELAY = 250e-12
TABLE_MARGIN = 2
# steps above the highest measured coarse code: the mean of the last six measured steps of the same
# position, even or odd
EXTENSION_STEPS = 6

# run cost in coarse stages: the interpolator, driver and load hold as many devices as 10 stages, and
# a new run spends about eight edges on power-up, warm-up and the last code's delay
FIXED_STAGES = 10
RUN_EDGES = 8


# line states
def core_ports():
    return ([f"turn{stage}_q" for stage in range(STAGES)] + ["fsel_q"]
            + [f"f{leg}_q" for leg in range(LEGS)])


def levels(code):
    """Control levels (0 or 1) on the delay_core ports for a code."""
    lines = line_code.controls(_check_code(code))
    result = {f"turn{stage}_q": lines[f"turn{stage}"] for stage in range(STAGES)}
    result["fsel_q"] = lines["fsel"]
    result.update({f"f{leg}_q": lines[f"f{leg}"] for leg in range(LEGS)})
    return result


def turn_stages(code):
    """{chain: stage where it turns}."""
    a, b = line_code.turns(_check_code(code))
    return {"a": a, "b": b}


def weighted_chains(code):
    """Chains that carry weight at the interpolator's output."""
    legs = line_code.middle_legs(code)
    outer = "b" if line_code.fsel(code) else "a"
    chains = set() if legs == LEGS else {outer}
    if legs:
        chains |= set(CHAINS)
    return chains


def sequence(codes):
    """Codes in the order that one run steps through, lowest first.

    A run enters a new segment at its coarse code, where all the weight sits on the chain that keeps
    its turn, so every coarse code between two wanted codes is added.
    """
    wanted = sorted({_check_code(code) for code in codes})
    if not wanted:
        raise ValueError("no codes to sweep")
    order = [wanted[0]]
    for code in wanted[1:]:
        for coarse in range((order[-1] >> 5) + 1, (code >> 5) + 1):
            if coarse * SEGMENT != code:
                order.append(coarse * SEGMENT)
        order.append(code)
    return order


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < line_code.CODES:
        raise ValueError(f"code must be an integer from 0 to {line_code.CODES - 1}, got {code!r}")
    return int(code)


# line cut after the last stage that a run can reach
def last_stage(codes):
    return min(max(max(turn_stages(code).values()) for code in codes) + 1, STAGES - 1)


def idle_level(chain, stage):
    """Level of a return chain's net at `stage` beyond every turn: chain A is high at odd stages and
    chain B at even ones, so that a turning stage passes the edge."""
    return "vdd" if (stage % 2 == 1) == (chain == "a") else "vss"


def short_core(last, text=None):
    """delay_core with stages 0 to `last` only, and the same ports, from spice/delay_line.sp or `text`.

    Stage `last` keeps its own devices and loads but takes its return inputs from the levels that the
    stages beyond it hold (idle_level()). A code whose later turn is below `last` sees the same devices
    and loads on its path on the cut line. The forward chain beyond `last` is dropped, though it runs
    on in the full line, because no turn reads it.
    """
    if not 0 < last < STAGES:
        raise ValueError(f"the line needs stages 0 to 1 at least and has {STAGES}, got {last}")
    if text is None:
        text = (ROOT / "spice" / "delay_line.sp").read_text()
    core = text[text.index(".subckt delay_core"):text.index(".ends delay_core")].splitlines()
    ties = {return_node(chain, last + 1): idle_level(chain, last + 1) for chain in CHAINS}
    kept = []
    for row in core:
        if row.startswith("xstage"):
            stage = int(row.split()[0][6:])
            if stage > last:
                continue
            if stage == last:
                row = " ".join(ties.get(node, node) for node in row.split())
        kept.append(row)
    stages = sum(row.startswith("xstage") for row in kept)
    if stages != last + 1:
        raise ValueError(f"delay_core gave {stages} stages for {last + 1}")
    return "\n".join(kept + [".ends delay_core", ""])


def split(order, edges_per_code):
    """Pieces of `order` for separate runs, each on a line cut after its highest turn.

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
            highest = max(highest, last_stage([order[start]]))
            edges = RUN_EDGES + (end - start) * edges_per_code
            cost = best[start] + edges * (highest + 1 + FIXED_STAGES)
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
    """Where an edge entering delay_core is expected, from one run at TIMING_CODE.

    Times are measured from the crossing at the core's input and kept for a rising and a falling input
    edge. The figures of a chain come from its own turn and return: chain A turns at even stages and
    chain B at odd ones, so each chain's turn is measured where it can turn. Stages beyond the fifth
    are extrapolated, which is only used to place control changes; every change is checked against the
    waveforms afterwards.
    """

    def __init__(self, figures):
        self.figures = figures

    def forward(self, edge, stage):
        figure = self.figures[edge]
        if stage == 0:
            return 0.0
        return figure["fwd1"] + (stage - 1) * figure["forward_stage"]

    def returned(self, edge, chain, turn, stage):
        """Time at which an edge leaves stage `stage` on chain `chain`, which turns at `turn`. Stage 0
        is the chain's input at the interpolator."""
        figure = self.figures[edge]
        if stage > turn:
            raise ValueError(f"an edge turning at stage {turn} never returns from stage {stage}")
        turned = self.forward(edge, turn) + figure[f"turn_{chain}"]
        back = turned + (turn - stage) * figure[f"return_{chain}"]
        return back + (figure[f"extra_{chain}"] if stage == 0 else 0.0)

    def leaves(self, edge, code, stage):
        """Time at which the last of an edge's chains leaves stage `stage`."""
        times = [self.returned(edge, chain, turn, stage) for chain, turn in turn_stages(code).items()
                 if turn >= stage]
        if not times:
            raise ValueError(f"no chain of code {code} returns from stage {stage}")
        return max(times)

    def arrivals(self, edge, code):
        """{chain: time at the interpolator}."""
        return {chain: self.returned(edge, chain, turn, 0) for chain, turn in turn_stages(code).items()}

    def early(self, edge, code):
        return min(self.arrivals(edge, code).values())

    def late(self, edge, code):
        return max(self.arrivals(edge, code).values())

    def out(self, edge, code):
        early, late = self.early(edge, code), self.late(edge, code)
        return early + self.figures[edge]["mix"] + (code % SEGMENT) / SEGMENT * (late - early)

    def source_to_input(self, edge):
        return self.figures[edge]["input"]


def forward_node(stage):
    return "in" if stage == 0 else f"fwd{stage}"


def return_node(chain, stage):
    return f"ret{chain}{stage}"


def timing_probes():
    return (["in"] + [forward_node(stage) for stage in range(1, TIMING_STAGES + 1)]
            + [return_node(chain, stage) for chain, turn in turn_stages(TIMING_CODE).items()
               for stage in range(turn + 1)] + ["out"])


def time_step(timing):
    """Largest time step for a corner, from its coarse step in the timing run, rounded down to 0.1 ps
    and kept between MAX_STEP and LARGEST_STEP."""
    coarse = min(timing.out(edge, 2 * SEGMENT) - timing.out(edge, SEGMENT) for edge in ("rise", "fall"))
    step = np.floor(coarse * STEP_SHARE / 0.1e-12 + 1e-9) * 0.1e-12
    return float(min(max(step, MAX_STEP), LARGEST_STEP))


def timing_from_crossings(crossings, first_rise, first_fall):
    """Timing figures from the first crossing of each probed node after each input edge.

    crossings maps each name of timing_probes() to its crossing times. first_rise and first_fall are
    the times at which the source's rising and falling edges were centred. At TIMING_CODE chain A
    turns at stage 4 and chain B at stage 5.
    """
    turns = turn_stages(TIMING_CODE)
    figures = {}
    for edge, source in (("rise", first_rise), ("fall", first_fall)):
        entered = [moment for moment in crossings["in"] if moment > source - SOURCE_EDGE]
        if not entered:
            raise spicerun.SimulationError(f"timing run: no {edge} edge at the core's input")
        start = entered[0]
        seen = {}

        def follow(names, after):
            for name in names:
                later = [moment for moment in crossings[name] if moment > after]
                if not later:
                    raise spicerun.SimulationError(f"timing run: the {edge} edge never reached {name}")
                seen[name] = after = later[0]

        follow([forward_node(stage) for stage in range(1, TIMING_STAGES + 1)], start)
        for chain, turn in turns.items():
            follow([return_node(chain, stage) for stage in range(turn, -1, -1)], seen[forward_node(turn)])
        follow(["out"], seen[return_node("a", 0)])
        relative = {name: moment - start for name, moment in seen.items()}

        figure = {
            "input": start - source,
            "fwd1": relative["fwd1"],
            "forward_stage": (relative[forward_node(TIMING_STAGES)] - relative["fwd1"]) / (TIMING_STAGES - 1),
            "mix": relative["out"] - relative[return_node("a", 0)],
        }
        for chain, turn in turns.items():
            figure[f"turn_{chain}"] = relative[return_node(chain, turn)] - relative[forward_node(turn)]
            figure[f"return_{chain}"] = ((relative[return_node(chain, 1)] - relative[return_node(chain, turn)])
                                         / (turn - 1))
            figure[f"extra_{chain}"] = (relative[return_node(chain, 0)] - relative[return_node(chain, 1)]
                                        - figure[f"return_{chain}"])
        for name in ("fwd1", "forward_stage", "turn_a", "turn_b", "return_a", "return_b", "mix"):
            if not 0 < figure[name] < HALF:
                raise spicerun.SimulationError(f"timing run: {name} of the {edge} edge is "
                                               f"{figure[name] * 1e12:.1f} ps")
        figures[edge] = figure
    return Timing(figures)


# input edges and the state that each one sees
def polarity(edge):
    return "rise" if edge % 2 == 0 else "fall"


def quiet_polarity(stage):
    """Input edge after which the forward input of `stage` rests low. A turn that moves after such an
    edge leaves every node of its chain at rest, because the forward input holds both turn gates off."""
    return "fall" if stage % 2 == 0 else "rise"


def plan(order, edges_per_code, warmup=WARMUP_EDGES):
    """The code held at each input edge, and the edges that are measured.

    The first code is also held for `warmup` edges after power-up. Each code then holds for
    `edges_per_code` edges, of which all but the first are measured. A code that the run leaves for a
    new segment holds one edge more where needed, so that the turn moves after an edge of
    quiet_polarity().
    """
    if edges_per_code < 2:
        raise ValueError("a code needs at least two edges, because the first one is not measured")
    order = [_check_code(code) for code in order]
    held = [order[0]] * warmup
    measured = []
    for index, code in enumerate(order):
        if index and code >> 5 != held[-1] >> 5 and polarity(len(held) - 1) != quiet_polarity(held[-1] >> 5):
            held.append(held[-1])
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


def _weights(code):
    return {port: level for port, level in levels(code).items() if not port.startswith("turn")}


def changes_between(old, new):
    """Changes of the step from code old to code new: ("weight", None) when fsel or a weight wire moves
    and ("turn", stage) when a chain moves its turn, `stage` being the lower of its two turns.

    A turn may move only by two stages, on one chain, and onto a chain that has no weight in the new
    code, so every edge sees either the old code or the new one whole. Other steps are refused.
    """
    steps = []
    if _weights(old) != _weights(new):
        steps.append(("weight", None))
    before, after = turn_stages(old), turn_stages(new)
    moved = [chain for chain in CHAINS if before[chain] != after[chain]]
    if moved:
        if len(moved) > 1 or abs(before[moved[0]] - after[moved[0]]) != 2:
            raise ValueError(f"code {old} to {new} is not a move of one chain by two stages")
        if moved[0] in weighted_chains(new):
            raise ValueError(f"code {old} to {new} moves the turn of chain {moved[0].upper()} onto a weight")
        steps.append(("turn", min(before[moved[0]], after[moved[0]])))
    return steps


def _window(kind, stage, old, new, before, after, timing):
    """(last edge due after `leaving`, next edge due after `entering`, settling time) of one change."""
    if kind == "turn":
        return timing.leaves(before, old, stage), timing.forward(after, stage), TURN_SETTLE
    return (max(timing.out(before, old), timing.late(before, old)), timing.early(after, new), WEIGHT_SETTLE)


def half_time(held, timing):
    """Half period of the input that lets every control change settle between the last edge of one code
    and the first edge of the next, rounded up to 5 ps and never under HALF.

    A weight change is taken after an edge of either polarity, so that the half period does not hang on
    how many edges a run spends on its warm-up.
    """
    need = HALF
    for edge in range(1, len(held)):
        for kind, stage in changes_between(held[edge - 1], held[edge]):
            edges = [("rise", "fall"), ("fall", "rise")]
            if kind == "turn":
                edges = [pair for pair in edges if pair[0] == quiet_polarity(stage)]
            for before, after in edges:
                offset = timing.source_to_input(before) - timing.source_to_input(after)
                last, next_edge, settle = _window(kind, stage, held[edge - 1], held[edge], before, after, timing)
                need = max(need, last + GUARD + settle + MARGIN - next_edge + offset)
    return float(np.ceil(need / 5e-12 - 1e-9) * 5e-12)


# control schedule
def schedule(held, timing, half):
    """Control changes between the input edges of a run.

    Returns a list of (time, edge, kind, stage): the change comes after input edge `edge - 1`, kind is
    "turn" (stage is the lower turn of the chain that moves) or "weight" (stage is None). A turn moves
    only after an edge of quiet_polarity(). Raises if an edge of the new code would reach the changing
    part of the line before the change has settled.
    """
    changes = []
    for edge in range(1, len(held)):
        old, new = held[edge - 1], held[edge]
        before, after = polarity(edge - 1), polarity(edge)
        for kind, stage in changes_between(old, new):
            if kind == "turn" and before != quiet_polarity(stage):
                raise ValueError(f"code {old} to {new}: the turn at stage {stage} would move after a {before} "
                                 f"edge, which leaves its forward input high")
            last, next_edge, settle = _window(kind, stage, old, new, before, after, timing)
            moment = input_time(edge - 1, half, timing) + last + GUARD
            arrival = input_time(edge, half, timing) + next_edge
            if arrival < moment + settle + MARGIN - 1e-15:
                place = "the interpolator" if kind == "weight" else f"stage {stage}"
                raise spicerun.SimulationError(f"code {old} to {new}: the next edge reaches {place} "
                                               f"{(arrival - moment) * 1e12:.0f} ps after the change")
            changes.append((moment, edge, kind, stage))
    return changes


def control_sources(held, changes, vdd):
    """One PWL source behind CONTROL_OHMS for every control port."""
    when = {(edge, kind): moment for moment, edge, kind, _ in changes}
    states = [levels(code) for code in held]
    lines = []
    for port in core_ports():
        kind = "turn" if port.startswith("turn") else "weight"
        level = states[0][port]
        points = [(0.0, 0), (SUPPLY_RAMP, level)]
        for edge in range(1, len(held)):
            target = states[edge][port]
            if target == level:
                continue
            moment = when[(edge, kind)]
            points += [(moment, level), (moment + CONTROL_EDGE, target)]
            level = target
        text = " ".join(f"{moment:.5e} {value * vdd:.4f}" for moment, value in points)
        lines += [f"vc_{port} c_{port}_src 0 pwl({text})", f"rc_{port} c_{port}_src c_{port} {CONTROL_OHMS}"]
    return lines


def _ports(netlist, cell):
    for row in Path(netlist).read_text().splitlines():
        words = row.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise spicerun.SimulationError(f"no subcircuit {cell} in {netlist}")


def load_gate(netlist):
    """The register's clock gate on the output's tap buffer, with load low and reset released."""
    connections = {"ck": "out_tap", "load": "load", "g": "open", "gb": "openb", "vdd": "vdd", "vss": "0",
                   "rstb": "vdd"}
    ports = _ports(netlist, "dl_load_gate")
    unknown = [port for port in ports if port not in connections]
    if unknown:
        raise spicerun.SimulationError(f"dl_load_gate has ports {unknown} that the bench does not drive")
    return "xgate " + " ".join(connections[port] for port in ports) + " dl_load_gate"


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

    # register tap and clock gate, and the clock splitter of rx_bit on the output
    lines += [
        "xtap out out_tap vdd 0 ck_buf",
        "vload load_src 0 0",
        f"rload load_src load {CONTROL_OHMS}",
        load_gate(corner["netlist"]),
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
    probes = timing_probes()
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


def change_probes(changes):
    """Nodes that check_changes() reads for a list of changes."""
    probes = {"in", "out", return_node("a", 0), return_node("b", 0)}
    for _, _, kind, stage in changes:
        if kind == "turn":
            probes |= {forward_node(stage)} | {return_node(chain, stage) for chain in CHAINS}
    return sorted(probes)


def ripple_edges(first, last, timing, half):
    """Input edges that come too early after power-up on a line of stages 0 to `last` at code `first`.

    From power-up the return chains settle from the far end of the line, one return stage at a time,
    and a chain that is still settling holds its turning stage shut. An edge is left out while its
    output would fall less than SETTLED after the ripple has crossed the interpolator.
    """
    figures = timing.figures.values()
    back = max(figure[f"return_{chain}"] for figure in figures for chain in CHAINS)
    ripple = SUPPLY_RAMP + (last + 1) * back + max(figure["mix"] for figure in figures)
    edges = 0
    while input_time(edges, half, timing) + timing.early(polarity(edges), first) - SETTLED < ripple:
        edges += 1
    return edges


def run_codes(corner, folder, order, timing, name, edges_per_code=SWEEP_EDGES, max_step=None, half=None,
              full_line=False):
    """{code: {"rise": s, "fall": s}} for the measured edges of every code of `order`, which must
    already be a valid sequence. The line is cut after the stages that `order` can reach unless
    full_line is set. half, when given, must be at least what the run needs."""
    vdd = corner["vdd"]
    last_kept = STAGES - 1 if full_line else last_stage(order)
    held, _ = plan(order, edges_per_code)
    need = half_time(held, timing)
    if half is None:
        half = need
    elif half < need - 1e-15:
        raise ValueError(f"a half period of {half * 1e12:.0f} ps is shorter than the {need * 1e12:.0f} ps "
                         f"that the run needs")
    skip = ripple_edges(order[0], last_kept, timing, half)
    held, measured = plan(order, edges_per_code, WARMUP_EDGES + skip)
    changes = schedule(held, timing, half)
    probes = change_probes(changes)
    last = len(held) - 1
    tstop = input_time(last, half, timing) + timing.out(polarity(last), held[last]) + 100e-12
    text = deck(corner, held, changes, half, tstop, probes, "sweep.txt",
                f"delay_core at {len(order)} codes from {order[0]} to {order[-1]}", max_step)
    path = _run(name, text, folder, short_core(last_kept), max(10, len(held) // 5))
    data = waveform.read_wrdata(path / "sweep.txt")
    crossings = _crossings(data, probes, vdd)
    check_changes(crossings, held, changes, timing, half)
    delays = delays_from_crossings(data["time"], data["v(in)"], data["v(out)"], vdd, held, timing, skip)
    result = {}
    for edge, code in measured:
        result.setdefault(code, {})[polarity(edge)] = delays[edge]
    return result


def check_changes(crossings, held, changes, timing, half):
    """Every control change must fall where the part of the line that it moves is quiet, after the last
    edge of the old code has left it, so that no edge saw a control move under it."""
    for moment, edge, kind, stage in changes:
        old, before = held[edge - 1], polarity(edge - 1)
        leaving = input_time(edge - 1, half, timing)
        if kind == "turn":
            due = {forward_node(stage): timing.forward(before, stage)}
            due.update({return_node(chain, stage): timing.returned(before, chain, turn, stage)
                        for chain, turn in turn_stages(old).items() if turn >= stage})
            settle = TURN_SETTLE
        else:
            due = {return_node(chain, 0): arrival for chain, arrival in timing.arrivals(before, old).items()}
            due["out"] = timing.out(before, old)
            settle = WEIGHT_SETTLE
        for node, expected in due.items():
            times = np.asarray(crossings[node])
            passed = times[(times >= leaving + expected - TOLERANCE) & (times < moment - QUIET_BEFORE)]
            inside = times[(times >= moment - QUIET_BEFORE) & (times <= moment + settle)]
            if len(passed) != 1 or len(inside):
                raise spicerun.SimulationError(
                    f"code {old} to {held[edge]}: {kind} change at {moment * 1e12:.1f} ps is not clear of "
                    f"the edges at {node} ({len(passed)} edge(s) before it, {len(inside)} inside)")


def delays_from_crossings(t, v_in, v_out, vdd, held, timing, skip=0):
    """Delay of every input edge of a run from edge `skip` on, in the order of `held` (None before it).

    The line settles from power-up in a ripple, so output crossings earlier than SETTLED before the
    output of edge `skip` is due are left out. After that the n-th output crossing belongs to the n-th
    input crossing from edge `skip`. Each pair must have one direction and a delay within TOLERANCE of
    the expected one, so that a lost or extra edge fails the run.
    """
    inputs = _directed(t, v_in, vdd)
    if len(inputs) < len(held):
        raise spicerun.SimulationError(f"{len(inputs)} input edges for {len(held)}")
    start = inputs[skip][0] + timing.out(polarity(skip), held[skip]) - SETTLED
    outputs = [crossing for crossing in _directed(t, v_out, vdd) if crossing[0] > start]
    if len(outputs) < len(held) - skip:
        raise spicerun.SimulationError(f"{len(outputs)} output edges for {len(held) - skip} input edges")
    delays = [None] * skip
    for edge, code in enumerate(held[skip:], start=skip):
        direction = polarity(edge)
        (entered, direction_in), (left, direction_out) = inputs[edge], outputs[edge - skip]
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


def measure(corner, folder, codes, name, edges_per_code=SWEEP_EDGES, timing=None, store=None, max_step=None):
    """Delays of every code of sequence(codes) as {code: {"rise": s, "fall": s}}, in the runs that
    split() gives. store, when given, is called with the results after each run."""
    order = sequence(codes)
    if timing is None:
        timing = measure_timing(corner, folder, f"{name}_timing", max_step)

    # every run toggles at the half period of the whole order, as one long run would, because a code's
    # delay moves with the period
    half = half_time(plan(order, edges_per_code)[0], timing)

    result = {}
    for part, piece in enumerate(split(order, edges_per_code)):
        result.update(run_codes(corner, folder, piece, timing, f"{name}_{part}", edges_per_code, max_step, half))
        if store is not None:
            store(result)
    return result


def sweep(corner, folder, codes, name="sweep"):
    """Rise and fall delay of delay_core at each code, in seconds, as {code: (rise_s, fall_s)}.

    The delay runs from the 50% crossing at the core's input to the 50% crossing at its output. The
    input comes from a ck_buf fed by a strobe source behind SOURCE_OHMS, and the output carries the
    register's clock gate and the ck_split of rx_bit. Controls are static levels behind CONTROL_OHMS on
    the core's ports, past the register. Each code is held for three edges and the last two are
    measured, and the controls move between edges where no edge is inside the part of the line that
    changes.
    """
    wanted = {_check_code(code) for code in codes}
    measured = measure(corner, folder, wanted, name)
    return {code: (measured[code]["rise"], measured[code]["fall"]) for code in sorted(wanted)}


def table_codes(segment=TABLE_SEGMENT, top=SEGMENTS - 1):
    """Codes that the table measures: the coarse codes up to segment `top` and the TABLE_FINE codes of
    `segment`."""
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


def build_table(delays, segment=TABLE_SEGMENT):
    """1024 delays of one edge above code 0 from the coarse codes and one segment.

    delays maps code to delay and must hold the TABLE_FINE codes of `segment` and the coarse codes
    from 0 up to a highest one, at least one segment above `segment`. Each segment takes the measured
    segment's shape (segment_shape()), as a share of its own coarse step, on its own coarse step.
    Coarse codes above the highest measured one take the mean of the last measured steps of the same
    position, because the steps alternate between stages of even and odd position. The last segment
    takes the step below it.
    """
    segments = SEGMENTS
    if not 0 <= segment < segments - 1:
        raise ValueError(f"segment {segment} has no coarse code above it")
    top = 0
    while top + 1 < segments and (top + 1) * SEGMENT in delays:
        top += 1
    needed = table_codes(segment, top)
    missing = [code for code in needed if code not in delays]
    if top <= segment:
        missing = [(segment + 1) * SEGMENT]
    if missing:
        raise ValueError(f"codes {missing[:8]} are missing from the measured delays")
    values = {code: float(delays[code]) for code in needed}
    bad = [code for code, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"delay at code {bad[0]} is not finite")

    coarse = [values[stage * SEGMENT] for stage in range(top + 1)]
    measured_steps = np.diff(coarse)
    steps = list(measured_steps)
    while len(coarse) < segments:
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
    while segment < SEGMENTS - 1 and timing.out("rise", (segment + 1) * SEGMENT) - zero <= delay:
        segment += 1
    return segment


def code_table(corner, folder, name="table"):
    """Delay of delay_core above code 0 at all 1024 codes on both edges, and the codes really simulated.

    Measured on transistors as in sweep(), at a TABLE_STEP largest time step: the TABLE_FINE codes of
    segment TABLE_SEGMENT (codes 96 to 127, where the slaves sit at a quarter of the lock code) and the
    coarse codes (c*32) up to TABLE_MARGIN segments past the lock segment that the timing run predicts.
    The other codes are built by build_table() for each edge. The run fails when the lock code of the
    rising table lies outside the measured coarse codes. Returns a dict, delays in seconds:

    - table: numpy array of the 1024 rising delays above the rising delay of code 0
    - table_fall: numpy array of the 1024 falling delays above the falling delay of code 0
    - measured: {code: rising delay} of every code simulated, absolute
    - measured_fall: {code: falling delay} of the same codes, absolute
    """
    timing = measure_timing(corner, folder, f"{name}_timing", TABLE_STEP)
    top = min(lock_segment(timing) + TABLE_MARGIN, SEGMENTS - 1)
    measured = measure(corner, folder, table_codes(top=top), name, timing=timing, max_step=TABLE_STEP)
    rise = {code: edges["rise"] for code, edges in measured.items()}
    fall = {code: edges["fall"] for code, edges in measured.items()}
    table = build_table(rise)

    # every code up to the lock code must rest on measured coarse codes
    lock = int(np.argmin(np.abs(table - LOCK_DELAY)))
    if (lock >> 5) + 1 > top:
        raise spicerun.SimulationError(f"the lock code {lock} lies beyond coarse code {top * SEGMENT}, the "
                                       f"highest one measured")
    return {"table": table, "table_fall": build_table(fall), "measured": rise, "measured_fall": fall}
