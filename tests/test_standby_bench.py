"""Standby bench measurement: the bench's own control section on known source currents and outputs."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "standby.sp"
IDEAL = ROOT / "tests" / "cases" / "standby_bench" / "ideal.sp"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import convert_bench  # noqa: E402
import known_answer  # noqa: E402

run = known_answer.deck("standby.sp", "standby_bench")

VOLTS = {"vdd": 1.8, "refp": 1.2453125, "refn": 0.3546875, "ladp": 1.2453125, "ladn": 0.3546875, "vcm": 0.8,
         "vcmi": 0.4}
# source currents in uA at 1 ms, at 10 ms and over 90 to 100 ms, of both signs in each
CURRENTS = {
    "1ms": {"vdd": 40, "refp": 2, "refn": -3, "ladp": 5, "ladn": -1, "vcm": 0.2, "vcmi": -0.3},
    "10ms": {"vdd": 6, "refp": -1, "refn": 1, "ladp": 0.5, "ladn": -0.5, "vcm": -0.1, "vcmi": 0.2},
    "late": {"vdd": 0.5, "refp": 0.03, "refn": -0.02, "ladp": 0.04, "ladn": 0.01, "vcm": -0.005, "vcmi": 0.006},
}
FIGURES = {"1ms": "standby_1ms_uw", "10ms": "standby_10ms_uw", "late": "standby_power_uw"}


def turned(currents):
    """The currents with every reference's sign turned over, the supply's kept."""
    return {when: {name: value if name == "vdd" else -value for name, value in row.items()}
            for when, row in currents.items()}


def values(currents):
    return {f"{name}_{when}": f"{value}u" for when, row in currents.items() for name, value in row.items()}


def credited_uw(row):
    """Supply power plus the power each reference delivers; a reference that sinks is not credited."""
    return VOLTS["vdd"] * row["vdd"] + sum(max(VOLTS[name] * value, 0.0) for name, value in row.items()
                                           if name != "vdd")


def test_the_credited_sum_of_known_currents(tmp_path):
    text, figures = run(tmp_path, **values(CURRENTS))
    # refn and vcm sink late, refp, ladn and vcm at 10 ms, refn, ladn and vcmi at 1 ms
    assert figures["standby_power_uw"] == pytest.approx(0.9 + 1.2453125 * 0.07 + 0.3546875 * 0.01 + 0.4 * 0.006,
                                                        rel=1e-5)
    assert figures["standby_1ms_uw"] == pytest.approx(72 + 1.2453125 * 7 + 0.8 * 0.2, rel=1e-5)
    assert figures["standby_10ms_uw"] == pytest.approx(10.8 + 0.3546875 + 1.2453125 * 0.5 + 0.4 * 0.2, rel=1e-5)
    assert not convert_bench.FAILURE.search(text)


@pytest.mark.parametrize("currents", [CURRENTS, turned(CURRENTS)], ids=["as_set", "references_turned"])
def test_each_source_and_each_time_with_its_sign(tmp_path, currents):
    _, figures = run(tmp_path, **values(currents))
    for name, volts in VOLTS.items():
        assert figures[f"p_{name}"] == pytest.approx(volts * currents["late"][name] * 1e-6, rel=1e-5)
    for when, figure in FIGURES.items():
        assert figures[figure] == pytest.approx(credited_uw(currents[when]), rel=1e-5)


@pytest.mark.parametrize("old, new, figure", [
    ("at=1m", "at=2m", "standby_1ms_uw"), ("at=1m", "at=0.5m", "standby_1ms_uw"),
    ("at=10m", "at=20m", "standby_10ms_uw"), ("at=10m", "at=5m", "standby_10ms_uw"),
    ("avg w_$source from=90m", "avg w_$source from=80m", "standby_power_uw"),
    ("standby_1ms_w*1e6", "standby_1ms_w*1e3", "standby_1ms_uw")])
def test_a_reading_off_in_time_or_scale_is_clearly_wrong(tmp_path, old, new, figure):
    bench = known_answer.shifted(BENCH, tmp_path, old, new)
    text = known_answer.run(bench, IDEAL, tmp_path, "known", values(CURRENTS))
    found = known_answer.figures(text)
    when = {figure: when for when, figure in FIGURES.items()}[figure]
    assert abs(found[figure] / credited_uw(CURRENTS[when]) - 1) > 0.5


@pytest.mark.parametrize("level, drift", [(0.81, 0.01), (0.76, -0.02)])
def test_the_output_common_mode_at_the_end(tmp_path, level, drift):
    _, figures = run(tmp_path, out_cm=level, out_drift=drift)
    assert figures["out_cm_v"] == pytest.approx(level, abs=1e-6)


@pytest.mark.parametrize("part, lost, kept", [
    (("vvcmi", "xload_vcmi"), ["p_vcmi", *FIGURES.values()], ["p_vdd", "out_cm_v"]),
    (("vvdd", "xload_vdd"), ["p_vdd", *FIGURES.values()], ["p_refp", "out_cm_v"]),
    ("xdut", ["out_cm_v"], ["p_vdd", *FIGURES.values()])])
def test_a_missing_source_or_node_fails(tmp_path, part, lost, kept):
    text, figures = run(tmp_path, drop=part)
    assert re.search(r"(?im)^error", text)
    assert convert_bench.FAILURE.search(text)
    assert not any(name in figures for name in lost)
    assert all(name in figures for name in kept)
