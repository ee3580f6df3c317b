#!/usr/bin/env python3
"""Code change bench: the slave line of rx_bit stepped across a coarse boundary under a running strobe."""

import argparse
import json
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

SEGMENT = line_sweep.SEGMENT
PERIOD = 250e-12
HALF = PERIOD / 2
PHASES = 16

# strobe at the pads, as the strobe-path run drives rx_strobe
STROBE_SWING = 0.35
STROBE_EDGE = 40e-12
PAD_OHMS = 43
FIRST_EDGE = 200e-12

# code and load come from core flops
CONTROL_OHMS = 1000
CONTROL_EDGE = 20e-12

# the dividers of the deserialiser leave reset before the strobe starts
RESET_RELEASE = 100e-12

# the pad sits 50 mV above vref, so the samplers resolve at once and load their clocks as in service
PAD_OFFSET = 50e-3
VREF_OHMS = 200
VREF_FARADS = "200f"

# load is high for more than a period, so that one whole rising edge of the line's output always takes
# it, and the code holds for one period after load falls, as the register needs
LOAD_WIDTH = PERIOD + 3 * PERIOD / 16
HOLD = PERIOD

# runs start with the line at its first code, the register's latches set by .ic, and the first loads
# come after two strobe periods, once the power-up ripple has left the line
SETTLE_PERIODS = 2
TAIL_PERIODS = 2

# a lock code is 250 ps of line above code 0
LOCK_DELAY = 250e-12

# timing run: code 128 on a line of six stages, as in the delay-line sweep, with one load up a fine
# code and one back down to time the register. The register takes a load up to a strobe period after
# it rises, at the first output edge after a whole low phase under load, so the run ends a period after
# the second load ends (at ss and -40 C six periods stopped before it was taken).
TIMING_CODE = 4 * SEGMENT
TIMING_PERIODS = 7

# the run without steps holds each code this many periods after the settling
REFERENCE_PERIODS = 3

CELLS = ["rx_strobe", "dl_coarse_cell", "dl_interp", "dl_latch", "dl_load_gate", "ck_split", "ck_buf",
         "rx_sampler", "des_dff", "clk_div2"]

LINE = "xrx.xline"
CLOCKS = ("xrx.ck_rise", "xrx.ck_fall")

METHOD = "trap"
LARGEST_STEP = 2e-12


def slave_line(last):
    """delay_core cut after stage `last` (line_sweep.short_core), delay_line with its register, and rx_bit
    without its word registers, which ck1 and ck1_late clock rather than the sampler clocks."""
    line = (ROOT / "spice" / "delay_line.sp").read_text()
    bit = [row for row in subcircuit((ROOT / "spice" / "rx_bit.sp").read_text(), "rx_bit")
           if not row.startswith("xword")]
    return "\n".join([line_sweep.short_core(last)] + subcircuit(line, "delay_line") + [""] + bit) + "\n"


def register_state(code, vdd):
    """.ic lines that start every latch of the register, and the load gate, at `code` with load low."""
    levels = line_code.controls(code)
    outputs = {f"pass{stage}": levels[f"csel{stage}"] for stage in range(line_code.STAGES - 1)}
    outputs["fsel_q"] = levels["fsel"]
    outputs.update({f"f{leg}_q": levels[f"f{leg}"] for leg in range(line_code.LEGS)})
    latches = {f"pass{stage}": f"xpass{stage}" for stage in range(line_code.STAGES - 1)}
    latches["fsel_q"] = "xfsel"
    latches.update({f"f{leg}_q": f"xfine{leg}" for leg in range(line_code.LEGS)})
    values = []
    for node, level in outputs.items():
        values += [f"v({LINE}.{node})={level * vdd:.4f}", f"v({LINE}.{latches[node]}.qb)={(1 - level) * vdd:.4f}"]
    values += [f"v({LINE}.xgate.held)=0", f"v({LINE}.xgate.heldb)={vdd:.4f}"]
    return [".ic " + " ".join(values[index:index + 6]) for index in range(0, len(values), 6)]


