"""Convert bench: block runs at the corner, the converter on transistors, and the model beside it."""

import dataclasses
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import convert_lp_post as post_lp  # noqa: E402
import convert_post as post  # noqa: E402
import sequencer_power as sequencer  # noqa: E402

NGSPICE = "ngspice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELL = re.compile(r"sky130_(fd|ef)_sc_\w+", re.I)
KIT_MODELS = re.compile(r"/libs\.tech/|/sky130_fd_pr/|sky130\.lib\.spice$")
CORNER_KEYS = {"corner", "process", "vdd", "temp", "res", "cap", "hbt", "seed", "dir", "netlist", "header"}
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|\berror:|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|no such vector|undefined parameter|^\s*\.?meas\w*\s.*failed!")

# block runs, each with the figures that the model takes from it and the ones printed beside them
BLOCKS = {
    "stability": ("benches/stability.sp", ["open_loop_gain_db"]),
    "caparray": ("benches/core_caparray.sp", []),
    "settle": ("benches/settle.sp", ["settle_ns"]),
    "thresholds": ("benches/thresholds.sp", []),
    "noise": ("benches/noise.sp", ["amp_noise_out_uv"]),
    "offset": ("benches/offset.sp", []),
}
CONVERTER = ("benches/convert.sp", ["span_v"])

# 20 kS/s: the converter run, and the settle run after a wake, whose error at the sampling edge
# takes the place of the steady settle run's in the mode's model
CONVERTER_LP = "benches/convert_lp.sp"
WAKE = ("benches/settle_wake.sp", ["settle_error_ppm", "settle_ns", "step_v", "bias_wake_us", "out_cm_error_mv"])

# the routed sequencer's power is counted at the typical corner, the one corner that the kit's
# Liberty sets match and at which the power limit is set
SEQUENCER_CORNER = "typical"


class RunError(Exception):
    pass


def deck_lines(path, root, parents=()):
    """The deck with its own includes read in, less title, comments, .end and the kit's model files."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text(errors="replace"))
    lines = [line.strip() for line in text.split("\n")]
    if not parents and lines and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.lower() not in ("", ".end"):
                yield line
            continue
        name = os.path.expandvars(match[2])
        if KIT_MODELS.search(name):
            continue
        if match[1].lower() == "lib":
            raise RunError(f"{path}: a deck loads no library of its own: {line}")
        other = path.parent / name if (path.parent / name).exists() else root / name
        if not other.is_file():
            raise RunError(f"{path}: no file {name}")
        if other not in (*parents, path):
            yield from deck_lines(other, root, (*parents, path))


def without_cells(lines, cells):
    """Take out the definitions of the listed cells and of the kit's standard cells, which come from elsewhere."""
    own, inside, kept = {cell.lower() for cell in cells}, [], []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in own or KIT_CELL.fullmatch(name) for name in inside):
            kept.append(line)
        if first == ".ends" and inside:
            inside.pop()
    return kept


def instances(lines):
    return {re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()[-1].lower() for line in lines if line[0] in "xX"}


def kit_cells(lines, library):
    """The kit's standard cells that the lines instantiate, read from the kit."""
    wanted, found = sorted(name for name in instances(lines) if KIT_CELL.fullmatch(name)), {}
    text = library.read_text(errors="replace") if wanted else ""
    while wanted:
        name = wanted.pop()
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise RunError(f"the kit has no cell {name}")
        found[name] = match[0]
        wanted += sorted(cell for cell in instances(match[0].split("\n")[1:-1]) if KIT_CELL.fullmatch(cell) and cell not in found)
    return list(found.values())


def link_cosim(lines, root, folder):
    """ngspice lowers the case of a path in sim_args, so the compiled logic is linked into the run folder."""

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise RunError(f"no {target}: make rtl builds it")
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}"

    pattern = re.compile(rf'(?i)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")({re.escape(str(root))}/[^"]+)')
    return [pattern.sub(link, line) for line in lines]


def assemble(deck, root, cells, header, netlist, library, folder, parameters=()):
    """A deck built as signoff builds its own: title, header, cells, kit cells, the deck, then the parameters."""
    path = root / deck
    title = path.read_text(errors="replace").split("\n")[0]
    body = link_cosim(without_cells(list(deck_lines(path, root)), cells), root, folder)
    text = [title, header.rstrip("\n"), f'.include "{netlist}"', *kit_cells(body, library), *body]
    # the last .param wins, and ngspice loses one of several parameters defined twice unless more follow
    text += [f".param {name}={value}" for name, value in parameters]
    text += [".param " + " ".join(f"spare{number}=0" for number in range(100)), ".end"]
    return "\n".join(text) + "\n"


