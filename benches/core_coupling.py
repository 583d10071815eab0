import os
import re
import sys

# Parasitic coupling from each summing node to the two outputs, summed over the extracted
# mdac_array and ota leaves. The feedback capacitors are devices, not C elements, so they are
# left out. Magic also gives the top-plate contact of every half-unit as coupling between its
# plates (about 0.12 fF), and that of the two Cf units is counted here, though every Cs unit
# carries the same.

UNIT = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# leaf nets under their names in mdac_core
LEAVES = {
    "mdac_array": {},
    "ota": {"inn": "sump", "inp": "sumn"},
}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        raise ValueError("unreadable capacitance " + text)
    return float(match.group(1)) * UNIT[match.group(2).lower()]


def read(paths):
    couplings = {}
    found = set()
    for path in paths:
        leaf = None
        for line in open(path):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                leaf = words[1] if words[1] in LEAVES else None
                if leaf:
                    found.add(leaf)
            elif keyword == ".ends":
                leaf = None
            elif leaf and keyword[0] == "c":
                names = LEAVES[leaf]
                pair = frozenset(names.get(net, net) for net in words[1:3])
                couplings[pair] = couplings.get(pair, 0.0) + value(words[3])
    missing = set(LEAVES) - found
    if missing:
        sys.exit("no netlist of %s in %s" % (", ".join(sorted(missing)), " ".join(paths)))
    return couplings


def main():
    if "SIGNOFF_NETLIST" in os.environ:
        paths = [os.environ["SIGNOFF_NETLIST"]]
    else:
        paths = ["build/extracted/%s.spice" % leaf for leaf in LEAVES]
    couplings = read(paths)

    def c(a, b):
        return couplings.get(frozenset((a, b)), 0.0) * 1e15

    for side, other in (("p", "n"), ("n", "p")):
        same = c("sum" + side, "out" + side)
        cross = c("sum" + side, "out" + other)
        if same == 0 or cross == 0:
            sys.exit("no coupling found between sum%s and the outputs" % side)
        print("sum%s_out%s_ff = %.4f" % (side, side, same))
        print("sum%s_out%s_ff = %.4f" % (side, other, cross))
        print("coupling_%s_ff = %.4f" % (side, same - cross))


if __name__ == "__main__":
    main()
