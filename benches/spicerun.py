"""Running ngspice decks for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
FAILURE = re.compile(r"(^error|\berror:|fatal|aborted|singular matrix|timestep too small|"
                     r"could not find|unknown (model|subckt|parameter)|no such vector|run simulation\(s\) aborted)",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"missing environment: {' '.join(missing)}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "cap_scale": float(os.environ.get("SIGNOFF_CAP_SCALE", "1")),
        "res_scale": float(os.environ.get("SIGNOFF_RES_SCALE", "1")),
    }


def run(name, deck, folder, minutes=60):
    """Run one deck in its own folder; return the folder. Raises on any sign of a failed run."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {OSDI}\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    (folder / "status").unlink(missing_ok=True)
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    match = FAILURE.search(text)
    if match:
        raise SimulationError(f"{name}: '{match.group(0)}' in {log}")
    status = folder / "status"
    if not status.exists() or status.read_text().strip() != "done":
        raise SimulationError(f"{name}: the deck did not reach its end, see {log}")
    return folder


# the last control line of every deck, so that a run cut short is caught
FINISHED = "echo done > status"


def control(vectors, tstop, maxstep, output, method="gear", stop_digits=4):
    # short block decks use gear, because the trapezoidal rule rings to a time-step failure in rx_bit at
    # ff; the long lane decks use trap, because gear stops on a ck4 edge at ff after about 13 ns
    return [
        f".options method={method}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran 0.5p {tstop:.{stop_digits}e} 0 {maxstep:.4e} uic",
        f"wrdata {output} " + " ".join(vectors),
        FINISHED,
        ".endc",
        ".end",
    ]
