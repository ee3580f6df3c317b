#!/usr/bin/env python3
"""Netlist one xschem leaf cell and add its estimated wire loads."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_CAP = "{0.15f*wire_scale*cap_scale}"


def subckt_nets(lines):
    nets = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets += words[2:]
            continue
        kind = words[0][0].upper()
        if kind == "N":
            nets += words[1:5]
        elif kind in "RCL":
            nets += words[1:3]
        elif kind == "X":
            nets += [word for word in words[1:-1] if "=" not in word]
    seen = []
    for net in nets:
        if net.lower() not in SUPPLIES and net not in seen:
            seen.append(net)
    return seen


def add_wire_loads(text):
    lines = text.splitlines()
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    body = lines[:end]
    loads = ["* estimated wire load, 0.15 fF a net"]
    for index, net in enumerate(subckt_nets(body)):
        loads.append(f"Cwire{index} {net} vss {WIRE_CAP}")
    return "\n".join(body + loads + lines[end:]) + "\n"


def netlist(schematic, out_dir):
    schematic, out_dir = Path(schematic).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    cell = schematic.stem
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        run = subprocess.run(
            ["xschem", "--rcfile", str(ROOT / "xschemrc"), "--tcl", "set undo_type memory",
             "-n", "-s", "-q", "-x", "-o", work, str(schematic)],
            capture_output=True, text=True, timeout=120)
        raw = Path(work) / f"{cell}.spice"
        if run.returncode != 0 or not raw.exists():
            sys.exit(f"xschem failed on {schematic}:\n{run.stdout}{run.stderr}")
        text = raw.read_text()
    if "IS MISSING" in text or f".subckt {cell}" not in text:
        sys.exit(f"{schematic}: netlist is incomplete (missing symbol or no .subckt)")
    (out_dir / f"{cell}.spice").write_text(add_wire_loads(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: leaf_netlist.py CELL.sch OUT_DIR")
    netlist(sys.argv[1], sys.argv[2])
