import math

import numpy as np
import pytest

from benches import blocks, spicerun

LEAF = """.subckt rx_sampler ck inp inn q qb vdd vss
Ninp mid_p inp tail vss nmos_lvt l=20n nfin=10 m=1
Npre_p out_p ck vdd vdd pmos_rvt l=20n nfin=2 m=3
Cwire0 ck vss {0.15f*wire_scale*cap_scale}
.ends"""


def test_device_sigma_scales_with_fins_and_multiplier():
    assert blocks.device_sigma("Na a b c d nmos_lvt l=20n nfin=10 m=1") == pytest.approx(15e-3 / math.sqrt(10))
    assert blocks.device_sigma("Na a b c d pmos_rvt l=20n nfin=2 m=3") == pytest.approx(15e-3 / math.sqrt(6))
    with pytest.raises(ValueError):
        blocks.device_sigma("Na a b c d nmos_lvt l=20n")


def test_mismatch_copy_draws_every_device_and_renames():
    text, draws = blocks.mismatch_copy(LEAF, "rx_sampler", "rx_sampler_m3", np.random.default_rng(1))
    assert text.startswith(".subckt rx_sampler_m3 ")
    assert set(draws) == {"Ninp", "Npre_p"}
    assert text.count("delvtrand=") == 2 and "Cwire0 ck vss" in text
    # the draws follow each device's own sigma over many seeds
    wide = [blocks.mismatch_copy(LEAF, "rx_sampler", "x", np.random.default_rng(seed))[1] for seed in range(2000)]
    assert np.std([d["Ninp"] for d in wide]) == pytest.approx(15e-3 / math.sqrt(10), rel=0.08)
    assert np.std([d["Npre_p"] for d in wide]) == pytest.approx(15e-3 / math.sqrt(6), rel=0.08)


def test_leaf_text_fails_on_a_missing_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LEAF + "\n")
    assert "Ninp" in blocks.leaf_text(netlist, "rx_sampler")
    with pytest.raises(spicerun.SimulationError):
        blocks.leaf_text(netlist, "rx_strobe")


def test_offset_is_the_midpoint_of_the_turn():
    levels = [-4e-3, -2e-3, 0.0, 2e-3, 4e-3]
    assert blocks.offset_from(levels, [0, 0, 0, 1, 1]) == (pytest.approx(1e-3), "turned")
    assert blocks.offset_from(levels, [0, 1, 1, 1, 1]) == (pytest.approx(-3e-3), "turned")
    assert blocks.offset_from(levels, [0, 0, 0, 0, 0]) == (4e-3, "above")
    assert blocks.offset_from(levels, [1, 1, 1, 1, 1]) == (-4e-3, "below")
    assert blocks.offset_from(levels, [0, 1, 0, 1, 1])[1] == "ragged"


def test_offset_rejects_garbled_staircases():
    with pytest.raises(ValueError):
        blocks.offset_from([0.0, 1e-3], [0, 1, 1])
    with pytest.raises(ValueError):
        blocks.offset_from([1e-3, 0.0], [0, 1])


@pytest.mark.parametrize("rising", [True, False])
def test_turning_delay_for_both_step_directions(rising):
    delays = [0.0, 2e-12, 4e-12, 6e-12, 8e-12]
    seen = [1, 1, 1, 0, 0]
    answers = seen if rising else [1 - a for a in seen]
    assert blocks.turning_delay(delays, answers, rising) == pytest.approx(5e-12, abs=1e-16)
    with pytest.raises(spicerun.SimulationError):
        blocks.turning_delay(delays, [1 - a for a in answers], rising)


def test_decisions_read_before_the_next_edge_and_reject_a_middle_level():
    t = np.array([0.0, 100e-12, 101e-12, 600e-12])
    q = np.array([0.0, 0.0, 0.7, 0.7])
    edges = [0.0, 250e-12]
    assert blocks.decisions(t, q, 0.7, edges).tolist() == [1, 1]
    with pytest.raises(spicerun.SimulationError):
        blocks.decisions(t, np.full(4, 0.35), 0.7, edges)


def test_pulse_tail_check():
    settled = np.concatenate([np.zeros(125), np.full(125, 0.5), np.zeros(500)])
    blocks._check_tail(settled, "settled")
    ringing = settled.copy()
    ringing[-50:] = 0.02
    with pytest.raises(spicerun.SimulationError):
        blocks._check_tail(ringing, "ringing")


def test_strobe_path_line_sits_at_code_zero_with_reset_released():
    ports = ["in", "out", "rstb"] + [f"turn{stage}" for stage in range(33)] + ["fsel"] + \
        [f"f{leg}" for leg in range(16)] + ["load", "vdd", "vss"]
    row = blocks.path_line("xline_1", ports, "_1").split()
    wired = dict(zip(ports, row[1:-1]))
    assert (wired["in"], wired["out"], wired["rstb"], wired["vdd"]) == ("dqs_1", "delayed_1", "vdd_1", "vdd_1")
    assert all(wired[port] == "0" for port in ports[3:] if port != "vdd")
    assert row[-1] == "delay_line"
    with pytest.raises(ValueError):
        blocks.path_line("xline_1", ports + ["trim"], "_1")


PADS = [0.22e-9, 0.47e-9, 0.72e-9, 0.97e-9, 1.22e-9]


def test_path_delay_within_a_period():
    clocks = [0.38e-9, 0.63e-9, 0.88e-9, 1.13e-9]
    assert blocks.path_delay(PADS, PADS[3], clocks) == pytest.approx(160e-12)


def test_path_delay_beyond_a_period():
    # an edge before the first pad edge is power-up ripple and is left out
    clocks = [0.10e-9, 0.48e-9, 0.73e-9, 0.98e-9, 1.23e-9]
    assert blocks.path_delay(PADS, PADS[3], clocks) == pytest.approx(260e-12)


def test_path_delay_extra_edge():
    clocks = [0.30e-9, 0.48e-9, 0.73e-9, 0.98e-9, 1.23e-9]
    assert blocks.path_delay(PADS, PADS[3], clocks) is None


def test_path_delay_lost_edge():
    clocks = [0.48e-9, 0.73e-9, 1.23e-9]
    assert blocks.path_delay(PADS, PADS[3], clocks) is None
