import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

# one BLAS thread, as in the sizing run, because the small solves gain nothing from more
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np
import pytest

from cavmix import devices, series

ROOT = Path(__file__).resolve().parents[1]


class SquareLaw:
    """I = K (V_GS - V_T)^2 above V_T, nothing below."""

    body_factor = 0.0

    def __init__(self, k, vt):
        self.k, self.vt = k, vt

    def current(self, vgs):
        return self.derivatives(vgs)[0]

    def derivatives(self, vgs):
        overdrive = np.maximum(np.asarray(vgs, float) - self.vt, 0.0)
        on = (overdrive > 0.0).astype(float)
        return (self.k * overdrive**2, 2.0 * self.k * overdrive, 2.0 * self.k * on, 0.0 * overdrive)

    def vgs_for_current(self, current):
        return self.vt + np.sqrt(np.asarray(current, float) / self.k)


# a typical fit of the 24 um quad device, so that no ngspice run is needed
QUAD = devices.MosFit(k=14.4e-3, theta=-0.12, n=1.30, vt0=0.445,
                      thermal=devices.thermal_voltage(27.0), body_factor=0.115)
GM = devices.MosFit(k=47.0e-3, theta=0.34, n=1.36, vt0=0.453, thermal=devices.thermal_voltage(27.0))


# Square-law pair with both switches on, tail I_T + i, gates at u +- c:
#   I1 + I2 = 2K[(u - V_T)^2 + c^2] = I_T + i
#   I1 - I2 = 4K c (u - V_T) = 4K c sqrt((I_T + i)/(2K) - c^2)
# For c << S = sqrt(I_T/(2K)) this is 4K c S sqrt(1 + i/I_T), and sqrt(1 + x) = 1 + x/2 - x^2/8 + x^3/16,
# so per LO phase c1 = 2K c S/I_T, c2/c1 = -1/(4 I_T) and c3/c1 = +1/(8 I_T^2).
# The LO term of c = (A/2) cos(wt) is A/4, so Y1 = A K S/I_T = A/(4S).
# With a linear transconductor (a1 only) and two tones of peak v, the IM3 ratio is
#   (3/4) v^2 (2 a1^3 Y3)/(2 a1 Y1) = (3/4)(a1 v)^2/(8 I_T^2) = (3/32)(a1 v/I_T)^2.
# The correction is of order (A/2S)^2, 0.2 % here.
SQUARE_K = 10e-3
SQUARE_TAIL = 1e-3
SQUARE_LO = 0.02
SQUARE_S = math.sqrt(SQUARE_TAIL / (2 * SQUARE_K))


def test_square_law_pair_kernels():
    pair = series.LowFrequencyPair(SquareLaw(SQUARE_K, 0.4), SQUARE_TAIL, SQUARE_LO)
    y1, y2, y3 = pair.coefficients
    assert y1.real == pytest.approx(SQUARE_LO / (4 * SQUARE_S), rel=5e-3)
    assert (y2 / y1).real == pytest.approx(-1 / (4 * SQUARE_TAIL), rel=1e-2)
    assert (y3 / y1).real == pytest.approx(1 / (8 * SQUARE_TAIL**2), rel=1e-2)
    assert abs(y1.imag) < 1e-9 * abs(y1)


def test_square_law_pair_im3():
    gm = series.GmSeries(a1=20e-3, a2=0.0, a3=0.0)
    pair = series.LowFrequencyPair(SquareLaw(SQUARE_K, 0.4), SQUARE_TAIL, SQUARE_LO)
    tone = series.gate_amplitude()
    result = series.cascade(gm, pair, amplitude=tone)
    expected = 3 / 32 * (gm.a1 * tone / SQUARE_TAIL) ** 2
    assert result.ratio(0) == pytest.approx(expected, rel=1e-2)
    assert result.ratio(1) == pytest.approx(expected, rel=1e-2)


