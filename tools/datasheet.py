#!/usr/bin/env python3
"""Draw the datasheet's plots into doc/plots from the recorded runs in runs/."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# 0 dBm available from 50 ohm a side is 0.4472 V peak of EMF a side
ZERO_DBM_V = 0.4472
DRAWN = {"cavmix_gm", "cavmix_quad", "cavmix_load"}
CORNER_STYLE = {
    "typical": ("tab:blue", "o"),
    "slow_cold": ("tab:green", "s"),
    "slow_hot": ("tab:red", "^"),
    "fast_cold": ("tab:purple", "v"),
    "fast_cold_low": ("tab:orange", "D"),
}

# 640 x 400 px
SIZE = (6.4, 4.0)
DPI = 100


class RecordError(Exception):
    pass


@dataclass
class Run:
    path: Path
    target: str
    date: str
    status: int
    source: str
    lines: list

    def caption(self):
        return f"make {self.target}, {self.date}, exit {self.status}; {self.source}"


def last_run(path, target):
    """The last run of a record: its date, exit status, netlist and the lines below its header."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path} is missing; run make {target}")
    text = path.read_text()
    _, found, section = text.partition("\n## Last run\n")
    if not found:
        raise RecordError(f"{path} has no '## Last run' section")

    header = re.search(rf"^make {re.escape(target)}, (\d{{4}}-\d\d-\d\d), exit (\d+)\b",
                       section, re.M)
    if not header:
        raise RecordError(f"{path}: the last run does not begin 'make {target}, DATE, exit N'")
    lines = section[header.end():].splitlines()
    return Run(path, target, header[1], int(header[2]), netlist_source(path, lines), lines)


def netlist_source(path, lines):
    """'extracted core' where signoff sim ran the drawn blocks from their extraction."""
    sources = set()
    for line in lines:
        found = re.search(r"Not a sign-off\. Schematic of (.+?); runs in", line)
        if found:
            cells = set(re.split(r",\s*|\s+and\s+", found[1]))
            schematic = cells & DRAWN or any("more" in cell for cell in cells)
            sources.add("schematic" if schematic else "extracted core")
    if not sources:
        raise RecordError(f"{path}: the last run does not say which netlists it simulated")
    if len(sources) > 1:
        raise RecordError(f"{path}: the last run mixes schematic and extracted runs")
    return sources.pop()


def table(run, columns):
    """The first markdown table of a run, as one dict a row, holding at least `columns`."""
    header, rows = None, []
    for line in run.lines:
        if not line.startswith("|"):
            if header:
                break
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
        elif not set("".join(cells)) <= set("-: "):
            if len(cells) != len(header):
                raise RecordError(f"{run.path}: table row with {len(cells)} cells under "
                                  f"{len(header)} headings: {line}")
            rows.append(dict(zip(header, cells)))

    if header is None:
        raise RecordError(f"{run.path}: the last run has no table")
    missing = [column for column in columns if column not in header]
    if missing:
        raise RecordError(f"{run.path}: the table has no column {', '.join(missing)}")
    if not rows:
        raise RecordError(f"{run.path}: the table is empty")
    return rows


def number(run, text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{run.path}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{run.path}: {what} is {text!r}")
    return value


def check_points(run, what, points, least=3):
    if len(points) < least:
        raise RecordError(f"{run.path}: {what} has {len(points)} points, fewer than {least}")


# LO sweep

@dataclass
class LoPoint:
    power_dbm: float
    lo_mv: float
    gain_db: float
    iip3_dbm: float


def read_lo_sweep(path):
    run = last_run(path, "lo_sweep")
    columns = ["Corner", "LO power (dBm)", "LO at the quad (mV)", "Gain (dB)", "IIP3 (dBm)"]
    corners = {}
    for row in table(run, columns):
        corner = row["Corner"]
        figures = [number(run, row[column], f"{column} at {corner}, {row['LO power (dBm)']} dBm")
                   for column in columns[1:]]
        corners.setdefault(corner, []).append(LoPoint(*figures))
    for corner, points in corners.items():
        check_points(run, corner, points)
        points.sort(key=lambda point: point.power_dbm)
    return run, corners


def plot_lo_sweep(runs):
    run, corners = read_lo_sweep(runs / "lo_sweep.md")
    figure, (gain_axes, iip3_axes) = plt.subplots(1, 2, figsize=SIZE)
    for corner, points in corners.items():
        color, marker = CORNER_STYLE.get(corner, ("tab:gray", "."))
        powers = [point.power_dbm for point in points]
        gain_axes.plot(powers, [point.gain_db for point in points], color=color, marker=marker,
                       markersize=4, label=corner)
        iip3_axes.plot(powers, [point.iip3_dbm for point in points], color=color, marker=marker,
                       markersize=4, label=corner)

    for axes, label in ((gain_axes, "Conversion gain (dB)"), (iip3_axes, "IIP3 (dBm)")):
        axes.axvline(0, color="0.6", linestyle=":", linewidth=1)
        axes.set_xlabel("LO source power (dBm available)")
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.4)
    gain_axes.legend(fontsize=7)
    figure.suptitle("Two-tone gain and IIP3 against LO power", fontsize=10)
    return figure, run


