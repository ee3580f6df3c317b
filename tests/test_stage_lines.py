import ast
import io
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from benches import lane
from scripts import follow_stages

ROOT = Path(__file__).resolve().parent.parent
FOLLOWER = ROOT / "scripts" / "follow_stages.py"


def signoff_spice():
    """signoff's own reading of a log, from the installed signoff."""
    command = shutil.which("signoff")
    assert command, "signoff is not on PATH"
    home = str(Path(command).resolve().parent.parent)
    if home not in sys.path:
        sys.path.insert(0, home)
    from signoff import spice
    return spice


def lane6_stage_names():
    tree = ast.parse((ROOT / "benches" / "lane.py").read_text())
    return [node.args[0].value for node in ast.walk(tree)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "begin"
            and node.args and isinstance(node.args[0], ast.Constant)]


def stage_text(clock_values, steps):
    stream = io.StringIO()
    clock = iter(clock_values)
    stages = lane.Stages(stream=stream, clock=lambda: next(clock))
    for step in steps:
        step(stages)
    return stream.getvalue().splitlines()


# stage lines of the bench

def test_stage_lines_give_start_from_origin_and_length_of_each_stage():
    lines = stage_text([100.0, 100.2, 411.6, 412.0, 952.4], [
        lambda stages: stages.begin("block simulations, model and training"),
        lambda stages: stages.begin("transistor lane"),
        lambda stages: stages.end()])
    assert lines == ["stage block simulations, model and training: started at 0 s",
                     "stage block simulations, model and training: ended after 311 s",
                     "stage transistor lane: started at 312 s",
                     "stage transistor lane: ended after 540 s"]


def test_stopped_stage_and_end_without_a_stage():
    lines = stage_text([0.0, 10.0, 25.0], [
        lambda stages: stages.end(),
        lambda stages: stages.begin("figures"),
        lambda stages: stages.end("stopped"),
        lambda stages: stages.end("stopped")])
    assert lines == ["stage figures: started at 10 s", "stage figures: stopped after 15 s"]


@pytest.mark.parametrize("name", ["Transistor lane", "lane = 6", "lane6", "", "figures:", "figures "])
def test_stage_name_outside_lower_case_words_fails(name):
    with pytest.raises(ValueError):
        lane.Stages(stream=io.StringIO()).begin(name)


def test_unknown_stage_event_fails():
    stages = lane.Stages(stream=io.StringIO())
    stages.begin("figures")
    with pytest.raises(ValueError):
        stages.end("failed")


def test_lane6_stage_lines_are_neither_figures_nor_errors_to_signoff():
    spice = signoff_spice()
    names = lane6_stage_names()
    assert names == ["block simulations, model and training", "transistor lane", "figures", "master energy"]
    steps = [lambda stages, name=name: stages.begin(name) for name in names]
    lines = stage_text([0.0] + [1000.0 * index for index in range(1, 2 * len(names) + 1)],
                       steps + [lambda stages: stages.end("stopped")])
    assert len(lines) == 2 * len(names)
    figures = "errors = 0\neye_width_ps = 111.7\n"
    log = "\n".join(lines[:3]) + "\n" + figures + "\n".join(lines[3:]) + "\n"
    assert spice.errors(log) == []
    assert spice.every_value(log) == spice.every_value(figures) == {"errors": [0.0], "eye_width_ps": [111.7]}
    assert follow_stages.stage_lines(log.split("\n")) == lines


def test_follower_keeps_stage_lines_only():
    lines = ["stage transistor lane: started at 312 s", "stage_lane = 312", "stage transistor lane: started at 3.5 s",
             "Error: stage transistor lane: started at 312 s", "stage Transistor lane: ended after 540 s",
             "stage transistor lane: ended after 540 s", " stage figures: ended after 1 s", "stage figures: ended",
             "stage figures: stopped after 2 s"]
    assert follow_stages.stage_lines(lines) == [lines[0], lines[5], lines[8]]


# follower on synthetic logs

def writer(log, body):
    """A command that runs body with `log` as the path of its log."""
    return [sys.executable, "-c", f"import sys, time\nlog = {str(log)!r}\n{body}"]