def control_sources(steps, first, vdd):
    """PWL sources behind CONTROL_OHMS for every code line and load.

    steps is a list of (request time, code): the code lines move to the code at the request, and load
    rises with them and falls LOAD_WIDTH later.
    """
    lines = []
    ports = list(line_code.controls(0)) + ["load"]
    for port in ports:
        if port == "load":
            level = 0
            changes = []
            for moment, _ in steps:
                changes += [(moment, 1), (moment + LOAD_WIDTH, 0)]
        else:
            level = line_code.controls(first)[port]
            changes = [(moment, line_code.controls(code)[port]) for moment, code in steps]
        points = [(0.0, level)]
        for moment, target in changes:
            if target == level:
                continue
            start = moment - CONTROL_EDGE / 2
            points += [(start, level), (start + CONTROL_EDGE, target)]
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


def deck(corner, line_file, first, steps, tstop, vectors, output, title, max_step):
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
        f"vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + CONTROL_EDGE:.4e} {vdd})",
        f"rrstb rstb_src rstb {CONTROL_OHMS}",
        f"vpad pad_src 0 {vdd / 2 + PAD_OFFSET:.4f}",
        f"rpad pad_src pad {PAD_OHMS}",
        f"vvref vref_src 0 {vdd / 2:.4f}",
        f"rvref vref_src vref {VREF_OHMS}",
        f"cvref vref 0 {VREF_FARADS}",
    ]
    lines += control_sources(steps, first, vdd)
    ports = " ".join(f"c_{port}" for port in line_code.controls(0))
    lines += [f"xrx pad vref dqs rstb {ports} c_load " + " ".join(f"w{bit}" for bit in range(8)) + " wck vdd 0 rx_bit"]
    lines += register_state(first, vdd)
    lines += spicerun.control(vectors, tstop, max_step, output, method=METHOD, stop_digits=5)
    return "\n".join(lines) + "\n"


KINDS = ("lost", "doubled", "moved", "narrow", "swing", "runt")

# CPU of each ngspice run, for the record
RUN_CPU = {}


def _run(name, folder, last, text_of):
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    line_file = place / "slave_line.sp"
    line_file.write_text(slave_line(last))
    before = cpu_seconds()
    path = spicerun.run(name, text_of(line_file.resolve()), folder, minutes=30)
    RUN_CPU[name] = cpu_seconds() - before
    return path


# timing of the line and of its register
TIMING_NODES = {"in": "dqs", "out": "xrx.strobe_delayed", "early": f"{LINE}.xcore.early",
                "late": f"{LINE}.xcore.late",
                **{f"fwd{stage}": f"{LINE}.xcore.fwd{stage}" for stage in range(1, 5)},
                **{f"ret{stage}": f"{LINE}.xcore.ret{stage}" for stage in range(1, 5)}}


