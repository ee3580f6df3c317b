import shutil
import subprocess

import numpy as np
import pytest

from measure.waveform import crossings, read_wrdata

TIME = np.array([0.0, 1e-12, 2.5e-12, 3e-12, 7e-12])
NODE = np.array([0.0, 0.1, 0.45, 0.7, 0.69])
SUPPLY = np.array([0.0, -1e-4, -3e-4, -2e-5, 0.0])


def number(value):
    return f"{value: .8e}".ljust(16)


def write(path, header, rows):
    lines = [] if header is None else [" " + "".join(name.ljust(16) for name in header)]
    lines += [" " + "".join(number(value) if isinstance(value, float) else str(value).ljust(16) for value in row)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def single_rows():
    return [[float(TIME[i]), float(NODE[i]), float(SUPPLY[i])] for i in range(TIME.size)]


def pair_rows():
    return [[float(TIME[i]), float(NODE[i]), float(TIME[i]), float(SUPPLY[i])] for i in range(TIME.size)]


def check(result):
    assert sorted(result) == ["i(vdd)", "time", "v(out)"]
    assert np.array_equal(result["time"], TIME)
    assert np.array_equal(result["v(out)"], NODE)
    assert np.array_equal(result["i(vdd)"], SUPPLY)


def test_single_scale(tmp_path):
    check(read_wrdata(write(tmp_path / "a.txt", ["time", "V(out)", "i(VDD)"], single_rows())))


def test_pairs(tmp_path):
    check(read_wrdata(write(tmp_path / "a.txt", ["time", "v(out)", "time", "i(vdd)"], pair_rows())))


def test_without_header(tmp_path):
    check(read_wrdata(write(tmp_path / "a.txt", None, single_rows()), names=["v(out)", "i(vdd)"]))
    check(read_wrdata(write(tmp_path / "b.txt", None, pair_rows()), names=["v(out)", "i(vdd)"]))
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "a.txt")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "a.txt", names="v(out)")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "a.txt", names=["v(out)", "i(vdd)", "v(in)"])


def test_names_must_match_header(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(out)", "i(vdd)"], single_rows())
    check(read_wrdata(path, names=["V(OUT)", "i(vdd)"]))
    with pytest.raises(ValueError):
        read_wrdata(path, names=["i(vdd)", "v(out)"])


def test_one_vector(tmp_path):
    rows = [[float(TIME[i]), float(NODE[i])] for i in range(TIME.size)]
    result = read_wrdata(write(tmp_path / "a.txt", ["time", "v(out)"], rows))
    assert np.array_equal(result["v(out)"], NODE)


def test_missing_and_empty(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.txt")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "empty.txt")
    (tmp_path / "blank.txt").write_text("\n  \n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "blank.txt")
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "header.txt", ["time", "v(out)"], []))


@pytest.mark.parametrize("row, column, text", [
    (2, 2, None), (4, 1, "0.1.2"), (1, 2, "abc"), (3, 1, "nan"), (3, 2, "-nan"), (2, 1, "inf"),
])
def test_garbled(tmp_path, row, column, text):
    rows = single_rows()
    if text is None:
        del rows[row][column]
    else:
        rows[row][column] = text
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "a.txt", ["time", "v(out)", "i(vdd)"], rows))


def test_extra_column(tmp_path):
    rows = single_rows()
    rows[3].append(1.0)
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "a.txt", ["time", "v(out)", "i(vdd)"], rows))


@pytest.mark.parametrize("times", [[0.0, 1e-12, 1e-12, 3e-12, 7e-12], [0.0, 1e-12, 2.5e-12, 2e-12, 7e-12]])
def test_time_must_increase(tmp_path, times):
    rows = single_rows()
    for row, value in zip(rows, times):
        row[0] = value
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "a.txt", ["time", "v(out)", "i(vdd)"], rows))


def test_pair_scales_must_agree(tmp_path):
    rows = pair_rows()
    rows[2][2] = 2.4e-12
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "a.txt", ["time", "v(out)", "time", "i(vdd)"], rows))


def test_bad_header(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "a.txt", ["v-sweep", "v(out)", "i(vdd)"], single_rows()))
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "b.txt", ["time", "v(out)", "v(out)"], single_rows()))
    rows = single_rows()
    rows.insert(3, ["time", "v(out)", "i(vdd)"])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "c.txt", ["time", "v(out)", "i(vdd)"], rows))


def test_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = "\n".join([
        "rc low-pass",
        "v1 in 0 pwl(0 0 100p 0 120p 0.7)",
        "r1 in Out 1k",
        "c1 Out 0 50f",
        ".control",
        "tran 1p 400p",
        "set wr_vecnames",
        "wrdata pairs.txt v(in) v(Out) i(v1)",
        "set wr_singlescale",
        "wrdata single.txt v(in) v(Out) i(v1)",
        "unset wr_vecnames",
        "wrdata bare.txt v(in) v(Out) i(v1)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "rc.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    single = read_wrdata(tmp_path / "single.txt")
    pairs = read_wrdata(tmp_path / "pairs.txt")
    bare = read_wrdata(tmp_path / "bare.txt", names=["v(in)", "v(out)", "i(v1)"])
    assert sorted(single) == ["i(v1)", "time", "v(in)", "v(out)"]
    for name in single:
        assert np.array_equal(single[name], pairs[name])
        assert np.array_equal(single[name], bare[name])
    assert single["time"][-1] == pytest.approx(400e-12, abs=1e-16)
    assert single["v(in)"][-1] == pytest.approx(0.7)
    assert 0.0 < single["v(out)"][-1] < 0.7
    assert single["i(v1)"][np.searchsorted(single["time"], 110e-12)] < 0


def test_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert list(crossings(t, v, 0.5)) == [0.5, 2.5]
    assert list(crossings(t, v, 0.5, "rise")) == [0.5]
    assert list(crossings(t, v, 0.5, "fall")) == [2.5]
    assert list(crossings(t, v, 0.25, "rise")) == [0.25, 3.5]
    assert crossings(t, v, 2.0).size == 0
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError):
        crossings(t, v[:-1], 0.5)
    with pytest.raises(ValueError):
        crossings(t, v, None)


def test_repeated_time_point_with_equal_values_is_dropped(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 1e-9 0.40\n 2e-9 0.47\n 2e-9 0.47\n 2e-9 0.4700000001\n 3e-9 0.50\n")
    data = read_wrdata(path)
    assert list(data["time"]) == [1e-9, 2e-9, 3e-9]
    assert list(data["v(a)"]) == pytest.approx([0.40, 0.47, 0.50])


def test_repeated_time_point_with_other_values_fails(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a)\n 1e-9 0.40\n 2e-9 0.47\n 2e-9 0.30\n 3e-9 0.50\n")
    with pytest.raises(ValueError, match="repeated time point"):
        read_wrdata(path)


def test_time_going_back_still_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 1e-9 0.40\n 2e-9 0.47\n 1.5e-9 0.45\n")
    with pytest.raises(ValueError, match="time does not increase"):
        read_wrdata(path)


def test_currents_may_wander_over_a_repeated_time_point(tmp_path):
    path = tmp_path / "stall.txt"
    path.write_text(" time v(a) i(vdd)\n 1e-9 0.40 -1e-3\n 2e-9 0.47 -2e-3\n 2e-9 0.47 -2.1e-3\n 3e-9 0.50 -1e-3\n")
    data = read_wrdata(path)
    assert list(data["time"]) == [1e-9, 2e-9, 3e-9]
    assert list(data["i(vdd)"]) == pytest.approx([-1e-3, -2e-3, -1e-3])
