"""Single-expression drain-current fits of sg13_lv_nmos, taken from ngspice sweeps."""

import argparse
import itertools
import math
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

CORNERS = {
    "typical": ("mos_tt", 27.0),
    "slow_cold": ("mos_ss", -20.0),
    "slow_hot": ("mos_ss", 85.0),
    "fast_cold": ("mos_ff", -20.0),
}
CORNER_ALIASES = {"tt": "typical", "ss": "slow_cold", "ff": "fast_cold"}

FINGER_WIDTH_UM = 2.0
COMMON_SOURCE_V = 0.28
QUAD_DRAIN_V = 0.9

TOP_NETLIST = Path(__file__).resolve().parents[1] / "spice" / "cavmix.spice"


def cs_wire_shares(netlist=TOP_NETLIST):
    """The estimated wire load on each cs node, by share, read from the top level's xw_cs_* lines."""
    sides = {"p": {}, "n": {}}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"xw_cs_([pn])_(\w+)\s+cs_\1\s+vss\s+cparasitic\s+c=([0-9.]+)f\s*$", line)
        if match:
            sides[match[1]][match[2]] = float(match[3]) / 1e15
    if not sides["p"] or sides["p"] != sides["n"]:
        raise ValueError(f"{netlist}: no matching wire loads on cs_p and cs_n: {sides}")
    return sides["p"]


# Blocks drawn and extracted whose wiring reaches the common-source nodes. Once a block is drawn
# its share leaves the top level and its extracted netlist (make layout) carries the wiring.
EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "merged"
CS_BLOCKS = {"gm": "cavmix_gm", "quad": "cavmix_quad"}


