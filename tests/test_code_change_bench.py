import pytest

from benches import code_change, line_sweep, spicerun

PS = 1e-12
PERIOD = code_change.PERIOD


def timing(forward=10 * PS, back=8 * PS, turn=16 * PS):
    figure = {"input": 20 * PS, "fwd1": forward, "forward_stage": forward, "turn": turn, "return_stage": back,
              "late": 2 * (forward + back), "mix": 45 * PS, "early_extra": 4 * PS}
    return line_sweep.Timing({"rise": dict(figure), "fall": dict(figure)})


def test_schedule_visits_every_phase_once_and_alternates():
    steps = code_change.schedule(64, 1e-9)
    assert sorted(phase for _, _, phase in steps) == list(range(16))
    assert [code for _, code, _ in steps] == [64, 63] * 8
    for moment, _, phase in steps:
        offset = (moment - 1e-9) % PERIOD
        assert offset == pytest.approx(phase * PERIOD / 16, abs=1e-15) or offset == pytest.approx(PERIOD, abs=1e-15)


def test_schedule_leaves_the_load_and_the_hold_between_requests():
    steps = code_change.schedule(64, 1e-9)
    gaps = [later[0] - earlier[0] for earlier, later in zip(steps, steps[1:])]
    assert min(gaps) >= code_change.LOAD_WIDTH + code_change.HOLD - 1e-15
    assert max(gaps) < code_change.LOAD_WIDTH + code_change.HOLD + PERIOD


def test_second_round_swaps_the_phases_of_steps_up_and_down():
    steps = code_change.schedule(64, 1e-9, loads=32)
    up = {phase for _, code, phase in steps if code == 64}
    down = {phase for _, code, phase in steps if code == 63}
    assert up == down == set(range(16))


def test_boundaries_in_use_run_up_to_the_lock_code():
    assert code_change.boundaries_in_use(415) == [32 * coarse for coarse in range(1, 13)]
    assert code_change.boundaries_in_use(416) == [32 * coarse for coarse in range(1, 14)]
    assert code_change.boundaries_in_use(31) == []


def test_edge_position_at_the_update_follows_the_line_timing():
    line = timing()
    register = {"rise": 30 * PS, "fall": 30 * PS}
    edges = code_change.edges_at_update(line, register, 96, "up")
    falling = [edge for edge in edges if edge["behind"] == 1][0]
    update = line.out("rise", 95) + 30 * PS
    age = update - code_change.HALF
    assert falling["polarity"] == "fall"
    assert falling["entered"] == pytest.approx(age - line.forward("fall", 2), abs=1e-15)
    assert falling["left"] == pytest.approx(line.returned("fall", 95, 2) - age, abs=1e-15)


# timing run of the code-change bench at ff, rounded to 0.01 ps
FF = {"rise": {"input": 16.86, "fwd1": 6.06, "forward_stage": 7.37, "turn": 11.11, "return_stage": 5.67,
               "late": 13.36, "mix": 33.06, "early_extra": 2.96},
      "fall": {"input": 16.76, "fwd1": 5.02, "forward_stage": 7.24, "turn": 11.82, "return_stage": 5.48,
               "late": 14.52, "mix": 35.76, "early_extra": 4.31}}


def test_chosen_boundary_holds_an_edge_inside_its_stage():
    line = line_sweep.Timing({edge: {name: value * PS for name, value in figure.items()} for edge, figure in FF.items()})
    register = {"rise": 27.3 * PS, "fall": 27.0 * PS}
    lock = code_change.lock_code(line)
    assert 600 < lock < 640
    chosen, edges = code_change.choose_boundary(line, register, code_change.boundaries_in_use(lock))
    assert chosen == 256
    for edge in edges.values():
        assert edge["behind"] == 1 and edge["polarity"] == "fall"
        assert code_change.depth(edge) > 3 * PS
    assert edges["up"]["entered"] == pytest.approx(4.0 * PS, abs=0.1 * PS)


def test_no_boundary_in_use_fails():
    with pytest.raises(spicerun.SimulationError):
        code_change.choose_boundary(timing(), {"rise": 30 * PS, "fall": 30 * PS}, [])


def test_one_code_is_a_coarse_step_over_32():
    line = timing(forward=10 * PS, back=8 * PS)
    assert code_change.one_code(line) == pytest.approx(18 * PS / 32, abs=1e-16)


def test_register_state_sets_every_latch():
    lines = code_change.register_state(33, 0.7)
    text = " ".join(lines)
    assert text.count(".qb)=") == 31 + 1 + 16
    assert f"v({code_change.LINE}.pass0)=0.7000" in text
    assert f"v({code_change.LINE}.pass1)=0.0000" in text
    assert f"v({code_change.LINE}.f0_q)=0.7000" in text
    assert f"v({code_change.LINE}.fsel_q)=0.0000" in text
