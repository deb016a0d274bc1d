"""Sequencer power: the replay of a converter run's decisions, and OpenSTA's power on a known load."""

import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_power"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_power as sequencer  # noqa: E402
from model import biera_model  # noqa: E402

KIT = os.environ.get("PDK_ROOT", "")
RTL = [ROOT / "rtl" / "biera_ctrl.sv", ROOT / "rtl" / "biera_clock_gate.sv"]

# fired comparators of the convert deck's inputs in an ideal converter, conversion 1 to 17
ONES = {1: (3, 6, 5, 6), 2: (0, 2, 2, 5), 3: (7, 5, 5, 2), 4: (0, 5, 2, 2), 5: (7, 2, 5, 5), 6: (1, 2, 3, 2),
        7: (6, 5, 4, 5), 8: (1, 5, 2, 4), 9: (6, 2, 5, 3), 10: (2, 2, 3, 4), 11: (5, 5, 4, 3), 12: (2, 5, 3, 1),
        13: (5, 2, 4, 6), 14: (3, 2, 4, 1), 15: (4, 5, 3, 6), 16: (3, 5, 3, 3), 17: (4, 2, 4, 4)}


def needs(*tools):
    missing = [tool for tool in tools if not shutil.which(tool)]
    if missing or not (Path(KIT) / sequencer.LIBERTY).is_file():
        pytest.fail(f"the test needs {', '.join(missing) or 'PDK_ROOT with sky130A'}")


def test_warm_up_replays_the_zero_conversion():
    text = sequencer.decision_lines({1: (3, 6, 5, 6), 2: (0, 2, 2, 5)}, 3)
    assert text == "3 6 5 6\n3 6 5 6\n0 2 2 5\n"


@pytest.mark.parametrize("ones", [{1: (3, 6, 5, 6)}, {1: (3, 6, 5), 2: (0, 2, 2, 5)}, {1: (3, 6, 5, 8), 2: (0, 2, 2, 5)}])
def test_missing_or_garbled_decisions_fail(ones):
    with pytest.raises(sequencer.PowerError):
        sequencer.decision_lines(ones, 3)


def test_codes_are_placed_on_their_conversions():
    # conversion j's code is registered on edge 100 (j + 1), 1025 ns + 5000 (j + 1) ns, and shown 25 ns later
    text = "VCD info\nreplay_code 512 11050000\nreplay_code 25 16050000\nreplay: window ends\n"
    assert sequencer.replay_codes(text) == {1: 512, 2: 25}


@pytest.mark.parametrize("line", ["replay_code 512 11075000", "replay_code 512", "replay_code x 11050000",
                                  "replay_code 512 11050000\nreplay_code 513 11050000"])
def test_codes_off_their_edge_or_garbled_fail(line):
    with pytest.raises(sequencer.PowerError):
        sequencer.replay_codes(line)


def test_replay_of_the_rtl_shows_the_rebuilt_codes(tmp_path):
    needs("iverilog", "vvp")
    vcd, codes = sequencer.replay(RTL, sequencer.decision_lines(ONES, 18), tmp_path, (1, 18), KIT)
    expected = {number: int(biera_model.rebuild([ONES[number]])[1][0]) for number in range(1, 17)}
    assert codes == expected
    assert codes[2] == 25 and codes[3] == 999
    # the dump spans conversions 1 to 17 exactly
    stamps = [int(line[1:]) for line in vcd.read_text().splitlines() if line.startswith("#")]
    assert stamps[0] == 6025000 and stamps[-1] == 91025000


def test_replay_with_too_few_decisions_fails(tmp_path):
    needs("iverilog", "vvp")
    short = "".join(" ".join(map(str, ONES[number])) + "\n" for number in range(1, 10))
    with pytest.raises(sequencer.PowerError):
        sequencer.replay(RTL, short, tmp_path, (1, 18), KIT)


SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "biera_ctrl"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
a I
y O

*D_NET y {load}
*CONN
*P y O
*I u:Y O
*CAP
1 y {load}
*RES
1 u:Y y 1
*END

