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


def test_garbled_table_from_the_sweep_fails(monkeypatch):
    class Sweep:
        @staticmethod
        def code_table(corner, folder):
            return np.zeros(100), {}

    monkeypatch.setattr(benches, "line_sweep", Sweep, raising=False)
    monkeypatch.setitem(sys.modules, "benches.line_sweep", Sweep)
    with pytest.raises(ValueError):
        bench.code_table({}, ".")


def test_near_streams_are_the_lane_patterns():
    victim, (first, second) = bench.near_streams(300)
    assert victim == prbs.prbs(7, 300)
    assert first == prbs.prbs(9, 300, seed=0x1A5) and second == prbs.prbs(15, 300, seed=0x3C3C)
