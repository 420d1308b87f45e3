"""Write runs/crossings.md from the values that signoff sim left for each crossing."""

import argparse
import csv
import datetime
import sys
import tomllib
from pathlib import Path

LIMITS = Path("crossings/cavmix_crossings.limits.toml")
CONFIG = Path("crossings/cavmix_crossings.toml")
PASSIVES = {"wcs": "highest", "bcs": "lowest"}


def read_values(folders):
    values = {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.exists():
            print(f"table: {path} is missing", file=sys.stderr)
            continue
        with path.open(newline="") as table:
            for entry in csv.DictReader(table):
                values[entry["row"], entry["where"]] = float(entry["value"])
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def shortfall(row, value):
    if "min" in row and value < row["min"]:
        return row["min"] - value
    if "max" in row and value > row["max"]:
        return value - row["max"]
    return None


def corner_text(corner):
    passives = PASSIVES.get(corner.get("res"), "typical")
    return (f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
            f"{corner['temp']:g} | {corner.get('res', 'typical')} ({passives} resistors) |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 crossings/table.py")
    parser.add_argument("--status", type=int, required=True)
    parser.add_argument("--corners", required=True, help="crossings that were run, with commas")
    parser.add_argument("log", help="everything that signoff sim printed")
    parser.add_argument("folders", nargs="+", help="signoff sim output folders")
    arguments = parser.parse_args(argv)

    limits = tomllib.loads(LIMITS.read_text())
    names = arguments.corners.split(",")
    corners = [corner for corner in limits["corner"] if corner["name"] in names]
    rows = limits["spec"]
    values = read_values(arguments.folders)
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()

    lines = [
        "# Corner crossings",
        "",
        "The mixer's short benches and the two-tone deck were run, with the transconductor, "
        "quad and load from their extraction and the other blocks from their schematics, at "
        "the combinations of process, "
        "supply, temperature and passives that the specification allows and that none of the "
        "five locked corners covers. The rows and limits are those of the sign-off configuration "
        f"and its locked limits for these benches, copied into {LIMITS}. None of this gates CI.",
        "",
        "| Crossing | MOS | VDD (V) | Temp (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
        *(corner_text(corner) for corner in corners),
        "",
        "## Figures",
        "",
        "A dash marks a figure that the run did not produce.",
        "",
        "| Row | Limit | Unit | " + " | ".join(corner["name"] for corner in corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    misses = []
    for row in rows:
        cells = []
        for corner in corners:
            value = values.get((row["name"], corner["name"]))
            if value is None:
                cells.append("–")
                continue
            short = shortfall(row, value)
            cells.append(f"**{value:.4g}**" if short is not None else f"{value:.4g}")
            if short is not None:
                misses.append((corner["name"], row, value, short))
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + " |")

    lines += ["", "## Missed rows", ""]
    if misses:
        lines += ["| Crossing | Row | Figure | Limit | Missed by |", "|---|---|---|---|---|"]
        for corner, row, value, short in misses:
            unit = row.get("unit", "")
            lines.append(f"| {corner} | {row['name']} | {value:.4g} {unit} | "
                         f"{limit_text(row)} {unit} | {short:.3g} {unit} |")
    else:
        lines.append("Every row was met at every crossing that was run.")

    # verdict lines only; each bench's figures are in the output folders
    log = Path(arguments.log)
    verdicts = [line for line in (log.read_text().splitlines() if log.exists() else [])
                if line.startswith(("row ", "Not a sign-off", "error", "Error"))]
    lines += [
        "",
        "## Run",
        "",
        f"`make crossings`, {date}, exit {arguments.status}. It runs:",
        "",
        f"    signoff sim {CONFIG} convert headroom lobuf --corner {arguments.corners} -j 4",
        f"    signoff sim {CONFIG} twotone --corner {arguments.corners} -j 4",
        "",
        "The verdicts that signoff sim printed:",
        "",
        *(f"    {line}" for line in verdicts),
        "",
    ]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
