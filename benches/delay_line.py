#!/usr/bin/env python3
"""Delay line bench: fine step, monotonicity and range of delay_core on transistors."""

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

SEGMENT = line_sweep.SEGMENT
SEGMENTS = line_sweep.SEGMENTS
CODES = 1024

# delays above code 0 whose segments are measured code by code: a slave at a quarter of the strobe
# period, the upper end of the training range, and the master at lock
TARGETS = {"quarter": 62.5e-12, "three_quarter": 187.5e-12, "lock": 250e-12}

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


def bench_codes(segments):
    # code 31 is kept for the first coarse boundary, the only one whose turning stage is driven from
    # outside the ladder
    codes = {coarse * SEGMENT for coarse in range(SEGMENTS)} | {SEGMENT - 1, CODES - 1}
    for segment in segments:
        codes |= {segment * SEGMENT + fine for fine in range(SEGMENT)}
    return sorted(codes)


def figures(delays):
    """Figures of a set of measured codes, {code: (rise_s, fall_s)}.

    fine_step is the largest change between two adjacent codes that were both measured, on either
    edge. A reversal is a code whose delay on either edge falls below that of the next lower code
    measured. range is the smaller of the rise and fall delays of the highest code above code 0.
    """
    if 0 not in delays or len(delays) < 2:
        raise ValueError("code 0 and at least one more code are needed")
    codes = sorted(delays)
    values = {}
    for code in codes:
        pair = delays[code]
        if len(pair) != 2 or not all(np.isfinite(value) for value in pair):
            raise ValueError(f"code {code}: delays {pair!r} are not two finite numbers")
        values[code] = np.array(pair, dtype=float)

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


def bench(corner, folder):
    timing = line_sweep.measure_timing(corner, folder, "timing")
    segments = segments_for(lambda code: timing.out("rise", code))
    codes = bench_codes(segments.values())
    step = line_sweep.time_step(timing)
    measured = line_sweep.measure(corner, folder, codes, "line", timing=timing, max_step=step)
    delays = {code: (edges["rise"], edges["fall"]) for code, edges in measured.items()}
    result, reversed_codes = figures(delays)
    result.update({f"segment_{name}": segment for name, segment in segments.items()})
    result["lock_code"] = lock_code(delays)
    result["codes"] = len(delays)
    result["time_step_ps"] = step * 1e12
    record(Path(folder) / "delay_line.json", corner["corner"], delays,
           {"segments": segments, "reversed_codes": reversed_codes})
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
    result, reversed_codes = figures(delays)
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
    if not 0 < arguments.top < CODES:
        parser.error(f"--top must lie between 1 and {CODES - 1}")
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
