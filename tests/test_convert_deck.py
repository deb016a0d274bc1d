"""Convert deck measurement: the deck's own control section on ideal sources with known answers."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "convert.sp"
IDEAL = ROOT / "tests" / "cases" / "convert_deck" / "ideal.sp"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import convert_post as post  # noqa: E402
import known_answer  # noqa: E402


def parse(tmp_path, drop=None, **values):
    text = known_answer.run(BENCH, IDEAL, tmp_path, "known", values, drop)
    _, inputs, powers, common_mode, _, _ = post.parse(text)
    return text, inputs, powers, common_mode


def test_inputs_are_read_at_each_sampling_instant(tmp_path):
    _, inputs, _, _ = parse(tmp_path, vin_first=-0.3, vin_step=0.04)
    assert sorted(inputs) == list(range(post.CONVERSIONS))
    for number, volts in inputs.items():
        assert volts == pytest.approx(-0.3 + 0.04 * number, abs=1e-4)


def test_output_common_mode_at_each_sub_adc_instant(tmp_path):
    _, _, _, common_mode = parse(tmp_path, cm_first=0.002, cm_step=0.0005, cm_instant=-0.001)
    for (number, instant), volts in common_mode.items():
        assert volts == pytest.approx(0.002 + 0.0005 * number - 0.001 * (instant - 2), abs=2e-6)
    error, where = post.common_mode_error_mv(common_mode)
    assert error == pytest.approx(1000 * (0.002 + 0.0005 * 17), abs=0.01) and where == (17, 2)
    _, _, _, common_mode = parse(tmp_path, cm_first=-0.002, cm_step=-0.0005, cm_instant=0.001)
    error, where = post.common_mode_error_mv(common_mode)
    assert error == pytest.approx(-1000 * (0.002 + 0.0005 * 17), abs=0.01) and where == (17, 2)


def test_power_counts_each_source_with_its_sign(tmp_path):
    text, _, powers, _ = parse(tmp_path, supply_ua=120, refp_ua=3, refn_ua=-2, ladp_ua=17, ladn_ua=-9,
                               vcm_ua=0.5, vcmi_ua=-0.25)
    assert powers["p_vdd"] == pytest.approx(1.8 * 120e-6, rel=1e-4)
    assert powers["p_refp"] == pytest.approx(1.2453125 * 3e-6, rel=1e-3)
    assert powers["p_refn"] == pytest.approx(-0.3546875 * 2e-6, rel=1e-3)
    assert powers["p_ladn"] == pytest.approx(-0.3546875 * 9e-6, rel=1e-3)
    assert post.power_uw(powers) == pytest.approx(1.8 * 120 + 1.2453125 * (3 + 17) + 0.8 * 0.5, rel=1e-3)
    # the references' own span at the pins, behind 50 ohm
    span = float(re.search(r"(?m)^span_v = (\S+)", text)[1])
    assert span == pytest.approx(0.890625 - 50 * 3e-6 - 50 * 2e-6, abs=1e-7)


def test_a_missing_output_fails(tmp_path):
    text = known_answer.run(BENCH, IDEAL, tmp_path, "missing", {}, "xdut")
    assert re.search(r"(?im)^error|no such vector", text)
    with pytest.raises(post.BenchError):
        post.common_mode_error_mv(post.parse(text)[3])
