"""Start-up bench measurement: the bench's own control section run on ideal bias currents with known settling."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMIT_US = 10.0
STEP_US = 0.03
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402


run = known_answer.deck("startup.sp", "startup_bench")


def settled_us(start_us, tau_us):
    """Time at which ibias (1 - exp(-(t - start)/tau)) comes within 1 % of ibias."""
    return start_us + tau_us * math.log(100)


@pytest.mark.parametrize("fast, slow", [((1.5, 0.4), (48.0, 1.5)), ((3.0, 1.0), (51.5, 0.2))],
                         ids=["slow_later", "fast_later"])
def test_known_settling_on_both_ramps(tmp_path, fast, slow):
    (start, tau), (start2, tau2) = fast, slow
    _, figures = run(tmp_path, start=f"{start}u", tau=f"{tau}u", start2=f"{start2}u", tau2=f"{tau2}u")
    assert figures["startup_us"] == pytest.approx(settled_us(start, tau) - 1, abs=STEP_US)
    assert figures["startup_slow_us"] == pytest.approx(settled_us(start2, tau2) - 51, abs=STEP_US)
    assert abs(figures["startup_us"] - figures["startup_slow_us"]) > 1


def test_an_overshoot_counts_until_it_ends(tmp_path):
    # 50 % high for 3 us, then exactly settled
    _, figures = run(tmp_path, start="1.2u", tau="50n", kick="2.5u", kicklen="3u")
    assert figures["startup_us"] == pytest.approx(3.2, abs=STEP_US)
    assert figures["ibias_ua"] == pytest.approx(5.0, abs=0.001)


def test_a_slow_start_beyond_the_limit_fails(tmp_path):
    _, figures = run(tmp_path, start="6u", tau="1.2u")
    assert figures["startup_us"] == pytest.approx(settled_us(6, 1.2) - 1, abs=STEP_US)
    assert figures["startup_us"] > LIMIT_US


def test_the_slow_ramp_floors_at_zero(tmp_path):
    _, figures = run(tmp_path, start2="45u", tau2="1u")
    assert settled_us(45, 1) < 51
    assert figures["startup_slow_us"] == 0


@pytest.mark.parametrize("ibias, isupply", [(5.0, 120.0), (3.5, 75.0)])
def test_settled_currents_and_their_signs(tmp_path, ibias, isupply):
    _, figures = run(tmp_path, ibias=f"{ibias}u", isupply=f"{isupply}u")
    assert figures["ibias_ua"] == pytest.approx(ibias, abs=0.001)
    assert figures["supply_ua"] == pytest.approx(isupply, abs=0.01)


def test_a_dead_bias_fails(tmp_path):
    # with no current the bias has not started, and the bench counts the whole run
    text, figures = run(tmp_path, ibias=0)
    assert figures["startup_us"] == pytest.approx(99.0)
    assert figures["ibias_ua"] == 0
    assert not re.search(r"(?m)^Error:", text)


def test_a_dead_bias_with_a_settled_leakage_fails(tmp_path):
    # a leakage that follows the supply settles within a microsecond of the ramp, but at 30 pa it is no
    # bias current
    _, figures = run(tmp_path, ibias=0, leak="30p")
    assert figures["ibias_ua"] == pytest.approx(3e-5, rel=1e-3)
    assert figures["startup_us"] == pytest.approx(99.0)


@pytest.mark.parametrize("ibias, expected", [(1.9, 99.0), (2.1, None), (14.9, None), (15.1, 99.0)])
def test_the_live_bias_window(tmp_path, ibias, expected):
    _, figures = run(tmp_path, ibias=f"{ibias}u")
    if expected is None:
        assert figures["startup_us"] < LIMIT_US
    else:
        assert figures["startup_us"] == pytest.approx(expected)


def test_a_creeping_leakage_fails(tmp_path):
    # a leakage that is still rising at the end of the run is more than 1 % off its settled value
    # at the last sample, so the bench prints nearly the whole run
    _, figures = run(tmp_path, ibias=0, creep="30p")
    assert figures["startup_us"] == pytest.approx(99.0, abs=STEP_US)
    assert figures["startup_us"] > LIMIT_US


@pytest.mark.parametrize("source", ["vsense ", "vdd "])
def test_a_missing_fast_node_fails(tmp_path, source):
    # ngspice reports an error, which voids the run, and the print line gives no figure at all
    text, figures = run(tmp_path, drop=source)
    assert re.search(r"(?m)^Error:", text)
    assert "startup_us" not in figures


def test_a_missing_slow_node_fails(tmp_path):
    # the scan never sees the missing current move and the floor turns -51 us into 0, so only the
    # ngspice error, which voids the run, marks it
    text, figures = run(tmp_path, drop="vsense2")
    assert re.search(r"(?m)^Error: .*i\(vsense2\)", text)
    assert figures["startup_slow_us"] == 0
