import sys

import numpy as np
import pytest

import benches
from benches import model as bench
from benches import spicerun
from measure import prbs


def test_missing_sweep_stops_the_bench(monkeypatch):
    monkeypatch.delattr(benches, "line_sweep", raising=False)
    monkeypatch.setitem(sys.modules, "benches.line_sweep", None)
    with pytest.raises(spicerun.SimulationError):
        bench.code_table({}, ".")


def sweep_giving(monkeypatch, tables):
    class Sweep:
        @staticmethod
        def code_table(corner, folder):
            return tables

    monkeypatch.setattr(benches, "line_sweep", Sweep, raising=False)
    monkeypatch.setitem(sys.modules, "benches.line_sweep", Sweep)


def good_tables():
    rise = np.arange(1024) * 0.6e-12
    return {"table": rise, "table_fall": rise * 0.98, "measured": {0: 80e-12}, "measured_fall": {0: 78e-12}}


def test_both_edges_of_the_table_come_through(monkeypatch):
    sweep_giving(monkeypatch, good_tables())
    tables = bench.code_table({}, ".")
    assert tables["table"][100] == pytest.approx(60e-12) and tables["table_fall"][100] == pytest.approx(58.8e-12)


@pytest.mark.parametrize("garble", ["short rise", "short fall", "no fall", "not finite", "old pair"])
def test_garbled_table_from_the_sweep_fails(monkeypatch, garble):
    tables = good_tables()
    if garble == "short rise":
        tables["table"] = np.zeros(100)
    elif garble == "short fall":
        tables["table_fall"] = tables["table_fall"][:1000]
    elif garble == "no fall":
        del tables["table_fall"]
    elif garble == "not finite":
        tables["table_fall"][7] = np.nan
    else:
        tables = (tables["table"], tables["measured"])
    sweep_giving(monkeypatch, tables)
    with pytest.raises(ValueError):
        bench.code_table({}, ".")


def test_near_streams_are_the_lane_patterns():
    victim, (first, second) = bench.near_streams(300)
    assert victim == prbs.prbs(7, 300)
    assert first == prbs.prbs(9, 300, seed=0x1A5) and second == prbs.prbs(15, 300, seed=0x3C3C)
