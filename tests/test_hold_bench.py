"""Hold bench measurement: the bench's own control section run on ideal sources with known answers."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LSB_V = 2.0 / 1024
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402


run = known_answer.deck("hold.sp", "hold_bench")


def residue(error_lsb, base=0.4275):
    return base + error_lsb * 5.7 * LSB_V


def test_known_step_error(tmp_path):
    _, figures = run(tmp_path, held=0.4275, step=residue(2.0), divider=-0.8, suberror=0.003)
    assert figures["hold_error_lsb"] == pytest.approx(2.0, abs=0.01)
    assert figures["subadc_hold_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["held_residue_v"] == pytest.approx(0.4275, abs=1e-4)


def test_known_switch_delays(tmp_path):
    _, figures = run(tmp_path, held=0.4275, step=0.4275, divider=-0.8, suberror=0)
    assert figures["aperture_delay_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["release_delay_ns"] == pytest.approx(2.5, abs=0.02)
    _, figures = run(tmp_path, held=0.4275, step=0.4275, divider=-0.8, suberror=0, top_delay="0.7n",
                     gate_delay="0.9n", vin_delay="3.1n", mux_delay="1.5n", sig_delay="2.9n")
    assert figures["aperture_delay_ns"] == pytest.approx(0.9, abs=0.02)
    assert figures["release_delay_ns"] == pytest.approx(3.1, abs=0.02)


def test_sign_follows_the_stepped_copy(tmp_path):
    _, figures = run(tmp_path, held=0.4275, step=residue(-0.7), divider=0.9, suberror=-0.0015)
    assert figures["hold_error_lsb"] == pytest.approx(-0.7, abs=0.01)
    assert figures["subadc_hold_error_mv"] == pytest.approx(-1.5, abs=0.01)


def test_a_held_residue_that_is_not_its_own_gives_no_figure(tmp_path):
    for dead in (0.0, 0.9):
        _, figures = run(tmp_path, held=dead, step=dead, divider=-0.8, suberror=0)
        assert "held_residue_v" in figures
        assert "hold_error_lsb" not in figures


def test_dead_comparator_gates_give_no_figure(tmp_path):
    _, figures = run(tmp_path, held=0.4275, step=0.4275, divider=0.0, suberror=0)
    assert "subadc_hold_error_mv" not in figures


def test_a_missing_copy_fails(tmp_path):
    text, figures = run(tmp_path, drop="xstep", held=0.4275, step=0.4275, divider=-0.8, suberror=0)
    assert "hold_error_lsb" not in figures
    assert re.search(r"(?i)error|no such vector", text)