def extracted_cs_wire(cell, folder=EXTRACTED):
    """Wiring capacitance on a cs node in a drawn block's extraction: every capacitor from cs_p,
    to whichever net, counted as to ground (the mean of the cs_p and cs_n sums)."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise ValueError(f"{path} is missing: run make layout for the drawn {cell}")
    sums = {"cs_p": 0.0, "cs_n": 0.0}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw"):
            for net in sums:
                if net in words[1:3]:
                    sums[net] += float(words[3])
    if sums["cs_p"] <= 0.0 or abs(sums["cs_p"] - sums["cs_n"]) > 0.1 * sums["cs_p"]:
        raise ValueError(f"{path}: cs_p and cs_n wiring do not match: {sums}")
    return 0.5 * (sums["cs_p"] + sums["cs_n"])


def cs_wire(netlist=TOP_NETLIST, folder=EXTRACTED):
    """Wire load on each cs node by share: the top level's estimates, and the extraction of each
    block that has no estimate left there."""
    shares = cs_wire_shares(netlist)
    for short, cell in CS_BLOCKS.items():
        if short not in shares:
            shares[f"{short} extracted"] = extracted_cs_wire(cell, folder)
    return shares

# fit window and weights
FLOOR_CURRENT = 2e-8
WEAK_FRACTION = 0.01
TOP_FRACTION = 2.0


def corner_settings(corner):
    name = CORNER_ALIASES.get(corner, corner)
    if name not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return name, *CORNERS[name]


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


@dataclass(frozen=True)
class Geometry:
    width_um: float
    fingers: int
    drain: float
    source: float
    length_um: float = 0.13

    def instance(self, drain, gate, source):
        return (f"X1 {drain} {gate} {source} 0 sg13_lv_nmos w={self.width_um:g}u "
                f"l={self.length_um:g}u ng={self.fingers}")


def transconductor_geometry():
    return Geometry(width_um=64.0, fingers=32, drain=COMMON_SOURCE_V, source=0.0)


def switch_geometry(width_um):
    fingers = int(round(width_um / FINGER_WIDTH_UM))
    if fingers < 1 or abs(fingers * FINGER_WIDTH_UM - width_um) > 1e-9:
        raise ValueError(f"quad width {width_um} um is not a whole number of {FINGER_WIDTH_UM} um fingers")
    return Geometry(width_um=width_um, fingers=fingers, drain=QUAD_DRAIN_V, source=COMMON_SOURCE_V)


def _softplus(z):
    return np.logaddexp(0.0, z)


def _sigmoid(z):
    return 0.5 * (1.0 + np.tanh(0.5 * z))


@dataclass(frozen=True)
class MosFit:
    """I = K V^2 / (1 + theta V), V = 2 n V_T ln(1 + exp((V_GS - V_T0) / (2 n V_T)))."""

    k: float
    theta: float
    n: float
    vt0: float
    thermal: float
    body_factor: float = 0.0
    rms_weak: float = float("nan")
    rms_strong: float = float("nan")

    @property
    def slope_voltage(self):
        return 2.0 * self.n * self.thermal

    def current(self, vgs):
        v = self.slope_voltage * _softplus((np.asarray(vgs, float) - self.vt0) / self.slope_voltage)
        return self.k * v * v / (1.0 + self.theta * v)

    def derivatives(self, vgs):
        """Current and its first three derivatives with respect to V_GS."""
        s = self.slope_voltage
        z = (np.asarray(vgs, float) - self.vt0) / s
        v = s * _softplus(z)
        sig = _sigmoid(z)
        v1 = sig
        v2 = sig * (1.0 - sig) / s
        v3 = sig * (1.0 - sig) * (1.0 - 2.0 * sig) / s**2

        k, theta = self.k, self.theta
        denominator = 1.0 + theta * v
        f0 = k * v * v / denominator
        f1 = k * v * (2.0 + theta * v) / denominator**2
        f2 = 2.0 * k / denominator**3
        f3 = -6.0 * k * theta / denominator**4

        d1 = f1 * v1
        d2 = f2 * v1**2 + f1 * v2
        d3 = f3 * v1**3 + 3.0 * f2 * v1 * v2 + f1 * v3
        return f0, d1, d2, d3

    def vgs_for_current(self, current):
        """Inverse of current(), closed form through V."""
        current = np.asarray(current, float)
        if np.any(current <= 0):
            raise ValueError("current must be positive")
        k, theta = self.k, self.theta
        # K V^2 - theta I V - I = 0
        v = (theta * current + np.sqrt((theta * current) ** 2 + 4.0 * k * current)) / (2.0 * k)
        s = self.slope_voltage
        return self.vt0 + s * (v / s + np.log(-np.expm1(-v / s)))

    def with_width_ratio(self, ratio):
        return MosFit(self.k * ratio, self.theta, self.n, self.vt0, self.thermal, self.body_factor,
                      self.rms_weak, self.rms_strong)


# ngspice runs

class SimulationError(RuntimeError):
    pass


_ERROR_PATTERN = re.compile(r"\berror\b|\bfatal\b|can't find|cannot find|unknown subckt|no such", re.I)


def _spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the sg13g2 models cannot be found")
    source = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not source.is_file():
        raise SimulationError(f"no ngspice init file at {source}")
    return source.read_text() + "\nset num_threads=1\n"


def bench_paths():
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR of a command bench run by signoff, with the
    kit's .spiceinit for one thread written into the run folder."""
    try:
        paths = (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                 Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run this as a signoff command bench") from None
    try:
        (paths[2] / ".spiceinit").write_text(_spiceinit())
    except OSError as error:
        raise SimulationError(f"cannot write .spiceinit into {paths[2]}: {error}") from error
    return paths


def run_ngspice(deck, outputs, folder=None):
    """Run one deck in a fresh folder and return the text of each named output file."""
    with tempfile.TemporaryDirectory(prefix="cavmix_devices_", dir=folder) as work:
        work = Path(work)
        (work / ".spiceinit").write_text(_spiceinit())
        (work / "deck.cir").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        try:
            done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work, env=env,
                                  capture_output=True, text=True, timeout=300)
        except FileNotFoundError as missing:
            raise SimulationError("ngspice is not on PATH") from missing
        log = done.stdout + done.stderr
        if done.returncode != 0 or _ERROR_PATTERN.search(log):
            raise SimulationError(f"ngspice failed (exit {done.returncode}):\n{log[-3000:]}")
        texts = {}
        for name in outputs:
            path = work / name
            if not path.is_file() or path.stat().st_size == 0:
                raise SimulationError(f"ngspice wrote no {name}:\n{log[-3000:]}")
            texts[name] = path.read_text()
        return texts


def run_in_folder(work, name, text, outputs, timeout=1800):
    """Run deck name.sp in a bench's run folder, keep its log as name.log, and fail on an ngspice
    error or on an output file that is missing or empty."""
    work = Path(work)
    (work / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{name}: {error}") from error
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"\berror\b|\bfatal\b|failed|singular", log, re.I):
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}), see {work / (name + '.log')}")
    missing = [output for output in outputs if not (work / output).is_file() or (work / output).stat().st_size == 0]
    if missing:
        raise SimulationError(f"{name}: ngspice wrote no {', '.join(missing)}, see {work / (name + '.log')}")
    return log


