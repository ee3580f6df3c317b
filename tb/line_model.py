"""Line, sampler and phase detector model that the logic bench closes its loops around."""

import math

CODES = 1024
PINS = 18
BYTES = 2
BYTE_SLICES = PINS // BYTES
INVERSION_SLOT = 4
# stream delay, in bits, of a pin sampled in the UI of its own eye; leaves room for UI moves both ways
BASE_DELAY_BITS = 16
WORD_BITS = 16
MAX_WORD_LAG = 2
MAX_DELAY_BITS = 88

UP, DOWN, WINDOW = 2, 1, 0


# pin placement as in slice_pkg
def data_slice(pin):
    """Slice of data pin `pin`, whose user bits are tx_data[16 pin +: 16]. Each byte takes nine
    neighbouring slices with its inversion slice in the middle."""
    if isinstance(pin, bool) or not isinstance(pin, int) or not 0 <= pin < 8 * BYTES:
        raise ValueError(f"no data pin {pin!r}")
    byte, bit = divmod(pin, 8)
    return BYTE_SLICES * byte + bit + (1 if bit >= INVERSION_SLOT else 0)


def inversion_slice(byte):
    if isinstance(byte, bool) or not isinstance(byte, int) or not 0 <= byte < BYTES:
        raise ValueError(f"no byte {byte!r}")
    return BYTE_SLICES * byte + INVERSION_SLOT


BUS_INVERSION_PINS = tuple(inversion_slice(byte) for byte in range(BYTES))
DATA_BITS = WORD_BITS * 8 * BYTES


