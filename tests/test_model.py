"""Python model of the converter: rebuild, ENOB, error terms and block-run figures."""

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import biera_model as model  # noqa: E402
from model.linearity import inl_dnl, worst  # noqa: E402
from model import runs  # noqa: E402
from model.runs import ALL_FIGURES, FigureError, parameters_from_runs, read_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ctrl_decisions.txt"
FREQUENCY = model.RECORD_CYCLES / model.RECORD_SAMPLES


def with_gain_error(params, epsilon):
    return dataclasses.replace(params, ratio_a=model.NOMINAL_RATIO * (1 - epsilon),
                               ratio_b=model.NOMINAL_RATIO * (1 - epsilon))


def plan_code(estimate):
    return min(max(math.floor(estimate / 32 + 512.5), 0), 1023)


# code rebuild

def read_cases(path):
    cases = []
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) < 4 or not all(re.fullmatch("[01]{7}", word) for word in words[:4]):
            raise ValueError(f"{path.name}: bad line {line!r}")
        label = re.search(r"\b(\d+)\s*$", " ".join(words[4:]))
        cases.append(([word.count("1") for word in words[:4]], int(label[1]) if label else None))
    return cases


def test_rebuild_matches_the_sequencer_cases():
    cases = read_cases(CASES)
    assert len(cases) >= 10
    estimates, codes = model.rebuild([ones for ones, _ in cases])
    for (ones, label), estimate, code in zip(cases, estimates, codes):
        expected = sum(weight * (2 * count - 7) for weight, count in zip([2048, 359, 63, 11], ones))
        assert estimate == expected, ones
        assert code == plan_code(expected), ones
        if label is not None:
            assert code == label, ones
    assert [label for _, label in cases[:3]] == [1023, 0, 512]


def test_rebuild_over_every_decision():
    ones = np.stack(np.meshgrid(*[np.arange(8)] * 4, indexing="ij"), axis=-1).reshape(-1, 4)
    estimates, codes = model.rebuild(ones)
    assert list(codes) == [plan_code(int(estimate)) for estimate in estimates]
    assert estimates.min() == -17367 and estimates.max() == 17367


# enob and sine fit

def test_sine_fit_recovers_a_known_sine():
    index = np.arange(model.RECORD_SAMPLES)
    frequency = FREQUENCY * 1.0002
    samples = 0.013 + 0.7 * np.sin(2 * np.pi * frequency * index + 0.6)
    amplitude, offset, phase, fitted = model.sine_fit(samples, FREQUENCY)
    assert amplitude == pytest.approx(0.7, abs=1e-9)
    assert offset == pytest.approx(0.013, abs=1e-9)
    assert phase == pytest.approx(0.6, abs=1e-7)
    assert fitted == pytest.approx(frequency, rel=1e-9)


def test_enob_of_an_ideal_10_bit_quantiser():
    sine = model.coherent_sine(0.98)
    codes = np.clip(np.floor(sine / model.LSB_V + 512.5), 0, 1023)
    enob_bits, sinad_db = model.effective_bits(model.code_volts(codes), FREQUENCY)
    assert enob_bits == pytest.approx(10.0, abs=0.05)
    assert sinad_db == pytest.approx(6.02 * 10 + 1.76 + 20 * math.log10(0.98), abs=0.3)


def test_enob_of_the_ideal_converter():
    enob_bits, _, codes = model.enob(model.Parameters.ideal())
    assert enob_bits == pytest.approx(9.72, abs=0.05)
    assert len(codes) == model.RECORD_SAMPLES


def test_enob_with_the_budgeted_gain_error_and_noise():
    low = with_gain_error(model.Parameters.ideal(), 0.005)
    assert model.enob(low)[0] == pytest.approx(9.47, abs=0.05)
    noisy = dataclasses.replace(low, cs_f=model.NOMINAL_CS_F, cf_f=model.NOMINAL_CF_F, amp_noise_v=120e-6)
    assert model.enob(noisy)[0] == pytest.approx(9.44, abs=0.05)


def test_conversion_without_noise_is_deterministic():
    params = dataclasses.replace(model.Parameters.ideal(), cs_f=model.NOMINAL_CS_F,
                                 cf_f=model.NOMINAL_CF_F, amp_noise_v=100e-6)
    inputs = np.linspace(-0.95, 0.95, 17)
    assert np.array_equal(model.convert(params, inputs), model.convert(params, inputs))
    assert np.array_equal(model.convert(params, inputs, noise=True, seed=3),
                          model.convert(params, inputs, noise=True, seed=3))
    assert model.convert(params, [0.0])[0] == 512


# error terms

