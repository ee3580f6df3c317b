"""Block simulations that give the peak-distortion model its parameters."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import spicerun  # noqa: E402
from benches.spicerun import control  # noqa: E402
from benches.lane import (UI, WORD, CLOCK_SOURCE_OHMS, FIRST_CK1_GUESS, ROUTES, SUPPLY_RAMP,  # noqa: E402
                          ck1_after_reset, clock_sources, crossings, enables, includes, pwl,
                          instance_line, ports_of, run_settings, static_slave_line, supplies, transmit_side,
                          word_change_times, word_sources)
from measure import waveform  # noqa: E402
from scripts import line_code  # noqa: E402

# pulse responses are kept on a 1 ps grid from one UI before the launch to the route's span after it,
# and the next pulse is launched one UI after that
STEP = 1e-12

# gear first, as every short block deck; the trapezoidal rule only after a time-step stop, which the far
# route met with passives 20% high on the fast transistors at doubled wires
ROUTE_SETTINGS = (("gear", 2e-12, ""), ("trap", 2e-12, ""), ("trap", 1.5e-12, ""))
PULSE_SPAN = {"6mm": 8 * UI, "1p5mm": 5 * UI}
# a pulse must fall to this share of its peak before the next one starts
TAIL_LIMIT = 0.01


MISMATCH_SIGMA_ONE_FIN = 15e-3
VREF_OHMS = 200
VREF_FARADS = 200e-15
PAD_OHMS = 43

SAMPLER_PERIOD = 2 * UI
SAMPLER_FIRST_EDGE = 300e-12
OFFSET_SAMPLERS = 8
OFFSET_SEED = 7001
# input levels about vref for the offset staircase, one a clock cycle, fine near zero
OFFSET_LEVELS = tuple(sorted({sign * level for sign in (-1, 1) for level in
                              (0.0, 2e-3, 4e-3, 6e-3, 8e-3, 10e-3, 12e-3, 14e-3, 16e-3, 18e-3, 20e-3,
                               30e-3, 45e-3, 70e-3, 100e-3, 150e-3, 220e-3)}))
# alternating input about vref for the nominal sampler, each level once up and once down; the large
# levels keep a sampler with a systematic offset measurable
SENSITIVITY_LEVELS = (0.125e-3, 0.25e-3, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 30e-3, 60e-3, 120e-3, 220e-3)
APERTURE_AMPLITUDES = (20e-3, 150e-3)
# step times swept against the clock source's edge, one a cycle
APERTURE_DELAYS = tuple(1e-12 * index - 8e-12 for index in range(33))
DATA_SLEW_TIME = 40e-12

STROBE_SWING = 0.35
SUPPLY_STEP = 15e-3


# mismatch copies of a leaf

def device_sigma(line):
    """Threshold sigma of one device line: 15 mV for one fin, over sqrt(nfin*m)."""
    fins = re.search(r"\bnfin=(\d+)", line)
    multiplier = re.search(r"\bm=(\d+)", line)
    if not fins:
        raise ValueError(f"device without nfin: {line}")
    count = int(fins.group(1)) * (int(multiplier.group(1)) if multiplier else 1)
    return MISMATCH_SIGMA_ONE_FIN / np.sqrt(count)


def leaf_text(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spicerun.SimulationError(f"{cell} is not in {netlist}")
    return match.group(0)


def mismatch_copy(text, cell, name, rng):
    """The leaf renamed, with a delvtrand draw on every device; returns (text, draws by device)."""
    lines, draws = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(f".subckt {cell}", f".subckt {name}", 1)
        elif words and words[0][0] in "Nn":
            shift = float(rng.normal(0.0, device_sigma(line)))
            draws[words[0]] = shift
            line = f"{line} delvtrand={shift:.6e}"
        lines.append(line)
    return "\n".join(lines), draws


# pulse responses of driver, pads and channel

def _separation(route):
    return PULSE_SPAN[route] + UI


def _pulse(t, v, origin, baseline, span):
    grid = origin + np.arange(-UI, span, STEP)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise spicerun.SimulationError("a pulse window reaches outside the run")
    return np.interp(grid, t, v) - baseline


def _check_tail(pulse, label):
    peak = np.abs(pulse).max()
    tail = np.abs(pulse[-int(UI / STEP):]).max()
    if peak <= 0 or tail > TAIL_LIMIT * peak:
        raise spicerun.SimulationError(f"{label} pulse has not settled by the next pulse "
                                       f"({tail * 1e3:.2f} mV of {peak * 1e3:.1f} mV)")


def _receiver_load(vdd, route):
    # both samplers of rx_bit load the pad, clock held low
    pad = f"rx_{route}"
    return [f"xsa{route} sck {pad} vref qa{route} qab{route} vdd_rx 0 rx_sampler",
            f"xsb{route} sck {pad} vref qb{route} qbb{route} vdd_rx 0 rx_sampler"]


def _reference(vdd):
    return [f"vvref vref_src 0 {vdd / 2}", f"rvref vref_src vref {VREF_OHMS}", f"cvref vref 0 {VREF_FARADS}",
            "vsck sck_src 0 0", "rsck sck_src sck 1k"]


def _pulse_record(t, v, origin, route, label):
    """Pulse at the receiver pad against the level just before its launch, when nothing of it has
    reached the far end."""
    # on the short route the far end starts to move before the transmit pad reaches mid-swing
    before = (t >= origin - 100e-12) & (t <= origin - 60e-12)
    baseline = float(v[before].mean())
    pulse = _pulse(t, v, origin, baseline, PULSE_SPAN[route])
    _check_tail(pulse, label)
    return pulse, baseline


def far_route(corner, folder):
    """6 mm victim pulse from tx_ser8 and tx_driver, with the word timing that the lane needs: first bit
    at the transmit pad, flight, data minus strobe at the receiver pads, strobe high time there."""
    vdd = corner["vdd"]
    route = "6mm"
    sent = [0x00, 0x01] + [0x00] * 6
    changes = word_change_times(FIRST_CK1_GUESS, len(sent))
    # bit 0 of word 1 leaves the pad about 1.4 ns after ck1 leaves reset
    latest = FIRST_CK1_GUESS + WORD + 600e-12

    deck = ["* victim pulse and word timing over the 6 mm route"]
    deck += includes(corner, "tx_ser8", "tx_strobe", ROUTES[route]["channel"])
    deck += supplies(vdd) + clock_sources(vdd) + word_sources(sent, changes, vdd)
    deck += transmit_side(route, vdd, ([(0, 0)], [(0, 0)]))
    deck += _reference(vdd) + [line.replace(f"rx_{route}", "dq_rx") for line in _receiver_load(vdd, route)]
    tstop = latest + PULSE_SPAN[route] + 20e-12
    vectors = ["v(ck1)", "v(dq_tx)", "v(dq_rx)", "v(dqs_t_rx)", "v(dqs_c_rx)"]
    path, _ = run_settings("far", deck, vectors, tstop, folder, "far.txt", ROUTE_SETTINGS, 20)
    data = waveform.read_wrdata(path / "far.txt")
    t = data["time"]

    ck1 = ck1_after_reset(t, data["v(ck1)"], vdd)
    rise_tx = [m for m in crossings(t, data["v(dq_tx)"], vdd / 2, rising=True) if m > ck1[0] + WORD / 2]
    rise_rx = [m for m in crossings(t, data["v(dq_rx)"], vdd / 2, rising=True) if rise_tx and m > rise_tx[0] - UI]
    if not rise_tx or not rise_rx:
        raise spicerun.SimulationError("no victim pulse at the pads in the 6 mm run")
    origin = rise_tx[0]
    if origin > latest:
        raise spicerun.SimulationError("the victim pulse left the pad too late for the run")

    strobe = data["v(dqs_t_rx)"] - data["v(dqs_c_rx)"]
    nearest = min(crossings(t, strobe, 0.0), key=lambda moment: abs(moment - rise_rx[0]))
    # strobe high time at the receiver pads over the last cycles of the run
    up = crossings(t, strobe, 0.0, rising=True)
    down = crossings(t, strobe, 0.0, rising=False)
    highs = [min(d for d in down if d > m) - m for m in up if m > t[-1] - 6 * UI and any(d > m for d in down)]
    if not highs:
        raise spicerun.SimulationError("no strobe cycle at the receiver pads")

    pulse, low = _pulse_record(t, data["v(dq_rx)"], origin, route, "6 mm victim")
    return {
        "victim": pulse, "low": low, "step": STEP, "start": -UI,
        "first_ck1": ck1[0], "ck1_period": ck1[1] - ck1[0],
        # bit 0 of word 1 is bit 8 of the stream
        "first_bit_tx": origin - 8 * UI, "flight": rise_rx[0] - origin,
        "data_minus_strobe": rise_rx[0] - nearest,
        "strobe_high_error": float(np.mean(highs)) - UI,
        # one settled crossing of each polarity; the bench clock repeats them every strobe period
        "strobe_rise_rx": max(m for m in up if m < t[-1] - UI),
        "strobe_fall_rx": max(d for d in down if d < t[-1] - UI),
        "simulated": tstop,
    }


def crosstalk(corner, folder):
    """Each neighbour's pulse on both routes, and the 1.5 mm victim pulse, in one run. The neighbours are
    bench sources behind the route's impedance with 30 ps edges, as in the lane. The victims' drivers hold
    their lines low, and the 1.5 mm driver is fed its pulse by a bench source with a 20 ps edge behind
    200 ohm."""
    vdd = corner["vdd"]
    # the lines settle from the supply ramp to 0.1 mV by 350 ps at ss
    first = 500e-12
    deck = ["* neighbour pulses on both routes, victim pulse on the 1.5 mm route"]
    deck += includes(corner, *(ROUTES[route]["channel"] for route in ROUTES))
    deck += [f"vdd_{name} vdd_{name} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})" for name in ("drv", "rx")]
    deck += _reference(vdd)
    launches = {}
    for route in ROUTES:
        victim_pulse = route == "1p5mm"
        times = [first + _separation(route) * index for index in range(3 if victim_pulse else 2)]
        edges = [(times[0], 1), (times[0] + UI, 0)] if victim_pulse else []
        starts = times[1:] if victim_pulse else times
        deck += pwl(f"din{route}", f"din{route}", edges, vdd)
        legs = " ".join(f"d{route}en{leg}" for leg in range(4))
        deck += [f"xdrv{route} din{route} {legs} tx_{route} vdd_drv 0 tx_driver"] + enables(route, vdd, f"d{route}")
        ohms = ROUTES[route]["source_ohms"]
        for side, start in zip("ab", starts):
            deck += pwl(f"nb{side}{route}", f"nb{side}_tx{route}", [(start, 1), (start + UI, 0)], vdd,
                        rise=30e-12, ohms=ohms)
        deck += [f"xch{route} nba_tx{route} tx_{route} nbb_tx{route} nba_rx{route} rx_{route} nbb_rx{route} "
                 f"{ROUTES[route]['channel']}"]
        deck += _receiver_load(vdd, route)
        launches[route] = (times[0] if victim_pulse else None, starts)
    tstop = first + 2 * max(_separation(route) for route in ROUTES) + max(PULSE_SPAN.values()) + 20e-12
    vectors = ["v(tx_1p5mm)", "v(rx_1p5mm)", "v(rx_6mm)"]
    deck += control(vectors, tstop, 2e-12, "crosstalk.txt")
    path = spicerun.run("crosstalk", "\n".join(deck) + "\n", folder, minutes=20)
    data = waveform.read_wrdata(path / "crosstalk.txt")
    t = data["time"]

    result = {}
    for route in ROUTES:
        victim_launch, starts = launches[route]
        v = data[f"v(rx_{route})"]
        record = {"step": STEP, "start": -UI}
        if victim_launch is not None:
            rise_tx = [m for m in crossings(t, data[f"v(tx_{route})"], vdd / 2, rising=True)
                       if m > victim_launch - UI]
            if not rise_tx:
                raise spicerun.SimulationError(f"no victim pulse at the {route} transmit pad")
            record["victim"], record["low"] = _pulse_record(t, v, rise_tx[0], route, f"{route} victim")
        for side, start in zip("ab", starts):
            record[f"neighbour_{side}"], _ = _pulse_record(t, v, start, route, f"{route} neighbour {side}")
        result[route] = record
    result["simulated"] = tstop
    return result


# sampler: offset spread, sensitivity, aperture

def _staircase(levels, centre, first_edge, period, change=0.72):
    """One level a clock cycle, each held across its rising clock edge and changed in the low phase."""
    points = [(0.0, centre + levels[0])]
    for index in range(1, len(levels)):
        moment = first_edge + (index - 1 + change) * period
        points += [(moment, centre + levels[index - 1]), (moment + 20e-12, centre + levels[index])]
    return " ".join(f"{moment:.5e} {value:.5f}" for moment, value in points)


def _aperture_wave(centre, amplitude, rising, first_edge, period, delays, slew):
    """Each cycle the input steps through vref at delay d after the clock source's edge, and returns in
    the low phase. The step crosses at the data edge's slope, so a small eye makes a short edge."""
    start, end = (-amplitude, amplitude) if rising else (amplitude, -amplitude)
    ramp = 2 * amplitude * slew
    points = [(0.0, centre + start)]
    for index, delay in enumerate(delays):
        edge = first_edge + index * period + delay
        back = first_edge + index * period + 0.72 * period
        points += [(edge - ramp / 2, centre + start), (edge + ramp / 2, centre + end),
                   (back, centre + end), (back + 20e-12, centre + start)]
    return " ".join(f"{moment:.5e} {value:.5f}" for moment, value in points)


