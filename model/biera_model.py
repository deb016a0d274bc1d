"""Behavioural model of the BIERA cyclic converter, stage by stage, with the code rebuild of the sequencer."""

import dataclasses
import math

import numpy as np
from scipy import constants, optimize

FULL_SCALE_V = 2.0
LSB_V = FULL_SCALE_V / 1024
ZERO_CODE = 512
NOMINAL_RATIO = 5.70
IDEAL_THRESHOLDS_V = (-0.750, -0.500, -0.250, 0.0, 0.250, 0.500, 0.750)
NOMINAL_SPAN_V = 57 / 64
NOMINAL_FEEDBACK_FACTOR = 0.12
UNIT_CAPACITOR_F = 19.8e-15
NOMINAL_CS_F = 57 * UNIT_CAPACITOR_F
NOMINAL_CF_F = 10 * UNIT_CAPACITOR_F

# each of the 7 dac segments holds 8 of the 57 units of Cs
SEGMENT_SHARE = 8 / 57
SEGMENTS = 7

# rebuild weights of biera_ctrl, in units of 2^-14 V
WEIGHTS = np.array([2048, 359, 63, 11], dtype=np.int64)
ESTIMATE_LSB_V = 2.0**-14

RECORD_SAMPLES = 4096
RECORD_CYCLES = 127


