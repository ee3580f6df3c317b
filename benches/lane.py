#!/usr/bin/env python3
"""Transistor lane benches: lane6 (PRBS7 over the 6 mm route) and lane15 (overshoot on the 1.5 mm route)."""

import json
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from benches import line_sweep, spicerun  # noqa: E402
from benches.spicerun import control  # noqa: E402
from scripts import line_code  # noqa: E402
from measure import compare, energy, eye, overshoot, prbs, waveform, words  # noqa: E402

UI = 125e-12
WORD = 8 * UI
CK4_DELAY = 100e-12
RESET_RELEASE = 400e-12
EDGE = 20e-12

# bench source impedances
WORD_SOURCE_OHMS = 200
CLOCK_SOURCE_OHMS = 25
CODE_SOURCE_OHMS = 1000

# the gates of delay_line's register latches on open and on openb: 10 fF drew the charge of the first
# cut's 48 latches from the load gate within 8% at ss, 2% at tt and 5% at ff
REGISTER_LOAD = "10f"

# driver legs en0..en3 for each route and the tt impedance that they give, which the neighbours copy
ROUTES = {
    "6mm": {"channel": "chan_6mm", "enables": (1, 1, 1, 1), "source_ohms": 43},
    "1p5mm": {"channel": "chan_1p5mm", "enables": (0, 1, 1, 1), "source_ohms": 59},
}

# rx_bit nets probed by the bench
SAMPLER_CLOCK_RISE = "xrx.ck_rise"
SAMPLER_CLOCK_FALL = "xrx.ck_fall"
# words are stable from 370 ps before to 510 ps after the rising edge of wck
WORD_SAMPLE_DELAY = 70e-12

PREAMBLE_WORDS = 2
PRBS_BITS = 144

# the last PRBS bit may open its received word, which is then complete 7 bits later and sampled about
# 0.57 word after its last bit at ss (0.56 at tt)
LANE_TAIL = 1.75 * WORD

SUPPLIES = ("ser", "drv", "stb", "rxs", "rx")
SUPPLY_RAMP = 50e-12

# ck1 leaves reset 658 to 714 ps into the run at tt, ss and ff, so the words are timed from 690 ps and
# the run checks the real edge against that guess
FIRST_CK1_GUESS = 690e-12
FIRST_CK1_TOLERANCE = 200e-12

STAGE_NAME = re.compile(r"[a-z][a-z ,]*[a-z]")


class Stages:
    """Stage lines such as `stage transistor lane: started at 312 s` on stdout, which signoff keeps in the
    bench's command.log. Each is flushed at once, so that the log can be followed while the bench runs."""

    def __init__(self, stream=None, clock=time.monotonic):
        self.stream = stream
        self.clock = clock
        self.origin = clock()
        self.current = None

    def begin(self, name):
        # lower-case words and commas only, so that no stage line can read as `name = number`
        if not STAGE_NAME.fullmatch(name):
            raise ValueError(f"stage name {name!r} is not lower-case words")
        self.end()
        self.current = name, self.clock()
        self.write(f"stage {name}: started at {self.current[1] - self.origin:.0f} s")

    def end(self, event="ended"):
        """Ends the open stage, if any. event is `ended`, or `stopped` when the bench fails within it."""
        if event not in ("ended", "stopped"):
            raise ValueError(f"no stage event {event!r}")
        if self.current is None:
            return
        name, begun = self.current
        self.current = None
        self.write(f"stage {name}: {event} after {self.clock() - begun:.0f} s")

    def write(self, line):
        print(line, file=self.stream or sys.stdout, flush=True)


def cpu_seconds(own=False):
    """CPU of the simulators and other child processes, and of this process too if own is set."""
    total = 0.0
    for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF) if own else (resource.RUSAGE_CHILDREN,):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def includes(corner, *names):
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}.sp" for name in names if not name.startswith("chan_")]
    lines += [f".include {ROOT / 'build' / 'spice' / name}.sp" for name in names if name.startswith("chan_")]
    return lines


def pwl(name, node, edges, high, start_level=0, rise=EDGE, ohms=WORD_SOURCE_OHMS):
    """A PWL source behind a resistor; edges is a list of (time, level 0/1)."""
    points = [(0.0, start_level * high)]
    level = start_level
    for moment, new in edges:
        if new == level:
            continue
        begin = max(moment - rise / 2, points[-1][0] + 1e-15)
        points += [(begin, level * high), (begin + rise, new * high)]
        level = new
    text = " ".join(f"{moment:.4e} {value:.4f}" for moment, value in points)
    return [f"v{name} {node}_src 0 pwl({text})", f"r{name} {node}_src {node} {ohms}"]


