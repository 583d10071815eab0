import os
import re
import sys

# Parasitic coupling from each summing node to the two outputs in the extracted MDAC array.
# The feedback capacitors are devices, not C elements, so they are left out. Magic also gives
# the top-plate contact of every half-unit as coupling between its plates (about 0.14 fF), and
# that of the two Cf units is counted here, though the Cs units carry the same.

UNIT = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        raise ValueError("unreadable capacitance " + text)
    return float(match.group(1)) * UNIT[match.group(2).lower()]


def read(path):
    couplings = {}
    units = 0
    inside = False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "mdac_array"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0][0] in "Cc":
            pair = frozenset(words[1:3])
            couplings[pair] = couplings.get(pair, 0.0) + value(words[3])
        elif "cap_mim" in line:
            units += 1
    return couplings, units


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "build/extracted/mdac_array.spice")
    couplings, units = read(path)
    if not units:
        sys.exit("no MIM capacitors of mdac_array in " + path)

    def c(a, b):
        return couplings.get(frozenset((a, b)), 0.0) * 1e15

    for side, other in (("p", "n"), ("n", "p")):
        same = c("sum" + side, "out" + side)
        cross = c("sum" + side, "out" + other)
        if same == 0 or cross == 0:
            sys.exit("no coupling found between sum%s and the outputs in %s" % (side, path))
        print("sum%s_out%s_ff = %.4f" % (side, side, same))
        print("sum%s_out%s_ff = %.4f" % (side, other, cross))
        print("coupling_%s_ff = %.4f" % (side, same - cross))


if __name__ == "__main__":
    main()