def decisions(t, q, vdd, edges):
    """Decision of each cycle, read just before the next clock edge, from the latched output."""
    readings = np.interp(np.asarray(edges) + SAMPLER_PERIOD - 10e-12, t, q)
    if np.any((readings > 0.2 * vdd) & (readings < 0.8 * vdd)):
        raise spicerun.SimulationError("a sampler output sits between the rails at a reading")
    return (readings > vdd / 2).astype(int)


def offset_from(levels, answers):
    """Input about vref at which a staircase's answers turn from 0 to 1 (midpoint of the last 0 and
    the first 1). An answer that does not turn gives the end of the staircase, a bound."""
    levels = np.asarray(levels, dtype=float)
    answers = np.asarray(answers, dtype=int)
    if levels.size != answers.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise and match the answers")
    if np.all(answers == 1):
        return float(levels[0]), "below"
    if np.all(answers == 0):
        return float(levels[-1]), "above"
    first_one = int(np.argmax(answers == 1))
    if first_one == 0 or np.any(answers[first_one:] == 0):
        # a memory or a kick that flips back: take the span of the disagreement
        ones = np.flatnonzero(answers == 1)
        zeros = np.flatnonzero(answers == 0)
        return float((levels[ones.min()] + levels[zeros.max()]) / 2), "ragged"
    return float((levels[first_one - 1] + levels[first_one]) / 2), "turned"


