import shutil
from pathlib import Path

import pytest

from benches import logic

RTL = Path(__file__).resolve().parent.parent / "rtl"


def copy(tmp_path, old=None, new=None):
    folder = tmp_path / "rtl"
    shutil.copytree(RTL, folder)
    if old is not None:
        top = folder / "slice_top.sv"
        text = top.read_text()
        assert old in text
        top.write_text(text.replace(old, new))
    return folder


def test_threshold_of_the_product():
    assert logic.retrain_divisor(RTL) == 32


def test_threshold_follows_the_shift(tmp_path):
    assert logic.retrain_divisor(copy(tmp_path, "{master_change, 5'b0}", "{master_change, 6'b0}")) == 64


def test_threshold_missing_fails(tmp_path):
    folder = copy(tmp_path, "{master_change, 5'b0} > 16'(master_trained)", "master_change > 11'd8")
    with pytest.raises(ValueError):
        logic.retrain_divisor(folder)