@dataclasses.dataclass
class Parameters:
    """Error terms of one corner, in SI units.

    Capacitors are per side. Segment shares are each DAC segment's part of Cs, the mean of an
    array's two halves, in the order of the comparators that switch them. Every residue carries the
    amplifier's input offset through 1/beta and its array's own output offset. The two add up to the
    array's whole output offset as the offset run measures it on the converter's own mismatch draw,
    so the array's term holds the switches' charge injection and, in a mismatch sample, the
    difference between that draw of the amplifier and the stability run's. The amplifier noise is an
    estimate, the input-referred rms of a .noise run integrated over the closed-loop bandwidth,
    because ngspice has no periodic noise analysis.
    """

    ratio_a: float
    ratio_b: float
    open_loop_gain: float
    feedback_factor: float
    settling_error: float
    offset_v: float
    array_offset_a_v: float
    array_offset_b_v: float
    thresholds_v: tuple
    segment_share_a: tuple
    segment_share_b: tuple
    span_v: float
    temperature_c: float
    cs_f: float
    cf_f: float
    amp_noise_v: float

    def __post_init__(self):
        for name, size in TUPLES.items():
            value = tuple(float(item) for item in getattr(self, name))
            if len(value) != size:
                raise ValueError(f"{name}: {size} values expected, got {len(value)}")
            setattr(self, name, value)

    @classmethod
    def ideal(cls):
        """Nominal converter without errors or noise."""
        return cls(ratio_a=NOMINAL_RATIO, ratio_b=NOMINAL_RATIO, open_loop_gain=math.inf,
                   feedback_factor=NOMINAL_FEEDBACK_FACTOR, settling_error=0.0, offset_v=0.0,
                   array_offset_a_v=0.0, array_offset_b_v=0.0, thresholds_v=IDEAL_THRESHOLDS_V,
                   segment_share_a=(SEGMENT_SHARE,) * SEGMENTS, segment_share_b=(SEGMENT_SHARE,) * SEGMENTS,
                   span_v=NOMINAL_SPAN_V, temperature_c=27.0, cs_f=math.inf, cf_f=math.inf, amp_noise_v=0.0)

    @classmethod
    def from_dict(cls, values):
        """Parameters from a mapping of exactly the field names, as in model_parameters.json."""
        names = {field.name for field in dataclasses.fields(cls)}
        missing, unknown = names - set(values), set(values) - names
        if missing or unknown:
            raise ValueError(f"model parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**{name: (values[name] if name in TUPLES else float(values[name])) for name in names})

    def to_dict(self):
        return dataclasses.asdict(self) | {name: list(getattr(self, name)) for name in TUPLES}


TUPLES = {"thresholds_v": 7, "segment_share_a": SEGMENTS, "segment_share_b": SEGMENTS}


def thermal_noise_v(capacitance_f, temperature_c):
    """Differential kT/C noise, rms, of a pair of capacitors of the given value a side."""
    return math.sqrt(2 * constants.k * (temperature_c + constants.zero_Celsius) / capacitance_f)


def residue_gain(params, ratio):
    """Closed-loop gain of one amplification: capacitor ratio, finite open-loop gain, settling."""
    finite_gain = 1 / (1 + 1 / (params.open_loop_gain * params.feedback_factor))
    return ratio * finite_gain * (1 - params.settling_error)


def stage_gains(params):
    """Residue gains of amplifications 1 to 3, on arrays A, B and A."""
    return [residue_gain(params, ratio) for ratio in (params.ratio_a, params.ratio_b, params.ratio_a)]


# arrays of amplifications 1 to 3
STAGE_ARRAYS = ("a", "b", "a")


def residue_noise_v(params):
    """Noise added to each residue: kT/C on Cs + Cf, and the amplifier estimate through 1/beta."""
    amplifier = params.amp_noise_v / params.feedback_factor
    return math.hypot(thermal_noise_v(params.cs_f + params.cf_f, params.temperature_c), amplifier)


def input_noise_v(params):
    """Total rms noise referred to the converter input (includes the amplifier estimate)."""
    power = thermal_noise_v(params.cs_f, params.temperature_c) ** 2
    gain = 1.0
    for stage in stage_gains(params):
        gain *= stage
        power += (residue_noise_v(params) / gain) ** 2
    return math.sqrt(power)


def sample(params, inputs_v, rng):
    """Input held on the sampling capacitors of A, with their kT/C noise when rng is given."""
    held = np.asarray(inputs_v, dtype=float)
    if rng is not None:
        held = held + rng.normal(0.0, thermal_noise_v(params.cs_f, params.temperature_c), held.shape)
    return held


def fired(params, held_v):
    """Which comparators fire, one column each, against the measured thresholds."""
    return held_v[..., None] > np.asarray(params.thresholds_v)


def dac_level(params, fired_bits, array):
    """Differential level that the amplifying array subtracts.

    Comparator k switches segment k to the high reference when it fires and to the low one when it
    does not, so each segment moves the level by its own share of the span either way.
    """
    shares = np.asarray(params.segment_share_a if array == "a" else params.segment_share_b)
    return params.span_v * (np.where(fired_bits, 1.0, -1.0) @ shares)


def amplify(params, held_v, fired_bits, array, gain, rng):
    """Next residue: the held value less the DAC level times the stage gain, plus offsets and noise.

    The amplifier offset and noise reach the output through the noise gain 1/beta, and the array's
    own offset adds at the output. The noise term holds kT/C of the next sample and the amplifier's
    .noise estimate.
    """
    own = params.array_offset_a_v if array == "a" else params.array_offset_b_v
    residue = (gain * (held_v - dac_level(params, fired_bits, array))
               + params.offset_v / params.feedback_factor + own)
    if rng is not None:
        residue = residue + rng.normal(0.0, residue_noise_v(params), residue.shape)
    return residue


def decisions(params, inputs_v, noise=False, seed=1):
    """Comparator counts of the four cycles, one row per input."""
    rng = np.random.default_rng(seed) if noise else None
    held = sample(params, inputs_v, rng)
    counts = []
    for gain, array in zip(stage_gains(params), STAGE_ARRAYS):
        bits = fired(params, held)
        counts.append(np.count_nonzero(bits, axis=-1))
        held = amplify(params, held, bits, array, gain, rng)
    counts.append(np.count_nonzero(fired(params, held), axis=-1))
    return np.stack(counts, axis=-1)


def rebuild(ones):
    """Estimate (2^-14 V units) and code from the four counts, exactly as biera_ctrl forms them."""
    ones = np.asarray(ones, dtype=np.int64)
    estimate = (2 * ones - 7) @ WEIGHTS
    rounded = np.right_shift(estimate + 16, 5)
    return estimate, np.clip(rounded + ZERO_CODE, 0, 1023)


def convert(params, inputs_v, noise=False, seed=1):
    """Output codes for the differential input voltages; deterministic without noise."""
    return rebuild(decisions(params, inputs_v, noise, seed))[1]


def code_volts(codes):
    """Input voltage that each code stands for."""
    return (np.asarray(codes, dtype=float) - ZERO_CODE) * LSB_V


def sine_fit(samples, frequency_guess):
    """Four-parameter least-squares sine fit.

    samples = offset + amplitude * sin(2 pi frequency n + phase), with n the sample index and the
    frequency in cycles per sample. A three-parameter linear fit at the guessed frequency starts the
    nonlinear fit. Returns amplitude (positive), offset, phase (radians, -pi to pi) and frequency.
    """
    samples = np.asarray(samples, dtype=float)
    index = np.arange(samples.size)

    def basis(frequency):
        angle = 2 * np.pi * frequency * index
        return np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])

    start = np.linalg.lstsq(basis(frequency_guess), samples, rcond=None)[0]

    def residual(x):
        return basis(x[3]) @ x[:3] - samples

    def jacobian(x):
        angle = 2 * np.pi * x[3] * index
        slope = 2 * np.pi * index * (x[0] * np.cos(angle) - x[1] * np.sin(angle))
        return np.column_stack([basis(x[3]), slope])

    fit = optimize.least_squares(residual, [*start, frequency_guess], jac=jacobian, method="lm",
                                 xtol=1e-15, ftol=1e-15, gtol=1e-15)
    in_phase, quadrature, offset, frequency = fit.x
    return math.hypot(in_phase, quadrature), offset, math.atan2(quadrature, in_phase), frequency


