import numpy as np
import pytest

from benches import dll_master, line_sweep, pd_window, spicerun

PS = 1e-12
VDD = 0.7


def near(value):
    return pytest.approx(value, abs=1e-16)


def grid(low=-4.0, high=4.0, step=0.2):
    return [round(value, 3) * PS for value in np.arange(low, high + step / 2, step)]


def rows_for(early, late, skews=None):
    """Readings of an ideal detector: UP below the early edge, DOWN above the late edge."""
    skews = grid() if skews is None else skews
    return [(skew, skew < early, skew > late) for skew in skews]


# one edge
def test_edge_lies_midway_between_the_bounding_readings():
    skews = grid()
    place, misread = pd_window.edge(skews, [skew < -0.5 * PS for skew in skews])
    assert place == near(-0.5 * PS)
    assert misread == 0


def test_edge_does_not_depend_on_the_order_of_the_readings():
    skews = grid()
    asserted = [skew < 0.3 * PS for skew in skews]
    forward = pd_window.edge(skews, asserted)
    backward = pd_window.edge(skews[::-1], asserted[::-1])
    shuffled = np.random.default_rng(3).permutation(len(skews))
    mixed = pd_window.edge([skews[i] for i in shuffled], [asserted[i] for i in shuffled])
    assert forward[0] == near(0.3 * PS)
    assert backward[0] == near(forward[0]) and mixed[0] == near(forward[0])


def test_edge_counts_a_stray_reading_and_keeps_its_place():
    skews = grid()
    asserted = [skew < -1.1 * PS for skew in skews]
    asserted[5] = not asserted[5]
    place, misread = pd_window.edge(skews, asserted)
    assert place == near(-1.1 * PS)
    assert misread == 1


@pytest.mark.parametrize("skews, asserted", [
    ([], []),
    ([0.0], [True]),
    ([0.0, 1 * PS], [True]),
    ([0.0, float("nan")], [True, False]),
    ([-1 * PS, 0.0, 1 * PS], [False, False, False]),
    ([-1 * PS, 0.0, 1 * PS], [True, True, True]),
    ([-1 * PS, 0.0, 1 * PS], [False, True, True]),
])
def test_edge_rejects_missing_or_unusable_readings(skews, asserted):
    with pytest.raises(ValueError):
        pd_window.edge(skews, asserted)


# the window from both readings
def test_window_of_a_known_detector():
    early, late, misread = pd_window.window(rows_for(-0.3 * PS, 0.7 * PS))
    assert early == near(-0.3 * PS)
    assert late == near(0.7 * PS)
    assert late - early == near(1.0 * PS)
    assert misread == 0


def test_window_keeps_the_sides_apart():
    # a wide late side and a narrow early side must not trade places
    early, late, _ = pd_window.window(rows_for(-0.3 * PS, 1.9 * PS))
    assert (early, late) == (near(-0.3 * PS), near(1.9 * PS))
    early, late, _ = pd_window.window(rows_for(-1.9 * PS, 0.3 * PS))
    assert (early, late) == (near(-1.9 * PS), near(0.3 * PS))


def test_window_of_overlapping_samplers_is_negative():
    # offsets of the wrong sign: both outputs high between the edges
    rows = rows_for(0.5 * PS, -0.7 * PS)
    early, late, _ = pd_window.window(rows)
    assert late - early == near(-1.2 * PS)
    assert sum(up and down for _, up, down in rows) == 6


def test_window_with_up_and_down_swapped_fails():
    rows = [(skew, down, up) for skew, up, down in rows_for(-0.5 * PS, 0.5 * PS)]
    with pytest.raises(ValueError):
        pd_window.window(rows)


def test_window_without_readings_fails():
    with pytest.raises(ValueError):
        pd_window.window([])


# readings from waveforms
def square(t, rises, high=PS * 125, edge=10 * PS):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise + edge / 2) / edge, 0, 1) - np.clip((t - rise - high + edge / 2) / edge, 0, 1)
    return VDD * v