def _header(section, temperature):
    return (f".lib cornerMOSlv.lib {section}\n"
            f".temp {temperature:g}\n"
            ".option reltol=1e-6 abstol=1e-15 vntol=1e-9\n")


def sweep(geometry, section="mos_tt", temperature=27.0, stop=1.2, step=0.002):
    """Drain current against V_GS at the geometry's own drain and source levels."""
    deck = (
        "cavmix device sweep\n"
        + _header(section, temperature)
        + f"vd d 0 {geometry.drain:g}\n"
        f"vs s 0 {geometry.source:g}\n"
        "vg g s 0\n"
        + geometry.instance("d", "g", "s") + "\n"
        ".control\n"
        f"dc vg 0 {stop:g} {step:g}\n"
        "let id = -i(vd)\n"
        "wrdata sweep.txt id\n"
        ".endc\n"
        ".end\n"
    )
    text = run_ngspice(deck, ["sweep.txt"])["sweep.txt"]
    return parse_sweep(text, stop, step)


def parse_sweep(text, stop, step):
    """V_GS and drain current from wrdata text, checked against the sweep that was asked for."""
    expected = int(round(stop / step)) + 1
    if not text.strip():
        raise SimulationError("sweep output is empty")
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"sweep output is not numeric: {garbled}") from garbled
    if data.shape != (expected, 2) or not np.all(np.isfinite(data)):
        raise SimulationError(f"sweep returned {data.shape} values, expected {expected} rows of 2")
    vgs, current = data[:, 0], data[:, 1]
    if not np.allclose(vgs, np.linspace(0.0, stop, expected), atol=step / 10):
        raise SimulationError("sweep voltages do not match the sweep that was asked for")
    if np.any(np.diff(current) < -1e-9 * np.max(np.abs(current))):
        raise SimulationError("swept drain current falls with V_GS")
    return vgs, current


OPERATING_VALUES = ("ids", "gm", "gmb", "cdd", "css", "cgg", "cgdol", "cgsol", "cjd", "cjs")


def operating_point(geometry, vgs, section="mos_tt", temperature=27.0):
    """PSP operating-point values of one device at the given V_GS."""
    lines = "\n".join(f"let {name} = @n.x1.nsg13_lv_nmos[{name}]" for name in OPERATING_VALUES)
    deck = (
        "cavmix device operating point\n"
        + _header(section, temperature)
        + f"vd d 0 {geometry.drain:g}\n"
        f"vs s 0 {geometry.source:g}\n"
        f"vg g s {vgs:.6f}\n"
        + geometry.instance("d", "g", "s") + "\n"
        ".control\n"
        "op\n"
        f"{lines}\n"
        f"print {' '.join(OPERATING_VALUES)} > op.txt\n"
        ".endc\n"
        ".end\n"
    )
    text = run_ngspice(deck, ["op.txt"])["op.txt"]
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in OPERATING_VALUES if name not in values]
    if missing:
        raise SimulationError(f"operating point lacks {missing}:\n{text}")
    return values


# fit

def _residuals(parameters, vgs, current, weak, scale, thermal):
    k, theta, n, vt0 = parameters
    model = MosFit(k, theta, n, vt0, thermal).current(vgs)
    with np.errstate(divide="ignore"):
        log_error = np.log(np.maximum(model, 1e-300) / current)
    return np.where(weak, log_error, (model - current) / scale)


def _initial_guess(vgs, current, operating_current, thermal):
    slope = np.gradient(np.log(current), vgs)
    n = float(np.clip(1.0 / (slope.max() * thermal), 1.0, 2.5))
    strong = current > 0.3 * operating_current
    root = np.sqrt(current[strong])
    gradient, intercept = np.polyfit(vgs[strong], root, 1)
    return np.array([gradient**2, 0.3, n, -intercept / gradient])


