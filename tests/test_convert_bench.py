"""Convert bench driver: deck assembly, model agreement, and failures that must stop the bench."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "convert_bench"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))

import convert_bench as bench  # noqa: E402
from model import biera_model, runs  # noqa: E402
from test_convert_lp_post import INPUTS as LP_INPUTS, ideal, log as lp_log  # noqa: E402

HEADER = "* typical\n.temp 27\n.param vdd=1.8\n"
STABILITY = ("Doing analysis at TEMP = 27.000000\nopen_loop_gain_db = 8.4e+01\nopen_loop_gain_swing_db = 8.3e+01\n"
             "dm_gain_db = 6.4e+01\nvos_mv = 1.2e-01\n")


def test_deck_is_built_as_signoff_builds_its_own(tmp_path):
    shutil.copytree(CASES, tmp_path / "tests" / "cases" / "convert_bench")
    compiled = tmp_path / "build" / "rtl" / "biera_cosim.vvp"
    compiled.parent.mkdir(parents=True)
    compiled.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()

    text = bench.assemble("tests/cases/convert_bench/deck.sp", tmp_path, ["tiny_leaf"], HEADER, "cells.spice",
                          CASES / "kit.spice", folder, [("vdd", "1.8"), ("vicm", "0.75")])
    lines = text.split("\n")

    assert lines[:4] == ["* tiny bench deck", "* typical", ".temp 27", ".param vdd=1.8"]
    assert lines[4] == '.include "cells.spice"'
    assert ".subckt tiny_parent a y vdd vss" in lines
    assert "tiny_leaf" not in text.replace("xleaf a mid vdd vss tiny_leaf", "")
    assert "rown" not in text
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1
    assert "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in lines
    assert "sky130_fd_sc_hd__inv_2" not in text
    assert "$ROOT" not in text
    assert 'sim_args=["./biera_cosim.vvp"]' in text
    assert (folder / "biera_cosim.vvp").resolve() == compiled.resolve()
    assert lines.index(".param vicm=0.75") > lines.index(".endc") > lines.index(".param vicm=0.8")
    assert lines[-2] == ".end"


def test_row_parameters_come_from_the_environment():
    environment = {"SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0", "SIGNOFF_CORNER": "slow", "SIGNOFF_DIR": "/x",
                   "SIGNOFF_TCHANGE": "1e-09", "SIGNOFF_SEED": "", "PATH": "/usr/bin"}
    assert bench.row_parameters(environment) == [("vdd", "1.62"), ("tchange", "1e-09")]


def test_agreement_is_the_worst_difference_either_way():
    transistor = {1: 512, 2: 25, 3: 999, 4: 300}
    model = {1: 512, 2: 27, 3: 998, 4: 297}
    assert bench.agreement(transistor, model) == 3
    assert bench.agreement(model, transistor) == 3
    model[3] = 995
    assert bench.agreement(transistor, model) == 4
    assert bench.agreement(model, transistor) == 4


def test_agreement_needs_the_same_conversions():
    with pytest.raises(bench.RunError):
        bench.agreement({1: 512, 2: 25}, {1: 512})


def run_bench(tmp_path, log, code=0, others=None, codes=None):
    """Run the bench with an ngspice that prints the given log for the stability run, and the other
    runs' logs by name, and exits with code, or with the run's own in codes."""
    tools = tmp_path / "tools"
    tools.mkdir(parents=True)
    (tmp_path / "stability.log").write_text(log)
    for name, text in (others or {}).items():
        (tmp_path / f"{name}.log").write_text(text)
    for name, own in (codes or {}).items():
        (tmp_path / f"{name}.code").write_text(f"{own}\n")
    fake = tools / "ngspice"
    fake.write_text(f'#!/bin/sh\nrun="{tmp_path}/$(basename "$PWD")"\ncat "$run.log" 2>/dev/null\n'
                    f'test -f "$run.code" && exit "$(cat "$run.code")"\nexit {code}\n')
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text((ROOT / "spice" / "biera_tgate.spice").read_text())
    environment = {"PATH": f"{tools}:{os.environ['PATH']}", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "convert_bench.py")], env=environment,
                          capture_output=True, text=True)


def test_a_missing_figure_fails(tmp_path):
    done = run_bench(tmp_path, STABILITY.replace("vos_mv = 1.2e-01\n", ""))
    assert done.returncode != 0
    assert "vos_mv" in done.stderr


def test_a_garbled_figure_fails(tmp_path):
    done = run_bench(tmp_path, STABILITY.replace("vos_mv = 1.2e-01", "vos_mv = -nan"))
    assert done.returncode != 0
    assert "vos_mv" in done.stderr


def test_an_ngspice_exit_fails(tmp_path):
    done = run_bench(tmp_path, STABILITY, code=1)
    assert done.returncode != 0
    assert "stability" in done.stderr


def test_an_error_in_the_log_fails(tmp_path):
    done = run_bench(tmp_path, STABILITY + "Error: no such vector dm_fc\n")
    assert done.returncode != 0
    assert "stability" in done.stderr


def test_a_good_run_goes_on_to_the_next(tmp_path):
    done = run_bench(tmp_path, STABILITY)
    assert done.returncode != 0
    assert "caparray" in done.stderr


# a whole run on known logs

BLOCK_FIGURES = {"open_loop_gain_db": 84.5, "open_loop_gain_swing_db": 84.0, "vos_mv": 0.4,
                 "ratio_ap": 5.695, "ratio_an": 5.693, "ratio_bp": 5.694, "ratio_bn": 5.696, "cs_ff": 1128.6,
                 "cf_ff": 198.1, "settle_ns": 240.0, "settle_error_ppm": 120.0, "amp_noise_out_uv": 720.0,
                 "amp_noise_in_uv": 95.0, "amp_noise_gain": 7.57, "offset_input_v": 0.14693, "offset_r1_v": 0.1247,
                 "offset_r2_v": -0.0021, "dac_span_v": 0.890625}
BLOCK_FIGURES |= {f"cmp{index}_error_mv": [1.5, -0.5, 2.5, 0.5, -1.5, 0.5, -2.5][index] for index in range(7)}
BLOCK_FIGURES |= {f"cs_{half}_ff": 1128.6 for half in ("ap", "an", "bp", "bn")}
BLOCK_FIGURES |= {f"seg{index}_{half}_ff": 158.0 + 0.1 * index for half in ("ap", "an", "bp", "bn") for index in range(7)}
INPUTS = [0.0, 0.0, -0.95, 0.95, -0.823333, 0.823333, -0.696667, 0.696667, -0.57, 0.57,
          -0.443333, 0.443333, -0.316667, 0.316667, -0.19, 0.19, -0.063333, 0.063333]


def block_logs():
    logs = {}
    for name, (_, shown) in bench.BLOCKS.items():
        lines = ["Doing analysis at TEMP = 27.000000"]
        lines += [f"{figure} = {BLOCK_FIGURES[figure]:.9e}" for figure in runs.FIGURES[name] + shown]
        logs[name] = "\n".join(lines) + "\n"
    return logs


def model_decisions():
    params = runs.parameters_from_runs(BLOCK_FIGURES, 27.0)
    return biera_model.decisions(params, INPUTS[1:])


def converter_log(decisions):
    post = bench.post
    lines = ["Doing analysis at TEMP = 27.000000"]
    estimates, codes = biera_model.rebuild(decisions)
    for number, (ones, estimate, code) in enumerate(zip(decisions, estimates, codes), start=1):
        time_ps = int((post.FIRST_EDGE_NS + post.PERIOD_NS * (number + 1) + 50) * 1000)
        lines.append(f"biera_code {code} {estimate} {time_ps} 0 " + " ".join(str(int(count)) for count in ones))
    lines += [f"vin{number} = {volts:.6e}" for number, volts in enumerate(INPUTS)]
    lines += [f"ocm{number}_{instant} = 1.0e-03" for number in range(1, post.CONVERSIONS) for instant in post.INSTANTS]
    lines += [f"{name} = 1.0e-05" for name in ["p_vdd", *post.REFERENCES]]
    lines.append("span_v = 8.906e-01")
    return "\n".join(lines) + "\n"


WAKE_FIGURES = {"settle_error_ppm": 900.0, "settle_ns": 310.0, "step_v": 0.9995, "bias_wake_us": 1.42,
                "out_cm_error_mv": -2.5}


def wake_log(figures=WAKE_FIGURES):
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"{name} = {value:.9e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def run_logs(decisions):
    return block_logs() | {"converter": converter_log(decisions), "converter_lp": lp_log() + "\n",
                           "settle_wake": wake_log()}


def printed(done):
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def whole_run(tmp_path, decisions, logs=None):
    logs = logs or run_logs(decisions)
    done = run_bench(tmp_path, logs.pop("stability"), others=logs)
    assert done.returncode == 0, done.stderr
    return printed(done)


def test_a_whole_run_agrees_with_its_own_model(tmp_path):
    found = whole_run(tmp_path, model_decisions())
    assert found["agree_lsb"] == 0 and found["agree_estimate"] == 0 and found["decisions_differing"] == 0
    assert 0 <= found["dc_error_lsb"] < 2
    assert found["converter_span_v"] == pytest.approx(0.8906)
    assert found["span_v"] == pytest.approx(0.890625)
    assert found["settle_ns"] == pytest.approx(240.0)


def test_estimate_agreement_is_the_largest_difference_either_way(tmp_path):
    decisions = model_decisions().copy()
    # decision 4 of conversion 5 one higher: 22 more; decision 4 of conversion 8 two lower: 44 less
    decisions[4, 3] += 1 if decisions[4, 3] < 7 else -1
    decisions[7, 3] += -2 if decisions[7, 3] >= 2 else 2
    found = whole_run(tmp_path / "first", decisions)
    assert found["agree_estimate"] == 44 and found["decisions_differing"] == 2
    decisions[7, 3] = model_decisions()[7, 3]
    found = whole_run(tmp_path / "second", decisions)
    assert found["agree_estimate"] == 22 and found["decisions_differing"] == 1


def test_a_whole_run_prints_the_mode_figures(tmp_path):
    found = whole_run(tmp_path, model_decisions())
    assert found["mode_dc_error_lsb"] <= 0.5
    assert found["mode_offset_lsb"] == 0
    assert found["mode_power_uw"] == pytest.approx(15 + 0.1 + 2 + 0.01, abs=0.005)
    assert "standby_power_uw" not in found
    for name, value in WAKE_FIGURES.items():
        assert found[f"wake_{name}"] == pytest.approx(value, rel=1e-5)

    # the mode's model takes the settling error after a wake in place of the steady one
    for figures, printed_as in [(BLOCK_FIGURES | {"settle_error_ppm": WAKE_FIGURES["settle_error_ppm"]}, "mode_enob"),
                                (BLOCK_FIGURES, "enob")]:
        bits, _, _ = biera_model.enob(runs.parameters_from_runs(figures, 27.0), seed=1, amplitude_v=0.98)
        assert found[printed_as] == pytest.approx(bits, abs=0.0005)
    assert found["mode_enob"] != found["enob"]


def test_a_mode_error_is_printed(tmp_path):
    codes = [ideal(volts) for volts in LP_INPUTS]
    codes[7] += 6
    logs = run_logs(model_decisions()) | {"converter_lp": lp_log(codes) + "\n"}
    found = whole_run(tmp_path, model_decisions(), logs)
    assert found["mode_dc_error_lsb"] == pytest.approx(6.0, abs=0.5)
    assert found["mode_change_worst_conversion"] == 7


@pytest.mark.parametrize("run, code, tail", [
    ("converter_lp", 3, ""), ("converter_lp", 0, "Error: no such vector xdut.xsub.t3\n"),
    ("converter_lp", 0, " meas tran p_lp_vdd avg w_vdd from=6.10117e-05 to=0.000461012 failed!\n"),
    ("settle_wake", 1, ""), ("settle_wake", 0, "Error: RHS \"i(vsense)\" invalid\n")])
def test_a_failing_mode_run_fails_the_bench(tmp_path, run, code, tail):
    logs = run_logs(model_decisions())
    logs[run] += tail
    done = run_bench(tmp_path, logs.pop("stability"), others=logs, codes={run: code})
    assert done.returncode != 0
    assert f"the {run} run" in done.stderr
    assert "mode_power_uw" not in done.stdout


@pytest.mark.parametrize("run, cut, message", [
    ("converter_lp", "p_lp_vcm ", "p_lp_vcm"), ("converter_lp", "tap6_2 ", "(6, 2)"),
    ("converter_lp", "tap6_11 ", "(6, 11)"),
    ("settle_wake", "bias_wake_us ", "bias_wake_us"), ("settle_wake", "settle_error_ppm ", "settle_error_ppm")])
def test_a_missing_mode_figure_fails_the_bench(tmp_path, run, cut, message):
    logs = run_logs(model_decisions())
    logs[run] = "\n".join(line for line in logs[run].split("\n") if not line.startswith(cut))
    done = run_bench(tmp_path, logs.pop("stability"), others=logs)
    assert done.returncode != 0
    assert message in done.stderr


def bench_in_process(tmp_path, monkeypatch, capsys, corner, routed=None):
    """The bench's main on known logs at a corner, with the flow and the sequencer's replay stood in for."""
    logs = run_logs(model_decisions())
    done = run_bench(tmp_path / "setup", logs.pop("stability"), others=logs)
    assert done.returncode == 0, done.stderr
    calls = []

    def route(folder, environment):
        calls.append(("route", folder))
        if routed:
            raise routed
        return tmp_path / "results"

    def sequencer_power(results, ones, codes, conversions, folder, kit):
        calls.append(("power", results, dict(ones), dict(codes), conversions))
        return {"Sequential": 20.0, "Combinational": 15.0, "Clock": 25.0, "Total": 60.0}

    monkeypatch.setattr(bench.sequencer, "route", route)
    monkeypatch.setattr(bench.sequencer, "sequencer_power", sequencer_power)
    setup = tmp_path / "setup"
    environment = {"PATH": f"{setup / 'tools'}:{os.environ['PATH']}", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(setup / "header.spice"),
                   "SIGNOFF_NETLIST": str(setup / "cells.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_CORNER": corner}
    (tmp_path / "run").mkdir()
    monkeypatch.chdir(setup)
    bench.main(environment)
    return printed(subprocess.CompletedProcess([], 0, capsys.readouterr().out)), calls


def test_the_sequencer_is_counted_at_the_typical_corner(tmp_path, monkeypatch, capsys):
    found, calls = bench_in_process(tmp_path, monkeypatch, capsys, "typical")
    analog = 1e6 * 1.0e-05 * 7
    assert found["analog_power_uw"] == pytest.approx(analog)
    assert found["sequencer_power_uw"] == 60.0 and found["sequencer_clock_uw"] == 25.0
    assert found["power_uw"] == pytest.approx(analog + 60.0)
    # the replay takes the decisions and codes of the converter run
    (_, route_folder), (_, results, ones, codes, conversions) = calls
    assert route_folder == tmp_path / "run" / "flow" and results == tmp_path / "results"
    assert conversions == 18 and sorted(ones) == list(range(1, 18))
    assert ones[3] == tuple(int(count) for count in model_decisions()[2])
    assert codes[3] == int(biera_model.rebuild(model_decisions())[1][2])


def test_other_corners_print_the_analog_part_alone(tmp_path, monkeypatch, capsys):
    found, calls = bench_in_process(tmp_path, monkeypatch, capsys, "slow")
    assert calls == []
    assert "analog_power_uw" in found
    assert not {"power_uw", "sequencer_power_uw"} & set(found)


def test_a_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    with pytest.raises(bench.sequencer.PowerError):
        bench_in_process(tmp_path, monkeypatch, capsys, "typical", bench.sequencer.PowerError("no route"))