def waveforms(skews, ups, downs, period=250 * PS, first=300 * PS):
    t = np.arange(0, first + len(skews) * period + 100 * PS, 0.5 * PS)
    ref = [first + index * period for index in range(len(skews))]
    fb = [moment + skew for moment, skew in zip(ref, skews)]
    data = {"time": t, "v(ref)": square(t, ref), "v(fb)": square(t, fb)}
    for name, levels in (("v(xpd.dec_u)", ups), ("v(xpd.dec_d)", downs)):
        v = np.zeros_like(t)
        for moment, level in zip(ref, levels):
            v[t >= moment + 40 * PS] = VDD * level
        data[name] = v
    return data


def test_readings_give_the_skew_at_the_pins_and_each_decision():
    skews = [0.0, 0.0, 0.0, -2.0 * PS, 0.4 * PS, 1.5 * PS]
    data = waveforms(skews, [0, 0, 0, 1, 0, 0], [0, 0, 0, 0, 0, 1])
    rows = pd_window.readings(data, VDD, first=3)
    assert [row[0] for row in rows] == [near(skew) for skew in skews[3:]]
    assert [(row[1], row[2]) for row in rows] == [(True, False), (False, False), (False, True)]


def test_readings_fail_on_a_missing_vector():
    data = waveforms([0.0] * 5, [0] * 5, [0] * 5)
    del data["v(xpd.dec_d)"]
    with pytest.raises(spicerun.SimulationError):
        pd_window.readings(data, VDD, first=1)


def test_readings_fail_on_a_decision_between_the_rails():
    data = waveforms([0.0] * 5, [0] * 5, [0] * 5)
    data["v(xpd.dec_u)"][:] = VDD / 2
    with pytest.raises(spicerun.SimulationError):
        pd_window.readings(data, VDD, first=1)


def test_readings_fail_without_fb_edges():
    data = waveforms([0.0] * 5, [0] * 5, [0] * 5)
    data["v(fb)"][:] = 0.0
    with pytest.raises(spicerun.SimulationError):
        pd_window.readings(data, VDD, first=1)


# outputs at ck_dll
def outputs(change_after_rise=None):
    t = np.arange(0, 9e-9, 1 * PS)
    falls = [1e-9, 3e-9, 5e-9, 7e-9]
    rises = [2e-9, 4e-9, 6e-9, 8e-9]
    ck = np.zeros_like(t)
    for rise, fall in zip(rises, falls[1:] + [9e-9]):
        ck[(t >= rise) & (t < fall)] = VDD
    decisions = {"v(xpd.dec_u)": [1, 0, 1, 1], "v(xpd.dec_d)": [0, 0, 0, 1]}
    data = {"time": t, "v(ck_dll)": ck}
    for name, port in (("v(xpd.dec_u)", "v(upw)"), ("v(xpd.dec_d)", "v(dnw)")):
        held, out = np.zeros_like(t), np.zeros_like(t)
        for fall, level in zip(falls, decisions[name]):
            held[t >= fall - 100 * PS] = VDD * level
            out[t >= fall + 30 * PS] = VDD * level
        data[name], data[port] = held, out
    if change_after_rise is not None:
        data["v(upw)"][t >= rises[1] + change_after_rise] = VDD - data["v(upw)"][t >= rises[1] + change_after_rise]
    return data


def test_outputs_carry_the_decision_taken_at_the_falling_edge():
    errors, checked = pd_window.output_errors(outputs(), VDD)
    assert errors == 0
    assert checked == 3


def test_outputs_that_move_near_the_rising_edge_are_counted():
    errors, _ = pd_window.output_errors(outputs(change_after_rise=100 * PS), VDD)
    assert errors >= 1


def test_outputs_fail_without_ck_dll():
    data = outputs()
    data["v(ck_dll)"][:] = 0.0
    with pytest.raises(spicerun.SimulationError):
        pd_window.output_errors(data, VDD)


# fine step of the corner
def timing(forward_stage, return_stage):
    figure = {"input": 5 * PS, "fwd1": 12 * PS, "forward_stage": forward_stage, "mix": 15 * PS}
    for chain in ("a", "b"):
        figure.update({f"turn_{chain}": 11 * PS, f"return_{chain}": return_stage, f"extra_{chain}": 2 * PS})
    return line_sweep.Timing({"rise": figure, "fall": dict(figure, forward_stage=2 * forward_stage)})


