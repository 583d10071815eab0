import os
import pathlib

import numpy as np

import measure

CONVERSIONS = 12


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "mdac.txt", ["v(vinp)", "v(vinn)", "v(outp)", "v(outn)", "v(pa)", "v(samp)",
                                                     "v(res)", "v(digit)", "v(vdd)"])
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
    first_digit = np.rint(measure.value_at(time, table["v(digit)"], amplified[0::2] - 2e-9)).astype(int)
    second_digit = np.rint(measure.value_at(time, table["v(digit)"], amplified[1::2] - 2e-9)).astype(int)

    # CYCLE 1: gain and DAC levels
    gain, levels = measure.residue_fit(vin, first, first_digit)
    # CYCLE 2: gain from the resampled residue, with the levels of cycle 1
    shifted = second + np.array([levels[digit] for digit in second_digit])
    later_gain = float(np.dot(held, shifted) / np.dot(held, held))

    print("vin_v     " + " ".join(f"{value:+.4f}" for value in vin))
    print("r1_v      " + " ".join(f"{value:+.4f}" for value in first))
    print("r2_v      " + " ".join(f"{value:+.4f}" for value in second))
    print("fit_error_mv " + " ".join(f"{1e3 * (gain * x - levels[d] - r):+.3f}" for x, d, r in zip(vin, first_digit, first)))
    for digit, level in levels.items():
        name = f"m{-digit}" if digit < 0 else f"p{digit}"
        print(f"dac_{name}_v = {level:.5f}")
    print(f"gain = {gain:.5f}")
    print(f"gain = {later_gain:.5f}")


if __name__ == "__main__":
    measure.run(main)
