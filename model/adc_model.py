"""Behavioural model of the radix-3 cyclic converter.

Each amplify phase forms r(k) = G_k(r(k-1), c(k)), where G_k is the measured residue curve of
cycle k: the linear part g_k r(k-1) - L(c) - o_k passed through the measured output transfer T,
so that the amplifier's compression at large residues reaches the codes. With ideal parts,
g_k = 3, L(c) = (c/2) Vref, o_k = 0 and T(u) = u, which is r(k) = 3 r(k-1) - (c/2) Vref.
The sub-ADC counts the comparators whose threshold, systematic error and random offset
included, lies below the residue, and the digits are summed as the sequencer does.

The noise is an estimate: ngspice has no periodic noise analysis, so the sampled noise and the
amplify noise are integrated from .noise of the held sampling and amplify states.
"""
import json
import math

import numpy as np

VREF = 0.8                      # differential reference, V
CODES = 1024
LSB = 2 * VREF / CODES
STEPS = 7                       # amplify cycles after the sample
DIGITS = (-5, -3, -1, 1, 3, 5)
SCALE = 654621                  # 256 / 6561 in units of 2^-24

# MIM matching of the kit: sigma(dC/C) = 0.47 % um / sqrt(W L), from the mismatch term of
# the MIM capacitor model in the SKY130 SPICE model library (MIM Capacitor Model section,
# parameter sw_mm_cmim). A half-unit is 7 um x 7 um.
MIM_MATCHING_UM = 4.7e-3
HALF_UNIT_UM = 7.0
HALF_UNITS_SAMPLE = 6           # five DAC half-units and the one held at vcm, per side
HALF_UNITS_FEEDBACK = 2

COMPARATOR_SIGMA_V = 12e-3      # the specification's limit on the comparator offset sigma
SEED = 1


def ideal_parameters():
    """Ideal parts: the recursion of the architecture with no error of any kind."""
    return {
        "gain": [3.0, 3.0],                                   # cycle 1, later cycles
        "offset_v": [0.0, 0.0],
        "levels_v": {str(digit): digit * VREF / 2 for digit in DIGITS},
        "curve": {"u": [-1.2, 1.2], "r": [-1.2, 1.2]},        # output transfer T(u)
        "thresholds_v": [-2 * VREF / 3, -VREF / 3, 0.0, VREF / 3, 2 * VREF / 3],
        "comparator_sigma_v": 0.0,
        "mim_sigma": 0.0,
        "noise_sample_v": 0.0,
        "noise_amplify_v": 0.0,
        "seed": SEED,
    }


def check(parameters):
    """Every parameter present, finite and of the right shape; returns the parameters."""
    needed = ["gain", "offset_v", "levels_v", "curve", "thresholds_v", "comparator_sigma_v", "mim_sigma",
              "noise_sample_v", "noise_amplify_v", "seed"]
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise ValueError(f"model parameters lack {', '.join(missing)}")
    if len(parameters["gain"]) != 2 or len(parameters["offset_v"]) != 2:
        raise ValueError("gain and offset_v need a cycle-1 and a later-cycle value")
    if sorted(int(digit) for digit in parameters["levels_v"]) != list(DIGITS):
        raise ValueError("levels_v needs one level for each of the six digits")
    if len(parameters["thresholds_v"]) != 5:
        raise ValueError("thresholds_v needs five thresholds")
    curve = parameters["curve"]
    if len(curve.get("u", [])) < 2 or len(curve["u"]) != len(curve.get("r", [])) or np.any(np.diff(curve["u"]) <= 0):
        raise ValueError("the residue curve needs rising u and one r for each u")
    values = [*parameters["gain"], *parameters["offset_v"], *parameters["levels_v"].values(), *curve["u"], *curve["r"],
              *parameters["thresholds_v"], parameters["comparator_sigma_v"], parameters["mim_sigma"],
              parameters["noise_sample_v"], parameters["noise_amplify_v"]]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("a model parameter is not a finite number")
    return parameters


def load(path):
    with open(path) as handle:
        return check(json.load(handle))


# CAPACITOR MISMATCH