def test_fine_step_is_the_rising_coarse_step_over_32():
    assert pd_window.fine_step(timing(10 * PS, 9.2 * PS)) == near(0.6 * PS)


def test_fine_step_fails_on_a_reversed_coarse_step():
    with pytest.raises(spicerun.SimulationError):
        pd_window.fine_step(timing(-10 * PS, 5 * PS))


# dll_master helpers
@pytest.mark.parametrize("upw, dnw, expected", [
    (True, False, dll_master.UP), (False, True, dll_master.DOWN),
    (False, False, dll_master.WINDOW), (True, True, dll_master.WINDOW)])
def test_outputs_decode_as_the_controller_reads_them(upw, dnw, expected):
    assert dll_master.reading(upw, dnw) == expected


def test_lock_code_is_nearest_a_strobe_period():
    table = np.arange(1024) * 0.6 * PS
    assert dll_master.lock_code(table) == 417
    assert dll_master.lock_code(table * 0.9 / 0.6) == 278


@pytest.mark.parametrize("table", [[], [0.0, float("nan")], [[0.0, 1.0]]])
def test_lock_code_rejects_a_bad_table(table):
    with pytest.raises(ValueError):
        dll_master.lock_code(table)


def test_master_block_uses_the_cut_lines():
    text = dll_master.master_block()
    rows = {row.split()[0]: row.split() for row in text.splitlines() if row.startswith("x")}
    assert rows["xmaster"][-1] == "master_line"
    assert rows["xreplica"][-1] == "replica_line"
    assert rows["xpd"][1:3] == ["ref", "fb"]


def test_replica_holds_code_zero_inside_its_cut_line():
    text = dll_master.lines_for(420)
    replica = text[text.index(".subckt replica_line "):]
    core = next(row for row in replica.splitlines() if row.startswith("xcore")).split()
    # turn0 and turn1 high, every other control low, whatever the replica's ports are tied to
    assert core[3:5] == ["vdd", "vdd"] and set(core[5:53]) == {"vss"}
    master = text[text.index(".subckt master_line "):text.index(".subckt replica_core ")]
    core = next(row for row in master.splitlines() if row.startswith("xcore")).split()
    assert core[3:36] == [f"turn{stage}" for stage in range(33)]


def test_dll_master_deck_drives_the_reset_and_every_port(tmp_path):
    corner = {"vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    text = dll_master.deck(corner, tmp_path / "run", 420, 1)
    row = next(line for line in text.splitlines() if line.startswith("xdll ")).split()
    ports = dll_master.ports_of((dll_master.ROOT / "spice" / "dll_master.sp").read_text(), "dll_master")
    wired = dict(zip(ports, row[1:-1]))
    assert wired["rstb"] == "rstb" and wired["turn13"] == "c_turn13" and wired["dqs"] == "dqs"
    assert any(line.startswith("vrstb rstb_src 0 pwl(") for line in text.splitlines())


def test_cut_lines_are_renamed_apart():
    text = dll_master.lines_for(420)
    assert ".subckt master_line " in text and ".subckt replica_line " in text
    assert ".subckt master_core " in text and ".subckt replica_core " in text
    assert "delay_line" not in text and "delay_core" not in text


def test_deck_wires_the_load_gates_by_port_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dl_load_gate ck load rstb g gb vdd vss\n.ends\n")
    corner = {"vdd": 0.7, "header": tmp_path / "header.spice", "netlist": netlist}
    text = pd_window.deck(corner, [0.0, 1e-12])
    gates = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("xgate_")}
    assert gates["xgate_ref"][1:-1] == ["ref", "load", "rstb", "open_ref", "openb_ref", "vdd", "0"]
    assert gates["xgate_fb"][1] == "fb"
    netlist.write_text(".subckt dl_load_gate ck load trim g gb vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        pd_window.deck(corner, [0.0, 1e-12])
