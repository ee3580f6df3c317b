import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import run_scenario  # noqa: E402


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
