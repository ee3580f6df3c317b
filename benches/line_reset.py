#!/usr/bin/env python3
"""delay_line out of reset: from a register state with the chains far apart to clean edges at code 0."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import line_sweep, spicerun  # noqa: E402
from measure import waveform  # noqa: E402
from scripts import line_code  # noqa: E402

PERIOD = 250e-12
FIRST_EDGE = 50e-12
SOURCE_EDGE = 30e-12
SOURCE_OHMS = 100
# release in the middle of a low phase of the strobe, after the reset has had two edges to clear the chains
RELEASE = FIRST_EDGE + PERIOD - PERIOD / 4
LIMIT_PERIODS = 3
JUDGED_PERIODS = 1
STOP = RELEASE + (LIMIT_PERIODS + JUDGED_PERIODS) * PERIOD
MAX_STEP = 3e-12
FULL_SWING = 0.9
# code 1 lies 0.16 ps from code 0 at ff on the falling edge, so an offset of half that or less is code 0
TOLERANCE = 0.08e-12

# register state at power-up: chain A turning at stage 0, chain B at stage 7 and every leg on the middle
# phase, so that both chains carry weight while they are far apart
START_TURNS = (0, 7)
START_LEGS = 16
# the line under test keeps the stages that the start state reaches, the reference only those of code 0
LINE_STAGES = max(START_TURNS) + 2
REFERENCE_STAGES = 2


def cut_core(text, stages, name):
    """delay_core with stages 0 to stages-1 only (line_sweep.short_core), under a new name."""
    core = line_sweep.short_core(stages - 1, text).splitlines()
    core[0] = core[0].replace(".subckt delay_core ", f".subckt {name} ", 1)
    core[core.index(".ends delay_core")] = f".ends {name}"
    return "\n".join(core) + "\n"


def cut_line(text, stages, name):
    """delay_line and its delay_core cut to the given stages, under names of their own. The latches of the
    stages left out go with them."""
    core = f"{name}_core"
    line = text[text.index(".subckt delay_line"):text.index(".ends delay_line")].splitlines()
    kept = []
    for row in line:
        words = row.split()
        if row.startswith(".subckt"):
            words[1] = name
        elif row.startswith("xturn") and int(words[0][len("xturn"):]) >= stages:
            continue
        elif row.startswith("xcore"):
            words[-1] = core
        kept.append(" ".join(words) if words else row)
    if sum(row.startswith("xturn") for row in kept) != stages:
        raise ValueError(f"delay_line gave {sum(row.startswith('xturn') for row in kept)} turn latches for {stages}")
    return cut_core(text, stages, core) + "\n".join(kept + [f".ends {name}", ""])


def line_text(text):
    """The line under test and the reference, each cut to the stages that it needs."""
    return cut_line(text, LINE_STAGES, "line_under_test") + cut_line(text, REFERENCE_STAGES, "line_reference")


def register_state(instance, stages, turns, legs, vdd):
    """.ic of one line's register: chains turning at the stages `turns`, `legs` legs on the middle phase and
    fsel low, with the latches closed. q is the net of the line, qb the latch's own node."""
    levels = {(f"xturn{stage}", f"turn{stage}_q"): int(stage in turns) for stage in range(stages)}
    levels[("xfsel", "fsel_q")] = 0
    levels.update({(f"xfine{leg}", f"f{leg}_q"): int(leg < legs) for leg in range(line_code.LEGS)})
    nodes = [f"v({instance}.{net})={level * vdd:g} v({instance}.{latch}.qb)={(1 - level) * vdd:g}"
             for (latch, net), level in levels.items()]
    # every other node starts at 0 V, which would open the pmos of every pass gate through gb until the
    # load gate settles and write the inputs' code 0 into the register without the reset
    closed = {"open": 0, "openb": 1, "xgate.gate_n": 1, "xgate.gate_p": 0, "xgate.held": 0, "xgate.heldb": 1}
    nodes += [f"v({instance}.{node})={level * vdd:g}" for node, level in closed.items()]
    return ".ic " + " ".join(nodes)