def bit_edges(bits, first_time):
    """(time, level) at each bit boundary of a serial stream that starts at first_time."""
    return [(first_time + index * UI, bit) for index, bit in enumerate(bits)]


def clock_sources(vdd):
    period = 2 * UI
    return [
        f"vck4 ck4_src 0 pulse(0 {vdd} {CK4_DELAY:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
        f"rck4 ck4_src ck4 {CLOCK_SOURCE_OHMS}",
        f"vck4b ck4b_src 0 pulse({vdd} 0 {CK4_DELAY:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
        f"rck4b ck4b_src ck4b {CLOCK_SOURCE_OHMS}",
    ] + pwl("rstb", "rstb", [(RESET_RELEASE, 1)], vdd)


def supplies(vdd):
    # supplies ramp up from zero and the transient starts without an operating point, because the
    # latches and the line's register have no unique dc solution
    return [f"vdd_{name} vdd_{name} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})" for name in SUPPLIES]


def word_sources(words_sent, change_times, vdd):
    lines = []
    for bit in range(8):
        edges = [(moment, (word >> bit) & 1) for word, moment in zip(words_sent, change_times)]
        lines += pwl(f"d{bit}", f"d{bit}", edges, vdd, start_level=(words_sent[0] >> bit) & 1)
    return lines


def enables(route, vdd, prefix, ohms=None):
    lines = []
    for leg, level in enumerate(ROUTES[route]["enables"]):
        if ohms is None:
            lines += [f"v{prefix}en{leg} {prefix}en{leg} 0 {level * vdd}"]
        else:
            lines += [f"v{prefix}en{leg} {prefix}en{leg}_src 0 {level * vdd}",
                      f"r{prefix}en{leg} {prefix}en{leg}_src {prefix}en{leg} {ohms}"]
    return lines


def receiver():
    """rx_bit on the lane's nets, its line's rstb on the lane's reset."""
    nodes = dict(code_nodes(), pad="dq_rx", vref="vref", dqs="dqs", rstb="rstb", wck="wck", vdd="vdd_rx", vss="0")
    nodes.update({f"w{i}": f"w{i}" for i in range(8)})
    return instance_line("xrx", "rx_bit", ports_of((ROOT / "spice" / "rx_bit.sp").read_text(), "rx_bit"), nodes)


def code_sources(code, vdd):
    # the codes rise with the supplies, because they reach the ladder's gates from the start past the register
    lines = []
    levels = dict(line_code.controls(code), load=1)
    for port, level in levels.items():
        lines += [f"vc_{port} c_{port}_src 0 pwl(0 0 {SUPPLY_RAMP:.4e} {level * vdd})",
                  f"rc_{port} c_{port}_src c_{port} {CODE_SOURCE_OHMS}"]
    return lines


def subcircuit(text, name):
    start = re.search(rf"^\.subckt {name}\s.*$", text, re.MULTILINE)
    end = re.search(rf"^\.ends {name}\s*$", text, re.MULTILINE)
    if not start or not end:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return text[start.start():end.end()].splitlines()


