"""Open-loop gain bench measurement: the bench's own dc loop and control section on an ideal amplifier."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMIT_DB = 80.0
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402

# the real amplifier and its bias are the only lines that the ideal circuit replaces
REPLACED = (".include", ".param", "xbias")


run = known_answer.deck("core_ota_gain.sp", "ota_gain_bench", own=lambda word: not word.startswith(REPLACED))


def db(gain):
    return 20 * math.log10(gain)


@pytest.mark.parametrize("gpos, gneg", [(20e3, 14e3), (14e3, 20e3), (9e3, 18e3)])
def test_known_gains_and_the_lower_of_the_two(tmp_path, gpos, gneg):
    _, figures = run(tmp_path, gpos=gpos, gneg=gneg)
    assert figures["gain_pos_db"] == pytest.approx(db(gpos), abs=0.1)
    assert figures["gain_neg_db"] == pytest.approx(db(gneg), abs=0.1)
    assert figures["ota_gain_db"] == pytest.approx(db(min(gpos, gneg)), abs=0.1)


def test_only_the_gain_between_the_set_points_counts(tmp_path):
    # around zero and beyond 0.55 V the gain is ten times higher or lower than between 0.25 and
    # 0.55 V, so a reading at the zero set point or an absolute ratio is off by several decibels
    for glow, ghigh in ((200e3, 2e3), (2e3, 200e3)):
        _, figures = run(tmp_path, glow=glow, gpos=20e3, gneg=25e3, ghigh=ghigh)
        assert figures["gain_pos_db"] == pytest.approx(db(20e3), abs=0.1)
        assert figures["gain_neg_db"] == pytest.approx(db(25e3), abs=0.1)


def test_an_input_offset_leaves_the_incremental_gain(tmp_path):
    # 20 uV is more than the input at the 0.3 V point, so a ratio of totals would read far off
    for vos in (20e-6, -20e-6):
        _, figures = run(tmp_path, gpos=20e3, gneg=14e3, vos=vos)
        assert figures["gain_pos_db"] == pytest.approx(db(20e3), abs=0.1)
        assert figures["gain_neg_db"] == pytest.approx(db(14e3), abs=0.1)


def test_a_weak_amplifier_fails(tmp_path):
    _, figures = run(tmp_path, glow=1e3, gpos=1e3, gneg=5e3, ghigh=1e3)
    assert figures["ota_gain_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["ota_gain_db"] < LIMIT_DB


def test_a_dead_amplifier_gives_no_figure(tmp_path):
    # with both outputs at vcm the gain is zero, and db() of zero is an ngspice error
    text, figures = run(tmp_path, alive=0)
    assert "ota_gain_db" not in figures
    assert re.search(r"(?m)^Error: argument out of range for db", text)


@pytest.mark.parametrize("line", ["xdut", "bx"])
def test_a_missing_node_gives_no_figure(tmp_path, line):
    text, figures = run(tmp_path, drop=line)
    assert "ota_gain_db" not in figures
    assert re.search(r"(?m)^Error:", text)
