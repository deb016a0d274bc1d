"""Thresholds bench measurement: the bench's own search run on ideal comparators with known errors."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMIT_MV = 30
RESOLUTION_MV = 1.0
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402


measure = known_answer.deck("thresholds.sp", "thresholds_bench")


def run(tmp_path, errors_mv, drop=None, **values):
    values.update({f"error{index}": error / 1000 for index, error in errors_mv.items()})
    return measure(tmp_path, drop, **values)


def check(figures, errors_mv):
    for index in range(7):
        expected = errors_mv.get(index, 0.0)
        assert figures[f"cmp{index}_error_mv"] == pytest.approx(expected, abs=RESOLUTION_MV), index
    assert figures["threshold_error_mv"] == pytest.approx(max(abs(error) for error in errors_mv.values()),
                                                          abs=RESOLUTION_MV)


@pytest.mark.parametrize("path", [0, 1])
def test_known_errors_of_both_signs(tmp_path, path):
    errors_mv = {0: 12.3, 1: -7.6, 2: 0.4, 3: -21.7, 5: -3.2, 6: 27.9}
    _, figures = run(tmp_path, errors_mv, path=path)
    check(figures, errors_mv)


@pytest.mark.parametrize("path", [0, 1])
def test_errors_beyond_32_mv_are_found_by_the_wider_search(tmp_path, path):
    errors_mv = {1: 4.1, 2: 45.2, 4: -118.0, 6: -16.4}
    _, figures = run(tmp_path, errors_mv, path=path)
    check(figures, errors_mv)


@pytest.mark.parametrize("errors_mv", [
    {1: 41.3, 5: -27.6},
    {1: 27.6, 5: -41.3},
    {2: -19.4, 4: 8.8},
    {2: 8.8, 4: -19.4},
])
def test_the_largest_error_of_either_sign_is_the_worst(tmp_path, errors_mv):
    _, figures = run(tmp_path, errors_mv)
    check(figures, errors_mv)


@pytest.mark.parametrize("path", [0, 1])
@pytest.mark.parametrize("dead", [10.0, -10.0])
def test_a_comparator_that_never_switches_fails_the_row(tmp_path, path, dead):
    _, figures = run(tmp_path, {3: dead * 1000, 5: 6.5}, path=path)
    assert abs(figures["cmp3_error_mv"]) > 240
    assert figures["cmp5_error_mv"] == pytest.approx(6.5, abs=RESOLUTION_MV)
    assert figures["threshold_error_mv"] > LIMIT_MV


@pytest.mark.parametrize("late", ["-25n", "25n", "50n"])
def test_decisions_read_at_another_instant_fail_the_row(tmp_path, late):
    _, figures = run(tmp_path, {0: 12.3, 4: -5.0}, late=late)
    assert figures["cmp0_error_mv"] != pytest.approx(12.3, abs=RESOLUTION_MV)
    assert figures["cmp4_error_mv"] != pytest.approx(-5.0, abs=RESOLUTION_MV)
    assert figures["threshold_error_mv"] > LIMIT_MV


def test_a_missing_comparator_gives_an_error(tmp_path):
    text, _ = run(tmp_path, {3: 12.0}, drop="xcmp3")
    assert re.search(r"(?m)^Error: no such vector as v\(cmp3\)", text)
