"""Headroom bench: VDS - VDSAT of every device in the stack and the bias legs, on any netlist.

A drawn block comes back from extraction as one device a finger, renumbered, so the devices are
found by what they connect to, never by name.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from cavmix.cells import parse_cells
from cavmix.devices import SimulationError, bench_paths

ROOT = Path(__file__).resolve().parents[1]

# Every figure is read early, once the LO runs, and again after the circuit has settled, and
# the worse of the two is kept. At slow_cold the margins settle by about 90 ns
# (runs/headroom_settling.md).
WINDOWS = {"early": ("15n", "40n"), "settled": ("100n", "125n")}
STOP = "125n"


@dataclass(frozen=True)
class Device:
    path: str     # ngspice name, for example n.xdut.xgm.xm1.nsg13_lv_nmos
    drain: str
    gate: str
    source: str
    kind: str     # nmos or pmos


# which device is which: cell, kind, gate, the two channel ends (either order)
GROUPS = {
    "pair_p": ("cavmix_gm", "nmos", "rf_p", {"cs_p", "vss"}),
    "pair_n": ("cavmix_gm", "nmos", "rf_n", {"cs_n", "vss"}),
    "quad_1": ("cavmix_quad", "nmos", "lo_qp", {"cs_p", "out_p"}),
    "quad_2": ("cavmix_quad", "nmos", "lo_qn", {"cs_p", "out_n"}),
    "quad_3": ("cavmix_quad", "nmos", "lo_qp", {"cs_n", "out_n"}),
    "quad_4": ("cavmix_quad", "nmos", "lo_qn", {"cs_n", "out_p"}),
    "bleed_p": ("cavmix_load", "pmos", "vbp", {"out_p", "vdd"}),
    "bleed_n": ("cavmix_load", "pmos", "vbp", {"out_n", "vdd"}),
    "sink_p": ("cavmix_ifbuf", "nmos", "vbn_if", {"if_p", "vss"}),
    "sink_n": ("cavmix_ifbuf", "nmos", "vbn_if", {"if_n", "vss"}),
    "tail": ("cavmix_lobuf", "nmos", "vbn_lo", {"tail", "vss"}),
    "bias_mr1": ("cavmix_gm", "nmos", "ct", {"rep_mid", "vss"}),
    "bias_mr2": ("cavmix_gm", "nmos", "vgq", {"ct", "rep_mid"}),
    "bias_mn0": ("cavmix_bias", "nmos", "nbias", {"ncas0", "vss"}),
    "bias_mn1": ("cavmix_bias", "nmos", "nbias", {"ncas1", "vss"}),
    "bias_mn2": ("cavmix_bias", "nmos", "nbias", {"ncas2", "wsrc"}),
    "bias_mc2": ("cavmix_bias", "nmos", "ibias", {"pref", "ncas2"}),
    "bias_mrb1": ("cavmix_bias", "nmos", "ct", {"rmidb", "vss"}),
    "bias_mrb2": ("cavmix_bias", "nmos", "vgq", {"ct", "rmidb"}),
    "bias_mb1": ("cavmix_bias", "nmos", "ct", {"bmid", "vss"}),
    "bias_mb2": ("cavmix_bias", "nmos", "vgq", {"vbp", "bmid"}),
    "bias_mc0": ("cavmix_bias", "nmos", "ibias", {"nbias", "ncas0"}),
    "bias_mc1": ("cavmix_bias", "nmos", "ibias", {"pfix", "ncas1"}),
    "bias_mp1": ("cavmix_bias", "pmos", "pref", {"ib_rep", "vdd"}),
    "bias_mp1b": ("cavmix_bias", "pmos", "pref", {"ct", "vdd"}),
    "bias_mp2": ("cavmix_bias", "pmos", "pref", {"vbn_lo", "vdd"}),
    "bias_mp3": ("cavmix_bias", "pmos", "pref", {"vbn_if", "vdd"}),
    "bias_mp5": ("cavmix_bias", "pmos", "pfix", {"vgq", "vdd"}),
    "bias_mpr": ("cavmix_bias", "pmos", "vbp", {"bpdrain", "vdd"}),
}

# top-level instance of each cell in spice/cavmix.spice
INSTANCES = {"cavmix_gm": "xgm", "cavmix_quad": "xquad", "cavmix_load": "xload",
             "cavmix_lobuf": "xlobuf", "cavmix_ifbuf": "xifbuf", "cavmix_bias": "xbias"}

# LO buffer and quad nodes, for the highest voltage on a thin-oxide device
PEAK_NODES = ["lo_p", "lo_n", "xdut.xlobuf.gin_p", "xdut.xlobuf.gin_n", "xdut.xlobuf.drain_p", "xdut.xlobuf.drain_n",
              "xdut.xlobuf.tail", "xdut.lo_qp", "xdut.lo_qn", "xdut.out_p", "xdut.out_n"]


def mos_devices(netlist):
    """Every sg13_lv MOS of each subcircuit, with its terminals."""
    devices = {}
    for cell, contents in parse_cells(netlist).items():
        devices[cell] = [(instance.name.lower(), *instance.nodes[:3], instance.model.removeprefix("sg13_lv_"))
                         for instance in contents["instances"]
                         if instance.model.startswith("sg13_lv_") and len(instance.nodes) == 4]
    return devices


def find_groups(netlist):
    cells = mos_devices(netlist)
    groups = {}
    for name, (cell, kind, gate, ends) in GROUPS.items():
        if cell not in cells:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
        found = [Device(f"n.xdut.{INSTANCES[cell]}.{instance}.nsg13_lv_{kind}", drain, gate, source, kind)
                 for instance, drain, device_gate, source, device_kind in cells[cell]
                 if device_kind == kind and device_gate == gate and {drain, source} == ends]
        if not found:
            raise SimulationError(f"no {kind} in {cell} with its gate on {gate} between {sorted(ends)}")
        groups[name] = found
    return groups


def minimum(names):
    return names[0] if len(names) == 1 else f"min({names[0]}, {minimum(names[1:])})"


def maximum(names):
    return names[0] if len(names) == 1 else f"max({names[0]}, {maximum(names[1:])})"


CURRENTS = ("pair_p", "pair_n", "bleed_p", "bias_mr1")


def vector_lines(groups):
    """abs(VDS) - VDSAT of every device, since extraction may swap drain and source of a
    finger, and the summed currents that the bench averages."""
    lines = []
    for name, devices in groups.items():
        for index, device in enumerate(devices):
            lines.append(f"let {name}_{index}_m = abs(@{device.path}[vds]) - @{device.path}[vdss]")
    for name in CURRENTS:
        total = " + ".join(f"abs(@{device.path}[ids])" for device in groups[name])
        lines.append(f"let {name}_i = {total}")
    return lines + ["let drop_p = v(vdd) - v(xdut.out_p)", "let drop_n = v(vdd) - v(xdut.out_n)"]


def margin_lines(name, devices, window, span):
    """Least margin of a group over one window."""
    start, stop = span
    lines, parts = [], []
    for index in range(len(devices)):
        part = f"{name}_{index}_{window}"
        lines.append(f"meas tran {part} min {name}_{index}_m from={start} to={stop}")
        parts.append(part)
    lines.append(f"let {name}_min_{window} = {minimum(parts)}")
    return lines


def window_figures(groups, window, span):
    """Deck lines that echo every figure over one window, each name ending in the window's."""
    start, stop = span
    lines = []
    for name, devices in groups.items():
        lines += margin_lines(name, devices, window, span)
    lines += [f"meas tran {name}_a_{window} avg {name}_i from={start} to={stop}" for name in CURRENTS]
    lines += [
        f"meas tran cs_avg_{window} avg v(xdut.cs_p) from={start} to={stop}",
        f"meas tran rl_drop_p_{window} avg drop_p from={start} to={stop}",
        f"meas tran rl_drop_n_{window} avg drop_n from={start} to={stop}",
    ]
    peaks = []
    for index, node in enumerate(PEAK_NODES):
        lines.append(f"meas tran peak_{index}_{window} max v({node}) from={start} to={stop}")
        peaks.append(f"peak_{index}_{window}")
    # ngspice fails ("tvprintf failed") on a let line of about 500 characters, so the bias legs'
    # least margin is taken over groups of eight first
    legs = [f"{name}_min_{window}" for name in groups if name.startswith("bias_")]
    bias = []
    for first in range(0, len(legs), 8):
        part = f"bias_part{first // 8}_{window}"
        lines.append(f"let {part} = {minimum(legs[first:first + 8])}")
        bias.append(part)

    pair = f"0.5e3 * (pair_p_a_{window} + pair_n_a_{window})"
    figures = {
        "cs_margin_v": f"min(pair_p_min_{window}, pair_n_min_{window})",
        "cs_v": f"cs_avg_{window}",
        "pair_ma": pair,
        # against four times the replica, the design ratio: the replica's own current follows
        # temperature and the resistor corner by design
        "pair_error_pct": f"100 * ({pair} / (4e3 * bias_mr1_a_{window}) - 1)",
        "replica_ma": f"bias_mr1_a_{window} * 1e3",
        "quad_margin_v": minimum([f"quad_{index}_min_{window}" for index in range(1, 5)]),
        "rl_drop_v": f"max(rl_drop_p_{window}, rl_drop_n_{window})",
        "bleeder_margin_v": f"min(bleed_p_min_{window}, bleed_n_min_{window})",
        "bleeder_ma": f"bleed_p_a_{window} * 1e3",
        "sink_margin_v": f"min(sink_p_min_{window}, sink_n_min_{window})",
        "lo_tail_margin_v": f"tail_min_{window}",
        "bias_margin_v": minimum(bias),
        "lo_peak_v": maximum(peaks),
    }
    figures.update({f"{name}_v": f"{name}_min_{window}" for name in groups if name.startswith("bias_")})
    for figure, expression in figures.items():
        lines += [f"let {figure}_{window} = {expression}",
                  f'echo "{figure}_{window} = $&{figure}_{window}"']
    return lines


