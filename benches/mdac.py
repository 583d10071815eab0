import os
import pathlib

import numpy as np

import measure

CONVERSIONS = 14
LINEAR_V = 0.4                # residues within this bound set the gain; larger ones show compression
LINES = [f"v(t{line})" for line in range(1, 6)]


def digits_at(time, table, when, vdd):
    high = sum((measure.value_at(time, table[line], when) > vdd / 2).astype(int) for line in LINES)
    return 2 * high - 5


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "mdac.txt", ["v(vinp)", "v(vinn)", "v(outp)", "v(outn)", "v(pa)", "v(samp)",
                                                     "v(res)", *LINES, "v(vdd)"])
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    output = table["v(outp)"] - table["v(outn)"]

    # INSTANTS
    samples = measure.crossings(time, table["v(samp)"], vdd / 2, False)
    amplified = measure.crossings(time, table["v(pa)"], vdd / 2, False)
    resampled = measure.crossings(time, table["v(res)"], vdd / 2, False)
    if len(samples) < CONVERSIONS or len(amplified) != 2 * CONVERSIONS or len(resampled) != 2 * CONVERSIONS:
        raise measure.CircuitFailure(f"{len(samples)} samples, {len(amplified)} amplify and {len(resampled)} resample "
                                     f"phases for {CONVERSIONS} conversions")
    vin = measure.value_at(time, table["v(vinp)"] - table["v(vinn)"], samples[:CONVERSIONS] - 1e-9)
    first = measure.value_at(time, output, amplified[0::2] - 2e-9)
    held = measure.value_at(time, output, resampled[0::2] - 1e-9)
    second = measure.value_at(time, output, amplified[1::2] - 2e-9)
    first_digit = digits_at(time, table, amplified[0::2] - 2e-9, vdd)
    second_digit = digits_at(time, table, amplified[1::2] - 2e-9, vdd)

    # CYCLE 1: gain and DAC levels from the linear residues
    ideal = 3 * vin - first_digit * measure.VREF / 2
    linear = np.abs(ideal) <= LINEAR_V
    if linear.all() or not linear.any():
        raise measure.MeasureError("the record holds no split between linear and large residues")
    gain, levels = measure.residue_fit(vin[linear], first[linear], first_digit[linear])
    error = gain * vin - np.array([levels.get(digit, np.nan) for digit in first_digit]) - first
    if np.isnan(error).any():
        raise measure.MeasureError("a large residue has a digit that no linear residue has")

    # CYCLE 2: gain from the resampled residue, with the levels of cycle 1
    later = linear & (np.abs(second) <= LINEAR_V)
    shifted = second[later] + np.array([levels[digit] for digit in second_digit[later]])
    later_gain = float(np.dot(held[later], shifted) / np.dot(held[later], held[later]))

    print("vin_v     " + " ".join(f"{value:+.4f}" for value in vin))
    print("r1_v      " + " ".join(f"{value:+.4f}" for value in first))
    print("r2_v      " + " ".join(f"{value:+.4f}" for value in second))
    print("fit_error_mv " + " ".join(f"{1e3 * value:+.3f}" for value in error))
    for digit, level in levels.items():
        name = f"m{-digit}" if digit < 0 else f"p{digit}"
        print(f"dac_{name}_v = {level:.5f}")
    print(f"gain = {gain:.5f}")
    print(f"gain = {later_gain:.5f}")
    print(f"linear_fit_error_mv = {1e3 * np.max(np.abs(error[linear])):.3f}")
    print(f"large_fit_error_mv = {1e3 * np.max(np.abs(error[~linear])):.3f}")


if __name__ == "__main__":
    measure.run(main)
