#!/usr/bin/env python3
"""Delay line bench: fine step, monotonicity, range and bow of delay_core on transistors."""

import argparse
import json
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import line_sweep, spicerun  # noqa: E402
from measure import waveform  # noqa: E402

SEGMENT = line_sweep.SEGMENT
SEGMENTS = line_sweep.SEGMENTS
CODES = 1024

# delays above code 0 whose segments are measured code by code: a slave at a quarter of the strobe
# period, the upper end of the training range, and the master at lock
TARGETS = {"quarter": 62.5e-12, "three_quarter": 187.5e-12, "lock": 250e-12}

# The fine codes of a swept segment run on the interpolator alone, its inputs driven with one period of
# both chains taken from the line run at the segment's coarse code, because the ladder carries the same
# edges at every code of a segment. The replay leaves out the interpolator's pull on the chains, which
# moved the upper half of segment 5 at ff by 0.01 ps. The period starts this share of a half period
# ahead of the earlier chain's edge.
REPLAY_MARGIN = 0.4
# largest difference between the replay and the line at the coarse code of the period; the line reads
# that code at the second and third edge after a turn move, 0.024 to 0.042 ps from the replay at ff, ss
# and tt, and a period taken at the wrong place moves it by picoseconds
REPLAY_TOLERANCE = 0.1e-12

CELLS = ["ck_buf", "ck_split", "dl_coarse_cell", "dl_interp", "dl_load_gate"]
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def segments_for(estimate, targets=TARGETS):
    """{name: segment} holding each target delay above code 0, from estimated rising delays at the
    coarse codes (estimate(code) in seconds). A target that lands in a segment already taken moves
    to the next free segment above it."""
    zero = estimate(0)
    chosen = {}
    for name, target in targets.items():
        segment = 0
        while segment < SEGMENTS - 1 and estimate((segment + 1) * SEGMENT) - zero <= target:
            segment += 1
        while segment in chosen.values():
            segment += 1
        if segment > SEGMENTS - 1:
            raise ValueError(f"no free segment for the {name} delay of {target * 1e12:.1f} ps")
        chosen[name] = segment
    return chosen


def line_codes():
    # code 31 is kept for the first coarse boundary, the only one whose turning stage is driven from
    # outside the ladder
    return sorted({coarse * SEGMENT for coarse in range(SEGMENTS)} | {SEGMENT - 1, CODES - 1})


def bench_codes(segments):
    codes = set(line_codes())
    for segment in segments:
        codes |= {segment * SEGMENT + fine for fine in range(SEGMENT)}
    return sorted(codes)


def _pairs(delays):
    values = {}
    for code in sorted(delays):
        pair = delays[code]
        if len(pair) != 2 or not all(np.isfinite(value) for value in pair):
            raise ValueError(f"code {code}: delays {pair!r} are not two finite numbers")
        values[code] = np.array(pair, dtype=float)
    return values


def bow(delays, segments):
    """Departure of each edge's delay from the straight line through the two coarse codes of each
    segment, {code: (rise_s, fall_s)} in, figures in ps out, and {segment: (rise_ps, fall_ps)}.

    Every code from 32*s to 32*s + 32 of each segment s must be measured. Each edge keeps the sign of
    its largest departure (positive where the delay lies above the line), and bow_ps is the magnitude of
    the larger of the two.
    """
    segments = sorted(set(segments))
    if not segments:
        raise ValueError("no segment to take the bow of")
    values = _pairs(delays)
    worst = {}
    per_segment = {}
    for segment in segments:
        if not 0 <= segment < SEGMENTS - 1:
            raise ValueError(f"segment {segment} has no coarse code above it")
        base = segment * SEGMENT
        codes = np.arange(base, base + SEGMENT + 1)
        missing = [int(code) for code in codes if code not in values]
        if missing:
            raise ValueError(f"segment {segment}: codes {missing[:8]} were not measured")
        table = np.array([values[code] for code in codes])
        share = (codes - base)[:, None] / SEGMENT
        departure = table - (table[0] + share * (table[-1] - table[0]))
        largest = np.argmax(np.abs(departure), axis=0)
        per_segment[segment] = tuple(float(departure[largest[edge], edge]) * 1e12 for edge in range(2))
        for edge in range(2):
            value = per_segment[segment][edge]
            if edge not in worst or abs(value) > abs(worst[edge][0]):
                worst[edge] = (value, segment, int(codes[largest[edge]]))

    rising = abs(worst[0][0]) >= abs(worst[1][0])
    value, segment, code = worst[0] if rising else worst[1]
    result = {
        "bow_ps": abs(value),
        # the worst departure of each edge keeps its sign, so a sag reads negative
        "bow_rise_ps": worst[0][0],
        "bow_fall_ps": worst[1][0],
        "bow_rise_code": worst[0][2],
        "bow_fall_code": worst[1][2],
        "bow_segment": segment,
        "bow_code": code,
        "bow_rising": int(rising),
    }
    return result, per_segment


