import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
INPUT_CODES = [32, 169, 306, 443, 580, 717, 854, 991]


# CONVERTER ERROR

def test_ideal_quantizer_reads_zero():
    vin = measure.code_centre(INPUT_CODES)
    assert measure.dc_error_lsb(vin, measure.ideal_code(vin)) == 0.0


def test_ideal_quantizer_with_offset_reads_zero():
    vin = measure.code_centre(INPUT_CODES)
    assert measure.dc_error_lsb(vin, measure.ideal_code(vin) + 3) == 0.0


def test_gain_error_is_removed():
    vin = measure.code_centre(INPUT_CODES)
    codes = measure.ideal_code(vin * 1.01)
    assert measure.dc_error_lsb(vin, codes) <= 1.0


def test_bowed_ramp_reads_its_bow():
    # synthetic converter with a parabolic error of exactly 6 LSB at mid-scale
    vin = measure.code_centre(INPUT_CODES)
    shape = 1 - (vin / vin.max()) ** 2
    codes = measure.ideal_code(vin) + np.round(6 * shape).astype(int)
    found = measure.dc_error_lsb(vin, codes)
    assert found == pytest.approx(6 * shape.max(), abs=0.51)
    assert measure.dc_error_lsb(vin, measure.ideal_code(vin) + np.round(12 * shape).astype(int)) > 1.8 * found


def test_worst_error_in_either_order():
    vin = measure.code_centre(INPUT_CODES)
    codes = measure.ideal_code(vin)
    first, second = codes.copy(), codes.copy()
    first[2] += 2
    first[5] -= 5
    second[2] -= 5
    second[5] += 2
    assert measure.dc_error_lsb(vin, first) == measure.dc_error_lsb(vin, second) == 5.0


def test_rail_code_fails():
    vin = measure.code_centre(INPUT_CODES)
    codes = measure.ideal_code(vin)
    codes[-1] = 1023
    with pytest.raises(measure.MeasureError):
        measure.dc_error_lsb(vin, codes)


def test_unequal_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.dc_error_lsb([0.1, 0.2, 0.3], [1, 2])


# WAVEFORMS

def pulse_train(time, starts, width, vdd):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = vdd
    return wave


def test_codes_read_at_done():
    time = np.linspace(0, 10e-6, 100001)
    vdd = 1.8
    done = pulse_train(time, [2e-6, 6e-6], 250e-9, vdd)
    values = np.where(time < 4e-6, 0b1010011001, 0b0101100110)
    bits = [vdd * ((values >> weight) & 1) for weight in range(10)]
    codes, stamps = measure.codes_at_done(time, bits, done, vdd)
    assert codes.tolist() == [0b1010011001, 0b0101100110]
    assert stamps[0] == pytest.approx(2.125e-6, abs=1e-9)


def test_residue_taken_before_the_falling_edge():
    # The residue steps at each rising edge of pa to the value that the falling edge must see,
    # and jumps to an unrelated value when pa falls, as the resampling does.
    time = np.linspace(0, 2e-6, 200001)
    vdd = 1.8
    pa = pulse_train(time, [0.1e-6, 0.6e-6, 1.1e-6], 200e-9, vdd)
    settled = np.select([time < 0.1e-6, time < 0.3e-6, time < 0.6e-6, time < 0.8e-6, time < 1.1e-6, time < 1.3e-6],
                        [0.0, 0.3, 0.78, -0.7, -0.05, 0.5], 0.79)
    outp, outn = 0.9 + settled / 2, 0.9 - settled / 2
    peak, residues = measure.residue_peak(time, outp, outn, pa, vdd)
    assert residues == pytest.approx([0.3, -0.7, 0.5], abs=1e-6)
    assert peak == pytest.approx(0.7, abs=1e-6)
    swapped, _ = measure.residue_peak(time, outn, outp, pa, vdd)
    assert swapped == pytest.approx(peak)


def test_residue_without_amplify_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.residue_peak(time, time * 0, time * 0, time * 0, 1.8)


def test_power_of_known_pins():
    time = np.linspace(0, 1e-6, 1001)
    supply = (np.full_like(time, 1.8), np.where(time < 0.5e-6, 100e-6, 300e-6))
    ladder = (np.full_like(time, 1.3), np.full_like(time, 20e-6)), (np.full_like(time, 0.5), np.full_like(time, -20e-6))
    watts = measure.average_power(time, [supply, *ladder], 0, 1e-6)
    assert watts == pytest.approx(1.8 * 200e-6 + 0.8 * 20e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [supply], 0, 2e-6)


