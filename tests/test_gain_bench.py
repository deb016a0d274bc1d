"""Gain bench measurement: the bench's own control section run on an ideal output with known answers."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GAIN_MIN = 5.6715
GAIN_MAX = 5.7285
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402


run = known_answer.deck("gain.sp", "gain_bench")


def failed(text):
    return re.search(r"(?m)^Error", text) is not None


def test_known_gains_and_offset(tmp_path):
    _, figures = run(tmp_path, slope_a=5.75, slope_b=5.66, offset=0.012, offset_b=0.003)
    assert figures["gain_a"] == pytest.approx(5.75, abs=1e-4)
    assert figures["gain_b"] == pytest.approx(5.66, abs=1e-4)
    assert figures["out_offset_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["residue_gain"] == pytest.approx(5.75, abs=1e-4)


def test_negative_offset(tmp_path):
    _, figures = run(tmp_path, slope_a=5.69, slope_b=5.7, offset=-0.0085, offset_b=-0.02)
    assert figures["gain_a"] == pytest.approx(5.69, abs=1e-4)
    assert figures["gain_b"] == pytest.approx(5.7, abs=1e-4)
    assert figures["out_offset_mv"] == pytest.approx(-8.5, abs=0.01)


@pytest.mark.parametrize("slope_a, slope_b, worse", [
    (5.75, 5.68, 5.75),
    (5.66, 5.71, 5.66),
    (5.72, 5.64, 5.64),
    (5.69, 5.73, 5.73),
    (5.73, 5.66, 5.66),
    (5.66, 5.73, 5.66),
])
def test_the_array_farther_from_the_target_is_reported(tmp_path, slope_a, slope_b, worse):
    _, figures = run(tmp_path, slope_a=slope_a, slope_b=slope_b, offset=0.004)
    assert figures["residue_gain"] == pytest.approx(worse, abs=1e-4)


@pytest.mark.parametrize("stuck", [0.0, 1.8])
def test_a_dead_output_gives_an_error_and_no_gain(tmp_path, stuck):
    text, figures = run(tmp_path, live=0, stuck=stuck)
    assert failed(text)
    assert "residue_gain" not in figures


def test_an_array_b_without_gain_fails_the_row(tmp_path):
    _, figures = run(tmp_path, slope_b=1.0)
    assert figures["gain_a"] == pytest.approx(5.7, abs=1e-4)
    assert not GAIN_MIN <= figures["residue_gain"] <= GAIN_MAX


def test_a_missing_output_gives_an_error_and_fails_the_row(tmp_path):
    text, figures = run(tmp_path, drop="xdut")
    assert failed(text)
    assert not GAIN_MIN <= figures.get("residue_gain", 0.0) <= GAIN_MAX


@pytest.mark.parametrize("shift", ["-50n", "50n"])
def test_an_output_one_cycle_off_gives_an_error_and_no_gain(tmp_path, shift):
    text, figures = run(tmp_path, shift=shift)
    assert failed(text)
    assert "residue_gain" not in figures
