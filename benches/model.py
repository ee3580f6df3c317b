#!/usr/bin/env python3
"""Bench model: block simulations at the corner, then the peak-distortion model and its margins."""

import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from benches import blocks, pd_window, spicerun  # noqa: E402
from benches.lane import UI, cpu_seconds  # noqa: E402
from measure import prbs  # noqa: E402
from model import ber, budget, line  # noqa: E402

NEAR_BITS = 1_000_000
NEAR_SEED = 11
TRAIN_PINS = 18
TRAIN_SKEW = 40e-12
TRAIN_SEED = 23
STROBE_PERIOD = 2 * UI


def code_table(corner, folder):
    """The slave line's measured code table on both edges, as line_sweep.code_table() gives it, each
    edge checked. A missing sweep stops the bench, because no figure that rests on the table may stand
    without it."""
    try:
        from benches import line_sweep
    except ImportError:
        raise spicerun.SimulationError("benches/line_sweep.py is missing, so the line's code table "
                                       "cannot be measured") from None
    tables = line_sweep.code_table(corner, folder)
    if not isinstance(tables, dict):
        raise ValueError("the sweep gave no code table of both edges")
    missing = [key for key in ("table", "table_fall", "measured", "measured_fall") if key not in tables]
    if missing:
        raise ValueError(f"the sweep's code table lacks {', '.join(missing)}")
    return dict(tables, table=line.check_table(tables["table"]), table_fall=line.check_table(tables["table_fall"]))


def near_streams(count):
    """Victim PRBS7 and the neighbours on their own PRBS, as in the lane."""
    return (prbs.prbs(7, count), [prbs.prbs(9, count, seed=0x1A5), prbs.prbs(15, count, seed=0x3C3C)])


def victim_skew(eye, timing):
    """Skew of the transistor lane's own bit, in the scenario's terms: its eye centre at the receiver pad
    less the nearest strobe edge there and half a UI, folded into one UI."""
    skew = eye.centre - timing["flight"] + timing["data_minus_strobe"] - UI / 2
    return (skew + UI / 2) % UI - UI / 2


def run_training(table, untracked, eye_width, folder, first_skew, detector, seed=TRAIN_SEED):
    """The logic's own training on the model, through the cocotb scenario runner. Pin 0 carries the
    transistor lane's bit at its own skew, and the other pins skews drawn within 40 ps. The detector's
    window is pd_window's as simulated at the corner (pd_window.dead_zone)."""
    runner = ROOT / "tb" / "run_scenario.py"
    if not runner.exists():
        raise spicerun.SimulationError(f"{runner} is missing, so the logic cannot train on the model")
    rng = np.random.default_rng(seed)
    skews = rng.uniform(-TRAIN_SKEW, TRAIN_SKEW, TRAIN_PINS)
    skews[0] = first_skew
    table_ps = (table * 1e12).tolist()
    scenario = {
        "period_ps": STROBE_PERIOD * 1e12, "ui_ps": UI * 1e12,
        "master_table_ps": table_ps, "slave_table_ps": table_ps,
        # a window centred late by offset_ps reads as a replica that much longer
        "replica_mismatch_ps": detector["offset_ps"], "dead_zone_ps": detector["width_ps"],
        "untracked_ps": untracked * 1e12, "u_codes": line.untracked_codes(table, untracked),
        "strobe_running": True,
        # the scenario's check marks the bus-inversion slices
        "pins": [{"skew_ps": float(skew), "eye_width_ps": eye_width * 1e12, "word_slip": 0} for skew in skews * 1e12],
    }
    work = Path(folder) / "training"
    work.mkdir(parents=True, exist_ok=True)
    request, answer = work / "scenario.json", work / "result.json"
    answer.unlink(missing_ok=True)
    request.write_text(json.dumps(scenario))
    with open(work / "run.log", "w") as log:
        subprocess.run([sys.executable, str(runner), str(request), str(answer), "--build", str(work / "build")],
                       cwd=ROOT, check=True, timeout=600, stdout=log, stderr=subprocess.STDOUT)
    result = json.loads(answer.read_text())
    if not result.get("locked") or not result.get("train_done"):
        raise spicerun.SimulationError(f"the logic did not lock and train on the model, see {answer}")
    # a pin whose training failed keeps its place in the worst error, and is counted as well
    errors = [abs(pin["centre_error_ps"]) for pin in result["pins"]]
    failed = sum(1 for pin in result["pins"] if pin.get("failed"))
    victim = result["pins"][0]
    details = {"master_code": int(result["master_code"]), "victim_code": int(victim["code"]),
               "victim_k": int(victim["k"]), "victim_offset": int(victim["offset"]),
               "victim_error_ps": float(victim["centre_error_ps"]), "victim_skew_ps": float(first_skew * 1e12)}
    return {"train_error_ps": max(errors), "train_word_clocks": result["train_word_clocks"],
            "train_failed_pins": failed, "train_master_code": details["master_code"],
            "train_victim_code": details["victim_code"], "train_victim_error_ps": details["victim_error_ps"],
            "train_victim_skew_ps": details["victim_skew_ps"]}, details


