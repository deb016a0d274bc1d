"""Figures of the power-up bench, from its ngspice log: the first two valid codes and the output common mode."""

import os
import re
import sys
from pathlib import Path

CONVERSIONS = (1, 2)
INSTANTS = (2, 3, 4)


sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from convert_post import BenchError, conversion_lines  # noqa: E402
from model import runs  # noqa: E402


def parse(text):
    """(codes by conversion, common-mode errors by (conversion, instant), release time in ns) from the log."""
    release, common_mode = [], {}
    try:
        for name, word, line in runs.figure_lines(text):
            if name == "release_us":
                release.append(runs.number(name, word, line))
            elif match := re.fullmatch(r"ocm(\d)_(\d)", name):
                common_mode[int(match[1]), int(match[2])] = runs.number(name, word, line)
    except runs.FigureError as failure:
        raise BenchError(str(failure)) from failure
    if len(release) != 1:
        raise BenchError("the log gives no single release_us")
    release_ns = 1000 * release[0]

    codes = {number: found.code for number, found in conversion_lines(text, release_ns, CONVERSIONS).items()}
    return codes, common_mode, release_ns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"no log in {folder}")
    codes, common_mode, _ = parse(log.read_text(errors="replace"))
    missing = [number for number in CONVERSIONS if number not in codes]
    if missing:
        raise BenchError(f"no code for conversions {missing}")
    wanted = [(number, instant) for number in (0, *CONVERSIONS) for instant in INSTANTS]
    if lost := [key for key in wanted if key not in common_mode]:
        raise BenchError(f"no output common mode for (conversion, instant) {lost}")

    print("conversion  code  out_cm_less_vcm_mV at cycles 65 80 95")
    for number in (0, *CONVERSIONS):
        errors = " ".join(f"{1000 * common_mode[number, instant]:+7.2f}" for instant in INSTANTS)
        print(f"{number:10d}  {codes.get(number, '-'):>4}  {errors}")
    print(f"code1 = {codes[1]}")
    print(f"code2 = {codes[2]}")
    worst = max(INSTANTS, key=lambda instant: abs(common_mode[1, instant]))
    print(f"out_cm_error_mv = {1000 * common_mode[1, worst]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as failure:
        print(f"powerup post: {failure}", file=sys.stderr)
        sys.exit(1)
