"""Power of the routed sequencer: the flow's netlist and parasitics, with the activity of a gate-level replay of a converter run."""

import json
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "biera_ctrl"
REPLAY = ROOT / "benches" / "sequencer_replay.sv"
CELL_MODELS = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
GROUPS = ["Sequential", "Combinational", "Clock", "Total"]

# the replay's clock: rising edges at 25 + 50 k ns, the first after the release of reset at 1025 ns
FIRST_EDGE_NS, PERIOD_NS, CYCLES = 1025.0, 50.0, 100


class PowerError(Exception):
    pass


def decision_lines(ones, conversions):
    """The replay's input: the fired comparators of each strobe, one conversion a line, from conversion 0 on.

    The warm-up conversion 0 prints no decisions, so it replays those of conversion 1, which converts
    the same zero input in the convert deck.
    """
    wanted = range(1, conversions)
    missing = [number for number in wanted if number not in ones]
    if missing:
        raise PowerError(f"no decisions for conversions {missing}")
    rows = [ones[1], *(ones[number] for number in wanted)]
    for row in rows:
        if len(row) != 4 or not all(isinstance(count, int) and 0 <= count <= 7 for count in row):
            raise PowerError(f"decisions {row} are not four counts of 0 to 7")
    return "".join(" ".join(map(str, row)) + "\n" for row in rows)


def replay_codes(text):
    """Codes that the replay showed, keyed by conversion."""
    codes = {}
    for line in text.splitlines():
        if not line.startswith("replay_code"):
            continue
        words = line.split()
        if len(words) != 3 or not all(re.fullmatch(r"\d+", word) for word in words[1:]):
            raise PowerError(f"unreadable replay line: {line!r}")
        # the code of conversion j is registered on edge 100 (j + 1) and shown half a cycle later
        edge = (int(words[2]) / 1000 - FIRST_EDGE_NS - PERIOD_NS / 2) / PERIOD_NS
        number = round(edge / CYCLES) - 1
        if abs(edge - CYCLES * (number + 1)) > 1e-6 or number in codes:
            raise PowerError(f"replay code off its edge or twice: {line!r}")
        codes[number] = int(words[1])
    return codes


def replay(sources, decisions, folder, window, kit):
    """Run the sequencer's sources on the decisions and dump its activity over conversions window[0] to window[1] - 1.

    Returns the VCD and the codes shown inside the window.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decisions.txt").write_text(decisions)
    image = folder / "replay.vvp"
    models = [str(Path(kit) / name) for name in CELL_MODELS]
    build = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(image),
                            "-s", "sequencer_replay", *models, *map(str, sources), str(REPLAY)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise PowerError(f"the replay does not build:\n{build.stderr[-2000:]}")
    start = FIRST_EDGE_NS + window[0] * CYCLES * PERIOD_NS
    length = (window[1] - window[0]) * CYCLES * PERIOD_NS
    (folder / "replay.vcd").unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(image), "+decisions=decisions.txt", f"+window_start={start:.0f}",
                           f"+window={length:.0f}"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "replay.log").write_text(done.stdout + done.stderr)
    ended = f"replay: window ends after {4 * window[1]} strobes"
    if done.returncode != 0 or ended not in done.stdout or not (folder / "replay.vcd").is_file():
        raise PowerError(f"the replay did not run its window, see {folder / 'replay.log'}")
    return folder / "replay.vcd", replay_codes(done.stdout)


def sta_script(netlist, sdc, spef, vcd, liberty, scope):
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {DESIGN}",
        f"read_sdc {{{sdc}}}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {{{spef}}}",
        f"read_vcd -scope {scope} {{{vcd}}}",
        "report_activity_annotation",
        "report_power -format json -digits 6",
        "",
    ])


def read_power(text):
    """Power of each group in uW from report_power's JSON, after an annotation report that left no pin out."""
    annotated = re.search(r"(?m)^vcd\s+(\d+)\s*$", text)
    unannotated = re.search(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if not annotated or not unannotated:
        raise PowerError("no activity annotation report")
    if int(annotated[1]) == 0 or int(unannotated[1]) != 0:
        raise PowerError(f"{unannotated[1]} pins have no activity from the replay, {annotated[1]} have")
    start = text.find("{")
    try:
        report, _ = json.JSONDecoder().raw_decode(text[start:]) if start >= 0 else (None, 0)
    except json.JSONDecodeError as failure:
        raise PowerError(f"unreadable power report: {failure}") from failure
    if not isinstance(report, dict):
        raise PowerError("no power report")
    found = {}
    for group in GROUPS:
        value = report.get(group, {}).get("total") if isinstance(report.get(group), dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise PowerError(f"no total power for {group}")
        found[group] = 1e6 * value
    return found


def power(netlist, sdc, spef, vcd, folder, kit, scope="sequencer_replay/dut"):
    """The groups' power in uW at the typical Liberty corner, by OpenSTA on the netlist, its parasitics and the VCD."""
    script = folder / "power.tcl"
    script.write_text(sta_script(netlist, sdc, spef, vcd, Path(kit) / LIBERTY, scope))
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    (folder / "power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise PowerError(f"OpenSTA failed, see {folder / 'power.log'}")
    return read_power(done.stdout)


def route(folder, environment):
    """The flow, as the flow bench runs it, into folder; returns its results folder."""
    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(folder)], capture_output=True, text=True,
                          env=environment)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PowerError(f"the flow failed, see {folder / 'run.log'}")
    results = folder / "results" / "sky130hd" / DESIGN / "base"
    missing = [name for name in ("6_final.v", "6_final.sdc", "6_final.spef") if not (results / name).is_file()]
    if missing:
        raise PowerError(f"the flow left no {', '.join(missing)}")
    return results


def sequencer_power(results, ones, transistor_codes, conversions, folder, kit):
    """Power of the routed sequencer over conversions 1 to conversions - 1, each group in uW.

    The replay must show the transistors' code for every conversion whose code falls inside the
    window, so that the replayed activity is that of the converter run.
    """
    netlist = results / "6_final.v"
    vcd, codes = replay([netlist], decision_lines(ones, conversions), folder, (1, conversions), kit)
    shown = range(1, conversions - 1)
    differing = [number for number in shown if codes.get(number) != transistor_codes.get(number)]
    if differing or set(codes) - set(shown):
        raise PowerError(f"the replay's codes differ from the transistors' in conversions {differing}")
    return power(netlist, results / "6_final.sdc", results / "6_final.spef", vcd, folder, kit)