def turning_delay(delays, answers, rising):
    """Step delay at which the decision changes: a rising step read early enough gives 1."""
    delays = np.asarray(delays, dtype=float)
    answers = np.asarray(answers, dtype=int)
    if delays.size != answers.size or delays.size < 2 or np.any(np.diff(delays) <= 0):
        raise ValueError("delays must rise and match the answers")
    seen = answers if rising else 1 - answers
    if seen[0] != 1 or seen[-1] != 0:
        raise spicerun.SimulationError("the aperture sweep does not bracket the sampling instant")
    # midpoint of the last step seen and the first one missed, which spans any disagreement
    last_seen = int(np.flatnonzero(seen == 1).max())
    first_missed = int(np.flatnonzero(seen == 0).min())
    return float((delays[last_seen] + delays[first_missed]) / 2)


def sampler(corner, folder, clock_edge_time):
    """Offset of OFFSET_SAMPLERS mismatch copies, sensitivity and aperture of a nominal one, each sampler
    clocked by a bench source with the sampler clock's edge from the strobe-path run."""
    vdd = corner["vdd"]
    vref = vdd / 2
    leaf = leaf_text(corner["netlist"], "rx_sampler")
    rng = np.random.default_rng(OFFSET_SEED)
    copies, draws = [], []
    for index in range(OFFSET_SAMPLERS):
        text, drawn = mismatch_copy(leaf, "rx_sampler", f"rx_sampler_m{index}", rng)
        copies.append(text)
        draws.append(drawn)

    cycles = max(len(OFFSET_LEVELS), len(SENSITIVITY_LEVELS) * 2, len(APERTURE_DELAYS))
    edges = [SAMPLER_FIRST_EDGE + index * SAMPLER_PERIOD for index in range(cycles)]
    rise = clock_edge_time / 0.6
    high = SAMPLER_PERIOD / 2 - rise
    deck = ["* rx_sampler offset, sensitivity and aperture"] + includes(corner) + copies
    deck += [f"vdd_rx vdd_rx 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})",
             f"vck ck_src 0 pulse(0 {vdd} {SAMPLER_FIRST_EDGE - rise / 2:.5e} {rise:.4e} {rise:.4e} "
             f"{high:.5e} {SAMPLER_PERIOD:.5e})",
             f"vref vref_src 0 {vref}"]

    def sampler_line(name, cell, source):
        return [f"rck_{name} ck_src ck_{name} {CLOCK_SOURCE_OHMS}",
                f"rin_{name} {source} in_{name} {PAD_OHMS}",
                f"rref_{name} vref_src ref_{name} {VREF_OHMS}", f"cref_{name} ref_{name} 0 {VREF_FARADS}",
                f"x{name} ck_{name} in_{name} ref_{name} q_{name} qb_{name} vdd_rx 0 {cell}"]

    levels = list(OFFSET_LEVELS) + [OFFSET_LEVELS[-1]] * (cycles - len(OFFSET_LEVELS))
    deck += [f"vstair stair 0 pwl({_staircase(levels, vref, SAMPLER_FIRST_EDGE, SAMPLER_PERIOD)})"]
    for index in range(OFFSET_SAMPLERS):
        deck += sampler_line(f"m{index}", f"rx_sampler_m{index}", "stair")

    alternating = [level * sign for level in SENSITIVITY_LEVELS for sign in (1, -1)]
    alternating += [alternating[-1]] * (cycles - len(alternating))
    deck += [f"valt alt 0 pwl({_staircase(alternating, vref, SAMPLER_FIRST_EDGE, SAMPLER_PERIOD)})"]
    deck += sampler_line("sense", "rx_sampler", "alt")

    slew = DATA_SLEW_TIME / vdd
    delays = list(APERTURE_DELAYS) + [APERTURE_DELAYS[-1]] * (cycles - len(APERTURE_DELAYS))
    cases = [(amplitude, rising) for amplitude in APERTURE_AMPLITUDES for rising in (True, False)]
    for index, (amplitude, rising) in enumerate(cases):
        wave = _aperture_wave(vref, amplitude, rising, SAMPLER_FIRST_EDGE, SAMPLER_PERIOD, delays, slew)
        deck += [f"vap{index} ap{index} 0 pwl({wave})"]
        deck += sampler_line(f"a{index}", "rx_sampler", f"ap{index}")

    names = [f"m{index}" for index in range(OFFSET_SAMPLERS)] + ["sense"] + [f"a{i}" for i in range(len(cases))]
    vectors = [f"v(q_{name})" for name in names] + ["v(ck_sense)"]
    tstop = edges[-1] + SAMPLER_PERIOD
    deck += control(vectors, tstop, 2e-12, "sampler.txt")
    path = spicerun.run("sampler", "\n".join(deck) + "\n", folder, minutes=20)
    data = waveform.read_wrdata(path / "sampler.txt")
    t = data["time"]

    # the clock at the sampler pin, against which the aperture is placed
    pin = np.array(crossings(t, data["v(ck_sense)"], vdd / 2, rising=True))
    if pin.size < cycles:
        raise spicerun.SimulationError("the sampler clock lost an edge")
    pin_delay = float(np.median(pin[:cycles] - np.array(edges)))

    offsets, kinds = [], []
    for index in range(OFFSET_SAMPLERS):
        answers = decisions(t, data[f"v(q_m{index})"], vdd, edges)[:len(OFFSET_LEVELS)]
        value, kind = offset_from(OFFSET_LEVELS, answers)
        offsets.append(value)
        kinds.append(kind)

    answers = decisions(t, data["v(q_sense)"], vdd, edges)[:len(SENSITIVITY_LEVELS) * 2]
    right = answers == (np.array(alternating[:len(answers)]) > 0)
    sensitivity = None
    for index in range(len(SENSITIVITY_LEVELS)):
        if right[index * 2:].all():
            sensitivity = SENSITIVITY_LEVELS[index]
            break
    if sensitivity is None:
        raise spicerun.SimulationError(f"the nominal sampler does not resolve {SENSITIVITY_LEVELS[-1] * 1e3} mV")

    instants = []
    for index, (amplitude, rising) in enumerate(cases):
        answers = decisions(t, data[f"v(q_a{index})"], vdd, edges)[:len(APERTURE_DELAYS)]
        instants.append(turning_delay(APERTURE_DELAYS, answers, rising) - pin_delay)

    return {"offsets": offsets, "offset_kinds": kinds, "sensitivity": sensitivity,
            # each instant is known to half a sweep step, so the spread is widened by one step
            "sampling_instants": instants,
            "aperture": max(instants) - min(instants) + (APERTURE_DELAYS[1] - APERTURE_DELAYS[0]),
            "simulated": tstop}