def whole_segments(codes):
    """Segments whose codes, and the coarse code above them, are all among `codes`."""
    codes = set(codes)
    return [segment for segment in range(SEGMENTS - 1)
            if all(segment * SEGMENT + fine in codes for fine in range(SEGMENT + 1))]


def figures(delays, segments):
    """Figures of a set of measured codes, {code: (rise_s, fall_s)}, with the bow of `segments`.

    fine_step is the largest change between two adjacent codes that were both measured, on either
    edge. A reversal is a code whose delay on either edge falls below that of the next lower code
    measured. range is the smaller of the rise and fall delays of the highest code above code 0.
    bow() gives the bow figures.
    """
    if 0 not in delays or len(delays) < 2:
        raise ValueError("code 0 and at least one more code are needed")
    codes = sorted(delays)
    values = _pairs(delays)

    steps = [values[code + 1] - values[code] for code in codes if code + 1 in values]
    if not steps:
        raise ValueError("no two adjacent codes were measured")
    steps = np.array(steps)
    reversed_codes = [code for previous, code in zip(codes, codes[1:]) if np.any(values[code] < values[previous])]
    top = values[codes[-1]] - values[0]
    coarse = [code for code in codes if code % SEGMENT == 0]
    coarse_steps = np.array([values[code + SEGMENT] - values[code] for code in coarse if code + SEGMENT in values])
    result = {
        "fine_step_ps": float(np.max(np.abs(steps))) * 1e12,
        "smallest_step_ps": float(np.min(steps)) * 1e12,
        "reversals": len(reversed_codes),
        "range_ps": float(np.min(top)) * 1e12,
        "range_rise_ps": float(top[0]) * 1e12,
        "range_fall_ps": float(top[1]) * 1e12,
        "top_code": codes[-1],
        "zero_rise_ps": float(values[0][0]) * 1e12,
        "zero_fall_ps": float(values[0][1]) * 1e12,
        "adjacent_pairs": len(steps),
    }
    if len(coarse_steps):
        result["coarse_step_max_ps"] = float(np.max(coarse_steps)) * 1e12
        result["coarse_step_min_ps"] = float(np.min(coarse_steps)) * 1e12
    result.update(bow(delays, segments)[0])
    return result, reversed_codes


def lock_code(delays, target=TARGETS["lock"]):
    """Lowest measured code whose rising delay above code 0 reaches target, or -1."""
    zero = delays[0][0]
    reached = [code for code in sorted(delays) if delays[code][0] - zero >= target]
    return reached[0] if reached else -1


def record(path, corner, delays, extra=None):
    data = {"corner": corner, "delays_s": {str(code): list(delays[code]) for code in sorted(delays)}}
    data.update(extra or {})
    path.write_text(json.dumps(data, indent=1) + "\n")


# fine codes on the interpolator alone
def _rows(text):
    """Rows of a netlist with continuation lines joined."""
    rows = []
    for row in text.splitlines():
        if row.startswith("+") and rows:
            rows[-1] += " " + row[1:]
        else:
            rows.append(row)
    return rows


def _nodes(row):
    words = [word for word in row.split() if "=" not in word]
    count = {"x": len(words) - 2, "m": 4, "q": 3, "j": 3}.get(row[0].lower(), 2)
    return set(words[1:1 + count])


def interpolator_core(sources, text=None):
    """delay_core from spice/delay_line.sp or `text` without its ladder, with the rows `sources` that
    drive the chains' ends in its place. Fails if the rest reads any other node of the ladder."""
    if text is None:
        text = (ROOT / "spice" / "delay_line.sp").read_text()
    core = _rows(text[text.index(".subckt delay_core"):text.index(".ends delay_core")])
    ports = set(core[0].split()[2:])
    rows = [row for row in core[1:] if row.strip() and row[0] not in "*."]
    ladder = [row for row in rows if row.startswith("xstage")]
    rest = [row for row in rows if not row.startswith("xstage")]
    shared = set().union(*map(_nodes, ladder)) & set().union(*map(_nodes, rest))
    inputs = {line_sweep.return_node(chain, 0) for chain in line_sweep.CHAINS}
    if not ladder or shared - ports != inputs:
        raise ValueError(f"the ladder of delay_core meets the rest at {sorted(shared - ports)}, not at the "
                         f"chains' ends {sorted(inputs)} alone")
    kept = [row for row in core if not row.startswith("xstage")]
    return "\n".join(kept + list(sources) + [".ends delay_core", ""])


