"""The model bench: the mixer's node equations on the extended power series, with every parameter
taken from block runs at the corner that the sign-off gives, against the transistors' two-tone.

Block runs, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  - drain-current sweeps of the pair, switch, bleeder, follower and sink at their drawn sizes, and of
    the bleeder replica, the cascode of its sink and its fixed source, which set the bleeders' gate line
  - a short LO run of the whole mixer with a -45 dBm tone: the LO waveform at the quad gates,
    the bias levels, the node levels to start from, and the match from the source to the gates
  - operating points of the same devices for their capacitance, and an AC run of each kit
    resistor and capacitor that touches a node of the model
  - the two-tone run to 130 ns, for the transistors' settled IIP3
"""

import os

# one BLAS thread, as each corner runs in its own process
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cavmix import devices, series, tones
from cavmix.cells import Instance, parse_cells
from cavmix.devices import SimulationError, bench_paths, run_in_folder

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "cavmix.spice"
FIXTURE = ROOT / "benches" / "mixer.inc"

# model nodes: the common-source nodes, the mixer outputs, which are the follower gates, the IF
# outputs, and the bleeders' gate line with the drain of its replica
NODES = ["cs_p", "cs_n", "out_p", "out_n", "if_p", "if_n", "vbp", "xbias.bpdrain"]

# device roles, found by their nets: cell, kind, gate, and the channel ends as the model reads
# them, drain then source
ROLES = {
    "pair": ("cavmix_gm", "nmos", "rf_p", ("cs_p", "vss")),
    "switch": ("cavmix_quad", "nmos", "lo_qp", ("out_p", "cs_p")),
    "bleeder": ("cavmix_load", "pmos", "vbp", ("out_p", "vdd")),
    "follower": ("cavmix_ifbuf", "nmos", "out_p", ("vdd", "if_p")),
    "sink": ("cavmix_ifbuf", "nmos", "vbn_if", ("if_p", "vss")),
    "replica": ("cavmix_bias", "pmos", "vbp", ("bpdrain", "vdd")),
    "replica cascode": ("cavmix_bias", "nmos", "vgq", ("vbp", "bmid")),
    "replica source": ("cavmix_bias", "pmos", "pfix", ("vbp", "vdd")),
}
STEPS = tuple(round(0.1 * k, 1) for k in range(8))
BODY_STEPS = {"pair": (0.0,), "switch": STEPS, "bleeder": (0.0,), "follower": STEPS, "sink": (0.0,),
              "replica": (0.0,), "replica cascode": STEPS, "replica source": (0.0,)}

# bench load on the IF outputs, as in the fixture
IF_LOAD_OHMS = 10e3
IF_LOAD_FARADS = 2e-12

# the LO run: a -45 dBm tone keeps the operating point that of the LO alone
PROBE_EMF = 2.515e-3
PROBE_FREQUENCY = 2.440e9
LO_START, LO_LENGTH = 15e-9, 25e-9
HARMONICS = 8
LO_NETS = ["lo_qp", "lo_qn", "cs_p", "cs_n", "out_p", "out_n", "if_p", "if_n", "port_p", "port_n",
           "vbp", "xbias.bpdrain", "xbias.bmid", "vgq", "xbias.pfix", "vbn_if", "vdd"]

TWO_TONE_EMF = 25.15e-3
POINTS = 64


# netlist

def flatten(cells):
    """Instances of the top level and its cells with global net names: a cell's ports take the
    top level's nets, its inner nets are prefixed with the instance name."""
    top = cells["cavmix"]
    flat = []
    for instance in top["instances"]:
        if instance.model in cells:
            inner = cells[instance.model]
            mapping = dict(zip(inner["ports"], instance.nodes))
            for child in inner["instances"]:
                nodes = [mapping.get(net, f"{instance.name}.{net}") for net in child.nodes]
                flat.append((instance.name, instance.model, Instance(child.name, nodes, child.model, child.parameters)))
        else:
            flat.append(("", "cavmix", instance))
    return flat


def local(net):
    return net.split(".")[-1]


