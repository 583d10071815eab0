"""Tables and plots of the datasheet, from one sign-off run.

    python3 doc/datasheet.py RUN_FOLDER "LABEL"

RUN_FOLDER is a run's build/signoff/rajcyclicradix (spec/values.csv and the model's run
folders under spec/model/CORNER), LABEL names the run in every caption. Writes
doc/datasheet_tables.rst and the PNG plots under doc/plots.
"""
import csv
import sys
import textwrap
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# Decks that include the core level simulate the assembled core's extraction, and benches that
# place the core's leaves themselves simulate each leaf's own; the rest is schematic.
CORE_CELLS = {"ota", "cmfb", "mdac_array"}
DRAWN_LEVELS = {"adc_top", "adc_analog", "mdac_core"}
ASSEMBLED = "extracted assembled core, other blocks schematic"
LEAVES = "extracted core leaves, other blocks schematic"
SOURCE_OF_BENCH = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "OpenROAD flow",
}


# RUN DATA

def read_rows():
    rows = []
    for path in (ROOT / "signoff/rajcyclicradix.limits.toml", ROOT / "signoff/rajcyclicradix.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def deck_subcircuits(deck):
    """Subcircuits that a deck instantiates or includes, following its includes."""
    found, text = set(), deck.read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".include":
            path = (deck.parent / fields[1]).resolve()
            found.add(path.stem)
            if path.parent == deck.parent:
                found |= deck_subcircuits(path)
        elif fields[0][0] in "xX":
            found.add([field for field in fields if "=" not in field][-1])
    return found


def bench_sources():
    """Where each bench's figures come from, read from its deck's includes or its cell list."""
    config = tomllib.loads((ROOT / "signoff/rajcyclicradix.toml").read_text())
    sources = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name in SOURCE_OF_BENCH:
            sources[name] = SOURCE_OF_BENCH[name]
            continue
        if "deck" in bench:
            used = deck_subcircuits(ROOT / bench["deck"])
        else:
            used = set(bench.get("cell", []))
        if used & DRAWN_LEVELS:
            sources[name] = ASSEMBLED
        elif used & CORE_CELLS:
            sources[name] = LEAVES
        else:
            sources[name] = "schematic"
    return sources


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            where = record["where"].replace(",", " ").split()
            corner, variant = where[0], " ".join(where[1:])
            values[record["row"]].append((corner, variant, float(record["value"])))

    # video before stills, in the order printed within each
    for entries in values.values():
        entries.sort(key=lambda entry: "video=0" in entry[1])
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def cell_text(entries):
    if not entries:
        return ""
    return " / ".join(f"{value:.4g}" for _, _, value in entries)


# TABLES

def rst_table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def line(items):
        return "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, lines), rule])


def characteristics(rows, values, sources):
    header = ["Row", "Limit", "Unit", *CORNERS, "Source"]
    lines = []
    for row in rows:
        found = values.get(row["name"], [])
        if not found and "samples" not in row:
            lines.append([row["name"], limit_text(row), row.get("unit", ""), *[""] * len(CORNERS), "not measured"])
            continue
        by_corner = {corner: [entry for entry in found if entry[0] == corner] for corner in CORNERS}
        bench = row["figure"].split(".")[0]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append([name, limit_text(row), row.get("unit", ""),
                      *[cell_text(by_corner[corner]) for corner in CORNERS], sources.get(bench, "")])
    return rst_table(header, lines)


def descriptions(rows):
    lines = [[row["name"], row.get("about", "")] for row in rows]
    return rst_table(["Row", "What it measures"], lines)


# PLOTS

def model_folder(run, corner):
    folder = run / "spec" / "model" / corner
    if not folder.is_dir():
        raise SystemExit(f"no model run at {corner} in {run}")
    return folder


def load(folder, name):
    path = folder / name
    if not path.is_file():
        raise SystemExit(f"no {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or any(np.isnan(data[column]).any() for column in data.dtype.names):
        raise SystemExit(f"{path} is empty or has unreadable values")
    return data


def save(figure, name, caption):
    figure.text(0.01, 0.01, textwrap.fill(caption, 100), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(DOC / "plots" / name, dpi=110)
    plt.close(figure)


def plot_residue(run, label):
    data = load(model_folder(run, "tt"), "model_residue.csv")
    figure, axis = plt.subplots(figsize=(5, 3.4))
    vref = 0.8
    for digit in (-5, -3, -1, 1, 3, 5):
        # ideal transfer over the input range where this digit is decided
        low, high = (digit - 1) * vref / 6, (digit + 1) * vref / 6
        low, high = max(low, -vref), min(high, vref)
        inputs = np.linspace(low, high, 20)
        axis.plot(inputs, 3 * inputs - digit * vref / 2, color="0.75", linewidth=0.8)
    for cycle, marker in ((1, "o"), (2, "s")):
        pick = data["cycle"] == cycle
        name = "cycle 1" if cycle == 1 else "later cycle"
        axis.plot(data["input_v"][pick], data["residue_v"][pick], marker, markersize=3, linestyle="none", label=name)
    axis.set_xlabel("input of the cycle (V, differential)")
    axis.set_ylabel("residue (V, differential)")
    axis.set_title("Residue transfer, 250 kS/s, tt")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "residue.png", f"extracted core leaves with forced digits, ideal lines in grey; model bench at tt; {label}")


def plot_linearity(run, label):
    figure, axes = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for corner in CORNERS:
        data = load(model_folder(run, corner), "model_linearity.csv")
        axes[0].plot(data["code"], data["dnl_lsb"], linewidth=0.6, label=corner)
        axes[1].plot(data["code"], data["inl_lsb"], linewidth=0.6, label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=6, ncol=4)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("Model DNL and INL, 250 kS/s, ramp histogram")
    save(figure, "linearity.png", f"model; {label}")


def plot_spectrum(run, label):
    data = load(model_folder(run, "tt"), "model_spectrum.csv")
    samples = 2 * (len(data) - 1)
    frequency = data["bin"] / samples * 250e3
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(frequency / 1e3, data["level_dbc"], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Model output spectrum, 250 kS/s, {samples} samples, tt")
    axis.grid(alpha=0.3)
    save(figure, "spectrum.png", f"model; {label}")


def plot_timing(run, label):
    sys.path.insert(0, str(ROOT / "benches"))
    import measure
    names = ["v(xdut.xana.outp)", "v(xdut.xana.outn)", "v(xdut.xana.pa)", "v(xdut.xana.ps)", "v(done)"]
    table = measure.read_table(run / "spec" / "convert_video" / "tt" / "convert.txt", names)
    time = table["time"]

    # the third conversion, from its sampling step to its done in the next one
    period = 16 * 250e-9
    vdd = float(np.max(table["v(xdut.xana.ps)"]))
    samples = measure.crossings(time, table["v(xdut.xana.ps)"], vdd / 2, True)
    if len(samples) < 4:
        raise SystemExit("fewer than four sampling steps in convert_video at tt")
    start = samples[2] - 100e-9
    pick = (time >= start) & (time <= start + 1.2 * period)
    microseconds = (time[pick] - start) * 1e6

    figure, axes = plt.subplots(4, 1, figsize=(5.5, 4.4), sharex=True)
    axes[0].plot(microseconds, table["v(xdut.xana.ps)"][pick], linewidth=0.7)
    axes[0].set_ylabel("ps (V)")
    axes[1].plot(microseconds, table["v(xdut.xana.pa)"][pick], linewidth=0.7)
    axes[1].set_ylabel("pa (V)")
    residue = table["v(xdut.xana.outp)"][pick] - table["v(xdut.xana.outn)"][pick]
    axes[2].plot(microseconds, residue, linewidth=0.7)
    axes[2].set_ylabel("residue (V)")
    axes[3].plot(microseconds, table["v(done)"][pick], linewidth=0.7)
    axes[3].set_ylabel("done (V)")
    axes[3].set_xlabel("time from the sampling step (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("One conversion at 250 kS/s, tt")
    save(figure, "timing.png", f"{ASSEMBLED}; convert_video at tt; {label}")


def flow_figures(run):
    folders = sorted((run / "spec" / "flow").glob("*/command.log"))
    if not folders:
        raise SystemExit(f"no flow run in {run}")
    figures = {}
    for line in folders[0].read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    wanted = ["logic_power_uw", "clk_to_out_slow_ns", "clk_to_out_fast_ns"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SystemExit(f"the flow run lacks {', '.join(missing)}")
    lines = [["Logic power at 250 kS/s, typical corner (µW)", f"{figures['logic_power_uw']:.1f}"],
             ["Sequencer clock to output, slow corner (ns)", f"{figures['clk_to_out_slow_ns']:.3f}"],
             ["Sequencer clock to output, fast corner (ns)", f"{figures['clk_to_out_fast_ns']:.3f}"]]
    return rst_table(["Routed sequencer (OpenROAD flow)", "Value"], lines)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, label = Path(sys.argv[1]), sys.argv[2]
    rows = read_rows()
    values = read_values(run)
    sources = bench_sources()

    (DOC / "plots").mkdir(exist_ok=True)
    plot_timing(run, label)
    plot_residue(run, label)
    plot_linearity(run, label)
    plot_spectrum(run, label)

    text = [".. Generated by doc/datasheet.py from the spec/values.csv and model outputs of",
            f"   {label}. Do not edit by hand.", "",
            f"The figures below come from {label}. Pairs are video / stills where a row has both modes.", "",
            characteristics(rows, values, sources), "",
            "mdac_gain gives cycle 1 and the later cycle in video, then the same in stills.", "",
            flow_figures(run), "", descriptions(rows), ""]
    (DOC / "datasheet_tables.rst").write_text("\n".join(text))
    print(f"wrote {DOC / 'datasheet_tables.rst'} and 4 plots")


if __name__ == "__main__":
    main()