# compression

@dataclass
class CompressionPoint:
    power_dbm: float
    gain_db: float
    if_mv: float


CONVERT_LINE = re.compile(r"^\s*convert (\S+) rf_amp=(\S+): (.*)$")


def read_compression(path):
    run = last_run(path, "compression")
    points, corners = [], set()
    for line in run.lines:
        found = CONVERT_LINE.match(line)
        if not found:
            continue
        corners.add(found[1])
        fields = dict(field.split("=", 1) for field in found[3].split(", ") if "=" in field)
        for name in ("gain_db", "if_mv"):
            if name not in fields:
                raise RecordError(f"{run.path}: no {name} at rf_amp={found[2]}")
        amplitude = number(run, found[2], "rf_amp")
        if amplitude <= 0:
            raise RecordError(f"{run.path}: rf_amp={found[2]}")
        points.append(CompressionPoint(20 * math.log10(amplitude / ZERO_DBM_V),
                                       number(run, fields["gain_db"], "gain_db"),
                                       number(run, fields["if_mv"], "if_mv")))
    check_points(run, "the compression sweep", points, least=5)
    if len(corners) > 1:
        raise RecordError(f"{run.path}: the sweep mixes corners {', '.join(sorted(corners))}")
    points.sort(key=lambda point: point.power_dbm)
    return run, corners.pop(), points


def input_p1db(points):
    """Available RF power at which the gain is 1 dB under that of the lowest level."""
    target = points[0].gain_db - 1
    for low, high in zip(points, points[1:]):
        if low.gain_db > target >= high.gain_db:
            share = (low.gain_db - target) / (low.gain_db - high.gain_db)
            return low.power_dbm + share * (high.power_dbm - low.power_dbm)
    return None


def plot_compression(runs):
    run, corner, points = read_compression(runs / "compression.md")
    p1db = input_p1db(points)
    powers = [point.power_dbm for point in points]

    figure, gain_axes = plt.subplots(figsize=SIZE)
    output_axes = gain_axes.twinx()
    gain_axes.plot(powers, [point.gain_db for point in points], color="tab:blue", marker="o",
                   markersize=4, label="gain")
    output_axes.plot(powers, [point.if_mv for point in points], color="tab:orange", marker="s",
                     markersize=4, label="IF output")
    if p1db is not None:
        gain_axes.axvline(p1db, color="0.5", linestyle=":", linewidth=1)
        gain_axes.annotate(f"P1dB {p1db:.1f} dBm", (p1db, points[0].gain_db - 1),
                           xytext=(-6, -24), textcoords="offset points", ha="right", fontsize=8)

    gain_axes.set_xlabel("RF input power, 2.440 GHz (dBm available)")
    gain_axes.set_ylabel("Conversion gain (dB)", color="tab:blue")
    output_axes.set_ylabel("IF output at 40 MHz (mV peak differential)", color="tab:orange")
    gain_axes.grid(True, linewidth=0.4)
    figure.suptitle(f"Compression at {corner}, LO 0 dBm", fontsize=10)
    return figure, run


# S11

def read_s11(path):
    run = last_run(path, "s11")
    frequency = "Frequency (GHz)"
    rows = table(run, [frequency])
    corners = [name for name in rows[0] if name != frequency]
    if not corners:
        raise RecordError(f"{run.path}: the table has no corner column")
    curves = {corner: [] for corner in corners}
    for row in rows:
        at = number(run, row[frequency], "frequency")
        for corner in corners:
            curves[corner].append((at, number(run, row[corner], f"S11 at {corner}, {at} GHz")))
    for corner, curve in curves.items():
        check_points(run, corner, curve)
    return run, curves