def test_square_law_stages_cancel():
    # A square-law transconductor squares, the pair with both switches on takes the square root,
    # so the a2 cross term and the pair's own third order cancel. A swapped sign doubles instead.
    k_gm, overdrive = 5e-3, math.sqrt(SQUARE_TAIL / 5e-3)
    gm = series.GmSeries(a1=2 * k_gm * overdrive, a2=k_gm, a3=0.0)
    pair = series.LowFrequencyPair(SquareLaw(SQUARE_K, 0.4), SQUARE_TAIL, SQUARE_LO)
    total = series.cascade(gm, pair).third[0]
    quad = series.cascade(gm, pair, parts="quad").third[0]
    cross = series.cascade(gm, pair, parts="cross").third[0]
    assert abs(quad) > 0 and (cross / quad).real == pytest.approx(-1.0, rel=1e-2)
    assert abs(total) < 1e-2 * abs(quad)


def test_high_frequency_series_capacitance_to_zero():
    slow = series.LowFrequencyPair(QUAD, 2e-3, 0.55, points=128)
    fast = series.SwitchingPair(QUAD, 2e-3, 0.55, capacitance=1e-21, points=128)
    f1, f2 = series.TONES
    for low, high in ((slow.y1(f1), fast.y1(f1)),
                      (slow.y2(f1, f1 - f2), fast.y2(f1, f1 - f2)),
                      (slow.y3(f1, f1, -f2), fast.y3(f1, f1, -f2))):
        assert abs(high - low) < 1e-4 * abs(low)


def test_high_frequency_series_frequency_to_zero():
    # 100 fF at a 2.4 kHz LO with tones at 2.44 and 2.46 kHz
    scale = 1e-6
    tones = tuple(tone * scale for tone in series.TONES)
    gm = series.transconductor_series(GM, 2e-3)
    slow = series.LowFrequencyPair(QUAD, 2e-3, 0.55, points=128)
    fast = series.SwitchingPair(QUAD, 2e-3, 0.55, capacitance=100e-15,
                                lo_frequency=series.LO_FREQUENCY * scale, points=128)
    low = series.cascade(gm, slow, tones=tones)
    high = series.cascade(gm, fast, tones=tones)
    assert high.iip3_dbm == pytest.approx(low.iip3_dbm, abs=1e-3)
    for side in (0, 1):
        assert abs(high.third[side] - low.third[side]) < 1e-4 * abs(low.third[side])


def test_capacitance_matters_at_the_lo():
    # keeps the two tests above from passing on a series that ignores C_cs
    gm = series.transconductor_series(GM, 2e-3)
    slow = series.LowFrequencyPair(QUAD, 2e-3, 0.8, points=128)
    fast = series.SwitchingPair(QUAD, 2e-3, 0.8, capacitance=100e-15, points=128)
    assert abs(series.cascade(gm, fast).iip3_dbm - series.cascade(gm, slow).iip3_dbm) > 0.3


@pytest.mark.parametrize("tail, amplitude, capacitance", [
    (-2e-3, 0.55, 100e-15),
    (2e-3, float("nan"), 100e-15),
    (2e-3, 0.55, -1e-15),
    (None, 0.55, 100e-15),
])
def test_bad_pair_input_fails(tail, amplitude, capacitance):
    with pytest.raises((ValueError, TypeError)):
        series.SwitchingPair(QUAD, tail, amplitude, capacitance)


def test_garbled_sweep_fails():
    good = "\n".join(f"{0.002 * k:.3f} {1e-9 * (k + 1):.6e}" for k in range(601))
    vgs, current = devices.parse_sweep(good, 1.2, 0.002)
    assert vgs.size == 601
    with pytest.raises(devices.SimulationError):
        devices.parse_sweep(good.replace("e-0", "x-0", 1), 1.2, 0.002)
    with pytest.raises(devices.SimulationError):
        devices.parse_sweep("\n".join(good.splitlines()[:300]), 1.2, 0.002)
    with pytest.raises(devices.SimulationError):
        devices.parse_sweep("", 1.2, 0.002)


def test_fit_needs_points():
    with pytest.raises(ValueError):
        devices.fit_model(np.linspace(0, 1.2, 5), np.full(5, 1e-3), devices.thermal_voltage(27.0), 2e-3)


@pytest.mark.parametrize("arguments", [["--lo-delivered", "abc"], ["--lo-delivered"],
                                       ["--lo-delivered", "-0.5"], ["--corner", "nominal"]])