def mos_role(flat, role):
    """The devices of a role, each turned so that its drain is the role's drain net."""
    cell, kind, gate, ends = ROLES[role]
    model = f"sg13_lv_{kind}"
    found = []
    for _, parent, instance in flat:
        if parent != cell or instance.model != model or len(instance.nodes) != 4:
            continue
        drain, device_gate, source, _ = instance.nodes
        if local(device_gate) == gate and {local(drain), local(source)} == set(ends):
            found.append(oriented(instance, ends[0]))
    if not found:
        raise SimulationError(f"no {kind} in {cell} with its gate on {gate} between {sorted(ends)}")
    return found


TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def oriented(instance, drain):
    """The instance with drain as its drain. Extraction names either channel end the drain, and
    its ad and pd belong to that end, so a turned device takes its junctions along by net."""
    if local(instance.nodes[0]) == drain:
        return instance
    if local(instance.nodes[2]) != drain:
        raise SimulationError(f"{instance.name} has no channel end on {drain}")
    parameters = re.sub(r"\b(ad|as|pd|ps)=", lambda found: f"{TURNED[found[1]]}=", instance.parameters)
    nodes = [instance.nodes[2], instance.nodes[1], instance.nodes[0], *instance.nodes[3:]]
    return Instance(instance.name, nodes, instance.model, parameters)


def multiplier(instance):
    match = re.search(r"\bm=(\d+)", instance.parameters)
    return int(match.group(1)) if match else 1


def unit_parameters(instance):
    return re.sub(r"\bm=\d+", "m=1", instance.parameters)


def mixer_deck(title, parameters, cells, header, body):
    return "\n".join([title, ".param " + parameters, f".include {cells}", f".include {TOP}",
                      f".include {FIXTURE}",
                      # last, so that a parameter that the sign-off sets overrides the defaults
                      f".include {header}", *body, ".end", ""])


def vector(net):
    return f"v(xdut.{net})" if net not in ("port_p", "port_n", "vdd", "ibias", "if_p", "if_n") else f"v({net})"


# block runs

@dataclass
class LoRun:
    means: dict
    harmonics: dict          # net -> list of (amplitude, phase) for 1..HARMONICS
    match: float             # gate voltage over source EMF at the probe tone

    def waveform(self, net, phase):
        total = np.full(phase.shape, self.means[net])
        for order, (amplitude, angle) in enumerate(self.harmonics[net], start=1):
            total += amplitude * np.cos(order * phase + angle)
        return total


def lo_run(work, cells, header):
    saves = " ".join(vector(net) for net in LO_NETS)
    body = [f".save {saves}", f".tran 1p {(LO_START + LO_LENGTH) * 1e9:g}n 0 1p", ".control", "run",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"wrdata lo_run.txt {saves}", ".endc"]
    parameters = (f"rf_amp={PROBE_EMF:g} rf_low={PROBE_FREQUENCY:g} rf_high_amp=0 rf_high=2.46g "
                  "lo_amp=0.4472 rf_ac=0 supply_start=1")
    run_in_folder(work, "lo_run", mixer_deck("cavmix model LO run", parameters, cells, header, body), ["lo_run.txt"])
    record = tones.read_record(work / "lo_run.txt")
    frequencies = {f"h{order}": order * series.LO_FREQUENCY for order in range(1, HARMONICS + 1)}
    frequencies["probe"] = PROBE_FREQUENCY
    frequencies["if"] = PROBE_FREQUENCY - series.LO_FREQUENCY
    inside = (record["time"] >= LO_START) & (record["time"] <= LO_START + LO_LENGTH)
    means, harmonics = {}, {}
    for net in LO_NETS:
        column = vector(net)
        if column not in record:
            raise SimulationError(f"lo_run: no vector {column} in the record")
        fitted = tones.fit_tones(record["time"], record[column], LO_START, LO_LENGTH, frequencies,
                                 drift_order=2)
        means[net] = float(np.mean(record[column][inside]))
        harmonics[net] = [(fitted[f"h{order}"].amplitude, fitted[f"h{order}"].phase)
                          for order in range(1, HARMONICS + 1)]
    port = tones.fit_tones(record["time"], record["v(port_p)"] - record["v(port_n)"], LO_START, LO_LENGTH,
                           frequencies, drift_order=2)["probe"].amplitude
    return LoRun(means, harmonics, port / (2.0 * PROBE_EMF))


