"""Results table from a signoff run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

def entries_of(config, key):
    """Entries under key of a configuration and the files that it includes, in order."""
    settings = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in settings:
        found += entries_of(settings["include"], key)
    return found + settings.get(key, [])


def rows_of(config):
    return entries_of(config, "spec")


def margin(row, value):
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides) if sides else 0.0


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" not in row and "max" not in row:
        return "none"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def conditions(row):
    """The row's own temperature and supply, which replace the corner's."""
    parts = []
    for name, unit in (("temp", "C"), ("vdd", "V")):
        if name in row.get("at", {}):
            values = row["at"][name] if isinstance(row["at"][name], list) else [row["at"][name]]
            parts.append(" and ".join(f"{value:g}" for value in values) + f" {unit}")
    return f", at {', '.join(parts)}" if parts else ""


def worst_values(config, values):
    """Worst value and netlist of each row at each corner of the configuration."""
    corners = [corner["name"] for corner in entries_of(config, "corner")]
    rows = {row["name"]: row for row in rows_of(config)}
    worst = {}
    with Path(values).open() as file:
        for record in csv.DictReader(file):
            row = rows.get(record["row"])
            corner = record["where"].replace(",", " ").split()[0]
            if row is None or corner not in corners:
                continue
            value = float(record["value"])
            key = (record["row"], corner)
            if key not in worst or margin(row, value) < margin(row, worst[key][0]):
                worst[key] = (value, record["netlist"])
    return corners, rows, worst


def table(config, values):
    """Header and one line of cells a row, in the order of the configuration."""
    corners, rows, worst = worst_values(config, values)
    lines = []
    for name, row in rows.items():
        found = {corner: worst[name, corner] for corner in corners if (name, corner) in worst}
        cells = [f"{found[corner][0]:.4g}" if corner in found else "" for corner in corners]
        if not found:
            cells = ["not run"] + [""] * (len(corners) - 1)
        sources = sorted({source for _, source in found.values()})
        limited = "min" in row or "max" in row
        met = ("not run" if not found else "no limit" if not limited
               else "yes" if all(margin(row, value) >= 0 for value, _ in found.values()) else "no")
        label = name + " (stretch)" * bool(row.get("stretch")) + conditions(row)
        lines.append((name, [label, limit_text(row), row.get("unit", ""), *cells, ", ".join(sources) or "none", met]))
    return ["Row", "Limit", "Unit", *corners, "From", "Met"], lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the README's results table from a signoff run's values.csv")
    parser.add_argument("config", nargs="?", default="signoff/rxfe.toml")
    parser.add_argument("--values", default="build/signoff/rxfe/spec/values.csv")
    args = parser.parse_args(argv)
    values = Path(args.values)
    if not values.is_file():
        print(f"results_table: no {values}; run signoff first", file=sys.stderr)
        return 1

    # Print one line a row, the worst value at each corner
    header, lines = table(args.config, values)
    print("| " + " | ".join(header) + " |")
    print("|---" * len(header) + "|")
    for _, cells in lines:
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
