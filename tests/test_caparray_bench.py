"""Capacitor array bench: the whole deck, sources and control section, around an ideal biera_caparray of known capacitors."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "core_caparray.sp"
IDEAL = ROOT / "tests" / "cases" / "caparray_bench" / "ideal.sp"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import known_answer  # noqa: E402
from model import runs  # noqa: E402

HALVES = ("ap", "an", "bp", "bn")
SEGMENT_FF, SX_FF, CF_FF = 170.0, 21.25, 212.5
OWN = [f"seg{k}_{half}_ff" for half in HALVES for k in range(7)] + [f"{kind}_{half}_ff" for half in HALVES for kind in ("cs", "cf")]
TODAY = ([f"ratio_{half}" for half in HALVES] + [f"spread_{half}" for half in HALVES]
         + ["ratio_max", "ratio_min", "spread_max", "cs_ff", "cf_ff"])
FAILED = re.compile(r"(?im)^\s*error\b")


def values_of(changes):
    """Every capacitor of the ideal array in fF, the nominal ones less the changes, keyed as the ideal deck's parameters."""
    values = {f"{name}_{half}": SEGMENT_FF for half in HALVES for name in ("s0", "s1", "s2", "s3", "s4", "s5", "s6")}
    values |= {f"sx_{half}": SX_FF for half in HALVES} | {f"cf_{half}": CF_FF for half in HALVES}
    return values | changes


def run(tmp_path, changes=None, array=True):
    """(exit code, log) of the bench with the ideal array; without it, the bench alone."""
    bench = BENCH.read_text()
    known = ".param " + " ".join(f"{key}={value}" for key, value in (changes or {}).items())
    # the last .param wins, and ngspice loses one of several parameters defined twice unless more follow
    spare = ".param " + " ".join(f"spare{number}=0" for number in range(100))
    parts = [bench[:bench.rindex("\n.end")], IDEAL.read_text() if array else "", known, spare, ".end", ""]
    return known_answer.ngspice(tmp_path, "known", "\n".join(parts))


def figures(tmp_path, changes=None):
    code, text = run(tmp_path, changes)
    assert code == 0 and not FAILED.search(text), text
    return runs.read_figures(text, TODAY + OWN)


def expected(changes):
    """The figures that the bench must print for the ideal array, worked out here."""
    values, found = values_of(changes), {}
    for half in HALVES:
        segments = [values[f"s{k}_{half}"] for k in range(7)]
        cs, cf = sum(segments) + values[f"sx_{half}"], values[f"cf_{half}"]
        mean = sum(segments) / 7
        found |= {f"seg{k}_{half}_ff": segment for k, segment in enumerate(segments)}
        found |= {f"cs_{half}_ff": cs, f"cf_{half}_ff": cf, f"ratio_{half}": cs / cf,
                  f"spread_{half}": 100 * max(abs(segment - mean) for segment in segments) / mean}
    found["ratio_max"] = max(found[f"ratio_{half}"] for half in HALVES)
    found["ratio_min"] = min(found[f"ratio_{half}"] for half in HALVES)
    found["spread_max"] = max(found[f"spread_{half}"] for half in HALVES)
    found["cs_ff"] = sum(found[f"cs_{half}_ff"] for half in HALVES) / 4
    found["cf_ff"] = sum(found[f"cf_{half}_ff"] for half in HALVES) / 4
    return found


def check(found, changes, names=None):
    wanted = expected(changes)
    for name in names or wanted:
        assert found[name] == pytest.approx(wanted[name], rel=1e-5, abs=1e-6), name


