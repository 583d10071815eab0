import os
import pathlib
import sys

import numpy as np

import measure

BITS = [f"v(code{bit})" for bit in range(10)]
CONVERSIONS = 4
LATER_LIMIT_LSB = 4


def mode(folder, name):
    table = measure.read_table(folder / f"startup_{name}.txt",
                               ["v(vinp)", "v(vinn)", "v(xdut.xana.outp)", "v(xdut.xana.outn)", "v(xdut.xana.pa)", "v(vdd)",
                                *BITS, "v(done)"])
    time = table["time"]
    vdd = float(table["v(vdd)"][-1])
    codes, stamps = measure.codes_at_done(time, [table[bit] for bit in BITS], table["v(done)"], vdd)
    if len(codes) < CONVERSIONS:
        raise measure.MeasureError(f"{name}: {len(codes)} codes after start-up, {CONVERSIONS} expected")
    vin = float(measure.value_at(time, table["v(vinp)"] - table["v(vinn)"], stamps[0]))
    ideal = int(measure.ideal_code(vin))
    first_pa = measure.crossings(time, table["v(xdut.xana.pa)"], vdd / 2, True)
    if not len(first_pa):
        raise measure.MeasureError(f"{name}: no amplify phase after start-up")
    common = (table["v(xdut.xana.outp)"] + table["v(xdut.xana.outn)"]) / 2
    print(f"{name}: ideal {ideal}, codes " + " ".join(str(code) for code in codes))
    later = np.abs(codes[1:] - ideal)
    if later.max() > LATER_LIMIT_LSB:
        raise measure.MeasureError(f"{name}: a later code is {later.max()} LSB from the input's ideal code {ideal}, "
                                   "so the converter did not start")
    print(f"first_error_lsb = {max(abs(codes[0] - code) for code in codes[1:])}")
    print(f"cm_first_pa_{name}_v = {float(measure.value_at(time, common, first_pa[0] + 10e-9)):.4f}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("video", "stills"):
        mode(folder, name)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
