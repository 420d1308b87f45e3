"""IIP3 maps from the model at one corner: against the LO amplitude at the quad gates, where C_cs
sets an optimum, and at the bias that the reference current of the run gives the pair.

A command bench of crossings/cavmix_crossings.toml, run by make maps at the locked corners and at
several reference currents (--at iref=...). It prints the figures of its point and writes the LO map
to maps.json in its run folder.
"""

import argparse
import dataclasses
import datetime
import json
import re
import math
import os
import sys
from pathlib import Path

import numpy as np

from cavmix import model, series
from cavmix.devices import SimulationError, bench_paths

# the LO waveform at the quad gates, its swing scaled about its mean
LO_SCALES = tuple(round(0.5 + 0.1 * step, 2) for step in range(11))


def scaled(parameters, scale):
    lo = parameters.lo
    harmonics = dict(lo.harmonics)
    for net in ("lo_qp", "lo_qn"):
        harmonics[net] = [(amplitude * scale, phase) for amplitude, phase in lo.harmonics[net]]
    return dataclasses.replace(parameters, lo=dataclasses.replace(lo, harmonics=harmonics))


def lo_millivolts(parameters):
    return 1e3 * (parameters.lo.harmonics["lo_qp"][0][0] + parameters.lo.harmonics["lo_qn"][0][0])


def iip3_at(parameters, scale):
    """Model IIP3 and conversion gain with the LO swing scaled."""
    result, network = model.model_iip3(scaled(parameters, scale))
    return min(model.available_iip3(result)), model.port_gain_db(result), network


# A small LO leaves the pair half switched, where IM3 can cancel while the gain collapses, so the
# optimum is sought only where the gain is within this much of the map's best
SWITCHING_LOSS_DB = 1.5


def lo_map(parameters):
    points = [iip3_at(parameters, scale)[:2] for scale in LO_SCALES]
    values = [iip3 for iip3, _ in points]
    gains = [gain for _, gain in points]
    switching = [gain >= max(gains) - SWITCHING_LOSS_DB for gain in gains]
    best = max((index for index in range(len(LO_SCALES)) if switching[index]), key=lambda index: values[index])
    inside = 0 < best < len(LO_SCALES) - 1 and switching[best - 1]
    if inside:
        optimum = series.golden_maximum(lambda scale: iip3_at(parameters, scale)[0],
                                        LO_SCALES[best - 1], LO_SCALES[best + 1], tolerance=0.01)
    else:
        optimum = LO_SCALES[best]
    return values, gains, optimum, iip3_at(parameters, optimum)[0], inside


# the record of make maps

def read_iip3(log):
    found = re.search(r"^iip3_dbm = (\S+)$", log.read_text(), re.M) if log.is_file() else None
    return float(found[1]) if found else None


