#!/usr/bin/env python3
"""Reset test of slice_top in Icarus: no output bit may be unknown in reset or after it."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("unknown_bits_in_reset", "unknown_bits", "output_bits")
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def figures_from(text):
    """The reset figures that the simulation printed; raises if any is missing."""
    found = {name: int(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"simulation printed no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def simulate(folder, rtl=ROOT / "rtl"):
    # packages first, since Icarus reads the files in order
    rtl_files = sorted(Path(rtl).glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    sources = [str(path) for path in rtl_files] + [str(ROOT / "tb" / "reset_tb.sv")]
    image = folder / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + sources,
                                 capture_output=True, text=True, timeout=300)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=folder)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with code {run.returncode}:\n{run.stderr}")
    return figures_from(run.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        figures = simulate(folder)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"reset bench: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 3)
    figures["wall_s"] = round(time.time() - started, 3)
    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
