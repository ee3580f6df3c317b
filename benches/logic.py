#!/usr/bin/env python3
"""Self-checking bench of the logic: slice_top in Icarus, closed around the line and detector model."""

import argparse
import json
import os
import random
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import line_model  # noqa: E402
import run_scenario  # noqa: E402

PERIOD = 250.0
UI = 125.0
LOCK_TIMEOUT = 1024
TRAIN_LIMIT = 5000
CENTRE_LIMIT = 6.0
DRIFT_LIMIT = 3.0
WORKERS = 2
LINE_TABLES = {corner: ROOT / "tests" / "cases" / f"delay_line_{corner}_table.json" for corner in ("tt", "ss", "ff")}
DRIFT = 1.045
# growths tried for the largest one that raises no retraining request
GROWTH_STEP = 0.0001
GROWTH_LIMIT = 0.1

# corners as the first lane measured them: mean fine step, lock code and fraction, untracked strobe path
CORNERS = {
    "ss": {"step": 0.9, "lock": 278, "fraction": 0.4, "untracked": 165.0},
    "tt": {"step": 0.6, "lock": 420, "fraction": 0.3, "untracked": 116.0},
    "ff": {"step": 0.4, "lock": 620, "fraction": 0.5, "untracked": 84.0},
}


def table(corner, **changes):
    spec = CORNERS[corner]
    return line_model.line_table(spec["step"], spec["lock"], spec["fraction"], PERIOD, **changes)


def scenario(corner="ss", seed=1, dead_zone_codes=1.5, untracked=None, lines=None, eye=90.0, slips=None, **extra):
    spec = CORNERS[corner]
    lines = lines or table(corner)
    untracked = spec["untracked"] if untracked is None else untracked
    generator = random.Random(seed)
    skews = [round(generator.uniform(-40.0, 40.0), 2) for _ in range(line_model.PINS)]
    slips = slips or [generator.randrange(16) for _ in range(line_model.PINS)]
    pins = [{"skew_ps": skew, "eye_width_ps": eye, "word_slip": slip, "dbi": pin in line_model.BUS_INVERSION_PINS}
            for pin, (skew, slip) in enumerate(zip(skews, slips))]
    result = {"period_ps": PERIOD, "ui_ps": UI, "master_table_ps": lines, "replica_mismatch_ps": 0.0,
              "dead_zone_ps": dead_zone_codes * spec["step"], "untracked_ps": untracked,
              "u_codes": round(untracked / spec["step"]), "strobe_running": True, "pins": pins}
    result.update(extra)
    return result


def first_eye_moves(model, pin, master):
    """Whether training's sweep from code 0 finds this pin's first whole eye outside the middle UI."""
    quarter, ui = (master + 2) // 4, (master + 1) // 2
    outside = [line_model.pin_state(model, pin, code)[0] for code in range(master + 1)]
    for left in range(1, master + 1):
        if outside[left - 1] and not outside[left]:
            right = left
            while right + 1 <= master and not outside[right + 1]:
                right += 1
            if right < master:
                centre = (left + right + 1) // 2
                return centre < quarter or centre >= quarter + ui
    return False


# checks, each returning a list of misses
def lock_misses(model, result, hold=True):
    misses = []
    if not result["locked"] or result["lock_failed"]:
        return [f"no lock (locked {result['locked']}, failed {result['lock_failed']})"]
    if result["lock_word_clocks"] is None or result["lock_word_clocks"] > LOCK_TIMEOUT:
        misses.append(f"lock took {result['lock_word_clocks']} clocks")
    code = result["master_code"]
    lines = model["master_table_ps"]
    allowed = max(line_model.step_ps(lines, code), line_model.step_ps(lines, max(code - 1, 0))) + model[
        "dead_zone_ps"] / 2
    if abs(line_model.lock_error_ps(model, code)) > allowed + 1e-9:
        misses.append(f"locked {result['lock_error_ps']} ps from one period at code {code}")
    if hold and result.get("master_moves_after_lock") != 0:
        misses.append(f"master moved {result.get('master_moves_after_lock')} times after lock")
    return misses


def edge_errors(entry):
    """A pin's centre error on each strobe edge. The falling edge is left out where it equals the rising
    one, as on a table without falling-edge delays."""
    errors = {"rising": entry["centre_error_ps"]}
    if entry.get("fall_error_ps", entry["centre_error_ps"]) != entry["centre_error_ps"]:
        errors["falling"] = entry["fall_error_ps"]
    return errors