def effective_bits(samples_v, frequency_guess, full_scale_v=FULL_SCALE_V):
    """ENOB and SINAD (dB) of a sine record in volts.

    ENOB = log2(FSR / (NAD * sqrt(12))), with FSR the full-scale range and NAD the rms of the
    residual of a four-parameter sine fit, as defined in "IEEE Standard for Terminology and Test
    Methods for Analog-to-Digital Converters" (IEEE Std 1241). SINAD is the rms of the fitted sine
    over NAD.
    """
    samples_v = np.asarray(samples_v, dtype=float)
    amplitude, offset, phase, frequency = sine_fit(samples_v, frequency_guess)
    index = np.arange(samples_v.size)
    fitted = offset + amplitude * np.sin(2 * np.pi * frequency * index + phase)
    noise_and_distortion = np.sqrt(np.mean((samples_v - fitted) ** 2))
    enob_bits = math.log2(full_scale_v / (noise_and_distortion * math.sqrt(12)))
    sinad_db = 20 * math.log10(amplitude / math.sqrt(2) / noise_and_distortion)
    return enob_bits, sinad_db


def coherent_sine(amplitude_v, samples=RECORD_SAMPLES, cycles=RECORD_CYCLES):
    """Input record of a prime number of cycles in a power-of-two number of samples."""
    return amplitude_v * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def enob(params, seed=1, amplitude_v=0.98):
    """ENOB per IEEE Std 1241 (FSR = 2 V), SINAD in dB and the codes of a coherent sine, noise on.

    The noise holds kT/C of every sample and the amplifier noise, the latter an estimate from .noise.
    """
    codes = convert(params, coherent_sine(amplitude_v), noise=True, seed=seed)
    enob_bits, sinad_db = effective_bits(code_volts(codes), RECORD_CYCLES / RECORD_SAMPLES)
    return enob_bits, sinad_db, codes
