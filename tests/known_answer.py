"""A bench's own parameters and control section run on an ideal circuit whose answers are known."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def run(bench, ideal, folder, name, values, drop=None):
    """ngspice's output for the ideal circuit with the given values, less its lines that start with drop."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed")
    text = bench.read_text()
    circuit = ideal.read_text()
    if drop:
        circuit = "\n".join(line for line in circuit.split("\n") if not line.startswith(drop))
    parameters = [line for line in text.split("\n") if re.match(r"\.(cs)?param\s", line)]
    control = text[text.index("\n.control") + 1:text.index("\n.endc") + 6]
    known = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    (folder / f"{name}.sp").write_text("\n".join([circuit, *parameters, known, control, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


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