def training_misses(model, result, stage="train", centre_limit=CENTRE_LIMIT):
    misses = []
    if not result["train_done"]:
        return ["training did not finish"]
    total = (result["lock_word_clocks"] or 0) + (result["train_word_clocks"] or 0)
    if total > TRAIN_LIMIT:
        misses.append(f"lock and training took {total} word clocks")
    master = result["master_code"]
    low, high = round(master / 4) - 1, round(3 * master / 4) + 1
    entries = result["stages"][stage]["pins"]
    for pin, entry in enumerate(entries):
        if entry["failed"]:
            misses.append(f"pin {pin} failed")
        else:
            for edge, error in edge_errors(entry).items():
                if abs(error) > centre_limit:
                    misses.append(f"pin {pin} {error} ps from its centre on the {edge} edge")
        if stage == "train" and not low <= entry["code"] <= high:
            misses.append(f"pin {pin} code {entry['code']} outside {low}..{high}")
    if not result["stages"][stage]["aligned"]:
        misses.append("received words not aligned to the sent words")
    if result["stages"][stage]["inversion_faults"]:
        misses.append(f"{result['stages'][stage]['inversion_faults']} bus-inversion choices not minimal")
    return misses


def step_misses(result):
    misses = [f"pin {pin} moved {entry['largest_step']} codes in one update"
              for pin, entry in enumerate(result.get("pins", [])) if entry["largest_step"] > 1]
    if result.get("master_max_step_after_lock", 0) > 1:
        misses.append(f"master moved {result['master_max_step_after_lock']} codes in one update after lock")
    return misses + order_misses(result, crossings=0)


# boundary steps that each slave must take each way, coarse and half, for the load order to count as tried
CROSSINGS = 3


def order_misses(result, crossings=CROSSINGS):
    """Loads of the slave lines out of the order that zero-weight switching needs."""
    misses = []
    for pin, entry in enumerate(result.get("pins", [])):
        loads = entry.get("loads")
        if loads is None:
            if crossings:
                misses.append(f"pin {pin} has no load counts")
            continue
        for name, text in (("mixed_loads", "loads changed a weight wire with a turn or fsel"),
                           ("early_weight_loads", "weight-wire loads came within two updates of their input's turn"),
                           ("invalid_states", "loads set controls of no code")):
            if loads[name]:
                misses.append(f"pin {pin}: {loads[name]} {text}")
        short = [f"{name} {loads[name]}" for name in ("coarse_up", "coarse_down", "half_up", "half_down")
                 if loads[name] < crossings]
        if short:
            misses.append(f"pin {pin} crossed too few boundaries ({', '.join(short)})")
    return misses


def master_misses(model, result):
    """Lock, with the master line holding the controller's code of the cycle before at every cycle."""
    misses = lock_misses(model, result)
    if result.get("master_off_code") is None:
        misses.append("no count of master cycles off the controller's code")
    elif result["master_off_code"]:
        misses.append(f"master line off the controller's code in {result['master_off_code']} cycles")
    return misses


# cases: each is a list of (scenario, check) pairs
def case_dead_zone():
    runs = []
    for corner in ("ss", "ff"):
        for codes in (0.5, 1.5, 3.0):
            runs.append((scenario(corner, dead_zone_codes=codes, train=False, hold_ns=1000), lock_misses))
    stepped = table("ss", step_at_lock_ps=4.0)
    runs.append((scenario("ss", lines=stepped, dead_zone_codes=1.5, train=False, hold_ns=1000), lock_misses))
    return runs


def case_unreachable():
    def failed_flag(model, result):
        return [] if result["lock_failed"] and not result["locked"] else [
            f"locked {result['locked']}, failure flag {result['lock_failed']}"]
    short = [code * 0.19 for code in range(line_model.CODES)]
    return [(scenario("tt", strobe_running=False, hold_ns=1000), failed_flag),
            (scenario("tt", lines=short, hold_ns=1000), failed_flag)]


def case_untracked_through_ui():
    runs = []
    for step in range(4):
        runs.append((scenario("ss", seed=10 + step, untracked=165.0 + step * UI / 4), training_misses))
    # a nominal centre at 12 ps: untracked 90.5 ps and a skew of +40 ps on pin 0
    directed = scenario("ss", seed=14, untracked=90.5)
    directed["pins"][0]["skew_ps"] = 40.0
    runs.append((directed, training_misses))
    return runs