def deck(header, netlist, line, vdd):
    zero = line_code.controls(0)
    codes = [zero[f"turn{stage}"] for stage in range(line_code.STAGES)] + [zero["fsel"]] + \
            [zero[f"f{leg}"] for leg in range(line_code.LEGS)]
    rails = ["vdd" if level else "vss" for level in codes]
    half = PERIOD / 2
    lines = [
        "* delay_line leaving reset",
        f".include {header}",
        f".include {netlist}",
        f".include {line}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vstrobe strobe_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
        f"{half - SOURCE_EDGE:.4e} {PERIOD:.4e})",
        f"rstrobe strobe_src strobe {SOURCE_OHMS}",
        f"vrstb rstb 0 pwl(0 0 {RELEASE - 5e-12:.4e} 0 {RELEASE + 5e-12:.4e} {vdd})",

        # line under test with load low, as it stays when the controller's code is already 0 after a reset,
        # so that only the reset can bring the register to code 0
        "xdrive strobe in vdd vss ck_buf",
        "xline in out rstb " + " ".join(rails) + " vss vdd vss line_under_test",
        "xsplit out split split_b vdd vss ck_split",
        "csplit split vss '1f*cap_scale'",
        "csplit_b split_b vss '1f*cap_scale'",

        # the same line started at code 0 and never reset, as the reference
        "xdrive_reference strobe in_reference vdd vss ck_buf",
        "xreference in_reference reference vdd " + " ".join(rails) + " vss vdd vss line_reference",
        "xsplit_reference reference split_reference split_b_reference vdd vss ck_split",
        "csplit_reference split_reference vss '1f*cap_scale'",
        "csplit_b_reference split_b_reference vss '1f*cap_scale'",

        register_state("xline", LINE_STAGES, START_TURNS, START_LEGS, vdd),
        register_state("xreference", REFERENCE_STAGES, (0, 1), 0, vdd),
        # gear, because the trapezoidal rule stops at ff on a time step too small at the strobe node
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(reference) v(rstb)",
        f"tran 0.5p {STOP:.4e} 0 {MAX_STEP:.4e} uic",
        "wrdata edges.txt v(out) v(reference)",
        spicerun.FINISHED,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(t, out, reference, vdd, release=RELEASE, period=PERIOD, tolerance=TOLERANCE):
    """Judge the line's output against the reference edge by edge after release. Every reference edge
    needs exactly one output edge of its direction within an eighth of a period, no further than the tolerance,
    and a full swing before the next reference edge; an output edge that no reference edge claims is bad
    too. Returns the number of periods after release until every later edge is good, the edges judged
    after the limit, the bad ones among them, and the largest offset of a good edge there."""
    t, out = waveform.check_trace(t, out)
    reference = np.asarray(reference, dtype=float)
    level = vdd / 2
    mark = [(moment, direction) for direction in ("rise", "fall")
            for moment in waveform.crossings(t, reference, level, direction) if moment > release]
    mark.sort()
    if len(mark) < 2:
        raise ValueError("the reference has no edges after release")
    edges = {direction: waveform.crossings(t, out, level, direction) for direction in ("rise", "fall")}
    claimed = set()
    verdicts = []
    for index, (moment, direction) in enumerate(mark):
        near = [edge for edge in edges[direction] if abs(edge - moment) < period / 8]
        opposite = [edge for edge in edges["fall" if direction == "rise" else "rise"]
                    if abs(edge - moment) < period / 8]
        claimed.update((direction, edge) for edge in near)
        end = mark[index + 1][0] if index + 1 < len(mark) else t[-1]
        window = (t >= moment) & (t <= end)
        if direction == "rise":
            full = window.any() and out[window].max() >= FULL_SWING * vdd
        else:
            full = window.any() and out[window].min() <= (1 - FULL_SWING) * vdd
        offset = near[0] - moment if len(near) == 1 else None
        good = offset is not None and not opposite and abs(offset) <= tolerance and full
        verdicts.append((moment, good, offset))
    for direction, moments in edges.items():
        for edge in moments:
            if edge > release and (direction, edge) not in claimed:
                verdicts.append((edge, False, None))

    def period_of(moment):
        return int((moment - release) // period)

    bad_periods = [period_of(moment) for moment, good, _ in verdicts if not good]
    settled = max(bad_periods) + 1 if bad_periods else 0
    judged = [(good, offset) for moment, good, offset in verdicts if period_of(moment) >= LIMIT_PERIODS]
    offsets = [abs(offset) for good, offset in judged if good]
    return {
        "periods_to_full_swing": settled,
        "edges": len(judged),
        "bad_edges": sum(not good for good, _ in judged),
        "worst_offset_ps": max(offsets) * 1e12 if offsets else float("nan"),
    }


def main():
    corner = spicerun.environment()
    header, netlist, folder = (corner[key].resolve() for key in ("header", "netlist", "dir"))
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)

    started = time.time()
    try:
        line = folder / "line_reset_line.sp"
        line.write_text(line_text((ROOT / "spice" / "delay_line.sp").read_text()))
        path = spicerun.run("line_reset", deck(header, netlist, line, vdd), folder, minutes=20)
        data = waveform.read_wrdata(path / "edges.txt")
        figures = judge(data["time"], data["v(out)"], data["v(reference)"], vdd)
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        print(f"line_reset: {error}", file=sys.stderr)
        return 1

    print(f"# register started at turns {START_TURNS} with {START_LEGS} legs on the middle phase, "
          f"released {RELEASE * 1e12:.0f} ps, judged from {LIMIT_PERIODS} strobe periods after release")
    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
