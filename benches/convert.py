import argparse
import os
import pathlib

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

    # FIGURES
    # Each figure is printed only when the circuit did what it measures.
    for figure in (dc_error, residue, power):
        try:
            figure(table, time, vdd, args.inputs)
        except measure.CircuitFailure as failure:
            print(f"{figure.__name__} not measured: {failure}")


def sampling_instants(table, time, vdd, inputs):
    samples = measure.crossings(time, table["v(xdut.xana.ps)"], vdd / 2, False)
    if len(samples) < inputs:
        raise measure.CircuitFailure(f"{len(samples)} sampling instants for {inputs} inputs")
    return samples


def dc_error(table, time, vdd, inputs):
    codes, _ = measure.codes_at_done(time, [table[name] for name in BITS], table["v(done)"], vdd)
    samples = sampling_instants(table, time, vdd, inputs)
    if len(codes) != inputs:
        raise measure.CircuitFailure(f"{len(codes)} codes for {inputs} inputs")
    # The input is read 20 ns before ps falls: pe opening kicks the input line by about 2 mV
    # in the last few ns, and that kick belongs to the converter's error, not to its input.
    vin = measure.value_at(time, table["v(vinp)"] - table["v(vinn)"], samples[:inputs] - 20e-9)
    print("input_v  " + " ".join(f"{value:+.5f}" for value in vin))
    print("ideal    " + " ".join(f"{value:8d}" for value in measure.ideal_code(vin)))
    print("code     " + " ".join(f"{value:8d}" for value in codes))
    print(f"dc_error_lsb = {measure.dc_error_lsb(vin, codes):.3f}")


def residue(table, time, vdd, inputs):
    peak, _ = measure.residue_peak(time, table[OUTPUTS[0]], table[OUTPUTS[1]], table["v(xdut.xana.pa)"], vdd)
    print(f"residue_peak_v = {peak:.4f}")


def power(table, time, vdd, inputs):
    samples = sampling_instants(table, time, vdd, inputs)
    pins = [(table[volts], table[amps]) for volts, amps in PINS]
    print(f"power_mw = {1e3 * measure.average_power(time, pins, samples[1], samples[inputs - 1]):.4f}")


if __name__ == "__main__":
    measure.run(main)
