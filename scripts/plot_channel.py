#!/usr/bin/env python3
"""Plot the victim loss of both interposer routes against frequency."""

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import channel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LABELS = {"chan_6mm": "6 mm route", "chan_1p5mm": "1.5 mm route"}


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "plots" / "channel_loss.png"
    output.parent.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    with tempfile.TemporaryDirectory() as work:
        for path in channel.write_routes(work):
            name = path.stem
            frequency, loss = channel.victim_loss(path, name, work, frequencies=(0.1e9, 16e9, 160))
            marker = channel.victim_loss(path, name, work)[1][0]
            line, = axes.plot(frequency / 1e9, loss, label=LABELS[name])
            axes.plot(channel.LOSS_FREQUENCY / 1e9, marker, "o", color=line.get_color())
            axes.annotate(f"{marker:.2f} dB", (channel.LOSS_FREQUENCY / 1e9, marker),
                          textcoords="offset points", xytext=(8, -12))

    axes.set_xlim(0, 16)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_title("Victim loss, bumps excluded, neighbours quiet", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main(sys.argv)
