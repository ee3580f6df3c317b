"""Routed wire of a DEF net by net, and slice_top's routed wire by kind: the user words, the broadcasts to the lanes,
the chains from lane to lane, the clock trees and the rest, each with the buffer trees that repair its nets."""

import re
import sys
from pathlib import Path

# a net's kind by what it touches; a group of nets joined through buffers takes the first kind that any member has
KINDS = ("words", "broadcasts", "chains", "clocks", "inversion", "other")
LANE_MASTER = "pin_lane"
WORD_PORTS = ("tx_data", "rx_data")
LANE_PINS = {
    "words": ("data", "aligned_word"),
    "broadcasts": ("phase", "master_valid", "master", "u", "reference_valid", "reference_phase", "prbs_select",
                   "send_prbs", "read_select", "check_pin"),
    "chains": tuple(f"{name}_{side}" for name in ("settled", "finished", "failed", "marker", "marker_phase", "read",
                                                   "check") for side in ("in", "out")),
    "clocks": ("ck1", "ck", "wck"),
}
# the instances that clock tree synthesis inserts: its buffers and its dummy loads
CLOCK_INSTANCE = re.compile(r"clk(buf|load)")
# each byte's bus-inversion encoder and decoder, by their data pins; their clock and resets belong to the trees
INVERSION_INSTANCE = re.compile(r"coding\[\d+\]\.")
INVERSION_SKIPPED_PINS = ("CLK", "RESETN", "SETN")
# a buffer joins the net on its input A to the net on its output Y
BUFFER_MASTER = re.compile(r"BUFx")
BUFFER_PINS = ("A", "Y")

WIRE_TYPES = ("ROUTED", "FIXED", "COVER", "NOSHIELD")
ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
# net options that carry no wiring, with the number of values each takes
NET_OPTIONS = {"USE": 1, "SOURCE": 1, "WEIGHT": 1, "XTALK": 1, "NONDEFAULTRULE": 1, "ORIGINAL": 1, "PATTERN": 1,
               "ESTCAP": 1, "FREQUENCY": 1, "SHIELDNET": 1, "FIXEDBUMP": 0}
NUMBER = re.compile(r"-?\d+")
TOKEN = re.compile(r'"[^"]*"|\S+')


class DefError(ValueError):
    pass


def section(text, name):
    """The entries of a DEF section as token lists, each from its '-' to its ';', checked against the count that
    the section declares."""
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DefError(f"DEF lacks a {name} section")
    entries, entry = [], None
    for token in TOKEN.findall(match.group(2)):
        if entry is None:
            if token != "-":
                raise DefError(f"unread {name} entry at {token!r}")
            entry = []
        elif token == ";":
            if not entry:
                raise DefError(f"empty {name} entry")
            entries.append(entry)
            entry = None
        else:
            entry.append(token)
    if entry is not None:
        raise DefError(f"{name} entry {entry[0] if entry else ''} does not end")
    if len(entries) != int(match.group(1)):
        raise DefError(f"{name} section declares {match.group(1)} entries and holds {len(entries)}")
    return entries


def read_point(tokens, i, previous, net):
    """A point '( x y [ext] )' at tokens[i], '*' taking the previous point's coordinate: the point and the index
    past it."""
    try:
        end = tokens.index(")", i)
    except ValueError:
        raise DefError(f"net {net}: unclosed point") from None
    values = tokens[i + 1:end]
    if len(values) not in (2, 3) or not all(NUMBER.fullmatch(value) or value == "*" for value in values[:2]) or (
            len(values) == 3 and not NUMBER.fullmatch(values[2])):
        raise DefError(f"net {net}: garbled point ( {' '.join(values)} )")
    point = []
    for axis, value in enumerate(values[:2]):
        if value == "*":
            if previous is None:
                raise DefError(f"net {net}: a path's first point repeats no earlier point")
            point.append(previous[axis])
        else:
            point.append(int(value))
    return tuple(point), end + 1


def wiring_length(tokens, i, net):
    """Length in DEF units of the wiring that starts at tokens[i] (the layer after ROUTED and its kind) and runs
    to the next option or the net's end: the sum of its segments, each from one point of a path to the next. A via
    adds no length, and neither does a patch (RECT) nor the extension of a point."""
    length, layer, previous = 0, True, None
    while i < len(tokens) and tokens[i] != "+":
        token = tokens[i]
        if layer:
            if token in ("(", ")", "NEW") or NUMBER.fullmatch(token):
                raise DefError(f"net {net}: wiring without a layer at {token!r}")
            layer, previous, i = False, None, i + 1
        elif token == "NEW":
            layer, i = True, i + 1
        elif token == "TAPER":
            i += 1
        elif token in ("TAPERRULE", "STYLE"):
            i += 2
        elif token == "MASK":
            if i + 1 >= len(tokens) or not NUMBER.fullmatch(tokens[i + 1]):
                raise DefError(f"net {net}: garbled MASK")
            i += 2
        elif token == "RECT":
            i += 3 if tokens[i + 1:i + 2] == ["MASK"] else 1
            if tokens[i:i + 1] != ["("] or tokens[i + 5:i + 6] != [")"] or not all(
                    NUMBER.fullmatch(value) for value in tokens[i + 1:i + 5]):
                raise DefError(f"net {net}: garbled RECT")
            i += 6
        elif token == "VIRTUAL":
            if tokens[i + 1:i + 2] != ["("]:
                raise DefError(f"net {net}: garbled VIRTUAL point")
            previous, i = read_point(tokens, i + 1, previous, net)
        elif token == "(":
            point, i = read_point(tokens, i, previous, net)
            if previous is not None:
                dx, dy = abs(point[0] - previous[0]), abs(point[1] - previous[1])
                if dx and dy:
                    raise DefError(f"net {net}: segment {previous} to {point} is not along an axis")
                length += dx + dy
            previous = point
        elif token == ")" or NUMBER.fullmatch(token):
            raise DefError(f"net {net}: garbled wiring at {token!r}")
        else:
            # a via at the last point, with its orientation if rotated
            if previous is None:
                raise DefError(f"net {net}: via {token} before any point")
            i += 2 if i + 1 < len(tokens) and tokens[i + 1] in ORIENTS else 1
    if layer:
        raise DefError(f"net {net}: wiring ends before its layer")
    return length, i


