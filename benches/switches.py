import os
import pathlib

import numpy as np

import measure

LEVELS = np.round(np.arange(0.5, 1.31, 0.1), 2)
LEVEL_TIME = 50e-9            # tlevel of the deck


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["i(vsense_sp)", "i(vsense_sn)", "i(vsense_rp)", "i(vsense_rn)", "i(vsense_zo)", "i(vsense_vo)",
             "v(xbus.cmpp)", "v(xbus.cmpn)"]
    table = measure.read_table(folder / "switches.txt", names)
    time = table["time"]
    rows = {"sample": [], "resample": [], "reset": [], "clamp": [], "bus": []}
    for index, level in enumerate(LEVELS):
        start = (2 * index + 1) * LEVEL_TIME
        stop = start + LEVEL_TIME * 0.99
        rows["sample"].append(max(measure.charge_time_constant(time, table[name], start, stop)
                                  for name in ("i(vsense_sp)", "i(vsense_sn)")))
        rows["resample"].append(max(measure.charge_time_constant(time, table[name], start, stop)
                                    for name in ("i(vsense_rp)", "i(vsense_rn)")))
        rows["reset"].append(measure.resistor_capacitor_product(time, table["i(vsense_zo)"], start, stop))
        rows["clamp"].append(measure.resistor_capacitor_product(time, table["i(vsense_vo)"], start, stop))
        rows["bus"].append(max(measure.rise_time_constant(time, table[name], start, stop)
                               for name in ("v(xbus.cmpp)", "v(xbus.cmpn)")))

    print("level_v     " + " ".join(f"{level:7.2f}" for level in LEVELS))
    for group, values in rows.items():
        print(f"{group + '_ns':<12}" + " ".join(f"{1e9 * value:7.3f}" for value in values))
    for group, values in rows.items():
        print(f"tau_{group}_ns = {1e9 * max(values):.3f}")
    print(f"tau_ns = {1e9 * max(max(values) for values in rows.values()):.3f}")


if __name__ == "__main__":
    measure.run(main)
