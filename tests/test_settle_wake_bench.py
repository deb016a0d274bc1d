"""Settle bench after a wake: the bench's own control section on ideal bias currents with known answers."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import convert_bench  # noqa: E402
from model import runs  # noqa: E402
from test_settle_bench import SETTLE_WAKE, has_error  # noqa: E402

NOT_STARTED_US = 99.0
NOT_STARTED = "bias_wake_us is 99"

run = SETTLE_WAKE.run


def to_one_percent_us(tau_us, over=1.0):
    """Time after the wake at which 1 - over exp(-t/tau) comes within 1 % of its mean over 4.15 to 4.25 us."""
    left = tau_us / 0.1 * (math.exp(-4.15 / tau_us) - math.exp(-4.25 / tau_us))
    return -tau_us * math.log(left + 0.01 * abs(1 - over * left) / abs(over))


# bias current from the wake at 11.5 us

@pytest.mark.parametrize("ibias, tau_us", [(5e-6, 0.3), (12e-6, 0.12), (3e-6, 0.6)])
def test_known_bias_wake(tmp_path, ibias, tau_us):
    text, figures = run(tmp_path, ibias=ibias, tau_bias=f"{tau_us}u")
    assert figures["bias_wake_us"] == pytest.approx(to_one_percent_us(tau_us), abs=0.003)
    assert NOT_STARTED not in text
    assert not has_error(text)


@pytest.mark.parametrize("over", [3.0, -3.0])
def test_the_bias_band_holds_on_both_sides(tmp_path, over):
    # over 3 rises from twice the final value below zero, over -3 falls from four times it
    _, figures = run(tmp_path, ibias=5e-6, tau_bias="200n", over=over)
    assert figures["bias_wake_us"] == pytest.approx(to_one_percent_us(0.2, over), abs=0.003)


@pytest.mark.parametrize("kick", [0.1e-6, -0.1e-6])
def test_the_last_excursion_counts(tmp_path, kick):
    # within 1 % after 0.92 us, then 2 % off from 1.5 to 1.6 us after the wake
    _, figures = run(tmp_path, ibias=5e-6, tau_bias="200n", kick=kick)
    assert figures["bias_wake_us"] == pytest.approx(1.6, abs=0.003)


@pytest.mark.parametrize("ibias, judged", [(1.9e-6, False), (2.1e-6, True), (14.9e-6, True), (15.1e-6, False)])
def test_the_bias_window_is_two_to_fifteen_microamperes(tmp_path, ibias, judged):
    text, figures = run(tmp_path, ibias=ibias, tau_bias="300n")
    expected = to_one_percent_us(0.3) if judged else NOT_STARTED_US
    assert figures["bias_wake_us"] == pytest.approx(expected, abs=0.003)
    assert ("ibias_final is outside 2 to 15 ua: " + NOT_STARTED in text) != judged


def test_a_reversed_bias_current_fails(tmp_path):
    text, figures = run(tmp_path, ibias=-5e-6, tau_bias="300n")
    assert figures["bias_wake_us"] == pytest.approx(NOT_STARTED_US, abs=1e-6)
    assert "ibias_final is outside 2 to 15 ua: " + NOT_STARTED in text


def test_a_bias_that_never_sleeps_fails(tmp_path):
    # the current stands at its final value from the start: pd has not stopped it
    text, figures = run(tmp_path, ibias=5e-6, tau_bias="300n", over=0, asleep=5e-6)
    assert figures["bias_wake_us"] == pytest.approx(NOT_STARTED_US, abs=1e-6)
    assert "the bias ran before the wake: " + NOT_STARTED in text


@pytest.mark.parametrize("live, asleep, judged", [(5e-6, 0.03e-6, True), (5e-6, 0.07e-6, False),
                                                  (0.0, 0.07e-6, False), (20e-6, 0.0, True)])
def test_only_the_last_microsecond_before_the_wake_is_judged_asleep(tmp_path, live, asleep, judged):
    # the 1 % limit is 0.05 uA; the current while the converter runs, until 1.5 us, does not count
    text, figures = run(tmp_path, ibias=5e-6, tau_bias="300n", live=live, asleep=asleep)
    expected = to_one_percent_us(0.3) if judged else NOT_STARTED_US
    assert figures["bias_wake_us"] == pytest.approx(expected, abs=0.003)
    assert ("the bias ran before the wake: " + NOT_STARTED in text) != judged


@pytest.mark.parametrize("early", ["0.3u", "5u"])
def test_a_bias_that_wakes_early_fails(tmp_path, early):
    text, figures = run(tmp_path, ibias=5e-6, tau_bias="100n", early=early)
    assert figures["bias_wake_us"] == pytest.approx(NOT_STARTED_US, abs=1e-6)
    assert "the bias ran before the wake: " + NOT_STARTED in text


def test_a_missing_sense_source_fails(tmp_path):
    text = SETTLE_WAKE.log(tmp_path, "vsense")
    assert re.search(r"(?m)^Error: .*i\(vsense\)", text)
    assert convert_bench.FAILURE.search(text)


def test_the_convert_bench_reads_its_figures(tmp_path):
    text, _ = run(tmp_path, amp=1.0, tau="30n", late=0.2e-3, ibias=5e-6, tau_bias="300n")
    _, names = convert_bench.WAKE
    found = runs.read_figures(text, names)
    assert found["settle_error_ppm"] == pytest.approx(-200, abs=0.5)
    assert found["bias_wake_us"] == pytest.approx(to_one_percent_us(0.3), abs=0.003)
    assert not convert_bench.FAILURE.search(text)