# strobe path from the pads to the sampler clocks

def strobe_path_deck(corner, supplies_list):
    """rx_strobe, the slave line's code-0 path, ck_split and ck_buf with the loads of rx_bit, one copy
    for each supply."""
    vdd = corner["vdd"]
    swing = STROBE_SWING * vdd
    period = 2 * UI
    deck = ["* strobe path at code 0"] + includes(corner)
    # the slave line at code 0 with its ladder cut after the last stage that the edge reaches and its
    # register reset and never loaded
    _, line = static_slave_line(0, fixed=True)
    deck += [line]
    line_ports = ports_of(line, "delay_line")
    deck += [f"vsp sp_src 0 pulse({vdd / 2 - swing / 2:.4f} {vdd / 2 + swing / 2:.4f} 200p 40p 40p "
             f"{UI - 40e-12:.4e} {period:.4e})",
             f"vsn sn_src 0 pulse({vdd / 2 + swing / 2:.4f} {vdd / 2 - swing / 2:.4f} 200p 40p 40p "
             f"{UI - 40e-12:.4e} {period:.4e})",
             f"vref vref_src 0 {vdd / 2}", "vrst rst_src 0 0"]
    for index, level in enumerate(supplies_list):
        s = f"_{index}"
        deck += [f"vdd{s} vdd{s} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {level})",
                 f"rsp{s} sp_src dqs_t{s} {PAD_OHMS}", f"rsn{s} sn_src dqs_c{s} {PAD_OHMS}",
                 f"rref{s} vref_src vref{s} {VREF_OHMS}", f"cref{s} vref{s} 0 {VREF_FARADS}",
                 f"rrst{s} rst_src rstb{s} 1k",
                 f"xrxs{s} dqs_t{s} dqs_c{s} dqs{s} dqsb{s} vdd{s} 0 rx_strobe",
                 path_line(f"xline{s}", line_ports, s),
                 f"xsplit{s} delayed{s} split_rise{s} split_fall{s} vdd{s} 0 ck_split",
                 f"xbuf_rise{s} split_rise{s} ck_rise{s} vdd{s} 0 ck_buf",
                 f"xbuf_fall{s} split_fall{s} ck_fall{s} vdd{s} 0 ck_buf",
                 # the loads of rx_bit on each sampler clock, the pad held at vref
                 f"xsr{s} ck_rise{s} vref{s} vref{s} sr{s} srb{s} vdd{s} 0 rx_sampler",
                 f"xsf{s} ck_fall{s} vref{s} vref{s} sf{s} sfb{s} vdd{s} 0 rx_sampler",
                 f"xr1{s} sr{s} ck_rise{s} r1{s} vdd{s} 0 des_dff",
                 f"xr2{s} r1{s} ck_rise{s} r2{s} vdd{s} 0 des_dff",
                 f"xr3{s} r2{s} ck_rise{s} r3{s} vdd{s} 0 des_dff",
                 f"xdiv{s} ck_rise{s} rstb{s} ck2{s} ck2b{s} vdd{s} 0 clk_div2",
                 f"xf1{s} sf{s} ck_fall{s} f1{s} vdd{s} 0 des_dff",
                 f"xf2{s} f1{s} ck_fall{s} f2{s} vdd{s} 0 des_dff",
                 f"xf3{s} f2{s} ck_fall{s} f3{s} vdd{s} 0 des_dff",
                 f"xrt{s} ck2{s} ck_fall{s} ck2l{s} vdd{s} 0 des_dff"]
    return deck


