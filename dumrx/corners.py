"""Corner table from a sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/lane.toml")
CORNERS = ("typ", "slow", "fast")


def spec_rows(config=CONFIG):
    """Each [[spec]] row's settings by name, from the configuration and its includes, in order."""
    rows = {}

    def read(path):
        settings = tomllib.loads(path.read_text())
        if "include" in settings:
            read(path.parent.parent / settings["include"] if not Path(settings["include"]).is_absolute()
                 else Path(settings["include"]))
        for row in settings.get("spec", []):
            rows[row["name"]] = row

    read(Path(config))
    return rows


def limit_text(row):
    """A row's limit as text, such as 'at least 100 mVppd'."""
    bounds = [f"at least {row['min']:g}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}"] if "max" in row else []
    unit = f" {row['unit']}" if row.get("unit") else ""
    return ", ".join(bounds) + unit


def rows_and_limits(config=CONFIG):
    """Each [[spec]] row's name and its limit as text, from the configuration and its includes, in order."""
    return {name: limit_text(row) + (" (stretch)" if row.get("stretch") else "")
            for name, row in spec_rows(config).items()}


def corner_defaults(config=CONFIG):
    """Each locked corner's parameters, formatted as signoff writes them in a run's `where`."""
    limits = tomllib.loads(config.read_text())["include"]
    settings = tomllib.loads((config.parent.parent / limits).read_text())
    return {corner["name"]: corner.get("params", {}) for corner in settings["corner"]}


def margin(row, value):
    """Distance of a figure inside the row's limit in the row's unit, negative on a miss, the nearer
    bound where the row has two; None for a missing figure."""
    if value is None:
        return None
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ValueError(f"row {row.get('name')} has neither min nor max")
    return min(sides)


def read_values(path):
    """(row, where, value, unit) of a run's values.csv; a missing file or a garbled line fails."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table, heading {reader.fieldnames}")
        values = []
        for number, line in enumerate(reader, 2):
            try:
                values.append((line["row"], line["where"], float(line["value"]), line["unit"]))
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: garbled line {line}")
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def nominal_corner(where, defaults):
    """The corner's name when `where` names a locked corner at its own parameters, else None."""
    name, *settings = where.split()
    if name not in defaults:
        return None
    params = dict(setting.split("=", 1) for setting in settings)
    if any(float(value) != float(defaults[name].get(key, "nan")) for key, value in params.items()):
        return None
    return name


def table(values, limits, defaults):
    """Markdown table: a row a line, its limit, its value at each locked corner, and any other points."""
    found = {}
    for row, where, value, unit in values:
        entry = found.setdefault(row, {"unit": unit, "corners": {}, "other": []})
        corner = nominal_corner(where, defaults)
        if corner:
            entry["corners"][corner] = value
        else:
            entry["other"].append(f"{value:.4g} at {where}")
    unknown = sorted(set(found) - set(limits))
    if unknown:
        raise ValueError(f"rows {unknown} are not in the configuration")
    lines = ["| Row | Limit | typ | slow | fast | Other points |", "|---|---|---|---|---|---|"]
    for row, limit in limits.items():
        if row not in found:
            lines.append(f"| {row} | {limit} | | | | not run |")
            continue
        entry = found[row]
        cells = [f"{entry['corners'][corner]:.4g}" if corner in entry["corners"] else "" for corner in CORNERS]
        lines.append(f"| {row} | {limit} | {' | '.join(cells)} | {'; '.join(entry['other'])} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="record a sign-off run's figures by corner")
    parser.add_argument("--run", required=True, help="signoff's output folder of the configuration")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True, help="how the run was made, for the page's heading")
    options = parser.parse_args(argv)
    try:
        run = Path(options.run)
        values = read_values(run / "spec" / "values.csv")
        body = table(values, rows_and_limits(), corner_defaults())
        signoff_table = (run / "spec" / "table.md").read_text()
    except (ValueError, OSError, KeyError) as failure:
        print(f"corners: {failure}", file=sys.stderr)
        return 1
    Path(options.out).write_text(
        "# Figures by corner\n\n"
        f"Generated by `make corners` (dumrx/corners.py) from {options.command}. Each figure is what the\n"
        "run printed for the row, at the locked corner's own parameters or at the other points that the row\n"
        "asks for. Whether a row is met is the sign-off's verdict, copied below the figures.\n\n"
        f"{body}\n\n## Sign-off table of the same run\n\n{signoff_table.strip()}\n")
    print(f"corners: {len(values)} figures written to {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
