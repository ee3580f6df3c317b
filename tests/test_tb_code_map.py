import subprocess
from pathlib import Path

import pytest

from scripts import line_code

ROOT = Path(__file__).resolve().parent.parent


def state(fields):
    """Controls {port: level} from the testbench's turn32..turn0, fsel and f15..f0 strings."""
    turn, fsel, f = fields
    lines = {f"turn{stage}": int(turn[line_code.STAGES - 1 - stage]) for stage in range(line_code.STAGES)}
    lines["fsel"] = int(fsel)
    lines.update({f"f{leg}": int(f[line_code.LEGS - 1 - leg]) for leg in range(line_code.LEGS)})
    return lines


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("code_map")
    rtl = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    image = folder / "code_map.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "code_map_tb", "-o", str(image)] + [str(path) for path in rtl]
                   + [str(ROOT / "tb" / "code_map_tb.sv")], check=True, capture_output=True, timeout=300)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=300)
    rows = {"slave": [], "master": [], "slave_reset": []}
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] in rows:
            rows[words[0]].append((int(words[1]) if len(words) == 5 else None, state(words[-3:])))
    return rows


def test_master_takes_every_code_of_the_map(printed):
    assert [lines for _, lines in printed["master"]] == [line_code.controls(code) for code in range(line_code.CODES)]


def test_slave_resets_to_code_zero(printed):
    assert printed["slave_reset"] == [(None, line_code.controls(0))]


def test_slave_walks_the_loads_of_the_map_both_ways(printed):
    loads = [lines for _, lines in printed["slave"]]
    up = line_code.walk(0, line_code.CODES - 1)[1:]
    down = line_code.walk(line_code.CODES - 1, 0)[1:]
    assert loads == up + down


def test_weight_wire_loads_wait_two_updates_after_a_turn_or_fsel(printed):
    previous, changed = line_code.controls(0), None
    for update, lines in printed["slave"]:
        moved = any(lines[port] != previous[port] for port in lines if not port.startswith("f") or port == "fsel")
        wires = any(lines[f"f{leg}"] != previous[f"f{leg}"] for leg in range(line_code.LEGS))
        assert not (moved and wires)
        if wires and changed is not None:
            assert update - changed >= 2
        if moved:
            changed = update
        previous = lines
