import math
from pathlib import Path

import numpy as np

# a voltage at a repeated time point may differ from the first by 1e-4 of its value or by 1e-7 V
REPEAT_TOLERANCE = 1e-4
REPEAT_ABSOLUTE = 1e-7


def read_wrdata(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = None
    if not _is_number(lines[0][1][0]):
        header = [name.lower() for name in lines[0][1]]
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header but no data")
    if header is None and names is None:
        raise ValueError(f"{path}: no header line, so the vector names must be given")
    if isinstance(names, str) or (names is not None and not all(isinstance(name, str) for name in names)):
        raise ValueError("names must be a list of vector names")

    width = len(lines[0][1])
    if header is not None:
        scale, vectors, paired = _layout_from_header(path, header)
        if names is not None and [name.lower() for name in names] != vectors:
            raise ValueError(f"{path}: header names {vectors} differ from the names given {list(names)}")
    else:
        vectors = [name.lower() for name in names]
        if not vectors:
            raise ValueError(f"{path}: no vector names given")
        if width == len(vectors) + 1:
            paired = False
        elif width == 2 * len(vectors):
            paired = True
        else:
            raise ValueError(f"{path}: {width} columns fit neither layout for {len(vectors)} vectors")
        scale = "time"
    if len(set(vectors)) != len(vectors) or "time" in vectors:
        raise ValueError(f"{path}: repeated vector names {vectors}")
    if scale != "time":
        raise ValueError(f"{path}: scale is {scale!r}, not time")
    expected = 2 * len(vectors) if paired else len(vectors) + 1

    rows = []
    for number, fields in lines:
        if len(fields) != expected:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {expected}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    table = np.array(rows)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        raise ValueError(f"{path}:{lines[bad[0][0]][0]}: value is not finite")

    # pairs form repeats the scale before every vector
    time = table[:, 0]
    if paired:
        for column in range(2, expected, 2):
            if not np.array_equal(table[:, column], time):
                raise ValueError(f"{path}: scale column {column + 1} differs from the first")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]

    # ngspice can stall on a breakpoint and write points of zero duration there. A repeat whose node
    # voltages agree with the point before it is dropped. Branch currents are not compared, because they
    # wander over such points and carry no charge there. Any other step back in time is an error.
    steps = np.diff(time)
    repeats = steps == 0
    if np.any(repeats):
        index = np.flatnonzero(repeats)
        voltages = np.array([not name.startswith("i(") for name in vectors])
        spread = np.abs(values[index + 1] - values[index])[:, voltages]
        allowed = np.maximum(REPEAT_TOLERANCE * np.abs(values[index][:, voltages]), REPEAT_ABSOLUTE)
        if np.any(spread > allowed):
            bad = int(index[np.argmax(np.any(spread > allowed, axis=1))]) + 1
            raise ValueError(f"{path}:{lines[bad][0]}: a repeated time point holds other values")
        keep = np.concatenate(([True], ~repeats))
        time, values = time[keep], values[keep]
        lines = [line for line, kept in zip(lines, keep) if kept]
        steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{lines[index][0]}: time does not increase")

    result = {"time": time}
    for index, name in enumerate(vectors):
        result[name] = values[:, index].copy()
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _layout_from_header(path, header):
    scale = header[0]
    if len(header) < 2:
        raise ValueError(f"{path}: header holds no vector")
    if len(header) >= 4 and len(header) % 2 == 0 and all(name == scale for name in header[2::2]):
        return scale, header[1::2], True
    return scale, header[1:], False


def check_trace(t, v):
    if t is None or v is None:
        raise ValueError("missing waveform")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("waveform must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, values {v.size}")
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def check_number(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def crossings(t, v, level, direction="both"):
    t, v = check_trace(t, v)
    level = check_number(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction {direction!r} is not rise, fall or both")

    above = v > level
    start = np.flatnonzero(above[:-1] != above[1:])
    if direction == "rise":
        start = start[above[start + 1]]
    elif direction == "fall":
        start = start[above[start]]

    # linear interpolation inside the bracketing step
    fraction = (level - v[start]) / (v[start + 1] - v[start])
    return t[start] + fraction * (t[start + 1] - t[start])