def measure_timing(corner, folder, max_step=LARGEST_STEP):
    """line_sweep.Timing of the line behind rx_strobe, and the register's delay from a rising output
    edge to its outputs, for a rising and a falling control."""
    vdd = corner["vdd"]
    up = strobe_edge(2 * 3) - HALF / 2
    steps = [(up, TIMING_CODE + 1), (up + 2 * PERIOD, TIMING_CODE)]
    tstop = strobe_edge(2 * TIMING_PERIODS)
    vectors = [f"v({node})" for node in TIMING_NODES.values()] + [f"v({LINE}.f0_q)"]
    last = line_sweep.last_stage([TIMING_CODE + 1])
    path = _run("timing", folder, last, lambda line: deck(
        corner, line, TIMING_CODE, steps, tstop, vectors, "timing.txt", f"slave line timing at code {TIMING_CODE}",
        max_step))
    data = waveform.read_wrdata(path / "timing.txt")
    t = data["time"]
    crossings = {name: list(waveform.crossings(t, data[f"v({node})"], vdd / 2)) for name, node in TIMING_NODES.items()}
    timing = line_sweep.timing_from_crossings(crossings, strobe_edge(2), strobe_edge(3))

    # register: output edge to f0_q, up at the first load and down at the second
    register = {}
    out_rise = list(waveform.crossings(t, data[f"v({TIMING_NODES['out']})"], vdd / 2, "rise"))
    for (moment, _), direction in zip(steps, ("rise", "fall")):
        changes = list(waveform.crossings(t, data[f"v({LINE}.f0_q)"], vdd / 2, direction))
        changes = [change for change in changes if change > moment]
        if not changes:
            raise spicerun.SimulationError(f"timing run: the register never took the load at {moment * 1e12:.0f} ps")
        edges = [edge for edge in out_rise if moment < edge < changes[0]]
        if not edges:
            raise spicerun.SimulationError("timing run: the register changed before a rising output edge")
        register[direction] = changes[0] - edges[-1]
    return timing, register


# boundaries in use and where the register meets an edge
def lock_code(timing):
    zero = timing.out("rise", 0)
    for code in range(line_code.CODES):
        if timing.out("rise", code) - zero >= LOCK_DELAY:
            return code
    raise spicerun.SimulationError("the line never reaches a strobe period above code 0")