def passive_values(work, header, passives):
    """Capacitance and resistance of each kit resistor and capacitor, from one AC run at 40 MHz."""
    lines = ["cavmix model passives", f".include {header}"]
    keys = sorted(passives)
    for index, key in enumerate(keys):
        model, parameters = key
        lines.append(f"v{index} n{index} 0 dc 0.3 ac 1")
        if model in ("rppd", "rhigh"):
            lines.append(f"x{index} n{index} 0 0 {model} {parameters}")
        else:
            lines.append(f"x{index} n{index} 0 {model} {parameters}")
    lines += [".control", "ac lin 1 40meg 40meg"]
    lines += [f"let y{index} = -i(v{index})" for index in range(len(keys))]
    lines += [f"print real(y{index}) imag(y{index}) > passive{index}.txt" for index in range(len(keys))]
    lines += [".endc", ".end", ""]
    run_in_folder(work, "passives", "\n".join(lines), [f"passive{index}.txt" for index in range(len(keys))])
    values = {}
    omega = 2.0 * math.pi * 40e6
    for index, key in enumerate(keys):
        text = (work / f"passive{index}.txt").read_text()
        found = re.findall(r"=\s*(\S+)", text)
        if len(found) != 2:
            raise SimulationError(f"passives: cannot read the admittance of {key} from {text!r}")
        real, imaginary = (float(value) for value in found)
        values[key] = (real, imaginary / omega)
    return values


DEVICE_CAPS = ("cdd", "css", "cgg", "cgd", "cgdol", "cgsol", "cjd", "cjs")


def drain_side(values):
    return values["cdd"] + values["cgdol"] + values["cjd"]


def source_side(values):
    return values["css"] + values["cgsol"] + values["cjs"]


def gate_drain(values):
    return values["cgd"] + values["cgdol"]


def gate_source(values):
    """The gate's charge to its source and body, both held."""
    return values["cgg"] - values["cgd"] + values["cgsol"]


def device_capacitance(work, header, points):
    """PSP capacitances of single devices (m=1) at given terminal voltages.

    points maps a label to (instance, kind, gate, drain, source, body).
    """
    lines = ["cavmix model device capacitance", f".include {header}"]
    for index, (label, (instance, kind, gate, drain, source, body)) in enumerate(points.items()):
        lines += [f"vg{index} g{index} 0 {gate:.6f}", f"vd{index} d{index} 0 {drain:.6f}",
                  f"vs{index} s{index} 0 {source:.6f}", f"vb{index} b{index} 0 {body:.6f}",
                  f"x{index} d{index} g{index} s{index} b{index} sg13_lv_{kind} {unit_parameters(instance)}"]
    lines += [".control", "op"]
    for index, (label, (instance, kind, *_)) in enumerate(points.items()):
        for name in DEVICE_CAPS:
            lines.append(f"let c{index}_{name} = @n.x{index}.nsg13_lv_{kind}[{name}]")
        lines.append(f"print {' '.join(f'c{index}_{name}' for name in DEVICE_CAPS)} > caps{index}.txt")
    lines += [".endc", ".end", ""]
    run_in_folder(work, "device_caps", "\n".join(lines), [f"caps{index}.txt" for index in range(len(points))])
    values = {}
    for index, label in enumerate(points):
        text = (work / f"caps{index}.txt").read_text()
        found = dict(re.findall(r"c\d+_(\w+)\s*=\s*(\S+)", text))
        if set(found) != set(DEVICE_CAPS):
            raise SimulationError(f"device_caps: {label} lacks {sorted(set(DEVICE_CAPS) - set(found))}")
        values[label] = {name: abs(float(value)) for name, value in found.items()}
    return values


# the transistors' settled figures: the two-tone bench's stimulus and its record over 30 to 130 ns,
# two cycles of the 20 MHz product, with a constant for the drift
SETTLED = dataclasses.replace(tones.PLANS["twotone"], length=tones.SETTLED_LENGTH)


