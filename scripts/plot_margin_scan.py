#!/usr/bin/env python3
"""Plot the model's peak-distortion eye height over the 6 mm route against the sampling phase, with the
transistor lane's sampling phase and least sampling margin, from one lane6 run folder."""

import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402


def only(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        sys.exit(f"{len(found)} files named {name} under {folder}, exactly one is needed")
    return found[0]


def printed(log, name):
    """A figure as the bench printed it, from the log that signoff keeps of its output."""
    match = re.search(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"{log} holds no {name}")
    return float(match.group(1))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_margin_scan.py LANE6_RUN_FOLDER OUTPUT.png")
    folder, output = Path(argv[1]), Path(argv[2])
    saved = json.loads(only(folder, "model_6mm.json").read_text())
    lane = json.loads(only(folder, "eye.json").read_text())
    margin = printed(only(folder, "command.log"), "sampling_margin_ps") * 1e-12
    if lane["corner"] != saved["corner"]:
        sys.exit(f"the lane ran at {lane['corner']} and the model at {saved['corner']}")

    # peak-distortion eye over one UI after the data edge at the receiver pad
    ui = saved["ui"]
    pulses = model.Pulses.from_block(saved, ui)
    eye = model.peak_distortion_eye(pulses, saved["reference"])
    phases = np.arange(0.0, ui + pulses.step / 2, pulses.step)
    moments = saved["flight"] + phases
    height = 2 * np.minimum(np.interp(moments, eye.moments, eye.upper), np.interp(moments, eye.moments, eye.lower))
    centre = (eye.centre - saved["flight"]) % ui
    budget = sum(saved["voltage_items"].values())
    phase = lane["sampling_phase"]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    axes.plot(phases * 1e12, height * 1e3, color="tab:blue", label="model: peak-distortion eye")
    axes.axhline(budget * 1e3, color="grey", linestyle="--", linewidth=1,
                 label=f"model: voltage budget, {budget * 1e3:.0f} mV")
    axes.axvline(centre * 1e12, color="tab:blue", linestyle=":", linewidth=1,
                 label=f"model: eye centre, {centre * 1e12:.1f} ps")
    axes.axvline(phase * 1e12, color="tab:red", linestyle="--", linewidth=1,
                 label=f"lane6: sampling phase, {phase * 1e12:.1f} ps")
    axes.errorbar(phase * 1e12, 0.0, xerr=margin * 1e12, color="tab:red", capsize=4, fmt="o", markersize=3,
                  label=f"lane6: least sampling margin either side, {margin * 1e12:.1f} ps")
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlim(0, ui * 1e12)
    # headroom above the curve for the legend
    axes.set_ylim(-0.4 * height.max() * 1e3, 1.7 * height.max() * 1e3)
    axes.set_xlabel("sampling phase after the data edge (ps)")
    axes.set_ylabel("eye height about vref (mV)")
    axes.set_title(f"6 mm route, {saved['corner']}: peak-distortion model and lane6 on transistors", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
