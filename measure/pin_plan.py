"""Pin plan of slice_top's layout: which edge and span each port must leave by, checked on a DEF."""

import re
import sys
from pathlib import Path

SLICES = 18
SLICE_BUSES = {"slave_turn": 33, "slave_f": 16, "slave_fsel": 1, "slave_load": 1, "tx_word": 8, "rx_word": 8}
# user words of the 16 data pins, 16 bits a pin, each above its own slice. A byte's eight data pins and
# its bus-inversion pin take nine neighbouring slices with the inversion slice in the middle.
DATA_BUSES = {"tx_data": 16, "rx_data": 16}
DATA_PINS = 16
BYTE_SLICES = 9
INVERSION_SLOT = 4


def data_slice(pin):
    slot = pin % 8
    return BYTE_SLICES * (pin // 8) + slot + (1 if slot >= INVERSION_SLOT else 0)
TOP = ("rx_valid", "reg_address", "reg_write_data", "reg_write", "reg_read_data", "locked", "lock_failed",
       "train_done", "retrain_request", "ck1", "ck", "rst_n")
LEFT = ("master_turn", "master_fsel", "master_f", "master_load", "upw", "dnw", "ck_dll", "wck")


class PinError(ValueError):
    pass


def read_def(text):
    """Die box and pin centres in microns from a DEF: (left, bottom, right, top), {name: (x, y)}."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    die = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text,
                    re.MULTILINE)
    section = re.search(r"^\s*PINS\s+(\d+)\s*;(.*?)^\s*END\s+PINS", text, re.MULTILINE | re.DOTALL)
    if not units or not die or not section:
        raise PinError("DEF lacks UNITS, DIEAREA or a PINS section")
    scale = 1.0 / int(units.group(1))
    box = tuple(int(value) * scale for value in die.groups())

    pins = {}
    entries = 0
    for entry in section.group(2).split(";"):
        if not entry.strip():
            continue
        name = re.match(r"\s*-\s+(\S+)", entry)
        if not name:
            raise PinError(f"unread pin entry: {entry.strip()[:60]!r}")
        entries += 1
        name = name.group(1).replace("\\", "")

        # supply pins belong to the power grid, not to the pin plan
        if re.search(r"\+\s+USE\s+(POWER|GROUND)\b", entry):
            continue
        placed = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", entry)
        if not placed:
            raise PinError(f"pin {name} is not placed")
        pins[name] = (int(placed.group(1)) * scale, int(placed.group(2)) * scale)
    if entries != int(section.group(1)):
        raise PinError(f"PINS section declares {section.group(1)} pins and holds {entries}")
    return box, pins


def edge_of(box, point):
    left, bottom, right, top = box
    x, y = point
    distances = {"left": x - left, "right": right - x, "bottom": y - bottom, "top": top - y}
    return min(distances, key=distances.get)


def split_name(name):
    match = re.fullmatch(r"([A-Za-z_][A-Za-z_0-9]*)(?:\[(\d+)\])?", name)
    if not match:
        raise PinError(f"unread pin name {name!r}")
    return match.group(1), None if match.group(2) is None else int(match.group(2))


def misplaced(placement):
    """Pins off their planned edge or span, as (name, reason); an unknown port is an error."""
    box, pins = placement
    if not pins:
        raise PinError("no pins placed")
    left, _, right, _ = box
    span = (right - left) / SLICES
    found = []
    for name, point in sorted(pins.items()):
        bus, bit = split_name(name)
        edge = edge_of(box, point)
        if bus in SLICE_BUSES or bus in DATA_BUSES:
            width, count, wanted = ((SLICE_BUSES[bus], SLICES, "bottom") if bus in SLICE_BUSES
                                    else (DATA_BUSES[bus], DATA_PINS, "top"))
            if bit is None or bit >= count * width:
                raise PinError(f"pin {name} is outside the {bus} bus")
            slice_index = bit // width if bus in SLICE_BUSES else data_slice(bit // width)
            low, high = left + slice_index * span, left + (slice_index + 1) * span
            if edge != wanted:
                found.append((name, f"on the {edge} edge, not the {wanted}"))
            elif not low <= point[0] <= high:
                found.append((name, f"at x = {point[0]:.3f} um, outside slice {slice_index} ({low:.3f} to {high:.3f})"))
        elif bus in TOP:
            if edge != "top":
                found.append((name, f"on the {edge} edge, not the top"))
        elif bus in LEFT:
            if edge != "left":
                found.append((name, f"on the {edge} edge, not the left"))
        else:
            raise PinError(f"pin {name} has no place in the plan")
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m measure.pin_plan PLACED.def")
    try:
        found = misplaced(read_def(Path(argv[1]).read_text()))
    except (PinError, OSError) as error:
        sys.exit(f"pin plan: {error}")
    for name, reason in found:
        print(f"{name}: {reason}")
    if found:
        sys.exit(f"pins off the plan: {len(found)}")
    print("pins on the plan: every port on its edge and in its slice's span")


if __name__ == "__main__":
    main(sys.argv)
