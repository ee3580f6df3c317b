#!/usr/bin/env python3
"""Plot the master code and every pin's distance from its eye centre against core clocks, from a
scenario and the trace that tb/run_scenario.py --trace wrote of it."""

import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import line_model  # noqa: E402


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_training.py SCENARIO.json TRACE.csv OUTPUT.png")
    scenario = line_model.check(json.loads(Path(argv[1]).read_text()))
    with open(argv[2]) as stream:
        rows = list(csv.DictReader(stream))
    output = Path(argv[3])

    clocks = np.array([int(row["clock"]) for row in rows])
    master = np.array([int(row["dll_code"]) for row in rows])
    errors = np.array([[line_model.centre_error_ps(scenario, pin, int(row[f"pin{pin}"]))
                        for pin in range(line_model.PINS)] for row in rows])
    locked = next(index for index, row in enumerate(rows) if row["locked"] == "1")
    done = next(index for index, row in enumerate(rows) if row["train_done"] == "1")
    worst = np.abs(errors[done]).max()

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=80, sharex=True,
                                          gridspec_kw={"height_ratios": (1, 2)})
    upper.plot(clocks, master, color="black", linewidth=1)
    upper.set_ylabel("master code", fontsize=8)
    for pin in range(line_model.PINS):
        # a jump of more than half a UI is the distance folding over, so the line breaks there
        trace = errors[:, pin].copy()
        trace[1:][np.abs(np.diff(trace)) > scenario["ui_ps"] / 2] = np.nan
        lower.plot(clocks, trace, linewidth=0.7, alpha=0.7)
    lower.set_ylim(-scenario["ui_ps"] / 2, scenario["ui_ps"] / 2)
    lower.set_ylabel("slave from eye\ncentre (ps)", fontsize=8)
    lower.set_xlabel("core clocks after reset")
    for axes in (upper, lower):
        axes.axvline(clocks[locked], color="tab:red", linestyle="--", linewidth=1)
        axes.axvline(clocks[done], color="tab:green", linestyle="--", linewidth=1)
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=8)
    upper.set_xlim(0, clocks[done] + 50)
    upper.set_title(f"Training of 18 pins, logic on the model: locked at {clocks[locked]}, "
                    f"trained at {clocks[done]}, worst {worst:.2f} ps", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