def fit_model(vgs, current, thermal, operating_current, body_factor=0.0):
    """Levenberg-Marquardt fit of K, theta, n and V_T0.

    Points below 1 % of the operating current are fitted on log current, the rest on current
    scaled by the operating current, up to twice the operating current.
    """
    vgs = np.asarray(vgs, float)
    current = np.asarray(current, float)
    keep = (current > FLOOR_CURRENT) & (current < TOP_FRACTION * operating_current)
    if keep.sum() < 20:
        raise ValueError(f"only {keep.sum()} sweep points inside the fit window")
    vgs, current = vgs[keep], current[keep]
    weak = current < WEAK_FRACTION * operating_current

    parameters = _initial_guess(vgs, current, operating_current, thermal)
    residual = _residuals(parameters, vgs, current, weak, operating_current, thermal)
    cost = residual @ residual
    damping = 1e-3
    for _ in range(500):
        jacobian = np.empty((vgs.size, 4))
        for column in range(4):
            step = 1e-7 * max(abs(parameters[column]), 1e-3)
            shifted = parameters.copy()
            shifted[column] += step
            jacobian[:, column] = (_residuals(shifted, vgs, current, weak, operating_current, thermal)
                                   - residual) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = parameters + change
            trial_residual = _residuals(trial, vgs, current, weak, operating_current, thermal)
            trial_cost = trial_residual @ trial_residual
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4.0
            if damping > 1e12:
                break
        if damping > 1e12:
            break
        converged = np.max(np.abs(change) / np.maximum(np.abs(parameters), 1e-3)) < 1e-10
        parameters, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 3.0, 1e-12)
        if converged:
            break

    k, theta, n, vt0 = (float(value) for value in parameters)
    if not (k > 0 and n > 0 and np.isfinite(cost)):
        raise ValueError(f"fit failed: K={k}, theta={theta}, n={n}, V_T0={vt0}")
    fit = MosFit(k, theta, n, vt0, thermal, body_factor)
    model = fit.current(vgs)
    rms_weak = float(np.sqrt(np.mean(np.log(model[weak] / current[weak]) ** 2))) if weak.any() else 0.0
    rms_strong = float(np.sqrt(np.mean(((model[~weak] - current[~weak]) / current[~weak]) ** 2)))
    return MosFit(k, theta, n, vt0, thermal, body_factor, rms_weak, rms_strong)


def local_series(vgs, current, at, half_width=0.03, order=5):
    """Current and three derivatives from a local polynomial through the sweep."""
    near = np.abs(vgs - at) <= half_width
    if near.sum() <= order + 2:
        raise ValueError(f"too few sweep points near {at} V")
    poly = np.polyfit(vgs[near] - at, current[near], order)
    return poly[-1], poly[-2], 2.0 * poly[-3], 6.0 * poly[-4]


class SweepTable:
    """The sweep itself as a device, for checking what the fit costs.

    Derivatives come from local polynomials at every sweep point. The current and its slope are
    a cubic Hermite spline through them, so that Newton steps stay consistent, and the second
    and third derivatives are interpolated linearly. Below the sweep the device is taken as off.
    """

    def __init__(self, vgs, current, body_factor=0.0, half_width=0.03):
        self.vgs = np.asarray(vgs, float)
        self.table = np.array([local_series(self.vgs, current, at, half_width) for at in self.vgs]).T
        self.table[0] = np.asarray(current, float)
        self.body_factor = body_factor
        self._log_current = np.log(np.maximum(self.table[0], 1e-30))

    def derivatives(self, vgs):
        vgs = np.asarray(vgs, float)
        x = np.clip(vgs, self.vgs[0], self.vgs[-1])
        index = np.clip(np.searchsorted(self.vgs, x) - 1, 0, self.vgs.size - 2)
        step = self.vgs[index + 1] - self.vgs[index]
        t = (x - self.vgs[index]) / step
        y0, y1 = self.table[0][index], self.table[0][index + 1]
        m0, m1 = self.table[1][index] * step, self.table[1][index + 1] * step
        current = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * m0
                   + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * m1)
        slope = ((6 * t**2 - 6 * t) * y0 + (3 * t**2 - 4 * t + 1) * m0
                 + (-6 * t**2 + 6 * t) * y1 + (3 * t**2 - 2 * t) * m1) / step
        inside = vgs >= self.vgs[0]
        values = [current, slope] + [np.interp(x, self.vgs, row) for row in self.table[2:]]
        return tuple(np.where(inside, value, 0.0) for value in values)

    def current(self, vgs):
        return self.derivatives(vgs)[0]

    def vgs_for_current(self, current):
        return np.interp(np.log(current), self._log_current, self.vgs)


# three-terminal devices: the drain and the body as well as the gate