def run(corner, folder):
    figures, context = {}, {}
    started = time.time()
    vdd = corner["vdd"]
    reference = vdd / 2

    # block simulations
    costs = {}

    def block(name, function, *arguments):
        before = cpu_seconds()
        result = function(corner, folder, *arguments)
        costs[name] = cpu_seconds() - before
        return result

    strobe = block("strobe", blocks.strobe_path)
    sampler = block("sampler", blocks.sampler, strobe["clock_rise_time"])
    far = block("far", blocks.far_route)
    crosstalk = block("crosstalk", blocks.crosstalk)
    far.update({side: crosstalk["6mm"][side] for side in ("neighbour_a", "neighbour_b")})
    near = crosstalk["1p5mm"]
    tables = block("table", code_table)
    table = tables["table"]
    detector = block("detector", pd_window.dead_zone)

    # strobe path at the corner's supply and 15 mV either side
    untracked = strobe["rise"][1]
    duty_error = strobe["fall"][1] - strobe["rise"][1] + far["strobe_high_error"]
    supply_jitter = max(strobe["rise"]) - min(strobe["rise"])

    # peak-distortion eye and budgets, 6 mm route
    far_pulses = model.Pulses.from_block(far, UI)
    eye = model.peak_distortion_eye(far_pulses, reference)
    if eye.width <= 0:
        raise spicerun.SimulationError("the 6 mm peak-distortion eye is closed")
    offset_mean, offset_sigma = budget.offset_spread(sampler["offsets"])
    timing = budget.timing_items(sampler["aperture"], duty_error, supply_jitter)
    voltage = budget.voltage_items(offset_mean, offset_sigma, sampler["sensitivity"])
    timing_margin = budget.timing_margin(eye.width, timing, UI)
    voltage_margin = budget.voltage_margin(eye.height_about_reference, voltage)

    # 6 mm pulses and budget items for the plots
    saved = {name: far[name] for name in ("low", "step", "start", "flight")}
    saved.update({name: far[name].tolist() for name in ("victim", "neighbour_a", "neighbour_b")})
    saved.update({"corner": corner["corner"], "vdd": vdd, "reference": reference, "ui": UI,
                  "timing_items": timing, "voltage_items": voltage})
    (Path(folder) / "model_6mm.json").write_text(json.dumps(saved))

    # inversion leaves every pattern of three adjacent lines possible, so the worst case is the same
    # with it off
    timing_margin_dbi_off = timing_margin

    # near route in pattern mode at the centre that training would choose
    near_pulses = model.Pulses.from_block(near, UI)
    near_eye = model.peak_distortion_eye(near_pulses, reference)
    if near_eye.width <= 0:
        raise spicerun.SimulationError("the 1.5 mm peak-distortion eye is closed")
    victim, neighbours = near_streams(NEAR_BITS)
    threshold_shift = abs(offset_mean) + budget.OFFSET_SIGMAS * offset_sigma
    errors, bits = model.error_count(near_pulses, victim, neighbours, near_eye.centre, reference,
                                     offsets=(threshold_shift, -threshold_shift), duty_error=duty_error,
                                     jitter_rms=budget.RANDOM_JITTER_RMS, noise_rms=budget.RANDOM_NOISE_RMS,
                                     seed=NEAR_SEED)

    lock = line.lock_code(table, STROBE_PERIOD)
    figures.update({
        "near_errors": errors, "near_bits": bits,
        "timing_margin_ui": timing_margin, "voltage_margin_mv": voltage_margin * 1e3,
        "timing_margin_dbi_off_ui": timing_margin_dbi_off,
        "ber_estimate_log10": ber.estimate_log10(timing_margin * UI, voltage_margin),
        "pulse_peak_mv": far_pulses.victim.max() * 1e3,
        "eye_width_ps": eye.width * 1e12, "eye_height_mv": eye.height * 1e3,
        "eye_height_about_vref_mv": eye.height_about_reference * 1e3,
        "eye_centre_ps": eye.centre * 1e12,
        "near_eye_width_ps": near_eye.width * 1e12, "near_eye_height_mv": near_eye.height * 1e3,
        "aperture_ps": sampler["aperture"] * 1e12, "offset_sigma_mv": offset_sigma * 1e3,
        "offset_mean_mv": offset_mean * 1e3, "sensitivity_mv": sampler["sensitivity"] * 1e3,
        "untracked_ps": untracked * 1e12, "duty_error_ps": duty_error * 1e12,
        "supply_jitter_ps": supply_jitter * 1e12,
        "lock_code": lock, "untracked_codes": line.untracked_codes(table, untracked),
        "first_bit_tx_ps": far["first_bit_tx"] * 1e12, "flight_ps": far["flight"] * 1e12,
        "data_minus_strobe_ps": far["data_minus_strobe"] * 1e12,
        "dead_zone_ps": detector["width_ps"], "dead_zone_codes": detector["codes"],
        "dead_zone_offset_ps": detector["offset_ps"],
    })

    # training by the logic on the model
    trained, training = run_training(table, untracked, eye.width, folder, victim_skew(eye, far), detector)
    figures.update(trained)

    for name, seconds in costs.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["wall_s"] = time.time() - started
    context.update({"far": far_pulses, "near": near_pulses, "eye": eye, "timing": far, "strobe": strobe,
                    "sampler": sampler, "table": table, "table_fall": tables["table_fall"],
                    "measured": tables["measured"], "untracked": untracked,
                    "duty_error": duty_error, "offsets": (offset_mean, offset_sigma), "training": training})
    return figures, context


def main():
    corner = spicerun.environment()
    started = time.time()
    figures, _ = run(corner, corner["dir"])
    figures["cpu_s"] = cpu_seconds(own=True)
    figures["wall_s"] = time.time() - started
    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