def test_follower_shows_stage_lines_as_written_then_output_and_code(tmp_path):
    log = tmp_path / "out" / "command.log"
    body = """
import os
os.makedirs(os.path.dirname(log))
with open(log, "w") as stream:
    stream.write("stage transistor lane: started at 312 s\\nlane6_figure = 4\\n"); stream.flush(); time.sleep(0.2)
    stream.write("stage transistor lane: ended af"); stream.flush(); time.sleep(0.2)
    stream.write("ter 540 s\\nngspice noise\\nstage figures: started at 852 s")
print("summary from the command")
sys.exit(3)
"""
    out = io.StringIO()
    code = follow_stages.follow(writer(log, body), log, out=out, poll_seconds=0.02, first_polls=200)
    assert code == 3
    assert out.getvalue().splitlines() == ["stage transistor lane: started at 312 s",
                                           "stage transistor lane: ended after 540 s",
                                           "stage figures: started at 852 s", "summary from the command"]


def test_follower_skips_a_log_left_from_an_earlier_run(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("stage transistor lane: started at 312 s\n")
    old = time.time() - 3600
    os.utime(log, (old, old))
    out = io.StringIO()
    code = follow_stages.follow(writer(log, "print('done')"), log, out=out, poll_seconds=0.02, first_polls=200)
    assert code == 1
    assert out.getvalue().splitlines() == ["done", f"the command ended without writing a log at {log}"]


def test_follower_passes_the_code_of_a_command_that_fails_before_its_log(tmp_path):
    log = tmp_path / "command.log"
    out = io.StringIO()
    code = follow_stages.follow(writer(log, "print('SIGNOFF ERROR: no bench'); sys.exit(2)"), log, out=out,
                                poll_seconds=0.02, first_polls=200)
    assert code == 2
    assert out.getvalue() == "SIGNOFF ERROR: no bench\n"


def test_follower_stops_the_command_when_the_log_never_appears(tmp_path):
    log = tmp_path / "never" / "command.log"
    marker = tmp_path / "pid"
    body = f"import os\nopen({str(marker)!r}, 'w').write(str(os.getpid()))\ntime.sleep(60)"
    out = io.StringIO()
    begun = time.monotonic()
    code = follow_stages.follow(writer(log, body), log, out=out, poll_seconds=0.05, first_polls=20)
    assert code == 1
    assert time.monotonic() - begun < 20
    assert out.getvalue().splitlines()[-1] == f"no log at {log} after 20 polls; the command was stopped"
    assert not running(int(marker.read_text()))


# interrupted follower

def running(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def start_follower(tmp_path):
    log, marker = tmp_path / "command.log", tmp_path / "pid"
    body = f"""
import os, signal
def stop(number, frame):
    print(f"command stopped by signal {{number}}", flush=True)
    sys.exit(1)
signal.signal(signal.SIGTERM, stop)
open({str(marker)!r}, "w").write(str(os.getpid()))
time.sleep(60)
"""
    follower = subprocess.Popen([sys.executable, str(FOLLOWER), "--poll-seconds", "0.05", str(log), "--",
                                 *writer(log, body)], stdout=subprocess.PIPE, text=True)
    for _ in range(400):
        if marker.exists() and marker.read_text():
            return follower, int(marker.read_text())
        time.sleep(0.025)
    follower.kill()
    follower.wait()
    raise AssertionError("the command never started")


def wait_gone(pid):
    for _ in range(400):
        if not running(pid):
            return True
        time.sleep(0.025)
    return False


def test_terminated_follower_stops_its_command(tmp_path):
    follower, child = start_follower(tmp_path)
    follower.send_signal(signal.SIGTERM)
    assert follower.wait(20) == 128 + signal.SIGTERM
    assert follower.stdout.read() == f"command stopped by signal {int(signal.SIGTERM)}\n"
    follower.stdout.close()
    assert wait_gone(child)


def test_killed_follower_leaves_no_command_behind(tmp_path):
    follower, child = start_follower(tmp_path)
    follower.kill()
    follower.wait(20)
    follower.stdout.close()
    assert wait_gone(child)