def simulate(name, deck, cells, environment, parameters=()):
    """Run one deck in its own folder and return its log, or raise if ngspice failed."""
    folder = Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    library = Path(environment.get("PDK_ROOT", "")) / KIT_CELLS
    text = assemble(deck, ROOT, cells, header, environment["SIGNOFF_NETLIST"], library, folder, parameters)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise RunError(f"ngspice ended with {done.returncode} in the {name} run, see {folder / 'run.log'}")
    if failure := FAILURE.search(log):
        raise RunError(f"the {name} run failed: {failure[0].strip()}, see {folder / 'run.log'}")
    if "Doing analysis" not in log:
        raise RunError(f"the {name} run did no analysis, see {folder / 'run.log'}")
    return log


def row_parameters(environment):
    """The supply and every parameter that the corner or a row's at sets, as signoff hands them to a command."""
    found = [("vdd", environment["SIGNOFF_VDD"])]
    for key, value in sorted(environment.items()):
        name = key[len("SIGNOFF_"):].lower()
        if key.startswith("SIGNOFF_") and name not in CORNER_KEYS:
            found.append((name, value))
    return found


def agreement(transistor, model):
    """Largest difference between the model's value and the transistors', over the conversions of both."""
    if set(transistor) != set(model):
        raise RunError(f"the model converted {sorted(model)}, the transistors {sorted(transistor)}")
    return max(abs(model[number] - transistor[number]) for number in transistor)


def sources(make, figures, temperature, groups):
    """Which runs each model parameter rests on, found by moving each figure of a run alone a little."""
    trials = {label: [({**figures, name: figures[name] + 1e-6 * max(abs(figures[name]), 1.0)}, temperature)
                      for name in names] for label, names in groups.items()}
    trials["corner temperature"] = [(figures, temperature + 1.0)]
    base = dataclasses.asdict(make(figures, temperature))
    found = {field: [] for field in base}
    for label, moves in trials.items():
        for moved, shifted in moves:
            for field, value in dataclasses.asdict(make(moved, shifted)).items():
                if value != base[field] and label not in found[field]:
                    found[field].append(label)
    return base, found


def numbers(name, value):
    """(name, number) lines for a parameter, one per element where it holds several."""
    if isinstance(value, bool):
        return [(name, int(value))]
    if isinstance(value, (int, float)):
        return [(name, value)]
    if isinstance(value, dict):
        return [line for key, item in value.items() for line in numbers(f"{name}_{key}", item)]
    if isinstance(value, (list, tuple)) or hasattr(value, "tolist"):
        items = value.tolist() if hasattr(value, "tolist") else value
        return [line for index, item in enumerate(items) for line in numbers(f"{name}_{index}", item)]
    return []


