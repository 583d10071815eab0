"""Tables and plots of the datasheet, from one sign-off run.

    python3 doc/datasheet.py RUN_FOLDER "LABEL"

RUN_FOLDER is a run's build/signoff/rajcyclicradix (spec/values.csv and the model's run
folders under spec/model/CORNER), LABEL names the run in every caption. Writes
doc/datasheet_tables.rst and the PNG plots under doc/plots.
"""
import csv
import sys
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

# Benches whose decks hold the drawn core simulate its extraction; the rest is schematic.
CORE_CELLS = {"ota", "cmfb", "mdac_array"}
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


def bench_cells():
    config = tomllib.loads((ROOT / "signoff/rajcyclicradix.toml").read_text())
    every = set(config["library"]["cells"])
    cells = {}
    for bench in config.get("bench", []):
        listed = bench.get("cell", every if "deck" in bench else [])
        cells[bench["name"]] = {listed} if isinstance(listed, str) else set(listed)
    return cells


def source_of(bench, cells):
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    if cells.get(bench, set()) & CORE_CELLS:
        return "extracted core, other blocks schematic"
    return "schematic"


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                continue
            corner, _, variant = record["where"].partition(" ")
            values[record["row"]].append((corner, variant, float(record["value"])))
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


def characteristics(rows, values, cells):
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
                      *[cell_text(by_corner[corner]) for corner in CORNERS], source_of(bench, cells)])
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
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / "plots" / name, dpi=110)
    plt.close(figure)


def plot_residue(run, label):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    data = load(model_folder(run, "tt"), "residue.csv")
    for digit in np.unique(data["digit"]):
        pick = data["digit"] == digit
        axis.plot(data["vin_v"][pick], data["residue_v"][pick], ".-", markersize=2, linewidth=0.8)
    axis.set_xlabel("input of the cycle (V, differential)")
    axis.set_ylabel("residue (V, differential)")
    axis.set_title("Residue transfer of one cycle, 250 kS/s, tt")
    axis.grid(alpha=0.3)
    save(figure, "residue.png", f"extracted core, forced digits; {label}")


def plot_linearity(run, label):
    figure, axes = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for corner in CORNERS:
        data = load(model_folder(run, corner), "linearity.csv")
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
    figure, axis = plt.subplots(figsize=(5, 3.2))
    data = load(model_folder(run, "tt"), "spectrum.csv")
    axis.plot(data["frequency_hz"] / 1e3, data["power_dbfs"], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title("Model output spectrum, 250 kS/s, tt")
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
    save(figure, "timing.png", f"extracted core, other blocks schematic; convert_video at tt; {label}")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, label = Path(sys.argv[1]), sys.argv[2]
    rows = read_rows()
    values = read_values(run)
    cells = bench_cells()

    (DOC / "plots").mkdir(exist_ok=True)
    plot_timing(run, label)
    plot_residue(run, label)
    plot_linearity(run, label)
    plot_spectrum(run, label)

    text = [".. Generated by doc/datasheet.py from the spec/values.csv and model outputs of",
            f"   {label}. Do not edit by hand.", "",
            f"The figures below come from {label}. Pairs are video / stills where a row has both modes.", "",
            characteristics(rows, values, cells), "", descriptions(rows), ""]
    (DOC / "datasheet_tables.rst").write_text("\n".join(text))
    print(f"wrote {DOC / 'datasheet_tables.rst'} and 4 plots")


if __name__ == "__main__":
    main()
