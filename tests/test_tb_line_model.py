import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import line_model  # noqa: E402

LINEAR = [float(code) for code in range(line_model.CODES)]


def scenario(**changes):
    pins = [{"skew_ps": 0.0, "eye_width_ps": 60.0, "word_slip": 0, "dbi": pin in (4, 13)} for pin in range(18)]
    result = {"period_ps": 250.0, "ui_ps": 125.0, "master_table_ps": LINEAR, "replica_mismatch_ps": 0.0,
              "dead_zone_ps": 1.0, "untracked_ps": 100.0, "u_codes": 100, "strobe_running": True, "pins": pins}
    result.update(changes)
    return line_model.check(result)


def test_detector_reads_late_above_one_period_and_early_below():
    model = scenario()
    assert line_model.decision(model, 250) == line_model.WINDOW
    assert line_model.decision(model, 252) == line_model.DOWN
    assert line_model.decision(model, 248) == line_model.UP


def test_detector_changes_sign_at_half_a_period():
    model = scenario()
    assert line_model.decision(model, 124) == line_model.DOWN
    assert line_model.decision(model, 126) == line_model.UP


def test_replica_mismatch_moves_the_lock_point_its_own_way():
    longer = scenario(replica_mismatch_ps=3.0)
    shorter = scenario(replica_mismatch_ps=-3.0)
    assert line_model.decision(longer, 253) == line_model.WINDOW
    assert line_model.decision(longer, 250) == line_model.UP
    assert line_model.decision(shorter, 247) == line_model.WINDOW
    assert line_model.decision(shorter, 250) == line_model.DOWN
    assert line_model.lock_error_ps(longer, 250) == pytest.approx(-3.0)
    assert line_model.lock_error_ps(shorter, 250) == pytest.approx(3.0)


def test_centre_error_and_whole_uis():
    model = scenario()
    # centre at 62.5 ps; code 0 samples at 100 ps, code 100 at 200 ps
    assert line_model.sampling(model, 0, 0) == pytest.approx((37.5, 0))
    assert line_model.sampling(model, 0, 100) == pytest.approx((12.5, 1))
    assert line_model.centre_error_ps(model, 0, 60) == pytest.approx(-27.5)


def test_skew_sign_moves_the_centre_later():
    model = scenario()
    model["pins"][3]["skew_ps"] = 10.0
    model["pins"][4]["skew_ps"] = -10.0
    assert line_model.centre_error_ps(model, 3, 0) == pytest.approx(27.5)
    assert line_model.centre_error_ps(model, 4, 0) == pytest.approx(47.5)


def test_eye_edge_and_stream_delay():
    model = scenario()
    model["pins"][1]["word_slip"] = 5
    assert line_model.pin_state(model, 1, 0) == (True, 21)
    # code 70 samples at 170 ps, 17.5 ps before the centre of the next UI's eye
    assert line_model.pin_state(model, 1, 70) == (False, 20)
    model["pins"][1]["eye_width_ps"] = 20.0
    assert line_model.pin_state(model, 1, 70) == (True, 20)
    model["pins"][1]["eye_width_ps"] = 0.0
    assert line_model.pin_state(model, 1, 62)[0]


def test_word_lag_delays_the_stream_by_whole_words():
    model = scenario()
    model["pins"][17]["word_slip"] = 15
    model["pins"][17]["word_lag"] = 2
    assert line_model.pin_state(model, 17, 0) == (True, 16 + 15 + 32)
    assert line_model.pin_state(model, 16, 0) == (True, 16)
    assert line_model.check(model)["pins"][17]["word_lag"] == 2
    assert scenario()["pins"][0]["word_lag"] == 0
    assert max(int(line, 16) & 0x7f for line in line_model.pin_model_lines(model)) <= line_model.MAX_DELAY_BITS


def test_scaled_grows_lines_and_untracked_but_not_the_eyes():
    model = scenario()
    grown = line_model.scaled(model, 1.045)
    assert grown["master_table_ps"][200] == pytest.approx(209.0)
    assert grown["slave_table_ps"][200] == pytest.approx(209.0)
    assert grown["untracked_ps"] == pytest.approx(104.5)
    assert grown["pins"] == model["pins"]
    assert model["master_table_ps"][200] == 200.0


def test_closed_shuts_one_pin_only():
    model = scenario()
    shut = line_model.closed(model, 7)
    assert shut["pins"][7]["eye_width_ps"] == 0.0
    assert shut["pins"][6]["eye_width_ps"] == 60.0
    assert model["pins"][7]["eye_width_ps"] == 60.0


@pytest.mark.parametrize("change", [
    {"pins": []},
    {"master_table_ps": LINEAR[:1000]},
    {"master_table_ps": [1.0] + LINEAR[1:]},
    {"u_codes": 1024},
    {"u_codes": 10.5},
    {"strobe_running": 1},
    {"period_ps": "250"},
    {"dead_zone_ps": float("nan")},
    {"events": [{"type": "melt"}]},
])
def test_garbled_scenarios_are_refused(change):
    with pytest.raises(line_model.ScenarioError):
        scenario(**change)


