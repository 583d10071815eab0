import os
import pathlib

import numpy as np

import measure

WORD = ["v(samp)", "v(amp)", "v(res)", "v(first)", "v(samp_held)", "v(res_held)", "v(parity)"]
PHASES = ["v(ps)", "v(pe)", "v(pr)", "v(pa)", "v(pz)", "v(pc)"]
LINES = ["v(ps)", "v(psb)", "v(pe)", "v(peb)", "v(pr)", "v(prb)", "v(pa)", "v(pab)", "v(pz)", "v(pzb)", "v(pc)",
         "v(p1)", "v(p1b)", "v(p2)", "v(p2b)", "v(pst)", "v(pstb)"]
REFRESH = ["v(p1)", "v(p2)"]

# EXPECTED CROSSINGS
# Each period is named by the step it ends and the one it begins. The lists give the
# crossings at half supply of each phase in the period, in their order.
SAMPLE_END = ["pe down", "pc up", "ps down", "pz down", "pa up"]
RESAMPLE_END = ["pe down", "pc up", "pr down", "pz up", "pz down", "pa up"]
LAST_DECISION = ["pc up", "pr down", "pz up"]
EXPECTED = {
    "samp to amp": {"ps": "d", "pe": "d", "pr": "", "pa": "u", "pz": "d", "pc": "ud"},
    "res to amp": {"ps": "", "pe": "d", "pr": "d", "pa": "u", "pz": "ud", "pc": "ud"},
    "amp to res": {"ps": "", "pe": "u", "pr": "u", "pa": "d", "pz": "", "pc": ""},
    "res to samp": {"ps": "u", "pe": "", "pr": "d", "pa": "", "pz": "u", "pc": "ud"},
    "samp to samp": {name: "" for name in ["ps", "pe", "pr", "pa", "pz", "pc"]},
}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "clkgen.txt", ["v(clk)", "v(rst_n)", *WORD, *LINES, "v(vdd)"])
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    mode = "video" if float(os.environ.get("SIGNOFF_VIDEO", "1")) > 0.5 else "stills"

    edges = measure.crossings(time, table["v(clk)"], vdd / 2, True)
    if len(edges) < 8:
        raise measure.CircuitFailure(f"{len(edges)} clock edges in the record")
    period = float(np.median(np.diff(edges)))
    # The first edge follows the operating point, and the last period may be cut short.
    edges = edges[1:]
    edges = edges[edges + period <= time[-1]]

    def high(name, when):
        return bool(measure.value_at(time, table[name], when) > vdd / 2)

    def step(when):
        if high("v(samp)", when):
            return "samp"
        if high("v(amp)", when):
            return "amp"
        if high("v(res)", when):
            return "res"
        return "none"

    def moves(name, start, stop):
        """Crossings of one line in [start, stop) as (time, 'u' or 'd'), in order."""
        found = [(moment, "u") for moment in measure.crossings(time, table[name], vdd / 2, True)]
        found += [(moment, "d") for moment in measure.crossings(time, table[name], vdd / 2, False)]
        return sorted((moment, way) for moment, way in found if start <= moment < stop)

    order_errors = 0
    refresh_errors = 0
    gaps, boundaries, overlaps, resets = [], [], [], []
    kinds = set()

    for edge in edges:
        start, stop = edge - 0.02 * period, edge + 0.98 * period
        kind = f"{step(edge - period / 2)} to {step(edge + period / 2)}"
        in_reset = not high("v(rst_n)", edge)
        if in_reset:
            kind = "samp to samp"
        kinds.add(kind)
        if kind not in EXPECTED:
            print(f"period at {edge * 1e9:.1f} ns: no step change {kind} is expected")
            order_errors += 1
            continue

        # every phase moves as its step change calls for, and no more
        seen = {}
        for name in EXPECTED[kind]:
            crossing = moves(f"v({name})", start, stop)
            if "".join(way for _, way in crossing) != EXPECTED[kind][name]:
                print(f"{kind} at {edge * 1e9:.1f} ns: {name} moves "
                      f"{' '.join(f'{way}@{(moment - edge) * 1e9:.2f}' for moment, way in crossing) or 'never'}")
                order_errors += 1
                seen = None
                break
            for moment, way in crossing:
                seen.setdefault(f"{name} {'up' if way == 'u' else 'down'}", moment)

        # order of the boundary
        if seen is not None:
            chains = {"samp to amp": [SAMPLE_END], "res to amp": [RESAMPLE_END],
                      "res to samp": [LAST_DECISION, ["pr down", "ps up"]],
                      "amp to res": [["pa down", "pe up"], ["pa down", "pr up"]]}.get(kind, [])
            for chain in chains:
                times = [seen[event] for event in chain]
                steps = np.diff(times)
                if np.any(steps <= 0):
                    print(f"{kind} at {edge * 1e9:.1f} ns: order " + ", ".join(
                        f"{event} {(moment - edge) * 1e9:.2f}" for event, moment in zip(chain, times)))
                    order_errors += 1
                elif kind == "amp to res":
                    overlaps.append(times[1] - times[0])
                else:
                    gaps.append(float(steps.min()))
            if kind in ("samp to amp", "res to amp"):
                boundaries.append(seen["pa up"] - edge)
                sampled = seen["ps down"] if kind == "samp to amp" else seen["pz up"]
                resets.append(seen["pz down"] - sampled)

        # refresh phases: one moves down and then the other up, after pe or pa has fallen
        crossing = {name: moves(name, start, stop) for name in REFRESH}
        ways = sorted((moment, name, way) for name in REFRESH for moment, way in crossing[name])
        if [way for _, _, way in ways] != ["d", "u"] or ways[0][1] == ways[1][1]:
            print(f"{kind} at {edge * 1e9:.1f} ns: p1/p2 move " + " ".join(
                f"{name}:{way}@{(moment - edge) * 1e9:.2f}" for moment, name, way in ways))
            refresh_errors += 1
        else:
            falls = [moment for name in ("v(pe)", "v(pa)") for moment, way in moves(name, start, stop) if way == "d"]
            if falls and ways[0][0] <= max(falls):
                print(f"{kind} at {edge * 1e9:.1f} ns: p1/p2 move before pe or pa has fallen")
                refresh_errors += 1

    # largest excursion of a line from its rail in a period in which it makes no crossing
    glitch = 0.0
    for edge in edges:
        window = (time >= edge - 0.02 * period) & (time < edge + 0.98 * period)
        supply = table["v(vdd)"][window]
        for name in LINES:
            wave = table[name][window]
            if np.all(wave > vdd / 2):
                glitch = max(glitch, float(np.max(supply - wave)))
            elif np.all(wave < vdd / 2):
                glitch = max(glitch, float(np.max(wave)))

    # spread of the word at each edge, first bit to last
    spreads = []
    for edge in edges:
        moments = [moment for name in WORD for rising in (True, False)
                   for moment in measure.crossings(time, table[name], vdd / 2, rising)
                   if edge <= moment < edge + 0.2 * period]
        if len(moments) > 1:
            spreads.append(max(moments) - min(moments))

    missing = {"samp to amp", "res to amp", "amp to res", "res to samp"} - kinds
    if missing:
        raise measure.CircuitFailure(f"no {', '.join(sorted(missing))} boundary in the record")

    # pst follows rst_n
    releases = measure.crossings(time, table["v(rst_n)"], vdd / 2, True)
    pst_falls = measure.crossings(time, table["v(pst)"], vdd / 2, False)
    if len(releases) != 1 or len(pst_falls) != 1 or not 0 < pst_falls[0] - releases[0] < 10e-9 \
            or not high("v(pst)", releases[0] - period):
        print("pst does not follow rst_n")
        order_errors += 1

    # shortest pulse on any phase line, away from the start
    shortest = np.inf
    for name in LINES:
        moments = np.sort(np.concatenate([measure.crossings(time, table[name], vdd / 2, rising)
                                          for rising in (True, False)]))
        moments = moments[moments > edges[0] - 0.02 * period]
        if len(moments) > 1:
            shortest = min(shortest, float(np.diff(moments).min()))

    # largest excursion of any saved node outside the rails
    overshoot = max(max(float(np.max(table[name] - table["v(vdd)"])), float(np.max(-table[name])))
                    for name in ["v(clk)", "v(rst_n)", *WORD, *LINES])

    print(f"order_errors = {order_errors}")
    print(f"refresh_errors = {refresh_errors}")
    if gaps:
        print(f"order_gap_ns = {min(gaps) * 1e9:.3f}")
    if boundaries:
        print(f"boundary_ns = {max(boundaries) * 1e9:.2f}")
    if overlaps:
        print(f"nonoverlap_ns = {min(overlaps) * 1e9:.3f}")
    if resets:
        print(f"pz_{mode}_ns = {min(resets) * 1e9:.2f}")
    print(f"shortest_pulse_ns = {shortest * 1e9:.2f}")
    print(f"glitch_v = {glitch:.4f}")
    if spreads:
        print(f"word_spread_ns = {max(spreads) * 1e9:.3f}")
    print(f"overshoot_v = {overshoot:.4f}")


if __name__ == "__main__":
    measure.run(main)