# codes a period and untracked path of each skew sweep; the first is the linear line on which a pin with
# +12.3 ps of skew and a 111 ps eye once failed to find its left edge near code 0
SKEW_SWEEP = [(291.0, 138.7), (260.4, 210.0), (322.7, 80.0), (385.2, 175.0), (447.6, 100.0), (512.3, 150.0),
              (575.5, 120.0), (639.8, 190.0)]
SWEEP_EYE = 111.0


def case_skew_sweep():
    runs = []
    pitch = 80.0 / (line_model.PINS - 1)
    for index, (codes, untracked) in enumerate(SKEW_SWEEP):
        lock = int(codes)
        bow, spread = (0.0, 0.0) if index == 0 else (0.08, 0.05)
        lines = line_model.line_table(PERIOD / codes, lock, codes - lock, PERIOD, bow=bow, spread=spread)
        step = PERIOD / codes
        model = scenario("tt", seed=80 + index, lines=lines, untracked=untracked, eye=SWEEP_EYE)
        model["dead_zone_ps"] = 1.5 * step
        model["u_codes"] = round(untracked / step)
        shift = pitch * (index / len(SKEW_SWEEP) - 0.5)
        for pin, entry in enumerate(model["pins"]):
            entry["skew_ps"] = round(min(max(-40.0 + pitch * pin + shift, -40.0), 40.0), 2)
        if index == 0:
            model["pins"][0]["skew_ps"] = 12.3
        runs.append((model, training_misses))
    return runs


def drift_misses(model, result):
    misses = training_misses(model, result)
    if "drift_0" not in result["stages"]:
        return misses + ["no drift stage"]
    before = result["stages"]["train"]["pins"]
    after = result["stages"]["drift_0"]["pins"]
    for pin, (old, new) in enumerate(zip(before, after)):
        for edge, error in edge_errors(new).items():
            move = error - edge_errors(old).get(edge, old["centre_error_ps"])
            if abs(move) > DRIFT_LIMIT:
                misses.append(f"pin {pin} centre moved {move:.2f} ps on the {edge} edge")
    return misses + follow_misses(result) + step_misses(result)


def follow_misses(result):
    """The master at a lower code after the drift, and user data held while it moved there."""
    misses = []
    if result["stages"]["drift_0"]["master_code"] >= result["master_code"]:
        misses.append("master did not follow the drift")
    if not all(result.get("aligned_during_drift", [False])):
        misses.append("user data failed while the master followed the drift")
    return misses


def request_misses(result, wanted):
    stage = result["stages"]["drift_0"]
    if "retrain_request" not in stage:
        return ["retrain_request not read after the drift"]
    if stage["retrain_request"] and not wanted:
        return ["retraining requested below the threshold"]
    if wanted and not stage["retrain_request"]:
        return ["no retraining request after the drift"]
    return []


def followed_misses(model, result):
    """A growth past the threshold: the request raised, and user data held while the master followed."""
    misses = training_misses(model, result)
    if "drift_0" not in result["stages"]:
        return misses + ["no drift stage"]
    return misses + request_misses(result, True) + follow_misses(result) + step_misses(result)


def held_misses(trained):
    """A growth up to the threshold, on a run whose master must train within a code of the one the growth
    was found from: no request, and every centre within DRIFT_LIMIT of where training put it."""
    def check(model, result):
        misses = drift_misses(model, result)
        if "drift_0" not in result["stages"]:
            return misses
        if abs(result["master_code"] - trained) > 1:
            misses.append(f"master trained at code {result['master_code']}, more than a code from {trained}, so "
                          "the growth is not the threshold's")
        return misses + request_misses(result, False)
    return check


def drift_figures(result):
    """Master codes, request and the largest centre move on each edge of a drift run."""
    stages = (result or {}).get("stages", {})
    if "train" not in stages or "drift_0" not in stages:
        return {"ran": False}
    figures = {"ran": True, "trained_master": result["master_code"], "drifted_master": stages["drift_0"]["master_code"],
               "retrain_request": stages["drift_0"].get("retrain_request")}
    for old, new in zip(stages["train"]["pins"], stages["drift_0"]["pins"]):
        for edge, error in edge_errors(new).items():
            move = error - edge_errors(old).get(edge, old["centre_error_ps"])
            key = f"worst_{edge}_ps"
            if abs(move) > abs(figures.get(key, 0.0)):
                figures[key] = round(move, 3)
    return figures


