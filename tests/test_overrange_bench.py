"""Overrange bench measurement: the bench's own control section and figures on ideal sources with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "overrange.sp"
IDEAL = ROOT / "tests" / "cases" / "overrange_bench" / "ideal.sp"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402
import overrange_bench as overrange  # noqa: E402
from model import runs  # noqa: E402

LSB_V = 2.0 / 1024
OWN = 5.7 * (0.2 - 0.125)


def known_log(tmp_path, name, drop=None, **values):
    return known_answer.run(BENCH, IDEAL, tmp_path, name, values, drop)


def figures(tmp_path, reference, overrange_values):
    found = [runs.read_figures(known_log(tmp_path, name, **values), overrange.FIGURES)
             for name, values in (("reference", reference), ("overrange", overrange_values))]
    return overrange.figures(*found)


def test_known_residue_and_common_mode(tmp_path):
    residue, cm = figures(tmp_path, {"residue": OWN, "cm": 0.002},
                          {"residue": OWN + 1.5 * 5.7 * LSB_V, "cm": -0.002})
    assert residue == pytest.approx(1.5, abs=0.01)
    assert cm == pytest.approx(-4.0, abs=0.01)


def test_signs_follow_the_overrange_run(tmp_path):
    residue, cm = figures(tmp_path, {"residue": OWN, "cm": -0.001},
                          {"residue": OWN - 0.4 * 5.7 * LSB_V, "cm": 0.0015})
    assert residue == pytest.approx(-0.4, abs=0.01)
    assert cm == pytest.approx(2.5, abs=0.01)


def test_a_reference_that_is_not_its_own_fails(tmp_path):
    for dead in (0.0, 1.0):
        with pytest.raises(overrange.BenchError):
            figures(tmp_path, {"residue": dead, "cm": 0.0}, {"residue": OWN, "cm": 0.0})


def test_a_missing_node_fails(tmp_path):
    log = known_log(tmp_path, "missing", drop="xdut", residue=OWN, cm=0.0)
    with pytest.raises(runs.FigureError):
        runs.read_figures(log, overrange.FIGURES)


def test_the_expected_residue_follows_the_dac_level():
    assert overrange.expected_residue_v(0.2) == pytest.approx(5.7 * 0.075)
    assert overrange.expected_residue_v(-0.2) == pytest.approx(-5.7 * 0.075)
    assert overrange.expected_residue_v(0.95) == pytest.approx(5.7 * 0.075)
