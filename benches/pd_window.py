#!/usr/bin/env python3
"""Phase detector bench: dead zone of pd_window on transistors."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import line_sweep, spicerun  # noqa: E402
from benches.lane import REGISTER_LOAD, cpu_seconds, instance_line, ports_of  # noqa: E402
from measure import waveform  # noqa: E402

PERIOD = 250e-12
FIRST_EDGE = 300e-12
SUPPLY_RAMP = 50e-12

# ref and fb leave a ck_buf each, whose 6-fin output inverter matches the last stage of dl_interp, and
# each carries the register clock gate of its own line as in dll_master
SOURCE_EDGE = line_sweep.SOURCE_EDGE
SOURCE_OHMS = line_sweep.SOURCE_OHMS
CK_DLL_LOAD = "2f"
OUTPUT_LOAD = "1f"

# skews of fb behind ref, in fine codes of the corner, one a strobe period after the warm-up
WARMUP_PERIODS = 3
SKEW_CODES = tuple(np.round(np.arange(-4.0, 4.0001, 0.2), 3))
MAX_STEP = 2e-12

# decisions are read late in each strobe period, clear of the precharge, and must sit near a rail
READ_AFTER = 0.9 * PERIOD
RAIL_SHARE = 0.1
# upw and dnw must hold still this long either side of each rising edge of ck_dll
HOLD_AROUND = 400e-12
CK_DLL_PERIOD = 8 * PERIOD
CK_DLL_TOLERANCE = 5e-12

# mismatch runs, outside signoff
MISMATCH_SEED = 4101

CELLS = ["ck_buf", "ck_split", "dl_coarse_cell", "dl_interp", "dl_load_gate", "pd_window"]


def fine_step(timing):
    """Average fine step of the corner: the rising coarse step of the timing run over 32."""
    coarse = timing.out("rise", 2 * line_sweep.SEGMENT) - timing.out("rise", line_sweep.SEGMENT)
    if not coarse > 0:
        raise spicerun.SimulationError(f"coarse step of {coarse * 1e12:.2f} ps from the timing run")
    return coarse / line_sweep.SEGMENT


def source(name, node, skews, vdd):
    """A strobe source behind SOURCE_OHMS whose n-th period is moved by skews[n]."""
    points = [(0.0, 0.0)]
    for index, skew in enumerate(skews):
        rise = FIRST_EDGE + index * PERIOD + skew
        points += [(rise - SOURCE_EDGE / 2, 0.0), (rise + SOURCE_EDGE / 2, vdd),
                   (rise + PERIOD / 2 - SOURCE_EDGE / 2, vdd), (rise + PERIOD / 2 + SOURCE_EDGE / 2, 0.0)]
    text = " ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)
    return [f"v{name} {node}_src 0 pwl({text})", f"r{name} {node}_src {node}_in {SOURCE_OHMS}",
            f"xdrive_{name} {node}_in {node} vdd 0 ck_buf"]


def deck(corner, skews, max_step=MAX_STEP):
    vdd = corner["vdd"]
    periods = len(skews)
    lines = [f"* pd_window over {periods} strobe periods",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})"]
    lines += source("ref", "ref", [0.0] * periods, vdd) + source("fb", "fb", skews, vdd)

    # register clock gates of the replica and master lines, load held low and reset released with the
    # supply
    lines += ["vload load 0 0", f"vrstb rstb 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})"]
    gate_ports = ports_of(Path(corner["netlist"]).read_text(), "dl_load_gate")
    for node in ("ref", "fb"):
        pins = {"ck": node, "load": "load", "g": f"open_{node}", "gb": f"openb_{node}", "rstb": "rstb",
                "vdd": "vdd", "vss": "0"}
        lines += [instance_line(f"xgate_{node}", "dl_load_gate", gate_ports, pins),
                  f"copen_{node} open_{node} 0 {REGISTER_LOAD}", f"copenb_{node} openb_{node} 0 {REGISTER_LOAD}"]

    lines += ["xpd ref fb upw dnw ck_dll vdd 0 pd_window",
              f"cck_dll ck_dll 0 {CK_DLL_LOAD}", f"cupw upw 0 {OUTPUT_LOAD}", f"cdnw dnw 0 {OUTPUT_LOAD}"]
    tstop = FIRST_EDGE + periods * PERIOD
    vectors = ["v(ref)", "v(fb)", "v(upw)", "v(dnw)", "v(ck_dll)", "v(xpd.dec_u)", "v(xpd.dec_d)"]
    lines += spicerun.control(vectors, tstop, max_step, "pd_window.txt", method="trap", stop_digits=5)
    return "\n".join(lines) + "\n"


def _vectors(data, names):
    missing = [name for name in ("time",) + names if name not in data]
    if missing:
        raise spicerun.SimulationError(f"no vector {', '.join(missing)} in the run's output")
    return data["time"]


def _rising(t, v, vdd):
    return np.array([moment for moment, direction in line_sweep._directed(t, v, vdd) if direction == "rise"])


def _falling(t, v, vdd):
    return np.array([moment for moment, direction in line_sweep._directed(t, v, vdd) if direction == "fall"])


def _level(t, v, moment, vdd):
    value = float(np.interp(moment, t, v))
    if RAIL_SHARE * vdd < value < (1 - RAIL_SHARE) * vdd:
        return None
    return value > vdd / 2


def readings(data, vdd, first=WARMUP_PERIODS):
    """(skew of fb behind ref at the pins, up, down) for every strobe period from `first` on.

    The skew runs between the mid-rail crossings of the rising edges of ref and fb. up and down are the
    set-reset latches of the early and late samplers, read READ_AFTER each rising edge of ref.
    """
    t = _vectors(data, ("v(ref)", "v(fb)", "v(xpd.dec_u)", "v(xpd.dec_d)"))
    ref = _rising(t, data["v(ref)"], vdd)
    fb = _rising(t, data["v(fb)"], vdd)
    if len(ref) <= first or not len(fb):
        raise spicerun.SimulationError(f"{len(ref)} rising edges of ref and {len(fb)} of fb")
    result = []
    for edge in ref[first:]:
        moment = edge + READ_AFTER
        if moment > t[-1]:
            break
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > PERIOD / 4:
            raise spicerun.SimulationError(f"no fb edge near the ref edge at {edge * 1e12:.1f} ps")
        up = _level(t, data["v(xpd.dec_u)"], moment, vdd)
        down = _level(t, data["v(xpd.dec_d)"], moment, vdd)
        if up is None or down is None:
            raise spicerun.SimulationError(f"a decision of the period at {edge * 1e12:.1f} ps is not at a rail")
        result.append((float(nearest - edge), up, down))
    return result


def edge(skews, asserted):
    """Skew at which a reading stops being asserted, as the skew grows; (edge, misread readings).

    The edge is placed midway between the two readings that bound it, at the split that leaves the fewest
    readings on the wrong side (the mean of such splits where several tie). Raises ValueError unless the
    reading is asserted at the low end of the sweep and released at the high end.
    """
    skews = np.asarray(skews, dtype=float)
    asserted = np.asarray(asserted, dtype=bool)
    if skews.ndim != 1 or skews.shape != asserted.shape or len(skews) < 2:
        raise ValueError("skews and readings must be two equal lists of at least two values")
    if not np.all(np.isfinite(skews)):
        raise ValueError("a skew is not finite")
    order = np.argsort(skews, kind="stable")
    skews, asserted = skews[order], asserted[order]
    if not asserted[0] or asserted[-1]:
        raise ValueError("the reading does not change from asserted to released within the sweep")

    # errors of a split before index i: released readings below it and asserted ones above it
    released_below = np.concatenate(([0], np.cumsum(~asserted)))
    asserted_above = np.concatenate((np.cumsum(asserted[::-1])[::-1], [0]))
    errors = released_below + asserted_above
    splits = [index for index in range(1, len(skews)) if errors[index] == errors[1:-1].min()]
    places = [(skews[index - 1] + skews[index]) / 2 for index in splits]
    return float(np.mean(places)), int(errors[splits[0]])


def window(rows):
    """Edges of the dead zone from readings (skew, up, down): (early edge, late edge, misread readings).

    UP is asserted while fb leads by more than the early edge, DOWN while it lags by more than the late
    edge, so the dead zone runs from the early edge to the late edge.
    """
    if not rows:
        raise ValueError("no readings")
    skews = [row[0] for row in rows]
    early, early_misread = edge(skews, [bool(row[1]) for row in rows])
    late, late_misread = edge([-skew for skew in skews], [bool(row[2]) for row in rows])
    return early, -late, early_misread + late_misread


def output_errors(data, vdd):
    """Rising edges of ck_dll at which upw or dnw differs from the decision that its falling edge took,
    or moves within HOLD_AROUND of it, and ck_dll periods off by more than CK_DLL_TOLERANCE."""
    t = _vectors(data, ("v(ck_dll)", "v(upw)", "v(dnw)", "v(xpd.dec_u)", "v(xpd.dec_d)"))
    rises = _rising(t, data["v(ck_dll)"], vdd)
    falls = _falling(t, data["v(ck_dll)"], vdd)
    checked = [moment for moment in rises if len(falls[falls < moment]) and moment + HOLD_AROUND <= t[-1]]
    if len(checked) < 2:
        raise spicerun.SimulationError(f"only {len(checked)} rising edges of ck_dll to check the outputs on")
    errors = sum(abs(later - earlier - CK_DLL_PERIOD) > CK_DLL_TOLERANCE for earlier, later in zip(checked, checked[1:]))
    for moment in checked:
        taken = falls[falls < moment].max()
        for port, decision in (("upw", "v(xpd.dec_u)"), ("dnw", "v(xpd.dec_d)")):
            span = (t >= moment - HOLD_AROUND) & (t <= moment + HOLD_AROUND)
            wanted = _level(t, data[decision], taken, vdd)
            held = data[f"v({port})"][span]
            level = held.mean() > vdd / 2
            steady = held.min() > (1 - RAIL_SHARE) * vdd if level else held.max() < RAIL_SHARE * vdd
            errors += int(wanted is None or level != wanted or not steady)
    return errors, len(checked)


def dead_zone(corner, folder, name="pd_window", timing=None, max_step=MAX_STEP):
    """Dead zone of pd_window at one corner, in ps and in average fine codes of the corner's line."""
    if timing is None:
        timing = line_sweep.measure_timing(corner, folder, f"{name}_timing")
    step = fine_step(timing)
    skews = [0.0] * WARMUP_PERIODS + [float(code) * step for code in SKEW_CODES]
    path = spicerun.run(name, deck(corner, skews, max_step), folder, minutes=20)
    data = waveform.read_wrdata(path / "pd_window.txt")
    rows = readings(data, corner["vdd"])
    early, late, misread = window(rows)
    errors, checked = output_errors(data, corner["vdd"])
    width = late - early
    return {
        "width_ps": width * 1e12, "offset_ps": (early + late) / 2 * 1e12, "codes": width / step,
        "early_edge_ps": early * 1e12, "late_edge_ps": late * 1e12, "fine_step_ps": step * 1e12,
        "both_asserted": sum(1 for _, up, down in rows if up and down), "misread": misread,
        "readings": len(rows), "output_errors": errors, "ck_dll_edges": checked,
    }


