"""20 kS/s convert deck measurement: the deck's own control section on ideal sources with known answers."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "convert_lp.sp"
IDEAL = ROOT / "tests" / "cases" / "convert_lp_deck" / "ideal.sp"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import convert_bench  # noqa: E402
import convert_lp_post as post  # noqa: E402
import known_answer  # noqa: E402
from test_convert_lp_post import log  # noqa: E402

SOURCES = {"vdd": 1.8, "refp": 1.2453125, "refn": 0.3546875, "ladp": 1.2453125, "ladn": 0.3546875, "vcm": 0.8,
           "vcmi": 0.4}
TAP_LEVELS = {0: (0.425, 1), 3: (0.8, 2), 6: (1.175, -1)}
INPUTS = [0.04 * (number - 2) for number in post.STARTS]


def run(tmp_path, bench=BENCH, drop=None, **values):
    """The log and its figures, the deck's control section on the ideal sources."""
    text = known_answer.run(bench, IDEAL, tmp_path, "known", values, drop)
    return text, known_answer.figures(text)


def with_codes(text, inputs):
    """The log with a sequencer's code lines for the given inputs, which the ideal circuit has not."""
    codes = [line for line in log(inputs=inputs).split("\n") if line.startswith("biera_code")]
    return text + "\n" + "\n".join(codes) + "\n"


@pytest.mark.parametrize("step", [0.04, -0.03])
def test_inputs_are_read_at_each_sampling_instant(tmp_path, step):
    text, figures = run(tmp_path, vin_step=step)
    for number in post.STARTS:
        assert figures[f"vin{number}"] == pytest.approx(step * (number - 2), abs=1e-6)
    _, inputs, _, _, _ = post.parse(with_codes(text, [step * (number - 2) for number in post.STARTS]))
    assert sorted(inputs) == list(post.STARTS)


def test_output_common_mode_at_each_sub_adc_instant(tmp_path):
    _, figures = run(tmp_path, cm_first=0.002, cm_step=0.0005, cm_instant=-0.001)
    for number in range(1, post.CONVERSIONS):
        for instant in post.INSTANTS:
            expected = 0.002 + 0.0005 * number - 0.001 * (instant - 2)
            assert figures[f"ocm{number}_{instant}"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first, step, instant, worst_mv, where", [
    (0.002, 0.0005, -0.001, 7.0, (10, 2)), (-0.002, -0.0005, 0.001, -7.0, (10, 2)),
    (0.006, -0.0005, 0.001, 7.0, (2, 4))])
def test_the_worst_common_mode_is_found_either_way(tmp_path, first, step, instant, worst_mv, where):
    # only the mode's conversions, 2 to 10, count: 11 would be worse in the first two, 1 in the third
    text, _ = run(tmp_path, cm_first=first, cm_step=step, cm_instant=instant)
    common_mode = post.parse(with_codes(text, INPUTS))[3]
    error, found = post.common_mode_error_mv(common_mode, (post.ZERO, *post.MODE))
    assert error == pytest.approx(worst_mv, abs=0.001) and found == where


@pytest.mark.parametrize("step, bow", [(0.001, 0.0), (-0.002, 0.0001)])
def test_taps_are_read_at_each_first_decision(tmp_path, step, bow):
    text, figures = run(tmp_path, tap_step=step, tap_bow=bow)
    for number in range(1, post.CONVERSIONS):
        for tap, (level, gain) in TAP_LEVELS.items():
            shift = step * number + bow * (number - 6) ** 2
            assert figures[f"tap{tap}_{number}"] == pytest.approx(level + gain * shift, abs=1e-6)
    assert sorted(post.parse(with_codes(text, INPUTS))[4]) == sorted(
        (tap, number) for tap in post.TAPS for number in range(1, post.CONVERSIONS))


# the steady mean, over conversions 1 and 11, is the shift at 6 plus 25 bow, so the woken conversion
# furthest from it is 2 or 10 by the sign of the step, and the tap is the one of the largest gain
@pytest.mark.parametrize("step, bow, gains, worst_mv, where", [
    (0.001, 0.0001, (1, 2, -1), 2 * -4.9, (3, 2)), (-0.002, 0.0001, (1, 2, -1), 2 * -8.9, (3, 10)),
    (0.001, 0.0001, (1, 2, -3), -3 * -4.9, (6, 2)), (0.001, 0.0001, (3, 2, -1), 3 * -4.9, (0, 2))])