def line_table(corner):
    """Scenario fields of a corner's line as swept on transistors: its rising table for the master and the
    slaves, and the slaves' falling table where the sweep holds one."""
    record = json.loads(LINE_TABLES[corner].read_text())
    fields = {"lines": record["table_ps"]}
    if "table_fall_ps" in record:
        fields["slave_table_fall_ps"] = record["table_fall_ps"]
    return fields


def relock_code(model, factor=1.0):
    """Code nearest one period once every delay of a checked scenario has grown by factor."""
    drifted = line_model.scaled(model, factor)
    return min(range(line_model.CODES), key=lambda code: abs(line_model.lock_error_ps(drifted, code)))


def threshold_growth(model, divisor):
    """The code nearest one period and the largest growth, in steps of GROWTH_STEP, that raises no
    retraining request wherever the locks land. The controller locks anywhere in the detector's dead
    zone, so the trained and the relocked master may each sit a code from the nearest one, and the change
    is taken two codes larger against a trained code one lower."""
    checked = line_model.check(model)
    nearest = relock_code(checked)
    growth = 1.0
    for step in range(1, round(GROWTH_LIMIT / GROWTH_STEP) + 1):
        factor = round(1.0 + step * GROWTH_STEP, 6)
        if (nearest - relock_code(checked, factor) + 2) * divisor > nearest - 1:
            return growth, nearest
        growth = factor
    raise ValueError(f"no request within {GROWTH_LIMIT:.0%} of growth")


def retrain_divisor(rtl):
    """The retraining threshold of slice_top in an RTL folder as a divisor of the trained master code:
    2**n for the request's compare of {master_change, n'b0} against the trained code."""
    text = (Path(rtl) / "slice_top.sv").read_text()
    found = re.findall(r"\{\s*master_change\s*,\s*(\d+)'b0\s*\}\s*>\s*16'\(master_trained\)", text)
    if len(found) != 1:
        raise ValueError("no single compare of master_change against master_trained in slice_top.sv")
    return 2 ** int(found[0])


def labelled(label, check):
    def labelled_check(model, result):
        return [f"{label}: {miss}" for miss in check(model, result)]
    return labelled_check


def case_drift(rtl=run_scenario.RTL):
    # each corner's line as swept on transistors, grown past the retraining threshold and up to it
    def events(factor):
        return [{"type": "drift", "factor": factor, "settle_ns": 3000}]
    runs = []
    try:
        divisor = retrain_divisor(rtl)
    except (OSError, ValueError) as error:
        return [(None, f"retraining threshold unknown: {error}")]
    for corner, path in LINE_TABLES.items():
        try:
            fields = line_table(corner)
            growth, trained = threshold_growth(scenario(corner, seed=21, **fields), divisor)
        except (OSError, ValueError, KeyError, TypeError) as error:
            reason = error.strerror if isinstance(error, OSError) else f"{type(error).__name__} {error}"
            runs += [(None, f"{corner} table {os.path.relpath(path, ROOT)} unreadable: {reason}")] * 2
            continue
        for factor, check, figures in ((DRIFT, followed_misses, {}),
                                       (growth, held_misses(trained), {"expected_master": trained})):
            label = f"{corner} table, {(factor - 1) * 100:.2f}% growth"
            runs.append((scenario(corner, seed=21, events=events(factor), **fields), labelled(label, check),
                         {"table": corner, "growth": factor, "divisor": divisor} | figures))
    return runs


def case_word_alignment():
    # every slip from 0 to 15 on the data pins, and the two ends of the range on the inversion slices
    slips = [0] * line_model.PINS
    for pin in range(8 * line_model.BYTES):
        slips[line_model.data_slice(pin)] = (pin * 7) % 16
    for inversion, slip in zip(line_model.BUS_INVERSION_PINS, (0, 15)):
        slips[inversion] = slip

    def aligned(model, result):
        misses = training_misses(model, result)
        seen = {entry["slip"] for entry in result["stages"].get("train", {}).get("pins", [])}
        if len(seen) < 4:
            misses.append(f"only {len(seen)} different slips found")
        return misses
    return [(scenario("tt", seed=31, slips=slips, dbi=True, data_words=80), aligned)]