def deck(header, cells, groups):
    saves = []
    for devices in groups.values():
        for device in devices:
            saves += [f"@{device.path}[vds]", f"@{device.path}[vdss]"]
    for name in CURRENTS:
        saves += [f"@{device.path}[ids]" for device in groups[name]]
    nodes = ["v(vdd)", "v(xdut.out_p)", "v(xdut.out_n)", "v(xdut.cs_p)"] + [f"v({node})" for node in PEAK_NODES]

    lines = [
        "cavmix headroom bench: the convert stimulus, with the margin of each device in the stack",
        ".param rf_amp=25.15m rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'cavmix.spice'}",
        f".include {ROOT / 'benches' / 'mixer.inc'}",
        # last, so that a parameter that the sign-off sets (--at) overrides the defaults above
        f".include {header}",
        ".save " + " ".join(sorted(set(nodes))),
    ]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [f".tran 1p {STOP} 0 1p", "", ".control", "run"] + vector_lines(groups)
    for window, span in WINDOWS.items():
        lines += window_figures(groups, window, span)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Margins and the LO peak keep their worse window. The pair current keeps the window with the
# larger error, and its mA readings go with it; the other levels have no worse side and are
# read settled.
LOWER_IS_WORSE = ("_margin_v",)
SETTLED_LEVELS = ("cs_v", "rl_drop_v", "bleeder_ma")