def two_tone(work, cells, header, plan=SETTLED):
    stop = (plan.start + plan.length) * 1e9
    body = [".save v(port_p) v(port_n) v(if_p) v(if_n)", f".tran 1p {stop:g}n 0 1p", ".control", "run",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            "wrdata twotone.txt v(port_p) v(port_n) v(if_p) v(if_n)", ".endc"]
    parameters = ("rf_amp=25.15m rf_low=2.44g rf_high_amp=25.15m rf_high=2.46g lo_amp=0.4472 rf_ac=0 "
                  "supply_start=1")
    run_in_folder(work, "twotone", mixer_deck("cavmix model two-tone run", parameters, cells, header, body),
             ["twotone.txt"])
    return tones.twotone_figures(tones.read_record(work / "twotone.txt"), plan, series.TONE_DBM)


# the network

@dataclass
class Parameters:
    tables: dict
    lo: LoRun
    capacitance: np.ndarray
    resistors: list          # (node, held net or node, ohms)
    breakdown: dict
    termination_ohms: float
    temperature: float


def collect_parameters(work, cells_path, header):
    netlist = cells_path.read_text() + "\n" + TOP.read_text()
    flat = flatten(parse_cells(netlist))
    text = Path(header).read_text()

    roles = {role: mos_role(flat, role) for role in ROLES}
    tables = {}
    for role, instances in roles.items():
        kind = ROLES[role][1]
        lines = [f"X{index} {{d}} {{g}} {{s}} {{b}} sg13_lv_{kind} {instance.parameters}"
                 for index, instance in enumerate(instances)]
        tables[role] = devices.terminal_sweep(lines, text, kind, BODY_STEPS[role])

    lo = lo_run(work, cells_path, header)
    means = lo.means
    vdd = means["vdd"]

    # kit passives on the model's nodes
    index = {node: k for k, node in enumerate(NODES)}
    passives, touching = {}, []
    termination = [instance for _, parent, instance in flat
                   if parent == "cavmix_gm" and instance.model == "rppd" and set(instance.nodes[:2]) == {"rf_p", "ct"}]
    if len(termination) != 1:
        raise SimulationError(f"expected one rppd from rf_p to ct in cavmix_gm, found {len(termination)}")
    passives[("rppd", termination[0].parameters)] = None
    for _, _, instance in flat:
        model = instance.model
        if model in ("cap_cmim", "cparasitic", "rppd", "rhigh", "capacitor"):
            ends = instance.nodes[:2]
            if not any(net in index for net in ends):
                continue
            touching.append(instance)
            if model != "capacitor":
                passives[(model, instance.parameters)] = None
    values = passive_values(work, header, passives) if passives else {}

    capacitance = np.zeros((len(NODES), len(NODES)))
    breakdown = {node: {} for node in NODES}

    def add(first, second, farads, label):
        a, b = index.get(first), index.get(second)
        for node, other in ((a, b), (b, a)):
            if node is None:
                continue
            capacitance[node, node] += farads
            if other is not None:
                capacitance[node, other] -= farads
            breakdown[NODES[node]][label] = breakdown[NODES[node]].get(label, 0.0) + farads

    resistors = []
    for instance in touching:
        first, second = instance.nodes[:2]
        if first not in index:
            first, second = second, first
        if instance.model == "capacitor":
            add(first, second, float(instance.parameters), "wiring")
        elif instance.model in ("cap_cmim", "cparasitic"):
            add(first, second, values[(instance.model, instance.parameters)][1],
                "estimated wiring" if instance.model == "cparasitic" else "cmim")
        else:
            conductance = values[(instance.model, instance.parameters)][0]
            resistors.append((first, second, 1.0 / conductance))

    # device capacitance at the mean operating point, one switch on and one off, each device with
    # its own junctions
    swing = lo.waveform("lo_qp", np.linspace(0.0, 2.0 * np.pi, 256, endpoint=False))
    lo_high, lo_low = float(swing.max()), float(swing.min())
    gate = 0.5 * (means["port_p"] + means["port_n"])
    levels = {
        ("pair", "mean"): (gate, means["cs_p"], 0.0, 0.0),
        ("switch", "on"): (lo_high, means["out_p"], means["cs_p"], 0.0),
        ("switch", "off"): (lo_low, means["out_p"], means["cs_p"], 0.0),
        ("bleeder", "mean"): (means["vbp"], means["out_p"], vdd, vdd),
        ("follower", "mean"): (means["out_p"], vdd, means["if_p"], 0.0),
        ("sink", "mean"): (means["vbn_if"], means["if_p"], 0.0, 0.0),
        ("replica", "mean"): (means["vbp"], means["xbias.bpdrain"], vdd, vdd),
        ("replica cascode", "mean"): (means["vgq"], means["vbp"], means["xbias.bmid"], 0.0),
        ("replica source", "mean"): (means["xbias.pfix"], means["vbp"], vdd, vdd),
    }
    points = {}
    for (role, state), voltages in levels.items():
        for instance in roles[role]:
            points[f"{role} {state} {instance.name}"] = (instance, ROLES[role][1], *voltages)
    caps = device_capacitance(work, header, points)

    def summed(role, state, part):
        return sum(multiplier(instance) * part(caps[f"{role} {state} {instance.name}"]) for instance in roles[role])

    for side in ("p", "n"):
        add(f"cs_{side}", None, summed("pair", "mean", drain_side), "transconductor")
        add(f"cs_{side}", None, summed("switch", "on", source_side) + summed("switch", "off", source_side),
            "switches")
        add(f"out_{side}", None, summed("switch", "on", drain_side) + summed("switch", "off", drain_side),
            "switches")
        # the bleeders' gates are a node of the model, so their gate charge splits by terminal
        add(f"out_{side}", None, summed("bleeder", "mean", lambda values: values["cdd"] + values["cjd"]), "bleeder")
        add(f"out_{side}", "vbp", summed("bleeder", "mean", gate_drain), "bleeder gate")
        add("vbp", None, summed("bleeder", "mean", gate_source), "bleeder gate")
        # PSP's cgg is the intrinsic part alone; in saturation it is nearly all to the source
        add(f"out_{side}", f"if_{side}", summed("follower", "mean", lambda values: values["cgg"] + values["cgsol"]),
            "follower gate")
        add(f"out_{side}", None, summed("follower", "mean", lambda values: values["cgdol"]), "follower gate")
        add(f"if_{side}", None, summed("follower", "mean", lambda values: values["cjs"])
            + summed("sink", "mean", drain_side), "follower and sink")
        add(f"if_{side}", None, IF_LOAD_FARADS, "IF load")
    add("vbp", "xbias.bpdrain", summed("replica", "mean", gate_drain), "replica")
    add("vbp", None, summed("replica", "mean", gate_source), "replica")
    add("xbias.bpdrain", None, summed("replica", "mean", lambda values: values["cdd"] + values["cjd"]), "replica")
    add("vbp", None, summed("replica cascode", "mean", drain_side), "replica cascode")
    add("vbp", None, summed("replica source", "mean", drain_side), "replica source")

    found = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if not found:
        raise SimulationError(f"{header} sets no .temp")
    return Parameters(tables, lo, capacitance, resistors, breakdown,
                      termination_ohms=1.0 / values[("rppd", termination[0].parameters)][0],
                      temperature=float(found[1]))


