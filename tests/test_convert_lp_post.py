"""20 kS/s converter run figures from known logs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import convert_lp_post as post  # noqa: E402

INPUTS = [0.0, 0.5, 0.0, 0.95, -0.95, 0.7125, -0.7125, 0.475, -0.475, 0.2375, -0.2375, -0.3]
SOURCES = ["vdd", "refp", "refn", "ladp", "ladn", "vcm", "vcmi"]
LP_POWERS = [15e-6, 0.1e-6, -0.05e-6, 2e-6, -0.6e-6, 0.01e-6, -0.01e-6]
TAP_VOLTS = {0: 0.425, 3: 0.8, 6: 1.175}


def ideal(volts, gain=1.0):
    return min(max(math.floor(gain * volts / post.LSB + 512.5), 0), 1023)


def log(codes=None, inputs=INPUTS, shown=None, lp=LP_POWERS, common_mode=None, taps=None):
    """A run's log: each valid conversion's code on the edge after the one that ends it."""
    codes = [ideal(volts) for volts in inputs] if codes is None else codes
    shown = {number: post.STARTS[number] + 101 for number in post.STARTS if number not in post.WARM_UPS} \
        if shown is None else shown
    lines = ["Doing analysis at TEMP = 27.000000"]
    for number, edge in shown.items():
        time_ps = int((edge * post.CLOCK_NS + 5.3) * 1000)
        lines.append(f"biera_code {codes[number]} 2481 {time_ps} 0 4 4 4 4")
    lines += [f"vin{number}  =  {volts:.6e}" for number, volts in enumerate(inputs)]
    lines += [f"p_lp_{name}  =  {value:.6e}" for name, value in zip(SOURCES, lp)]
    common_mode = common_mode or {}
    for number in range(1, post.CONVERSIONS):
        for instant in post.INSTANTS:
            lines.append(f"ocm{number}_{instant}  =  {common_mode.get((number, instant), 0.002):.6e}")
        for tap in post.TAPS:
            volts = (taps or {}).get((tap, number), TAP_VOLTS[tap])
            lines.append(f"tap{tap}_{number}  =  {volts:.6e}")
    return "\n".join(lines)


def printed(text):
    return {name: value for name, value, _ in post.figures(text)[1]}


def test_ideal_codes_land_within_rounding():
    figures = printed(log())
    assert figures["mode_dc_error_lsb"] <= 0.5 + 1e-9
    assert figures["mode_change_error_lsb"] <= 0.5 + 1e-9
    assert figures["mode_offset_lsb"] == 0


def test_gain_of_two_in_the_mode_is_caught():
    codes = [ideal(volts, 2.0 if number in post.MODE else 1.0) for number, volts in enumerate(INPUTS)]
    figures = printed(log(codes))
    # the codes clip beyond 0.5 V, so the worst is at 0.475 V: 243.2 LSB
    assert figures["mode_dc_error_lsb"] == pytest.approx(0.475 / post.LSB, abs=1.0)


def test_one_code_off_is_found_in_either_direction():
    for number, step in [(11, 3), (11, -3), (1, 4), (1, -4)]:
        codes = [ideal(volts) for volts in INPUTS]
        codes[number] += step
        figures = printed(log(codes))
        assert abs(step) - 0.5 <= figures["mode_change_error_lsb"] <= abs(step) + 0.5
        assert figures["mode_change_worst_conversion"] == number
        assert figures["mode_dc_error_lsb"] <= 0.5 + 1e-9


def test_the_worst_mode_change_is_picked_either_way():
    for first, last, worst in [(3, -5, 11), (-5, 3, 1)]:
        codes = [ideal(volts) for volts in INPUTS]
        codes[1] += first
        codes[11] += last
        figures = printed(log(codes))
        assert figures["mode_change_error_lsb"] == pytest.approx(5.0, abs=0.5)
        assert figures["mode_change_worst_conversion"] == worst


def test_codes_are_taken_on_the_deck_s_edges():
    # 200 kS/s from edge 20, nine 20 kS/s conversions from edge 1120, and 200 kS/s again from edge 9220
    shown = {1: 221, **{number: 1221 + 1000 * (number - 2) for number in range(2, 11)}, 11: 9321}
    assert post.conversion_lines(log(shown=shown)).keys() == shown.keys()
    for edge in [9320, 9322]:
        with pytest.raises(post.BenchError, match="no conversion"):
            post.figures(log(shown=shown | {11: edge}))
    assert post.CONVERSIONS == 12 and post.STEADY == (1, 11)


def test_the_zero_code_sets_the_offset():
    codes = [ideal(volts) for volts in INPUTS]
    codes[post.ZERO] += 2
    figures = printed(log(codes))
    assert figures["mode_offset_lsb"] == 2
    assert figures["mode_dc_error_lsb"] == pytest.approx(2.0, abs=0.5)


def test_power_counts_delivered_power_only():
    figures = printed(log())
    assert figures["mode_power_uw"] == pytest.approx(15 + 0.1 + 2 + 0.01, rel=1e-6)
    # each reference's sign turned over: the ones that sank now deliver
    turned = [LP_POWERS[0], *(-value for value in LP_POWERS[1:])]
    figures = printed(log(lp=turned))
    assert figures["mode_power_uw"] == pytest.approx(15 + 0.05 + 0.6 + 0.01, rel=1e-6)
    assert post.power_uw({f"p_lp_{name}": 1e-6 * value for name, value in zip(SOURCES, [8, 1, -1, 0, 0, 0, 0])}) \
        == pytest.approx(9.0, rel=1e-9)
    assert "standby_power_uw" not in figures
    assert [name for name, _, _ in post.figures(log())[1]] == [
        "mode_dc_error_lsb", "mode_offset_lsb", "mode_change_error_lsb", "mode_change_worst_conversion",
        "mode_power_uw", "mode_out_cm_error_mv", "mode_out_cm_worst_conversion", "mode_tap_error_mv",
        "mode_tap_worst_tap", "mode_tap_worst_conversion"]


def test_common_mode_and_taps_pick_the_worst_either_way():
    for sign in (1, -1):
        common_mode = {(5, 3): sign * 0.007, (9, 2): -sign * 0.004}
        taps = {(6, 4): TAP_VOLTS[6] + sign * 0.003, (0, 8): TAP_VOLTS[0] - sign * 0.001}
        figures = printed(log(common_mode=common_mode, taps=taps))
        assert figures["mode_out_cm_error_mv"] == pytest.approx(sign * 7.0, abs=1e-6)
        assert figures["mode_out_cm_worst_conversion"] == 5
        assert figures["mode_tap_error_mv"] == pytest.approx(sign * 3.0, abs=1e-6)
        assert (figures["mode_tap_worst_tap"], figures["mode_tap_worst_conversion"]) == (6, 4)


def test_a_code_for_a_warm_up_fails():
    for warm_up in post.WARM_UPS:
        shown = {number: post.STARTS[number] + 101 for number in post.STARTS
                 if number not in post.WARM_UPS or number == warm_up}
        with pytest.raises(post.BenchError, match=f"warm-up conversion {warm_up}"):
            post.figures(log(shown=shown))


def test_a_missing_or_misplaced_code_fails():
    shown = {number: post.STARTS[number] + 101 for number in post.STARTS if number not in post.WARM_UPS}
    late = shown | {3: shown[3] + 1}
    with pytest.raises(post.BenchError, match="no conversion"):
        post.figures(log(shown=late))
    missing = {number: edge for number, edge in shown.items() if number != 11}
    with pytest.raises(post.BenchError, match="no valid code"):
        post.figures(log(shown=missing))


def test_missing_or_garbled_figures_fail():
    text = log()
    for name in ["vin11  =", "p_lp_vcmi  =", "ocm4_3  =", "tap3_11  ="]:
        cut = "\n".join(line for line in text.split("\n") if not line.startswith(name))
        with pytest.raises(post.BenchError):
            post.figures(cut)
    with pytest.raises(post.BenchError):
        post.figures(text.replace("p_lp_vdd  =  1.500000e-05", "p_lp_vdd  =  nan"))
    with pytest.raises(post.BenchError):
        post.figures(text.replace("biera_code 512 2481", "biera_code 512 x"))
