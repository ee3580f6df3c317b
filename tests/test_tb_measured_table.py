import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import measured_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def sweep(codes=192, step_ps=1.0, start_ps=90.0, fall_ps=2.0):
    return {"corner": "ss",
            "delays_s": {str(code): [(start_ps + step_ps * code) * 1e-12, (start_ps + fall_ps + step_ps * code) * 1e-12]
                         for code in range(codes)}}


def test_delays_above_the_rising_code_zero_and_extension_by_the_last_two_segments():
    record = sweep(codes=160, step_ps=0.5)
    record["delays_s"]["100"][0] += 0.3e-12
    rising, falling = measured_table.tables_from_sweep(record)
    assert len(rising) == len(falling) == 1024
    assert rising[0] == 0.0
    assert rising[159] == pytest.approx(79.5)
    assert rising[100] == pytest.approx(50.3)
    # codes above 159 repeat the 64 codes below them, raised by the span of the two segments from 64 to 128
    assert rising[160] == pytest.approx(rising[96] + 32.0)
    assert rising[164] - rising[163] == pytest.approx(0.8)
    assert rising[1023] == pytest.approx(511.5)


def test_falling_edge_keeps_its_difference_from_the_rising_edge():
    rising, falling = measured_table.tables_from_sweep(sweep(fall_ps=2.0))
    assert falling[0] == pytest.approx(2.0)
    assert falling[100] - rising[100] == pytest.approx(2.0)
    assert falling[1023] - rising[1023] == pytest.approx(2.0)


@pytest.mark.parametrize("change", ["missing", "garbled", "short", "one edge", "empty"])
def test_broken_sweep_fails(change):
    record = sweep()
    if change == "missing":
        del record["delays_s"]["50"]
    elif change == "garbled":
        record["delays_s"]["50"] = "x"
    elif change == "short":
        record = sweep(codes=100)
    elif change == "one edge":
        record["delays_s"]["50"] = [1e-10]
    else:
        record = {"corner": "ss"}
    with pytest.raises(ValueError):
        measured_table.tables_from_sweep(record)


def test_missing_file_fails(tmp_path):
    assert measured_table.main([str(tmp_path / "none.json"), str(tmp_path / "out.json")]) == 1
    assert not (tmp_path / "out.json").exists()


def test_committed_table_names_its_generator():
    record = json.loads((ROOT / "tests" / "cases" / "delay_line_ss_table.json").read_text())
    assert record["generator"].startswith("python3 tb/measured_table.py")
    table = record["table_ps"]
    assert len(table) == 1024 and table[0] == 0.0
    assert all(later > earlier for earlier, later in zip(table, table[1:]))
    if "table_fall_ps" in record:
        assert len(record["table_fall_ps"]) == 1024