def case_retrain_failure():
    model = scenario("ss", seed=41)
    checked = line_model.check(model)
    drifted = line_model.scaled(checked, DRIFT)
    relocked = relock_code(checked, DRIFT)
    moving = [pin for pin in range(line_model.PINS) if first_eye_moves(drifted, pin, relocked)]
    closed = moving[0] if moving else 0
    model["events"] = [{"type": "drift", "factor": DRIFT, "settle_ns": 3000},
                       {"type": "retrain", "close_pin": closed}]

    def restored(model_checked, result):
        misses = training_misses(model_checked, result)
        stages = result["stages"]
        if "retrain_1" not in stages:
            return misses + ["no retraining stage"]
        if not stages["drift_0"]["retrain_request"]:
            misses.append("no retraining request after the drift")
        if stages["drift_0"]["train_word_clocks"] != result["train_word_clocks"]:
            misses.append("a training ran after the drift without a grant")
        if not all(result.get("aligned_during_drift", [False])):
            misses.append("user data failed while the master followed the drift")
        if not all(result.get("retrain_started", [False])):
            misses.append("retraining did not start on the grant")
        if not moving:
            misses.append("no pin moves one UI in the retraining, so the failure is not after a move")
        drifted_pins, after = stages["drift_0"]["pins"], stages["retrain_1"]["pins"]
        for pin, entry in enumerate(after):
            if pin == closed:
                if not entry["failed"]:
                    misses.append(f"pin {pin} with its eye shut is not flagged")
                if (entry["k"], entry["offset"]) != (drifted_pins[pin]["k"], drifted_pins[pin]["offset"]):
                    misses.append(f"pin {pin} did not get its old k and offset back")
                if abs(entry["code"] - drifted_pins[pin]["code"]) > 1:
                    misses.append(f"pin {pin} at code {entry['code']}, {drifted_pins[pin]['code']} before")
            elif entry["failed"] or max(abs(error) for error in edge_errors(entry).values()) > CENTRE_LIMIT:
                misses.append(f"pin {pin} failed or {entry['centre_error_ps']} ps off after retraining")
        if not stages["retrain_1"]["aligned"]:
            misses.append("words not aligned after the failed retraining")
        return misses + step_misses(result)
    return [(model, restored)]


def case_opposite_edge():
    return [(scenario("tt", replica_mismatch_ps=mismatch, train=False, hold_ns=1000), lock_misses)
            for mismatch in (6.0, -6.0)]


def case_bus_inversion():
    def both_modes(model, result):
        misses = training_misses(model, result)
        if result["stages"]["train"]["latency_words"] is None:
            misses.append("no traffic compared")
        return misses
    return [(scenario("ff", seed=51, dbi=True, data_words=120), both_modes),
            (scenario("ff", seed=52, dbi=False, data_words=120), both_modes)]


def case_prbs_counter():
    def exact(model, result):
        misses = []
        counts = result.get("prbs_counts") or []
        if len(counts) != 3:
            return ["checker counts missing"]
        for entry in counts:
            if not entry["synced"]:
                misses.append(f"PRBS{entry['prbs']} checkers not synchronised")
            if entry["counted"] != entry["injected"] or entry["other_pins"] != 0:
                misses.append(f"PRBS{entry['prbs']}: {entry['injected']} injected, {entry['counted']} counted, "
                              f"{entry['other_pins']} on other pins")
        return misses
    return [(scenario("tt", seed=61, prbs_inject={"pin": 5, "count": 7, "polys": [7, 15, 31]}), exact)]


def case_registers():
    def clean(model, result):
        misses = list(result.get("register_misses", ["register check did not run"]))
        if not result.get("controls_match_codes"):
            misses.append("slave control lines do not follow the code map")
        return misses
    return [(scenario("tt", seed=71, register_check=True), clean)]


# fields of the two registers of each lane: (lowest bit, width)
LANE_FIELDS = {"PIN_CODE": {"code": (0, 10), "k": (10, 2), "slip": (12, 4)},
               "PIN_TRIM": {"offset": (0, 12), "word delay": (12, 2), "moved": (14, 1), "failed": (15, 1)}}
# the farthest lanes first, then the nearest and the farthest again, and the absent pin 18
FARTHEST_PINS = (0, 17)
ROUND_TRIP_PINS = [17, 0, 8, 9, 0, 17, 18]


