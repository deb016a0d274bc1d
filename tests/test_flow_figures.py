"""Flow script figures: the script's reading of the flow's reports, on a stand-in flow that writes known ones."""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

STAND_IN = """\
logs := $(WORK_HOME)/logs/sky130hd/biera_ctrl/$(FLOW_VARIANT)
finish:
\tmkdir -p $(logs)
\tcp {report} $(logs)/6_report.json
\tcp {route} $(logs)/5_2_route.log
"""


def run(tmp_path, setup, hold, violation_lines, fail=False):
    project = tmp_path / "project"
    (project / "flow").mkdir(parents=True)
    shutil.copy(ROOT / "flow" / "run.sh", project / "flow" / "run.sh")
    shutil.copy(ROOT / "flow" / "config.mk", project / "flow" / "config.mk")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    route = tmp_path / "route.log"
    route.write_text("\n".join(violation_lines) + "\n")
    flow = tmp_path / "flow_home"
    flow.mkdir()
    text = STAND_IN.format(report=report, route=route)
    (flow / "Makefile").write_text(text + ("\tfalse\n" if fail else ""))
    environment = dict(os.environ, FLOW_HOME=str(flow))
    return subprocess.run(["bash", str(project / "flow" / "run.sh")], capture_output=True, text=True, env=environment)


def figures(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def test_known_slacks_and_the_last_violation_count(tmp_path):
    done = run(tmp_path, 1.78712, -0.0421,
               ["[INFO DRT-0199]   Number of violations = 14.", "[INFO DRT-0199]   Number of violations = 0."])
    assert done.returncode == 0, done.stderr
    assert figures(done) == {"setup_slack_ns": "1.7871", "hold_slack_ns": "-0.0421", "route_violations": "0"}


def test_setup_and_hold_are_not_swapped(tmp_path):
    done = run(tmp_path, -0.25, 0.5, ["Number of violations = 3."])
    assert figures(done) == {"setup_slack_ns": "-0.2500", "hold_slack_ns": "0.5000", "route_violations": "3"}


def test_a_missing_violation_count_fails(tmp_path):
    done = run(tmp_path, 1.0, 0.1, ["detailed route finished"])
    assert done.returncode != 0
    assert "route_violations" not in done.stdout


def test_a_failed_flow_fails(tmp_path):
    done = run(tmp_path, 1.0, 0.1, ["Number of violations = 0."], fail=True)
    assert done.returncode != 0
    assert figures(done) == {}
