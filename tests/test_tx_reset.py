import pytest

from benches import tx_reset

VDD = 0.7
PERIOD = tx_reset.CK4_PERIOD


def clean():
    return {"ck1_reset_max": 0.01, "ck1_max": 0.71, "ck1_min": -0.01, "ck4_rise": 1.0e-9,
            "ck1_rise": 1.0e-9 + 0.6 * PERIOD, "ck1_rise2": 1.0e-9 + 4.6 * PERIOD}


def test_clean_case_has_no_fault():
    assert tx_reset.faults(clean(), VDD) == []


def test_other_phase_is_caught_whichever_way_it_moves():
    late = clean() | {"ck1_rise": 1.0e-9 + 2.6 * PERIOD, "ck1_rise2": 1.0e-9 + 6.6 * PERIOD}
    early = clean() | {"ck1_rise": 1.0e-9 - 1.4 * PERIOD, "ck1_rise2": 1.0e-9 + 2.6 * PERIOD}
    assert "ck1 in the other phase" in tx_reset.faults(late, VDD)
    assert "ck1 in the other phase" in tx_reset.faults(early, VDD)


def test_half_swing_is_caught():
    assert "ck1 short of full swing" in tx_reset.faults(clean() | {"ck1_max": 0.35}, VDD)


def test_ck1_high_in_reset_is_caught():
    assert "ck1 not low in reset" in tx_reset.faults(clean() | {"ck1_reset_max": 0.7}, VDD)


def test_doubled_period_is_caught():
    assert "ck1 period wrong" in tx_reset.faults(clean() | {"ck1_rise2": 1.0e-9 + 8.6 * PERIOD}, VDD)


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        tx_reset.main()


def test_release_sits_in_a_low_phase_of_ck4():
    phase = (tx_reset.RESET_RELEASE - tx_reset.CK4_DELAY) % PERIOD
    assert PERIOD / 2 + tx_reset.EDGE < phase < PERIOD - tx_reset.EDGE


def test_run_times_a_whole_ck1_period_after_a_late_start():
    # first ck4 rise after release, three ck4 periods late, one ck1 period and the divider delay
    first_ck4 = tx_reset.RESET_RELEASE + (PERIOD - (tx_reset.RESET_RELEASE - tx_reset.CK4_DELAY) % PERIOD)
    assert first_ck4 + 3 * PERIOD + 4 * PERIOD + 100e-12 < tx_reset.STOP
