#!/usr/bin/env python3
"""dll_master on transistors at one static master code: the detector's reading and the supply energy."""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import line_sweep, spicerun  # noqa: E402
from benches.lane import (RESET_RELEASE, code_nodes, code_sources, cpu_seconds, instance_line, ports_of,  # noqa: E402
                          pwl, static_slave_line)
from measure import energy, waveform  # noqa: E402

PERIOD = 250e-12
CK_DLL_PERIOD = 8 * PERIOD
FIRST_EDGE = 250e-12
SUPPLY_RAMP = 50e-12

# the strobe reaches dqs through a clock buffer as strong as the output stage of rx_strobe
SOURCE_EDGE = line_sweep.SOURCE_EDGE
SOURCE_OHMS = line_sweep.SOURCE_OHMS
CK_DLL_LOAD = "2f"
OUTPUT_LOAD = "1f"
MAX_STEP = 2e-12

# readings start once both lines have passed a few edges and ck_dll has taken a decision from them
SETTLED = 1.5e-9
RAIL_SHARE = 0.1

CELLS = ["ck_buf", "dl_coarse_cell", "dl_interp", "dl_load_gate", "pd_window"]
UP, DOWN, WINDOW = "up", "down", "window"


def lines_for(code):
    """Master and replica delay lines cut for a static code, as master_line and replica_line.

    Each is lane.static_slave_line(), whose ladder is cut after the last stage that the edge reaches and
    whose register is left out with its gate load kept, under its own subcircuit names. The replica
    takes code 0 inside its cut line, because its register never loads and holds the code that rstb
    reset it to, whatever its control ports are tied to.
    """
    text = []
    for prefix, setting, fixed in (("master", code, False), ("replica", 0, True)):
        _, line = static_slave_line(setting, fixed=fixed)
        line = re.sub(r"\bdelay_core\b", f"{prefix}_core", line)
        text.append(re.sub(r"\bdelay_line\b", f"{prefix}_line", line))
    return "\n".join(text)


def master_block():
    """spice/dll_master.sp with its two lines renamed to the cut ones of lines_for()."""
    text = (ROOT / "spice" / "dll_master.sp").read_text()
    result = []
    found = {"xmaster": 0, "xreplica": 0}
    for row in text.splitlines():
        words = row.split()
        if words and words[0] in found and words[-1] == "delay_line":
            found[words[0]] += 1
            row = " ".join(words[:-1] + [f"{words[0][1:]}_line"])
        result.append(row)
    if set(found.values()) != {1}:
        raise ValueError(f"dll_master must hold one xmaster and one xreplica delay_line, found {found}")
    return "\n".join(result) + "\n"


def deck(corner, folder, code, periods):
    vdd = corner["vdd"]
    place = Path(folder)
    place.mkdir(parents=True, exist_ok=True)
    (place / "lines.sp").write_text(lines_for(code))
    (place / "dll_master.sp").write_text(master_block())
    tstop = FIRST_EDGE + SETTLED + (periods + 1) * CK_DLL_PERIOD
    lines = [f"* dll_master at code {code}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {(place / 'lines.sp').resolve()}", f".include {(place / 'dll_master.sp').resolve()}",
             f"vdd_dll vdd_dll 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})",
             f"vdd_src vdd_src 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})",
             f"vstrobe strobe_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
             f"{PERIOD / 2 - SOURCE_EDGE:.4e} {PERIOD:.4e})",
             f"rstrobe strobe_src strobe {SOURCE_OHMS}",
             "xdrive strobe dqs vdd_src 0 ck_buf"]
    lines += code_sources(code, vdd) + pwl("rstb", "rstb", [(RESET_RELEASE, 1)], vdd)
    nodes = dict(code_nodes(), dqs="dqs", rstb="rstb", upw="upw", dnw="dnw", ck_dll="ck_dll", vdd="vdd_dll", vss="0")
    ports = ports_of((ROOT / "spice" / "dll_master.sp").read_text(), "dll_master")
    lines += [instance_line("xdll", "dll_master", ports, nodes),
              f"cck_dll ck_dll 0 {CK_DLL_LOAD}", f"cupw upw 0 {OUTPUT_LOAD}", f"cdnw dnw 0 {OUTPUT_LOAD}"]
    vectors = ["v(dqs)", "v(xdll.ref)", "v(xdll.fb)", "v(upw)", "v(dnw)", "v(ck_dll)", "i(vdd_dll)"]
    lines += spicerun.control(vectors, tstop, MAX_STEP, "dll_master.txt", method="trap", stop_digits=5)
    return "\n".join(lines) + "\n"


def reading(upw, dnw):
    """The controller's decoding of the two outputs: 10 up, 01 down, 00 and 11 in the window."""
    if upw and not dnw:
        return UP
    if dnw and not upw:
        return DOWN
    return WINDOW