def test_missing_field_and_bad_pins_are_refused():
    good = scenario()
    del good["untracked_ps"]
    with pytest.raises(line_model.ScenarioError, match="untracked_ps"):
        line_model.check(good)
    slipped = scenario()
    slipped["pins"][0]["word_slip"] = 16
    with pytest.raises(line_model.ScenarioError):
        line_model.check(slipped)
    for lag in (3, -1, 1.0, True):
        lagged = scenario()
        lagged["pins"][2]["word_lag"] = lag
        with pytest.raises(line_model.ScenarioError, match="word_lag"):
            line_model.check(lagged)
    for index, inversion in ((15, True), (16, True), (17, True), (4, False), (13, False)):
        swapped = scenario()
        swapped["pins"][index]["dbi"] = inversion
        with pytest.raises(line_model.ScenarioError, match="slices 4 and 13"):
            line_model.check(swapped)


def test_line_table_places_the_lock_point_and_the_step():
    table = line_model.line_table(0.9, 278, 0.4)
    point = table[278] + 0.4 * (table[279] - table[278])
    assert point == pytest.approx(250.0)
    assert all(later > earlier for earlier, later in zip(table, table[1:]))
    assert table[1023] / 1023 == pytest.approx(0.9, rel=0.05)
    stepped = line_model.line_table(0.9, 278, 0.5, step_at_lock_ps=4.0)
    assert stepped[279] - stepped[278] == pytest.approx(4.0, abs=1e-6)
    assert stepped[278] + 2.0 == pytest.approx(250.0, abs=1e-6)


def random_words(count, seed):
    import random
    generator = random.Random(seed)
    return [generator.getrandbits(256) for _ in range(count)]


def encode(words, enabled):
    """A plain greedy encoder: fewest toggles on the nine wires of each byte against the previous UI,
    placed on the slices as slice_top places them."""
    encoded, previous = [], [(0, 0), (0, 0)]
    for word in words:
        pins = 0
        for ui in range(16):
            for byte in range(2):
                raw = sum(((word >> (16 * (8 * byte + bit) + ui)) & 1) << bit for bit in range(8))
                wires, flag = previous[byte]
                keep = bin(raw ^ wires).count("1") + flag
                invert = bin(raw ^ 0xff ^ wires).count("1") + (1 - flag)
                choice = int(enabled and invert < keep)
                sent = raw ^ (0xff * choice)
                for bit in range(8):
                    pins |= ((sent >> bit) & 1) << (16 * line_model.data_slice(8 * byte + bit) + ui)
                pins |= choice << (16 * line_model.inversion_slice(byte) + ui)
                previous[byte] = (sent, choice)
        encoded.append(pins)
    return encoded


@pytest.mark.parametrize("enabled", [True, False])
def test_inversion_check_passes_a_minimal_encoder(enabled):
    words = random_words(12, 3)
    assert line_model.inversion_faults(words, encode(words, enabled), enabled) == 0


def test_inversion_check_catches_a_flipped_choice_and_a_wrong_mode():
    words = random_words(12, 4)
    encoded = encode(words, True)
    # flip the inversion of byte 1 in word 5 at UI 7: its flag on slice 13, its data on 9 to 12 and 14 to 17
    flipped = list(encoded)
    for index in (9, 10, 11, 12, 13, 14, 15, 16, 17):
        flipped[5] ^= 1 << (16 * index + 7)
    assert line_model.inversion_faults(words, flipped, True) >= 1
    # the same flip on the slices of byte 0
    flipped = list(encoded)
    for index in range(9):
        flipped[5] ^= 1 << (16 * index + 7)
    assert line_model.inversion_faults(words, flipped, True) >= 1
    assert line_model.inversion_faults(words, encoded, False) > 0
    assert line_model.inversion_faults(words, encode(words, False), True) > 0


def test_inversion_check_refuses_short_or_unequal_input():
    with pytest.raises(ValueError):
        line_model.inversion_faults([1], [1], True)
    with pytest.raises(ValueError):
        line_model.inversion_faults([1, 2, 3], [1, 2], True)
    for garbled in (-1, 1 << 288, None, 1.0):
        with pytest.raises(ValueError, match="slice words"):
            line_model.inversion_faults([0, 0], [0, garbled], True)
    with pytest.raises(ValueError, match="data words"):
        line_model.inversion_faults([0, 1 << 256], [0, 0], True)


def test_falling_edge_takes_its_own_table():
    fall = [value + 40.0 for value in LINEAR]
    model = scenario(slave_table_fall_ps=fall)
    assert line_model.centre_error_ps(model, 0, 0) == pytest.approx(37.5)
    assert line_model.centre_error_ps(model, 0, 0, "fall") == pytest.approx(-47.5)
    # code 0 samples inside a 90 ps eye on the rising edge but outside it on the falling one
    model["pins"][0]["eye_width_ps"] = 90.0
    assert line_model.pin_state(model, 0, 0)[0]
    rising_only = scenario()
    rising_only["pins"][0]["eye_width_ps"] = 90.0
    assert not line_model.pin_state(rising_only, 0, 0)[0]
    assert line_model.scaled(model, 2.0)["slave_table_fall_ps"][10] == pytest.approx(100.0)


def test_falling_table_defaults_to_the_slave_table_and_must_be_whole():
    assert scenario()["slave_table_fall_ps"] == LINEAR
    with pytest.raises(line_model.ScenarioError, match="slave_table_fall_ps"):
        scenario(slave_table_fall_ps=LINEAR[:100])
