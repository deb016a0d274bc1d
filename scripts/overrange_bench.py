"""Overrange bench: an overrange conversion, then an in-range one, against the same run without the overrange."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import convert_bench as bench  # noqa: E402
from model import runs  # noqa: E402

DECK = "benches/overrange.sp"
OVERRANGE_V = 1.5
NEXT_V = 0.2
GAIN = 5.70
LSB_V = 2.0 / 1024
THRESHOLDS_V = (-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75)
FIGURES = ["residue_v", "cm_error_v", "first_cm0_v", "first_cm1_v", "first_cm2_v", "vcmfb_min_v",
           "gap_input_v", "gap_cm_v"]

# the residue of the run without the overrange must be its own within this, or nothing is judged
RESIDUE_TOLERANCE_V = 0.1


class BenchError(Exception):
    pass


def expected_residue_v(vin):
    """First residue of an ideal stage: 5.70 times the input less its DAC level."""
    ones = sum(vin > threshold for threshold in THRESHOLDS_V)
    return GAIN * (vin - (2 * ones - 7) * 0.125)


def figures(reference, overrange, vnext=NEXT_V):
    """Residue error referred to the input in LSB and output common-mode error in mV, overrange less reference."""
    expected = expected_residue_v(vnext)
    if abs(reference["residue_v"] - expected) > RESIDUE_TOLERANCE_V:
        raise BenchError(f"the run without the overrange gave a residue of {reference['residue_v']:.4f} V, "
                         f"not its own {expected:.4f} V")
    residue_lsb = (overrange["residue_v"] - reference["residue_v"]) / GAIN / LSB_V
    cm_mv = 1000 * (overrange["cm_error_v"] - reference["cm_error_v"])
    return residue_lsb, cm_mv


def main(environment):
    cells = [line.split()[1] for line in Path(environment["SIGNOFF_NETLIST"]).read_text(errors="replace").split("\n")
             if line.lower().startswith(".subckt ")]
    supply = [("vdd", environment["SIGNOFF_VDD"])]
    cases = {"reference": supply + [("vfirst", NEXT_V), ("vnext", NEXT_V)],
             "overrange": supply + [("vfirst", OVERRANGE_V), ("vnext", NEXT_V)]}

    # the two runs are independent, one thread each
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        logs = {name: pool.submit(bench.simulate, name, DECK, cells, environment, parameters)
                for name, parameters in cases.items()}
        found = {name: runs.read_figures(log.result(), FIGURES) for name, log in logs.items()}

    residue_lsb, cm_mv = figures(found["reference"], found["overrange"])
    for name, values in found.items():
        print(f"# {name} run, first conversion at {dict(cases[name])['vfirst']} V")
        for figure in FIGURES:
            print(f"{name}_{figure} = {values[figure]:.6g}")
    print(f"overrange_residue_error_lsb = {residue_lsb:.4f}")
    print(f"overrange_cm_error_mv = {cm_mv:.3f}")


if __name__ == "__main__":
    try:
        main(dict(os.environ))
    except Exception as failure:
        print(f"overrange bench: {type(failure).__name__}: {failure}", file=sys.stderr)
        sys.exit(1)
