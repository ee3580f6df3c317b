import numpy as np
import pytest

from benches import line_reset
from scripts import line_code

VDD = 0.7
PERIOD = line_reset.PERIOD
RELEASE = line_reset.RELEASE
PS = 1e-12


def square(t, first, shift=0.0, swing=1.0, edge=20 * PS):
    """Clock of the strobe period whose first rising mid-swing crossing is at first + shift, with linear
    edges and a swing that is a share of VDD about mid-rail."""
    phase = (t - first - shift + edge / 2) % PERIOD
    half = PERIOD / 2
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - half) / edge, 0, 1)
    level = np.where(phase < half, up, 1 - down)
    return VDD / 2 + (level - 0.5) * VDD * swing


def run(out_shift=0.0, swing=1.0, edit=None):
    t = np.arange(0, line_reset.STOP, 0.25 * PS)
    first = 70 * PS
    reference = square(t, first)
    out = square(t, first, out_shift, swing)
    if edit:
        out = edit(t, out)
    return line_reset.judge(t, out, reference, VDD)


def test_an_output_that_follows_the_reference_is_good_from_release():
    figures = run()
    assert figures["periods_to_full_swing"] == 0
    assert figures["bad_edges"] == 0
    assert figures["edges"] == 2 * line_reset.JUDGED_PERIODS
    assert figures["worst_offset_ps"] == pytest.approx(0, abs=0.01)


def test_an_offset_within_the_tolerance_is_code_zero():
    figures = run(out_shift=0.8 * line_reset.TOLERANCE)
    assert figures["bad_edges"] == 0
    assert figures["worst_offset_ps"] == pytest.approx(0.8 * line_reset.TOLERANCE / PS, abs=0.01)


def test_an_offset_past_the_tolerance_is_another_code():
    figures = run(out_shift=2 * line_reset.TOLERANCE)
    assert figures["bad_edges"] == figures["edges"] > 0
    assert figures["periods_to_full_swing"] > line_reset.LIMIT_PERIODS


def test_runts_are_short_of_full_swing():
    figures = run(swing=0.6)
    assert figures["bad_edges"] == figures["edges"]
    assert figures["periods_to_full_swing"] > line_reset.LIMIT_PERIODS


def test_a_line_that_settles_in_the_second_period_takes_two():
    # runts until late in the second period after release, so that its last edge but one is short
    def settle_late(t, out):
        late = t < RELEASE + 1.9 * PERIOD
        return np.where(late, VDD / 2 + (out - VDD / 2) * 0.5, out)

    figures = run(edit=settle_late)
    assert figures["periods_to_full_swing"] == 2
    assert figures["bad_edges"] == 0


def test_an_extra_edge_after_the_limit_is_bad():
    # a glitch low in the middle of the first high phase of the judged period
    def glitch(t, out):
        first_rise = 70 * PS + np.ceil((RELEASE + line_reset.LIMIT_PERIODS * PERIOD - 70 * PS) / PERIOD) * PERIOD
        moment = first_rise + PERIOD / 4
        dip = abs(t - moment) < 3 * PS
        return np.where(dip, 0.0, out)

    figures = run(edit=glitch)
    assert figures["bad_edges"] >= 1
    assert figures["periods_to_full_swing"] == line_reset.LIMIT_PERIODS + 1


def test_a_missing_edge_is_bad():
    def stuck(t, out):
        return np.where(t > RELEASE + line_reset.LIMIT_PERIODS * PERIOD, VDD, out)

    figures = run(edit=stuck)
    assert figures["bad_edges"] >= 1


def test_a_reference_without_edges_is_an_error():
    t = np.arange(0, line_reset.STOP, PS)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError):
        line_reset.judge(t, flat, flat, VDD)


def test_the_judged_period_lies_inside_the_run():
    assert RELEASE + (line_reset.LIMIT_PERIODS + line_reset.JUDGED_PERIODS) * PERIOD <= line_reset.STOP


def test_release_sits_in_a_low_phase_of_the_strobe():
    phase = (RELEASE - line_reset.FIRST_EDGE) % PERIOD
    assert PERIOD / 2 + line_reset.SOURCE_EDGE < phase < PERIOD


