import math
import shutil
import subprocess

import numpy as np
import pytest

from measure.energy import energy, energy_per_bit
from measure.waveform import read_wrdata

VDD = 0.7
RESISTANCE = 1e3
CAPACITANCE = 100e-15
TAU = RESISTANCE * CAPACITANCE


def charging(count, period=2e-9, seed=11):
    # the supply charges the capacitor at the start of every period and another path discharges it
    steps = np.random.default_rng(seed).uniform(0.05e-12, 0.3e-12, size=int(count * period / 0.05e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= count * period]
    since = np.mod(t, period)
    current = np.where(since < period / 2, -(VDD / RESISTANCE) * np.exp(-since / TAU), 0.0)
    return t, current


def test_charges_delivered():
    t, current = charging(5)
    expected = 5 * CAPACITANCE * VDD ** 2
    assert energy(t, current, VDD) == pytest.approx(expected, rel=5e-3)
    assert energy(t, current, np.full(t.size, VDD)) == pytest.approx(expected, rel=5e-3)
    assert energy_per_bit(t, current, VDD, 20) == pytest.approx(expected / 20, rel=5e-3)


def test_absorbed_is_negative():
    t, current = charging(2)
    assert energy(t, -current, VDD) == pytest.approx(-2 * CAPACITANCE * VDD ** 2, rel=5e-3)


def test_window():
    t, current = charging(5)
    single = CAPACITANCE * VDD ** 2
    assert energy(t, current, VDD, t0=2e-9, t1=4e-9) == pytest.approx(single, rel=5e-3)
    assert energy(t, current, VDD, t0=2e-9 + 5 * TAU, t1=4e-9) == pytest.approx(single * math.exp(-5), rel=2e-2)
    assert energy_per_bit(t, current, VDD, 4, t0=0.0, t1=4e-9) == pytest.approx(single / 2, rel=5e-3)


def test_window_interpolates_ends():
    t = np.array([0.0, 1.0, 2.0])
    current = np.array([-1.0, -1.0, -3.0])
    assert energy(t, current, 2.0, t0=0.5, t1=1.5) == pytest.approx(2.0 * (0.5 + 0.5 * 1.5))


def test_bad_input():
    t, current = charging(1)
    with pytest.raises(ValueError):
        energy([], [], VDD)
    with pytest.raises(ValueError):
        energy(t, current[1:], VDD)
    with pytest.raises(ValueError):
        energy(t, current, None)
    with pytest.raises(ValueError):
        energy(t, current, np.full(t.size - 1, VDD))
    with pytest.raises(ValueError):
        energy(t, np.where(t > 1e-9, np.nan, current), VDD)
    with pytest.raises(ValueError):
        energy(t, current, VDD, t0=-1e-9)
    with pytest.raises(ValueError):
        energy(t, current, VDD, t0=1e-9, t1=0.5e-9)
    with pytest.raises(ValueError):
        energy_per_bit(t, current, VDD, 0)
    with pytest.raises(ValueError):
        energy_per_bit(t, current, VDD, 2.5)
    with pytest.raises(ValueError):
        energy_per_bit(t, current, VDD, None)


def test_ngspice_ramped_charges(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    count, ramp, half = 3, 20e-12, 2e-9
    points = ["0 0"]
    for index in range(count):
        start = 2 * index * half + 1e-9
        points += [f"{start:.6g} 0", f"{start + ramp:.6g} {VDD}",
                   f"{start + half:.6g} {VDD}", f"{start + half + ramp:.6g} 0"]
    deck = "\n".join([
        "capacitor charged through a resistor",
        f"v1 a 0 pwl({' '.join(points)})",
        f"r1 a b {RESISTANCE:g}",
        f"c1 b 0 {CAPACITANCE:g}",
        ".control",
        f"tran 1p {2 * count * half + 1e-9:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata single.txt v(a) i(v1)",
        "unset wr_singlescale",
        "wrdata pairs.txt v(a) i(v1)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "charge.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "charge.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr

    single = read_wrdata(tmp_path / "single.txt")
    pairs = read_wrdata(tmp_path / "pairs.txt")
    assert sorted(single) == ["i(v1)", "time", "v(a)"]
    for name in single:
        assert np.array_equal(single[name], pairs[name])

    # a ramp of x time constants loses less than C V^2 in the resistor on each cycle
    x = ramp / TAU
    expected = count * 2 * CAPACITANCE * VDD ** 2 * (x - 1 + math.exp(-x)) / x ** 2
    measured = energy(single["time"], single["i(v1)"], single["v(a)"])
    assert measured == pytest.approx(expected, rel=2e-3)
    assert energy_per_bit(single["time"], single["i(v1)"], single["v(a)"], 2 * count) == \
        pytest.approx(expected / (2 * count), rel=2e-3)
