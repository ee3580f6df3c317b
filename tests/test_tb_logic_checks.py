import pytest

from benches import logic

import line_model


def linear(**changes):
    pins = [{"skew_ps": 0.0, "eye_width_ps": 60.0, "word_slip": 0, "dbi": pin in (4, 13)} for pin in range(18)]
    model = {"period_ps": 250.0, "ui_ps": 125.0, "master_table_ps": [float(code) for code in range(1024)],
             "replica_mismatch_ps": 0.0, "dead_zone_ps": 1.0, "untracked_ps": 100.0, "u_codes": 100,
             "strobe_running": True, "pins": pins}
    model.update(changes)
    return line_model.check(model)


def locked(code=250, moves=0, clocks=300):
    return {"locked": True, "lock_failed": False, "master_code": code, "lock_word_clocks": clocks,
            "lock_error_ps": code - 250.0, "master_moves_after_lock": moves}


def trained(errors, codes=None, clocks=900):
    codes = codes or [120] * 18
    pins = [{"code": code, "centre_error_ps": error, "failed": False, "largest_step": 1}
            for code, error in zip(codes, errors)]
    result = locked() | {"train_done": True, "train_word_clocks": clocks,
                         "stages": {"train": {"pins": pins, "aligned": True, "inversion_faults": 0}}}
    result["pins"] = pins
    return result


def test_lock_on_the_period_passes_and_one_step_off_is_the_limit():
    model = linear()
    assert logic.lock_misses(model, locked(250)) == []
    assert logic.lock_misses(model, locked(251)) == []
    assert logic.lock_misses(model, locked(249)) == []
    assert logic.lock_misses(model, locked(252)) != []
    assert logic.lock_misses(model, locked(248)) != []


def test_lock_at_half_a_period_or_late_or_moving_fails():
    model = linear()
    assert logic.lock_misses(model, locked(125)) != []
    assert logic.lock_misses(model, locked(250, clocks=logic.LOCK_TIMEOUT + 1)) != []
    assert logic.lock_misses(model, locked(250, moves=1)) != []
    assert logic.lock_misses(model, locked(250) | {"locked": False}) != []
    assert logic.lock_misses(model, locked(250) | {"lock_failed": True}) != []


def test_training_limits_on_both_sides():
    model = linear()
    assert logic.training_misses(model, trained([5.9] * 18)) == []
    assert any("pin 4" in miss for miss in logic.training_misses(model, trained([0.0] * 4 + [6.5] + [0.0] * 13)))
    assert any("pin 4" in miss for miss in logic.training_misses(model, trained([0.0] * 4 + [-6.5] + [0.0] * 13)))


def test_training_keeps_codes_between_a_quarter_and_three_quarters():
    model = linear()
    assert logic.training_misses(model, trained([0.0] * 18, codes=[62] + [120] * 17)) == []
    assert logic.training_misses(model, trained([0.0] * 18, codes=[60] + [120] * 17)) != []
    assert logic.training_misses(model, trained([0.0] * 18, codes=[120] * 17 + [190])) != []


def test_training_time_includes_the_lock():
    model = linear()
    assert logic.training_misses(model, trained([0.0] * 18, clocks=4700)) == []
    assert logic.training_misses(model, trained([0.0] * 18, clocks=4701)) != []


def test_training_fails_on_misalignment_or_inversion_faults():
    model = linear()
    result = trained([0.0] * 18)
    result["stages"]["train"]["aligned"] = False
    assert logic.training_misses(model, result) != []
    result = trained([0.0] * 18)
    result["stages"]["train"]["inversion_faults"] = 1
    assert logic.training_misses(model, result) != []


def test_more_than_one_code_an_update_fails():
    result = trained([0.0] * 18)
    assert logic.step_misses(result) == []
    result["pins"][9]["largest_step"] = 2
    assert logic.step_misses(result) == ["pin 9 moved 2 codes in one update"]
    assert logic.step_misses(trained([0.0] * 18) | {"master_max_step_after_lock": 8}) != []


def drifted(before, after, master_after=240, data_held=True):
    result = trained(before)
    result["stages"]["drift_0"] = {"pins": [{"centre_error_ps": error} for error in after],
                                   "master_code": master_after}
    result["aligned_during_drift"] = [data_held]
    return result


def test_drift_limit_holds_either_way():
    model = linear()
    assert logic.drift_misses(model, drifted([1.0] * 18, [3.9] * 18)) == []
    assert logic.drift_misses(model, drifted([1.0] * 18, [4.1] + [1.0] * 17)) != []
    assert logic.drift_misses(model, drifted([1.0] * 18, [-2.1] + [1.0] * 17)) != []
    assert logic.drift_misses(model, drifted([1.0] * 18, [1.0] * 18, master_after=250)) != []
    assert logic.drift_misses(model, drifted([1.0] * 18, [1.0] * 18, data_held=False)) != []
    assert logic.drift_misses(model, trained([0.0] * 18)) == ["no drift stage"]