def read_net(entry, components):
    """Name, ports, component pins and routed length in DEF units of one NETS entry."""
    name, ports, pins, length = entry[0], [], [], 0
    i = 1
    while i < len(entry) and entry[i] == "(":
        try:
            end = entry.index(")", i)
        except ValueError:
            raise DefError(f"net {name}: unclosed connection") from None
        values = [value for value in entry[i + 1:end] if value not in ("+", "SYNTHESIZED")]
        if len(values) != 2:
            raise DefError(f"net {name}: garbled connection ( {' '.join(entry[i + 1:end])} )")
        if values[0] == "PIN":
            ports.append(values[1])
        elif values[0] not in components:
            raise DefError(f"net {name} names an unknown component {values[0]}")
        else:
            pins.append((values[0], values[1]))
        i = end + 1
    while i < len(entry):
        if entry[i] != "+" or i + 1 >= len(entry):
            raise DefError(f"net {name}: unread option at {entry[i]!r}")
        option = entry[i + 1]
        if option in WIRE_TYPES:
            part, i = wiring_length(entry, i + 2, name)
            length += part
        elif option == "PROPERTY":
            i += 2
            while i < len(entry) and entry[i] != "+":
                i += 1
        elif option in NET_OPTIONS:
            i += 2 + NET_OPTIONS[option]
            if i > len(entry):
                raise DefError(f"net {name}: option {option} lacks its value")
        else:
            raise DefError(f"net {name}: unread option {option}")
    return name, ports, pins, length


def read_def(text):
    """DEF units in a micron, components by name with their master, and nets by name with (ports, component pins,
    routed length in DEF units), from a DEF."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.MULTILINE)
    if not units:
        raise DefError("DEF lacks UNITS DISTANCE MICRONS")
    scale = int(units.group(1))
    components = {}
    for entry in section(text, "COMPONENTS"):
        if len(entry) < 2:
            raise DefError(f"garbled component {' '.join(entry)!r}")
        components[entry[0]] = entry[1]
    nets = {}
    for entry in section(text, "NETS"):
        name, ports, pins, length = read_net(entry, components)
        if name in nets:
            raise DefError(f"net {name} appears twice")
        nets[name] = (ports, pins, length)
    return scale, components, nets


def bus(name):
    """A port's or pin's name without its bit index and DEF's escapes."""
    return re.sub(r"\[\d+\]$", "", name.replace("\\", ""))


def net_kind(ports, pins, components):
    """The first kind in KINDS that a net's ports and pins give it."""
    found = set()
    if any(bus(port) in WORD_PORTS for port in ports):
        found.add("words")
    for component, pin in pins:
        if components[component] == LANE_MASTER:
            found.update(kind for kind, names in LANE_PINS.items() if bus(pin) in names)
        if CLOCK_INSTANCE.match(component.replace("\\", "")):
            found.add("clocks")
        if INVERSION_INSTANCE.match(component.replace("\\", "")) and pin not in INVERSION_SKIPPED_PINS:
            found.add("inversion")
    return next(kind for kind in KINDS if kind in found or kind == "other")


def buffer_groups(components, nets):
    """Nets joined through buffers, as a map from each net to the first net of its group."""
    parent = {name: name for name in nets}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    buffers = {}
    for name, (_, pins, _) in nets.items():
        for component, pin in pins:
            if BUFFER_MASTER.match(components[component]) and pin in BUFFER_PINS:
                buffers.setdefault(component, {})[pin] = name
    for component, ends in buffers.items():
        if len(ends) == 2:
            first, second = root(ends["A"]), root(ends["Y"])
            if first != second:
                parent[max(first, second)] = min(first, second)
    return {name: root(name) for name in nets}


def wire_by_kind(text):
    """Routed length in microns of each kind in KINDS and of the whole DEF, each buffer tree counted with the net
    that it repairs."""
    scale, components, nets = read_def(text)
    if not nets:
        raise DefError("DEF holds no net")
    groups = buffer_groups(components, nets)
    group_kind = {}
    for name, (ports, pins, _) in nets.items():
        kind, group = net_kind(ports, pins, components), groups[name]
        group_kind[group] = min(group_kind.get(group, "other"), kind, key=KINDS.index)
    # sums in whole DEF units, so that the kinds add up to the total exactly
    lengths = dict.fromkeys(KINDS, 0)
    for name, (_, _, length) in nets.items():
        lengths[group_kind[groups[name]]] += length
    total = sum(length for _, _, length in nets.values())
    assert sum(lengths.values()) == total
    return {kind: length / scale for kind, length in lengths.items()}, total / scale


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m measure.def_wire ROUTED.def")
    try:
        lengths, total = wire_by_kind(Path(argv[1]).read_text(errors="replace"))
    except (DefError, OSError) as error:
        sys.exit(f"def wire: {error}")
    for kind, length in lengths.items():
        print(f"{kind} = {length / 1000:.3f} mm")
    print(f"total = {total / 1000:.3f} mm")


if __name__ == "__main__":
    main(sys.argv)