def table_series(table, body=0.0):
    def evaluate(gate, drain, source):
        points = max(np.size(gate), np.size(drain), np.size(source))
        gate, drain, source = (np.broadcast_to(np.asarray(value, float), (points,)) for value in (gate, drain, source))
        return devices.terminal_series(table, gate, drain, source, body)
    return evaluate


def build_network(parameters, points=POINTS, linear_groups=()):
    T, E = series.Terminal, series.Element
    lo, means = parameters.lo, parameters.lo.means
    phase = 2.0 * np.pi * np.arange(points) / points
    vdd = means["vdd"]
    index = {node: k for k, node in enumerate(NODES)}
    lo_p, lo_n = lo.waveform("lo_qp", phase), lo.waveform("lo_qn", phase)
    gate = 0.5 * (means["port_p"] + means["port_n"])
    pair = table_series(parameters.tables["pair"])
    switch = table_series(parameters.tables["switch"])
    bleeder = table_series(parameters.tables["bleeder"], body=vdd)
    replica = table_series(parameters.tables["replica"], body=vdd)
    cascode = table_series(parameters.tables["replica cascode"])
    source = table_series(parameters.tables["replica source"], body=vdd)
    follower = table_series(parameters.tables["follower"])
    sink = table_series(parameters.tables["sink"])
    node = lambda name: T(node=index[name])

    elements = [
        E("pair p", "transconductor", pair, T(held=gate, rf=1.0), node("cs_p"), T(held=0.0)),
        E("pair n", "transconductor", pair, T(held=gate, rf=-1.0), node("cs_n"), T(held=0.0)),
        E("switch 1", "quad", switch, T(held=lo_p), node("out_p"), node("cs_p")),
        E("switch 2", "quad", switch, T(held=lo_n), node("out_n"), node("cs_p")),
        E("switch 3", "quad", switch, T(held=lo_p), node("out_n"), node("cs_n")),
        E("switch 4", "quad", switch, T(held=lo_n), node("out_p"), node("cs_n")),
    ]
    for side in ("p", "n"):
        elements += [
            E(f"bleeder {side}", "load", bleeder, node("vbp"), node(f"out_{side}"), T(held=vdd)),
            E(f"follower {side}", "follower", follower, node(f"out_{side}"), T(held=vdd), node(f"if_{side}")),
            E(f"sink {side}", "follower", sink, T(held=means["vbn_if"]), node(f"if_{side}"), T(held=0.0)),
        ]
    elements += [
        E("replica", "load", replica, node("vbp"), node("xbias.bpdrain"), T(held=vdd)),
        E("replica cascode", "load", cascode, T(held=means["vgq"]), node("vbp"), T(held=means["xbias.bmid"])),
        E("replica source", "load", source, T(held=means["xbias.pfix"]), node("vbp"), T(held=vdd)),
    ]
    for first, second, ohms in parameters.resistors:
        far = node(second) if second in index else T(held=means.get(second, vdd if second == "vdd" else None))
        if far.node is None and far.held is None:
            raise SimulationError(f"no level for {second}, which a resistor on {first} reaches")
        group = "follower" if first.startswith("if") else "load"
        elements.append(E(f"resistor {first}", group, series.Resistor(ohms), T(held=0.0), node(first), far))
    elements.append(E("IF load", "follower", series.Resistor(IF_LOAD_OHMS), T(held=0.0), node("if_p"), node("if_n")))

    start = np.array([means[name] for name in NODES])
    return series.PeriodicNetwork(NODES, parameters.capacitance, elements, points=points,
                                  start=np.tile(start, (points, 1)), linear_groups=linear_groups)