*D_NET a 0
*CONN
*P a I
*I u:A I
*CAP
1 a 0
*RES
1 a u:A 1
*END
"""


def vcd(path, period_ns, cycles=20):
    """The inverter's input toggling with the period given, from 0 for the number of cycles."""
    lines = ["$timescale 1ps $end", "$scope module sequencer_replay $end", "$scope module dut $end",
             "$var wire 1 # clk $end", "$var wire 1 ! a $end", "$var wire 1 \" y $end", "$scope module u $end", "$var wire 1 ! A $end",
             "$var wire 1 \" Y $end", "$upscope $end", "$upscope $end", "$upscope $end",
             "$enddefinitions $end", "#0", "$dumpvars", "0#", "0!", "1\"", "$end"]
    for step in range(1, 2 * cycles + 1):
        lines += [f"#{round(step * period_ns * 500)}", f"{step % 2}!", f"{1 - step % 2}\""]
    path.write_text("\n".join(lines) + "\n")
    return path


def spef(path, load_pf):
    """Parasitics of the inverter's two nets, with the load given on its output."""
    path.write_text(SPEF.format(load=load_pf))
    return path


def inverter_power(tmp_path, period_ns, load_pf=0.01):
    folder = tmp_path / f"run{period_ns}_{load_pf}"
    folder.mkdir()
    return sequencer.power(CASES / "inverter.v", CASES / "inverter.sdc", spef(folder / "in.spef", load_pf),
                           vcd(folder / "in.vcd", period_ns), folder, KIT)


def test_power_of_a_known_load(tmp_path):
    needs("sta")
    # 10 fF at 1.8 V switched at 20 MHz takes C V^2 f = 0.648 uW, and the inverter's own power adds a little
    fast = inverter_power(tmp_path, 50.0)
    assert 0.648 < fast["Combinational"] < 0.648 + 0.25
    assert fast["Total"] == pytest.approx(fast["Combinational"] + fast["Sequential"] + fast["Clock"], rel=1e-3)
    assert fast["Sequential"] == 0

    # half the rate, half the power
    slow = inverter_power(tmp_path, 100.0)
    assert slow["Combinational"] == pytest.approx(fast["Combinational"] / 2, rel=0.01)

    # the parasitics are read: 10 fF more on the output adds about 0.648 uW
    loaded = inverter_power(tmp_path, 50.0, 0.02)
    assert loaded["Combinational"] - fast["Combinational"] == pytest.approx(0.648, rel=0.1)


def test_pins_left_without_activity_fail(tmp_path):
    needs("sta")
    folder = tmp_path / "run"
    folder.mkdir()
    path = vcd(folder / "in.vcd", 50.0)
    path.write_text(path.read_text().replace("$var wire 1 \" Y $end", "$var wire 1 \" Z $end"))
    with pytest.raises(sequencer.PowerError):
        sequencer.power(CASES / "inverter.v", CASES / "inverter.sdc", spef(folder / "in.spef", 0.01), path, folder,
                        KIT)


REPORT = {group: {"internal": 1e-6, "switching": 2e-6, "leakage": 1e-9, "total": total}
          for group, total in [("Sequential", 3e-5), ("Combinational", 1e-5), ("Clock", 2e-5), ("Macro", 0.0),
                               ("Pad", 0.0), ("Total", 6e-5)]}
ANNOTATION = "Annotated 3379 pin activities.\nvcd          3379\nunannotated     0\n"


def test_power_report_is_read_in_microwatts():
    found = sequencer.read_power(ANNOTATION + json.dumps(REPORT, indent=2))
    assert found == pytest.approx({"Sequential": 30.0, "Combinational": 10.0, "Clock": 20.0, "Total": 60.0})


@pytest.mark.parametrize("text", [
    json.dumps(REPORT),
    ANNOTATION.replace("unannotated     0", "unannotated     12") + json.dumps(REPORT),
    ANNOTATION + json.dumps({group: value for group, value in REPORT.items() if group != "Clock"}),
    ANNOTATION + json.dumps(REPORT)[:-40],
    ANNOTATION + json.dumps({**REPORT, "Total": {"total": "6e-5"}}),
    ANNOTATION,
])
def test_missing_or_garbled_power_reports_fail(text):
    with pytest.raises(sequencer.PowerError):
        sequencer.read_power(text)