def test_first_eye_outside_the_middle_ui_is_a_move():
    # untracked 100 ps: code c samples at 100 + c; eye centres at 62.5 + skew + n * 125
    early = linear()
    early["pins"][0]["skew_ps"] = 30.0
    # first whole eye centred near code 92.5 (centre 217.5 ps), inside 63..187: no move
    assert not logic.first_eye_moves(early, 0, 250)
    late = linear(untracked_ps=172.5)
    # first whole eye from code 15 to 75, centred below a quarter of 250 codes: moves one UI
    late["pins"][0]["skew_ps"] = 30.0
    assert logic.first_eye_moves(late, 0, 250)


def test_skew_sweep_covers_both_ends_in_small_steps():
    runs = logic.case_skew_sweep()
    skews = sorted({pin["skew_ps"] for model, _check in runs for pin in model["pins"]})
    assert -40.0 <= skews[0] < -39.0 and 39.0 < skews[-1] <= 40.0
    assert max(later - earlier for earlier, later in zip(skews, skews[1:])) < 1.0
    periods = [line_model.check(model)["master_table_ps"] for model, _check in runs]
    locks = [next(code for code, delay in enumerate(table) if delay > 250.0) for table in periods]
    assert min(locks) <= 262 and max(locks) >= 640
    untracked = [model["untracked_ps"] for model, _check in runs]
    assert min(untracked) == 80.0 and max(untracked) == 210.0
    first = line_model.check(runs[0][0])
    assert 12.3 in [pin["skew_ps"] for pin in first["pins"]] and first["u_codes"] == 161


def test_word_alignment_slips_every_data_pin_and_both_ends_on_the_inversion_slices():
    [(model, _check)] = logic.case_word_alignment()
    checked = line_model.check(model)
    slips = [pin["word_slip"] for pin in checked["pins"]]
    data = [0, 1, 2, 3, 5, 6, 7, 8, 9, 10, 11, 12, 14, 15, 16, 17]
    assert sorted(slips[index] for index in data) == list(range(16))
    assert (slips[4], slips[13]) == (0, 15)
    assert [index for index, pin in enumerate(checked["pins"]) if pin["dbi"]] == [4, 13]


def test_every_scenario_marks_inversion_on_slices_4_and_13():
    models = [model for make in logic.CASES.values() for model, *_rest in make()]
    assert len(models) > 30 and None not in models
    for model in models:
        assert [index for index, pin in enumerate(model["pins"]) if pin["dbi"]] == [4, 13]


def with_loads(**counts):
    loads = {"mixed_loads": 0, "early_weight_loads": 0, "invalid_states": 0, "coarse_up": 5, "coarse_down": 5,
             "half_up": 5, "half_down": 5}
    loads.update(counts)
    result = trained([0.0] * 18)
    for entry in result["pins"]:
        entry["loads"] = dict(loads)
    return result


def test_load_order_passes_only_with_clean_loads_and_enough_crossings():
    assert logic.order_misses(with_loads()) == []
    assert any("with a turn or fsel" in miss for miss in logic.order_misses(with_loads(mixed_loads=1)))
    assert any("within two updates" in miss for miss in logic.order_misses(with_loads(early_weight_loads=2)))
    assert any("no code" in miss for miss in logic.order_misses(with_loads(invalid_states=1)))
    assert any("half_down 2" in miss for miss in logic.order_misses(with_loads(half_down=logic.CROSSINGS - 1)))
    assert logic.order_misses(trained([0.0] * 18)) != []


def test_every_step_check_counts_bad_loads_but_needs_no_crossings():
    assert logic.step_misses(trained([0.0] * 18)) == []
    assert logic.step_misses(with_loads(coarse_up=0)) == []
    assert logic.step_misses(with_loads(mixed_loads=1)) != []


def test_master_off_the_controller_code_fails():
    model = linear()
    assert logic.master_misses(model, locked(250) | {"master_off_code": 0}) == []
    assert logic.master_misses(model, locked(250) | {"master_off_code": 3}) != []
    assert logic.master_misses(model, locked(250)) != []


def test_falling_edge_is_judged_beside_the_rising_one():
    model = linear()
    result = trained([1.0] * 18)
    result["pins"][2]["fall_error_ps"] = 6.5
    assert any("pin 2" in miss and "falling" in miss for miss in logic.training_misses(model, result))
    before, after = [1.0] * 18, [1.0] * 18
    result = drifted(before, after)
    result["stages"]["drift_0"]["pins"][5]["fall_error_ps"] = 4.5
    assert any("pin 5" in miss and "falling" in miss for miss in logic.drift_misses(model, result))


def read_back(stale_pin=None):
    words = {pin: (0x1000 * (pin % 16) + 100 + pin, 0x2000 + pin) for pin in range(18)}
    reads, previous = [], 0
    for pin in logic.ROUND_TRIP_PINS:
        for index, register in enumerate(("PIN_CODE", "PIN_TRIM")):
            held = words.get(pin, (0, 0))[index]
            read = previous if pin == stale_pin else held
            reads.append({"pin": pin, "register": register, "read": read, "lane": held, "steady": True})
            previous = held
    return trained([0.0] * 18) | {"round_trip_reads": reads}


