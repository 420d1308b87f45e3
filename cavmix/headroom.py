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
RECORD_FROM, RECORD_TO = "15n", "40n"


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
    "bias_mn2": ("cavmix_bias", "nmos", "nbias", {"ncas2", "vss"}),
    "bias_mc0": ("cavmix_bias", "nmos", "ibias", {"nbias", "ncas0"}),
    "bias_mc1": ("cavmix_bias", "nmos", "ibias", {"vbp", "ncas1"}),
    "bias_mc2": ("cavmix_bias", "nmos", "ibias", {"pref", "ncas2"}),
    "bias_mp1": ("cavmix_bias", "pmos", "pref", {"ib_rep", "vdd"}),
    "bias_mp2": ("cavmix_bias", "pmos", "pref", {"vbn_lo", "vdd"}),
    "bias_mp3": ("cavmix_bias", "pmos", "pref", {"vbn_if", "vdd"}),
    "bias_mp5": ("cavmix_bias", "pmos", "pref", {"vgq", "vdd"}),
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


def margin_lines(name, devices):
    """Least abs(VDS) - VDSAT of a group; extraction may swap drain and source of a finger."""
    lines, parts = [], []
    for index, device in enumerate(devices):
        part = f"{name}_{index}"
        lines.append(f"let {part}_m = abs(@{device.path}[vds]) - @{device.path}[vdss]")
        lines.append(f"meas tran {part} min {part}_m from={RECORD_FROM} to={RECORD_TO}")
        parts.append(part)
    lines.append(f"let {name}_min = {minimum(parts)}")
    return lines


def current_lines(name, devices):
    total = " + ".join(f"abs(@{device.path}[ids])" for device in devices)
    return [f"let {name}_i = {total}",
            f"meas tran {name}_a avg {name}_i from={RECORD_FROM} to={RECORD_TO}"]


def deck(header, cells, groups):
    saves = []
    for devices in groups.values():
        for device in devices:
            saves += [f"@{device.path}[vds]", f"@{device.path}[vdss]"]
    for name in ("pair_p", "pair_n", "bleed_p"):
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
    lines += [".tran 1p 40n 0 1p", "", ".control", "run"]

    for name, devices in groups.items():
        lines += margin_lines(name, devices)
    lines += current_lines("pair_p", groups["pair_p"]) + current_lines("pair_n", groups["pair_n"])
    lines += current_lines("bleed_p", groups["bleed_p"])
    lines += [
        f"meas tran cs_avg avg v(xdut.cs_p) from={RECORD_FROM} to={RECORD_TO}",
        "let drop_p = v(vdd) - v(xdut.out_p)",
        "let drop_n = v(vdd) - v(xdut.out_n)",
        f"meas tran rl_drop_p avg drop_p from={RECORD_FROM} to={RECORD_TO}",
        f"meas tran rl_drop_n avg drop_n from={RECORD_FROM} to={RECORD_TO}",
    ]
    peaks = []
    for index, node in enumerate(PEAK_NODES):
        lines.append(f"meas tran peak_{index} max v({node}) from={RECORD_FROM} to={RECORD_TO}")
        peaks.append(f"peak_{index}")
    bias = [f"{name}_min" for name in groups if name.startswith("bias_")]

    figures = {
        "cs_margin_v": "min(pair_p_min, pair_n_min)",
        "cs_v": "cs_avg",
        "pair_ma": "0.5e3 * (pair_p_a + pair_n_a)",
        "pair_error_pct": "100 * (0.5e3 * (pair_p_a + pair_n_a) / 2.0 - 1)",
        "quad_margin_v": minimum(["quad_1_min", "quad_2_min", "quad_3_min", "quad_4_min"]),
        "rl_drop_v": "max(rl_drop_p, rl_drop_n)",
        "bleeder_margin_v": "min(bleed_p_min, bleed_n_min)",
        "bleeder_ma": "bleed_p_a * 1e3",
        "sink_margin_v": "min(sink_p_min, sink_n_min)",
        "lo_tail_margin_v": "tail_min",
        "bias_margin_v": minimum(bias),
        "lo_peak_v": maximum(peaks),
    }
    figures.update({f"{name}_v": name for name in bias})
    for figure, expression in figures.items():
        lines += [f"let {figure} = {expression}", f'echo "{figure} = $&{figure}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
    figures = re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or re.search(r"\berror\b|failed", log, re.I) or not figures:
        print(f"headroom: ngspice failed (exit {done.returncode}), see {work / 'headroom.log'}",
              file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
