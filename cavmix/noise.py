"""Noise bench: a DSB noise figure for cavmix, estimated from .noise at frozen LO phases.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
estimate. A short transient of the whole mixer (0 dBm LO, no RF) gives the quad gate voltages at
16 phases of one settled LO period. At each phase the LO buffer is replaced by DC sources at those
voltages, each through a kit rppd equal to the buffer's drain resistor, and .noise and .ac run at
the IF. The output noise is averaged over the phases, which also folds in the source's noise from
every LO harmonic, and the conversion gain G is the first Fourier coefficient over the phases of
the gain from the RF source EMF. The DSB noise figure is the total output noise over
2 |G|^2 4 k (290 K) (100 ohm), the source noise converted from the signal and image bands alone.

Assumed: quasi-static switching, sources white over every LO harmonic that folds into the IF, and
a flicker corner below the IF. The DC blocks are raised to 10 nF in the frozen decks, because
.noise sees the RF side at the IF, where 20 pF is 200 ohm, while at 2.4 GHz it is a short.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cavmix.devices import SimulationError, bench_paths, run_in_folder

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
ZERO_CELSIUS = 273.15

LO_FREQUENCY = 2.4e9
PHASES = 16
SETTLED = 15e-9
IF_FREQUENCIES = (20e6, 40e6, 60e6, 80e6)
IF_FREQUENCY = 40e6
SOURCE_OHMS = 100.0
RF_AC = 0.5
FROZEN_DC_BLOCK = "10n"

# kit device of each model, and the element inside it that carries the noise
INNER = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos", "rppd": "nr1",
         "rhigh": "nr1"}
NOISELESS = {"cap_cmim", "cparasitic"}

# contributor of each block's devices, by the instance that they sit in and their model
BLOCKS = {
    ("xgm", "rppd"): "termination",
    ("xgm", "sg13_lv_nmos"): "gm",
    ("xquad", "sg13_lv_nmos"): "quad",
    ("xload", "rppd"): "rl",
    ("xload", "sg13_lv_pmos"): "bleeders",
    ("xifbuf", "*"): "ifbuf",
    ("xbias", "*"): "bias",
}

# the bench's own noisy elements
BENCH = {"rrf_p": "source", "rrf_n": "source", "n.xlo_net_p.nr1": "lo_net",
         "n.xlo_net_n.nr1": "lo_net", "rif": "if_load"}

# the printed groups, in order
CONTRIBUTORS = {
    "source": "port source resistors, 50 ohm a side at 290 K",
    "termination": "input termination and replica feed (rppd in cavmix_gm)",
    "gm": "transconductor pair and replica (cavmix_gm)",
    "quad": "switching quad (cavmix_quad)",
    "rl": "load resistors RL (rppd in cavmix_load)",
    "bleeders": "PMOS bleeders (cavmix_load)",
    "ifbuf": "IF followers and their sinks (cavmix_ifbuf)",
    "lo_net": "LO-net resistors (bench rppd in place of the LO buffer)",
    "bias": "bias block (cavmix_bias)",
    "if_load": "IF load, 10 kohm (bench)",
    "ties": "1e15 ohm ties that the extraction puts on floating nets",
}


class NoiseError(SimulationError):
    pass


@dataclass
class Plot:
    name: str
    vectors: dict


def read_raw(text, source="raw file"):
    """One plot of an ngspice ASCII raw file; names may hold spaces, so fields split on tabs."""
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        flags = header["Flags"].split()
        name = header["Plotname"]
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{source}: no raw header ({error})") from error
    if index == len(lines) or count < 1 or points < 1:
        raise NoiseError(f"{source}: no variables or no points")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise NoiseError(f"{source}: bad variable line {line!r}")
        names.append(fields[2])
    body = lines[index + 1 + count:]
    if len(names) != count or not body or body[0].strip() != "Values:":
        raise NoiseError(f"{source}: variable list cut short")

    words = " ".join(body[1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{source}: {len(words)} values where {points} points of {count} are due")
    complex_values = "complex" in flags
    table = np.empty((points, count), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError(f"point {row[0]} out of order")
            for column, word in enumerate(row[1:]):
                if complex_values:
                    real, imaginary = word.split(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(word)
    except ValueError as error:
        raise NoiseError(f"{source}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{source}: a value is not finite")
    return Plot(name, {vector: table[:, column] for column, vector in enumerate(names)})


def load_raw(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    return read_raw(path.read_text(), str(path))


# LO phases from the transient

def lo_phases(plot, start=SETTLED, period=1 / LO_FREQUENCY, count=PHASES, settled=0.01):
    """Quad gate voltages at each phase; the LO must repeat after a period to within `settled` V."""
    try:
        time = plot.vectors["time"].real
        traces = [plot.vectors[f"v(xdut.{node})"].real for node in ("lo_qp", "lo_qn")]
    except KeyError as missing:
        raise NoiseError(f"the transient record has no {missing}") from missing
    if np.any(np.diff(time) <= 0) or time[0] > start or time[-1] < start + period:
        raise NoiseError(f"the transient record does not cover {start:g} s to {start + period:g} s")
    instants = start + period * np.arange(count + 1) / count
    phases = {}
    for node, trace in zip(("lo_qp", "lo_qn"), traces):
        values = np.interp(instants, time, trace)
        if abs(values[-1] - values[0]) > settled:
            raise NoiseError(f"{node} moves {values[-1] - values[0]:.4f} V in one LO period: "
                             "not settled")
        phases[node] = values[:-1]
    return phases


# noisy devices and their contributor

def cell_models(netlist):
    """Instance and model of every element of each subcircuit."""
    cells, cell = {}, None
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if words[0] == ".subckt":
            cell = words[1]
            cells[cell] = []
        elif words[0] == ".ends":
            cell = None
        elif cell and words[0][0] == "x":
            model = next((word for word in words[1:] if "=" not in word and
                          (word in INNER or word in NOISELESS)), None)
            if model is None:
                raise NoiseError(f"{cell}: {words[0]} is no device that the noise bench knows")
            cells[cell].append((words[0], model))
        elif cell and words[0][0] == "r":
            cells[cell].append((words[0], "resistor"))
        elif cell and words[0][0] == "c":
            continue
        elif cell and not words[0].startswith("."):
            raise NoiseError(f"{cell}: {words[0]} is no device that the noise bench knows")
    return cells


def noise_vectors(netlist, instances):
    """Output noise vector of every noisy device under xdut, mapped to its contributor."""
    cells = cell_models(netlist)
    found = {}
    for instance, cell in instances.items():
        if cell not in cells:
            raise NoiseError(f"the netlist has no subcircuit {cell}")
        for element, model in cells[cell]:
            if model in NOISELESS:
                continue
            if model == "resistor":
                found[f"onoise_r.xdut.{instance}.{element}"] = "ties"
                continue
            group = BLOCKS.get((instance, model)) or BLOCKS.get((instance, "*"))
            if group is None:
                raise NoiseError(f"no contributor for a {model} in {instance} ({cell})")
            found[f"onoise_n.xdut.{instance}.{element}.{INNER[model]}"] = group
    for element, group in BENCH.items():
        found[f"onoise_{element}"] = group
    return found


def contributions(plot, vectors, tolerance=0.005):
    """Output noise power density of each contributor; the parts must add up to the total."""
    try:
        total = plot.vectors["onoise_spectrum"].real ** 2
    except KeyError:
        raise NoiseError(f"{plot.name}: no onoise_spectrum") from None
    parts = {group: np.zeros_like(total) for group in CONTRIBUTORS}
    for vector, group in vectors.items():
        if vector not in plot.vectors:
            raise NoiseError(f"{plot.name}: no {vector}")
        parts[group] += plot.vectors[vector].real ** 2
    summed = sum(parts.values())
    if np.any(np.abs(summed - total) > tolerance * total):
        raise NoiseError(f"{plot.name}: contributors add up to {summed} V^2/Hz against a total "
                         f"of {total} V^2/Hz; a noisy element is not assigned")
    return parts


# phase average and noise figure

def first_harmonic(values):
    """First Fourier coefficient over the phases, one value per frequency (phases along axis 0)."""
    count = values.shape[0]
    rotation = np.exp(-2j * np.pi * np.arange(count) / count)
    return np.tensordot(rotation, values, axes=(0, 0)) / count


def estimate(frequency, gains, ports, noise, temperature=REFERENCE_TEMPERATURE):
    """The noise figure from per-phase results.

    gains and ports: complex, phases by frequencies, output and port voltage per volt of
    differential source EMF. noise: contributor -> power density, phases by frequencies.
    """
    conversion = np.abs(first_harmonic(np.asarray(gains)))
    port = np.abs(np.mean(np.asarray(ports), axis=0))
    averaged = {group: np.mean(np.asarray(parts), axis=0) for group, parts in noise.items()}
    total = sum(averaged.values())
    emf = 4 * BOLTZMANN * temperature * SOURCE_OHMS
    converted = 2 * conversion ** 2 * emf
    if np.any(converted <= 0) or np.any(total <= 0):
        raise NoiseError("no conversion gain or no output noise to take a noise figure from")
    if np.any(averaged["source"] < converted * (1 - 1e-6)):
        raise NoiseError("the source resistors give less output noise than their converted part")
    return {
        "frequency": np.asarray(frequency),
        "gain_db": 20 * np.log10(conversion),
        "gain_port_db": 20 * np.log10(conversion / port),
        "nf_db": 10 * np.log10(total / converted),
        "total": total,
        "parts": averaged,
    }


def figures(result, at=IF_FREQUENCY):
    matches = np.flatnonzero(np.isclose(result["frequency"], at, rtol=1e-6))
    if len(matches) != 1:
        raise NoiseError(f"no noise point at {at:g} Hz")
    point = matches[0]
    lines = [("nf_dsb_db", result["nf_db"][point])]
    for index, frequency in enumerate(result["frequency"]):
        if index != point:
            lines.append((f"nf_dsb_{frequency / 1e6:g}mhz_db", result["nf_db"][index]))
    lines += [("gain_conv_db", result["gain_db"][point]),
              ("gain_port_db", result["gain_port_db"][point]),
              ("noise_total_nv", math.sqrt(result["total"][point]) * 1e9)]
    for group, power in result["parts"].items():
        lines.append((f"noise_{group}_nv", math.sqrt(power[point]) * 1e9))
        lines.append((f"share_{group}_pct", 100 * power[point] / result["total"][point]))
    return lines


# decks

def frozen_top(text):
    """The top level without the LO buffer, with the quad gates as ports."""
    lines, inside, found = [], False, set()
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "cavmix"]:
            ports = [port for port in words[2:] if port not in ("lo_p", "lo_n")]
            if len(ports) != len(words) - 4:
                raise NoiseError("the top level has no ports lo_p and lo_n")
            index = ports.index("if_p")
            ports[index:index] = ["lo_qp", "lo_qn"]
            lines.append(".subckt cavmix_frozen " + " ".join(ports))
            inside = True
            found.add("subckt")
        elif inside and words[:1] == [".ends"]:
            lines.append(".ends cavmix_frozen")
            inside = False
        elif inside and words[:1] == ["xlobuf"]:
            found.add("xlobuf")
        elif inside and words and words[0][0] != "*" and {"lo_p", "lo_n"} & set(words[1:3]):
            if "cparasitic" not in words:
                raise NoiseError(f"the top level joins the LO input to more than the LO buffer: "
                                 f"{line}")
        elif inside:
            lines.append(line)
    if found != {"subckt", "xlobuf"} or inside:
        raise NoiseError("spice/cavmix.spice has no subcircuit cavmix with an xlobuf")
    return "\n".join(lines)


def frozen_fixture(text, temperature):
    """mixer.inc without its LO, the DUT as the frozen top, the port resistors at 290 K."""
    shift = REFERENCE_TEMPERATURE - ZERO_CELSIUS - temperature
    lines, found = [], set()
    for line in text.splitlines():
        words = line.lower().split()
        head = words[0] if words else ""
        if head.startswith(("vlo_", "rlo_", "clo_")):
            continue
        if head in ("rrf_p", "rrf_n"):
            line = f"{line} dtemp={shift:.4f}"
        elif head == "xdut":
            line = "xdut vdd vss ibias port_p port_n lo_qp lo_qn if_p if_n cavmix_frozen"
        found.add(head)
        lines.append(line)
    missing = {"rrf_p", "rrf_n", "xdut", "vrf_p", "vrf_n", "rif"} - found
    if missing:
        raise NoiseError(f"benches/mixer.inc has no {', '.join(sorted(missing))}")
    return "\n".join(lines)


def transient_deck(header, cells):
    period = 1 / LO_FREQUENCY
    return "\n".join([
        "cavmix noise bench, LO phases: the whole mixer with the 0 dBm LO and no RF",
        ".param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0",
        ".param supply_start=1",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'cavmix.spice'}",
        f".include {ROOT / 'benches' / 'mixer.inc'}",
        f".include {header}",
        ".save v(xdut.lo_qp) v(xdut.lo_qn)",
        f".tran 1p {(SETTLED + 1.2 * period) * 1e9:.4f}n {(SETTLED - 0.1 * period) * 1e9:.4f}n 1p",
        "",
        ".control",
        "run",
        "set filetype=ascii",
        "write noise_lo.raw v(xdut.lo_qp) v(xdut.lo_qn)",
        ".endc",
        ".end",
        "",
    ])


def phase_deck(header, cells, top, fixture, phases):
    points = (f"lin {len(IF_FREQUENCIES)} {IF_FREQUENCIES[0] / 1e6:g}meg "
              f"{IF_FREQUENCIES[-1] / 1e6:g}meg")
    lines = [
        "cavmix noise bench: .noise and .ac at frozen LO phases",
        f".param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0 rf_ac={RF_AC}",
        ".param supply_start=1",
        f".include {cells}",
        top,
        fixture,
        "",
        "* DC blocks that are a short at the IF as they are at 2.4 GHz",
        f".param dc_block={FROZEN_DC_BLOCK}",
        "",
        "* quad gates at the phase's voltages, through the LO buffer's drain resistor",
        "vlo_qp lo_src_qp 0 dc 0",
        "vlo_qn lo_src_qn 0 dc 0",
        "xlo_net_p lo_src_qp lo_qp vss rppd w=4e-6 l=3.9e-6 m=1 b=0",
        "xlo_net_n lo_src_qn lo_qn vss rppd w=4e-6 l=3.9e-6 m=1 b=0",
        "",
        f".include {header}",
        "",
        # At ff and -20 C the first Newton step of a phase's operating point met a singular matrix
        # in the bias block's degenerated leg before gmin stepping solved it. A 1 Tohm shunt on
        # every node keeps the matrix regular and adds 0.1 fA/rtHz of noise.
        ".option rshunt=1e12",
        ".control",
        "set filetype=ascii",
    ]
    for index, (high, low) in enumerate(zip(phases["lo_qp"], phases["lo_qn"])):
        lines += [
            f"alter vlo_qp dc = {high:.6f}",
            f"alter vlo_qn dc = {low:.6f}",
            f"noise v(if_p, if_n) vrf_p {points} 1",
            "setplot previous",
            f"write noise_{index:02d}.raw all",
            f"ac {points}",
            f"write ac_{index:02d}.raw v(if_p) v(if_n) v(port_p) v(port_n)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def phase_results(work, vectors, count=PHASES):
    """Gain, port voltage and noise by contributor at each phase, from the frozen decks' files."""
    gains, ports, noise, frequency = [], [], {group: [] for group in CONTRIBUTORS}, None
    emf = 2 * RF_AC
    for index in range(count):
        ac = load_raw(Path(work) / f"ac_{index:02d}.raw")
        spectrum = load_raw(Path(work) / f"noise_{index:02d}.raw")
        try:
            output = ac.vectors["v(if_p)"] - ac.vectors["v(if_n)"]
            port = ac.vectors["v(port_p)"] - ac.vectors["v(port_n)"]
            points = (ac.vectors["frequency"].real, spectrum.vectors["frequency"].real)
        except KeyError as missing:
            raise NoiseError(f"phase {index}: no {missing}") from missing
        if not np.allclose(points[0], points[1]) or (frequency is not None and
                                                     not np.allclose(points[0], frequency)):
            raise NoiseError(f"phase {index}: the .ac and .noise points differ")
        frequency = points[0]
        gains.append(output / emf)
        ports.append(port / emf)
        for group, power in contributions(spectrum, vectors).items():
            noise[group].append(power)
    return frequency, gains, ports, noise


def main():
    try:
        header, cells, work = bench_paths()
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"noise: {missing} is not set; run this as a signoff command bench", file=sys.stderr)
        return 1
    except SimulationError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    try:
        netlist = cells.read_text()
        top = frozen_top((ROOT / "spice" / "cavmix.spice").read_text())
        instances = {words[0]: words[-1] for words in
                     (line.lower().split() for line in top.splitlines())
                     if words and words[0] in ("xgm", "xquad", "xload", "xifbuf", "xbias")}
        vectors = noise_vectors(netlist, instances)
        fixture = frozen_fixture((ROOT / "benches" / "mixer.inc").read_text(), temperature)

        run_in_folder(work, "noise_lo", transient_deck(header, cells), ["noise_lo.raw"])
        phases = lo_phases(load_raw(work / "noise_lo.raw"))
        outputs = [f"{kind}_{index:02d}.raw" for index in range(PHASES) for kind in ("noise", "ac")]
        run_in_folder(work, "noise_phases", phase_deck(header, cells, top, fixture, phases), outputs)
        printed = figures(estimate(*phase_results(work, vectors)))
    except (OSError, SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("# estimate from .noise at frozen LO phases; ngspice has no periodic noise analysis")
    for name, value in printed:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
