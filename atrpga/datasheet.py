"""Datasheet figure tables from sign-off runs."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# what each bench simulates: the drawn coarse core from its layout, the rest as transistors
SOURCES = {
    "model": "model against extracted",
    "logic": "gate netlist (Icarus)",
    "flow": "routed (OpenROAD)",
}
DEFAULT_SOURCE = "extracted"


class DatasheetError(RuntimeError):
    pass


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += read_rows(data["include"])
    for row in data.get("spec", []):
        rows.append(row)
    return rows


def read_pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields:
            keys.add(fields[0])
    return keys


def corner_of(where):
    """The corner of a values.csv entry such as tt, ss_hot or tt_vdd_1.08."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or any(where.startswith(corner + mark) for mark in ("_", " ", ",")):
            return corner, where[len(corner):].strip("_, ")
    raise DatasheetError(f"no corner in '{where}'")


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable entry {entry}") from error
            corner, condition = corner_of(entry["where"])
            values.setdefault(entry["row"], []).append((corner, condition, value))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def worst(row, entries):
    """The entry furthest towards the row's limit."""
    if "max" in row:
        return max(entries, key=lambda entry: entry[2])
    return min(entries, key=lambda entry: entry[2])


def met(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def figure_text(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(name, rows, values, pending):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 18 12 22 16 16", "",
             "   * - row", "     - limit", "     - tt", "     - worst corner", "     - source",
             "     - status"]
    for row in rows:
        entries = values.get(row["name"])
        key = f"{name}:spec:{row['name']}"
        if not entries:
            typical = worst_text = "not run"
            status = "pending" if key in pending else "missing"
        else:
            at_tt = [entry for entry in entries if entry[0] == "tt"]
            typical = figure_text(worst(row, at_tt)[2]) if at_tt else "-"
            corner, condition, value = worst(row, entries)
            where = corner + (f" ({condition.replace('_', ' ')})" if condition else "")
            worst_text = f"{figure_text(value)} at {where}"
            ok = all(met(row, entry[2]) for entry in entries)
            status = "met" if ok else "pending" if key in pending else "missed"
            if row.get("stretch"):
                status = f"stretch, {status}"
        source = SOURCES.get(row["figure"].split(".")[0], DEFAULT_SOURCE)
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}", f"     - {typical}",
                  f"     - {worst_text}", f"     - {source}", f"     - {status}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figure tables from sign-off runs")
    parser.add_argument("--run", required=True, help="the run that made the figures, in words")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("configs", nargs="+", help="NAME=RUN_FOLDER for each configuration")
    args = parser.parse_args(argv)

    pending = read_pending("signoff/pending")
    lines = [".. Written by atrpga/datasheet.py from the sign-off's values; do not edit.", "",
             f"Figures of {args.run}.", ""]
    for item in args.configs:
        name, _, folder = item.partition("=")
        rows = read_rows(f"signoff/{name}.toml")
        values = read_values(Path(folder) / "spec" / "values.csv")
        print(f"{name}: {len(rows)} rows, {sum(len(entries) for entries in values.values())} figures")
        lines += [f"``signoff/{name}.toml``", ""] + table(name, rows, values, pending) + [""]
    args.out.write_text("\n".join(lines))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
