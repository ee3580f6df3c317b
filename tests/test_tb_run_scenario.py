import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import run_scenario  # noqa: E402
from benches import logic  # noqa: E402


def test_garbled_scenario_is_refused_before_any_build(tmp_path):
    scenario = tmp_path / "scenario.json"
    scenario.write_text(json.dumps({"period_ps": 250.0}))
    assert run_scenario.main([str(scenario), str(tmp_path / "result.json"), "--build", str(tmp_path / "b")]) == 2
    assert not (tmp_path / "b").exists()
    assert not (tmp_path / "result.json").exists()


def test_missing_or_broken_file_is_refused(tmp_path):
    assert run_scenario.main([str(tmp_path / "none.json"), str(tmp_path / "result.json")]) == 2
    broken = tmp_path / "broken.json"
    broken.write_text("{")
    assert run_scenario.main([str(broken), str(tmp_path / "result.json")]) == 2


def test_trace_ends_on_the_trained_codes(tmp_path):
    scenario = tmp_path / "scenario.json"
    scenario.write_text(json.dumps(logic.scenario("tt")))
    result, trace = tmp_path / "result.json", tmp_path / "trace.csv"
    # the cocotb runner takes itself to be under pytest while PYTEST_CURRENT_TEST is set, and then
    # refuses a relative results file, so the runner runs as the benches call it, without that variable
    environment = {name: value for name, value in os.environ.items() if name != "PYTEST_CURRENT_TEST"}
    subprocess.run([sys.executable, str(run_scenario.HERE / "run_scenario.py"), str(scenario), str(result),
                    "--build", str(tmp_path / "build"), "--trace", str(trace)], check=True, timeout=600,
                   capture_output=True, env=environment)
    answer = json.loads(result.read_text())
    lines = [line.split(",") for line in trace.read_text().splitlines()]
    column = {name: index for index, name in enumerate(lines[0])}
    rows = [[int(value) for value in line] for line in lines[1:]]

    assert sum(row[column["train_busy"]] for row in rows) == answer["train_word_clocks"]
    assert rows[-1][column["master"]] == answer["master_code"]
    assert [rows[-1][column[f"pin{pin}"]] for pin in range(18)] == [pin["code"] for pin in answer["pins"]]
