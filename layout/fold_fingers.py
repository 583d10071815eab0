"""Fold the parallel fingers of an extracted netlist into one device with m.

Magic writes every drawn finger as its own transistor, so the extracted OTA has 185 of them
against 40 distinct devices. Fingers with the same terminals, model and geometry carry the
same current and charge, so one instance with m equal to their count simulates the same
circuit at a quarter of the device evaluations. Capacitors and every other line pass through
unchanged.
"""
import sys
from pathlib import Path

GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    fields = line.split()
    if len(fields) < 6:
        raise ValueError(f"transistor line too short: {line!r}")
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep or not value:
            raise ValueError(f"unreadable parameter {item!r} in {line!r}")
        params[key.lower()] = value
    missing = [key for key in GEOMETRY if key not in params]
    if missing:
        raise ValueError(f"{name} lacks {', '.join(missing)}")
    return name, [drain, gate, source, body], model, params


def fold(text):
    lines = join_continuations(text)
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ValueError("no .ends: the netlist is cut short")

    kept, groups = [], {}
    for line in lines:
        fields = line.split()
        is_transistor = fields and fields[0][0] in "xX" and "fet" in (fields[5] if len(fields) > 5 else "")
        if not is_transistor:
            kept.append(line)
            continue
        name, (drain, gate, source, body), model, params = parse_transistor(line)
        if "m" in params or "nf" in params:
            kept.append(line)
            continue

        # a symmetric finger may be written either way round
        symmetric = (params["ad"], params["pd"]) == (params["as"], params["ps"])
        if symmetric and source < drain:
            drain, source = source, drain
        key = (drain, gate, source, body, model, tuple(params[k] for k in GEOMETRY))
        groups.setdefault(key, []).append(name)

    folded = []
    for (drain, gate, source, body, model, sizes), names in groups.items():
        geometry = " ".join(f"{k}={v}" for k, v in zip(GEOMETRY, sizes))
        folded.append(f"{names[0]} {drain} {gate} {source} {body} {model} {geometry} m={len(names)}")

    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return "\n".join(kept[:end] + folded + kept[end:]) + "\n", sum(map(len, groups.values())), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: fold_fingers.py EXTRACTED.spice FOLDED.spice")
    source, target = map(Path, sys.argv[1:])
    text, fingers, devices = fold(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* folded by layout/fold_fingers.py from {source.name}: {fingers} fingers into {devices} devices\n"
    target.write_text(header + text)
    print(f"{target}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main()
