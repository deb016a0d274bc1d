"""Figures of the 20 kS/s converter run: DC error of the mode, mode changes and power."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from convert_post import INSTANTS, LSB, REFERENCES, BenchError, code_line, matching_figures  # noqa: E402

CLOCK_NS = 50.0

# clock edge that starts each conversion of benches/convert_lp.sp: two at 200 kS/s, zero and eight
# inputs at 20 kS/s, and one more at 200 kS/s
STARTS = {0: 20, 1: 120, **{number: 1120 + 1000 * (number - 2) for number in range(2, 11)}, 11: 9220}
WARM_UPS = (0,)
ZERO = 2
MODE = tuple(range(3, 11))
STEADY = (1, 11)
CONVERSIONS = len(STARTS)
TAPS = (0, 3, 6)


def conversion_lines(text):
    """The sequencer's code lines keyed by conversion.

    A code is shown one edge after the edge that ends its conversion. A code on any other edge, a code
    flagged valid for a warm-up, a second code for one conversion and a code outside 0 to 1023 fail.
    """
    shown_on = {start + 101: number for number, start in STARTS.items()}
    lines = {}
    for line in text.splitlines():
        if not line.startswith("biera_code"):
            continue
        found = code_line(line)
        edge = math.floor(found.time_ps / 1000 / CLOCK_NS)
        if edge not in shown_on:
            raise BenchError(f"a code at {found.time_ps} ps belongs to no conversion of the bench")
        number = shown_on[edge]
        if number in WARM_UPS:
            raise BenchError(f"a code was flagged valid for the warm-up conversion {number}")
        if number in lines:
            raise BenchError(f"two codes for conversion {number}")
        if not 0 <= found.code <= 1023:
            raise BenchError(f"code {found.code} out of range")
        lines[number] = found
    missing = [number for number in STARTS if number not in WARM_UPS and number not in lines]
    if missing:
        raise BenchError(f"no valid code for conversions {missing}")
    return lines


def parse(text):
    """(codes, inputs, powers, common-mode errors, tap voltages) of the run.

    Powers are keyed by name (p_lp_vdd, ...), common-mode errors by (conversion, sub-ADC sampling
    instant) and tap voltages by (tap, conversion).
    """
    codes = {number: found.code for number, found in conversion_lines(text).items()}
    inputs, powers, common_mode, taps = {}, {}, {}, {}
    for match, value in matching_figures(text, r"vin(\d+)|ocm(\d+)_(\d)|tap(\d)_(\d+)|p_lp_\w+"):
        if match[1] is not None:
            inputs[int(match[1])] = value
        elif match[2] is not None:
            common_mode[int(match[2]), int(match[3])] = value
        elif match[4] is not None:
            taps[int(match[4]), int(match[5])] = value
        else:
            powers[match[0]] = value
    missing = [number for number in STARTS if number not in inputs]
    if missing:
        raise BenchError(f"no input for conversions {missing}")
    if abs(inputs[ZERO]) > 1e-6:
        raise BenchError(f"conversion {ZERO} is not at zero input ({inputs[ZERO]} V)")
    return codes, inputs, powers, common_mode, taps


def errors_lsb(codes, inputs, numbers):
    """Each conversion's error after the zero-input code is subtracted, in LSB."""
    return {number: (codes[number] - codes[ZERO]) - inputs[number] / LSB for number in numbers}


def worst(values):
    """The key of the value largest in size, and that value."""
    key = max(values, key=lambda key: abs(values[key]))
    return key, values[key]


def power_uw(powers):
    """Supply power plus what each reference delivers over the 20 kS/s frames; sinking is not credited."""
    names = [f"p_lp_{name[2:]}" for name in ["p_vdd", *REFERENCES]]
    missing = [name for name in names if name not in powers]
    if missing:
        raise BenchError(f"no power for {missing}")
    return 1e6 * (powers[names[0]] + sum(max(powers[name], 0.0) for name in names[1:]))


def common_mode_error_mv(common_mode, numbers):
    """Output common mode less vcm at the sub-ADC's sampling instants of the conversions, largest in size."""
    wanted = [(number, instant) for number in numbers for instant in INSTANTS]
    missing = [key for key in wanted if key not in common_mode]
    if missing:
        raise BenchError(f"no output common mode for (conversion, instant) {missing}")
    key, value = worst({key: common_mode[key] for key in wanted})
    return 1000 * value, key


def tap_error_mv(taps, woken, steady):
    """Ladder taps at the first decision of each woken conversion, less their mean over the steady ones."""
    wanted = [(tap, number) for tap in TAPS for number in (*woken, *steady)]
    missing = [key for key in wanted if key not in taps]
    if missing:
        raise BenchError(f"no tap voltage for (tap, conversion) {missing}")
    reference = {tap: sum(taps[tap, number] for number in steady) / len(steady) for tap in TAPS}
    key, value = worst({(tap, number): taps[tap, number] - reference[tap] for tap in TAPS for number in woken})
    return 1000 * value, key


def figures(text):
    """Printed figures of the run, in order, as (name, value, format)."""
    codes, inputs, powers, common_mode, taps = parse(text)
    mode = errors_lsb(codes, inputs, MODE)
    stream = errors_lsb(codes, inputs, [number for number in codes if number != ZERO])
    _, mode_error = worst(mode)
    change_number, change_error = worst(stream)
    cm_error, (cm_number, _) = common_mode_error_mv(common_mode, (ZERO, *MODE))
    tap_error, (tap, tap_number) = tap_error_mv(taps, (ZERO, *MODE), STEADY)
    rows = [(number, inputs[number], codes.get(number), stream.get(number)) for number in STARTS]
    return rows, [
        ("mode_dc_error_lsb", abs(mode_error), ".3f"),
        ("mode_offset_lsb", codes[ZERO] - 512, "d"),
        ("mode_change_error_lsb", abs(change_error), ".3f"),
        ("mode_change_worst_conversion", change_number, "d"),
        ("mode_power_uw", power_uw(powers), ".2f"),
        ("mode_out_cm_error_mv", cm_error, ".2f"),
        ("mode_out_cm_worst_conversion", cm_number, "d"),
        ("mode_tap_error_mv", tap_error, ".3f"),
        ("mode_tap_worst_tap", tap, "d"),
        ("mode_tap_worst_conversion", tap_number, "d"),
    ]