def static_slave_line(code, fixed=False):
    """delay_line and delay_core of spice/delay_line.sp as the lane runs them at one static code.

    The ladder is line_sweep.short_core(), cut after the last stage that the code's edge reaches. The
    register's latches are left out and each control reaches the ladder and the interpolator past them.
    With load high and codes that never change, every latch is transparent on each high phase of the
    line's output and holds its input otherwise, so its output equals its input once the supplies are up
    and rstb is released. dl_load_gate stays on the output with its load, and the latches' gates on
    open and openb are kept as REGISTER_LOAD. With fixed set the core takes the code's own levels and
    the control ports reach nothing, as a register that never loads holds the code it was reset to.
    """
    text = (ROOT / "spice" / "delay_line.sp").read_text()
    last = line_sweep.last_stage([code])
    core = line_sweep.short_core(last).splitlines()
    rows = subcircuit(text, "delay_line")
    ports = {word for word in rows[0].split()[2:] if "=" not in word}
    controls = line_code.controls(code)
    core_row = next((row for row in rows if row.split() and row.split()[-1] == "delay_core"), None)
    gate_row = next((row for row in rows if row.split() and row.split()[-1] == "dl_load_gate"), None)
    if core_row is None or gate_row is None:
        raise ValueError("delay_line holds no delay_core or no dl_load_gate")
    core_nodes = set(core_row.split()[1:-1])
    gate_nodes = set(gate_row.split()[1:-1]) - ports

    # each latch is known by its pins, whatever its cell and their order: the control port it takes, the
    # core input it drives and the gate nets of dl_load_gate
    line, wires, gates = [], {}, set()
    for row in rows:
        nodes = row.split()
        if nodes and nodes[0][0] in "xX" and nodes[-1].startswith("dl_latch"):
            pins = nodes[1:-1]
            data = [pin for pin in pins if pin in controls]
            driven = [pin for pin in pins if pin in core_nodes and pin not in ports]
            if len(data) != 1 or len(driven) != 1:
                raise ValueError(f"latch {nodes[0]} has no single control and core input: {row}")
            wires[driven[0]] = data[0]
            gates.update(pin for pin in pins if pin in gate_nodes)
            continue
        line.append(row)
    if len(wires) != len(controls) or sorted(wires.values()) != sorted(controls) or len(gates) != 2:
        raise ValueError(f"delay_line's register has {len(wires)} latches on {len(gates)} gate nets, not "
                         f"{len(controls)} on 2")

    def source(node):
        if node not in wires:
            return node
        if fixed:
            return "vdd" if controls[wires[node]] else "vss"
        return wires[node]

    line = [" ".join(source(node) for node in row.split()) if row is core_row else row for row in line]
    ending = line.pop()
    line += [f"cregister_{net} {net} vss {REGISTER_LOAD}" for net in sorted(gates)] + [ending]
    return last, "\n".join(core + [""] + line) + "\n"