def mismatch(name, seeds, first_seed=MISMATCH_SEED):
    """The dead zone at nominal and with a delvtrand draw on every device of pd_window for each seed,
    at one corner outside signoff; results in build/pd_window/."""
    from benches import blocks, delay_line

    folder = ROOT / "build" / "pd_window" / name
    corner = delay_line.corner_files(name, folder, CELLS)
    timing = line_sweep.measure_timing(corner, folder, "timing")
    nominal = corner["netlist"].read_text()
    leaf = blocks.leaf_text(corner["netlist"], "pd_window")
    rows = [("nominal", dead_zone(corner, folder, "nominal", timing))]
    for seed in range(first_seed, first_seed + seeds):
        text, _ = blocks.mismatch_copy(leaf, "pd_window", "pd_window", np.random.default_rng(seed))
        netlist = folder / f"cells_{seed}.spice"
        netlist.write_text(nominal.replace(leaf, text))
        rows.append((seed, dead_zone(dict(corner, netlist=netlist), folder, f"seed_{seed}", timing)))
    lines = [f"{'seed':>8} {'early ps':>9} {'late ps':>9} {'width ps':>9} {'codes':>6} {'centre ps':>9} {'both':>4}"]
    for seed, zone in rows:
        lines.append(f"{seed:>8} {zone['early_edge_ps']:9.3f} {zone['late_edge_ps']:9.3f} {zone['width_ps']:9.3f} "
                     f"{zone['codes']:6.2f} {zone['offset_ps']:9.3f} {zone['both_asserted']:4d}")
    shifts = np.array([[zone["early_edge_ps"], zone["late_edge_ps"]] for _, zone in rows[1:]]) - \
        np.array([rows[0][1]["early_edge_ps"], rows[0][1]["late_edge_ps"]])
    step = rows[0][1]["fine_step_ps"]
    lines.append(f"edge shift under mismatch: rms {np.sqrt(np.mean(shifts ** 2)):.3f} ps "
                 f"({np.sqrt(np.mean(shifts ** 2)) / step:.2f} codes), largest {np.abs(shifts).max():.3f} ps "
                 f"({np.abs(shifts).max() / step:.2f} codes), fine step {step:.3f} ps")
    (ROOT / "build" / "pd_window" / f"mismatch_{name}.txt").write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def main():
    if len(sys.argv) > 1:
        if len(sys.argv) != 4 or sys.argv[1] != "--mismatch":
            sys.exit("usage: pd_window.py [--mismatch CORNER SEEDS]")
        print(mismatch(sys.argv[2], int(sys.argv[3])))
        return
    corner = spicerun.environment()
    started = time.time()
    zone = dead_zone(corner, corner["dir"])
    figures = {"dead_zone_codes": zone["codes"], "dead_zone_ps": zone["width_ps"],
               "early_edge_ps": zone["early_edge_ps"], "late_edge_ps": zone["late_edge_ps"],
               "offset_ps": zone["offset_ps"], "fine_step_ps": zone["fine_step_ps"],
               "both_asserted": zone["both_asserted"], "misread": zone["misread"], "readings": zone["readings"],
               "output_errors": zone["output_errors"], "ck_dll_edges": zone["ck_dll_edges"],
               "cpu_s": cpu_seconds(own=True), "wall_s": time.time() - started}
    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
