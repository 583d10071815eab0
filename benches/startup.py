import os
import pathlib

import numpy as np

import measure

BITS = [f"v(code{bit})" for bit in range(10)]
CONVERSIONS = 3
LATER_LIMIT_LSB = 4


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    name = "video" if float(os.environ.get("SIGNOFF_VIDEO", "1")) > 0.5 else "stills"
    table = measure.read_table(folder / "startup.txt",
                               ["v(vinp)", "v(vinn)", "v(xdut.xana.outp)", "v(xdut.xana.outn)", "v(xdut.xana.pa)", "v(vdd)",
                                *BITS, "v(done)"])
    time = table["time"]
    vdd = float(table["v(vdd)"][-1])
    codes, stamps = measure.codes_at_done(time, [table[bit] for bit in BITS], table["v(done)"], vdd)
    if len(codes) < CONVERSIONS:
        raise measure.CircuitFailure(f"{name}: {len(codes)} codes after start-up, {CONVERSIONS} expected")
    vin = float(measure.value_at(time, table["v(vinp)"] - table["v(vinn)"], stamps[0]))
    ideal = int(measure.ideal_code(vin))
    first_pa = measure.crossings(time, table["v(xdut.xana.pa)"], vdd / 2, True)
    if not len(first_pa):
        raise measure.CircuitFailure(f"{name}: no amplify phase after start-up")
    common = (table["v(xdut.xana.outp)"] + table["v(xdut.xana.outn)"]) / 2
    print(f"{name}: ideal {ideal}, codes " + " ".join(str(code) for code in codes))
    later = np.abs(codes[1:] - ideal)
    if later.max() > LATER_LIMIT_LSB:
        raise measure.CircuitFailure(f"{name}: a later code is {later.max()} LSB from the input's ideal code {ideal}, "
                                   "so the converter did not start")
    print(f"first_error_lsb = {max(abs(codes[0] - code) for code in codes[1:])}")
    print(f"cm_first_pa_v = {float(measure.value_at(time, common, first_pa[0] + 10e-9)):.4f}")


if __name__ == "__main__":
    measure.run(main)
