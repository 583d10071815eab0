import os
import re
import sys

# Parasitic coupling from each summing node to the two outputs, summed over the extracted
# mdac_array and ota leaves. In amplify the Cs top plates are joined to the summing node, so
# their coupling counts too. The feedback capacitors are devices, not C elements, so they are
# left out.

UNIT = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# leaf nets under their names in mdac_core
LEAVES = {
    "mdac_array": {},
    "ota": {"inn": "sump", "inp": "sumn"},
    "mdac_unit": {},
}
FEEDBACK_UNITS = 2

# nets of the array that hold still through a conversion; every other net is an aggressor
QUIET = {"vss", "vdd", "VSUBS", "vcm", "refp", "refn", "outp", "outn",
         "sump", "sumn", "xsidep_top", "xsiden_top"}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not match:
        raise ValueError("unreadable capacitance " + text)
    return float(match.group(1)) * UNIT[match.group(2).lower()]


def read(paths):
    couplings = {leaf: {} for leaf in LEAVES}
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
                couplings[leaf][pair] = couplings[leaf].get(pair, 0.0) + value(words[3])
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

    def c(a, b, leaves=("mdac_array", "ota")):
        return sum(couplings[leaf].get(frozenset((a, b)), 0.0) for leaf in leaves) * 1e15

    # Every Cs and Cf unit carries the same plate-to-plate term at its top-plate contact, which
    # scales both sides of the gain ratio alike, so the Cf units' share is taken off.
    plate = c("top", "bot", ("mdac_unit",))
    if plate == 0:
        sys.exit("no coupling found between the plates of mdac_unit")
    print("unit_plate_ff = %.4f" % plate)

    for side, other in (("p", "n"), ("n", "p")):
        net = 0.0
        for node, name in (("sum" + side, "sum" + side), ("xside%s_top" % side, "top" + side)):
            same = c(node, "out" + side)
            cross = c(node, "out" + other)
            if same == 0 or cross == 0:
                sys.exit("no coupling found between %s and the outputs" % node)
            print("%s_out%s_ff = %.4f" % (name, side, same))
            print("%s_out%s_ff = %.4f" % (name, other, cross))
            net += same - cross
        print("coupling_%s_ff = %.4f" % (side, net - FEEDBACK_UNITS * plate))

    # Switching nets onto each summing node and its top plates. A phase, gate drive or bottom
    # plate that moves in amplify puts its edge times this capacitance onto the summing node.
    totals = {}
    for side in ("p", "n"):
        victims = ("sum" + side, "xside%s_top" % side)
        aggressors = {}
        for pair, farads in couplings["mdac_array"].items():
            others = pair - set(victims)
            if len(pair) == 2 and len(others) == 1 and not others & QUIET:
                (other,) = others
                aggressors[other] = aggressors.get(other, 0.0) + farads * 1e15
        if not aggressors:
            sys.exit("no switching net found next to %s" % " or ".join(victims))
        largest = max(aggressors, key=aggressors.get)
        totals[side] = sum(aggressors.values())
        print("aggressor_%s_ff = %.4f" % (side, totals[side]))
        print("aggressor_%s_largest_ff = %.4f" % (side, aggressors[largest]))
        print("# largest on %s: %s" % (side, ", ".join(
            "%s %.3f" % (net, aggressors[net]) for net in sorted(aggressors, key=aggressors.get,
                                                                 reverse=True)[:6])))
    print("aggressor_balance_ff = %.4f" % (totals["p"] - totals["n"]))

if __name__ == "__main__":
    main()