def round_trip_misses(model, result):
    misses = training_misses(model, result)
    reads = result.get("round_trip_reads")
    if not reads or len(reads) != 2 * len(ROUND_TRIP_PINS):
        return misses + ["register reads did not run"]
    for previous, entry in zip([None] + reads, reads):
        pin, register = entry["pin"], entry["register"]
        if not entry["steady"]:
            misses.append(f"pin {pin} {register} changed while it was read")
            continue
        if pin in FARTHEST_PINS and previous is not None and previous["lane"] == entry["lane"]:
            misses.append(f"pin {pin} {register} follows a read of the same word, so a stale read would pass")
        if entry["read"] >> 16:
            misses.append(f"pin {pin} {register} read {entry['read']:#x}, bits above 15 set")
        for field, (low, width) in LANE_FIELDS[register].items():
            read, held = (entry["read"] >> low) & ((1 << width) - 1), (entry["lane"] >> low) & ((1 << width) - 1)
            if read != held:
                misses.append(f"pin {pin} {register} {field} read {read}, lane holds {held}")
    return misses


def case_register_round_trip():
    return [(scenario("tt", seed=101, round_trip_reads=ROUND_TRIP_PINS), round_trip_misses)]


# pin 9 is on the first registered group of its side, pin 12 on the second and pin 17 on the third, so the
# checker sees their words one, two and three clocks late
CHECKER_PINS = [9, 17, 12, 17]


def checker_misses(model, result):
    misses = training_misses(model, result)
    moves = result.get("checker_moves")
    if not moves or len(moves) != len(CHECKER_PINS) - 1:
        return misses + ["checker moves did not run"]
    for move in moves:
        label = f"checker moved from pin {move['from']} to pin {move['to']}"
        if not move["synced_before"] or move["errors_before"]:
            misses.append(f"{label}: not locked without errors before the move")
        if move["errors"]:
            misses.append(f"{label}: {move['errors']} errors counted after the move")
        if not move["synced"]:
            misses.append(f"{label}: not locked after the move")
        if move["new_pin_counted"] != 1 or move["old_pin_counted"] != 0:
            misses.append(f"{label}: an error on the new pin counted {move['new_pin_counted']} times and one on "
                          f"the old pin {move['old_pin_counted']} times")
    return misses


def case_checker_moves():
    return [(scenario("tt", seed=111, checker_moves=CHECKER_PINS), checker_misses)]


# the farthest pin, given the skew and word slip of pin 8, which gives every lane its reference word
# phase, and a stream two words later, so that its word delay would be three
LATE_PIN = 17
REFERENCE_PIN = 8


def late_failure_misses(model, result):
    if not result["train_done"]:
        return ["training did not finish"]
    end = result.get("train_end")
    if not end or "any_failed" not in end:
        return ["the end of training was not watched"]
    misses = []
    if end.get("failed_at_finish") != []:
        misses.append(f"pins {end.get('failed_at_finish')} had failed before the hand-off")
    if not end["any_failed"]:
        misses.append("any_failed low when train_done rose")
    if "status" not in end:
        misses.append("no STATUS word showed train_done")
    elif not end["status"] & 16:
        misses.append("the first STATUS word with train_done shows no failed pin")
    if end.get("failed_register") != 1:
        misses.append(f"FAILED read {end.get('failed_register')} after train_done")
    if end["rx_valid"] or end["rx_valid_clocks"]:
        misses.append(f"rx_valid high for {end['rx_valid_clocks']} clocks after a training with a failed pin")
    for pin, entry in enumerate(result["stages"]["train"]["pins"]):
        if pin == LATE_PIN and not entry["failed"]:
            misses.append(f"pin {pin} with its stream two words late is not flagged")
        elif pin != LATE_PIN and entry["failed"]:
            misses.append(f"pin {pin} failed")
    return misses


def case_late_lane_failure():
    model = scenario("tt", seed=121, train_end=True)
    late, reference = model["pins"][LATE_PIN], model["pins"][REFERENCE_PIN]
    late.update(skew_ps=reference["skew_ps"], word_slip=reference["word_slip"], word_lag=2)
    return [(model, late_failure_misses)]


def case_master_load():
    return [(scenario(corner, train=False, hold_ns=1000), master_misses) for corner in ("ss", "ff")]


def case_load_order():
    # training sweeps every line up from code 0 and walks it down to its centre; at ss, where the walk down
    # is short, a second training started by train_start walks each line down to code 0 and sweeps it again
    def ordered(model, result):
        return training_misses(model, result) + step_misses(result) + order_misses(result)
    return [(scenario("ss", seed=91, events=[{"type": "retrain", "start": True}]), ordered),
            (scenario("ff", seed=92), ordered)]


