"""Sequencer: switch ordering cycle by cycle, and the code rebuild."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl_decisions.txt"

SIGNALS = ["a_vin", "a_top", "a_amp", "a_cfr", "a_out", "a_park", "a_xv", "a_hi", "a_lo",
           "b_top", "b_amp", "b_cfr", "b_out", "b_park", "b_xv", "b_hi", "b_lo",
           "amp_rst", "out_short", "cm_share", "cm_charge",
           "mux_in", "mux_out", "c_gate", "c_sig", "c_tap", "strobe", "code_valid", "overrange", "code", "estimate",
           "amp_pd", "lad_pd"]
BUSES = {"a_hi", "a_lo", "b_hi", "b_lo"}

# closed cycles of each switch group, as the cycle schedule gives them
SCHEDULE = {
    "a_vin": [(97, 99), (0, 49)],
    "a_top": [(97, 99), (0, 49), (67, 79)],
    "a_cfr": [(97, 99), (0, 53), (67, 83)],
    "a_amp": [(55, 65), (85, 95)],
    "a_out": [(70, 80)],
    "a_park": [(67, 68)],
    "a_xv": [(55, 68), (85, 95)],
    "b_top": [(82, 99), (0, 64)],
    "b_cfr": [(82, 99), (0, 68)],
    "b_park": [(82, 99), (0, 53)],
    "b_xv": [(70, 99), (0, 53)],
    "b_out": [(55, 65)],
    "b_amp": [(70, 80)],
    "amp_rst": [(97, 99), (0, 53)],
    "out_short": [(97, 99), (0, 54), (67, 69), (82, 84)],
    "cm_share": [(97, 99), (0, 48), (52, 53), (67, 68), (82, 83)],
    "cm_charge": [(55, 65), (70, 80), (85, 95)],
    "mux_in": [(97, 99), (0, 49)],
    "mux_out": [(52, 95)],
    "c_gate": [(0, 49), (55, 64), (70, 79), (85, 94)],
    "c_sig": [(0, 49), (55, 65), (70, 80), (85, 95)],
    "c_tap": [(52, 53), (67, 68), (82, 83), (97, 98)],
    "strobe": [(53, 53), (68, 68), (83, 83), (98, 98)],
}
DAC_WINDOWS = {"a": [(55, 65, 0), (85, 95, 2)], "b": [(70, 80, 1)]}


def nodes():
    """Every node that more than one switch group touches, with those groups (name, bit)."""
    found = {
        "a_top_plate": [("a_top", None), ("a_amp", None)],
        "a_cf_plate": [("a_cfr", None), ("a_amp", None)],
        "a_extra_unit": [("a_vin", None), ("a_out", None), ("a_xv", None)],
        "b_top_plate": [("b_top", None), ("b_amp", None)],
        "b_cf_plate": [("b_cfr", None), ("b_amp", None)],
        "b_extra_unit": [("b_out", None), ("b_xv", None)],
        "amplifier_input": [("amp_rst", None), ("a_amp", None), ("b_amp", None)],
        "amplifier_output": [("out_short", None), ("a_amp", None), ("b_amp", None), ("a_out", None),
                             ("b_out", None), ("mux_out", None)],
        "signal_bus": [("mux_in", None), ("mux_out", None), ("c_sig", None)],
        "comparator_capacitor": [("c_sig", None), ("c_tap", None)],
        "cmfb_capacitor": [("cm_share", None), ("cm_charge", None)],
        "input": [("a_vin", None), ("mux_in", None)],
    }
    for bit in range(7):
        found[f"a_segment{bit}"] = [("a_vin", None), ("a_out", None), ("a_park", None), ("a_hi", bit), ("a_lo", bit)]
        found[f"b_segment{bit}"] = [("b_out", None), ("b_park", None), ("b_hi", bit), ("b_lo", bit)]
    return found


def read_cases(path):
    conversions = []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        codes = words[:4]
        if len(codes) != 4 or not all(re.fullmatch("[01]{7}", code) for code in codes):
            raise ValueError(f"{path.name}: bad line {line!r}")
        conversions.append(codes)
    if not conversions:
        raise ValueError(f"{path.name}: no conversions")
    return conversions


def plan_code(decisions):
    """The architecture's rebuild: V = sum K (2 ones - 7), code = clamp(floor(V/32 + 512.5))."""
    weights = [2048, 359, 63, 11]
    estimate = sum(weight * (2 * code.count("1") - 7) for weight, code in zip(weights, decisions))
    return min(max(math.floor(estimate / 32 + 512.5), 0), 1023), estimate


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed")
    folder = tmp_path_factory.mktemp("ctrl")
    conversions = read_cases(CASES)
    (folder / "decisions.mem").write_text("\n".join(code for conversion in conversions for code in conversion) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), "-s", "tb_biera_ctrl",
                    str(ROOT / "rtl" / "biera_ctrl.sv"), str(ROOT / "rtl" / "biera_clock_gate.sv"),
                    str(ROOT / "tests" / "tb_biera_ctrl.sv")], check=True)
    done = subprocess.run(["vvp", "-n", "tb.vvp", f"+count={4 * len(conversions)}"], cwd=folder,
                          capture_output=True, text=True, timeout=120, check=True)
    rows = []
    for line in done.stdout.splitlines():
        if line.startswith("phase "):
            values = line.split()[1:]
            assert len(values) == len(SIGNALS), line
            rows.append({name: (value if name in BUSES else int(value, 2)) for name, value in zip(SIGNALS, values)})
    assert len(rows) >= 100 * (len(conversions) + 1)
    return rows, conversions


