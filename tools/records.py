"""Write the last-run section of a recorded sweep in runs/ from what signoff sim left."""

import argparse
import csv
import datetime
import math
import sys
from pathlib import Path

LOCKED = ["typical", "slow_cold", "slow_hot", "fast_cold", "fast_cold_low"]

# 0 dBm available from 50 ohm a side is 0.4472 V peak of EMF a side
ZERO_DBM_V = 0.4472


class RecordError(Exception):
    pass


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    values = {}
    if not path.exists():
        print(f"records: {path} is missing", file=sys.stderr)
        return values
    with path.open(newline="") as table:
        for entry in csv.DictReader(table):
            values[entry["row"], entry["where"]] = float(entry["value"])
    return values


def verdict_lines(log):
    """The lines of a signoff sim log that judge a row or name the netlists."""
    return [line for line in Path(log).read_text().splitlines()
            if line.startswith(("row ", "Not a sign-off", "error", "Error"))]


def source_power_dbm(amplitude):
    return 20 * math.log10(amplitude / ZERO_DBM_V)


def cell(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def lo_sweep(arguments):
    lobuf = read_values(arguments.lobuf)
    twotone = read_values(arguments.twotone)
    levels = arguments.levels.split(",")
    corners = arguments.corners.split(",")

    lines = [
        f"make lo_sweep, {today()}, exit {arguments.status}. The lobuf and twotone benches run "
        "with only lo_amp changed. LO power is the available power of the 100 ohm differential "
        "source, and the LO at the quad is the fundamental of lo_qp - lo_qn, peak.",
        "",
        "| Corner | LO power (dBm) | lo_amp (V) | LO at the quad (mV) | Gain (dB) | IIP3 (dBm) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for level in levels:
            where = f"{corner} lo_amp={level}"
            power = source_power_dbm(float(level))
            lines.append(
                f"| {corner} | {power:+.1f} | {level} | "
                f"{cell(lobuf.get(('lo_drive', where)), 1)} | "
                f"{cell(twotone.get(('conversion_gain', where)), 2)} | "
                f"{cell(twotone.get(('iip3', where)), 2)} |")
    lines += ["", "A dash marks a figure that the run did not produce. What signoff sim judged:", ""]
    lines += ["    " + line for line in verdict_lines(arguments.log)]
    return lines


def read_curve(path):
    rows = Path(path).read_text().split("\n")
    header = rows[0].split()
    if header != ["frequency", "s11_db_curve"]:
        raise RecordError(f"{path}: unexpected header {rows[0]!r}")
    curve = []
    for row in rows[1:]:
        if row.strip():
            frequency, value = (float(field) for field in row.split())
            curve.append((frequency, value))
    if not curve:
        raise RecordError(f"{path} holds no points")
    return curve


def s11(arguments):
    corners = arguments.corners.split(",")
    curves = {}
    for corner in corners:
        path = Path(arguments.folder) / "spec" / "sparam" / corner / "s11.txt"
        curves[corner] = {}
        if path.exists():
            curves[corner] = dict(read_curve(path))
        else:
            print(f"records: {path} is missing", file=sys.stderr)

    frequencies = sorted(set().union(*curves.values()))
    lines = [
        f"make s11, {today()}, exit {arguments.status}. Differential S11 in dB against "
        "100 ohm, from the sparam bench's .ac.",
        "",
        "| Frequency (GHz) | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for frequency in frequencies:
        values = [cell(curves[corner].get(frequency), 2) for corner in corners]
        lines.append(f"| {frequency / 1e9:.3f} | " + " | ".join(values) + " |")
    lines += ["", "A dash marks a point that the run did not produce. What signoff sim judged:", ""]
    lines += ["    " + line for line in verdict_lines(arguments.log)]
    return lines


def area(arguments):
    import klayout.db as db

    lines = [
        f"make area, {today()}, exit 0. Bounding box of each drawn block's top cell in the "
        "GDS that make layout writes.",
        "",
        "| Block | Width (um) | Height (um) | Area (um2) |",
        "|---|---|---|---|",
    ]
    total = 0.0
    for gds in arguments.gds:
        layout = db.Layout()
        layout.read(gds)
        box = layout.top_cell().dbbox()
        total += box.width() * box.height()
        lines.append(f"| {Path(gds).stem} | {box.width():.2f} | {box.height():.2f} | "
                     f"{box.width() * box.height():.0f} |")
    lines.append(f"| all three | | | {total:.0f} |")
    return lines


MODEL_GROUPS = ["port_source_resistors", "input_termination", "transconductor_pair", "quad", "rl", "bleeders",
                "if_follower"]
MODEL_SHARES = ["transconductor", "quad", "load", "follower"]


NOISE_HEADINGS = ["port source resistors", "input termination", "transconductor pair", "quad", "RL", "bleeders",
                  "IF follower"]


def bench_figures(log, bench):
    """The figures that signoff sim printed for a bench, by corner: 'BENCH CORNER: a=1, b=2'."""
    found = {}
    for line in Path(log).read_text().splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            where, _, rest = line[len(bench) + 1:].partition(": ")
            pairs = [item.split("=", 1) for item in rest.split(", ") if "=" in item]
            try:
                found[where.strip()] = {name.strip(): float(value) for name, value in pairs}
            except ValueError as garbled:
                raise RecordError(f"{log}: unreadable figures for {where}: {garbled}") from garbled
    return found


def model(arguments):
    figures = bench_figures(arguments.log, "model")
    corners = arguments.corners.split(",")
    missing = [corner for corner in corners if corner not in figures]
    lines = [
        f"make {arguments.target}, {today()}, exit {arguments.status}. The model bench at each locked corner: the "
        "model's IIP3 and gain against the settled two-tone run (30 to 130 ns) of the same netlist, and the model's noise "
        "estimate at 40 MHz.",
        "",
        "| Corner | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Error (dB) | Model gain (dB) | "
        "Transistor gain (dB) | C_cs (fF) | LO at the quad (mV) | Model NF, estimate (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        values = figures.get(corner, {})
        take = lambda name, digits: cell(values.get(name), digits)
        lines.append(f"| {corner} | {take('iip3_dbm', 2)} | {take('transistor_iip3_dbm', 2)} | "
                     f"{take('iip3_error_db', 2)} | {take('gain_db', 2)} | {take('transistor_gain_db', 2)} | "
                     f"{take('c_cs_ff', 1)} | {take('lo_mv', 1)} | {take('nf_dsb_db', 2)} |")
    lines += ["", "Model noise budget at 40 MHz, share of the output noise power (%):", "",
              "| Corner | Output (nV/rtHz) | " + " | ".join(NOISE_HEADINGS) + " |",
              "|---|---|" + "---|" * len(MODEL_GROUPS)]
    for corner in corners:
        values = figures.get(corner, {})
        shares = [cell(values.get(f"noise_{group}_pct"), 1) for group in MODEL_GROUPS]
        lines.append(f"| {corner} | {cell(values.get('noise_nv'), 2)} | " + " | ".join(shares) + " |")
    lines += ["", "IIP3 of each block alone in the model, the others made linear (dBm):", "",
              "| Corner | " + " | ".join(MODEL_SHARES) + " |", "|---|" + "---|" * len(MODEL_SHARES)]
    for corner in corners:
        values = figures.get(corner, {})
        lines.append(f"| {corner} | " + " | ".join(cell(values.get(f"iip3_{group}_alone_dbm"), 2)
                                                  for group in MODEL_SHARES) + " |")
    if missing:
        lines += ["", f"No model figures for {', '.join(missing)}."]
    lines += ["", "signoff sim output:", ""] + ["    " + line for line in verdict_lines(arguments.log)]
    return lines


def today():
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/records.py")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("lo_sweep")
    sweep.add_argument("--status", type=int, required=True)
    sweep.add_argument("--levels", required=True, help="lo_amp values, with commas")
    sweep.add_argument("--corners", default=",".join(LOCKED))
    sweep.add_argument("log")
    sweep.add_argument("lobuf", help="signoff sim output folder of the lobuf runs")
    sweep.add_argument("twotone", help="signoff sim output folder of the twotone runs")

    match = commands.add_parser("s11")
    match.add_argument("--status", type=int, required=True)
    match.add_argument("--corners", default=",".join(LOCKED))
    match.add_argument("log")
    match.add_argument("folder", help="signoff sim output folder of the sparam runs")

    figures = commands.add_parser("model")
    figures.add_argument("--status", type=int, required=True)
    figures.add_argument("--corners", default=",".join(LOCKED))
    figures.add_argument("--target", default="model", help="the make target that ran it")
    figures.add_argument("log")

    boxes = commands.add_parser("area")
    boxes.add_argument("gds", nargs="+")

    arguments = parser.parse_args(argv)
    write = {"lo_sweep": lo_sweep, "s11": s11, "area": area, "model": model}[arguments.command]
    try:
        lines = write(arguments)
    except (RecordError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print("\n".join(["## Last run", "", *lines]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
