"""Offset bench measurement: the bench's own control section on ideal sources with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
IDEAL = ROOT / "tests" / "cases" / "offset_bench" / "ideal.sp"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402
from model import runs  # noqa: E402


def figures(tmp_path, drop=None, **values):
    text = known_answer.run(BENCH, IDEAL, tmp_path, "known", values, drop)
    return runs.read_figures(text, runs.FIGURES["offset"])


def test_known_input_residues_and_span(tmp_path):
    found = figures(tmp_path, input=0.14693, first=0.1201, second=-0.0312, span2=0.8900, span3=0.8906)
    assert found["offset_input_v"] == pytest.approx(0.14693, abs=1e-5)
    assert found["offset_r1_v"] == pytest.approx(0.1201, abs=1e-5)
    assert found["offset_r2_v"] == pytest.approx(-0.0312, abs=1e-5)
    assert found["dac_span_v"] == pytest.approx(0.8903, abs=1e-5)


def test_signs_and_order_of_the_residues(tmp_path):
    found = figures(tmp_path, input=-0.02, first=-0.0405, second=0.0217, span2=0.8912, span3=0.8890)
    assert found["offset_input_v"] == pytest.approx(-0.02, abs=1e-5)
    assert found["offset_r1_v"] == pytest.approx(-0.0405, abs=1e-5)
    assert found["offset_r2_v"] == pytest.approx(0.0217, abs=1e-5)
    assert found["dac_span_v"] == pytest.approx(0.8901, abs=1e-5)


def test_a_missing_output_gives_no_figures(tmp_path):
    with pytest.raises(runs.FigureError):
        figures(tmp_path, drop="xdut")


def test_a_dead_output_gives_no_offsets():
    params = runs.biera_model.Parameters.ideal()
    dead = {"offset_input_v": 0.14693, "offset_r1_v": 0.0, "offset_r2_v": 0.0, "dac_span_v": 0.890625}
    with pytest.raises(runs.FigureError, match="array A"):
        runs.array_offsets(params, dead)
    railed = dict(dead, offset_r1_v=0.125, offset_r2_v=-1.2)
    with pytest.raises(runs.FigureError, match="array B"):
        runs.array_offsets(params, railed)
