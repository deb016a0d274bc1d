"""Convert bench figures from known logs."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import convert_post as post  # noqa: E402

INPUTS = [0.0, 0.0, -0.95, 0.95, -0.823333, 0.823333, -0.696667, 0.696667, -0.57, 0.57,
          -0.443333, 0.443333, -0.316667, 0.316667, -0.19, 0.19, -0.063333, 0.063333]
POWERS = {"p_vdd": 150e-6, "p_refp": 20e-6, "p_refn": -5e-6, "p_ladp": 30e-6, "p_ladn": -9e-6,
          "p_vcm": 1e-6, "p_vcmi": 0.5e-6}


def ideal(volts, gain=1.0, offset=0):
    return min(max(math.floor(gain * volts / post.LSB + 512.5) + offset, 0), 1023)


CODES = [ideal(volts) for volts in INPUTS]


def flat_common_mode(millivolts=3.0):
    return {(number, instant): millivolts / 1000 for number in range(post.CONVERSIONS)
            if number != post.WARM_UP for instant in post.INSTANTS}


def log(codes, inputs=INPUTS, powers=POWERS, common_mode=None):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for number, code in enumerate(codes):
        if number == post.WARM_UP:
            continue
        time_ps = int((post.FIRST_EDGE_NS + post.PERIOD_NS * (number + 1) + 50) * 1000)
        lines.append(f"biera_code {code} 2481 {time_ps} 0 4 4 4 4")
    lines += [f"vin{number}            =  {volts:.6e}" for number, volts in enumerate(inputs)]
    lines += [f"{name}              =  {value:.6e}" for name, value in powers.items()]
    common_mode = flat_common_mode() if common_mode is None else common_mode
    lines += [f"ocm{number}_{instant}            =  {volts:.6e}" for (number, instant), volts in common_mode.items()]
    return "\n".join(lines)


def figures(text):
    codes, inputs, powers, _, _, _ = post.parse(text)
    worst, offset, _ = post.dc_figures(codes, inputs)
    return worst, offset, post.power_uw(powers)


def test_ideal_codes_land_within_rounding():
    worst, offset, _ = figures(log([ideal(volts) for volts in INPUTS]))
    assert worst <= 0.5 + 1e-9
    assert offset == 0


def test_gain_of_two_is_caught():
    worst, _, _ = figures(log([ideal(volts, gain=2.0) for volts in INPUTS]))
    assert worst > 100


def test_swapped_sign_is_caught():
    worst, _, _ = figures(log([ideal(-volts) for volts in INPUTS]))
    assert worst > 900


def test_one_code_off_by_three_is_the_worst_in_either_place():
    for place in (2, 17):
        codes = [ideal(volts) for volts in INPUTS]
        codes[place] += 3
        worst, _, errors = post.dc_figures(*post.parse(log(codes))[:2])
        assert 2.5 <= worst <= 3.5
        assert max(errors, key=lambda number: abs(errors[number])) == place


def test_offset_cancels_and_is_reported_with_its_sign():
    for shift in (4, -4):
        worst, offset, _ = figures(log([ideal(volts, offset=shift) for volts in INPUTS]))
        assert offset == shift
        assert worst <= 0.5 + 1e-9


def test_power_counts_supply_and_delivering_references_only():
    _, _, power = figures(log([ideal(volts) for volts in INPUTS]))
    assert power == pytest.approx(150 + 20 + 30 + 1 + 0.5)


def test_a_code_for_the_warm_up_fails():
    text = log([ideal(volts) for volts in INPUTS])
    with pytest.raises(post.BenchError):
        post.parse("biera_code 512 2481 6051000 0 4 4 4 4\n" + text)


def test_a_code_outside_the_run_fails():
    text = log([ideal(volts) for volts in INPUTS])
    with pytest.raises(post.BenchError):
        post.parse(text + "\nbiera_code 512 2481 96051000 0 4 4 4 4")


def test_missing_code_fails():
    codes = [ideal(volts) for volts in INPUTS][:-1]
    with pytest.raises(post.BenchError):
        figures(log(codes))


def test_missing_power_fails():
    powers = dict(POWERS)
    del powers["p_ladp"]
    with pytest.raises(post.BenchError):
        figures(log([ideal(volts) for volts in INPUTS], powers=powers))


def test_garbled_lines_fail():
    text = log([ideal(volts) for volts in INPUTS])
    with pytest.raises(post.BenchError):
        post.parse(text.replace("biera_code 512", "biera_code 5x2", 1))
    with pytest.raises(post.BenchError):
        post.parse(text.replace("vin3            =  9.5", "vin3            =  nine", 1))


def with_word(line, index, word):
    words = line.split()
    words[index] = word
    return " ".join(words)


def test_overrange_flags_are_read_by_conversion():
    text = log([ideal(volts) for volts in INPUTS])
    lines = text.split("\n")
    third = next(index for index, line in enumerate(lines) if line.startswith("biera_code"))
    lines[third + 1] = with_word(lines[third + 1], 4, "1")
    flags = post.parse("\n".join(lines))[4]
    assert flags[2] and not flags[1] and not flags[3]
    assert sorted(flags) == list(range(1, post.CONVERSIONS))


def test_a_code_line_without_its_flag_fails():
    text = log([ideal(volts) for volts in INPUTS])
    line = next(line for line in text.split("\n") if line.startswith("biera_code"))
    words = line.split()
    for garbled in (" ".join(words[:4] + words[5:]), with_word(line, 4, "2"), with_word(line, 4, "x"), line + " 0"):
        with pytest.raises(post.BenchError):
            post.parse(text.replace(line, garbled))


def test_decisions_are_read_and_must_form_the_estimate():
    text = log([ideal(volts) for volts in INPUTS])
    line = next(line for line in text.split("\n") if line.startswith("biera_code"))
    # 2048 x 1 + 359 x 3 + 63 x (-7) + 11 x 5 = 2739, decisions 4 5 0 6
    lines = post.parse(text.replace(line, with_word(with_word(with_word(with_word(with_word(
        line, 2, "2739"), 5, "4"), 6, "5"), 7, "0"), 8, "6")))[5]
    assert lines[1].ones == (4, 5, 0, 6) and lines[1].estimate == 2739
    assert lines[2].ones == (4, 4, 4, 4) and lines[2].estimate == 2481
    for index, word in ((2, "2482"), (8, "5"), (5, "8"), (6, "-1")):
        with pytest.raises(post.BenchError):
            post.parse(text.replace(line, with_word(line, index, word)))


def test_zero_conversion_must_be_at_zero():
    inputs = list(INPUTS)
    inputs[post.ZERO] = 0.1
    with pytest.raises(post.BenchError):
        figures(log([ideal(volts) for volts in inputs], inputs=inputs))


def test_script_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "convert_post.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0


def test_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(log([ideal(volts) for volts in INPUTS]))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "convert_post.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "dc_error_lsb = " in done.stdout
    assert "offset_lsb = 0" in done.stdout
    assert "analog_power_uw = 201.50" in done.stdout
    assert "out_cm_error_mv = 3.00" in done.stdout


def test_common_mode_error_is_the_largest_in_size_with_its_sign():
    for low, high in ((-0.012, 0.004), (0.004, -0.012)):
        common_mode = flat_common_mode(1.0)
        common_mode[3, 2] = low
        common_mode[17, 4] = high
        error, where = post.common_mode_error_mv(post.parse(log(CODES, common_mode=common_mode))[3])
        assert error == pytest.approx(-12.0)
        assert where == ((3, 2) if low < high else (17, 4))


def test_common_mode_error_in_millivolts():
    error, _ = post.common_mode_error_mv(post.parse(log(CODES, common_mode=flat_common_mode(7.5)))[3])
    assert error == pytest.approx(7.5)


def test_missing_common_mode_fails():
    common_mode = flat_common_mode()
    del common_mode[9, 3]
    with pytest.raises(post.BenchError):
        post.common_mode_error_mv(post.parse(log(CODES, common_mode=common_mode))[3])


def test_garbled_common_mode_fails():
    with pytest.raises(post.BenchError):
        post.parse(log(CODES).replace("ocm5_3            =  3", "ocm5_3            =  three", 1))
