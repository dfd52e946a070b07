#!/usr/bin/env python3
"""Writes the datasheet's table of figures by corner from the values.csv of a signoff run."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/bugle_strip.limits.toml", "signoff/bugle_strip.toml")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
START = "<!-- figures: written by tools/datasheet_table.py from a signoff run; do not edit -->"
END = "<!-- end of figures -->"


SOURCES = {
    "model_peak": "model against transistors",
    "model_gain": "model",
    "enc_slope": "transistors' .noise at 1, 5, 10 and 20 pF",
}


class TableError(RuntimeError):
    pass


def rows():
    """Every [[spec]] row of the configuration, in its order, with its limits and bench."""
    found = []
    for name in CONFIGS:
        with open(ROOT / name, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            found.append(spec)
    return found


def corner_of(where):
    """The corner of a values.csv 'where', which may carry a sample or a condition."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or where.startswith(corner) and not where[len(corner)].isalnum():
            return corner
    raise TableError(f"'{where}' names no corner")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise TableError(f"{path}: unreadable value '{line['value']}'") from error
            values.setdefault(line["row"], {}).setdefault(corner_of(line["where"]), []).append(value)
    if not values:
        raise TableError(f"{path} holds no figures")
    return values


def cell(samples):
    if not samples:
        return ""
    low, high = min(samples), max(samples)
    if len(samples) == 1 or abs(high - low) <= 1e-9 * max(abs(high), 1):
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def limit(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def table(values, netlist):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for spec in rows():
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        samples = f", {spec['samples']} samples a corner" if "samples" in spec else ""
        stretch = " (stretch)" if spec.get("stretch") else ""
        found = values.get(name, {})
        corners = spec.get("corners", CORNERS)
        cells = [cell(found.get(corner, [])) or ("not run" if corner in corners else "n/a")
                 for corner in CORNERS]
        source = SOURCES.get(name, "transistors")
        lines.append(f"| {spec.get('about', name)}{stretch} | {limit(spec)} | "
                     f"{spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | bench {bench}{samples}, {source}, {netlist} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--netlist", default="CSA and shaper extracted, the rest schematic")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    path = Path(args.datasheet)
    text = path.read_text()
    if START not in text or END not in text:
        raise TableError(f"{path} has no figures section to write")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    body = table(read_values(args.values), args.netlist)
    path.write_text(f"{head}{START}\n{body}\n{END}{tail}")
    print(f"wrote the figures of {args.values} into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