def plot_s11(runs):
    run, curves = read_s11(runs / "s11.md")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, curve in curves.items():
        color, _ = CORNER_STYLE.get(corner, ("tab:gray", "."))
        axes.plot([at for at, _ in curve], [value for _, value in curve], color=color,
                  label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential S11 (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    figure.suptitle("Input match, LO held at its balanced crossover", fontsize=10)
    return figure, run


# IIP3 maps from the model, with transistor points

def section_table(run, heading, columns):
    """The table under a '### heading' of a run."""
    start = next((index for index, line in enumerate(run.lines) if line.strip() == f"### {heading}"), None)
    if start is None:
        raise RecordError(f"{run.path}: the last run has no section '{heading}'")
    end = next((index for index in range(start + 1, len(run.lines)) if run.lines[index].startswith("#")),
               len(run.lines))
    return table(Run(run.path, run.target, run.date, run.status, run.source, run.lines[start + 1:end]), columns)


def read_maps(path):
    run = last_run(path, "maps")
    lo_columns = ["Corner", "LO at the quad (mV)", "Model IIP3 (dBm)"]
    lo_map = {}
    for row in section_table(run, "IIP3 against the LO amplitude", lo_columns):
        lo_map.setdefault(row["Corner"], []).append(
            (number(run, row[lo_columns[1]], "LO amplitude"), number(run, row[lo_columns[2]], "model IIP3")))
    optimum_columns = ["Corner", "Delivered LO (mV)", "Model IIP3 there (dBm)", "Optimum LO (mV)",
                       "Model IIP3 at the optimum (dBm)"]
    optima = {}
    for row in section_table(run, "The LO optimum that C_cs sets", optimum_columns):
        optima[row["Corner"]] = (number(run, row[optimum_columns[1]], "delivered LO"),
                                 number(run, row[optimum_columns[2]], "IIP3 at the delivered LO"),
                                 number(run, row[optimum_columns[3]].split(" ")[0], "optimum LO"),
                                 number(run, row[optimum_columns[4]], "IIP3 at the optimum"))
    bias_columns = ["Corner", "Reference (uA)", "Pair current, model (mA)", "Model IIP3 (dBm)",
                    "Transistor IIP3 (dBm)"]
    bias = {}
    for row in section_table(run, "IIP3 against the pair bias, set by the reference current", bias_columns):
        transistor = None if row[bias_columns[4]] == "-" else number(run, row[bias_columns[4]], "transistor IIP3")
        bias.setdefault(row["Corner"], []).append(
            (number(run, row[bias_columns[1]], "reference"), number(run, row[bias_columns[2]], "pair current"),
             number(run, row[bias_columns[3]], "model IIP3"), transistor))
    for corner, points in lo_map.items():
        check_points(run, f"the LO map at {corner}", points)
        if corner not in optima:
            raise RecordError(f"{run.path}: no LO optimum at {corner}")
    for corner, points in bias.items():
        check_points(run, f"the bias map at {corner}", points)
    return run, lo_map, optima, bias


def plot_maps(runs):
    run, lo_map, optima, bias = read_maps(runs / "model_maps.md")
    _, sweep = read_lo_sweep(runs / "lo_sweep.md")
    figure, (lo_axes, bias_axes) = plt.subplots(1, 2, figsize=SIZE)
    for corner, points in lo_map.items():
        color, marker = CORNER_STYLE.get(corner, ("tab:gray", "."))
        lo_axes.plot([lo for lo, _ in points], [iip3 for _, iip3 in points], color=color, label=corner)
        delivered, at_delivered, optimum, at_optimum = optima[corner]
        lo_axes.plot([delivered], [at_delivered], color=color, marker="o", markerfacecolor="white", markersize=6)
        lo_axes.plot([optimum], [at_optimum], color=color, marker="*", markersize=8)
        measured = sweep.get(corner, [])
        lo_axes.plot([point.lo_mv for point in measured], [point.iip3_dbm for point in measured], color=color,
                     marker=marker, linestyle="none", markersize=4)
    for corner, points in bias.items():
        color, marker = CORNER_STYLE.get(corner, ("tab:gray", "."))
        points = sorted(points, key=lambda point: point[1])
        bias_axes.plot([point[1] for point in points], [point[2] for point in points], color=color, label=corner)
        measured = [point for point in points if point[3] is not None]
        bias_axes.plot([point[1] for point in measured], [point[3] for point in measured], color=color,
                       marker=marker, linestyle="none", markersize=4)
        chosen = [point for point in points if abs(point[0] - 100.0) < 1e-6]
        bias_axes.plot([point[1] for point in chosen], [point[2] for point in chosen], color=color, marker="o",
                       markerfacecolor="white", markersize=6)
    lo_axes.set_xlabel("LO at the quad gates (mV peak differential)")
    bias_axes.set_xlabel("Pair current, model (mA a side)")
    for axes in (lo_axes, bias_axes):
        axes.set_ylabel("IIP3 (dBm)")
        axes.axhline(2.0, color="0.6", linestyle=":", linewidth=1)
        axes.grid(True, linewidth=0.4)
    lo_axes.legend(fontsize=7)
    figure.suptitle("IIP3 maps: model lines, transistor points, design point open, optimum star", fontsize=9)
    return figure, run


# noise budget from the model

MODEL_NOISE_GROUPS = ["port source resistors", "input termination", "transconductor pair", "quad", "RL", "bleeders",
                      "IF follower"]


def read_model(path):
    run = last_run(path, "model")
    columns = ["Corner", "Output (nV/rtHz)"] + MODEL_NOISE_GROUPS
    start = next((index for index, line in enumerate(run.lines) if line.startswith("Model noise budget")), None)
    if start is None:
        raise RecordError(f"{run.path}: the last run has no model noise budget")
    rows = table(Run(run.path, run.target, run.date, run.status, run.source, run.lines[start:]), columns)
    budget = {}
    for row in rows:
        budget[row["Corner"]] = [number(run, row[group], f"{group} at {row['Corner']}") for group in MODEL_NOISE_GROUPS]
    figures = {row["Corner"]: row for row in table(run, ["Corner", "Model NF, estimate (dB)"])}
    noise_figure = {corner: number(run, row["Model NF, estimate (dB)"], f"model NF at {corner}")
                    for corner, row in figures.items()}
    return run, budget, noise_figure


def plot_noise(runs):
    run, budget, noise_figure = read_model(runs / "model.md")
    figure, axes = plt.subplots(figsize=SIZE)
    corners = list(budget)
    bottom = [0.0] * len(corners)
    colors = plt.get_cmap("tab10").colors
    for index, group in enumerate(MODEL_NOISE_GROUPS):
        shares = [budget[corner][index] for corner in corners]
        axes.bar(corners, shares, bottom=bottom, color=colors[index], label=group, width=0.6)
        bottom = [low + share for low, share in zip(bottom, shares)]
    for position, corner in enumerate(corners):
        axes.annotate(f"NF {noise_figure[corner]:.1f} dB", (position, 101), ha="center", fontsize=8)
    axes.set_ylim(0, 112)
    axes.set_ylabel("Share of the output noise at 40 MHz (%)")
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.suptitle("Output noise budget from the model (an estimate for a clocked circuit)", fontsize=10)
    return figure, run


# the plots in the order the datasheet shows them; each function reads its own record and
# returns the figure with the run that it came from
PLOTS = {
    "lo_sweep.png": plot_lo_sweep,
    "compression.png": plot_compression,
    "s11.png": plot_s11,
    "maps.png": plot_maps,
    "noise.png": plot_noise,
}


def save(figure, run, path):
    figure.text(0.01, 0.01, f"{run.caption()} ({run.path.name})", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={
        "Software": None, "Description": f"drawn by tools/datasheet.py from {run.path}"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py")
    parser.add_argument("--runs", type=Path, default=Path("runs"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    failed = 0
    for name in arguments.plots or PLOTS:
        try:
            figure, run = PLOTS[name](arguments.runs)
        except RecordError as error:
            print(f"datasheet: {name} not drawn: {error}", file=sys.stderr)
            failed += 1
            continue
        save(figure, run, arguments.out / name)
        print(f"datasheet: {arguments.out / name} from {run.path} ({run.caption()})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
