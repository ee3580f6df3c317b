import shutil
import subprocess
from pathlib import Path

import pytest

from measure import pin_plan

ROOT = Path(__file__).resolve().parent.parent

# die 180 um wide, so each slice spans 10 um of the bottom edge
DEF = """VERSION 5.8 ;
DESIGN slice_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 180000 100000 ) ;
PINS 4 ;
    - slave_turn\\[99\\] + NET slave_turn\\[99\\] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 0 ) ( 12 96 )
        + PLACED ( {x} 0 ) N ;
    - rx_word[7] + NET rx_word[7] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 0 ) ( 12 96 )
        + PLACED ( 5000 0 ) N ;
    - tx_data[19] + NET tx_data[19] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 0 ) ( 12 96 )
        + PLACED ( {data_x} 100000 ) S ;
    - wck + NET wck + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M4 ( 0 -12 ) ( 96 12 )
        + PLACED ( {clock_x} 50000 ) E ;
END PINS
END DESIGN
"""


def text(x=35000, clock_x=0, data_x=15000):
    return DEF.replace("{x}", str(x)).replace("{clock_x}", str(clock_x)).replace("{data_x}", str(data_x))


def placement(x=35000, clock_x=0, data_x=15000):
    return pin_plan.read_def(text(x, clock_x, data_x))


def test_def_is_read_in_microns():
    box, pins = placement()
    assert box == (0.0, 0.0, 180.0, 100.0)
    assert pins["slave_turn[99]"] == (35.0, 0.0)
    assert pins["wck"] == (0.0, 50.0)
    assert len(pins) == 4


def test_pins_in_their_spans_pass():
    # slave_turn[99] belongs to slice 3 (30 to 40 um), rx_word[7] to slice 0 (0 to 10 um), tx_data[19] to
    # data pin 1 (10 to 20 um)
    assert pin_plan.misplaced(placement()) == []


def test_pin_in_another_slice_is_found():
    found = pin_plan.misplaced(placement(x=145000))
    assert [name for name, _ in found] == ["slave_turn[99]"]
    assert "slice 3" in found[0][1]
    # one span too far either way
    assert pin_plan.misplaced(placement(x=41000))
    assert pin_plan.misplaced(placement(x=29000))


def test_data_pin_above_another_slice_is_found():
    found = pin_plan.misplaced(placement(data_x=25000))
    assert [name for name, _ in found] == ["tx_data[19]"]
    assert "slice 1" in found[0][1]


def test_data_pins_skip_the_inversion_slices():
    # data pin 4 (tx_data[70]) sits on slice 5, past byte 0's inversion slice 4, and data pin 12
    # (tx_data[200]) on slice 14, past byte 1's inversion slice 13
    assert [pin_plan.data_slice(pin) for pin in range(16)] == [0, 1, 2, 3, 5, 6, 7, 8, 9, 10, 11, 12, 14, 15, 16, 17]
    for name, inside, outside in (("tx_data[70]", 55000, 45000), ("tx_data[200]", 145000, 135000)):
        def moved(data_x):
            return pin_plan.read_def(text(data_x=data_x).replace("tx_data[19]", name))
        assert pin_plan.misplaced(moved(inside)) == []
        assert [found for found, _ in pin_plan.misplaced(moved(outside))] == [name]


def test_pin_on_the_wrong_edge_is_found():
    found = pin_plan.misplaced(placement(clock_x=180000))
    assert found == [("wck", "on the right edge, not the left")]


def test_supply_pins_are_left_out():
    supply = ("    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER\n"
              "      + PORT\n        + LAYER M6 ( -100 0 ) ( 100 200 )\n        + FIXED ( 900 0 ) N ;\n")
    box, pins = pin_plan.read_def(text().replace("PINS 4 ;", "PINS 5 ;").replace("END PINS", supply + "END PINS"))
    assert "VDD" not in pins and len(pins) == 4
    assert pin_plan.misplaced((box, pins)) == []


def test_unknown_port_fails():
    with pytest.raises(pin_plan.PinError, match="spare"):
        pin_plan.misplaced(pin_plan.read_def(text().replace("tx_data[19]", "spare[19]")))


def test_bit_beyond_the_slices_fails():
    with pytest.raises(pin_plan.PinError, match="rx_word"):
        pin_plan.misplaced(pin_plan.read_def(text().replace("rx_word[7]", "rx_word[144]")))
    with pytest.raises(pin_plan.PinError, match="tx_data"):
        pin_plan.misplaced(pin_plan.read_def(text().replace("tx_data[19]", "tx_data[256]")))


def test_garbled_def_fails():
    good = text()
    with pytest.raises(pin_plan.PinError):
        pin_plan.read_def(good.replace("DIEAREA", "DIE"))
    with pytest.raises(pin_plan.PinError, match="declares"):
        pin_plan.read_def(good.replace("PINS 4 ;", "PINS 5 ;"))
    with pytest.raises(pin_plan.PinError, match="not placed"):
        pin_plan.read_def(good.replace("+ PLACED ( 5000 0 ) N", ""))
    with pytest.raises(pin_plan.PinError):
        pin_plan.read_def("")


def test_flow_pin_placement_meets_the_plan():
    # the flow's own pin placement step on slice_top's ports and die, as the layout fault's check runs it
    run = subprocess.run(["make", "-s", "flow-pins"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "pins on the plan" in run.stdout


def test_layout_fault_is_caught(tmp_path):
    # the sign-off's layout fault on a copy: slices counted from the right put every slice pin off the plan
    for folder in ("flow", "measure", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    patch = ROOT / "tests" / "faults" / "flow_pins_slices_from_the_right.patch"
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-d", str(tmp_path), "-i", str(patch)], capture_output=True,
                             text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = subprocess.run(["make", "-s", "flow-pins"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "pins off the plan: 1206" in run.stdout + run.stderr