def readings(data, vdd):
    """(time, upw, dnw) at every rising edge of ck_dll after SETTLED."""
    t = data["time"]
    edges = [moment for moment, direction in line_sweep._directed(t, data["v(ck_dll)"], vdd)
             if direction == "rise" and moment >= SETTLED]
    result = []
    for moment in edges:
        levels = []
        for port in ("upw", "dnw"):
            value = float(np.interp(moment, t, data[f"v({port})"]))
            if RAIL_SHARE * vdd < value < (1 - RAIL_SHARE) * vdd:
                raise spicerun.SimulationError(f"{port} is at {value:.3f} V at the ck_dll edge at {moment * 1e12:.0f} ps")
            levels.append(value > vdd / 2)
        result.append((float(moment), *levels))
    return result


def run(corner, folder, code, periods=1, name=None):
    """dll_master at one static master code, over `periods` whole ck_dll periods after SETTLED.

    Returns the readings at each rising edge of ck_dll (time, upw, dnw), the decision at the last one, the
    phase of fb behind ref at the pins, and the energy that dll_master draws from its supply between the
    first and the last of those edges.
    """
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")
    name = name or f"dll_master_{code}"
    place = Path(folder) / name
    path = spicerun.run(name, deck(corner, place, code, periods), folder, minutes=30)
    data = waveform.read_wrdata(path / "dll_master.txt")
    vdd = corner["vdd"]
    rows = readings(data, vdd)
    if len(rows) < periods + 1:
        raise spicerun.SimulationError(f"{len(rows)} rising edges of ck_dll after {SETTLED * 1e9:.1f} ns, "
                                       f"{periods + 1} needed")
    rows = rows[-(periods + 1):]
    start, stop = rows[0][0], rows[-1][0]
    t = data["time"]
    ref = [moment for moment, direction in line_sweep._directed(t, data["v(xdll.ref)"], vdd)
           if direction == "rise" and start <= moment <= stop]
    fb = np.array([moment for moment, direction in line_sweep._directed(t, data["v(xdll.fb)"], vdd)
                   if direction == "rise"])
    if not ref or not len(fb):
        raise spicerun.SimulationError("no rising edge of ref or fb between the ck_dll edges")
    # the fb edge nearest each ref edge, one strobe period behind in the line, gives the phase error
    phases = [float(fb[np.argmin(np.abs(fb - moment))] - moment) for moment in ref]
    return {
        "readings": rows, "decision": reading(rows[-1][1], rows[-1][2]),
        "steady": len({(up, down) for _, up, down in rows}) == 1,
        "phase_ps": float(np.mean(phases)) * 1e12,
        "energy_j": energy.energy(t, data["i(vdd_dll)"], vdd, start, stop), "periods": periods,
        "cpu_s": cpu_seconds(),
    }


def decision(corner, folder, code, periods=1):
    """(upw, dnw) as the controller reads them at the last rising edge of ck_dll, at a static code."""
    result = run(corner, folder, code, periods)
    _, upw, dnw = result["readings"][-1]
    return upw, dnw


def supply_energy(corner, folder, code, periods=1):
    """Energy in joules that dll_master draws over `periods` whole ck_dll periods at a static code."""
    return run(corner, folder, code, periods)["energy_j"]


def lock_code(table, delay=line_sweep.LOCK_DELAY):
    """Code whose delay above code 0 lies nearest `delay`."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or not len(table) or not np.all(np.isfinite(table)):
        raise ValueError("the code table must be a list of finite delays")
    return int(np.argmin(np.abs(table - delay)))


def main():
    from benches import delay_line

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("codes", nargs="*", type=int, help="master codes; by default the lock code and three "
                        "codes either side of it")
    parser.add_argument("--around", type=int, default=3)
    arguments = parser.parse_args()
    folder = ROOT / "build" / "dll_master" / arguments.corner
    corner = delay_line.corner_files(arguments.corner, folder, sorted(set(CELLS) | set(delay_line.CELLS)))
    started = time.time()
    codes = arguments.codes
    if not codes:
        from benches import model as model_bench

        table = model_bench.code_table(corner, folder)["table"]
        lock = lock_code(table)
        print(f"lock code {lock}: {table[lock] * 1e12:.2f} ps above code 0", flush=True)
        codes = [lock - arguments.around, lock, lock + arguments.around]
    for code in codes:
        result = run(corner, folder, code)
        print(f"code {code}: {result['decision']}, steady {result['steady']}, fb behind ref "
              f"{result['phase_ps']:.2f} ps, energy {result['energy_j'] * 1e12:.3f} pJ over "
              f"{result['periods']} ck_dll period", flush=True)
    print(f"cpu {cpu_seconds():.0f} s, wall {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