def test_gain_error_at_the_largest_first_residue():
    # thresholds 40 mV high (the 30 mV threshold and 10 mV DAC budgets) put the first residue at its 165 mV bound just below +290 mV
    raised = dataclasses.replace(model.Parameters.ideal(),
                                 thresholds_v=[value + 0.040 for value in model.IDEAL_THRESHOLDS_V])
    epsilon = 0.01
    inputs = np.linspace(0.040, 0.290, 100001)[1:-1]

    def error_at_top(params):
        assert np.all(model.decisions(params, inputs)[:, 0] == 4)
        error = model.code_volts(model.convert(params, inputs)) - inputs
        # a line fitted over the whole segment averages out the last decision's remainder of up to 0.35 LSB
        return np.polyval(np.polyfit(inputs, error, 1), 0.290) / model.LSB_V

    shift = error_at_top(with_gain_error(raised, epsilon)) - error_at_top(raised)
    assert shift == pytest.approx(-epsilon * 0.165 / model.LSB_V, abs=0.1)


def test_stage_gains_of_known_terms():
    params = dataclasses.replace(model.Parameters.ideal(), ratio_a=5.69, ratio_b=5.68, open_loop_gain=1e4,
                                 settling_error=1e-3)
    finite_gain = 1 / (1 + 1 / (1e4 * 0.12))
    expected = [ratio * finite_gain * 0.999 for ratio in (5.69, 5.68, 5.69)]
    assert model.stage_gains(params) == pytest.approx(expected, rel=1e-12)


def test_offset_budget_and_full_scale_clip():
    ideal = model.Parameters.ideal()
    gains = model.stage_gains(ideal)
    # the input-referred amplifier offset that puts the converter offset at 10 mV, 5.67 mV with beta = 0.12
    reach = sum(1 / math.prod(gains[:count]) for count in range(1, 4)) / ideal.feedback_factor
    params = dataclasses.replace(ideal, offset_v=0.010 / reach)
    assert params.offset_v == pytest.approx(5.67e-3, abs=0.01e-3)

    _, _, codes = model.enob(params, amplitude_v=0.98)
    offset = model.sine_fit(model.code_volts(codes), FREQUENCY)[1]
    assert offset == pytest.approx(0.010, abs=0.3e-3)
    assert codes.min() > 0 and codes.max() < 1023

    _, _, clipped = model.enob(params, amplitude_v=1.00)
    assert clipped.max() == 1023


def test_noise_reaches_the_input_as_budgeted():
    params = dataclasses.replace(model.Parameters.ideal(), cs_f=model.NOMINAL_CS_F, cf_f=model.NOMINAL_CF_F)
    assert model.thermal_noise_v(params.cs_f, 27.0) == pytest.approx(85.6e-6, rel=0.01)
    inputs = np.zeros(20000)
    spread = np.std(model.sample(params, inputs, np.random.default_rng(5)))
    assert spread == pytest.approx(model.thermal_noise_v(params.cs_f, 27.0), rel=0.03)


# block-run figures

HALVES = ("ap", "an", "bp", "bn")
SEGMENT_FF = {"ap": [158.0, 158.5, 157.5, 158.2, 158.0, 157.8, 158.3], "an": [158.1, 158.0, 157.9, 158.0, 158.4, 158.0, 157.6],
              "bp": [157.9, 158.2, 158.0, 158.1, 157.7, 158.3, 158.0], "bn": [158.0, 157.8, 158.2, 158.0, 158.1, 157.9, 158.2]}
CS_FF = {"ap": 1128.0, "an": 1128.4, "bp": 1128.8, "bn": 1128.2}


def offset_run(params, vin=0.125 + 0.125 / 5.7):
    """Offset-run figures that a converter of the given parameters would print."""
    fired = (True, True, True, True, False, False, False)
    gain_a, gain_b, _ = model.stage_gains(params)
    amplifier = params.offset_v / params.feedback_factor
    first = gain_a * (vin - model.dac_level(params, fired, "a")) + amplifier + params.array_offset_a_v
    second = gain_b * (first - model.dac_level(params, fired, "b")) + amplifier + params.array_offset_b_v
    return {"offset_input_v": vin, "offset_r1_v": first, "offset_r2_v": second, "dac_span_v": params.span_v}


