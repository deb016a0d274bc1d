"""Figures of the convert bench, from its ngspice log: DC error, offset, power and output common mode."""

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import biera_model, runs  # noqa: E402

LSB = 2.0 / 1024
CONVERSIONS = 18
WARM_UP, ZERO = 0, 1
INSTANTS = (2, 3, 4)
FIRST_EDGE_NS, PERIOD_NS = 1000.0, 5000.0

REFERENCES = ["p_refp", "p_refn", "p_ladp", "p_ladn", "p_vcm", "p_vcmi"]


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class CodeLine:
    code: int
    estimate: int
    time_ps: int
    overrange: bool
    ones: tuple


def code_line(line):
    """Code, estimate, time in ps, overrange flag and the four decisions of a "biera_code" print.

    The estimate must be the rebuild of the four decisions, as the sequencer forms it.
    """
    words = line.split()
    if (len(words) != 9 or words[0] != "biera_code" or not all(re.fullmatch(r"-?\d+", word) for word in words[1:4])
            or words[4] not in ("0", "1") or not all(re.fullmatch(r"[0-7]", word) for word in words[5:])):
        raise BenchError(f"unreadable code line: {line!r}")
    found = CodeLine(int(words[1]), int(words[2]), int(words[3]), words[4] == "1", tuple(int(word) for word in words[5:]))
    if found.estimate != biera_model.rebuild(found.ones)[0]:
        raise BenchError(f"estimate {found.estimate} is not the rebuild of decisions {found.ones}: {line!r}")
    return found


def conversion_lines(text, first_edge_ns, numbers):
    """The sequencer's code lines keyed by conversion, counted from the edge that starts conversion 0.

    The code of conversion j is shown on the edge that ends cycle 0 of conversion j + 1. A code for
    the warm-up conversion 0, for a conversion outside numbers, a second code for one conversion and
    a code outside 0 to 1023 fail.
    """
    lines = {}
    for line in text.splitlines():
        if not line.startswith("biera_code"):
            continue
        found = code_line(line)
        number = math.floor((found.time_ps / 1000 - first_edge_ns) / PERIOD_NS) - 1
        if number == WARM_UP:
            raise BenchError("a code was flagged valid for the warm-up conversion")
        if number not in numbers:
            raise BenchError(f"a code at {found.time_ps} ps belongs to no conversion of the bench")
        if number in lines:
            raise BenchError(f"two codes for conversion {number}")
        if not 0 <= found.code <= 1023:
            raise BenchError(f"code {found.code} out of range")
        lines[number] = found
    return lines


def matching_figures(text, pattern):
    """(match, value) of every "name = number" line of the log whose name matches the pattern."""
    for name, word, line in runs.figure_lines(text):
        match = re.fullmatch(pattern, name)
        if not match:
            continue
        try:
            yield match, runs.number(name, word, line)
        except runs.FigureError as failure:
            raise BenchError(str(failure)) from failure


def parse(text):
    """(codes, inputs, delivered powers, output common-mode errors, overrange flags, code lines) from the log.

    Codes, inputs, overrange flags and code lines are keyed by conversion, powers by source, and
    common-mode errors by (conversion, sub-ADC sampling instant 2 to 4).
    """
    inputs, powers, common_mode = {}, {}, {}
    lines = conversion_lines(text, FIRST_EDGE_NS, range(1, CONVERSIONS))
    codes = {number: found.code for number, found in lines.items()}
    overrange = {number: found.overrange for number, found in lines.items()}
    for match, value in matching_figures(text, r"vin(\d+)|ocm(\d+)_(\d)|p_\w+"):
        if match[1] is not None:
            inputs[int(match[1])] = value
        elif match[2] is not None:
            common_mode[int(match[2]), int(match[3])] = value
        else:
            powers[match[0]] = value
    return codes, inputs, powers, common_mode, overrange, lines


def dc_figures(codes, inputs):
    """Largest error after the zero-input code is subtracted, and the offset, both in LSB."""
    wanted = range(CONVERSIONS)
    missing = [number for number in wanted if number != WARM_UP and number not in codes or number not in inputs]
    if missing:
        raise BenchError(f"no code or input for conversions {missing}")
    if abs(inputs[ZERO]) > 1e-6:
        raise BenchError(f"conversion {ZERO} is not at zero input ({inputs[ZERO]} V)")
    zero = codes[ZERO]
    errors = {number: (codes[number] - zero) - inputs[number] / LSB
              for number in wanted if number not in (WARM_UP, ZERO)}
    worst = max(errors, key=lambda number: abs(errors[number]))
    return abs(errors[worst]), zero - 512, errors


def power_uw(powers):
    """Supply power plus what each reference delivers; a reference that sinks current is not credited."""
    missing = [name for name in ["p_vdd", *REFERENCES] if name not in powers]
    if missing:
        raise BenchError(f"no power for {missing}")
    return 1e6 * (powers["p_vdd"] + sum(max(powers[name], 0.0) for name in REFERENCES))


def common_mode_error_mv(common_mode):
    """Output common mode less vcm at the sub-ADC's sampling instants, the largest in size, with its sign."""
    wanted = [(number, instant) for number in range(CONVERSIONS) if number != WARM_UP for instant in INSTANTS]
    missing = [key for key in wanted if key not in common_mode]
    if missing:
        raise BenchError(f"no output common mode for (conversion, instant) {missing}")
    worst = max(wanted, key=lambda key: abs(common_mode[key]))
    return 1000 * common_mode[worst], worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"no log in {folder}")
    codes, inputs, powers, common_mode, overrange, _ = parse(log.read_text(errors="replace"))
    worst, offset, errors = dc_figures(codes, inputs)
    print("conversion  input_mV  code  overrange  deviation_LSB")
    for number in range(CONVERSIONS):
        deviation = f"{errors[number]:+.2f}" if number in errors else "-"
        code = codes.get(number, "-")
        flag = int(overrange[number]) if number in overrange else "-"
        print(f"{number:10d}  {1000 * inputs[number]:8.2f}  {code:>4}  {flag:>9}  {deviation}")
    print(f"dc_error_lsb = {worst:.3f}")
    print(f"offset_lsb = {offset}")
    print(f"analog_power_uw = {power_uw(powers):.2f}")
    error, (number, instant) = common_mode_error_mv(common_mode)
    print(f"out_cm_error_mv = {error:.2f}")
    print(f"worst output common mode at conversion {number}, sub-ADC sampling instant {instant}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as failure:
        print(f"convert post: {failure}", file=sys.stderr)
        sys.exit(1)