def main(environment):
    sys.path.insert(0, str(ROOT))
    from model import biera_model, runs

    cells = [line.split()[1] for line in Path(environment["SIGNOFF_NETLIST"]).read_text(errors="replace").split("\n")
             if line.lower().startswith(".subckt ")]

    # the two converter runs take a thread each while the block runs follow each other on a third,
    # and at the typical corner the flow routes the sequencer on a fourth
    deck, names = CONVERTER
    folder = Path(environment["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=3) as pool:
        converter = pool.submit(simulate, "converter", deck, cells, environment, row_parameters(environment))
        converter_lp = pool.submit(simulate, "converter_lp", CONVERTER_LP, cells, environment,
                                   row_parameters(environment))
        routed = None
        if environment.get("SIGNOFF_CORNER") == SEQUENCER_CORNER:
            (folder / "flow").mkdir(exist_ok=True)
            routed = pool.submit(sequencer.route, folder / "flow", environment)
        figures, groups = {}, {}
        for name, (block, shown) in BLOCKS.items():
            block_names = runs.FIGURES[name] + shown
            figures |= runs.read_figures(simulate(name, block, cells, environment), block_names)
            groups[f"{name} block run"] = runs.FIGURES[name]
        wake = runs.read_figures(simulate("settle_wake", WAKE[0], cells, environment), WAKE[1])
        log = converter.result()
        log_lp = converter_lp.result()
        results = routed.result() if routed else None
    converter_figures = runs.read_figures(log, names)
    codes, inputs, powers, common_mode, _, lines = post.parse(log)
    worst, offset, errors = post.dc_figures(codes, inputs)
    error_mv, (worst_number, worst_instant) = post.common_mode_error_mv(common_mode)
    analog_uw = post.power_uw(powers)
    logic_uw = None
    if results:
        ones = {number: line.ones for number, line in lines.items()}
        logic_uw = sequencer.sequencer_power(results, ones, codes, post.CONVERSIONS, folder / "sequencer",
                                             environment.get("PDK_ROOT", ""))

    # model, on the inputs that the transistors converted
    temperature = float(environment["SIGNOFF_TEMP"])
    model_figures = {name: figures[name] for name in runs.ALL_FIGURES}
    values, labels = sources(runs.parameters_from_runs, model_figures, temperature, groups)
    parameters = runs.parameters_from_runs(model_figures, temperature)
    judged = sorted(codes)
    ones = biera_model.decisions(parameters, [inputs[number] for number in judged])
    estimates, model_codes = biera_model.rebuild(ones)
    model = {number: int(code) for number, code in zip(judged, model_codes)}
    model_estimates = {number: int(estimate) for number, estimate in zip(judged, estimates)}
    model_ones = {number: tuple(int(count) for count in row) for number, row in zip(judged, ones)}
    enob_bits, sinad_db, _ = biera_model.enob(parameters, seed=1, amplitude_v=0.98)
    mode_parameters = runs.parameters_from_runs(model_figures | {"settle_error_ppm": wake["settle_error_ppm"]},
                                                temperature)
    mode_enob_bits, mode_sinad_db, _ = biera_model.enob(mode_parameters, seed=1, amplitude_v=0.98)
    lp_rows, lp_figures = post_lp.figures(log_lp)
    agree = agreement(codes, model)
    agree_estimate = agreement({number: lines[number].estimate for number in judged}, model_estimates)
    differing = sum(lines[number].ones != model_ones[number] for number in judged)
    with open(Path(environment["SIGNOFF_DIR"]) / "model_parameters.json", "w") as file:
        json.dump(values, file, indent=2, default=lambda value: value.tolist() if hasattr(value, "tolist") else str(value))

    print("conversion  input_mV  code  model  deviation_LSB  estimate  model  decisions  model")
    for number in range(post.CONVERSIONS):
        deviation = f"{errors[number]:+.2f}" if number in errors else "-"
        row = f"{number:10d}  {1000 * inputs[number]:8.2f}  {codes.get(number, '-'):>4}  {model.get(number, '-'):>5}  {deviation:>13}"
        if number in lines:
            row += (f"  {lines[number].estimate:8d}  {model_estimates[number]:5d}"
                    f"  {''.join(map(str, lines[number].ones)):>9}  {''.join(map(str, model_ones[number])):>5}")
        print(row)
    print(f"dc_error_lsb = {worst:.3f}")
    print(f"offset_lsb = {offset}")
    print(f"analog_power_uw = {analog_uw:.2f}")
    if logic_uw:
        print(f"sequencer_power_uw = {logic_uw['Total']:.2f}")
        print(f"sequencer_clock_uw = {logic_uw['Clock']:.2f}")
        print(f"sequencer_register_uw = {logic_uw['Sequential']:.2f}")
        print(f"sequencer_logic_uw = {logic_uw['Combinational']:.2f}")
        print(f"power_uw = {analog_uw + logic_uw['Total']:.2f}")
    print(f"out_cm_error_mv = {error_mv:.2f}")
    print(f"worst output common mode at conversion {worst_number}, sub-ADC sampling instant {worst_instant}")
    print(f"enob = {enob_bits:.3f}")
    print(f"sinad_db = {sinad_db:.2f}")
    print(f"agree_lsb = {agree}")
    print(f"agree_estimate = {agree_estimate}")
    print(f"decisions_differing = {differing}")
    print(f"converter_span_v = {converter_figures['span_v']:.6f}")
    for name in sorted({name for _, shown in BLOCKS.values() for name in shown}):
        print(f"{name} = {figures[name]:.6g}")

    print("20 kS/s run: conversion  input_mV  code  deviation_LSB")
    for number, volts, code, deviation in lp_rows:
        shown = f"{deviation:+.2f}" if deviation is not None else "-"
        print(f"{number:10d}  {1000 * volts:8.2f}  {code if code is not None else '-':>4}  {shown:>13}")
    for name, value, form in lp_figures:
        print(f"{name} = {value:{form}}")
    print(f"mode_enob = {mode_enob_bits:.3f}")
    print(f"mode_sinad_db = {mode_sinad_db:.2f}")
    for name in WAKE[1]:
        print(f"wake_{name} = {wake[name]:.6g}")

    printed = {"dc_error_lsb", "offset_lsb", "power_uw", "analog_power_uw", "out_cm_error_mv", "enob", "sinad_db",
               "agree_lsb", "agree_estimate", "decisions_differing", "converter_span_v"}
    for label in dict.fromkeys(" and ".join(labels[field]) for field in values):
        print("# " + (f"from the {label}" if label else "set in the model"))
        for field in values:
            if " and ".join(labels[field]) == label:
                for name, number in numbers(field, values[field]):
                    shown = f"model_{name}" if name in printed else name
                    print(f"{shown} = {number:.6g}")


if __name__ == "__main__":
    try:
        main(dict(os.environ))
    except Exception as failure:
        print(f"convert bench: {type(failure).__name__}: {failure}", file=sys.stderr)
        sys.exit(1)
