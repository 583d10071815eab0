import argparse
import os
import pathlib
import sys

import numpy as np

import measure

BITS = [f"v(code{bit})" for bit in range(10)]
PINS = [("v(vdd)", "i(vsense_vdd)"), ("v(refp)", "i(vsense_refp)"), ("v(refn)", "i(vsense_refn)"),
        ("v(ibias)", "i(vsense_ibias)")]
OUTPUTS = ["v(xdut.xana.outp)", "v(xdut.xana.outn)"]


def main():
    parser = argparse.ArgumentParser(description="Figures of a conversion run.")
    parser.add_argument("--inputs", type=int, required=True, help="DC inputs converted")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    names = ["v(vinp)", "v(vinn)", *OUTPUTS, "v(xdut.xana.pa)", "v(xdut.xana.ps)", *BITS, "v(done)"]
    names += [name for pair in PINS for name in pair]
    table = measure.read_table(pathlib.Path(args.folder) / "convert.txt", names)
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))

    # CODES AND THEIR INPUTS
    codes, _ = measure.codes_at_done(time, [table[name] for name in BITS], table["v(done)"], vdd)
    samples = measure.crossings(time, table["v(xdut.xana.ps)"], vdd / 2, False)
    if len(codes) != args.inputs or len(samples) < args.inputs:
        raise measure.MeasureError(f"{len(codes)} codes and {len(samples)} sampling instants for {args.inputs} inputs")
    vin = measure.value_at(time, table["v(vinp)"] - table["v(vinn)"], samples[:args.inputs] - 2e-9)
    ideal = measure.ideal_code(vin)
    print("input_v  " + " ".join(f"{value:+.5f}" for value in vin))
    print("ideal    " + " ".join(f"{value:8d}" for value in ideal))
    print("code     " + " ".join(f"{value:8d}" for value in codes))

    # FIGURES
    error = measure.dc_error_lsb(vin, codes)
    peak, _ = measure.residue_peak(time, table[OUTPUTS[0]], table[OUTPUTS[1]], table["v(xdut.xana.pa)"], vdd)
    pins = [(table[volts], table[amps]) for volts, amps in PINS]
    power = measure.average_power(time, pins, samples[1], samples[args.inputs - 1])
    print(f"dc_error_lsb = {error:.3f}")
    print(f"residue_peak_v = {peak:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