def run_log(**changes):
    figures = {"open_loop_gain_swing_db": 85.5, "vos_mv": -1.5,
               "ratio_ap": 5.69, "ratio_an": 5.68, "ratio_bp": 5.695, "ratio_bn": 5.685,
               "cs_ff": 1128.6, "cf_ff": 198.0, "settle_error_ppm": 150.0, "amp_noise_in_uv": 60.0,
               "amp_noise_gain": 1 / 0.12,
               "offset_input_v": 0.14693, "offset_r1_v": 0.1201, "offset_r2_v": -0.0312, "dac_span_v": 0.8895}
    figures |= {f"cmp{index}_error_mv": 2.0 * (index - 3) for index in range(7)}
    figures |= {f"cs_{half}_ff": CS_FF[half] for half in HALVES}
    figures |= {f"seg{index}_{half}_ff": SEGMENT_FF[half][index] for half in HALVES for index in range(7)}
    figures |= changes
    lines = ["Circuit: biera", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


def test_figures_map_onto_the_parameters():
    params = parameters_from_runs(read_figures(run_log(), ALL_FIGURES), 27.0)
    assert params.ratio_a == pytest.approx(5.685)
    assert params.ratio_b == pytest.approx(5.69)
    assert params.open_loop_gain == pytest.approx(10 ** (85.5 / 20))
    assert params.feedback_factor == pytest.approx(0.12)
    assert params.settling_error == pytest.approx(150e-6)
    assert params.offset_v == pytest.approx(-1.5e-3)
    assert params.thresholds_v[0] == pytest.approx(-0.756)
    assert params.thresholds_v[6] == pytest.approx(0.756)
    assert params.cs_f == pytest.approx(1.1286e-12)
    assert params.cf_f == pytest.approx(0.198e-12)
    assert params.amp_noise_v == pytest.approx(60e-6)
    assert params.span_v == pytest.approx(0.8895)
    assert params.segment_share_a[1] == pytest.approx((158.5 / 1128.0 + 158.0 / 1128.4) / 2)
    assert params.segment_share_b[4] == pytest.approx((157.7 / 1128.8 + 158.1 / 1128.2) / 2)
    assert model.Parameters.from_dict(params.to_dict()) == params


def test_unequal_segments_set_the_dac_levels():
    shares = (0.140, 0.141, 0.139, 0.1405, 0.1395, 0.142, 0.138)
    params = dataclasses.replace(model.Parameters.ideal(), span_v=0.89, segment_share_a=shares)
    four = (True, True, True, True, False, False, False)
    assert model.dac_level(params, four, "a") == pytest.approx(0.89 * (0.140 + 0.141 + 0.139 + 0.1405 - 0.1395 - 0.142 - 0.138))
    assert model.dac_level(params, four, "b") == pytest.approx(0.125 * 0.89 / model.NOMINAL_SPAN_V)
    # a bubble switches the segments of the comparators that fired, not the first four
    bubble = (True, True, True, False, True, False, False)
    assert model.dac_level(params, bubble, "a") == pytest.approx(0.89 * (0.140 + 0.141 + 0.139 - 0.1405 + 0.1395 - 0.142 - 0.138))
    # a segment 0.5 % large on array A moves only the residues of A, and only where it switches
    larger = list(model.Parameters.ideal().segment_share_a)
    larger[4] *= 1.005
    moved = dataclasses.replace(model.Parameters.ideal(), segment_share_a=tuple(larger))
    held = np.array([0.1, 0.3])
    residue = model.amplify(moved, held, model.fired(moved, held), "a", 5.7, None)
    nominal = model.amplify(model.Parameters.ideal(), held, model.fired(moved, held), "a", 5.7, None)
    assert residue[0] - nominal[0] == pytest.approx(5.7 * 0.005 * (8 / 57) * model.NOMINAL_SPAN_V)
    assert residue[1] - nominal[1] == pytest.approx(-5.7 * 0.005 * (8 / 57) * model.NOMINAL_SPAN_V)


def test_array_offsets_come_back_from_the_offset_run():
    shares = (0.1404, 0.1402, 0.1401, 0.1403, 0.1399, 0.1400, 0.1405)
    truth = dataclasses.replace(model.Parameters.ideal(), ratio_a=5.69, ratio_b=5.68, open_loop_gain=2e4,
                                offset_v=-0.8e-3, segment_share_a=shares, span_v=0.8903,
                                array_offset_a_v=0.012, array_offset_b_v=-0.007)
    start = dataclasses.replace(truth, array_offset_a_v=0.0, array_offset_b_v=0.0)
    found = runs.array_offsets(start, offset_run(truth))
    assert found == pytest.approx((0.012, -0.007), abs=1e-9)
    swapped = runs.array_offsets(start, offset_run(dataclasses.replace(truth, array_offset_a_v=-0.007,
                                                                            array_offset_b_v=0.012)))
    assert swapped == pytest.approx((-0.007, 0.012), abs=1e-9)


def test_the_offset_moves_the_zero_code_as_the_transistors_do():
    # 6 mV of array A's output offset is 1.05 mV at the input, about half an LSB, and moves the code of an
    # input half an LSB from a code edge by one
    params = dataclasses.replace(model.Parameters.ideal(), array_offset_a_v=0.006)
    edge = 0.5 * model.LSB_V
    assert model.convert(model.Parameters.ideal(), [edge - 0.3e-3])[0] == 512
    assert model.convert(params, [edge - 0.3e-3])[0] == 513
    assert model.convert(dataclasses.replace(params, array_offset_a_v=-0.006), [-edge + 0.3e-3])[0] == 511


def test_noise_gain_below_one_fails():
    with pytest.raises(FigureError, match="noise gain"):
        parameters_from_runs(read_figures(run_log(amp_noise_gain=0.9), ALL_FIGURES), 27.0)


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="vos_mv"):
        read_figures(run_log(vos_mv=None), ALL_FIGURES)
    with pytest.raises(FigureError, match="dac_span_v"):
        parameters_from_runs({name: 1.0 for name in ALL_FIGURES if name != "dac_span_v"}, 27.0)
    with pytest.raises(FigureError, match="seg3_bn_ff"):
        read_figures(run_log(seg3_bn_ff=None), ALL_FIGURES)
    with pytest.raises(FigureError, match="half-array an"):
        parameters_from_runs(read_figures(run_log(cs_an_ff=0.0), ALL_FIGURES), 27.0)
    with pytest.raises(ValueError, match="span_v"):
        model.Parameters.from_dict({name: value for name, value in model.Parameters.ideal().to_dict().items()
                                    if name != "span_v"})