def test_the_worst_tap_is_found_either_way(tmp_path, step, bow, gains, worst_mv, where):
    values = {"tap_step": step, "tap_bow": bow} | {f"gain{tap}": gain for tap, gain in zip(post.TAPS, gains)}
    text, _ = run(tmp_path, **values)
    taps = post.parse(with_codes(text, INPUTS))[4]
    error, found = post.tap_error_mv(taps, (post.ZERO, *post.MODE), post.STEADY)
    assert error == pytest.approx(worst_mv, abs=0.001) and found == where


@pytest.mark.parametrize("old, new, name, expected, off", [
    ("let t = tedge + samp[j]*tclk", "let t = tedge + (samp[j] + 1)*tclk", "vin5", INPUTS[5], 0.04),
    ("let t = tedge + samp[j]*tclk", "let t = tedge + (samp[j] - 1)*tclk", "vin5", INPUTS[5], 0.04),
    ("(samp[j] - 50 + 35 + 15*k)", "(samp[j] - 51 + 35 + 15*k)", "ocm5_3", 0.002 + 0.0005 * 5 - 0.001, 0.004),
    ("(samp[j] - 50 + 35 + 15*k)", "(samp[j] - 49 + 35 + 15*k)", "ocm5_3", 0.002 + 0.0005 * 5 - 0.001, 0.004),
    ("(samp[j] + 3)", "(samp[j] + 4)", "tap3_5", 0.8 + 2 * 0.001 * 5, 0.008),
    ("(samp[j] + 3)", "(samp[j] + 2)", "tap3_5", 0.8 + 2 * 0.001 * 5, 0.008),
    ("(samp[j] + 3)*tclk - 5n", "(samp[j] + 3)*tclk + 5n", "tap3_5", 0.8 + 2 * 0.001 * 5, 0.008)])
def test_a_reading_off_its_edge_is_clearly_wrong(tmp_path, old, new, name, expected, off):
    _, figures = run(tmp_path, known_answer.shifted(BENCH, tmp_path, old, new))
    assert abs(figures[name] - expected) > off


def test_power_counts_each_source_with_its_sign(tmp_path):
    lp = {"vdd": 15, "refp": 0.1, "refn": -0.05, "ladp": 2, "ladn": -0.6, "vcm": 0.01, "vcmi": -0.01}
    text, figures = run(tmp_path, **{f"{name}_lp_ua": lp[name] for name in SOURCES})
    for name, volts in SOURCES.items():
        assert figures[f"p_lp_{name}"] == pytest.approx(volts * lp[name] * 1e-6, rel=1e-4)
    assert figures["p_lp_refn"] < 0 and figures["p_lp_ladn"] < 0
    assert not any(name.startswith("p_off") for name in figures)
    powers = post.parse(with_codes(text, INPUTS))[2]
    assert post.power_uw(powers) == pytest.approx(1.8 * 15 + 1.2453125 * (0.1 + 2) + 0.8 * 0.01, rel=1e-4)

    # each reference's sign turned over, so that the ones that sank now deliver
    turned = {name: value if name == "vdd" else -value for name, value in lp.items()}
    text, figures = run(tmp_path, **{f"{name}_lp_ua": turned[name] for name in SOURCES})
    for name, volts in SOURCES.items():
        assert figures[f"p_lp_{name}"] == pytest.approx(volts * turned[name] * 1e-6, rel=1e-4)
    powers = post.parse(with_codes(text, INPUTS))[2]
    assert post.power_uw(powers) == pytest.approx(1.8 * 15 + 0.3546875 * (0.05 + 0.6) + 0.4 * 0.01, rel=1e-4)


def test_the_bench_reads_the_whole_log(tmp_path):
    text, _ = run(tmp_path)
    _, printed = post.figures(with_codes(text, INPUTS))
    found = {name: value for name, value, _ in printed}
    assert found["mode_dc_error_lsb"] <= 0.5 + 1e-9
    assert found["mode_power_uw"] == pytest.approx(1.8 * 15 + 1.2453125 * 2.1 + 0.8 * 0.01, rel=1e-4)
    assert "standby_power_uw" not in found
    assert found["mode_out_cm_error_mv"] == pytest.approx(1000 * (0.002 + 0.0005 * 10), abs=0.001)
    assert not convert_bench.FAILURE.search(text)


@pytest.mark.parametrize("part, needed", [("xdut", "ocm"), ("xsub", "tap"), (("vvcmi", "bivcmi"), "p_lp_vcmi")])
def test_a_missing_part_fails(tmp_path, part, needed):
    text, figures = run(tmp_path, drop=part)
    assert re.search(r"(?im)^error|no such vector", text)
    assert convert_bench.FAILURE.search(text)
    assert not any(name.startswith(needed) for name in figures)
    assert "vin11" in figures and "p_lp_vdd" in figures
    with pytest.raises(post.BenchError):
        post.figures(with_codes(text, INPUTS))
