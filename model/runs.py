"""Model parameters from the figures that the block runs print."""

import dataclasses
import math
import re

from . import biera_model
from .biera_model import IDEAL_THRESHOLDS_V, SEGMENTS, Parameters

HALVES = ("ap", "an", "bp", "bn")
FIGURES = {
    "stability": ["open_loop_gain_swing_db", "vos_mv"],
    "caparray": ["ratio_ap", "ratio_an", "ratio_bp", "ratio_bn", "cs_ff", "cf_ff"]
                + [f"cs_{half}_ff" for half in HALVES]
                + [f"seg{index}_{half}_ff" for half in HALVES for index in range(SEGMENTS)],
    "settle": ["settle_error_ppm"],
    "thresholds": [f"cmp{index}_error_mv" for index in range(7)],
    "noise": ["amp_noise_in_uv", "amp_noise_gain"],
    "offset": ["offset_input_v", "offset_r1_v", "offset_r2_v", "dac_span_v"],
}
ALL_FIGURES = [name for names in FIGURES.values() for name in names]

# the offset run forces four comparators (0 to 3) to fire at decisions 1 and 2
OFFSET_RUN_FIRED = (True, True, True, True, False, False, False)

# twice the 50 mV that the offset and sampling budget allows at the output
PLAUSIBLE_OFFSET_V = 0.100

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)")


class FigureError(ValueError):
    pass


def figure_lines(text):
    """(name, word, line) of every "name = word" line of an ngspice log, in order."""
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            yield match[1], match[2], line.strip()


def number(name, word, line):
    """The value of a figure's word, which must be a finite number."""
    if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
        raise FigureError(f"{name}: unreadable value in {line!r}")
    return float(word)


def read_figures(text, names):
    """Values of the named figures from ngspice lines such as "vos_mv   = 1.234e+00".

    A name that is missing, that appears twice with different values, or whose value is not a
    finite number raises FigureError.
    """
    found = {}
    for name, word, line in figure_lines(text):
        if name not in names:
            continue
        value = number(name, word, line)
        if name in found and found[name] != value:
            raise FigureError(f"{name}: printed twice, {found[name]} and {value}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"figures not found: {', '.join(missing)}")
    return found


def segment_shares(figures, array):
    """Each segment's share of Cs, the mean over the array's two halves."""
    halves = [f"{array}p", f"{array}n"]
    for half in halves:
        if not figures[f"cs_{half}_ff"] > 0:
            raise FigureError(f"Cs of half-array {half} is {figures[f'cs_{half}_ff']} fF")
    return tuple(sum(figures[f"seg{index}_{half}_ff"] / figures[f"cs_{half}_ff"] for half in halves) / 2
                 for index in range(SEGMENTS))


def array_offsets(params, figures):
    """Each array's own output offset, from the offset run.

    Array A samples the input and amplifies it with four comparators fired; array B samples that
    residue and amplifies it with the same decision. Each residue less what the model's gain and DAC
    level make of the value held is the array's whole output offset, and the amplifier's part from
    the stability run, offset / beta, is taken out of it. The held values sit near the DAC level, so
    the gain's own error hardly enters.
    """
    fired = OFFSET_RUN_FIRED
    gain_a, gain_b, _ = biera_model.stage_gains(params)
    level_a = biera_model.dac_level(params, fired, "a")
    level_b = biera_model.dac_level(params, fired, "b")
    amplifier = params.offset_v / params.feedback_factor
    whole_a = figures["offset_r1_v"] - gain_a * (figures["offset_input_v"] - level_a)
    whole_b = figures["offset_r2_v"] - gain_b * (figures["offset_r1_v"] - level_b)
    for array, whole in (("A", whole_a), ("B", whole_b)):
        if abs(whole) > PLAUSIBLE_OFFSET_V:
            raise FigureError(f"array {array}'s output offset of {1000 * whole:.1f} mV is past any offset that "
                              f"amplifies: the offset run did not work")
    return whole_a - amplifier, whole_b - amplifier


def parameters_from_runs(figures, temperature_c):
    """Parameters of one corner from the block-run figures (names and units as FIGURES lists them)."""
    missing = [name for name in ALL_FIGURES if name not in figures]
    if missing:
        raise FigureError(f"figures not given: {', '.join(missing)}")

    # beta from the noise gain over the closed-loop band: at 10 Hz the stability bench's dc hold
    # path takes over the feedback, and the loop gain there gives 0.10 where the band gives 0.13.
    # the open-loop gain is the one at 0.4 V a side, near the residues' swing, where it is lowest
    open_loop_gain = 10 ** (figures["open_loop_gain_swing_db"] / 20)
    if not figures["amp_noise_gain"] > 1:
        raise FigureError(f"noise gain {figures['amp_noise_gain']:.4g} is not above 1")
    feedback_factor = 1 / figures["amp_noise_gain"]

    thresholds = [ideal + figures[f"cmp{index}_error_mv"] * 1e-3 for index, ideal in enumerate(IDEAL_THRESHOLDS_V)]
    params = Parameters(
        ratio_a=(figures["ratio_ap"] + figures["ratio_an"]) / 2,
        ratio_b=(figures["ratio_bp"] + figures["ratio_bn"]) / 2,
        open_loop_gain=open_loop_gain,
        feedback_factor=feedback_factor,
        settling_error=figures["settle_error_ppm"] * 1e-6,
        offset_v=figures["vos_mv"] * 1e-3,
        array_offset_a_v=0.0,
        array_offset_b_v=0.0,
        thresholds_v=tuple(thresholds),
        segment_share_a=segment_shares(figures, "a"),
        segment_share_b=segment_shares(figures, "b"),
        span_v=figures["dac_span_v"],
        temperature_c=float(temperature_c),
        cs_f=figures["cs_ff"] * 1e-15,
        cf_f=figures["cf_ff"] * 1e-15,
        amp_noise_v=figures["amp_noise_in_uv"] * 1e-6,
    )
    offset_a, offset_b = array_offsets(params, figures)
    return dataclasses.replace(params, array_offset_a_v=offset_a, array_offset_b_v=offset_b)