def template(data, first, code, timing, half, vdd):
    """One period of both chains at the interpolator from input edge `first` of a line run on, where
    `code` holds for that edge and the next.

    data holds the run's waveforms. Returns (start, {chain: (times after start, volts)}, {edge
    direction: input crossing after the source edge}). The period starts REPLAY_MARGIN of a half
    period before the earlier chain's edge, and each chain must cross mid-rail exactly twice inside
    it, once each way.
    """
    t = np.asarray(data["time"], dtype=float)
    inputs = line_sweep._directed(t, data["v(in)"], vdd)
    offsets = {}
    for edge in (first, first + 1):
        moment, direction = inputs[edge]
        if direction != line_sweep.polarity(edge):
            raise spicerun.SimulationError(f"input edge {edge} is not a {line_sweep.polarity(edge)}")
        offsets[direction] = moment - line_sweep.source_edge(edge, half)

    period = 2 * half
    start = inputs[first][0] + min(timing.arrivals(line_sweep.polarity(first), code).values()) - REPLAY_MARGIN * half
    inside = (t > start) & (t < start + period)

    # the line run steps onto every corner of the strobe source, as the replay will; a corner of the
    # chains' waveform on one of those steps stopped ngspice with a time step too small
    late = np.mod(t[inside] - line_sweep.FIRST_EDGE, half)
    on_corner = np.concatenate([[False], (np.minimum(late, half - late) < 1e-15)
                                | (np.abs(late - line_sweep.SOURCE_EDGE) < 1e-15), [False]])
    shapes = {}
    for chain in line_sweep.CHAINS:
        v = np.asarray(data[f"v(xcore.{line_sweep.return_node(chain, 0)})"], dtype=float)
        level = np.interp(start, t, v)
        if abs(np.interp(start + period, t, v) - level) > 0.01 * vdd:
            raise spicerun.SimulationError(f"chain {chain.upper()} at code {code} does not repeat after a period")
        times = np.concatenate([[0.0], t[inside] - start, [period]])
        volts = np.concatenate([[level], v[inside], [level]])
        keep = np.concatenate([[True], np.diff(times) > 1e-18]) & ~on_corner
        times, volts = times[keep], volts[keep]
        senses = sorted(sense for _, sense in line_sweep._directed(times, volts, vdd))
        if senses != ["fall", "rise"]:
            raise spicerun.SimulationError(f"chain {chain.upper()} at code {code} crosses {senses} in its period")
        shapes[chain] = (times, volts)
    return start, shapes, offsets


def replay_source(chain, start, period, times, volts):
    """A B source that repeats one period of a chain, with no breakpoints, since a PWL source would force
    a time step at each of its points. ngspice's own trtol stays, which an XSPICE source would lower."""
    phase = f"(time - {start:.9e}) - {period:.9e} * floor((time - {start:.9e}) / {period:.9e})"
    points = ", ".join(f"{moment:.9e}, {value:.6f}" for moment, value in zip(times, volts))
    return f"breplay_{chain} {line_sweep.return_node(chain, 0)} vss v = pwl({phase}, {points})"


