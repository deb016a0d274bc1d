"""Power-up bench figures from known logs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import powerup_post as post  # noqa: E402

RELEASE_US = 10.0
FIRST_EDGE_NS = 10012.5


def log(codes, release_us=RELEASE_US, millivolts=2.0):
    lines = ["Doing analysis at TEMP = 0.000000", f"release_us = {release_us:.10e}"]
    for number, code in codes.items():
        time_ps = int((FIRST_EDGE_NS + 50 * (100 * (number + 1) + 1)) * 1000)
        lines.append(f"biera_code {code} 2481 {time_ps} 0 4 4 4 4")
    lines += [f"ocm{number}_{instant}            =  {millivolts / 1000:.6e}" for number in range(3) for instant in post.INSTANTS]
    return "\n".join(lines)


def test_codes_land_on_conversions_one_and_two():
    codes, common_mode, release_ns = post.parse(log({1: 700, 2: 701}))
    assert codes == {1: 700, 2: 701}
    assert release_ns == pytest.approx(10000)
    assert len(common_mode) == 9


def test_a_code_for_the_warm_up_is_refused():
    with pytest.raises(post.BenchError, match="warm-up"):
        post.parse(log({0: 512, 1: 512}))


def test_a_late_code_is_refused():
    with pytest.raises(post.BenchError, match="no conversion"):
        post.parse(log({1: 512, 3: 512}))


def test_figures_are_printed(tmp_path):
    (tmp_path / "run.log").write_text(log({1: 700, 2: 702}, millivolts=-4.0))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "powerup_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True, check=True)
    assert "code1 = 700" in done.stdout
    assert "code2 = 702" in done.stdout
    assert "out_cm_error_mv = -4.00" in done.stdout


def test_a_missing_code_fails_the_run(tmp_path):
    (tmp_path / "run.log").write_text(log({1: 700}))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "powerup_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no code for conversions [2]" in done.stderr
