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
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def conditions(row):
    """The row's own temperature and supply, which replace the corner's."""
    parts = []
    for name, unit in (("temp", "C"), ("vdd", "V")):
        if name in row.get("at", {}):
            values = row["at"][name] if isinstance(row["at"][name], list) else [row["at"][name]]
            parts.append(" and ".join(f"{value:g}" for value in values) + f" {unit}")
    return f", at {', '.join(parts)}" if parts else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the README's results table from a signoff run's values.csv")
    parser.add_argument("config", nargs="?", default="signoff/rxfe.toml")
    parser.add_argument("--values", default="build/signoff/rxfe/spec/values.csv")
    args = parser.parse_args(argv)
    values = Path(args.values)
    if not values.is_file():
        print(f"results_table: no {values}; run signoff first", file=sys.stderr)
        return 1

    # Keep the worst value of each row at each corner
    corners = [corner["name"] for corner in entries_of(args.config, "corner")]
    rows = {row["name"]: row for row in rows_of(args.config)}
    worst = {}
    with values.open() as file:
        for record in csv.DictReader(file):
            row = rows.get(record["row"])
            corner = record["where"].replace(",", " ").split()[0]
            if row is None or corner not in corners:
                continue
            value = float(record["value"])
            key = (record["row"], corner)
            if key not in worst or margin(row, value) < margin(row, worst[key][0]):
                worst[key] = (value, record["netlist"])

    # Print one line a row, in the order of the configuration
    print("| Row | Limit | Unit | " + " | ".join(corners) + " | From | Met |")
    print("|---|---|---|" + "---|" * len(corners) + "---|---|")
    for name, row in rows.items():
        found = {corner: worst[name, corner] for corner in corners if (name, corner) in worst}
        cells = [f"{found[corner][0]:.4g}" if corner in found else "" for corner in corners]
        if not found:
            cells = ["not run"] + [""] * (len(corners) - 1)
        sources = sorted({source for _, source in found.values()})
        met = "not run" if not found else "yes" if all(margin(row, value) >= 0 for value, _ in found.values()) else "no"
        label = name + " (stretch)" * bool(row.get("stretch")) + conditions(row)
        print(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
              + f" | {', '.join(sources) or 'none'} | {met} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