def replay(corner, folder, segment, period_data, timing, half, max_step):
    """{code: {"rise": s, "fall": s}} of the codes of `segment` on the interpolator, its chains driven
    with the period that template() took at the segment's coarse code. An input edge enters at its
    source edge plus the line run's offset."""
    start, shapes, offsets = period_data
    order = list(range(segment * SEGMENT, (segment + 1) * SEGMENT))
    held, measured = line_sweep.plan(order, line_sweep.SWEEP_EDGES)
    changes = line_sweep.schedule(held, timing, half)
    probes = line_sweep.change_probes(changes)
    last = len(held) - 1
    tstop = line_sweep.input_time(last, half, timing) + timing.out(line_sweep.polarity(last), held[last]) + 100e-12
    text = line_sweep.deck(corner, held, changes, half, tstop, probes, "sweep.txt",
                           f"interpolator of delay_core at codes {order[0]} to {order[-1]}, chains replayed", max_step)
    core = interpolator_core([replay_source(chain, start, 2 * half, *shapes[chain]) for chain in line_sweep.CHAINS])
    path = line_sweep._run(f"segment_{segment}", text, folder, core, max(10, len(held) // 5))

    data = waveform.read_wrdata(path / "sweep.txt")
    crossings = line_sweep._crossings(data, probes, corner["vdd"])
    line_sweep.check_changes(crossings, held, changes, timing, half)
    outputs = line_sweep._directed(data["time"], data["v(out)"], corner["vdd"])
    result = {}
    for edge, code in measured:
        direction = line_sweep.polarity(edge)
        entered = line_sweep.source_edge(edge, half) + offsets[direction]
        expected = timing.out(direction, code)
        found = [moment for moment, sense in outputs if sense == direction
                 and abs(moment - entered - expected) <= line_sweep.TOLERANCE + 0.1 * expected]
        if len(found) != 1:
            raise spicerun.SimulationError(f"segment {segment}, code {code}: {len(found)} {direction} output edges "
                                           f"near the expected one")
        result.setdefault(code, {})[direction] = found[0] - entered
    return result


def bench(corner, folder):
    timing = line_sweep.measure_timing(corner, folder, "timing")
    segments = segments_for(lambda code: timing.out("rise", code))
    step = line_sweep.time_step(timing)
    swept = sorted(set(segments.values()))

    # every run toggles at the half period that the line would need for every code of the bench
    everything = line_sweep.sequence(bench_codes(swept))
    half = line_sweep.half_time(line_sweep.plan(everything, line_sweep.SWEEP_EDGES)[0], timing)

    # line runs; a swept segment's coarse code that would open a run follows the coarse code below it
    # there as well, because the line is still settling 0.04 ps from power-up at a run's first code
    bases = {segment * SEGMENT for segment in swept}
    pieces = line_sweep.split(line_sweep.sequence(line_codes()), line_sweep.SWEEP_EDGES)
    pieces = [[piece[0] - SEGMENT] + piece if piece[0] in bases and piece[0] else piece for piece in pieces]
    measured = {}
    periods = {}
    for index, piece in enumerate(pieces):
        name = f"line_{index}"
        run = line_sweep.run_codes(corner, folder, piece, timing, name, max_step=step, half=half)
        for code, edges in run.items():
            measured.setdefault(code, edges)
        wanted = [code for code in piece if code in bases]
        if not wanted:
            continue
        data = waveform.read_wrdata(Path(folder) / name / "sweep.txt")
        skip = line_sweep.ripple_edges(piece[0], line_sweep.last_stage(piece), timing, half)
        held, plan = line_sweep.plan(piece, line_sweep.SWEEP_EDGES, line_sweep.WARMUP_EDGES + skip)
        delays = line_sweep.delays_from_crossings(data["time"], data["v(in)"], data["v(out)"], corner["vdd"],
                                                  held, timing, skip)
        if any(delays[edge] != run[code][line_sweep.polarity(edge)] for edge, code in plan):
            raise spicerun.SimulationError(f"{name}: the edges read again differ from the run's own")
        for base in wanted:
            first = min(edge for edge, code in plan if code == base)
            periods[base // SEGMENT] = template(data, first, base, timing, half, corner["vdd"])

    # segments
    anchor = 0.0
    for segment in swept:
        replayed = replay(corner, folder, segment, periods[segment], timing, half, step)
        base = segment * SEGMENT
        difference = max(abs(replayed[base][edge] - measured[base][edge]) for edge in ("rise", "fall"))
        if difference > REPLAY_TOLERANCE:
            raise spicerun.SimulationError(f"segment {segment}: the replay gives code {base} "
                                           f"{difference * 1e12:.3f} ps from the line")
        anchor = max(anchor, difference)
        measured.update({code: edges for code, edges in replayed.items() if code != base})

    delays = {code: (edges["rise"], edges["fall"]) for code, edges in measured.items()}
    result, reversed_codes = figures(delays, swept)
    result.update({f"segment_{name}": segment for name, segment in segments.items()})
    result["lock_code"] = lock_code(delays)
    result["codes"] = len(delays)
    result["time_step_ps"] = step * 1e12
    result["half_period_ps"] = half * 1e12
    result["replay_anchor_ps"] = anchor * 1e12
    bows = {str(segment): list(pair) for segment, pair in bow(delays, swept)[1].items()}
    record(Path(folder) / "delay_line.json", corner["corner"], delays,
           {"segments": segments, "reversed_codes": reversed_codes, "bow_ps": bows})
    return result


# corners for the full sweep, which runs outside signoff
def corner_files(name, folder, cells=CELLS, wire_scale=None):
    limits = tomllib.loads((ROOT / "signoff" / "slice.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"unknown corner {name}; the corners are {', '.join(corners)}")
    corner = corners[name]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {name}", f".include {pdk / 'asap7' / 'models' / 'ngspice' / MODELS[corner['process']]}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    params = dict(corner.get("params", {}))
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    lines += [f".param {key}={value}" for key, value in params.items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    parts = []
    for cell in cells:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing; run make first")
        parts.append(path.read_text())
    netlist.write_text("".join(parts))
    return {"header": header, "netlist": netlist, "dir": folder, "vdd": float(corner["vdd"]), "corner": name}


def full_sweep(name, top=CODES - 1):
    """Codes 0 to `top` at one corner, recorded in build/sweep/delay_line_CORNER.json as each run ends."""
    folder = ROOT / "build" / "sweep" / name
    corner = corner_files(name, folder)
    output = ROOT / "build" / "sweep" / f"delay_line_{name}.json"
    started = time.time()

    def store(measured):
        delays = {code: (edges["rise"], edges["fall"]) for code, edges in measured.items()}
        record(output, name, delays, {"wall_s": time.time() - started})
        print(f"{len(delays)} codes measured, up to code {max(delays)}", flush=True)

    timing = line_sweep.measure_timing(corner, folder, "timing")
    measured = line_sweep.measure(corner, folder, range(top + 1), "sweep", timing=timing, store=store,
                                  max_step=line_sweep.time_step(timing))
    delays = {code: (edges["rise"], edges["fall"]) for code, edges in measured.items()}
    result, reversed_codes = figures(delays, whole_segments(delays))
    record(output, name, delays, {"wall_s": time.time() - started, "reversed_codes": reversed_codes})
    return result


# runs whose codes end at the first coarse boundary and at segment 12
CUT_CHECK = {"low": [0, 1, 31, 32, 33, 63, 64], "high": [384, 385, 400, 415, 416]}


def differences(cut, full):
    """Largest difference between two sets of delays on either edge, in seconds, and the code."""
    if set(cut) != set(full) or not cut:
        raise ValueError("the cut and full runs measured different codes")
    worst, where = -1.0, None
    for code in sorted(cut):
        for edge in ("rise", "fall"):
            difference = abs(cut[code][edge] - full[code][edge])
            if not np.isfinite(difference):
                raise ValueError(f"code {code}: {edge} delay is not finite")
            if difference > worst:
                worst, where = difference, (code, edge)
    return worst, where


def cut_check(name, step):
    """The same codes on a cut line and on the full line, one run each, at one corner."""
    folder = ROOT / "build" / "sweep" / f"cut_{name}"
    corner = corner_files(name, folder)
    timing = line_sweep.measure_timing(corner, folder, "timing", step)
    result = {}
    for label, codes in CUT_CHECK.items():
        order = line_sweep.sequence(codes)
        runs = {line: line_sweep.run_codes(corner, folder, order, timing, f"{label}_{line}", max_step=step,
                                           full_line=line == "full")
                for line in ("cut", "full")}
        worst, (code, edge) = differences(runs["cut"], runs["full"])
        result[f"{label}_stages"] = line_sweep.last_stage(order) + 1
        result[f"{label}_largest_difference_ps"] = worst * 1e12
        result[f"{label}_code"] = code
        result[f"{label}_rising"] = int(edge == "rise")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--all", metavar="CORNER", help="every code at one corner, outside signoff")
    parser.add_argument("--top", type=int, default=CODES - 1, metavar="CODE", help="last code of --all")
    parser.add_argument("--cut-check", metavar="CORNER", help="a few codes on the cut and on the full line")
    arguments = parser.parse_args()
    if not SEGMENT <= arguments.top < CODES:
        parser.error(f"--top must lie between {SEGMENT} and {CODES - 1}, so that one segment is whole")
    started = time.time()
    if arguments.cut_check:
        result = cut_check(arguments.cut_check, line_sweep.MAX_STEP)
    elif arguments.all:
        result = full_sweep(arguments.all, arguments.top)
    else:
        corner = spicerun.environment()
        result = bench(corner, corner["dir"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime
    result["wall_s"] = time.time() - started
    # signoff prefixes each figure with the bench's name
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
