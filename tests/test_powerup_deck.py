"""Power-up deck measurement: the deck's own control section on an ideal bias and outputs with known answers."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402
import powerup_post as post  # noqa: E402


run = known_answer.deck("powerup.sp", "powerup_deck")


def test_bias_current_and_its_rise(tmp_path):
    _, figures = run(tmp_path, tbias="12u")
    assert figures["release_us"] == pytest.approx(10.0)
    assert figures["ibias_ua"] == pytest.approx(4.0, rel=1e-3)
    # at the release (10 us) the overdrive is 0.8 of its final value, and 90 % of the current comes at
    # 2 us + 10 us x sqrt(0.9)
    assert figures["ibias_release_pct"] == pytest.approx(64.0, abs=0.1)
    assert figures["bias_ready_us"] == pytest.approx(2 + 10 * math.sqrt(0.9), abs=0.02)


def test_a_bias_up_before_the_release(tmp_path):
    _, figures = run(tmp_path, tbias="6u")
    assert figures["ibias_release_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["bias_ready_us"] == pytest.approx(2 + 4 * math.sqrt(0.9), abs=0.02)


def test_output_common_mode_of_each_conversion(tmp_path):
    text, _ = run(tmp_path, cm_first=0.003, cm_step=-0.001, cm_instant=0.0005)
    _, common_mode, release_ns = post.parse(text)
    assert release_ns == pytest.approx(10000)
    assert sorted(common_mode) == [(j, k) for j in range(3) for k in post.INSTANTS]
    for (number, instant), volts in common_mode.items():
        assert volts == pytest.approx(0.003 - 0.001 * number + 0.0005 * (instant - 2), abs=2e-6)


def test_a_dead_bias_gives_no_ready_time(tmp_path):
    text, figures = run(tmp_path, live=0)
    assert "bias_ready_us" not in figures
    assert re.search(r"(?im)error|failed", text)


def test_a_missing_output_fails(tmp_path):
    text, _ = run(tmp_path, drop="xdut")
    assert re.search(r"(?im)^error|no such vector", text)
    assert post.parse(text)[1] == {}
