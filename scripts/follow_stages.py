#!/usr/bin/env python3
"""Run a command, show the stage lines of the bench log that it writes while it runs, then print the
command's own output and exit with its code."""

import argparse
import contextlib
import ctypes
import os
import re
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

STAGE = re.compile(r"stage [a-z][a-z ,]*[a-z]: (started at|ended after|stopped after) \d+ s")
POLL_SECONDS = 0.5
# signoff writes the bench's log about a second after it starts, so two minutes without it mean a wrong path
FIRST_POLLS = 240
STOP_SECONDS = 60
# a file's time stamp can trail time.time() by a clock tick
STAMP_SLACK = 0.05
PR_SET_PDEATHSIG = 1


class Interrupted(Exception):
    def __init__(self, number):
        super().__init__(f"signal {number}")
        self.number = number


class Follower:
    """Complete lines added to a log since the last poll. A log last written before `since` is left from an
    earlier run and is never read, because signoff empties its folder before it starts the bench."""

    def __init__(self, path, since):
        self.path = Path(path)
        self.since = since
        self.handle = None
        self.partial = ""

    def poll(self):
        if self.handle is None:
            try:
                if self.path.stat().st_mtime < self.since:
                    return []
                self.handle = open(self.path, errors="replace", newline="")
            except FileNotFoundError:
                return []
        lines = (self.partial + self.handle.read()).split("\n")
        self.partial = lines.pop()
        return [line.rstrip("\r") for line in lines]

    def rest(self):
        """The last line, complete or not, once the writer has ended."""
        lines = self.poll()
        if self.partial:
            lines.append(self.partial.rstrip("\r"))
            self.partial = ""
        return lines

    def close(self):
        if self.handle is not None:
            self.handle.close()

    @property
    def found(self):
        return self.handle is not None


def stage_lines(lines):
    return [line for line in lines if STAGE.fullmatch(line)]


def end_with_parent(parent):
    """Run in the child before exec: a SIGTERM reaches it when the follower dies, even by SIGKILL."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0) != 0 or os.getppid() != parent:
        os._exit(125)


def stop(process, number=signal.SIGTERM):
    # SIGKILL only as a last resort, because signoff must live to stop the bench that it started in a
    # process group of its own
    with contextlib.suppress(ProcessLookupError):
        process.send_signal(number)
    try:
        process.wait(STOP_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()


def exit_code(returncode):
    return 128 - returncode if returncode < 0 else returncode


def follow(command, log, out=None, poll_seconds=POLL_SECONDS, first_polls=FIRST_POLLS):
    """Returns the command's exit code, 128 and the signal's number when interrupted, or 1 when the log
    never appeared."""
    out = out or sys.stdout
    parent = os.getpid()

    def raise_interrupted(number, _frame):
        raise Interrupted(number)

    handlers = {number: signal.signal(number, raise_interrupted)
                for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)}
    follower = Follower(log, time.time() - STAMP_SLACK)
    captured = tempfile.TemporaryFile("w+", errors="replace")
    process = None
    complaint = None
    try:
        process = subprocess.Popen(command, stdout=captured, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   preexec_fn=lambda: end_with_parent(parent))
        polls = 0
        while process.poll() is None:
            for line in stage_lines(follower.poll()):
                print(line, file=out, flush=True)
            polls += 1
            if not follower.found and polls >= first_polls:
                complaint = f"no log at {log} after {polls} polls; the command was stopped"
                stop(process)
                break
            time.sleep(poll_seconds)
        for line in stage_lines(follower.rest()):
            print(line, file=out, flush=True)
        code = exit_code(process.returncode)
    except Interrupted as signal_caught:
        for number in handlers:
            signal.signal(number, signal.SIG_IGN)
        if process is not None:
            stop(process, signal_caught.number)
        code = 128 + signal_caught.number
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)
        follower.close()

    captured.seek(0)
    out.write(captured.read())
    out.flush()
    captured.close()
    if complaint is None and code == 0 and not follower.found:
        complaint = f"the command ended without writing a log at {log}"
    if complaint:
        print(complaint, file=out, flush=True)
        return 1
    return code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the bench's log, as the command writes it")
    parser.add_argument("command", nargs="+", help="the command, after --")
    parser.add_argument("--poll-seconds", type=float, default=POLL_SECONDS)
    parser.add_argument("--first-polls", type=int, default=FIRST_POLLS,
                        help="polls without the log before the command is stopped")
    args = parser.parse_args()
    if args.poll_seconds <= 0 or args.first_polls < 1:
        parser.error("--poll-seconds must be positive and --first-polls at least 1")
    sys.exit(follow(args.command, args.log, poll_seconds=args.poll_seconds, first_polls=args.first_polls))


if __name__ == "__main__":
    main()
