#!/usr/bin/env python3
"""tx_ser8 out of reset: ck1 must start in one phase whatever state the dividers held."""

import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicerun  # noqa: E402

CK4_DELAY = 100e-12
CK4_PERIOD = 250e-12
EDGE = 15e-12
# release in the middle of a low phase of ck4, clear of the edge that starts the dividers
RESET_RELEASE = 0.54e-9
# long enough to time a whole ck1 period even when ck1 starts three ck4 periods late
STOP = RESET_RELEASE + 2e-9
FULL_SWING = 0.9

# storage nodes of a divider holding q low or high, as fractions of vdd
# levels exactly on a rail make the operating point singular inside a pass gate, so they stop 5% short
HELD = {0: {"m1": 0.95, "m2": 0.05, "s1": 0.95, "s2": 0.05},
        1: {"m1": 0.05, "m2": 0.95, "s1": 0.05, "s2": 0.95}}

# states forced on the ck2 divider (xdiv_ck2) and the ck1 divider (xdiv_ck1) at t=0
CASES = {"free": None, "ck2_low_ck1_low": (0, 0), "ck2_low_ck1_high": (0, 1), "ck2_high_ck1_low": (1, 0),
         "ck2_high_ck1_high": (1, 1)}

MEASURES = ("ck1_start", "release", "ck4_rise", "ck1_rise", "ck1_rise2", "ck1_reset_max", "ck1_max", "ck1_min")


def deck(header, netlist, vdd, state):
    """state is None, or the levels (0 or 1) that the ck2 and ck1 dividers hold at t=0"""
    half = CK4_PERIOD / 2
    lines = [
        "* tx_ser8 leaving reset",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'tx_ser8.sp'}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vck4 ck4_src 0 pulse(0 {vdd} {CK4_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {half - EDGE:.4e} {CK4_PERIOD:.4e})",
        "rck4 ck4_src ck4 '50*res_scale'",
        f"vck4b ck4b_src 0 pulse({vdd} 0 {CK4_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {half - EDGE:.4e} {CK4_PERIOD:.4e})",
        "rck4b ck4b_src ck4b '50*res_scale'",
        f"vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE - EDGE / 2:.4e} 0 {RESET_RELEASE + EDGE / 2:.4e} {vdd})",
        "rrstb rstb_src rstb '50*res_scale'",
    ]
    lines += [f"rd{bit} d{bit} vss '200*res_scale'" for bit in range(8)]
    lines += [
        "xser d0 d1 d2 d3 d4 d5 d6 d7 ck4 ck4b rstb ck1 out vdd vss tx_ser8",
        # driver input and word flops
        "cout out vss '1f*cap_scale'",
        "cck1 ck1 vss '2f*cap_scale'",
    ]
    if state:
        forced = [f"v(xser.{divider}.{node})={level * vdd:g}"
                  for divider, held in zip(("xdiv_ck2", "xdiv_ck1"), state) for node, level in HELD[held].items()]
        lines.append(".ic " + " ".join(forced))
    lines += [
        ".meas tran ck1_start find v(ck1) at=0",
        f".meas tran release when v(rstb)={vdd / 2:g} rise=1",
        f".meas tran ck4_rise when v(ck4)={vdd / 2:g} rise=1 td={RESET_RELEASE:.4e}",
        f".meas tran ck1_rise when v(ck1)={vdd / 2:g} rise=1",
        f".meas tran ck1_rise2 when v(ck1)={vdd / 2:g} rise=2",
        f".meas tran ck1_reset_max max v(ck1) from={RESET_RELEASE / 2:.4e} to={RESET_RELEASE:.4e}",
        f".meas tran ck1_max max v(ck1) from={RESET_RELEASE:.4e} to={STOP:.4e}",
        f".meas tran ck1_min min v(ck1) from={RESET_RELEASE + 1e-9:.4e} to={STOP:.4e}",
        f".tran 1p {STOP:.4e} 0 2p",
        ".control",
        "run",
        spicerun.FINISHED,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, vdd, start):
    path = spicerun.run(name, text, folder, minutes=30)
    log = (path / f"{name}.log").read_text(errors="replace")
    values = {}
    for measure in MEASURES:
        found = re.search(rf"^{measure}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not found:
            raise spicerun.SimulationError(f"{name}: measure {measure} missing")
        values[measure] = float(found.group(1))
    if start is not None and abs(values["ck1_start"] - start * vdd) > (1 - FULL_SWING) * vdd:
        raise spicerun.SimulationError(f"{name}: the forced divider state did not hold at t=0")
    return values


def faults(case, vdd):
    """Why ck1 failed to leave reset cleanly: held high in reset, short of full swing, a wrong period, or
    a first rising edge other than the one that follows the first ck4 edge after release."""
    low, high = (1 - FULL_SWING) * vdd, FULL_SWING * vdd
    found = []
    if case["ck1_reset_max"] > low:
        found.append("ck1 not low in reset")
    if case["ck1_max"] < high or case["ck1_min"] > low:
        found.append("ck1 short of full swing")
    if abs(case["ck1_rise2"] - case["ck1_rise"] - 4 * CK4_PERIOD) > 0.1 * CK4_PERIOD:
        found.append("ck1 period wrong")
    if not case["ck4_rise"] < case["ck1_rise"] < case["ck4_rise"] + CK4_PERIOD:
        found.append("ck1 in the other phase")
    return found


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"missing environment: {' '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)

    started = time.time()
    cases = {}
    try:
        for name, state in CASES.items():
            start = state[1] if state else None
            cases[name] = simulate(folder, f"tx_reset_{name}", deck(header, netlist, vdd, state), vdd, start)
    except spicerun.SimulationError as error:
        print(f"tx_reset: {error}", file=sys.stderr)
        return 1

    rises = [case["ck1_rise"] for case in cases.values()]
    spread = max(rises) - min(rises)
    bad = sum(bool(faults(case, vdd)) for case in cases.values())
    for name, case in cases.items():
        print(f"# {name}: ck1 {case['ck1_start'] * 1e3:.0f} mV at t=0, first rise {(case['ck1_rise'] - case['release']) * 1e12:.1f} ps after release, "
              f"swing {case['ck1_min'] * 1e3:.0f} to {case['ck1_max'] * 1e3:.0f} mV "
              f"{', '.join(faults(case, vdd)) or 'clean'}")
    # signoff prefixes each figure with the bench's name
    print(f"cases = {len(cases)}")
    print(f"phase_spread_ps = {spread * 1e12:.3f}")
    print(f"bad_cases = {bad}")
    print(f"ck1_first_rise_ps = {(cases['free']['ck1_rise'] - cases['free']['release']) * 1e12:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
