#!/usr/bin/env python3
"""Plot the eye at the sampler input from a lane6 run folder (lane.txt and eye.json)."""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402

UI = 125e-12


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_eye.py LANE6_RUN_FOLDER OUTPUT.png")
    folder, output = Path(argv[1]), Path(argv[2])
    facts = json.loads((folder / "eye.json").read_text())
    data = waveform.read_wrdata(folder / "lane.txt")
    t, v = data["time"], data["v(dq_rx)"]
    inside = (t >= facts["start"]) & (t <= facts["stop"])
    t, v = t[inside], v[inside]

    # two unit intervals, centred on the eye
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    first = int(np.floor((t[0] - facts["origin"]) / UI))
    last = int(np.ceil((t[-1] - facts["origin"]) / UI))
    for index in range(first, last):
        begin = facts["origin"] + index * UI - UI / 2
        if begin < t[0] or begin + 2 * UI > t[-1]:
            continue
        grid = begin + np.linspace(0, 2 * UI, 126)
        axes.plot((grid - begin - UI / 2) * 1e12, np.interp(grid, t, v) * 1e3, color="tab:blue", alpha=0.25,
                  linewidth=0.8)
    for shift in (0, 1):
        axes.axvline((facts["sampling_phase"] + shift * UI) * 1e12, color="tab:red", linestyle="--", linewidth=1)
    axes.axhline(facts["vdd"] / 2 * 1e3, color="grey", linewidth=0.8)
    axes.set_xlim(-UI / 2 * 1e12, 1.5 * UI * 1e12)
    axes.set_xlabel("time from the data edge (ps)")
    axes.set_ylabel("sampler input (mV)")
    axes.set_title(f"6 mm route, {facts['corner']}, transistors; dashed: sampler clocks")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
