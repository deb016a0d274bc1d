"""Stability bench measurement: the bench's own probe, dc hold and control section on an ideal amplifier."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OWN_LINES = ("vdmp", "vdmn", "idmp", "idmn", "einp", "einn", "egate", "linp", "linn", "lgate")
BETA = 0.2
F2 = 8e6
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402

# unity-gain frequencies that put the crossover at 60 and at 45 degrees of margin with the pole at F2
FU_60 = F2 * 2 / 3
FU_45 = F2 * math.sqrt(2)
KNOBS = dict(vos=0.0, cm=0.0, dm_gain=1e6, dm_fu=FU_60, cm_gain=1e4, cm_fu=FU_45, f2=F2, vmax=1.6,
             dm_turns=0, cm_turns=0)


run = known_answer.deck("stability.sp", "stability_bench", own=OWN_LINES.__contains__, fixed=KNOBS)


def crossover(fu, f2):
    """Crossover in MHz and phase margin in degrees of fu/(jf (1 + jf/f2))."""
    ratio = math.sqrt((math.sqrt(1 + 4 * (fu / f2) ** 2) - 1) / 2)
    return ratio * f2 / 1e6, 90 - math.degrees(math.atan(ratio))


def first_pole_db(gain, fu, frequency=10):
    return -10 * math.log10(1 + (frequency * gain * BETA / fu) ** 2)


def test_known_offset_and_output_common_mode(tmp_path):
    _, figures = run(tmp_path, vos=0.002, cm=-0.003)
    assert figures["vos_mv"] == pytest.approx(2.0, abs=0.005)
    assert figures["out_cm_mv"] == pytest.approx(-3.0, abs=0.005)
    _, figures = run(tmp_path, vos=-0.0015, cm=0.0025)
    assert figures["vos_mv"] == pytest.approx(-1.5, abs=0.005)
    assert figures["out_cm_mv"] == pytest.approx(2.5, abs=0.005)


def test_open_loop_gain_at_rest_and_at_the_swing(tmp_path):
    # the first pole sits near 27 hz, so a reading at 1 hz or 100 hz is off by half a decibel or more
    _, figures = run(tmp_path)
    rest_db = 120 + first_pole_db(1e6, FU_60)
    assert figures["open_loop_gain_db"] == pytest.approx(rest_db, abs=0.02)
    assert figures["swing_vd_v"] == pytest.approx(0.8, abs=0.001)
    swing_db = rest_db + 20 * math.log10(1 - (figures["swing_vd_v"] / 1.6) ** 2)
    assert figures["open_loop_gain_swing_db"] == pytest.approx(swing_db, abs=0.02)
    assert figures["open_loop_gain_swing_db"] < figures["open_loop_gain_db"] - 2


@pytest.mark.parametrize("dm_fu, cm_fu", [(FU_60, FU_45), (FU_45, FU_60)], ids=["dm_60", "cm_60"])
def test_known_margins_and_crossovers(tmp_path, dm_fu, cm_fu):
    _, figures = run(tmp_path, dm_fu=dm_fu, cm_fu=cm_fu)
    for loop, fu in (("dm", dm_fu), ("cm", cm_fu)):
        crossover_mhz, margin_deg = crossover(fu, F2)
        assert figures[f"{loop}_phase_margin_deg"] == pytest.approx(margin_deg, abs=0.5)
        assert figures[f"{loop}_crossover_mhz"] == pytest.approx(crossover_mhz, rel=0.005)


@pytest.mark.parametrize("dm_turns, cm_turns", [(-1, 2), (2, -2), (1, -1)])
def test_whole_turns_of_phase_fold_away(tmp_path, dm_turns, cm_turns):
    _, figures = run(tmp_path, dm_turns=dm_turns, cm_turns=cm_turns)
    for loop, fu, turns in (("dm", FU_60, dm_turns), ("cm", FU_45, cm_turns)):
        _, margin_deg = crossover(fu, F2)
        assert figures[f"{loop}_phc"] == pytest.approx(margin_deg - 180 + 360 * turns, abs=0.5)
        assert figures[f"{loop}_phase_margin_deg"] == pytest.approx(margin_deg, abs=0.5)


@pytest.mark.parametrize("dead", [{"dm_gain": 2}, {"dm_gain": 0}, {"cm_gain": 0.5}])
def test_a_loop_that_never_crosses_gives_no_margin(tmp_path, dead):
    # no margin or crossover figure, and ngspice reports the failed measure, which voids the run
    text, figures = run(tmp_path, **dead)
    loop = "dm" if "dm_gain" in dead else "cm"
    assert f"{loop}_phase_margin_deg" not in figures
    assert f"{loop}_crossover_mhz" not in figures
    assert re.search(r"(?m)^Error:", text)