def model_iip3(parameters, linear_groups=(), output=("if_p", "if_n"), points=POINTS):
    network = build_network(parameters, points, linear_groups)
    amplitude = parameters.lo.match * TWO_TONE_EMF
    result = series.network_intermodulation(
        network, series.NetworkOutput(nodes=(NODES.index(output[0]), NODES.index(output[1]))),
        amplitude=amplitude)
    # the transistor bench refers IIP3 to the available power of -25 dBm a tone
    return result, network


def available_iip3(result):
    return tuple(series.TONE_DBM - 10.0 * math.log10(result.ratio(side)) for side in (0, 1))


def port_gain_db(result):
    """Gain from the port's differential voltage to the IF, the weaker tone's, as the two-tone
    bench reads it. The pair's gates are the port nodes, so the port swings twice one gate."""
    return 20.0 * math.log10(min(abs(value) for value in result.fundamental) / 2.0)


GROUPS = ("transconductor", "quad", "load", "follower")


def block_shares(parameters):
    """IIP3 of each block alone, every other block made linear, for the budget of IM3."""
    shares = {}
    for group in GROUPS:
        others = tuple(other for other in GROUPS if other != group)
        result, _ = model_iip3(parameters, linear_groups=others)
        shares[f"iip3_{group}_alone_dbm"] = min(available_iip3(result))
    return shares