class TerminalTable:
    """Drain current against V_GS, V_DS and V_SB, from a sweep on a regular grid.

    The current and its derivatives at any point come from a polynomial fitted by weighted least
    squares to the grid points around it (up to fourth order in V_GS and V_DS and second in V_SB),
    with Gaussian weights that move with the point, so that Newton steps see a smooth device.
    A single expression extended with the drain missed the third derivatives in triode by up to a
    factor of two, so the model reads its devices this way.
    """

    DEGREES = (4, 4, 2)
    REACH = (3, 3, 1)
    WIDTH = 1.2

    def __init__(self, axes, current, polarity=1):
        self.axes = [np.asarray(axis, float) for axis in axes]
        self.grid = np.asarray(current, float)
        if self.grid.shape != tuple(axis.size for axis in self.axes):
            raise ValueError(f"grid of shape {self.grid.shape} does not match axes of "
                             f"{[axis.size for axis in self.axes]} points")
        if not np.all(np.isfinite(self.grid)):
            raise ValueError("the swept current holds a non-finite value")
        self.polarity = polarity
        self.origin = np.array([axis[0] for axis in self.axes])
        self.steps = np.array([axis[1] - axis[0] if axis.size > 1 else 1.0 for axis in self.axes])
        used = np.array([axis.size > 1 for axis in self.axes])
        self.reach = np.where(used, self.REACH, 0)
        if np.any(np.array(self.grid.shape) < 2 * self.reach + 1):
            raise ValueError(f"a grid of {self.grid.shape} points is too small to read")
        degrees = [degree if flag else 0 for degree, flag in zip(self.DEGREES, used)]
        top = max(degrees)
        self.powers = np.array([power for power in itertools.product(*(range(d + 1) for d in degrees))
                                if sum(power) <= top])
        self.offsets = np.array(list(itertools.product(*(range(-r, r + 1) for r in self.reach))))
        self._derivative_terms = {order: self._terms(order) for order in (1, 2, 3)}

    def _terms(self, order):
        """For each index tuple of a derivative tensor, the monomial that holds it and its scale."""
        terms = []
        for index in itertools.product(range(3), repeat=order):
            power = np.bincount(np.array(index, int), minlength=3)
            match = np.flatnonzero((self.powers == power).all(axis=1))
            if match.size:
                scale = math.prod(math.factorial(int(k)) for k in power) / np.prod(self.steps ** power)
                terms.append((index, int(match[0]), float(scale)))
        return terms

    def series(self, local):
        """Current and its first three derivative tensors at points local = (V_GS, V_DS, V_SB)."""
        local = np.atleast_2d(np.asarray(local, float))
        position = (local - self.origin) / self.steps
        low, high = self.reach, np.array(self.grid.shape) - 1 - self.reach
        if np.any(position < low - 0.5 - 1e-9) or np.any(position > high + 0.5 + 1e-9):
            worst = local[np.argmax(np.max(np.maximum(low - 0.5 - position, position - high - 0.5), axis=1))]
            raise ValueError(f"device point {np.round(worst, 4).tolist()} V lies outside its sweep")
        centre = np.clip(np.rint(position), low, high).astype(int)
        nodes = centre[:, None, :] + self.offsets[None, :, :]
        values = self.grid[nodes[..., 0], nodes[..., 1], nodes[..., 2]]
        delta = nodes - position[:, None, :]
        weight = np.exp(-np.sum((delta / self.WIDTH) ** 2, axis=2))
        basis = np.prod(delta[:, :, None, :] ** self.powers[None, None, :, :], axis=3)
        weighted = basis * weight[..., None]
        normal = np.einsum("pkm,pkn->pmn", weighted, basis)
        right = np.einsum("pkm,pk->pm", weighted, values)
        coefficients = np.linalg.solve(normal, right[..., None])[..., 0]

        tensors = [coefficients[:, 0]]
        for order in (1, 2, 3):
            tensor = np.zeros((local.shape[0],) + (3,) * order)
            for index, column, scale in self._derivative_terms[order]:
                tensor[(slice(None),) + index] = coefficients[:, column] * scale
            tensors.append(tensor)
        return tuple(tensors)


# terminal voltages (gate, drain, source) to (V_GS, V_DS, V_SB), with the body at the reference
TO_LOCAL = np.array([[1.0, 0.0, -1.0], [0.0, 1.0, -1.0], [0.0, 0.0, 1.0]])