def test_read_table_case(tmp_path):
    table = measure.read_table(CASES / "wrdata_small.txt", ["v(outp)", "v(outn)"])
    assert table["v(outp)"].tolist() == [0.9, 1.1, 1.2]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["v(outp)"])


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_small.txt", ["v(pa)"])


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_garbled.txt", ["v(outp)"])


def test_nan_in_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_nan.txt", ["v(outp)", "v(outn)"])


def test_truncated_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_truncated.txt", ["v(outp)", "v(outn)"])


# MDAC FIT

def residues(gain, levels, inputs):
    return [gain * x - levels[digit] for digit, x in inputs]


INPUTS = [(-5, -0.55), (-5, -0.75), (-3, -0.3), (-3, -0.5), (-1, -0.2), (-1, 0.05),
          (1, -0.05), (1, 0.2), (3, 0.3), (3, 0.5), (5, 0.55), (5, 0.75)]


def test_fit_recovers_gain_and_levels():
    levels = {digit: digit * 0.4 * 1.001 for digit in (-5, -3, -1, 1, 3, 5)}
    residue = residues(2.994, levels, INPUTS)
    gain, found = measure.residue_fit([x for _, x in INPUTS], residue, [d for d, _ in INPUTS])
    assert gain == pytest.approx(2.994, abs=1e-9)
    assert found[5] == pytest.approx(2.002, abs=1e-9)
    assert found[-1] == pytest.approx(-0.4004, abs=1e-9)


def test_swapped_residue_sign_gives_negative_gain():
    levels = {digit: digit * 0.4 for digit in (-5, -3, -1, 1, 3, 5)}
    residue = [-value for value in residues(3.0, levels, INPUTS)]
    gain, _ = measure.residue_fit([x for _, x in INPUTS], residue, [d for d, _ in INPUTS])
    assert gain == pytest.approx(-3.0)


def test_fit_needs_two_inputs_a_digit():
    with pytest.raises(measure.MeasureError):
        measure.residue_fit([0.1, 0.2, 0.3], [0.3, 0.6, 0.5], [1, 1, 3])


# LOOP GAIN

def toy_loop(frequency, dc_gain, pole, second_pole, z_driver, z_load):
    """Double-injection readings of a two-pole loop with a driver impedance and a load."""
    s = 2j * np.pi * frequency
    a = dc_gain / ((1 + s / pole) * (1 + s / second_pole))
    vx1 = -(z_driver + a * z_load) / (z_driver + z_load + a * z_load)
    vy1 = vx1 + 1
    current2 = z_driver / (z_driver + z_load + a * z_load)
    expected = a * z_load / (z_driver + z_load)
    return vx1, vy1, current2, expected


def test_loop_gain_recovers_return_ratio():
    frequency = np.logspace(0, 9, 400)
    vx1, vy1, current2, expected = toy_loop(frequency, 1e4, 2e3, 5e7, 50e3, 200e3)
    assert np.allclose(measure.loop_gain(vx1, vy1, current2), expected, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    # poles in rad/s; unity crossing near 1.6 MHz against a second pole at 8 MHz: about 79 degrees
    frequency = np.logspace(0, 9, 2000)
    *_, gain = toy_loop(frequency, 1e4, 1e3, 5e7, 0.0, 1.0)
    margin = measure.phase_margin(frequency, gain)
    crossing = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    omega = 2 * np.pi * crossing
    expected = 180 - np.degrees(np.arctan(omega / 1e3) + np.arctan(omega / 5e7))
    assert margin == pytest.approx(expected, abs=0.3)
    *_, faster = toy_loop(frequency, 1e5, 1e3, 5e7, 0.0, 1.0)
    assert measure.phase_margin(frequency, faster) < margin - 20


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 400)
    *_, gain = toy_loop(frequency, 1e4, 1e3, 5e7, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -gain)


def test_low_loop_gain_fails():
    frequency = np.logspace(0, 9, 400)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(400, 0.5 + 0j))


