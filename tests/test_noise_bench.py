"""Noise bench measurement: the bench's own vgain and control section on a resistor of known noise."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND_HZ = (1, 1e9)
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402


run = known_answer.deck("noise.sp", "noise_bench", own=lambda word: word == "vgain")


def filtered_noise_uv(resistance, capacitance):
    """Rms noise of a resistor across a capacitor over the bench's band, in microvolts."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    share = 2 / math.pi * (math.atan(BAND_HZ[1] / corner) - math.atan(BAND_HZ[0] / corner))
    return 1e6 * math.sqrt(BOLTZMANN * KELVIN / capacitance * share)


def test_known_noise_through_a_known_gain(tmp_path):
    _, figures = run(tmp_path, rnoise=10e3, cnoise=1e-12, gain=7.5)
    expected = filtered_noise_uv(10e3, 1e-12)
    assert figures["amp_noise_gain"] == pytest.approx(7.5, rel=1e-3)
    assert figures["amp_noise_out_uv"] == pytest.approx(7.5 * expected, rel=0.005)
    assert figures["amp_noise_in_uv"] == pytest.approx(expected, rel=0.005)


def test_input_referred_noise_does_not_follow_the_gain(tmp_path):
    # a corner of 80 mhz leaves 5 % of the power beyond 1 ghz, which the figure must leave out
    expected = filtered_noise_uv(8e3, 0.25e-12)
    for gain in (3.0, 12.0):
        _, figures = run(tmp_path, rnoise=8e3, cnoise=0.25e-12, gain=gain)
        assert figures["amp_noise_gain"] == pytest.approx(gain, rel=1e-3)
        assert figures["amp_noise_out_uv"] == pytest.approx(gain * expected, rel=0.005)
        assert figures["amp_noise_in_uv"] == pytest.approx(expected, rel=0.005)


def test_a_dead_output_fails(tmp_path):
    # no input-referred figure, and ngspice reports the division by a zero gain
    text, figures = run(tmp_path, rnoise=10e3, cnoise=1e-12, gain=0)
    assert "amp_noise_in_uv" not in figures
    assert re.search(r"(?m)^Error:", text)


def test_a_missing_output_fails(tmp_path):
    # no figure at all, and ngspice reports the missing node
    text, figures = run(tmp_path, drop="eoutp", rnoise=10e3, cnoise=1e-12, gain=7.5)
    assert not {"amp_noise_gain", "amp_noise_out_uv", "amp_noise_in_uv"} & set(figures)
    assert re.search(r"(?im)^error|no such vector", text)
