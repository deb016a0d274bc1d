"""A bench's own parameters and control section run on an ideal circuit whose answers are known."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def ngspice(folder, name, deck):
    """(exit code, output) of ngspice in batch mode on the deck text, written to folder/name.sp."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def run(bench, ideal, folder, name, values, drop=None, own=None):
    """ngspice's output for the ideal circuit with the given values, less its lines that start with drop.

    own picks circuit lines of the bench itself, by their first word, that the ideal circuit keeps.
    """
    text = bench.read_text()
    circuit = ideal.read_text()
    if own:
        circuit += "\n".join(line for line in text[:text.index("\n.control")].split("\n")[1:]
                             if line.split()[:1] and own(line.split()[0])) + "\n"
    if drop:
        circuit = "\n".join(line for line in circuit.split("\n") if not line.startswith(drop))
    parameters = [line for line in text.split("\n") if re.match(r"\.(cs)?param\s", line)]
    control = text[text.index("\n.control") + 1:text.index("\n.endc") + 6]
    known = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    return ngspice(folder, name, "\n".join([circuit, *parameters, known, control, ".end", ""]))[1]


def shifted(bench, folder, old, new):
    """A copy of the bench in folder with one reading moved: old, which stands once in it, written as new."""
    text = bench.read_text()
    assert text.count(old) == 1
    path = folder / "shifted.sp"
    path.write_text(text.replace(old, new))
    return path


def figures(text):
    """Every "name = number" line of an ngspice output, the last value of a name winning."""
    from model import runs

    found = {}
    for name, word, line in runs.figure_lines(text):
        try:
            found[name] = runs.number(name, word, line)
        except runs.FigureError:
            continue
    return found


def deck(bench, case, own=None, fixed=None):
    """A runner of benches/<bench> on tests/cases/<case>/ideal.sp.

    It takes (folder, drop=None, **values), the values over fixed, and gives (output, figures).
    """

    def measure(folder, drop=None, **values):
        text = run(ROOT / "benches" / bench, ROOT / "tests" / "cases" / case / "ideal.sp", folder, "known",
                   (fixed or {}) | values, drop, own)
        return text, figures(text)

    return measure