def terminal_series(table, gate, drain, source, body=0.0):
    """Drain current (into the drain) and its derivatives in the terminal voltages.

    For a PMOS the table holds I_SD against V_SG, V_SD and V_BS, and the current into the drain
    is its negative.
    """
    sign = table.polarity
    local = np.stack([sign * (gate - source), sign * (drain - source), sign * (source - body)], axis=1)
    current, first, second, third = table.series(local)
    transform = sign * TO_LOCAL
    first = np.einsum("pa,ai->pi", first, transform)
    second = np.einsum("pab,ai,bj->pij", second, transform, transform)
    third = np.einsum("pabc,ai,bj,ck->pijk", third, transform, transform, transform)
    return sign * current, sign * first, sign * second, sign * third


TERMINAL_GATE = (-0.3, 1.32, 0.01)
TERMINAL_DRAIN = (0.0, 1.32, 0.02)


def terminal_sweep(instances, header, kind="nmos", body_steps=(0.0,), options=None):
    """Sweep V_GS and V_DS at each V_SB (V_SG, V_SD and V_BS for a PMOS) for the given device lines
    in parallel.

    instances are instance lines with the nodes written as {d} {g} {s} {b}; header is the text
    that sets the models, corner and temperature.
    """
    if kind == "nmos":
        sources = ["vb b 0 0", "vsb s b 0", "vgs g s 0", "vds d s 0"]
        names = ("vds", "vgs", "vsb", "v(g,s)", "v(s,b)")
    elif kind == "pmos":
        sources = ["vb b 0 0", "vbs b s 0", "vsg s g 0", "vsd s d 0"]
        names = ("vsd", "vsg", "vbs", "v(s,g)", "v(b,s)")
    else:
        raise ValueError(f"unknown device kind {kind!r}")
    drain, gate, body, gate_vector, body_vector = names
    lines = [f"cavmix terminal sweep, {kind}", header,
             ".option " + (options or "reltol=1e-6"), *sources]
    lines += [instance.format(d="d", g="g", s="s", b="b") for instance in instances]
    lines += [".control", "set appendwrite", "set wr_singlescale"]
    for value in body_steps:
        lines += [f"alter {body} dc = {value:g}",
                  f"dc {drain} {TERMINAL_DRAIN[0]:g} {TERMINAL_DRAIN[1]:g} {TERMINAL_DRAIN[2]:g} "
                  f"{gate} {TERMINAL_GATE[0]:g} {TERMINAL_GATE[1]:g} {TERMINAL_GATE[2]:g}",
                  f"let id = -i({drain})",
                  f"wrdata terminal.txt id {gate_vector} {body_vector}"]
    lines += [".endc", ".end", ""]
    text = run_ngspice("\n".join(lines), ["terminal.txt"])["terminal.txt"]
    return parse_terminal_sweep(text, body_steps, 1 if kind == "nmos" else -1)


def parse_terminal_sweep(text, body_steps, polarity=1):
    gates = np.round(np.arange(TERMINAL_GATE[0], TERMINAL_GATE[1] + TERMINAL_GATE[2] / 2, TERMINAL_GATE[2]), 6)
    drains = np.round(np.arange(TERMINAL_DRAIN[0], TERMINAL_DRAIN[1] + TERMINAL_DRAIN[2] / 2,
                                TERMINAL_DRAIN[2]), 6)
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"terminal sweep output is not numeric: {garbled}") from garbled
    expected = (len(body_steps) * gates.size * drains.size, 4)
    if data.shape != expected or not np.all(np.isfinite(data)):
        raise SimulationError(f"terminal sweep returned {data.shape} values, expected {expected}")
    data = data.reshape(len(body_steps), gates.size, drains.size, 4)
    if (not np.allclose(data[..., 0], drains[None, None, :], atol=1e-6)
            or not np.allclose(data[..., 2], gates[None, :, None], atol=1e-6)
            or not np.allclose(data[..., 3], np.array(body_steps)[:, None, None], atol=1e-6)):
        raise SimulationError("terminal sweep voltages do not match the sweep that was asked for")
    current = np.transpose(data[..., 1], (1, 2, 0))
    return TerminalTable((gates, drains, np.array(body_steps, float)), current, polarity)


@dataclass(frozen=True)
class DeviceFit:
    geometry: Geometry
    fit: MosFit
    vgs: np.ndarray
    current: np.ndarray


