#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from budget.results import worst_corner  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LIMITS = ROOT / "signoff" / "farloop.limits.toml"
VALUES = ROOT / "build" / "signoff" / "farloop" / "spec" / "values.csv"

# where each bench's figure comes from
SOURCES = {
    "model": "model",
    "agree": "model and transistors",
    "mod_dc": "transistors",
    "mod_tone": "transistors",
    "mod_start": "transistors",
    "ota1_ac": "extracted",
    "ota1_cmfb": "extracted",
    "int1_loop": "extracted",
    "int1_noise": "extracted, .noise estimate",
    "ota1_mc": "extracted",
    "int2_loop": "extracted",
    "ota2_cmfb": "extracted",
    "quant": "extracted",
    "summer_lag": "extracted",
    "trim": "extracted",
}


class RowError(ValueError):
    pass


def read_values(path):
    """Figures of a signoff run as {row: {corner: value}}."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path}: no values file; run signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowError(f"{path}: expected the columns row, where, value")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RowError(f"{path}:{number}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise RowError(f"{path}:{number}: value is not finite")
            corner = record["where"].split(",")[0].strip()
            values.setdefault(record["row"], {})[corner] = value
    return values


def margin(row, corners):
    """Worst corner, its value and its margin to the limit (negative when missed)."""
    margins = []
    if "min" in row:
        corner, value = worst_corner(corners, "min")
        margins.append((value - row["min"], corner, value))
    if "max" in row:
        corner, value = worst_corner(corners, "max")
        margins.append((row["max"] - value, corner, value))
    if not margins:
        raise RowError(f"row {row['name']} has no limit")
    spare, corner, value = min(margins)
    return corner, value, spare


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def table(limits, values):
    lines = ["| row | limit | unit | tt | slow_cold | fast_hot | source | worst margin |",
             "|---|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        measured = values.get(row["name"], {})
        cells = [f"{measured[corner]:.4g}" if corner in measured else "" for corner in CORNERS]
        bench = row["figure"].split(".")[0]
        if measured:
            corner, _, spare = margin(row, measured)
            worst = f"{spare:+.3g} ({corner})"
        else:
            worst = "not measured"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | "
                     f"{SOURCES.get(bench, 'schematic')} | {worst} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's table of rows from a signoff run")
    parser.add_argument("values", nargs="?", default=str(VALUES))
    args = parser.parse_args(argv)
    try:
        limits = tomllib.loads(LIMITS.read_text())
        sys.stdout.write(table(limits, read_values(args.values)))
    except RowError as error:
        print(f"rows.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
