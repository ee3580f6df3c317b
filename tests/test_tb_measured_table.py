import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import measured_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def sweep(codes=96, step_ps=1.0, start_ps=90.0):
    return {"corner": "ss",
            "delays_s": {str(code): [(start_ps + step_ps * code) * 1e-12, 0.0] for code in range(codes)}}


def test_rising_delays_above_code_zero_and_extension_by_the_last_segment():
    record = sweep(codes=96, step_ps=0.5)
    record["delays_s"]["72"][0] += 0.3e-12
    table = measured_table.table_from_sweep(record)
    assert len(table) == 1024
    assert table[0] == 0.0
    assert table[95] == pytest.approx(47.5)
    assert table[72] == pytest.approx(36.3)
    # codes above 95 repeat the 32 codes below them, raised by the coarse span from 32 to 64
    assert table[96] == pytest.approx(table[64] + 16.0)
    assert table[104] - table[103] == pytest.approx(0.8)
    assert table[1023] == pytest.approx(511.5)


def test_falling_edge_is_not_taken():
    record = sweep()
    for edges in record["delays_s"].values():
        edges[1] = 1.0
    assert measured_table.table_from_sweep(record)[10] == pytest.approx(10.0)


@pytest.mark.parametrize("change", ["missing", "garbled", "short", "empty"])
def test_broken_sweep_fails(change):
    record = sweep()
    if change == "missing":
        del record["delays_s"]["50"]
    elif change == "garbled":
        record["delays_s"]["50"] = "x"
    elif change == "short":
        record = sweep(codes=40)
    else:
        record = {"corner": "ss"}
    with pytest.raises(ValueError):
        measured_table.table_from_sweep(record)


def test_missing_file_fails(tmp_path):
    assert measured_table.main([str(tmp_path / "none.json"), str(tmp_path / "out.json")]) == 1
    assert not (tmp_path / "out.json").exists()


def test_committed_table_names_its_generator():
    record = json.loads((ROOT / "tests" / "cases" / "delay_line_ss_table.json").read_text())
    assert record["generator"].startswith("python3 tb/measured_table.py")
    table = record["table_ps"]
    assert len(table) == 1024 and table[0] == 0.0
    assert all(later > earlier for earlier, later in zip(table, table[1:]))