def fit_device(geometry, operating_current, section="mos_tt", temperature=27.0):
    """Sweep, fit, then read the body factor gmb/gm at the operating current."""
    vgs, current = sweep(geometry, section, temperature)
    thermal = thermal_voltage(temperature)
    fit = fit_model(vgs, current, thermal, operating_current)
    point = operating_point(geometry, float(fit.vgs_for_current(operating_current)), section, temperature)
    body = point["gmb"] / point["gm"]
    fit = MosFit(fit.k, fit.theta, fit.n, fit.vt0, fit.thermal, body, fit.rms_weak, fit.rms_strong)
    return DeviceFit(geometry, fit, vgs, current)


@dataclass(frozen=True)
class NodeCapacitance:
    transconductor: float
    switch_on: float
    switch_off: float
    wire: float
    lo_gate: float = float("nan")

    @property
    def total(self):
        return self.transconductor + self.switch_on + self.switch_off + self.wire


def common_source_capacitance(transconductor, switch, pair_current, wire,
                              section="mos_tt", temperature=27.0):
    """C_cs from the PSP operating points, with one switch on and its partner off.

    The drain of M1 gives its junction, its gate-drain overlap and its intrinsic drain term. The
    conducting switch gives its intrinsic source term as well as junction and overlap, the off
    switch only junction and overlap. Both gates are held at AC ground, as the LO drive is stiff.
    An .ac check of the 24 um switch's source admittance agreed with these sums within 4 %.

    lo_gate is the quad's own load on one LO net: two gates, one switch conducting and one not.
    """
    m1 = operating_point(transconductor.geometry,
                         float(transconductor.fit.vgs_for_current(pair_current)), section, temperature)
    on = operating_point(switch.geometry, float(switch.fit.vgs_for_current(pair_current)),
                         section, temperature)
    off = operating_point(switch.geometry, 0.0, section, temperature)
    return NodeCapacitance(
        transconductor=m1["cdd"] + m1["cgdol"] + m1["cjd"],
        switch_on=on["css"] + on["cgsol"] + on["cjs"],
        switch_off=off["css"] + off["cgsol"] + off["cjs"],
        wire=wire,
        lo_gate=(on["cgg"] + on["cgsol"] + on["cgdol"]) + (off["cgg"] + off["cgsol"] + off["cgdol"]),
    )


def main():
    parser = argparse.ArgumentParser(description="Fit the drain-current model to sg13_lv_nmos sweeps.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--quad-width", type=float, default=24.0)
    parser.add_argument("--pair-current", type=float, default=2.0e-3)
    args = parser.parse_args()

    name, section, temperature = corner_settings(args.corner)
    print(f"corner {name}: {section}, {temperature:g} C")
    print(f"{'device':<12}{'K mA/V2':>10}{'theta 1/V':>11}{'n':>7}{'V_T0 V':>9}{'gmb/gm':>8}"
          f"{'rms weak':>10}{'rms strong':>12}")
    devices = {
        "gm pair": fit_device(transconductor_geometry(), args.pair_current, section, temperature),
        "quad": fit_device(switch_geometry(args.quad_width), args.pair_current, section, temperature),
    }
    for label, device in devices.items():
        fit = device.fit
        print(f"{label:<12}{fit.k * 1e3:>10.2f}{fit.theta:>11.3f}{fit.n:>7.3f}{fit.vt0:>9.4f}"
              f"{fit.body_factor:>8.3f}{fit.rms_weak * 100:>9.1f}%{fit.rms_strong * 100:>11.2f}%")

    pair = devices["gm pair"]
    vgs = float(pair.fit.vgs_for_current(args.pair_current))
    fitted = pair.fit.derivatives(vgs)
    swept = local_series(pair.vgs, pair.current, vgs)
    print(f"\ngm pair at {args.pair_current * 1e3:g} mA, V_GS = {vgs:.4f} V")
    for order, (a, b) in enumerate(zip(fitted, swept)):
        print(f"  d{order}I/dV{order}  fit {float(a):>11.4g}   sweep {float(b):>11.4g}")

    node = common_source_capacitance(pair, devices["quad"], args.pair_current,
                                     sum(cs_wire().values()), section=section, temperature=temperature)
    print(f"\nC_cs = {node.total * 1e15:.1f} fF (M1 {node.transconductor * 1e15:.1f}, switch on "
          f"{node.switch_on * 1e15:.1f}, switch off {node.switch_off * 1e15:.1f}, wire {node.wire * 1e15:.1f})")


if __name__ == "__main__":
    main()