def level(row, name, bit):
    value = row[name]
    return int(value[6 - bit]) if bit is not None else value


def test_no_node_makes_and_breaks_on_one_edge(trace):
    rows, _ = trace
    faults = []
    for node, switches in nodes().items():
        for edge in range(1, len(rows)):
            before, after = rows[edge - 1], rows[edge]
            opened = [s for s in switches if level(before, *s) == 1 and level(after, *s) == 0]
            closed = [s for s in switches if level(before, *s) == 0 and level(after, *s) == 1]
            # the differential output short moves no charge off the summing node
            opened = [s for s in opened if s[0] != "out_short"]
            if opened and closed:
                faults.append(f"{node} at edge {edge}: opens {opened}, closes {closed}")
    assert not faults, "\n".join(faults[:10])


def clamps(decisions):
    """The rebuilt value lies outside codes 0 to 1023."""
    _, estimate = plan_code(decisions)
    return not 0 <= math.floor(estimate / 32 + 512.5) <= 1023


def test_phases_follow_the_schedule(trace):
    rows, conversions = trace
    # conversions 1 and 2 follow clamped codes and refresh the cmfb as after reset, 3 and 4 do not
    assert [clamps(conversions[number - 1]) for number in range(1, 5)] == [True, True, False, False]
    for offset, row in enumerate(rows[100:500]):
        number, cycle = 1 + offset // 100, offset % 100
        fast = clamps(conversions[number - 1]) and cycle <= 47
        for name, windows in SCHEDULE.items():
            if fast and name in ("cm_share", "cm_charge"):
                expected = int(cycle % 4 == (0 if name == "cm_share" else 2))
            else:
                expected = int(any(first <= cycle <= last for first, last in windows))
            assert row[name] == expected, f"{name} at cycle {cycle} of conversion {number}: {row[name]}, expected {expected}"


def test_cmfb_refreshes_quickly_after_reset(trace):
    rows, _ = trace
    shares = sum(rows[cycle]["cm_share"] and not rows[cycle - 1]["cm_share"] for cycle in range(1, 48))
    charges = sum(rows[cycle]["cm_charge"] and not rows[cycle - 1]["cm_charge"] for cycle in range(1, 48))
    assert shares >= 10 and charges >= 10


def test_dac_bits_follow_the_registered_decision(trace):
    rows, conversions = trace
    for number, decisions in enumerate(conversions[:3]):
        for offset in range(100):
            row = rows[100 * number + offset]
            for array, windows in DAC_WINDOWS.items():
                active = [index for first, last, index in windows if first <= offset <= last]
                hi, lo = row[f"{array}_hi"], row[f"{array}_lo"]
                if active:
                    assert hi == decisions[active[0]], f"{array}_hi at cycle {offset} of conversion {number}"
                    assert lo == "".join("1" if bit == "0" else "0" for bit in hi)
                else:
                    assert hi == lo == "0000000", f"{array} dac at cycle {offset}"


def test_codes_follow_the_rebuild(trace):
    rows, conversions = trace
    # the first conversion after reset is a warm-up and is never flagged valid
    codes = [(row["code"], row["estimate"]) for row in rows if row["code_valid"]]
    assert len(codes) >= len(conversions) - 1
    assert not any(row["code_valid"] for row in rows[:101])
    for number, decisions in enumerate(conversions[1:], start=1):
        code, estimate = plan_code(decisions)
        got_code, got_estimate = codes[number - 1]
        assert got_estimate == estimate & 0xFFFF, f"conversion {number}: estimate {got_estimate}, expected {estimate}"
        assert got_code == code, f"conversion {number}: code {got_code}, expected {code}"


def test_tied_host_never_powers_down(trace):
    # lp tied low and en tied high keep the 200 kS/s sequence, with the amplifier and ladder always on
    rows, _ = trace
    assert not any(row["amp_pd"] or row["lad_pd"] for row in rows)
    valid = [number for number, row in enumerate(rows) if row["code_valid"]]
    assert len(valid) >= 2 and all(later - earlier == 100 for earlier, later in zip(valid, valid[1:]))


def test_plan_code_known_answers():
    assert plan_code(["0001111", "0000001", "0000011", "0000001"]) == (512, 9)
    assert plan_code(["1111111"] * 4)[0] == 1023
    assert plan_code(["0000000"] * 4)[0] == 0
    assert plan_code(["0000111"] * 4) == (434, -2481)


def test_garbled_cases_fail(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0001111 000001 0000011 0000001\n")
    with pytest.raises(ValueError):
        read_cases(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError):
        read_cases(empty)