def test_garbled_figure_fails():
    for garbled in ["1.2.3e-01", "failed", "nan", "1e999", ""]:
        text = run_log().replace("settle_error_ppm    =  1.500000e+02", f"settle_error_ppm    =  {garbled}")
        with pytest.raises(FigureError, match="settle_error_ppm"):
            read_figures(text, ALL_FIGURES)


def test_figure_printed_twice():
    text = run_log() + "vos_mv = -1.500000e+00\n"
    assert read_figures(text, ["vos_mv"]) == {"vos_mv": -1.5}
    with pytest.raises(FigureError, match="twice"):
        read_figures(text + "vos_mv = 2.0\n", ["vos_mv"])


# worst values

def test_worst_keeps_sign_in_either_order():
    assert worst([0.3, -0.5]) == -0.5
    assert worst([-0.5, 0.3]) == -0.5
    assert worst([0.5, -0.3]) == 0.5
    assert worst([-0.3, 0.5]) == 0.5


def test_inl_dnl_of_known_widths():
    counts = np.full(1024, 200)
    counts[10], counts[20] = 300, 150
    mean = counts[1:1023].mean()
    inl, dnl = inl_dnl(counts)
    assert dnl[10 - 1] == pytest.approx(300 / mean - 1) and dnl[20 - 1] == pytest.approx(150 / mean - 1)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-9)
    assert inl[15] == pytest.approx(300 / mean - 1 + 14 * (200 / mean - 1))
    assert worst(dnl) == pytest.approx(300 / mean - 1)
    counts[10], counts[20] = 250, 100
    assert worst(inl_dnl(counts)[1]) == pytest.approx(100 / counts[1:1023].mean() - 1)


# estimate agreement limit

def staircase_rise(params, shifted, inputs):
    """Largest estimate difference between two parameter sets over the inputs."""
    first, _ = model.rebuild(model.decisions(params, inputs))
    second, _ = model.rebuild(model.decisions(shifted, inputs))
    return int(np.abs(second - first).max())


def estimate_limit():
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "biera.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "estimate_agreement")


def test_estimate_limit_follows_from_the_model_budget():
    # a converter like the slow corner's: gain 0.22 % low, thresholds a few mV off
    base = dataclasses.replace(model.Parameters.ideal(), ratio_a=5.6873, ratio_b=5.6873,
                               thresholds_v=[value + error * 1e-3 for value, error in
                                             zip(model.IDEAL_THRESHOLDS_V, [3, -5, 2, 0, 4, -6, 15])])
    inputs = np.linspace(-0.95, 0.95, 400001)

    def shifted(input_v=0.0, gain=0.0, span=0.0):
        return dataclasses.replace(base, array_offset_a_v=input_v * base.ratio_a, ratio_a=base.ratio_a * (1 + gain),
                                   ratio_b=base.ratio_b * (1 + gain), span_v=base.span_v * (1 + span))

    # one step of the last decision below 0.35 mV at the input, one more step of 6 above it
    assert staircase_rise(base, shifted(0.3e-3), inputs) == 22
    assert staircase_rise(base, shifted(0.4e-3), inputs) == 28

    # the budget: 0.1 mV of offset, 0.1 % of gain (0.165 mV at the largest residue), 0.02 % of span
    worst = max(staircase_rise(base, shifted(offset * 0.1e-3, gain * 1e-3, span * 2e-4), inputs)
                for offset in (-1, 1) for gain in (-1, 1) for span in (-1, 1))
    assert worst == estimate_limit() == 28

    # an offset error of 1 mV, a model that leaves out half an LSB, is past the limit
    assert staircase_rise(base, shifted(1.0e-3), inputs) > estimate_limit()
    assert staircase_rise(base, shifted(-1.0e-3), inputs) > estimate_limit()