def test_a_read_behind_its_address_shows_against_the_lane():
    model = linear()
    assert logic.round_trip_misses(model, read_back()) == []
    assert any("pin 17 PIN_CODE" in miss and "lane holds" in miss
               for miss in logic.round_trip_misses(model, read_back(stale_pin=17)))
    assert logic.round_trip_misses(model, trained([0.0] * 18)) == ["register reads did not run"]
    unsteady = read_back()
    unsteady["round_trip_reads"][0]["steady"] = False
    assert any("changed while it was read" in miss for miss in logic.round_trip_misses(model, unsteady))


def moved(**changes):
    moves = []
    for old, new in zip(logic.CHECKER_PINS, logic.CHECKER_PINS[1:]):
        moves.append({"from": old, "to": new, "synced_before": True, "errors_before": 0, "synced": True,
                      "errors": 0, "new_pin_counted": 1, "old_pin_counted": 0} | changes)
    return trained([0.0] * 18) | {"checker_moves": moves}


def test_checker_move_needs_no_errors_and_the_new_pin():
    model = linear()
    assert logic.checker_misses(model, moved()) == []
    assert any("errors counted after the move" in miss for miss in logic.checker_misses(model, moved(errors=8)))
    assert logic.checker_misses(model, moved(synced=False)) != []
    assert logic.checker_misses(model, moved(new_pin_counted=0, old_pin_counted=1)) != []
    assert logic.checker_misses(model, moved(errors_before=3)) != []
    assert logic.checker_misses(model, trained([0.0] * 18)) == ["checker moves did not run"]


def finished_late(**changes):
    end = {"failed_at_finish": [], "any_failed": True, "rx_valid": False, "status": 0x19, "failed_register": 1,
           "rx_valid_clocks": 0} | changes
    result = trained([0.0] * 18) | {"train_end": end}
    result["stages"]["train"]["pins"][logic.LATE_PIN]["failed"] = True
    return result


def test_late_failure_must_show_when_train_done_rises():
    model = linear()
    assert logic.late_failure_misses(model, finished_late()) == []
    assert "any_failed low when train_done rose" in logic.late_failure_misses(model, finished_late(any_failed=False))
    assert logic.late_failure_misses(model, finished_late(status=0x09)) != []
    assert logic.late_failure_misses(model, finished_late(rx_valid_clocks=3)) != []
    assert logic.late_failure_misses(model, finished_late(failed_at_finish=[17])) != []
    assert logic.late_failure_misses(model, finished_late(failed_register=0)) != []
    unwatched = finished_late()
    del unwatched["train_end"]
    assert logic.late_failure_misses(model, unwatched) == ["the end of training was not watched"]
    unflagged = finished_late()
    unflagged["stages"]["train"]["pins"][logic.LATE_PIN]["failed"] = False
    assert logic.late_failure_misses(model, unflagged) != []


def test_late_pin_copies_the_reference_and_lags_two_words():
    (model, _check), = logic.case_late_lane_failure()
    late, reference = model["pins"][logic.LATE_PIN], model["pins"][logic.REFERENCE_PIN]
    assert (late["skew_ps"], late["word_slip"]) == (reference["skew_ps"], reference["word_slip"])
    checked = line_model.check(model)
    for code in (0, 100, 200):
        assert line_model.pin_state(checked, logic.LATE_PIN, code)[1] == (
            line_model.pin_state(checked, logic.REFERENCE_PIN, code)[1] + 32)


def requested(request, master_trained=None, **changes):
    result = drifted([1.0] * 18, [1.0] * 18, **changes)
    if request is not None:
        result["stages"]["drift_0"]["retrain_request"] = request
    if master_trained is not None:
        result["master_code"] = master_trained
    return result


def test_growth_past_the_threshold_needs_the_request():
    model = linear()
    assert logic.followed_misses(model, requested(True)) == []
    assert logic.followed_misses(model, requested(False)) == ["no retraining request after the drift"]
    assert logic.followed_misses(model, requested(None)) == ["retrain_request not read after the drift"]
    assert logic.followed_misses(model, requested(True, master_after=250)) != []
    assert logic.followed_misses(model, trained([0.0] * 18)) == ["no drift stage"]


def test_growth_up_to_the_threshold_needs_no_request_and_its_trained_code():
    model = linear()
    code = trained([0.0] * 18)["master_code"]
    check = logic.held_misses(code)
    assert check(model, requested(False)) == []
    assert logic.held_misses(code - 1)(model, requested(False)) == []
    assert check(model, requested(True)) == ["retraining requested below the threshold"]
    assert check(model, requested(None)) == ["retrain_request not read after the drift"]
    assert logic.held_misses(code - 2)(model, requested(False)) != []
    assert check(model, drifted([1.0] * 18, [4.1] + [1.0] * 17) | {}) != []