def test_known_capacitances_of_each_half_array(tmp_path):
    # every capacitor of its own value, so that a swapped pin or half would show
    changes = {f"s{k}_{half}": SEGMENT_FF + 0.1 * k + 0.01 * index for index, half in enumerate(HALVES) for k in range(7)}
    changes |= {"sx_ap": 21.0, "sx_an": 21.5, "sx_bp": 20.8, "sx_bn": 22.0,
                "cf_ap": 212.0, "cf_an": 213.0, "cf_bp": 211.5, "cf_bn": 212.8}
    found = figures(tmp_path, changes)
    check(found, changes)
    # the current's sign: capacitance reads positive
    assert found["cs_ff"] > 1000 and found["cf_ff"] > 200
    assert all(found[name] > 0 for name in OWN)
    assert found["seg3_bn_ff"] == pytest.approx(SEGMENT_FF + 0.33, abs=1e-4)
    assert found["cs_ap_ff"] == pytest.approx(7 * SEGMENT_FF + 2.1 + 21.0, abs=1e-4)


@pytest.mark.parametrize("high, low", [("ap", "bn"), ("bn", "ap"), ("an", "bp"), ("bp", "an")])
def test_ratio_max_and_min_follow_the_extreme_half_arrays(tmp_path, high, low):
    changes = {f"cf_{high}": 211.0, f"cf_{low}": 214.0}
    found = figures(tmp_path, changes)
    check(found, changes, ["ratio_max", "ratio_min", f"ratio_{high}", f"ratio_{low}"])
    assert found["ratio_max"] == pytest.approx(found[f"ratio_{high}"], rel=1e-9)
    assert found["ratio_min"] == pytest.approx(found[f"ratio_{low}"], rel=1e-9)
    assert found["ratio_max"] > 5.7 > found["ratio_min"]


def test_spread_max_with_the_largest_deviation_above_the_mean(tmp_path):
    # bp's segment 2 stands 0.6 % high; an's segment 5 stands lower, but by less
    changes = {"s2_bp": 171.0, "s5_an": 169.5}
    found = figures(tmp_path, changes)
    check(found, changes, ["spread_an", "spread_bp", "spread_max"])
    assert found["spread_max"] == pytest.approx(found["spread_bp"], rel=1e-9)
    assert found["spread_max"] == pytest.approx(100 * (1.0 - 1.0 / 7) / (170 + 1.0 / 7), rel=1e-5)


def test_spread_max_with_the_largest_deviation_below_the_mean(tmp_path):
    # an's segment 5 stands 0.6 % low; ap's segments 0 and 1 stand higher, but by less
    changes = {"s5_an": 169.0, "s0_ap": 170.4, "s1_ap": 170.4}
    found = figures(tmp_path, changes)
    check(found, changes, ["spread_ap", "spread_an", "spread_max"])
    assert found["spread_max"] == pytest.approx(found["spread_an"], rel=1e-9)
    assert found["spread_max"] == pytest.approx(100 * (1.0 - 1.0 / 7) / (170 - 1.0 / 7), rel=1e-5)


def test_a_missing_array_fails(tmp_path):
    code, text = run(tmp_path, array=False)
    assert code != 0 or FAILED.search(text)
    with pytest.raises(runs.FigureError):
        runs.read_figures(text, ["ratio_max", "ratio_min", "spread_max"])


@pytest.mark.parametrize("changes, half", [
    ({"rtop_bp": 1e15}, "bp"),                                  # a top plate open
    ({"cf_an": 0}, "an"),                                       # a feedback capacitor open
    ({"s4_bn": 0}, "bn"),                                       # a segment open
    ({f"{name}_{half}": 0 for half in HALVES for name in ("s0", "s1", "s2", "s3", "s4", "s5", "s6", "sx", "cf")}, "ap"),
    ({"cf_ap": -CF_FF}, "ap"),                                  # a current of the wrong sign
])
def test_an_open_array_fails(tmp_path, changes, half):
    code, text = run(tmp_path, changes)
    assert code != 0
    assert re.search(rf"(?im)^error: half-array {half}\b", text)
    with pytest.raises(runs.FigureError):
        runs.read_figures(text, ["ratio_max", "ratio_min", "spread_max", "cs_ff", "cf_ff"])