def worse(readings):
    """The printed figures from each window's readings, {window: {figure: value}}."""
    early, settled = (readings[window] for window in WINDOWS)
    if "pair_error_pct" not in early or "pair_error_pct" not in settled:
        raise SimulationError("the deck printed no figures for one of its windows")
    if set(early) != set(settled):
        raise SimulationError(f"the windows read different figures: {sorted(set(early) ^ set(settled))}")
    chosen = {}
    for figure in early:
        if figure.endswith(LOWER_IS_WORSE) or figure.startswith("bias_"):
            chosen[figure] = min(early[figure], settled[figure])
        elif figure == "lo_peak_v":
            chosen[figure] = max(early[figure], settled[figure])
        elif figure in SETTLED_LEVELS:
            chosen[figure] = settled[figure]
    pair = early if abs(early["pair_error_pct"]) > abs(settled["pair_error_pct"]) else settled
    chosen["pair_error_pct"] = pair["pair_error_pct"]
    chosen["pair_ma"] = pair["pair_ma"]
    chosen["replica_ma"] = pair["replica_ma"]
    missing = set(early) - set(chosen)
    if missing:
        raise SimulationError(f"no rule picks the worse window of {sorted(missing)}")
    return {figure: chosen[figure] for figure in early}


def read_windows(text):
    """{window: {figure: value}} from the deck's echoed lines."""
    readings = {window: {} for window in WINDOWS}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        figure, _, window = name.rpartition("_")
        if window not in readings:
            continue
        try:
            readings[window][figure] = float(value)
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {value}") from None
    return readings


def main():
    try:
        header, cells, work = bench_paths()
    except SimulationError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    try:
        groups = find_groups(cells.read_text())
        (work / "headroom.sp").write_text(deck(header, cells, groups))
        done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=work, capture_output=True,
                              text=True, timeout=1800)
    except (OSError, SimulationError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    log = done.stdout + done.stderr
    (work / "headroom.log").write_text(log)
    if done.returncode != 0 or re.search(r"\berror\b|failed", log, re.I):
        print(f"headroom: ngspice failed (exit {done.returncode}), see {work / 'headroom.log'}",
              file=sys.stderr)
        return 1
    try:
        readings = read_windows(done.stdout)
        figures = worse(readings)
    except SimulationError as error:
        print(f"headroom: {error}, see {work / 'headroom.log'}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for window, values in readings.items():
        for name, value in values.items():
            print(f"{name}_{window} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