def boundaries_in_use(lock):
    """Coarse boundaries from code 32 up to the lock code: training sweeps a slave from code 0 to the
    master code, and tracking keeps it between a quarter and three quarters of it."""
    return [coarse * SEGMENT for coarse in range(1, lock // SEGMENT + 1)]


def edges_at_update(timing, register, boundary, direction):
    """Edges in the line when the register moves a slave across `boundary`.

    The register updates register[control] after a rising output edge of the old code. Returns a list
    of dicts, one for each later input edge inside the line at that moment: behind (half periods after
    the rising edge), polarity, and entered and left (s), the time that the edge had spent in the
    switching stage and the time that it still needed to leave it. Both are positive while it is
    inside.
    """
    stage = boundary // SEGMENT - 1
    old = boundary - 1 if direction == "up" else boundary
    control = "rise" if direction == "up" else "fall"
    update = timing.out("rise", old) + register[control]
    result = []
    for behind in range(1, 5):
        polarity = "fall" if behind % 2 else "rise"
        age = update - behind * HALF - (timing.source_to_input(polarity) - timing.source_to_input("rise"))
        if age < -HALF / 2 or age > timing.out(polarity, old):
            continue
        begin = timing.forward(polarity, stage)
        end = timing.returned(polarity, old, stage)
        result.append({"behind": behind, "polarity": polarity, "entered": age - begin, "left": end - age,
                       "to_early": timing.early(polarity, old) - age})
    return result


def depth(edge):
    return min(edge["entered"], edge["left"])


def choose_boundary(timing, register, boundaries):
    """The boundary whose switching stage holds an edge deepest inside, taking the shallower of the up
    and the down step, with the edge that does so in each direction."""
    best = None
    for boundary in boundaries:
        worst = {}
        for direction in ("up", "down"):
            edges = edges_at_update(timing, register, boundary, direction)
            worst[direction] = max(edges, key=depth) if edges else None
        if None in worst.values():
            continue
        score = min(depth(edge) for edge in worst.values())
        if best is None or score > best[0]:
            best = (score, boundary, worst)
    if best is None:
        raise spicerun.SimulationError("no boundary in use has an edge in the line at the update")
    return best[1], best[2]


# load requests
def schedule(boundary, base, loads=PHASES):
    """(request time, code, phase) for each load, alternately up to `boundary` and back down.

    Load j lands 3j sixteenths of a period after a rising strobe edge at the source (modulo a period),
    so 16 loads visit every phase; a second round of 16 moves every phase by one sixteenth, so that the
    up and the down steps swap phases. Each request waits for the load before it and the hold after it.
    """
    steps = []
    earliest = base
    for index in range(loads):
        phase = (3 * index + index // PHASES) % PHASES
        offset = phase * PERIOD / PHASES
        periods = int(np.ceil((earliest - base - offset) / PERIOD - 1e-9))
        moment = base + periods * PERIOD + offset
        code = boundary if index % 2 == 0 else boundary - 1
        steps.append((moment, code, phase))
        earliest = moment + LOAD_WIDTH + HOLD
    return steps


def one_code(timing):
    """Mean delay of one code at the corner: a coarse step over 32, both edges."""
    steps = [timing.out(edge, 2 * SEGMENT) - timing.out(edge, SEGMENT) for edge in ("rise", "fall")]
    return float(np.mean(steps)) / SEGMENT


# runs
def probes(stage):
    entry = "dqs" if stage == 0 else f"{LINE}.xcore.fwd{stage}"
    leaving = f"{LINE}.xcore.early" if stage == 0 else f"{LINE}.xcore.ret{stage}"
    return {"entry": entry, "leaving": leaving, "control": f"{LINE}.pass{stage}"}


def run_line(corner, folder, name, boundary, first, steps, tstop, max_step):
    stage = boundary // SEGMENT - 1
    nodes = list(CLOCKS) + list(probes(stage).values())
    vectors = [f"v({node})" for node in nodes]
    last = line_sweep.last_stage([boundary])
    path = _run(name, folder, last, lambda line: deck(
        corner, line, first, [(moment, code) for moment, code, *_ in steps], tstop, vectors, f"{name}.txt",
        f"slave line at code {first}" + (f", {len(steps)} loads across {boundary}" if steps else ""), max_step))
    return waveform.read_wrdata(path / f"{name}.txt")


def reference(corner, folder, boundary, code, base, max_step):
    """steady() of both sampler clocks in a run without steps at `code`."""
    tstop = base + (REFERENCE_PERIODS + 0.5) * PERIOD
    data = run_line(corner, folder, f"steady_{code}", boundary, code, [], tstop, max_step)
    vdd = corner["vdd"]
    return {clock: clock_edges.steady(data["time"], data[f"v({clock})"], vdd, PERIOD, base, tstop - HALF / 2)
            for clock in CLOCKS}


def updates(data, steps, stage, vdd, tstop):
    """For each load: the crossings of the switching stage's control before the next load, and how long
    an edge had been inside that stage at the first of them (None when the stage held no edge)."""
    t = data["time"]
    names = probes(stage)
    entries = np.array(waveform.crossings(t, data[f"v({names['entry']})"], vdd / 2))
    leaves = np.array(waveform.crossings(t, data[f"v({names['leaving']})"], vdd / 2))
    ends = [moment for moment, *_ in steps[1:]] + [tstop]
    result = []
    for (moment, code, phase), end in zip(steps, ends):
        direction = "rise" if code % SEGMENT == 0 else "fall"
        moved = [float(crossing) for crossing in waveform.crossings(t, data[f"v({names['control']})"], vdd / 2)
                 if moment < crossing < end]
        right = [float(crossing) for crossing in waveform.crossings(t, data[f"v({names['control']})"], vdd / 2,
                                                                    direction) if moment < crossing < end]
        inside = None
        if moved:
            entered = entries[entries < moved[0]]
            if entered.size:
                left = leaves[leaves > entered[-1]]
                if left.size and left[0] > moved[0]:
                    inside = moved[0] - float(entered[-1])
        result.append({"request": moment, "code": code, "phase": phase, "crossings": len(moved),
                       "crossed": len(moved) == 1 and len(right) == 1, "update": moved[0] if moved else None,
                       "inside": inside})
    return result


def check(data, vdd, references, start, tstop, tolerance):
    """clock_edges.bad_edges() of both sampler clocks against the runs without steps."""
    return {clock: clock_edges.bad_edges(data["time"], data[f"v({clock})"], vdd, PERIOD,
                                         [references[code][clock] for code in references], start, tstop - HALF,
                                         tolerance)
            for clock in CLOCKS}


def summary(found):
    return {
        "bad_edges": sum(len(items) for items in found.values()),
        "findings": {clock: [list(item) for item in items] for clock, items in found.items()},
        "kinds": {kind: sum(item[1] == kind for items in found.values() for item in items) for kind in KINDS},
        "largest_move_ps": max([size for items in found.values() for _, kind, size, _ in items if kind == "moved"],
                               default=0.0) * 1e12,
    }


def boundary_run(corner, folder, boundary, timing, register, max_step, loads=PHASES, label=None):
    vdd = corner["vdd"]
    label = label or str(boundary)
    base = strobe_edge(2 * SETTLE_PERIODS)
    references = {code: reference(corner, folder, boundary, code, base, max_step) for code in (boundary - 1, boundary)}
    steps = schedule(boundary, base, loads)
    tstop = steps[-1][0] + LOAD_WIDTH + HOLD + TAIL_PERIODS * PERIOD
    data = run_line(corner, folder, f"steps_{label}", boundary, boundary - 1, steps, tstop, max_step)
    tolerance = one_code(timing)
    found = check(data, vdd, references, base, tstop, tolerance)
    stage = boundary // SEGMENT - 1
    moments = updates(data, steps, stage, vdd, tstop)
    crossed = sum(step["crossed"] for step in moments)
    inside = [step["inside"] for step in moments if step["inside"] is not None]
    return {
        "boundary": boundary, "stage": stage, "loads": crossed,
        "one_code_ps": tolerance * 1e12,
        **summary(found),
        "updates": moments, "loads_with_edge_inside": len(inside),
        "inside_min_ps": min(inside) * 1e12 if inside else -1.0,
        "inside_max_ps": max(inside) * 1e12 if inside else -1.0,
        "references": {str(code): value for code, value in references.items()},
        "simulated_ns": (tstop + 2 * (base + (REFERENCE_PERIODS + 0.5) * PERIOD)) * 1e9,
    }


def bench(corner, folder, boundary=None):
    timing, register = measure_timing(corner, folder)
    lock = lock_code(timing)
    in_use = boundaries_in_use(lock)
    chosen, edges = choose_boundary(timing, register, in_use)
    if boundary is None:
        boundary = chosen
    elif boundary not in in_use:
        raise SystemExit(f"boundary {boundary} is not in use at {corner['corner']} (lock code {lock})")
    step = LARGEST_STEP
    result = boundary_run(corner, folder, boundary, timing, register, step)
    predicted = {direction: max(edges_at_update(timing, register, boundary, direction), key=depth)
                 for direction in ("up", "down")}
    figures = {
        "bad_edges": result["bad_edges"], "loads": result["loads"], "boundary": boundary, "stage": result["stage"],
        "lock_code": lock, "boundaries_in_use": len(in_use), "chosen_boundary": chosen,
        "edge_half_periods_behind": predicted["up"]["behind"],
        "edge_in_stage_up_ps": predicted["up"]["entered"] * 1e12,
        "edge_to_leave_up_ps": predicted["up"]["left"] * 1e12,
        "edge_in_stage_down_ps": predicted["down"]["entered"] * 1e12,
        "edge_to_leave_down_ps": predicted["down"]["left"] * 1e12,
        **{f"{kind}_edges": count for kind, count in result["kinds"].items()},
        "largest_move_ps": result["largest_move_ps"],
        "loads_with_edge_inside": result["loads_with_edge_inside"],
        "measured_in_stage_min_ps": result["inside_min_ps"], "measured_in_stage_max_ps": result["inside_max_ps"],
        "register_rise_ps": register["rise"] * 1e12, "register_fall_ps": register["fall"] * 1e12,
        "one_code_ps": result["one_code_ps"], "time_step_ps": step * 1e12,
    }
    record = {"corner": corner["corner"], "figures": figures, "run": result, "run_cpu_s": RUN_CPU,
              "timing": timing.figures, "register": register}
    (Path(folder) / "code_change.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    for clock, items in result["findings"].items():
        for _, kind, _, text in items:
            print(f"{clock}: {kind}: {text}", file=sys.stderr)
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
    in_use = boundaries_in_use(lock)
    chosen, _ = choose_boundary(timing, register, in_use)
    record = {"corner": name, "lock_code": lock, "chosen_boundary": chosen, "time_step_ps": LARGEST_STEP * 1e12,
              "timing": timing.figures, "register": register, "boundaries": {}}
    for boundary in in_use:
        before = cpu_seconds()
        try:
            result = boundary_run(corner, folder, boundary, timing, register, LARGEST_STEP)
        except (spicerun.SimulationError, ValueError) as error:
            result = {"boundary": boundary, "error": str(error)}
        result["predicted"] = {direction: edges_at_update(timing, register, boundary, direction)
                               for direction in ("up", "down")}
        result["cpu_s"] = cpu_seconds() - before
        record["boundaries"][str(boundary)] = result
        record["wall_s"] = time.time() - started
        output.write_text(json.dumps(record, indent=1, default=float) + "\n")
        print(f"boundary {boundary}: " + (f"error {result['error']}" if "error" in result else
              f"{result['bad_edges']} bad edges {result['kinds']}, {result['loads']} loads, largest move "
              f"{result['largest_move_ps']:.2f} ps"), flush=True)
    failed = [boundary for boundary, result in record["boundaries"].items()
              if "error" in result or result["bad_edges"] or result["loads"] < PHASES]
    return {"boundaries": len(in_use), "failed_boundaries": len(failed), "lock_code": lock,
            "chosen_boundary": chosen}


def recheck(name):
    """Findings of an all-boundaries run worked out again from its waveforms, after a change of the
    edge check."""
    output = ROOT / "build" / "code_change" / f"code_change_{name}.json"
    record = json.loads(output.read_text())
    vdd = _corner_vdd(name)
    base = strobe_edge(2 * SETTLE_PERIODS)
    for boundary, result in record["boundaries"].items():
        if "error" in result:
            continue
        steps = schedule(int(boundary), base)
        tstop = steps[-1][0] + LOAD_WIDTH + HOLD + TAIL_PERIODS * PERIOD
        data = waveform.read_wrdata(output.parent / name / f"steps_{boundary}" / f"steps_{boundary}.txt")
        references = {int(code): value for code, value in result["references"].items()}
        result.update(summary(check(data, vdd, references, base, tstop, result["one_code_ps"] * 1e-12)))
        print(f"boundary {boundary}: {result['bad_edges']} bad edges {result['kinds']}, largest move "
              f"{result['largest_move_ps']:.2f} ps", flush=True)
    output.write_text(json.dumps(record, indent=1, default=float) + "\n")


def _corner_vdd(name):
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "slice.limits.toml").read_text())
    return float({corner["name"]: corner for corner in limits["corner"]}[name]["vdd"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--boundary", type=int, help="run this boundary instead of the chosen one")
    parser.add_argument("--all", metavar="CORNER", help="every boundary in use at one corner, outside signoff")
    parser.add_argument("--recheck", metavar="CORNER", help="findings of an --all run again from its waveforms")
    arguments = parser.parse_args()
    started = time.time()
    if arguments.recheck:
        recheck(arguments.recheck)
        return
    if arguments.all:
        figures = all_boundaries(arguments.all)
        figures["cpu_s"] = cpu_seconds(own=True)
        figures["wall_s"] = time.time() - started
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    corner = spicerun.environment()
    figures = bench(corner, corner["dir"], arguments.boundary)
    figures["cpu_s"] = cpu_seconds(own=True)
    figures["wall_s"] = time.time() - started
    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