def test_start_state_puts_weight_on_both_chains_far_apart():
    a, b = line_reset.START_TURNS
    assert a % 2 == 0 and b % 2 == 1 and b - a > 2
    assert line_reset.START_LEGS > 0
    assert line_reset.LINE_STAGES > max(line_reset.START_TURNS)


LINE = """.subckt delay_core in out turn0_q turn1_q turn2_q turn3_q fsel_q f0_q vdd vss
xstage0 in fwd1 reta1 reta0 retb1 retb0 turn0_q vdd vss dl_coarse_cell
xstage1 fwd1 fwd2 retb2 retb1 reta2 reta1 turn1_q vdd vss dl_coarse_cell
xstage2 fwd2 fwd3 reta3 reta2 retb3 retb2 turn2_q vdd vss dl_coarse_cell
xstage3 fwd3 fwd4 vdd reta3 vss retb3 turn3_q vdd vss dl_coarse_cell
xmix reta0 retb0 fsel_q f0_q out vdd vss dl_interp
.ends delay_core
.subckt delay_line in out rstb turn0 turn1 turn2 turn3 fsel f0 load vdd vss
xgate out load rstb open openb vdd vss dl_load_gate
xturn0 turn0 open openb rstb turn0_q vdd vss dl_latch_set
xturn1 turn1 open openb rstb turn1_q vdd vss dl_latch_set
xturn2 turn2 open openb rstb turn2_q vdd vss dl_latch
xturn3 turn3 open openb rstb turn3_q vdd vss dl_latch
xcore in out turn0_q turn1_q turn2_q turn3_q fsel_q f0_q vdd vss delay_core
.ends delay_line
"""


def test_cut_line_ties_the_return_chains_at_the_levels_the_line_holds():
    # chain A is high at the return outputs of odd stages and chain B at those of even stages
    even = line_reset.cut_core(LINE, 3, "core")
    assert "xstage2 fwd2 fwd3 vdd reta2 vss retb2 turn2_q vdd vss dl_coarse_cell" in even
    odd = line_reset.cut_core(LINE, 2, "core")
    assert "xstage1 fwd1 fwd2 vdd retb1 vss reta1 turn1_q vdd vss dl_coarse_cell" in odd
    assert "xstage2" not in odd and ".subckt core " in odd and ".ends core" in odd


def test_cut_line_drops_the_latches_of_the_stages_left_out():
    text = line_reset.cut_line(LINE, 2, "short")
    assert "xturn1 " in text and "xturn2 " not in text
    assert ".subckt short in out rstb" in text
    assert "delay_core" not in text.replace(".subckt short_core", "")
    assert text.count("xstage") == 2


def test_cut_line_refuses_a_line_without_enough_stages():
    with pytest.raises(ValueError):
        line_reset.cut_core(LINE, 6, "core")


def test_register_state_sets_every_latch_of_the_start():
    text = line_reset.register_state("xline", 9, (0, 7), 16, VDD)
    assert "v(xline.turn7_q)=0.7 v(xline.xturn7.qb)=0" in text
    assert "v(xline.turn1_q)=0 v(xline.xturn1.qb)=0.7" in text
    assert "v(xline.fsel_q)=0 " in text
    assert all(f"v(xline.f{leg}_q)=0.7" in text for leg in range(line_code.LEGS))
    assert text.count("v(") == 2 * (9 + 1 + line_code.LEGS) + 6
    assert "v(xline.openb)=0.7" in text and "v(xline.open)=0 " in text


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        line_reset.main()


def test_bench_fails_on_a_simulation_error(monkeypatch, tmp_path, capsys):
    def failed(*args, **kwargs):
        raise line_reset.spicerun.SimulationError("ngspice exit 1")

    for name, value in (("SIGNOFF_HEADER", "header.sp"), ("SIGNOFF_NETLIST", "netlist.sp"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(line_reset.spicerun, "run", failed)
    assert line_reset.main() == 1
    assert "periods_to_full_swing" not in capsys.readouterr().out