CASES = {
    "dll_dead_zone": case_dead_zone,
    "calibration_unreachable": case_unreachable,
    "untracked_through_ui": case_untracked_through_ui,
    "skew_sweep": case_skew_sweep,
    "drift_after_training": case_drift,
    "word_alignment": case_word_alignment,
    "retrain_failure": case_retrain_failure,
    "opposite_edge": case_opposite_edge,
    "bus_inversion": case_bus_inversion,
    "prbs_counter": case_prbs_counter,
    "registers": case_registers,
    "master_load": case_master_load,
    "slave_load_order": case_load_order,
    "register_round_trip": case_register_round_trip,
    "checker_moves": case_checker_moves,
    "late_lane_failure": case_late_lane_failure,
}

# cases built for the RTL under test, from its own parameters
RTL_CASES = ("drift_after_training",)
# cases that judge dll_ctrl alone, whose own row stands while a training case fails
DLL_CASES = ("dll_dead_zone", "calibration_unreachable", "opposite_edge")
# cases of the round trip between the shared logic and the lanes, with a row of their own likewise
ROUND_TRIP_CASES = ("register_round_trip", "checker_moves", "late_lane_failure")


def run_cases(folder, names=None, rtl=run_scenario.RTL):
    """Run the named cases (every case by default) on the RTL in rtl. Returns {case: misses}, each
    scenario's (case, misses) and {scenario: figures} of the scenarios that carry figures.

    A case gives (scenario, check) pairs, or (scenario, check, figures). A scenario that it could not build
    is given as (None, reason), which fails the case without a simulation."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_scenario.build(folder / "sim", rtl)

    jobs = []
    for case, make in CASES.items():
        if names is not None and case not in names:
            continue
        for index, (model, check, *given) in enumerate(make(rtl) if case in RTL_CASES else make()):
            name = f"{case}_{index}"
            if model is not None:
                (folder / f"{name}.json").write_text(json.dumps(model) + "\n")
            jobs.append((case, name, model, check, given[0] if given else None))

    def simulate(job):
        case, name, model, check, _figures = job
        if model is None:
            return [check], None
        result = run_scenario.run(folder / "sim", folder / f"{name}.json", folder / f"{name}_result.json", name)
        return check(line_model.check(model), result), result

    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(simulate, jobs))

    verdicts, scenarios, figures = {}, [], {}
    for (case, name, _model, _check, given), (misses, result) in zip(jobs, outcomes):
        verdicts.setdefault(case, []).extend(f"{name}: {miss}" for miss in misses)
        scenarios.append((case, misses))
        if given is not None:
            figures[name] = given | drift_figures(result) | {"misses": len(misses)}
    return verdicts, scenarios, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="run this case only (may be repeated; every case by default)")
    parser.add_argument("--rtl", type=Path, default=run_scenario.RTL, help="folder of the RTL (default rtl/)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    started = time.time()
    verdicts, scenarios, drifts = run_cases(folder, arguments.case, arguments.rtl.resolve())

    def failed(cases):
        return sum(1 for case in cases if verdicts.get(case, ["case did not run"]))

    unreachable = sum(1 for case, misses in scenarios if case == "calibration_unreachable" and not misses)
    for case, misses in verdicts.items():
        print(f"{case}: {'pass' if not misses else 'FAIL'}", file=sys.stderr)
        for miss in misses:
            print(f"  {miss}", file=sys.stderr)
    (folder / "cases.json").write_text(json.dumps(verdicts, indent=1) + "\n")
    if drifts:
        (folder / "drift.json").write_text(json.dumps(drifts, indent=1) + "\n")
        for name, entry in drifts.items():
            print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in entry.items()), file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures = {"failures": failed(verdicts), "dll_failures": failed(DLL_CASES),
               "master_load_failures": failed(("master_load",)),
               "load_order_failures": failed(("slave_load_order",)),
               "round_trip_failures": failed(ROUND_TRIP_CASES), "cases": len(verdicts),
               "unreachable_reported": unreachable, "scenarios": len(scenarios),
               "cpu_s": usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime,
               "wall_s": time.time() - started}
    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except run_scenario.SimulationError as error:
        sys.exit(f"logic bench: {error}")
