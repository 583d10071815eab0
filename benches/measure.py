import math
import pathlib
import sys

import numpy as np

VREF = 0.8                    # differential reference, V
CODES = 1024
LSB = 2 * VREF / CODES        # 1.5625 mV


class MeasureError(Exception):
    """The record can't be measured: a missing, garbled or short waveform."""


class CircuitFailure(MeasureError):
    """The circuit did not do what the figure measures, so the figure is not printed."""


# WAVEFORM FILES

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: empty file")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, the header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns[header[0].lower()]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: columns[name.lower()] for name in [header[0], *names]}


# EDGES

def crossings(time, wave, level, rising):
    """Times at which wave crosses level upwards (rising) or downwards, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, wave, when):
    return np.interp(when, time, wave)


# CONVERTER FIGURES

def ideal_code(vin):
    """Code of an ideal converter for a differential input in volts."""
    return np.clip(512 + np.floor(np.asarray(vin) / LSB), 0, CODES - 1).astype(int)


def code_centre(code):
    return (np.asarray(code) - 512 + 0.5) * LSB


def codes_at_done(time, bits, done, vdd):
    """Codes read in the middle of each done pulse; bits[0] is the LSB."""
    rises = crossings(time, done, vdd / 2, True)
    falls = crossings(time, done, vdd / 2, False)
    codes, stamps = [], []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        middle = (rise + later[0]) / 2
        code = sum(int(value_at(time, bit, middle) > vdd / 2) << weight for weight, bit in enumerate(bits))
        codes.append(code)
        stamps.append(middle)
    return np.array(codes, dtype=int), np.array(stamps)


def dc_error_lsb(vin, codes):
    """Largest code error after the straight line through the two end inputs is taken out."""
    vin, codes = np.asarray(vin, float), np.asarray(codes, int)
    if len(vin) != len(codes) or len(vin) < 3:
        raise MeasureError(f"{len(codes)} codes for {len(vin)} inputs")
    rails = [int(code) for code in codes if code in (0, CODES - 1)]
    if rails:
        raise CircuitFailure(f"rail code {rails[0]}: the input range or the converter is wrong")
    error = codes - ideal_code(vin)
    low, high = np.argmin(vin), np.argmax(vin)
    slope = (error[high] - error[low]) / (vin[high] - vin[low])
    line = error[low] + slope * (vin - vin[low])
    return float(np.max(np.abs(error - line)))


def residue_peak(time, outp, outn, pa, vdd, before=2e-9):
    """Largest differential residue just before pa falls at the end of each amplify phase."""
    ends = crossings(time, pa, vdd / 2, False)
    if not len(ends):
        raise CircuitFailure("no amplify phase ended in the record")
    residue = value_at(time, outp - outn, ends - before)
    return float(np.max(np.abs(residue))), residue


def average_power(time, pins, start, stop):
    """Mean power into the block over [start, stop], from (voltage, current into the pin) pairs."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = np.linspace(start, stop, 20001)
    total = sum(np.interp(grid, time, volts) * np.interp(grid, time, amps) for volts, amps in pins)
    return float(np.trapezoid(total, grid) / (stop - start))


# MDAC FIGURES

def residue_fit(x, residue, digits):
    """Least-squares residue = gain * x - level[digit]; returns the gain and the level of each digit."""
    x, residue, digits = np.asarray(x, float), np.asarray(residue, float), np.asarray(digits, int)
    found = sorted(set(digits.tolist()))
    if any(len(set(x[digits == digit].tolist())) < 2 for digit in found):
        raise MeasureError("each digit needs two distinct inputs")
    matrix = np.zeros((len(x), 1 + len(found)))
    matrix[:, 0] = x
    for column, digit in enumerate(found, 1):
        matrix[digits == digit, column] = -1
    solution = np.linalg.lstsq(matrix, residue, rcond=None)[0]
    return float(solution[0]), {digit: float(level) for digit, level in zip(found, solution[1:])}


# SWITCH SETTLING

def window(time, wave, start, stop):
    """Time and wave over [start, stop], which must hold at least ten points."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than ten points between {start:g} and {stop:g} s")
    return time[inside], wave[inside]


def rise_time_constant(time, wave, start, stop):
    """Time from start until wave has made 63.2 % of its change over [start, stop]."""
    moment, value = window(time, wave, start, stop)
    value = value - value[0]
    final = value[-1]
    if final == 0:
        raise CircuitFailure(f"no change between {start:g} and {stop:g} s")
    share = value / final
    reached = np.nonzero(share >= 1 - math.exp(-1))[0][0]
    if reached == 0:
        return 0.0
    before = reached - 1
    fraction = (1 - math.exp(-1) - share[before]) / (share[reached] - share[before])
    return float(moment[before] + fraction * (moment[reached] - moment[before]) - start)


def charge_time_constant(time, current, start, stop):
    """Time constant of the charge drawn through a switch into capacitors after a step at start."""
    moment, amps = window(time, current, start, stop)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(moment) * (amps[1:] + amps[:-1]) / 2)])
    return rise_time_constant(moment, charge, start, stop)


def resistor_capacitor_product(time, current, start, stop):
    """R C of a switch between two driven nodes with a capacitor across it, after a step at start.

    The settled current gives the switch conductance and the charge spike above it the capacitance.
    """
    moment, amps = window(time, current, start, stop)
    settled = float(np.mean(amps[moment >= stop - (stop - start) / 10]))
    if settled == 0:
        raise CircuitFailure("no current through the switch")
    spike = float(np.trapezoid(amps - settled, moment))
    return spike / settled


# LOOP GAIN

def loop_gain(vx_voltage, vy_voltage, probe_current):
    """Return ratio from a double injection at a loop break.

    The probe source sits between the driver side x and the load side y (v(y) - v(x) = injection).
    The first run injects 1 V there; the second injects 1 A into x, and probe_current is then the
    current flowing from x through the probe into the load.
    """
    voltage_ratio = -np.asarray(vx_voltage) / np.asarray(vy_voltage)
    current = np.asarray(probe_current)
    current_ratio = (1 - current) / current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of a loop gain that starts positive."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise CircuitFailure(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz is not above 1")
    if np.real(gain[0]) <= 0:
        raise CircuitFailure("loop gain is not positive at low frequency, so the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise CircuitFailure("loop gain never falls to 1 in the sweep")
    phase = np.unwrap(np.angle(gain))
    cross = below[0]
    share = (0 - np.log(magnitude[cross - 1])) / (np.log(magnitude[cross]) - np.log(magnitude[cross - 1]))
    at_unity = phase[cross - 1] + share * (phase[cross] - phase[cross - 1])
    return float(180 + math.degrees(at_unity))


def gain_db(value):
    return float(20 * np.log10(np.abs(value)))


# SCRIPT ENTRY

def run(main):
    """Runs a bench script: a circuit failure prints no figure, an unreadable record exits non-zero."""
    try:
        main()
    except CircuitFailure as failure:
        print(f"no figures: {failure}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