# BENCH SCRIPTS ON SYNTHETIC RECORDS

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def run_script(name, folder, *arguments):
    import subprocess
    done = subprocess.run([sys.executable, str(BENCHES / name), *arguments], cwd=folder, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    return done.returncode, done.stdout, done.stderr


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found.setdefault(name.strip(), []).append(float(value))
    return found


def convert_record(codes_offset):
    """Eight conversions of 4 us: ps falls at each sampling instant, done carries the code 2 us later."""
    vdd = 1.8
    time = np.arange(0, 40e-6, 5e-9)
    vin = measure.code_centre(INPUT_CODES)
    codes = measure.ideal_code(vin) + codes_offset
    starts = 2e-6 + 4e-6 * np.arange(8)
    held = np.searchsorted(starts + 0.5e-6, time)
    columns = {"time": time}
    differential = np.where(held < 8, vin[np.minimum(held, 7)], vin[7])
    columns["v(vinp)"] = 0.9 + differential / 2
    columns["v(vinn)"] = 0.9 - differential / 2
    pa = pulse_train(time, starts + 1e-6, 0.2e-6, vdd)
    # 0.3 V through every amplify phase and 10 ns past it, -0.6 V elsewhere
    residue = np.where(pulse_train(time, starts + 1e-6, 0.21e-6, vdd) > 0, 0.3, -0.6)
    columns["v(xdut.xana.outp)"] = 0.9 + residue / 2
    columns["v(xdut.xana.outn)"] = 0.9 - residue / 2
    columns["v(xdut.xana.pa)"] = pa
    columns["v(xdut.xana.ps)"] = vdd - pulse_train(time, starts, 0.5e-6, vdd)
    done = pulse_train(time, starts + 2e-6, 0.25e-6, vdd)
    shown = np.zeros_like(time, dtype=int)
    for start, code in zip(starts, codes):
        shown[time >= start + 1.9e-6] = code
    for bit in range(10):
        columns[f"v(code{bit})"] = vdd * ((shown >> bit) & 1)
    columns["v(done)"] = done
    columns["v(vdd)"] = np.full_like(time, vdd)
    columns["i(vsense_vdd)"] = np.full_like(time, 100e-6)
    columns["v(refp)"] = np.full_like(time, 1.3)
    columns["i(vsense_refp)"] = np.full_like(time, 20e-6)
    columns["v(refn)"] = np.full_like(time, 0.5)
    columns["i(vsense_refn)"] = np.full_like(time, -20e-6)
    columns["v(ibias)"] = np.full_like(time, 0.6)
    columns["i(vsense_ibias)"] = np.full_like(time, 10e-6)
    return columns


def test_convert_script_on_a_synthetic_record(tmp_path):
    offset = np.zeros(8, dtype=int)
    offset[3] = 3
    write_wrdata(tmp_path / "convert.txt", convert_record(offset))
    status, out, err = run_script("convert.py", tmp_path, "--inputs", "8")
    assert status == 0, err
    found = figures(out)
    # a 3 LSB step on one inner input, no end-point change, reads 3 LSB
    assert found["dc_error_lsb"] == [pytest.approx(3.0)]
    assert found["residue_peak_v"] == [pytest.approx(0.3, abs=1e-3)]
    expected_mw = 1e3 * (1.8 * 100e-6 + 1.3 * 20e-6 - 0.5 * 20e-6 + 0.6 * 10e-6)
    assert found["power_mw"] == [pytest.approx(expected_mw, rel=1e-3)]
    assert "code " in out


def test_convert_script_fails_on_a_missing_record(tmp_path):
    status, out, _ = run_script("convert.py", tmp_path, "--inputs", "8")
    assert status != 0
    assert "dc_error_lsb" not in out


# SWITCH SETTLING

def test_time_constant_of_a_known_rc():
    time = np.linspace(0, 100e-9, 20001)
    step = 20e-9
    tau = 3e-9
    charge_current = np.where(time >= step, np.exp(-(time - step) / tau), 0.0) * 1e-3
    assert measure.charge_time_constant(time, charge_current, step, 99e-9) == pytest.approx(tau, rel=0.01)
    assert measure.charge_time_constant(time, -charge_current, step, 99e-9) == pytest.approx(tau, rel=0.01)
    slower = np.where(time >= step, np.exp(-(time - step) / (2 * tau)), 0.0)
    assert measure.charge_time_constant(time, slower, step, 99e-9) == pytest.approx(2 * tau, rel=0.01)
    voltage = 0.9 + 0.01 * np.where(time >= step, 1 - np.exp(-(time - step) / tau), 0.0)
    assert measure.rise_time_constant(time, voltage, step, 99e-9) == pytest.approx(tau, rel=0.01)


def test_switch_across_a_capacitor():
    # 10 mV across 5 kOhm in parallel with 200 fF, driven by ideal sources: R C = 1 ns
    time = np.linspace(0, 100e-9, 100001)
    step = 20e-9
    current = np.where(time >= step, 10e-3 / 5e3, 0.0)
    spike = (time >= step) & (time < step + 200e-12)
    current = current + np.where(spike, 10e-3 * 200e-15 / 200e-12, 0.0)
    assert measure.resistor_capacitor_product(time, current, step, 99e-9) == pytest.approx(1e-9, rel=0.02)


def test_no_step_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.charge_time_constant(time, np.zeros_like(time), 20e-9, 99e-9)
    with pytest.raises(measure.MeasureError):
        measure.rise_time_constant(time, np.zeros_like(time), 20e-9, 20.5e-9)


def mdac_record(first_gain, later_gain, compression):
    """Fourteen mini-conversions as the mdac deck forces them: the residue of each cycle follows
    r = gain x - level[c], and residues beyond 0.4 V lose the given amount."""
    vdd, period = 1.8, 250e-9
    inputs = [-0.55, -0.75, -0.316667, -0.516667, -0.016667, -0.216667, 0.216667, 0.016667, 0.516667, 0.316667,
              0.75, 0.55, -0.416667, 0.416667]
    first_digits = [-5, -5, -3, -3, -1, -1, 1, 1, 3, 3, 5, 5, -5, 5]
    second_digits = [3, -1, 1, -3, 3, -1, 1, -3, 3, -1, 1, -3, 5, -5]
    levels = {digit: 0.4 * digit * 0.999 for digit in (-5, -3, -1, 1, 3, 5)}
    time = np.arange(0, 14 * 6 * period + 2 * period, 1e-9)
    columns = {name: np.zeros_like(time) for name in ["v(vinp)", "v(vinn)", "v(outp)", "v(outn)", "v(pa)", "v(samp)",
                                                       "v(res)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)"]}
    residue = np.zeros_like(time)
    differential = np.zeros_like(time)
    for index, (vin, first_digit, second_digit) in enumerate(zip(inputs, first_digits, second_digits)):
        start = index * 6 * period
        inside = lambda begin, end: (time >= start + begin * period) & (time < start + end * period)
        first = first_gain * vin - levels[first_digit]
        first -= np.sign(first) * compression * (abs(first) > 0.4)
        second = later_gain * first - levels[second_digit]
        differential[inside(0, 6)] = vin
        columns["v(samp)"][inside(0, 2)] = vdd
        columns["v(pa)"][inside(2.12, 3) | inside(4.12, 5)] = vdd
        columns["v(res)"][inside(3, 4) | inside(5, 6)] = vdd
        residue[inside(2.12, 4.12)] = first
        residue[inside(4.12, 6)] = second
        for line, threshold in enumerate((-4, -2, 0, 2, 4), 1):
            columns[f"v(t{line})"][inside(2, 4)] = vdd * (first_digit > threshold)
            columns[f"v(t{line})"][inside(4, 6)] = vdd * (second_digit > threshold)
    columns["v(vinp)"], columns["v(vinn)"] = 0.9 + differential / 2, 0.9 - differential / 2
    columns["v(outp)"], columns["v(outn)"] = 0.9 + residue / 2, 0.9 - residue / 2
    columns["v(vdd)"] = np.full_like(time, vdd)
    return {"time": time, **columns}


def test_mdac_script_on_a_synthetic_record(tmp_path):
    write_wrdata(tmp_path / "mdac.txt", mdac_record(2.9985, 2.9970, 0.5e-3))
    status, out, err = run_script("mdac.py", tmp_path)
    assert status == 0, err
    found = figures(out)
    assert found["gain"] == [pytest.approx(2.9985, abs=2e-5), pytest.approx(2.9970, abs=2e-5)]
    assert found["dac_p5_v"] == [pytest.approx(1.998, abs=1e-4)]
    assert found["dac_m1_v"] == [pytest.approx(-0.3996, abs=1e-4)]
    assert found["large_fit_error_mv"] == [pytest.approx(0.5, abs=0.02)]
    assert found["linear_fit_error_mv"][0] < 0.02


def test_mdac_script_with_a_swapped_residue(tmp_path):
    record = mdac_record(2.9985, 2.9970, 0.0)
    record["v(outp)"], record["v(outn)"] = record["v(outn)"], record["v(outp)"]
    write_wrdata(tmp_path / "mdac.txt", record)
    status, out, _ = run_script("mdac.py", tmp_path)
    found = figures(out)
    # cycle 2 compares two swapped readings and stays positive; cycle 1 turns negative and fails the row
    assert status == 0
    assert found["gain"][0] == pytest.approx(-2.9985, abs=2e-5)


def test_mdac_script_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "mdac.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    status, out, _ = run_script("mdac.py", tmp_path)
    assert status != 0
    assert "gain" not in out