def mismatch(parameters):
    """Relative gain error and level errors (V) of each cycle's capacitors, from a fixed seed.

    A cyclic converter reuses one array, so the same draw holds in every cycle. Per side the
    output is sum_j C_j (x - d_j Vref) / (2 Cf), with d_j = +1 for a unit on refp, -1 on refn and 0
    for the unit held at vcm; the two sides add.
    """
    sigma = parameters["mim_sigma"]
    generator = np.random.default_rng(parameters["seed"])
    sample = 1 + sigma * generator.standard_normal((2, HALF_UNITS_SAMPLE))
    feedback = (1 + sigma * generator.standard_normal((2, HALF_UNITS_FEEDBACK))).sum(axis=1)
    gain = float(sum(sample[side].sum() / (2 * feedback[side]) for side in range(2))) / 3 - 1
    levels = {}
    for digit in DIGITS:
        high = (digit + 5) // 2
        sign = np.array([1.0] * high + [-1.0] * (5 - high) + [0.0])
        level = sum(float(np.dot(sample[side], sign)) * VREF / (2 * feedback[side]) for side in range(2))
        levels[digit] = level - digit * VREF / 2
    return gain, levels


# CONVERSION

class Converter:
    """The converter of one parameter set, with its mismatch and offsets drawn once."""

    def __init__(self, parameters):
        self.parameters = check(parameters)
        gain_error, level_errors = mismatch(parameters)
        self.gain = [value * (1 + gain_error) for value in parameters["gain"]]
        self.offset = list(parameters["offset_v"])
        levels = {int(digit): value for digit, value in parameters["levels_v"].items()}
        self.levels = np.array([levels[digit] + level_errors[digit] for digit in DIGITS])
        self.curve_u = np.asarray(parameters["curve"]["u"], float)
        self.curve_r = np.asarray(parameters["curve"]["r"], float)
        generator = np.random.default_rng(parameters["seed"] + 1)
        self.thresholds = np.asarray(parameters["thresholds_v"], float) + \
            parameters["comparator_sigma_v"] * generator.standard_normal(5)
        self.noise_seed = parameters["seed"] + 2

    def transfer(self, linear):
        """Measured output transfer T; straight lines through the end points beyond the table."""
        u, r = self.curve_u, self.curve_r
        inside = np.interp(linear, u, r)
        low = r[0] + (linear - u[0]) * (r[1] - r[0]) / (u[1] - u[0])
        high = r[-1] + (linear - u[-1]) * (r[-1] - r[-2]) / (u[-1] - u[-2])
        return np.where(linear < u[0], low, np.where(linear > u[-1], high, inside))

    def digit(self, residue):
        trips = (residue[:, None] > self.thresholds[None, :]).sum(axis=1)
        return 2 * trips - 5

    def residue(self, cycle, previous, digit):
        """G_k: the residue of cycle k (1 to 7) from the one before and the digit."""
        later = 0 if cycle == 1 else 1
        level = self.levels[(digit + 5) // 2]
        return self.transfer(self.gain[later] * previous - level - self.offset[later])

    def accumulate(self, vin):
        """Digit sum S of the sequencer for each differential input (V)."""
        vin = np.asarray(vin, float)
        noise = np.random.default_rng(self.noise_seed)
        sample = self.parameters["noise_sample_v"]
        amplify = self.parameters["noise_amplify_v"]
        residue = vin + sample * noise.standard_normal(vin.shape)
        total = np.zeros(vin.shape, dtype=np.int64)
        for cycle in range(1, STEPS + 2):
            digit = self.digit(residue)
            total = 3 * total + digit
            if cycle <= STEPS:
                resampled = residue if cycle == 1 else residue + sample * noise.standard_normal(vin.shape)
                residue = self.residue(cycle, resampled, digit) + amplify * noise.standard_normal(vin.shape)
        return total

    def convert(self, vin):
        return code_of_sum(self.accumulate(vin))


def code_of_sum(total):
    """clamp(512 + ((S x 654621) >>> 24), 0, 1023), as the sequencer computes it."""
    total = np.asarray(total, dtype=np.int64)
    return np.clip(512 + ((total * SCALE) >> 24), 0, CODES - 1)


# FIGURES

def sine_test(converter, samples=4096, cycles=67, amplitude=0.79):
    """SNDR (dB) of a coherent sine and its spectrum (dB below the signal) up to half the rate."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    codes = converter.convert(amplitude * np.sin(phase)).astype(float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum.sum() - spectrum[0] - signal
    relative = 10 * np.log10(np.maximum(spectrum, 1e-30) / signal)
    return float(10 * np.log10(signal / rest)), relative


def ramp_test(converter, per_code=64):
    """DNL and INL (LSB) of codes 1 to 1022 from the histogram of a slow ramp beyond full scale."""
    count = per_code * CODES
    vin = np.linspace(-VREF - 4 * LSB, VREF + 4 * LSB, count)
    codes = converter.convert(vin)
    histogram = np.bincount(codes, minlength=CODES)[1:CODES - 1].astype(float)
    dnl = histogram / histogram.mean() - 1
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl


def quantisation_limit_db(amplitude=0.79, bits=10):
    return 6.02 * bits + 1.76 + 20 * math.log10(amplitude / VREF)