# noise

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
# channel noise 4 k T gamma (g_m + g_ds), which covers the saturated and the triode device alike
CHANNEL_GAMMA = 1.0
NOISE_FREQUENCY = 40e6
NOISE_GROUPS = ("port source resistors", "input termination", "transconductor pair", "quad", "RL",
                "bleeders", "IF follower")


def noise_budget(parameters, network, frequency=NOISE_FREQUENCY, harmonics=8):
    """Output noise density at the IF by contributor, and the DSB noise figure it gives.

    An estimate: white sources only (no flicker), each modulated by the LO through its own
    conductance, and folded from every LO harmonic up to the eighth. The source's noise counts
    for the noise figure at the signal and image bands alone.
    """
    kelvin = parameters.temperature + 273.15
    thermal = 4.0 * BOLTZMANN * kelvin
    source, termination = SOURCE_OHMS, parameters.termination_ohms
    gate_from_source = 4.0 * BOLTZMANN * REFERENCE_KELVIN * source * (termination / (source + termination)) ** 2
    gate_from_termination = thermal * termination * (source / (source + termination)) ** 2

    labels, injections = [], []
    for index, element in enumerate(network.elements):
        transconductance, output = network.element_conductances(index)
        if element.group == "transconductor":
            for label, density in (("port source resistors", gate_from_source),
                                   ("input termination", gate_from_termination)):
                labels.append(label)
                injections.append(network.element_injection(index, density * transconductance**2))
            group = "transconductor pair"
        elif element.name.startswith("switch"):
            group = "quad"
        elif element.name.startswith(("bleeder", "replica", "resistor vbp", "resistor xbias")):
            # the replica sets the bleeders' gate line, so its noise is theirs
            group = "bleeders"
        elif element.name.startswith("resistor out"):
            group = "RL"
        else:
            group = "IF follower"
        if isinstance(element.series, series.Resistor):
            density = thermal * element.series.conductance
        else:
            density = CHANNEL_GAMMA * thermal * (transconductance + output)
        labels.append(group)
        injections.append(network.element_injection(index, density))

    output = (NODES.index("if_p"), NODES.index("if_n"))
    orders, folded = network.noise_folding(frequency, injections, output, harmonics)
    budget = {group: 0.0 for group in NOISE_GROUPS}
    for label, powers in zip(labels, folded):
        budget[label] += float(powers.sum())
    sidebands = np.isin(orders, (-1, 1))
    signal = sum(float(powers[sidebands].sum()) for label, powers in zip(labels, folded)
                 if label == "port source resistors")
    total = sum(budget.values())
    return budget, total, 10.0 * math.log10(total / signal)


def main():
    try:
        header, cells, work = bench_paths()
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        parameters = collect_parameters(work, cells, header)
        result, network = model_iip3(parameters)
        low, high = available_iip3(result)
        budget, total, noise_figure = noise_budget(parameters, network)
        shares = block_shares(parameters)
        transistor = two_tone(work, cells, header)
    except (OSError, SimulationError, tones.RecordError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model = min(low, high)
    figures = {
        "iip3_dbm": model,
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "transistor_iip3_dbm": transistor["iip3_dbm"],
        "transistor_iip3_low_dbm": transistor["iip3_low_dbm"],
        "transistor_iip3_high_dbm": transistor["iip3_high_dbm"],
        "iip3_error_db": abs(model - transistor["iip3_dbm"]),
        "gain_db": port_gain_db(result),
        "transistor_gain_db": transistor["gain_db"],
        "match": parameters.lo.match,
        "c_cs_ff": parameters.capacitance[NODES.index("cs_p"), NODES.index("cs_p")] * 1e15,
        "c_out_ff": parameters.capacitance[NODES.index("out_p"), NODES.index("out_p")] * 1e15,
        "lo_mv": 1e3 * abs(parameters.lo.harmonics["lo_qp"][0][0] + parameters.lo.harmonics["lo_qn"][0][0]),
        "nf_dsb_db": noise_figure,
        "noise_nv": 1e9 * math.sqrt(total),
    }
    for group, power in budget.items():
        figures["noise_" + group.lower().replace(" ", "_") + "_pct"] = 100.0 * power / total
    figures.update(shares)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
