import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import line_model  # noqa: E402

# a known user word by data pin: byte 0 with seven of its pins high, byte 1 with seven of its pins high
# for the first eight UIs
WORD = {pin: 0xffff for pin in range(7)} | {7: 0} | {pin: 0x00ff for pin in range(8, 16)} | {12: 0}
# the word on the slices without inversion, and with it after a quiet bus: byte 0 inverts in every UI
# and leaves pin 7 (slice 8) high, byte 1 inverts for eight UIs and leaves pin 12 (slice 14) high
PLAIN = {index: 0xffff for index in (0, 1, 2, 3, 5, 6, 7)} | {index: 0x00ff for index in (9, 10, 11, 12, 15, 16, 17)}
INVERTED = {4: 0xffff, 8: 0xffff, 13: 0x00ff, 14: 0x00ff}
# the same choice with data pin p on slice p and the flags on slices 16 and 17, which must fail
INVERTED_AS_BEFORE = {16: 0xffff, 7: 0xffff, 17: 0x00ff, 12: 0x00ff}


def packed(fields):
    return sum(value << (16 * index) for index, value in fields.items())


def test_data_and_inversion_slices_are_the_eighteen_slices():
    data = [line_model.data_slice(pin) for pin in range(16)]
    inversion = [line_model.inversion_slice(byte) for byte in range(2)]
    assert data == [0, 1, 2, 3, 5, 6, 7, 8, 9, 10, 11, 12, 14, 15, 16, 17]
    assert inversion == [4, 13] and list(line_model.BUS_INVERSION_PINS) == inversion
    assert sorted(data + inversion) == list(range(line_model.PINS))


def test_inversion_slice_is_the_middle_of_its_byte():
    for byte in range(2):
        slices = sorted(line_model.data_slice(8 * byte + bit) for bit in range(8))
        flag = line_model.inversion_slice(byte)
        assert sorted(slices + [flag]) == list(range(9 * byte, 9 * byte + 9))
        assert sum(1 for index in slices if index < flag) == sum(1 for index in slices if index > flag) == 4


@pytest.mark.parametrize("pin", [-1, 16, 1.0, True, None])
def test_placement_refuses_a_pin_that_does_not_exist(pin):
    with pytest.raises(ValueError):
        line_model.data_slice(pin)
    with pytest.raises(ValueError):
        line_model.inversion_slice(pin if pin != 16 else 2)


def test_known_word_is_judged_on_the_new_slices():
    sent = [0, packed(WORD)]
    assert line_model.inversion_faults(sent, [0, packed(INVERTED)], True) == 0
    assert line_model.inversion_faults(sent, [0, packed(PLAIN)], False) == 0
    assert line_model.inversion_faults(sent, [0, packed(INVERTED_AS_BEFORE)], True) > 0
    assert line_model.inversion_faults(sent, [0, packed(PLAIN)], True) > 0
    assert line_model.inversion_faults(sent, [0, packed(INVERTED)], False) > 0


def build(folder):
    # packages first, since Icarus reads the files in order
    rtl = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    image = folder / "slice_map.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "slice_map_tb", "-o", str(image)] + [str(path) for path in rtl]
                   + [str(ROOT / "tb" / "slice_map_tb.sv")], check=True, capture_output=True, timeout=300)
    return image


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    image = build(tmp_path_factory.mktemp("slice_map"))
    run = subprocess.run(["vvp", "-n", str(image), f"+word={packed(WORD):x}", f"+aligned={packed(INVERTED):x}"],
                         check=True, capture_output=True, text=True, timeout=300)
    rows = {"data_slice": {}, "inversion_slice": {}}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in rows:
            rows[words[0]][int(words[1])] = int(words[2])
        elif len(words) == 2 and words[0] in ("plain", "inverted", "decoded"):
            rows[words[0]] = int(words[1], 16)
    return rows


def test_model_placement_is_the_package_placement(printed):
    assert printed["data_slice"] == {pin: line_model.data_slice(pin) for pin in range(16)}
    assert printed["inversion_slice"] == {byte: line_model.inversion_slice(byte) for byte in range(2)}


def test_slice_top_puts_the_known_word_on_its_slices(printed):
    assert printed["plain"] == packed(PLAIN)
    assert printed["inverted"] == packed(INVERTED)


def test_slice_top_decodes_with_the_flag_of_each_byte_slice(printed):
    assert printed["decoded"] == packed(WORD)


def test_testbench_without_its_word_stops(tmp_path):
    run = subprocess.run(["vvp", "-n", str(build(tmp_path))], capture_output=True, text=True, timeout=300)
    assert run.returncode != 0 and "plain" not in run.stdout
