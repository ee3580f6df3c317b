#!/usr/bin/env python3
"""Line table for the logic bench from a delay-line sweep on transistors."""

import argparse
import json
import math
import sys
from pathlib import Path

CODES = 1024
SEGMENT = 32


def table_from_sweep(sweep):
    """1024 rising-edge delays in ps above code 0 from a `make sweep` record.

    Every code from 0 up to the highest measured code must be present. Each code above it takes the
    delay 32 codes below it plus the last coarse step that the sweep holds whole.
    """
    delays = sweep.get("delays_s") if isinstance(sweep, dict) else None
    if not isinstance(delays, dict) or not delays:
        raise ValueError("the sweep holds no delays_s")
    try:
        measured = {int(code): float(edges[0]) * 1e12 for code, edges in delays.items()}
    except (TypeError, ValueError, IndexError) as error:
        raise ValueError(f"unreadable delay: {error}") from error
    top = max(measured)
    missing = [code for code in range(top + 1) if code not in measured]
    if missing:
        raise ValueError(f"codes {missing[:8]} are missing from the sweep")
    if any(not math.isfinite(value) for value in measured.values()):
        raise ValueError("a delay is not finite")
    if top + 1 < 2 * SEGMENT:
        raise ValueError("the sweep holds less than two segments")

    table = [measured[code] - measured[0] for code in range(top + 1)]
    last = (top + 1) // SEGMENT * SEGMENT - SEGMENT
    span = table[last] - table[last - SEGMENT]
    for code in range(top + 1, CODES):
        table.append(table[code - SEGMENT] + span)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", type=Path, help="record of make sweep, e.g. build/sweep/delay_line_ss.json")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        sweep = json.loads(arguments.sweep.read_text())
        table = table_from_sweep(sweep)
    except (OSError, ValueError) as error:
        print(f"measured table: {error}", file=sys.stderr)
        return 1
    measured = len(sweep["delays_s"])
    record = {"generator": f"python3 tb/measured_table.py {arguments.sweep} {arguments.output}",
              "source": f"make sweep on transistors, corner {sweep.get('corner')}, rising edge",
              "measured_codes": measured, "table_ps": [round(value, 4) for value in table]}
    arguments.output.write_text(json.dumps(record) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
