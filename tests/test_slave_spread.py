import math

import pytest

from benches import spicerun
from scripts import slave_spread as spread

COARSE = "N2c turn enter tm vss nmos_rvt l=20n nfin=2 m=1"
FORWARD = "N1d fm vdd vss vss nmos_rvt l=20n nfin=4 m=1"
RETURN_B = "N4b retb_out vdd vdd vdd pmos_rvt l=20n nfin=1 m=1"
LEG_X = "N9d mix f0 xu0 vdd pmos_rvt l=20n nfin=2 m=1"
LEG_MIDDLE = "N17k md8 pa vss vss nmos_rvt l=20n nfin=1 m=1"
MUX = "N7b x fselp xpa vdd pmos_rvt l=20n nfin=10 m=1"
OUTPUT = "N25a out mix vdd vdd pmos_rvt l=20n nfin=6 m=1"
DRIVER = "N3a pa ina_b vdd vdd pmos_rvt l=20n nfin=2 m=1"


def test_ladder_roles_follow_the_gate_output():
    assert spread.role_of("dl_coarse_cell", COARSE, 71) == ("turn", None)
    assert spread.role_of("dl_coarse_cell", FORWARD, 71) == ("forward", None)
    assert spread.role_of("dl_coarse_cell", RETURN_B, 71) == ("return b", None)


def test_interpolator_legs_take_their_state_at_the_code():
    # code 71 puts legs 0 to 6 on the middle phase, code 0 none
    assert spread.role_of("dl_interp", LEG_X, 71) == ("x unit", "legs on middle")
    assert spread.role_of("dl_interp", LEG_X, 0) == ("x unit", "legs on x")
    assert spread.role_of("dl_interp", LEG_MIDDLE, 71) == ("middle unit", "legs on x")
    assert spread.role_of("dl_interp", MUX, 71) == ("x mux a", None)
    assert spread.role_of("dl_interp", OUTPUT, 71) == ("output inverter", None)
    assert spread.role_of("dl_interp", DRIVER, 71) == ("pa driver", None)


def test_unknown_devices_fall_back_to_cell_or_drain():
    assert spread.role_of("ck_buf", "N3 out mid vdd vdd pmos_rvt l=20n nfin=6 m=1", 71) == ("ck_buf", None)
    line = "N99a spare3 pa vdd vdd pmos_rvt l=20n nfin=1 m=1"
    assert spread.role_of("dl_interp", line, 71) == ("dl_interp spare", None)


def test_group_names():
    assert spread.short_instance("xcore.xstage2") == "stage2"
    assert spread.short_instance("xtap") == "tap"
    assert spread.group_name("xcore.xmix", "dl_interp", LEG_X, 71) == "mix x unit, legs on middle"
    assert spread.group_name("xcore.xstage0", "dl_coarse_cell", COARSE, 71) == "stage0 turn"


def test_role_keys_split_the_ladder_by_stage_only_when_asked():
    assert spread.role_key("dl_coarse_cell", "turn", "xcore.xstage3", False) == "dl_coarse_cell: turn"
    assert spread.role_key("dl_coarse_cell", "turn", "xcore.xstage3", True) == "dl_coarse_cell: turn, stage3"
    assert spread.role_key("dl_interp", "x unit", "xcore.xmix", True) == "dl_interp: x unit"


def test_fins():
    assert spread.device_fins("N1 a b c d nmos_rvt nfin=3 m=2") == 6
    with pytest.raises(ValueError):
        spread.device_fins("N1 a b c d nmos_rvt m=2")
    assert spread.fins_text([2, 1, 2, 4]) == "1/2/4"
    assert spread.widened(1, 1.5) == 2
    assert spread.widened(2, 1.5) == 3
    assert spread.widened(4, 1) == 4


def test_root_sum_square():
    assert spread.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert spread.rss([-3.0, 4.0]) == pytest.approx(5.0)
    assert spread.rss([]) == 0.0


def item(group, rise, fall, fins=2):
    return {"group": group, "var": {"rise": rise, "fall": fall}, "fins": fins}


def test_aggregate_and_rank():
    items = [item("a", 4.0, 0.0), item("a", 1.0, 1.0, 4), item("b", 0.0, 9.0), item("c", 3.0, 0.0)]
    groups = spread.aggregate(items, "group")
    assert groups["a"]["var"] == {"rise": 5.0, "fall": 1.0}
    assert groups["a"]["devices"] == 2
    assert groups["a"]["fins"] == [2, 4]
    totals = {"rise": 8.0, "fall": 10.0}
    ranked = spread.rank(groups, totals)
    # b holds 90% of the falling variance, a 62.5% of the rising one
    assert [name for name, _ in ranked] == ["b", "a", "c"]
    assert ranked[0][1]["fall"] == pytest.approx(0.9)
    assert ranked[1][1]["rise"] == pytest.approx(0.625)
    assert sum(shares["rise"] for _, shares in ranked) == pytest.approx(1.0)


def test_rank_of_an_empty_edge():
    ranked = spread.rank({"a": {"var": {"rise": 1.0, "fall": 0.0}}}, {"rise": 1.0, "fall": 0.0})
    assert ranked == [("a", {"rise": 1.0, "fall": 0.0})]


def test_proposal_widens_the_cheap_role_first():
    devices = [{"role": "interp", "fins": 2, "var": {"rise": 2.0, "fall": 1.0}},
               {"role": "ladder", "fins": 2, "var": {"rise": 2.0, "fall": 1.0}}]
    # the ladder repeats in every stage of a full line, the interpolator once
    line_fins = {"interp": [2], "ladder": [2] * 33}
    factors, totals, reached = spread.propose(devices, {"rise": 0.0, "fall": 0.0}, math.sqrt(3.0), line_fins)
    assert reached
    assert factors == {"interp": 2}
    assert totals["rise"] == pytest.approx(3.0)
    assert totals["fall"] == pytest.approx(1.5)


def test_proposal_reports_a_target_out_of_reach():
    devices = [{"role": "interp", "fins": 1, "var": {"rise": 1.0, "fall": 1.0}}]
    factors, totals, reached = spread.propose(devices, {"rise": 1.0, "fall": 0.0}, 1.0, {"interp": [1]})
    assert not reached
    assert factors == {"interp": 8}
    assert totals["rise"] == pytest.approx(1.125)


def test_proposal_leaves_a_line_under_target_alone():
    devices = [{"role": "interp", "fins": 1, "var": {"rise": 0.5, "fall": 0.5}}]
    factors, _, reached = spread.propose(devices, {"rise": 0.0, "fall": 0.0}, 1.0, {"interp": [1]})
    assert reached and factors == {}


def test_lock_search_takes_the_nearest_code():
    # 0.9 ps a code above 92 ps at code 0: 250 ps lies between codes 277 (249.3) and 278 (250.2)
    asked = []

    def rising(code):
        asked.append(code)
        return 92e-12 + 0.9e-12 * code

    assert spread.search_lock(rising, 270) == 278
    assert len(asked) < 10


def test_lock_search_outside_its_bracket_fails():
    with pytest.raises(spicerun.SimulationError):
        spread.search_lock(lambda code: 92e-12 + 0.2e-12 * code, 270)
