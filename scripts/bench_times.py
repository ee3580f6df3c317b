#!/usr/bin/env python3
"""Print the CPU and wall time that each command bench reported, corner by corner."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(cpu_s|wall_s)\s*=\s*([-+0-9.eE]+)\s*$")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py SIGNOFF_OUT_DIR")
    logs = sorted(Path(sys.argv[1]).glob("**/command.log"))
    if not logs:
        sys.exit(f"no bench logs under {sys.argv[1]}")
    print(f"{'bench':<12} {'corner':<8} {'cpu s':>9} {'wall s':>9}")
    total = 0.0
    missing = 0
    for log in logs:
        times = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                times[match.group(1)] = float(match.group(2))
        bench, corner = log.parent.parent.name, log.parent.name
        cpu = f"{times['cpu_s']:9.1f}" if "cpu_s" in times else "  missing"
        wall = f"{times['wall_s']:9.1f}" if "wall_s" in times else "  missing"
        print(f"{bench:<12} {corner:<8} {cpu} {wall}")
        if "cpu_s" in times:
            total += times["cpu_s"]
        else:
            missing += 1
    print(f"benches: {total / 60:.1f} core-minutes of CPU over {len(logs)} runs, {missing} without a CPU figure")


if __name__ == "__main__":
    main()
