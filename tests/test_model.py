import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import adc_model  # noqa: E402
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def converter(change=None):
    parameters = adc_model.ideal_parameters()
    if change:
        change(parameters)
    return adc_model.Converter(parameters)


def finite_gain(gain):
    """Every cycle amplifies by gain, signal and DAC alike, as a finite amplifier gain does."""
    def change(parameters):
        parameters["gain"] = [gain, gain]
        parameters["levels_v"] = {digit: level * gain / 3 for digit, level in parameters["levels_v"].items()}
    return change


def compressed(parameters):
    """Residue curve 0.5 % low at 0.7 V, cubic."""
    linear = np.linspace(-1.2, 1.2, 97)
    parameters["curve"] = {"u": linear.tolist(), "r": (linear - 0.005 * linear * (linear / 0.7) ** 2).tolist()}


def high_threshold(parameters):
    parameters["thresholds_v"][3] += 0.1


# DIGITAL BACK END

def test_code_expression_is_the_rounded_down_ratio():
    total = np.arange(-16400, 16401, 2)
    expected = np.clip(512 + np.floor(256 * total / 6561), 0, 1023)
    assert np.array_equal(adc_model.code_of_sum(total), expected)


def test_ideal_codes_are_the_code_centres():
    codes = np.array([32, 169, 306, 443, 580, 717, 854, 991])
    assert np.array_equal(converter().convert(measure.code_centre(codes)), codes)


# IDEAL PARTS

def test_ideal_sndr_is_the_quantisation_limit():
    sndr, _ = adc_model.sine_test(converter())
    assert abs(sndr - adc_model.quantisation_limit_db()) < 0.5


def test_ideal_dnl_is_the_internal_grid():
    dnl, inl = adc_model.ramp_test(converter())
    assert np.max(np.abs(dnl)) < 0.1
    assert np.max(np.abs(inl)) < 0.1


# GAIN ERROR
# A gain error moves every first-digit transition by 171 times the error in LSB, and the
# internal grid adds up to 0.064 LSB.

@pytest.mark.parametrize("gain", [2.991, 2.997])
def test_gain_error_gives_its_dnl(gain):
    dnl, _ = adc_model.ramp_test(converter(finite_gain(gain)))
    predicted = 171 * abs(gain / 3 - 1)
    assert predicted - 0.05 <= np.max(np.abs(dnl)) <= predicted + 0.064


def test_gain_error_in_the_straight_line_form():
    def change(parameters):
        parameters["gain"] = [2.991, 2.991]
    dnl, _ = adc_model.ramp_test(converter(change))
    assert np.max(np.abs(dnl)) == pytest.approx(171 * 0.003, abs=0.064)


# COMPRESSION AND A HIGH THRESHOLD
# With the +Vref/3 threshold 100 mV high, residues reach 0.7 V just below it, where the curve
# is 3.5 mV low: 1.17 mV or 0.75 LSB at the input, which the code at that threshold loses.

def test_compression_shows_at_a_high_threshold():
    straight, _ = adc_model.ramp_test(converter(high_threshold))
    bent, _ = adc_model.ramp_test(converter(lambda parameters: (compressed(parameters), high_threshold(parameters))))
    code = int(512 + (adc_model.VREF / 3 + 0.1) / adc_model.LSB)
    near = slice(code - 4, code + 3)
    change = bent[near] - straight[near]
    assert change.min() == pytest.approx(-0.75, abs=0.15)
    assert np.max(np.abs(bent)) - np.max(np.abs(straight)) > 0.45


def test_compression_alone_stays_small():
    dnl, _ = adc_model.ramp_test(converter(compressed))
    assert np.max(np.abs(dnl)) < 0.35


# ERRORS THAT THE REDUNDANCY ABSORBS

def test_offsets_within_the_redundancy_leave_the_dnl():
    def change(parameters):
        parameters["comparator_sigma_v"] = 0.012
        parameters["thresholds_v"] = [value + 0.03 for value in parameters["thresholds_v"]]
    dnl, _ = adc_model.ramp_test(converter(change))
    assert np.max(np.abs(dnl)) < 0.1


def test_noise_lowers_the_sndr():
    def change(parameters):
        parameters["noise_sample_v"] = 136e-6
        parameters["noise_amplify_v"] = 550e-6
    ideal, _ = adc_model.sine_test(converter())
    noisy, _ = adc_model.sine_test(converter(change))
    assert 0.3 < ideal - noisy < 3


def test_mismatch_is_drawn_from_a_fixed_seed():
    def change(parameters):
        parameters["mim_sigma"] = adc_model.MIM_MATCHING_UM / adc_model.HALF_UNIT_UM
    first, second = converter(change), converter(change)
    assert np.array_equal(first.levels, second.levels)
    assert first.gain != [3.0, 3.0]


# MISSING OR GARBLED BLOCK RESULTS

def test_thresholds_are_read():
    found = bench.thresholds_from((CASES / "model_thresholds.log").read_text())
    assert found[4] == pytest.approx(0.5331095)


@pytest.mark.parametrize("name", ["model_thresholds_garbled.log", "model_thresholds_short.log"])
def test_bad_thresholds_fail(name):
    with pytest.raises(measure.MeasureError):
        bench.thresholds_from((CASES / name).read_text())


@pytest.mark.parametrize("name", ["model_noise_aborted.log", "model_noise_garbled.log"])
def test_bad_noise_fails(name):
    with pytest.raises(measure.MeasureError):
        bench.total_noise((CASES / name).read_text(), "test")


@pytest.mark.parametrize("name", ["no_such_record.txt", "wrdata_garbled.txt", "wrdata_truncated.txt"])
def test_bad_residue_record_fails(name):
    with pytest.raises(measure.MeasureError):
        bench.residue_points(CASES / name, [0.0] * len(bench.RESIDUE_PLAN))


@pytest.mark.parametrize("name", ["no_such_record.txt", "wrdata_garbled.txt"])
def test_bad_conversion_record_fails(name):
    with pytest.raises(measure.MeasureError):
        bench.transistor_codes(CASES / name)


@pytest.mark.parametrize("name", ["model_parameters_missing.json", "model_parameters_nan.json"])
def test_bad_parameters_fail(name):
    with pytest.raises(ValueError):
        adc_model.load(CASES / name)


def test_too_few_residues_fail():
    points = [(1, 0.1, 1, 0.1, 0.1)] * 5
    with pytest.raises(measure.MeasureError):
        bench.fit_residue(points)