def ports_of(text, cell):
    """Ports of a .subckt in a netlist text, from its .subckt line."""
    found = re.search(rf"^\.subckt {cell}\s.*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return [word for word in found.group(0).split()[2:] if "=" not in word]


def instance_line(name, cell, ports, nodes):
    """An instance of `cell` with each port on the node that `nodes` gives for it by name. A port that
    `nodes` leaves out stops the deck, because a floating control would run unnoticed."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ValueError(f"{name}: no node for port(s) {', '.join(missing)} of {cell}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def code_nodes(prefix="c_"):
    """Nodes of the code lines and load as code_sources() drives them, by port name."""
    return {port: f"{prefix}{port}" for port in list(line_code.controls(0)) + ["load"]}


def crossings(t, v, level, rising=None):
    direction = "both" if rising is None else ("rise" if rising else "fall")
    return list(waveform.crossings(t, v, level, direction))


def word_change_times(first_ck1, count):
    # words change half a word clock away from the capturing ck1 rising edge
    return [first_ck1 + (index - 0.5) * WORD for index in range(count)]


def ck1_after_reset(t, ck1, vdd):
    """Rising ck1 edges after reset, the first of them checked against FIRST_CK1_GUESS."""
    edges = [moment for moment in crossings(t, ck1, vdd / 2, rising=True) if moment > RESET_RELEASE]
    if len(edges) < 2 or abs(edges[0] - FIRST_CK1_GUESS) > FIRST_CK1_TOLERANCE:
        raise spicerun.SimulationError(f"ck1 left reset at {edges[:1]}, not near {FIRST_CK1_GUESS:.3e} s")
    return edges


def transmit_side(route, vdd, neighbour_edges, strobe=True, enable_ohms=None):
    lines = [f"xser d0 d1 d2 d3 d4 d5 d6 d7 ck4 ck4b rstb ck1 ser_out vdd_ser 0 tx_ser8",
             f"xdrv ser_out den0 den1 den2 den3 dq_tx vdd_drv 0 tx_driver"]
    lines += enables(route, vdd, "d", enable_ohms)
    ohms = ROUTES[route]["source_ohms"]
    for side, edges in zip("ab", neighbour_edges):
        lines += pwl(f"nb{side}", f"nb{side}_tx", edges, vdd, start_level=edges[0][1] if edges else 0,
                     rise=30e-12, ohms=ohms)
    channel = ROUTES[route]["channel"]
    lines += [f"xch nba_tx dq_tx nbb_tx nba_rx dq_rx nbb_rx {channel}"]
    if strobe:
        lines += ["xstb ck4 ck4b sen0 sen1 sen2 sen3 dqs_t_tx dqs_c_tx vdd_stb 0 tx_strobe"]
        lines += enables(route, vdd, "s", enable_ohms)
        lines += ["rshield shield_tx 0 43", f"xchs dqs_t_tx dqs_c_tx shield_tx dqs_t_rx dqs_c_rx shield_rx {channel}"]
    return lines


# transmit timing: ck1 after reset and where each bit of the stream leaves the pad
def transmit_timing(corner, folder, route):
    """The words are placed on FIRST_CK1_GUESS, which leaves them at least 300 ps clear of each capturing
    edge while ck1 stays within its tolerance."""
    vdd = corner["vdd"]
    guess = FIRST_CK1_GUESS
    sent = [0x00, 0xFF]
    changes = word_change_times(guess, len(sent))
    deck = [f"* transmit timing over the {route} route"] + includes(corner, "tx_ser8", ROUTES[route]["channel"])
    deck += supplies(vdd) + clock_sources(vdd) + word_sources(sent, changes, vdd)
    deck += transmit_side(route, vdd, ([(0, 0)], [(0, 0)]), strobe=False)
    # the 0xFF word leaves the pad about 520 ps after its capturing edge at tt
    tstop = guess + FIRST_CK1_TOLERANCE + WORD + 800e-12
    # no rx_bit here, and gear took seven times the CPU of trap at ff for the same edges within 0.4 ps
    deck += control(["v(ck1)", "v(dq_tx)", "v(dq_rx)"], tstop, 2e-12, "timing.txt", method="trap")
    path = spicerun.run("timing", "\n".join(deck) + "\n", folder)
    data = waveform.read_wrdata(path / "timing.txt")
    t = data["time"]
    ck1 = ck1_after_reset(t, data["v(ck1)"], vdd)
    first_ck1 = ck1[0]
    # the driver pulses while the supplies ramp and ck1 is held in reset, so earlier edges are ignored
    rise_tx = [m for m in crossings(t, data["v(dq_tx)"], vdd / 2, rising=True) if m > first_ck1 + WORD / 2]
    # a weak driver on the short route can cross mid-swing at the far end first, so no order is assumed
    rise_rx = [m for m in crossings(t, data["v(dq_rx)"], vdd / 2, rising=True) if m > first_ck1 + WORD / 2]
    if not rise_tx or not rise_rx:
        raise spicerun.SimulationError("no data edge at the pads in the timing run")
    # the 0xFF word is bits 8..15 of the stream
    return {"first_ck1": first_ck1, "ck1_period": ck1[1] - first_ck1, "first_bit_tx": rise_tx[0] - 8 * UI,
            "flight": rise_rx[0] - rise_tx[0]}


def model_clock_edges(timing, table, strobe, code, start, stop):
    """Sampler clock edges that the model predicts from its own tables: strobe crossings at the receiver
    pads from the 6 mm run, the untracked path at code 0 from the strobe-path run, and the line's delay at
    the code from the code table. The falling-edge clock takes the code's rising-edge delay too, as the
    model does. The line's own difference between its edges at the code is printed beside it."""
    period = 2 * UI
    edges = []
    for first, untracked in ((timing["strobe_rise_rx"], strobe["rise"][1]), (timing["strobe_fall_rx"], strobe["fall"][1])):
        moment = first + untracked + table[code]
        moment -= period * np.ceil((moment - start) / period)
        while moment <= stop:
            if moment >= start:
                edges.append(moment)
            moment += period
    return sorted(edges)


# integration settings tried in turn when the lane stops on a time step
# the plain trapezoidal rule at 2 ps comes first, because the code table is measured under it. xmu at
# 0.4 mixes backward Euler into every step and runs past some of its stops, but puts the sampler
# clocks about 1 ps early against the plain rule at 1 ps (0.6 ps late at 2 ps).
LANE_SETTINGS = (("trap", 2e-12, ""), ("trap", 2e-12, "xmu=0.4"), ("trap", 1.5e-12, ""))

# at ff the first two settings stopped on a time step in every run of the second cut and cost about half
# of the bench's CPU there, so ff starts on the setting that completed (lane-timestep-stops.rst)
FIRST_SETTING = {"ff": 2}


def setting_order(corner):
    """Indices into LANE_SETTINGS in the order that lane6 tries them at a corner."""
    first = FIRST_SETTING.get(corner, 0)
    return [first] + [index for index in range(len(LANE_SETTINGS)) if index != first]


def run_settings(name, deck, vectors, tstop, folder, output, settings, minutes, numbers=None):
    """Run a deck, moving to the next integration setting only when ngspice stops with a time step too
    small. Such stops come and go with any change to the deck or the solver settings
    (lane-timestep-stops.rst). numbers names each setting in the report (1, 2, ... by default). Returns
    (run folder, number of the setting that ran)."""
    numbers = numbers or range(1, len(settings) + 1)
    for position, (attempt, (method, maxstep, options)) in enumerate(zip(numbers, settings), start=1):
        text = deck + ([f".options {options}"] if options else [])
        text += control(vectors, tstop, maxstep, output, method=method)
        try:
            return spicerun.run(name, "\n".join(text) + "\n", folder, minutes=minutes), attempt
        except spicerun.SimulationError:
            log = Path(folder) / name / f"{name}.log"
            stopped = log.exists() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stopped or position == len(settings):
                raise
            (Path(folder) / name / f"{name}_attempt{attempt}.log").write_text(log.read_text(errors="replace"))
    raise spicerun.SimulationError(f"no setting was tried for {name}")


def run_lane(deck, vectors, tstop, folder, corner_name):
    order = setting_order(corner_name)
    return run_settings("lane6", deck, vectors, tstop, folder, "lane.txt", [LANE_SETTINGS[index] for index in order],
                        85, numbers=[index + 1 for index in order])


def clock_error(predicted, measured):
    """Largest distance, signed, from a measured sampler clock edge to the nearest predicted one."""
    if not predicted or not measured:
        raise spicerun.SimulationError("no sampler clock edge to compare with the model")
    distances = [min((edge - moment for edge in predicted), key=abs) for moment in measured]
    return max(distances, key=abs)


def lane6(corner, folder, stages):
    # the model bench and dll_master build their decks from this module's sources, so they are imported here
    from benches import dll_master
    from benches import model as model_bench

    vdd = corner["vdd"]
    # the model bench runs its block simulations, the model and the training in one call
    stages.begin("block simulations, model and training")
    model_figures, context = model_bench.run(corner, folder)
    timing = context["timing"]
    trained = context["training"]
    code = trained["victim_code"]
    first_ck1, period = timing["first_ck1"], timing["ck1_period"]

    stages.begin("transistor lane")
    preamble = [0, 1] * (4 * PREAMBLE_WORDS)
    victim = preamble + prbs.prbs(7, PRBS_BITS)
    victim += [0] * (-len(victim) % 8) + [0] * 8
    sent_words = [sum(bit << index for index, bit in enumerate(victim[k:k + 8])) for k in range(0, len(victim), 8)]
    changes = word_change_times(first_ck1, len(sent_words))
    first_bit = timing["first_bit_tx"]
    neighbours = (prbs.prbs(9, len(victim), seed=0x1A5), prbs.prbs(15, len(victim), seed=0x3C3C))

    # the slave line at its static code, as the lane needs it
    last_stage, slave_line = static_slave_line(code)
    (Path(folder) / "lane6").mkdir(parents=True, exist_ok=True)
    (Path(folder) / "lane6" / "slave_line.sp").write_text(slave_line)

    deck = ["* lane over the 6 mm route"] + includes(corner, "tx_ser8", "tx_strobe", "chan_6mm")
    deck += [f".include {Path(folder).resolve() / 'lane6' / 'slave_line.sp'}", f".include {ROOT / 'spice' / 'rx_bit.sp'}"]
    deck += supplies(vdd) + clock_sources(vdd) + word_sources(sent_words, changes, vdd)
    # the lane stops on a time step at every corner with the enables straight on the gates, and the
    # shorter decks slow down badly with the resistors, so only the lane has them
    deck += transmit_side("6mm", vdd, [bit_edges(pattern, first_bit) for pattern in neighbours],
                          enable_ohms=CODE_SOURCE_OHMS)
    deck += [f"vvref vref_src 0 {vdd / 2}", "rvref vref_src vref 200", "cvref vref 0 200f"]
    deck += code_sources(code, vdd)
    deck += ["xrxs dqs_t_rx dqs_c_rx dqs dqsb vdd_rxs 0 rx_strobe", receiver()]
    last_bit_rx = first_bit + (len(preamble) + PRBS_BITS) * UI + timing["flight"]
    tstop = last_bit_rx + LANE_TAIL
    vectors = ["v(dq_rx)", "v(vref)", f"v({SAMPLER_CLOCK_RISE})", f"v({SAMPLER_CLOCK_FALL})", "v(wck)"]
    vectors += [f"v(w{i})" for i in range(8)] + [f"i(vdd_{name})" for name in SUPPLIES]
    started = time.time()
    before = cpu_seconds()
    path, attempt = run_lane(deck, vectors, tstop, folder, corner["corner"])
    stages.begin("figures")
    lane_cpu = cpu_seconds() - before
    data = waveform.read_wrdata(path / "lane.txt")
    t = data["time"]

    # words against the bits sent
    clock_edges = [moment for moment in crossings(t, data["v(wck)"], vdd / 2, rising=True) if moment > 2e-9]
    # words from before the first stream bit reached the pad would carry reset junk
    first_useful = first_bit + timing["flight"] + 2 * WORD
    edges = [moment for moment in clock_edges if first_useful <= moment <= t[-1] - WORD_SAMPLE_DELAY]
    received_words = words.sample_words(t, [data[f"v(w{i})"] for i in range(8)], vdd, WORD_SAMPLE_DELAY,
                                        edge_times=edges)
    received = compare.bits_from_words(received_words)
    errors, compared, offset = compare.compare(victim, received, max_shift=len(preamble) + 24)
    prbs_compared = min(len(preamble) + PRBS_BITS, offset + compared) - max(offset, len(preamble))

    # eye at the sampler input over the PRBS bits
    start = first_bit + len(preamble) * UI + timing["flight"]
    window = (t >= start) & (t <= last_bit_rx)
    origin = first_bit + timing["flight"]
    width = eye.eye_width(t[window], data["v(dq_rx)"][window], UI, vdd / 2, origin)
    height, best_phase = eye.eye_height(t[window], data["v(dq_rx)"][window], UI, vdd / 2, origin)
    sampling = sorted(m for m in crossings(t, data[f"v({SAMPLER_CLOCK_RISE})"], vdd / 2, rising=True)
                      + crossings(t, data[f"v({SAMPLER_CLOCK_FALL})"], vdd / 2, rising=True) if start <= m <= last_bit_rx)
    phase = (sampling[0] - origin) % UI
    height_at_sampling, _ = eye.eye_height(t[window], data["v(dq_rx)"][window], UI, vdd / 2, origin, phase=phase)
    margin = eye.sampling_margin(t[window], data["v(dq_rx)"][window], vdd / 2, sampling)

    # the model on the very bits and codes of this run
    predicted = model_clock_edges(timing, context["table"], context["strobe"], code, start, last_bit_rx)
    model_margin = model.sampling_margin(context["far"], victim, neighbours, first_bit, predicted, vdd / 2)
    disagreement = abs(model_margin - margin) / margin * 100
    (path / "eye.json").write_text(json.dumps({"corner": corner["corner"], "vdd": vdd, "origin": origin,
                                               "start": start, "stop": last_bit_rx, "sampling_phase": phase}))

    # supply energy over the PRBS bits
    bits_in_window = (last_bit_rx - start) / UI
    shares = {}
    for name in SUPPLIES:
        shares[name] = energy.energy(t[window], data[f"i(vdd_{name})"][window], vdd) / bits_in_window
    data_path = shares["ser"] + shares["drv"] + shares["rx"]
    strobe_share = (shares["stb"] + shares["rxs"]) / 16

    # one master serves sixteen data bits, run at the master code that the logic locked on the model
    stages.begin("master energy")
    master = dll_master.run(corner, folder, trained["master_code"], periods=1, name="lane6_master")
    master_share = master["energy_j"] / (master["periods"] * dll_master.CK_DLL_PERIOD / UI) / 16

    figures = {
        "errors": errors, "bits": prbs_compared, "bits_all": compared,
        "eye_width_ps": width * 1e12, "eye_height_mv": height * 1e3,
        "eye_height_at_sampling_mv": height_at_sampling * 1e3, "best_phase_ps": best_phase * 1e12,
        "sampling_phase_ps": phase * 1e12, "sampling_margin_ps": margin * 1e12,
        "model_sampling_margin_ps": model_margin * 1e12, "margin_disagreement_pct": disagreement,
        "slave_code": code, "master_code": trained["master_code"], "slave_k": trained["victim_k"],
        "slave_offset": trained["victim_offset"], "slave_stages": last_stage + 1,
        "slave_fall_minus_rise_ps": (context["table_fall"][code] - context["table"][code]) * 1e12,
        "model_clock_error_ps": clock_error(predicted, sampling) * 1e12,
        "data_minus_strobe_ps": timing["data_minus_strobe"] * 1e12, "flight_ps": timing["flight"] * 1e12,
        "ck1_period_ps": period * 1e12,
        "energy_without_master_pj_per_bit": (data_path + strobe_share) * 1e12,
        "energy_pj_per_bit": (data_path + strobe_share + master_share) * 1e12,
        "energy_master_pj_per_bit": master_share * 1e12,
        "lane_sim_wall_s": time.time() - started, "lane_sim_cpu_s": lane_cpu, "lane_setting": attempt,
        "cpu_s_per_lane_bit": lane_cpu / len(victim),
    }
    figures.update({f"model_{name}": value for name, value in model_figures.items()
                    if not name.startswith("cpu_") and name != "wall_s"})
    for name in SUPPLIES:
        figures[f"energy_{name}_pj_per_bit"] = shares[name] * 1e12
    stages.end()
    return figures


def lane15(corner, folder):
    vdd = corner["vdd"]
    timing = transmit_timing(corner, folder, "1p5mm")
    first_ck1 = timing["first_ck1"]
    # victim and both neighbours rise together after a long run of zeros, and fall together after a long
    # run of ones
    sent_words = [0x00] * 3 + [0xFF] * 3 + [0x00]
    victim = [(word >> index) & 1 for word in sent_words for index in range(8)]
    changes = word_change_times(first_ck1, len(sent_words))
    first_bit = timing["first_bit_tx"]
    deck = ["* overshoot over the 1.5 mm route"] + includes(corner, "tx_ser8", "chan_1p5mm")
    deck += supplies(vdd) + clock_sources(vdd) + word_sources(sent_words, changes, vdd)
    deck += transmit_side("1p5mm", vdd, [bit_edges(victim, first_bit)] * 2, strobe=False)
    deck += [f"vvref vref_src 0 {vdd / 2}", "rvref vref_src vref 200", "cvref vref 0 200f",
             "vsck sck_src 0 0", "rsck sck_src sck 1k",
             "xsa sck dq_rx vref qa qab vdd_rx 0 rx_sampler", "xsb sck dq_rx vref qb qbb vdd_rx 0 rx_sampler"]
    # the pad settles within two bits of the last edge, a word before the run ends
    tstop = first_bit + len(victim) * UI + timing["flight"]
    deck += control(["v(dq_rx)"], tstop, 2e-12, "lane15.txt", method="trap")
    path = spicerun.run("lane15", "\n".join(deck) + "\n", folder, minutes=25)
    data = waveform.read_wrdata(path / "lane15.txt")
    t, v = data["time"], data["v(dq_rx)"]
    settle = first_bit + timing["flight"]
    # settled levels two bits before the end of each long run
    low_at = settle + 22 * UI
    high_at = settle + 46 * UI
    v_low = float(np.interp(low_at, t, v))
    v_high = float(np.interp(high_at, t, v))
    window = t >= settle + 20 * UI
    return {"overshoot_pct": overshoot.overshoot_pct(t[window], v[window], v_low, v_high),
            "settled_low_mv": v_low * 1e3, "settled_high_mv": v_high * 1e3}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("lane6", "lane15"):
        sys.exit("usage: lane.py lane6|lane15")
    bench = sys.argv[1]
    corner = spicerun.environment()
    started = time.time()
    stages = Stages()
    try:
        figures = lane6(corner, corner["dir"], stages) if bench == "lane6" else lane15(corner, corner["dir"])
    except BaseException:
        stages.end("stopped")
        raise
    # lane6 runs the model in this process, so its own CPU counts too
    figures["cpu_s"] = cpu_seconds(own=True)
    figures["wall_s"] = time.time() - started
    # signoff prefixes each figure with the bench's name
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