def test_sizing_rejects_bad_arguments(arguments):
    done = subprocess.run([sys.executable, "-m", "cavmix.sizing", "--quick", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


# the periodic network with drains, loads and followers

def gate_only(fit):
    """A device whose current follows V_GS alone, as the pair series assumes."""
    direction = np.array([1.0, 0.0, -1.0])

    def evaluate(gate, drain, source):
        current, d1, d2, d3 = fit.derivatives(np.asarray(gate, float) - np.asarray(source, float))
        return (current, d1[:, None] * direction,
                d2[:, None, None] * np.einsum("i,j->ij", direction, direction),
                d3[:, None, None, None] * np.einsum("i,j,k->ijk", direction, direction, direction))
    return evaluate


class Linear:
    """I = I0 + g (V_G - V_0): a transconductor with no distortion."""

    def __init__(self, quiescent, conductance, level):
        self.quiescent, self.conductance, self.level = quiescent, conductance, level

    def __call__(self, gate, drain, source):
        gate = np.asarray(gate, float)
        first = np.zeros((gate.size, 3))
        first[:, 0] = self.conductance
        return (self.quiescent + self.conductance * (gate - self.level), first,
                np.zeros((gate.size, 3, 3)), np.zeros((gate.size, 3, 3, 3)))


class SquareLawDrain:
    """I = K (V_GS - V_T)^2 (1 + lambda V_DS) in saturation, the triode law below V_DSAT."""

    def __init__(self, k, vt, clm):
        self.k, self.vt, self.clm = k, vt, clm

    def current(self, gate, drain, source):
        overdrive = np.maximum(gate - source - self.vt, 0.0)
        vds = drain - source
        saturated = self.k * overdrive**2
        triode = self.k * (2.0 * overdrive * vds - vds**2)
        return np.where(vds >= overdrive, saturated, triode) * (1.0 + self.clm * vds)

    def __call__(self, gate, drain, source):
        # central differences on a fixed stencil, fine for a polynomial piece
        points = np.stack(np.broadcast_arrays(np.asarray(gate, float), np.asarray(drain, float),
                                              np.asarray(source, float)), axis=1)
        step = 1e-3
        offsets = np.array(list(itertools.product((-2, -1, 0, 1, 2), repeat=3)), float)
        powers = [p for p in itertools.product(range(4), repeat=3) if sum(p) <= 3]
        basis = np.array([[np.prod(offset**np.array(p)) for p in powers] for offset in offsets])
        solve = np.linalg.pinv(basis)
        values = np.array([self.current(*(points + step * offset).T) for offset in offsets]).T
        coefficients = values @ solve.T
        tensors = [coefficients[:, powers.index((0, 0, 0))]]
        for order in (1, 2, 3):
            tensor = np.zeros((points.shape[0],) + (3,) * order)
            for index in itertools.product(range(3), repeat=order):
                power = tuple(np.bincount(np.array(index), minlength=3))
                scale = math.prod(math.factorial(k) for k in power) / step**order
                tensor[(slice(None),) + index] = coefficients[:, powers.index(power)] * scale
            tensors.append(tensor)
        return tuple(tensors)


def held_drain_network(switch, transconductor, capacitance, amplitude=0.55, lo_frequency=series.LO_FREQUENCY,
                       points=128, gate_level=0.8):
    terminal, element = series.Terminal, series.Element
    phase = 2.0 * np.pi * np.arange(points) / points
    lo_p = 1.0 + 0.5 * amplitude * np.cos(phase)
    lo_n = 1.0 - 0.5 * amplitude * np.cos(phase)
    elements = [
        element("pair p", "transconductor", transconductor, terminal(held=gate_level, rf=1.0), terminal(node=0),
                terminal()),
        element("pair n", "transconductor", transconductor, terminal(held=gate_level, rf=-1.0), terminal(node=1),
                terminal()),
        element("switch 1", "quad", switch, terminal(held=lo_p), terminal(held=0.9), terminal(node=0)),
        element("switch 2", "quad", switch, terminal(held=lo_n), terminal(held=0.9), terminal(node=0)),
        element("switch 3", "quad", switch, terminal(held=lo_p), terminal(held=0.9), terminal(node=1)),
        element("switch 4", "quad", switch, terminal(held=lo_n), terminal(held=0.9), terminal(node=1)),
    ]
    network = series.PeriodicNetwork(["cs_p", "cs_n"], np.diag([capacitance, capacitance]), elements,
                                     lo_frequency=lo_frequency, points=points, start=np.full((points, 2), 0.3))
    output = series.NetworkOutput(currents=((2, 1.0), (5, 1.0), (3, -1.0), (4, -1.0)))
    return network, output


def test_network_with_drains_held_is_the_pair_series():
    fit = devices.MosFit(QUAD.k, QUAD.theta, QUAD.n, QUAD.vt0, QUAD.thermal, body_factor=0.0)
    tail = 2e-3
    transconductor = gate_only(GM)
    network, output = held_drain_network(gate_only(fit), transconductor, 150e-15,
                                         gate_level=float(GM.vgs_for_current(tail)))
    held = series.network_intermodulation(network, output)
    present = series.cascade(series.transconductor_series(GM, tail),
                             series.SwitchingPair(fit, tail, 0.55, 150e-15, body_factor=0.0))
    for new, old in zip(held.fundamental + held.third, present.fundamental + present.third):
        assert abs(new - old) < 1e-6 * abs(old)


def test_network_square_law_im3():
    # the hand-derived (3/32) (a1 v / I_T)^2 of the square-law pair above, with the drains held
    conductance = 20e-3
    transconductor = Linear(SQUARE_TAIL, conductance, 0.8)
    switch = gate_only(SquareLaw(SQUARE_K, 0.4))
    network, output = held_drain_network(switch, transconductor, 1e-21, amplitude=SQUARE_LO)
    tone = series.gate_amplitude()
    result = series.network_intermodulation(network, output, amplitude=tone)
    expected = 3 / 32 * (conductance * tone / SQUARE_TAIL) ** 2
    assert result.ratio(0) == pytest.approx(expected, rel=1e-2)
    assert result.ratio(1) == pytest.approx(expected, rel=1e-2)


def loaded_network(capacitance, lo_frequency, points=64, linear_groups=()):
    """Pair, quad with drain-dependent square-law switches, resistor loads: the drains move."""
    terminal, element = series.Terminal, series.Element
    phase = 2.0 * np.pi * np.arange(points) / points
    lo_p = 1.0 + 0.3 * np.cos(phase)
    lo_n = 1.0 - 0.3 * np.cos(phase)
    switch = SquareLawDrain(10e-3, 0.45, 0.3)
    transconductor = SquareLawDrain(20e-3, 0.45, 0.2)
    node = lambda index: terminal(node=index)
    elements = [
        element("pair p", "transconductor", transconductor, terminal(held=0.75, rf=1.0), node(0), terminal()),
        element("pair n", "transconductor", transconductor, terminal(held=0.75, rf=-1.0), node(1), terminal()),
        element("switch 1", "quad", switch, terminal(held=lo_p), node(2), node(0)),
        element("switch 2", "quad", switch, terminal(held=lo_n), node(3), node(0)),
        element("switch 3", "quad", switch, terminal(held=lo_p), node(3), node(1)),
        element("switch 4", "quad", switch, terminal(held=lo_n), node(2), node(1)),
        element("load p", "load", series.Resistor(300.0), terminal(), node(2), terminal(held=1.2)),
        element("load n", "load", series.Resistor(300.0), terminal(), node(3), terminal(held=1.2)),
    ]
    matrix = np.diag([capacitance, capacitance, 20 * capacitance, 20 * capacitance])
    start = np.tile([0.3, 0.3, 0.9, 0.9], (points, 1))
    network = series.PeriodicNetwork(["cs_p", "cs_n", "out_p", "out_n"], matrix, elements,
                                     lo_frequency=lo_frequency, points=points, start=start,
                                     linear_groups=linear_groups)
    return network, series.NetworkOutput(nodes=(2, 3))


def test_network_low_and_high_frequency_agree_at_zero_frequency():
    # 100 fF at a 2.4 kHz LO against no capacitance at all, drains free
    scale = 1e-6
    tones = tuple(tone * scale for tone in series.TONES)
    slow, output = loaded_network(100e-15, series.LO_FREQUENCY * scale)
    static, _ = loaded_network(0.0, series.LO_FREQUENCY)
    low = series.network_intermodulation(slow, output, tones=tones)
    high = series.network_intermodulation(static, output)
    for side in (0, 1):
        assert abs(low.third[side] - high.third[side]) < 1e-4 * abs(high.third[side])
        assert abs(low.fundamental[side] - high.fundamental[side]) < 1e-4 * abs(high.fundamental[side])


def test_moving_drains_change_the_im3():
    # keeps the test above from passing on a network that ignores the drains: the same network
    # with the loads' and switches' own distortion dropped differs
    network, output = loaded_network(100e-15, series.LO_FREQUENCY)
    quad_linear, _ = loaded_network(100e-15, series.LO_FREQUENCY, linear_groups=("quad",))
    whole = series.network_intermodulation(network, output).iip3_dbm
    without = series.network_intermodulation(quad_linear, output).iip3_dbm
    assert abs(whole - without) > 0.5


def test_network_rejects_an_unknown_linear_group():
    with pytest.raises(ValueError):
        loaded_network(100e-15, series.LO_FREQUENCY, linear_groups=("follower",))


def test_terminal_table_reads_a_polynomial():
    # a quartic in V_GS and V_DS with a quadratic body term is read back with its derivatives
    gates = np.arange(0.0, 1.0001, 0.01)
    drains = np.arange(0.0, 1.0001, 0.02)
    bodies = np.arange(0.0, 0.50001, 0.1)
    vgs, vds, vsb = np.meshgrid(gates, drains, bodies, indexing="ij")
    current = 1e-3 * (vgs**4 + 0.5 * vgs**2 * vds - 0.3 * vds**3 + 0.2 * vgs * vsb**2 + 0.1 * vsb)
    table = devices.TerminalTable((gates, drains, bodies), current)
    at = np.array([[0.523, 0.411, 0.27]])
    value, first, second, third = table.series(at)
    g, d, b = at[0]
    assert value[0] == pytest.approx(1e-3 * (g**4 + 0.5 * g**2 * d - 0.3 * d**3 + 0.2 * g * b**2 + 0.1 * b), rel=1e-6)
    assert first[0, 0] == pytest.approx(1e-3 * (4 * g**3 + g * d + 0.2 * b**2), rel=1e-6)
    assert second[0, 0, 1] == pytest.approx(1e-3 * g, rel=1e-6)
    assert third[0, 0, 0, 0] == pytest.approx(1e-3 * 24 * g, rel=1e-5)
    assert third[0, 1, 1, 1] == pytest.approx(-1e-3 * 1.8, rel=1e-5)
    with pytest.raises(ValueError):
        table.series(np.array([[1.3, 0.4, 0.2]]))


def test_terminal_series_turns_a_pmos_around():
    # a PMOS table holds I_SD against V_SG: the current into the drain is its negative
    gates = np.arange(0.0, 1.0001, 0.01)
    drains = np.arange(0.0, 1.0001, 0.02)
    bodies = np.array([0.0])
    vsg, vsd, _ = np.meshgrid(gates, drains, bodies, indexing="ij")
    table = devices.TerminalTable((gates, drains, bodies), 1e-3 * vsg**2 * (1 + 0.1 * vsd), polarity=-1)
    current, first, _, _ = devices.terminal_series(table, np.array([0.7]), np.array([0.8]), np.array([1.2]),
                                                   body=1.2)
    assert current[0] == pytest.approx(-1e-3 * 0.25 * 1.04, rel=1e-6)
    assert first[0, 0] == pytest.approx(1e-3 * 2 * 0.5 * 1.04, rel=1e-6)


def test_garbled_terminal_sweep_fails():
    gates = np.round(np.arange(devices.TERMINAL_GATE[0], devices.TERMINAL_GATE[1] + 1e-6, 0.01), 6)
    drains = np.arange(0.0, 1.32001, 0.02)
    rows = [f"{d:.4f} {1e-6 * g * d:.6e} {g:.4f} 0" for g in gates for d in drains]
    table = devices.parse_terminal_sweep("\n".join(rows), (0.0,))
    assert table.grid.shape == (gates.size, drains.size, 1)
    with pytest.raises(devices.SimulationError):
        devices.parse_terminal_sweep("\n".join(rows[:-5]), (0.0,))
    with pytest.raises(devices.SimulationError):
        devices.parse_terminal_sweep("\n".join(rows).replace("e-", "x-", 1), (0.0,))
    with pytest.raises(devices.SimulationError):
        devices.parse_terminal_sweep("\n".join(rows), (0.1,))