def path_line(name, ports, suffix):
    """The code-0 line of the strobe path, controls and load low and rstb on the supply."""
    nodes = {port: "0" for port in list(line_code.controls(0)) + ["load", "vss"]}
    nodes.update({"in": f"dqs{suffix}", "out": f"delayed{suffix}", "rstb": f"vdd{suffix}", "vdd": f"vdd{suffix}"})
    return instance_line(name, "delay_line", ports, nodes)


def path_delay(pads, pad, clocks, steady=5e-12, settling=20e-12):
    """Delay from pad edge `pad` to its sampler clock edge, which may come more than a strobe period
    later. The n-th clock edge after the first pad edge belongs to the n-th pad edge. The cycle before
    must give the same delay within `steady` and every earlier cycle within `settling`, so that an extra or
    lost edge returns None."""
    clocks = [moment for moment in clocks if moment > pads[0]]
    index = pads.index(pad)
    if index < 1 or len(clocks) <= index:
        return None
    delays = [clock - edge for clock, edge in zip(clocks[:index + 1], pads[:index + 1])]
    delay = delays[-1]
    if delay <= 0 or abs(delay - delays[-2]) > steady:
        return None
    if any(abs(delay - earlier) > settling for earlier in delays[:-2]):
        return None
    return delay


def strobe_path(corner, folder):
    """Pad crossing to the rising and falling sampler clocks at the corner's supply and 15 mV either
    side. Returns delays for each supply and the sampler clock's 20-80% rise time."""
    vdd = corner["vdd"]
    levels = (vdd - SUPPLY_STEP, vdd, vdd + SUPPLY_STEP)
    deck = strobe_path_deck(corner, levels)
    tstop = 1.45e-9
    vectors = ["v(dqs_t_0)", "v(dqs_c_0)"] + [f"v(ck_{side}_{i})" for i in range(3) for side in ("rise", "fall")]
    deck += control(vectors, tstop, 2e-12, "path.txt")
    path = spicerun.run("strobe", "\n".join(deck) + "\n", folder, minutes=15)
    data = waveform.read_wrdata(path / "path.txt")
    t = data["time"]
    pad = data["v(dqs_t_0)"] - data["v(dqs_c_0)"]
    # the last whole strobe cycle: rising pad edge, then the falling one half a period later
    pad_rises = crossings(t, pad, 0.0, rising=True)
    pad_rise = [m for m in pad_rises if 0.8e-9 < m < 1.1e-9]
    pad_falls = [m for m in crossings(t, pad, 0.0, rising=False) if pad_rise and m > pad_rises[0]]
    pad_fall = [m for m in pad_falls if m > pad_rise[0]] if pad_rise else []
    if not pad_rise or not pad_fall:
        raise spicerun.SimulationError("no strobe edge at the pads in the strobe-path run")
    result = {"supplies": levels, "rise": [], "fall": []}
    for index, level in enumerate(levels):
        rise = path_delay(pad_rises, pad_rise[0], crossings(t, data[f"v(ck_rise_{index})"], level / 2, rising=True))
        fall = path_delay(pad_falls, pad_fall[0], crossings(t, data[f"v(ck_fall_{index})"], level / 2, rising=True))
        if rise is None or fall is None:
            raise spicerun.SimulationError(f"no steady sampler clock edge at {level:.3f} V in the strobe-path run")
        result["rise"].append(rise)
        result["fall"].append(fall)

    # 20-80% rise time of the rising sampler clock at the corner's supply
    clock = data["v(ck_rise_1)"]
    low = [m for m in crossings(t, clock, 0.2 * vdd, rising=True) if m > pad_rise[0]]
    high = [m for m in crossings(t, clock, 0.8 * vdd, rising=True) if low and m > low[0]]
    if not low or not high:
        raise spicerun.SimulationError("no sampler clock edge for its rise time")
    result["clock_rise_time"] = high[0] - low[0]
    result["simulated"] = tstop
    return result