def record(arguments):
    """runs/model_maps.md's last run, from the run folders that signoff sim left."""
    model_runs = Path(arguments.model) / "spec" / "maps"
    twotone_runs = Path(arguments.twotone) / "spec" / "twotone"
    points, problems = [], []
    for folder in sorted(model_runs.glob("*_iref_*")):
        corner, reference = folder.name.rsplit("_iref_", 1)
        path = folder / "maps.json"
        if not path.is_file():
            problems.append(f"{folder.name}: no maps.json")
            continue
        values = json.loads(path.read_text())
        transistor = read_iip3(twotone_runs / folder.name / "post.log")
        points.append((corner, reference, values, transistor))
    if not points:
        problems.append(f"no model run under {model_runs}")

    order = {name: index for index, name in enumerate(("typical", "slow_cold", "slow_hot", "fast_cold"))}
    microamps = lambda text: float(text.rstrip("u"))
    points.sort(key=lambda point: (order.get(point[0], 9), microamps(point[1])))
    status = arguments.status if not problems else max(arguments.status, 1)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = ["## Last run", "", f"make maps, {date}, exit {status}. The model's figures come from the model bench's "
             "equations with its parameters from block runs at each point; the transistor IIP3 is the two-tone "
             "bench of the same netlist.", ""]
    lines += ["### IIP3 against the LO amplitude", "",
              "| Corner | LO at the quad (mV) | Model IIP3 (dBm) | Model gain (dB) |", "|---|---|---|---|"]
    for corner, reference, values, _ in points:
        if microamps(reference) == 100.0:
            lines += [f"| {corner} | {lo:.1f} | {iip3:.2f} | {gain:.2f} |"
                      for lo, iip3, gain in zip(values["lo_mv"], values["iip3_dbm"], values["gain_db"])]
    lines += ["", "### The LO optimum that C_cs sets", "",
              "| Corner | C_cs (fF) | Delivered LO (mV) | Model IIP3 there (dBm) | Optimum LO (mV) | "
              "Model IIP3 at the optimum (dBm) |", "|---|---|---|---|---|---|"]
    for corner, reference, values, _ in points:
        if microamps(reference) == 100.0:
            beyond = "" if values["optimum_inside"] else " (end of the map)"
            lines.append(f"| {corner} | {values['c_cs_ff']:.1f} | {values['delivered_mv']:.1f} | "
                         f"{values['iip3_dbm_at_delivered']:.2f} | {values['optimum_mv']:.1f}{beyond} | "
                         f"{values['iip3_at_optimum_dbm']:.2f} |")
    lines += ["", "### IIP3 against the pair bias, set by the reference current", "",
              "| Corner | Reference (uA) | Pair current, model (mA) | Model IIP3 (dBm) | Transistor IIP3 (dBm) |",
              "|---|---|---|---|---|"]
    for corner, reference, values, transistor in points:
        shown = "-" if transistor is None else f"{transistor:.2f}"
        lines.append(f"| {corner} | {microamps(reference):g} | {values['pair_ma']:.3f} | "
                     f"{values['iip3_dbm_at_delivered']:.2f} | {shown} |")
    if problems:
        lines += ["", "Problems:", ""] + [f"- {problem}" for problem in problems]
    lines += ["", "signoff sim output:", ""]
    lines += ["    " + line for line in Path(arguments.log).read_text().splitlines()]
    print("\n".join(lines))
    return 0 if not problems else 1


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "record":
        parser = argparse.ArgumentParser(prog="python3 -m cavmix.maps record")
        parser.add_argument("--status", type=int, required=True)
        parser.add_argument("log")
        parser.add_argument("model")
        parser.add_argument("twotone")
        return record(parser.parse_args(sys.argv[2:]))
    try:
        header, cells, work = bench_paths()
    except SimulationError as error:
        print(f"maps: {error}", file=sys.stderr)
        return 1
    try:
        parameters = model.collect_parameters(work, cells, header)
        iip3, _, network = iip3_at(parameters, 1.0)
        pair_ma = 1e3 * float(np.mean(network._local[0][0]))
        values, gains, optimum, best, inside = lo_map(parameters)
    except (OSError, SimulationError, ValueError, RuntimeError) as error:
        print(f"maps: {error}", file=sys.stderr)
        return 1

    delivered = lo_millivolts(parameters)
    found = {"lo_mv": [delivered * scale for scale in LO_SCALES], "iip3_dbm": values, "gain_db": gains,
              "delivered_mv": delivered, "optimum_mv": delivered * optimum, "optimum_inside": inside,
              "iip3_at_optimum_dbm": best, "iip3_dbm_at_delivered": iip3, "pair_ma": pair_ma,
              "c_cs_ff": parameters.capacitance[0, 0] * 1e15}
    (work / "maps.json").write_text(json.dumps(found, indent=1) + "\n")
    figures = {"iip3_dbm": iip3, "pair_ma": pair_ma, "lo_mv": delivered, "lo_optimum_mv": delivered * optimum,
               "iip3_optimum_dbm": best, "optimum_inside": 1.0 if inside else 0.0,
               "c_cs_ff": found["c_cs_ff"]}
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
