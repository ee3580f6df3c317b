#!/usr/bin/env python3
"""Line tables for the logic bench from a delay-line sweep on transistors, both edges."""

import argparse
import json
import math
import sys
from pathlib import Path

CODES = 1024
# chains A and B swap roles from one segment to the next, so the line repeats itself every two segments
PERIOD = 64


def tables_from_sweep(sweep):
    """Rising and falling delays of codes 0 to 1023 in ps above the rising delay of code 0, from a
    `make sweep` record whose delays_s holds [rising, falling] in seconds for each code.

    Every code from 0 up to the highest measured code must be present. Each code above it takes the
    delay 64 codes below it plus the span of the last two whole segments that the sweep holds.
    """
    delays = sweep.get("delays_s") if isinstance(sweep, dict) else None
    if not isinstance(delays, dict) or not delays:
        raise ValueError("the sweep holds no delays_s")
    try:
        measured = {int(code): (float(edges[0]) * 1e12, float(edges[1]) * 1e12) for code, edges in delays.items()}
    except (TypeError, ValueError, IndexError) as error:
        raise ValueError(f"unreadable delay: {error}") from error
    top = max(measured)
    missing = [code for code in range(top + 1) if code not in measured]
    if missing:
        raise ValueError(f"codes {missing[:8]} are missing from the sweep")
    if any(not math.isfinite(value) for edges in measured.values() for value in edges):
        raise ValueError("a delay is not finite")
    if top + 1 < 2 * PERIOD:
        raise ValueError("the sweep holds less than four segments")

    reference = measured[0][0]
    tables = []
    for edge in (0, 1):
        table = [measured[code][edge] - reference for code in range(top + 1)]
        last = (top + 1) // PERIOD * PERIOD - PERIOD
        span = table[last] - table[last - PERIOD]
        for code in range(top + 1, CODES):
            table.append(table[code - PERIOD] + span)
        tables.append(table)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", type=Path, help="record of make sweep, e.g. build/sweep/delay_line_ss.json")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        sweep = json.loads(arguments.sweep.read_text())
        rising, falling = tables_from_sweep(sweep)
    except (OSError, ValueError) as error:
        print(f"measured table: {error}", file=sys.stderr)
        return 1
    measured = len(sweep["delays_s"])
    record = {"generator": f"python3 tb/measured_table.py {arguments.sweep} {arguments.output}",
              "source": f"make sweep on transistors, corner {sweep.get('corner')}, both edges",
              "measured_codes": measured, "table_ps": [round(value, 4) for value in rising],
              "table_fall_ps": [round(value, 4) for value in falling]}
    arguments.output.write_text(json.dumps(record) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