class ScenarioError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ScenarioError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _table(values, name):
    if not isinstance(values, list) or len(values) != CODES:
        raise ScenarioError(f"{name} must hold {CODES} delays")
    table = [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    if table[0] != 0.0:
        raise ScenarioError(f"{name} must start at 0 ps (delays above the zero-code delay)")
    return table


def check(scenario):
    """Return a normalised copy of a scenario, or raise ScenarioError."""
    if not isinstance(scenario, dict):
        raise ScenarioError("a scenario is a JSON object")
    required = ("period_ps", "ui_ps", "master_table_ps", "replica_mismatch_ps", "dead_zone_ps", "untracked_ps",
                "u_codes", "strobe_running", "pins")
    missing = [name for name in required if name not in scenario]
    if missing:
        raise ScenarioError(f"missing fields: {', '.join(missing)}")
    result = dict(scenario)
    for name in ("period_ps", "ui_ps", "replica_mismatch_ps", "dead_zone_ps", "untracked_ps"):
        result[name] = _number(scenario[name], name)
    if result["period_ps"] <= 0 or result["ui_ps"] <= 0 or result["dead_zone_ps"] < 0:
        raise ScenarioError("period_ps and ui_ps must be positive and dead_zone_ps not negative")
    result["master_table_ps"] = _table(scenario["master_table_ps"], "master_table_ps")
    result["slave_table_ps"] = _table(scenario.get("slave_table_ps", scenario["master_table_ps"]), "slave_table_ps")
    if "slave_table_fall_ps" in scenario:
        fall = scenario["slave_table_fall_ps"]
        if not isinstance(fall, list) or len(fall) != CODES:
            raise ScenarioError(f"slave_table_fall_ps must hold {CODES} delays")
        result["slave_table_fall_ps"] = [_number(value, f"slave_table_fall_ps[{index}]")
                                         for index, value in enumerate(fall)]
    else:
        result["slave_table_fall_ps"] = list(result["slave_table_ps"])
    u_codes = scenario["u_codes"]
    if isinstance(u_codes, bool) or not isinstance(u_codes, int) or not 0 <= u_codes < CODES:
        raise ScenarioError(f"u_codes must be an integer code, got {u_codes!r}")
    if not isinstance(scenario["strobe_running"], bool):
        raise ScenarioError("strobe_running must be true or false")
    pins = scenario["pins"]
    if not isinstance(pins, list) or len(pins) != PINS:
        raise ScenarioError(f"pins must hold {PINS} entries")
    result["pins"] = []
    for index, pin in enumerate(pins):
        if not isinstance(pin, dict):
            raise ScenarioError(f"pins[{index}] must be an object")
        slip = pin.get("word_slip", 0)
        if isinstance(slip, bool) or not isinstance(slip, int) or not 0 <= slip <= 15:
            raise ScenarioError(f"pins[{index}].word_slip must be an integer from 0 to 15")
        lag = pin.get("word_lag", 0)
        if isinstance(lag, bool) or not isinstance(lag, int) or not 0 <= lag <= MAX_WORD_LAG:
            raise ScenarioError(f"pins[{index}].word_lag must be an integer from 0 to {MAX_WORD_LAG}")
        inversion = pin.get("dbi", index in BUS_INVERSION_PINS)
        if inversion != (index in BUS_INVERSION_PINS):
            raise ScenarioError(f"pins[{index}].dbi must be true exactly for the bus-inversion slices "
                                f"{' and '.join(map(str, BUS_INVERSION_PINS))}")
        result["pins"].append({"skew_ps": _number(pin.get("skew_ps"), f"pins[{index}].skew_ps"),
                               "eye_width_ps": _number(pin.get("eye_width_ps"), f"pins[{index}].eye_width_ps"),
                               "word_slip": slip, "word_lag": lag, "dbi": inversion})
    result["events"] = list(scenario.get("events", []))
    for event in result["events"]:
        if not isinstance(event, dict) or event.get("type") not in ("drift", "retrain"):
            raise ScenarioError(f"unknown event {event!r}")
    return result


def wrap(value, period):
    """value folded into [-period/2, period/2)"""
    return value - period * math.floor(value / period + 0.5)


def decision(scenario, code):
    """Phase detector reading for a master code: UP (feedback early), DOWN (late) or WINDOW."""
    phase = scenario["master_table_ps"][code] - scenario["replica_mismatch_ps"]
    error = wrap(phase, scenario["period_ps"])
    if abs(error) <= scenario["dead_zone_ps"] / 2:
        return WINDOW
    return DOWN if error > 0 else UP


def sampling(scenario, pin, code, edge="rise"):
    """(centre error in ps, whole UIs from the eye of the strobe edge) for one pin at one slave code.

    The rising strobe edge samples the even bits and the falling edge, half a period and so one UI later,
    the odd ones; each takes the line's delay for its own edge.
    """
    ui = scenario["ui_ps"]
    table = scenario["slave_table_ps"] if edge == "rise" else scenario["slave_table_fall_ps"]
    sample = scenario["untracked_ps"] + table[code]
    centre = ui / 2 + scenario["pins"][pin]["skew_ps"]
    offset = sample - centre
    whole = math.floor(offset / ui + 0.5)
    return offset - whole * ui, whole


def centre_error_ps(scenario, pin, code, edge="rise"):
    return sampling(scenario, pin, code, edge)[0]


def pin_state(scenario, pin, code):
    """(outside the eye, stream delay in bits) that the testbench applies to a pin's words. A pin is
    outside when either edge samples outside its eye."""
    error, whole = sampling(scenario, pin, code)
    fall_error = sampling(scenario, pin, code, "fall")[0]
    width = scenario["pins"][pin]["eye_width_ps"]
    outside = width <= 0 or max(abs(error), abs(fall_error)) >= width / 2
    entry = scenario["pins"][pin]
    delay = BASE_DELAY_BITS + entry["word_slip"] + WORD_BITS * entry["word_lag"] - whole
    return outside, min(max(delay, 0), MAX_DELAY_BITS)


def pin_model_lines(scenario):
    lines = []
    for pin in range(PINS):
        for code in range(CODES):
            outside, delay = pin_state(scenario, pin, code)
            lines.append(f"{(int(outside) << 7) | delay:02x}")
    return lines


def master_model_lines(scenario):
    return [f"{decision(scenario, code):x}" for code in range(CODES)]


def scaled(scenario, factor):
    """Scenario with every line delay and the untracked path grown by factor (the eyes stay put)."""
    result = dict(scenario)
    result["master_table_ps"] = [value * factor for value in scenario["master_table_ps"]]
    result["slave_table_ps"] = [value * factor for value in scenario["slave_table_ps"]]
    result["slave_table_fall_ps"] = [value * factor for value in scenario["slave_table_fall_ps"]]
    result["untracked_ps"] = scenario["untracked_ps"] * factor
    return result


def closed(scenario, pin):
    """Scenario with one pin's eye shut."""
    result = dict(scenario)
    result["pins"] = [dict(entry) for entry in scenario["pins"]]
    result["pins"][pin]["eye_width_ps"] = 0.0
    return result


def lock_error_ps(scenario, code):
    """Distance of the master from one period at a code."""
    return scenario["master_table_ps"][code] - scenario["replica_mismatch_ps"] - scenario["period_ps"]


def step_ps(table, code):
    """Delay step of the code above, or below at the top of the table."""
    if code + 1 < len(table):
        return table[code + 1] - table[code]
    return table[code] - table[code - 1]


def line_table(mean_step_ps, lock_code=None, lock_fraction=0.0, period_ps=250.0, bow=0.08, spread=0.05,
               seed=1, step_at_lock_ps=None):
    """Delay table of a ladder line with a partitioned interpolator.

    Each coarse step holds 32 fine codes in two halves of 16, and each half bows by `bow` of its span
    (a sine shape, monotonic for bow below 1/(2 pi)). Coarse steps vary by `spread` from a fixed seed.
    With lock_code the table is scaled so that one period falls lock_fraction of the way from
    lock_code to the next code. With step_at_lock_ps that one step is forced to the given size.
    """
    state = seed * 2654435761 % 4294967296 or 1
    coarse = []
    for _ in range(32):
        state = (1103515245 * state + 12345) % 2147483648
        coarse.append(32.0 * (1.0 + spread * (2.0 * state / 2147483648 - 1.0)))
    table = [0.0]
    for code in range(1, CODES):
        stage, within = divmod(code, 32)
        half, leg = divmod(within, 16)
        base = sum(coarse[:stage])
        shape = leg / 16 + bow * math.sin(2 * math.pi * leg / 16)
        table.append(base + coarse[stage] * (half + shape) / 2)
    table = [value * mean_step_ps for value in table]

    def lock_point():
        return table[lock_code] + lock_fraction * (table[lock_code + 1] - table[lock_code])

    if lock_code is not None:
        table = [value * period_ps / lock_point() for value in table]
    if lock_code is not None and step_at_lock_ps is not None:
        # stretch the one step and rescale, a few rounds, so that the step and the lock point both hold
        for _ in range(6):
            shift = step_at_lock_ps - (table[lock_code + 1] - table[lock_code])
            table = [value + (shift if code > lock_code else 0.0) for code, value in enumerate(table)]
            point = lock_point()
            table = [value * period_ps / point for value in table]
    return table


def _data_byte(word, byte, ui):
    return sum(((word >> (WORD_BITS * (8 * byte + bit) + ui)) & 1) << bit for bit in range(8))


def _wire_byte(word, byte, ui):
    return sum(((word >> (WORD_BITS * data_slice(8 * byte + bit) + ui)) & 1) << bit for bit in range(8))


def _flag(word, byte, ui):
    return (word >> (WORD_BITS * inversion_slice(byte) + ui)) & 1


def inversion_faults(sent_data, encoded, enabled):
    """UIs where the encoder's choice is not the one with fewest transitions on the nine wires of a byte.

    sent_data holds one 256-bit data word a core clock, indexed by data pin, and encoded the 288-bit word
    that the lanes took in the same clock, indexed by slice. The first word only gives the wires that the
    second is judged against.
    """
    if len(sent_data) != len(encoded) or len(encoded) < 2:
        raise ValueError("inversion check needs equal lists of at least two words")
    for words, bits, name in ((sent_data, DATA_BITS, "data"), (encoded, WORD_BITS * PINS, "slice")):
        if any(isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << bits for word in words):
            raise ValueError(f"inversion check needs {name} words of {bits} bits")
    faults = 0
    last = WORD_BITS - 1
    previous = [(_wire_byte(encoded[0], byte, last), _flag(encoded[0], byte, last)) for byte in range(BYTES)]
    for data, pins in zip(sent_data[1:], encoded[1:]):
        for ui in range(WORD_BITS):
            for byte in range(BYTES):
                raw = _data_byte(data, byte, ui)
                wires = _wire_byte(pins, byte, ui)
                flag = _flag(pins, byte, ui)
                last_wires, last_flag = previous[byte]
                best = 0
                if enabled:
                    keep = bin(raw ^ last_wires).count("1") + (last_flag != 0)
                    invert = bin((raw ^ 0xff) ^ last_wires).count("1") + (last_flag != 1)
                    best = 1 if invert < keep else 0
                if flag != best or wires != raw ^ (0xff * best):
                    faults += 1
                previous[byte] = (wires, flag)
    return faults
