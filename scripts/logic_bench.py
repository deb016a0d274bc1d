"""Logic bench: the self-checking sequencer testbench and the reset test, both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import runs  # noqa: E402

RTL = [ROOT / "rtl" / "biera_ctrl.sv", ROOT / "rtl" / "biera_clock_gate.sv"]
CASES = ROOT / "tests" / "cases" / "logic_decisions.txt"
BENCHES = {"tb_logic": ["failures"], "tb_reset": ["unknown_outputs", "reset_failures"]}
REPORTED = 20


class BenchError(Exception):
    pass


def figures(text, names):
    """The named figures that a testbench printed, each exactly once as "name = integer"."""
    found = {}
    for name, word, line in runs.figure_lines(text):
        if name not in names:
            continue
        if not re.fullmatch(r"\d+", word):
            raise BenchError(f"unreadable figure: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return found


def run(bench, folder):
    image = folder / f"{bench}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", bench, *map(str, RTL),
                            str(ROOT / "tests" / f"{bench}.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{bench} does not build:\n{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(image), f"+cases={CASES}"], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{bench} stopped with exit code {done.returncode}:\n{done.stdout[-2000:]}{done.stderr}")
    findings = [line for line in done.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in findings[:REPORTED]:
        print(f"{bench}: {line}", file=sys.stderr)
    if len(findings) > REPORTED:
        print(f"{bench}: {len(findings) - REPORTED} more in {bench}.log", file=sys.stderr)
    return figures(done.stdout, BENCHES[bench])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        logic = run("tb_logic", folder)
        reset = run("tb_reset", folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # a sequence that does not restart after reset counts as a failed check of the logic
    print(f"failures = {logic['failures'] + reset['reset_failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_failures = {reset['reset_failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
