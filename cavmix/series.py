"""Switching-pair distortion after Terrovitis and Meyer, "Intermodulation distortion in
current-commutating CMOS mixers" (IEEE JSSC, 2000), with the signs derived again here."""

import math
from dataclasses import dataclass

import numpy as np

LO_FREQUENCY = 2.400e9
TONES = (2.440e9, 2.460e9)
PORT_RESISTANCE = 100.0
TONE_DBM = -25.0


def gate_amplitude(dbm=TONE_DBM, resistance=PORT_RESISTANCE):
    """Peak tone voltage on each gate of a matched differential port."""
    port = math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (dbm / 10.0))
    return port / 2.0


def gate_amplitude_to_dbm(amplitude, resistance=PORT_RESISTANCE):
    port = 2.0 * amplitude
    return 10.0 * math.log10(port**2 / (2.0 * resistance) / 1e-3)


def _require(condition, message):
    if not condition:
        raise ValueError(message)


def _positive(value, name):
    value = float(value)
    _require(math.isfinite(value) and value > 0.0, f"{name} must be a positive number, got {value!r}")
    return value


def _finite(values, what):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ValueError(f"the device returned a non-finite {what}")


# transconductor

@dataclass(frozen=True)
class GmSeries:
    """Drain current of one pair device, a1 v + a2 v^2 + a3 v^3 of its gate voltage."""

    a1: float
    a2: float
    a3: float
    vgs: float = float("nan")


def transconductor_series(device, current):
    current = _positive(current, "transconductor current")
    vgs = float(device.vgs_for_current(current))
    _, d1, d2, d3 = (float(value) for value in device.derivatives(vgs))
    _finite((vgs, d1, d2, d3), "transconductor series")
    _require(d1 > 0.0, f"transconductor has no gain at {current:g} A")
    return GmSeries(d1, d2 / 2.0, d3 / 6.0, vgs)


# switching pair operating point

def _pair_currents(device, u, half_lo):
    first = device.derivatives(u + half_lo)
    second = device.derivatives(u - half_lo)
    return first, second


def solve_low_frequency(device, tail, half_lo, iterations=80):
    """u at each LO phase from I(u + c) + I(u - c) = I_T, by bisection then Newton."""
    half_lo = np.asarray(half_lo, float)
    spread = np.abs(half_lo)
    tail = np.broadcast_to(np.asarray(tail, float), half_lo.shape)
    upper = device.vgs_for_current(tail) + 0.0 * spread
    lower = device.vgs_for_current(tail / 2.0) - spread
    for _ in range(iterations):
        middle = 0.5 * (lower + upper)
        total = device.current(middle + half_lo) + device.current(middle - half_lo)
        high = total > tail
        upper = np.where(high, middle, upper)
        lower = np.where(high, lower, middle)
    u = 0.5 * (lower + upper)
    for _ in range(3):
        first, second = _pair_currents(device, u, half_lo)
        u = u - (first[0] + second[0] - tail) / (first[1] + second[1])
    return u


def differentiation_matrix(points, period):
    """Spectral d/dt on an even grid over one period, Nyquist term dropped."""
    harmonics = np.fft.fftfreq(points, d=1.0 / points)
    if points % 2 == 0:
        harmonics[points // 2] = 0.0
    omega = 2j * np.pi * harmonics / period
    return np.fft.ifft(omega[:, None] * np.fft.fft(np.eye(points), axis=0), axis=0).real


class SwitchingPair:
    """Periodic steady state and Volterra kernels of one switching pair with C_cs.

    One switching pair carries the tail current I_T + i from its transconductor. Its gates sit at
    v_q + c(t) and v_q - c(t), with c(t) = (A/2) cos(w_LO t) and A the peak differential LO
    amplitude. We solve for u = v_q - v_cs, so that the switches see V_GS = u + c and u - c, and

        C u' = I_T + i - I(u + c) - I(u - c).

    With i = 0 this gives the periodic operating point u0(t). A small i moves u by e, and

        C e' + G e + Q2 e^2 + Q3 e^3 = i,    G = sum I',  Q2 = sum I''/2,  Q3 = sum I'''/6,

    while the differential output current moves by P1 e + P2 e^2 + P3 e^3, with P_k the same sums
    taken with the sign of each switch. For i = exp(jwt) the Volterra kernels e_k(t) exp(j sum w t)
    obey, order by order,

        C (j W + d/dt) e1 + G e1 = 1
        C (j W + d/dt) e2 + G e2 = -Q2 e1a e1b
        C (j W + d/dt) e3 + G e3 = -2 Q2 {e1a e2bc} - Q3 e1a e1b e1c

    where W is the sum of the tone frequencies and {} is the mean over the three choices of the
    singled-out tone. The output kernels are y1 = P1 e1, y2 = P1 e2 + P2 e1a e1b and
    y3 = P1 e3 + 2 P2 {e1a e2bc} + P3 e1a e1b e1c. Only then is the Fourier term that moves
    w to w - w_LO taken from each y. C = 0 gives the low-frequency power series, whose
    coefficients are y_k at every phase.

    The body effect enters as a threshold shift: with gmb/gm = eta the switches see u(1 + eta), and
    the node equation is the same with C replaced by C / (1 + eta).
    """

    def __init__(self, device, tail, amplitude, capacitance=0.0, lo_frequency=LO_FREQUENCY,
                 points=128, body_factor=None):
        tail = _positive(tail, "tail current")
        amplitude = _positive(amplitude, "LO amplitude")
        lo_frequency = _positive(lo_frequency, "LO frequency")
        capacitance = float(capacitance)
        _require(math.isfinite(capacitance) and capacitance >= 0.0,
                 f"C_cs must be zero or positive, got {capacitance!r}")
        _require(int(points) == points and points >= 8 and points % 2 == 0,
                 f"the LO grid needs an even number of points, at least 8, got {points!r}")
        if body_factor is None:
            body_factor = getattr(device, "body_factor", 0.0)
        self.device = device
        self.tail = tail
        self.amplitude = amplitude
        self.lo_frequency = lo_frequency
        self.capacitance = capacitance / (1.0 + body_factor)
        self.points = points
        self.phase = 2.0 * np.pi * np.arange(points) / points
        self.half_lo = 0.5 * amplitude * np.cos(self.phase)
        self.period = 1.0 / lo_frequency
        self.derivative = differentiation_matrix(points, self.period)

        self.u = solve_low_frequency(device, tail, self.half_lo)
        if self.capacitance > 0.0:
            self.u = self._periodic_steady_state(self.u)
        self._expand()
        self._inverses = {}
        self._first = {}
        self._second = {}

    def _periodic_steady_state(self, u):
        operator = self.capacitance * self.derivative
        for _ in range(60):
            first, second = _pair_currents(self.device, u, self.half_lo)
            residual = operator @ u + first[0] + second[0] - self.tail
            jacobian = operator + np.diag(first[1] + second[1])
            step = np.linalg.solve(jacobian, residual)
            # the switch currents are exponential below threshold, so long steps are clipped
            u = u - np.clip(step, -0.05, 0.05)
            if np.max(np.abs(step)) < 1e-12:
                return u
        raise RuntimeError(f"no periodic steady state for I_T = {self.tail:g} A, A = {self.amplitude:g} V, "
                           f"C = {self.capacitance:g} F (last step {np.max(np.abs(step)):.3g} V)")

    def _expand(self):
        first, second = _pair_currents(self.device, self.u, self.half_lo)
        _finite(first + second, "switch current or derivative")
        self.conductance = first[1] + second[1]
        self.q2 = (first[2] + second[2]) / 2.0
        self.q3 = (first[3] + second[3]) / 6.0
        self.p1 = first[1] - second[1]
        self.p2 = (first[2] - second[2]) / 2.0
        self.p3 = (first[3] - second[3]) / 6.0
        self.switch_currents = (first[0], second[0])

    # kernels of e

    def _solve(self, frequency, right):
        if self.capacitance == 0.0:
            return right / self.conductance
        key = round(abs(frequency), 3)
        if key not in self._inverses:
            operator = self.capacitance * (2j * np.pi * key * np.eye(self.points) + self.derivative)
            operator[np.diag_indices(self.points)] += self.conductance
            self._inverses[key] = np.linalg.inv(operator)
        inverse = self._inverses[key]
        if frequency < 0:
            return np.conj(inverse @ np.conj(right))
        return inverse @ right

    def e1(self, frequency):
        key = round(frequency, 3)
        if key not in self._first:
            self._first[key] = self._solve(frequency, np.ones(self.points, complex))
        return self._first[key]

    def e2(self, fa, fb):
        key = tuple(sorted((round(fa, 3), round(fb, 3))))
        if key not in self._second:
            self._second[key] = self._solve(fa + fb, -self.q2 * self.e1(fa) * self.e1(fb))
        return self._second[key]

    def _mixed(self, fa, fb, fc):
        return (self.e1(fa) * self.e2(fb, fc) + self.e1(fb) * self.e2(fa, fc)
                + self.e1(fc) * self.e2(fa, fb)) / 3.0

    def e3(self, fa, fb, fc):
        right = -2.0 * self.q2 * self._mixed(fa, fb, fc) - self.q3 * self.e1(fa) * self.e1(fb) * self.e1(fc)
        return self._solve(fa + fb + fc, right)

    # output kernels, periodic in the LO phase

    def y1_t(self, frequency):
        return self.p1 * self.e1(frequency)

    def y2_t(self, fa, fb):
        return self.p1 * self.e2(fa, fb) + self.p2 * self.e1(fa) * self.e1(fb)

    def y3_t(self, fa, fb, fc):
        return (self.p1 * self.e3(fa, fb, fc) + 2.0 * self.p2 * self._mixed(fa, fb, fc)
                + self.p3 * self.e1(fa) * self.e1(fb) * self.e1(fc))

    # Fourier terms that move the sum frequency down by one LO period

    def down(self, waveform):
        return complex(np.mean(waveform * np.exp(1j * self.phase)))

    def y1(self, frequency):
        return self.down(self.y1_t(frequency))

    def y2(self, fa, fb):
        return self.down(self.y2_t(fa, fb))

    def y3(self, fa, fb, fc):
        return self.down(self.y3_t(fa, fb, fc))


class LowFrequencyPair:
    """The memoryless switching pair: c1(t) i + c2(t) i^2 + c3(t) i^3 at each LO phase."""

    def __init__(self, device, tail, amplitude, points=256):
        tail = _positive(tail, "tail current")
        amplitude = _positive(amplitude, "LO amplitude")
        _require(int(points) == points and points >= 8, f"the LO grid needs at least 8 points, got {points!r}")
        self.phase = 2.0 * np.pi * np.arange(points) / points
        half_lo = 0.5 * amplitude * np.cos(self.phase)
        u = solve_low_frequency(device, tail, half_lo)
        first, second = _pair_currents(device, u, half_lo)
        _finite(first + second, "switch current or derivative")

        # implicit derivatives of I(u + c) + I(u - c) = I_T + i
        g = first[1] + second[1]
        q2 = (first[2] + second[2]) / 2.0
        q3 = (first[3] + second[3]) / 6.0
        u1 = 1.0 / g
        u2 = -q2 * u1**2 / g
        u3 = -(2.0 * q2 * u1 * u2 + q3 * u1**3) / g
        p1 = first[1] - second[1]
        p2 = (first[2] - second[2]) / 2.0
        p3 = (first[3] - second[3]) / 6.0
        self.u = u
        self.c1 = p1 * u1
        self.c2 = p1 * u2 + p2 * u1**2
        self.c3 = p1 * u3 + 2.0 * p2 * u1 * u2 + p3 * u1**3
        self.coefficients = tuple(complex(np.mean(c * np.exp(1j * self.phase)))
                                  for c in (self.c1, self.c2, self.c3))

    def y1(self, frequency):
        return self.coefficients[0]

    def y2(self, fa, fb):
        return self.coefficients[1]

    def y3(self, fa, fb, fc):
        return self.coefficients[2]


# cascade with the transconductor

@dataclass(frozen=True)
class Intermodulation:
    fundamental: tuple
    third: tuple
    gate_amplitude: float

    def ratio(self, side):
        """IM3 over the weaker fundamental, both as output amplitudes."""
        weaker = min(abs(value) for value in self.fundamental)
        _require(weaker > 0.0, "the mixer has no conversion gain at this point")
        return 0.75 * self.gate_amplitude**2 * abs(self.third[side]) / weaker

    def iip3_side_dbm(self, side):
        tone = gate_amplitude_to_dbm(self.gate_amplitude)
        return tone - 10.0 * math.log10(self.ratio(side))

    @property
    def iip3_dbm(self):
        return min(self.iip3_side_dbm(0), self.iip3_side_dbm(1))

    @property
    def im3_dbc(self):
        return 20.0 * math.log10(max(self.ratio(0), self.ratio(1)))


def cascade(gm, pair, tones=TONES, amplitude=None, parts="all"):
    """IM3 at 2 f1 - f2 and 2 f2 - f1 of the double-balanced cell, referred to one gate.

    Each quad pair is fed by one side of the transconductor, i1 = a1 v + a2 v^2 + a3 v^3 and
    i2 the same of -v, and the output is the difference of the two pairs. So the odd terms of
    the transconductor add, its a2 meets the pair's second-order kernel through i1 + i2, and

        K1 = 2 a1 Y1(f1)
        K3 = 2 a3 Y1(2 f1 - f2) + 4 a1 a2 {Y2(f1, f1 - f2), Y2(f1, f1 - f2), Y2(-f2, 2 f1)}
             + 2 a1^3 Y3(f1, f1, -f2)

    with {} the mean of the three. parts keeps one term alone, to give the share of each:
    "gm" the first, "cross" the second and "quad" the third.
    """
    if parts not in ("all", "gm", "cross", "quad"):
        raise ValueError(f"unknown part {parts!r}")
    if amplitude is None:
        amplitude = gate_amplitude()
    amplitude = _positive(amplitude, "tone amplitude")
    f1, f2 = (_positive(tone, "tone frequency") for tone in tones)
    _require(f1 != f2, "the two tones must differ")
    a1, a2, a3 = gm.a1, gm.a2, gm.a3
    fundamental = (2.0 * a1 * pair.y1(f1), 2.0 * a1 * pair.y1(f2))

    third = []
    for near, far in ((f1, f2), (f2, f1)):
        terms = {}
        if parts in ("all", "gm"):
            terms["gm"] = 2.0 * a3 * pair.y1(2.0 * near - far)
        if parts in ("all", "cross"):
            crossed = (2.0 * pair.y2(near, near - far) + pair.y2(-far, 2.0 * near)) / 3.0
            terms["cross"] = 4.0 * a1 * a2 * crossed
        if parts in ("all", "quad"):
            terms["quad"] = 2.0 * a1**3 * pair.y3(near, near, -far)
        third.append(sum(terms.values()))
    return Intermodulation(fundamental, tuple(third), amplitude)


def mixer_iip3(gm, device, tail, lo_amplitude, capacitance, lo_frequency=LO_FREQUENCY, points=128,
               parts="all"):
    pair = SwitchingPair(device, tail, lo_amplitude, capacitance, lo_frequency, points)
    return cascade(gm, pair, parts=parts).iip3_dbm


def golden_maximum(function, left, right, tolerance=1e-3):
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    x1, x2 = right - golden * (right - left), left + golden * (right - left)
    v1, v2 = function(x1), function(x2)
    while right - left > tolerance:
        if v1 > v2:
            right, x2, v2 = x2, x1, v1
            x1 = right - golden * (right - left)
            v1 = function(x1)
        else:
            left, x1, v1 = x1, x2, v2
            x2 = left + golden * (right - left)
            v2 = function(x2)
    return 0.5 * (left + right)


def optimum_lo_amplitude(gm, device, tail, capacitance, low=0.2, high=0.8, points=128, tolerance=2e-3):
    """LO amplitude of highest IIP3, by a coarse scan then golden-section search."""
    def iip3(amplitude):
        return mixer_iip3(gm, device, tail, amplitude, capacitance, points=points)

    grid = np.linspace(low, high, 13)
    values = np.array([iip3(a) for a in grid])
    best = int(np.argmax(values))
    if best in (0, grid.size - 1):
        return float(grid[best]), float(values[best]), False
    amplitude = golden_maximum(iip3, grid[best - 1], grid[best + 1], tolerance)
    return float(amplitude), float(iip3(amplitude)), True


# the whole periodic network: devices with their drains, the load and the IF follower

@dataclass(frozen=True)
class Terminal:
    """What one device terminal sees: a node of the network, or a held voltage (one value per LO
    phase), plus a multiple of the RF gate voltage."""

    node: int | None = None
    held: object = 0.0
    rf: float = 0.0


@dataclass(frozen=True)
class Element:
    """A three-terminal device whose current flows into its drain and out of its source.

    series(gate, drain, source) returns the current and its first three derivative tensors in
    the three terminal voltages, each with one entry per LO phase.
    """

    name: str
    group: str
    series: object
    gate: Terminal
    drain: Terminal
    source: Terminal


class Resistor:
    """A linear conductance between drain and source; the gate is not used."""

    def __init__(self, resistance):
        self.conductance = 1.0 / _positive(resistance, "resistance")

    def __call__(self, gate, drain, source):
        points = np.size(drain)
        first = np.zeros((points, 3))
        first[:, 1], first[:, 2] = self.conductance, -self.conductance
        current = self.conductance * (np.asarray(drain, float) - np.asarray(source, float))
        return current, first, np.zeros((points, 3, 3)), np.zeros((points, 3, 3, 3))


class PeriodicNetwork:
    """Nodal equations C x' + f(x, v, t) = 0 of a circuit pumped by the LO, and their Volterra
    kernels in the RF gate voltage v.

    x holds the node voltages and f the sum of element currents leaving each node. With v = 0
    the network settles into a periodic steady state x0(t). Around it, z = (x - x0, v) and

        f = f1(t) z + f2(t)[z, z] / 2 + f3(t)[z, z, z] / 6,

    so that for v the sum of exp(j w_a t), the kernels obey, with L(W) = C (j W + d/dt) + f1x(t),

        L(w_a) X1_a = -f1v(t)
        L(w_a + w_b) X2_ab = -f2[Z1_a, Z1_b] / 2
        L(w_a + w_b + w_c) X3_abc = -{f2[Z1_a, Z2_bc]} - f3[Z1_a, Z1_b, Z1_c] / 6

    with Z1 = (X1, 1), Z2 = (X2, 0) and {} the sum over the three choices of the singled-out
    tone, divided by three. These are the symmetric kernels, so that two tones of peak V at w1
    and w2 give IM3 over the fundamental of (3/4) V^2 |K3| / |K1|. The Fourier term of a kernel
    that moves its frequency down by one LO period is its IF part.

    An element's group can be made linear (its f2 and f3 dropped), which gives each block's share.
    """

    def __init__(self, nodes, capacitance, elements, lo_frequency=LO_FREQUENCY, points=128,
                 start=None, linear_groups=()):
        _require(int(points) == points and points >= 8 and points % 2 == 0,
                 f"the LO grid needs an even number of points, at least 8, got {points!r}")
        self.nodes = list(nodes)
        self.size = len(self.nodes)
        self.capacitance = np.asarray(capacitance, float)
        _require(self.capacitance.shape == (self.size, self.size),
                 f"capacitance matrix of shape {self.capacitance.shape} for {self.size} nodes")
        self.elements = list(elements)
        self.points = int(points)
        self.lo_frequency = _positive(lo_frequency, "LO frequency")
        self.period = 1.0 / self.lo_frequency
        self.phase = 2.0 * np.pi * np.arange(self.points) / self.points
        self.derivative = differentiation_matrix(self.points, self.period)
        self.linear_groups = set(linear_groups)
        unknown = self.linear_groups - {element.group for element in self.elements}
        _require(not unknown, f"no element in group {sorted(unknown)}")

        # each terminal as a row of a (node..., rf) selection, and its held voltage per phase
        self._select, self._held, self._incidence = [], [], []
        for element in self.elements:
            select = np.zeros((3, self.size + 1))
            held = np.zeros((3, self.points))
            for row, terminal in enumerate((element.gate, element.drain, element.source)):
                if terminal.node is not None:
                    select[row, terminal.node] = 1.0
                select[row, self.size] = terminal.rf
                held[row] = np.broadcast_to(np.asarray(terminal.held, float), (self.points,))
            incidence = np.zeros(self.size)
            if element.drain.node is not None:
                incidence[element.drain.node] += 1.0
            if element.source.node is not None:
                incidence[element.source.node] -= 1.0
            self._select.append(select)
            self._held.append(held)
            self._incidence.append(incidence)

        start = np.zeros((self.points, self.size)) if start is None else np.asarray(start, float)
        self.x = self._steady_state(np.broadcast_to(start, (self.points, self.size)).copy())
        self._expand()
        self._inverses = {}
        self._first = {}
        self._second = {}

    # steady state

    def _terminal_voltages(self, index, x):
        select, held = self._select[index], self._held[index]
        return held + select[:, :self.size] @ x.T

    def _currents(self, x):
        residual = np.zeros((self.points, self.size))
        jacobian = np.zeros((self.points, self.size, self.size))
        for index, element in enumerate(self.elements):
            gate, drain, source = self._terminal_voltages(index, x)
            current, first, _, _ = element.series(gate, drain, source)
            select = self._select[index][:, :self.size]
            incidence = self._incidence[index]
            residual += current[:, None] * incidence[None, :]
            jacobian += incidence[None, :, None] * (first @ select)[:, None, :]
        return residual, jacobian

    def _steady_state(self, x):
        operator = np.kron(self.derivative, self.capacitance)
        for _ in range(100):
            residual, jacobian = self._currents(x)
            residual = residual + (self.derivative @ x) @ self.capacitance.T
            total = operator.copy()
            for point in range(self.points):
                block = slice(point * self.size, (point + 1) * self.size)
                total[block, block] += jacobian[point]
            step = np.linalg.solve(total, residual.ravel()).reshape(self.points, self.size)
            # devices are exponential below threshold, so long steps are clipped
            x = x - np.clip(step, -0.05, 0.05)
            if np.max(np.abs(step)) < 1e-10:
                return x
        raise RuntimeError(f"no periodic steady state (last step {np.max(np.abs(step)):.3g} V)")

    def _expand(self):
        self._local = []
        for index, element in enumerate(self.elements):
            gate, drain, source = self._terminal_voltages(index, self.x)
            current, first, second, third = element.series(gate, drain, source)
            _finite((current, first, second, third), f"series of {element.name}")
            if element.group in self.linear_groups:
                second, third = np.zeros_like(second), np.zeros_like(third)
            self._local.append((current, first, second, third))
        self.jacobian = np.zeros((self.points, self.size, self.size))
        self.rf_column = np.zeros((self.points, self.size))
        for index, (current, first, _, _) in enumerate(self._local):
            incidence = self._incidence[index]
            global_first = first @ self._select[index]
            self.jacobian += incidence[None, :, None] * global_first[:, None, :self.size]
            self.rf_column += incidence[None, :] * global_first[:, self.size, None]

    # kernels of the node voltages

    def _inverse(self, frequency):
        """The inverse of C (j 2 pi f + d/dt) + f1x(t) on the LO grid."""
        key = round(frequency, 3)
        if key not in self._inverses:
            operator = np.kron(2j * np.pi * frequency * np.eye(self.points) + self.derivative,
                               self.capacitance).astype(complex)
            for point in range(self.points):
                block = slice(point * self.size, (point + 1) * self.size)
                operator[block, block] += self.jacobian[point]
            self._inverses[key] = np.linalg.inv(operator)
        return self._inverses[key]

    def _solve(self, frequency, right):
        return (self._inverse(frequency) @ right.ravel()).reshape(self.points, self.size)

    def _local_kernel(self, index, kernel, rf):
        """Terminal voltages of one element for a node kernel (phases x nodes) and RF weight."""
        select = self._select[index]
        return kernel @ select[:, :self.size].T + rf * select[:, self.size]

    def _sum_over_elements(self, term):
        right = np.zeros((self.points, self.size), complex)
        for index in range(len(self.elements)):
            right += term(index)[:, None] * self._incidence[index][None, :]
        return right

    def x1(self, frequency):
        key = round(frequency, 3)
        if key not in self._first:
            self._first[key] = self._solve(frequency, -self.rf_column.astype(complex))
        return self._first[key]

    def x2(self, fa, fb):
        key = tuple(sorted((round(fa, 3), round(fb, 3))))
        if key not in self._second:
            def term(index):
                second = self._local[index][2]
                a = self._local_kernel(index, self.x1(fa), 1.0)
                b = self._local_kernel(index, self.x1(fb), 1.0)
                return 0.5 * np.einsum("pij,pi,pj->p", second, a, b)
            self._second[key] = self._solve(fa + fb, -self._sum_over_elements(term))
        return self._second[key]

    def _third_right(self, fa, fb, fc, index):
        _, _, second, third = self._local[index]
        first = [self._local_kernel(index, self.x1(f), 1.0) for f in (fa, fb, fc)]
        pairs = [self._local_kernel(index, self.x2(fb, fc), 0.0),
                 self._local_kernel(index, self.x2(fa, fc), 0.0),
                 self._local_kernel(index, self.x2(fa, fb), 0.0)]
        mixed = sum(np.einsum("pij,pi,pj->p", second, first[k], pairs[k]) for k in range(3)) / 3.0
        cubic = np.einsum("pijk,pi,pj,pk->p", third, *first) / 6.0
        return mixed + cubic

    def x3(self, fa, fb, fc):
        right = self._sum_over_elements(lambda index: self._third_right(fa, fb, fc, index))
        return self._solve(fa + fb + fc, -right)

    # kernels of an element's own current, for outputs taken as currents

    def current1(self, index, frequency):
        first = self._local[index][1]
        return np.einsum("pi,pi->p", first, self._local_kernel(index, self.x1(frequency), 1.0))

    def current3(self, index, fa, fb, fc):
        first = self._local[index][1]
        own = np.einsum("pi,pi->p", first, self._local_kernel(index, self.x3(fa, fb, fc), 0.0))
        return own + self._third_right(fa, fb, fc, index)

    # noise: white sources, each modulated over the LO period, folded into one output frequency

    def noise_folding(self, frequency, injections, output, harmonics=8):
        """|c_n|^2 for each source and each n in -harmonics..harmonics: the output power at
        frequency from a unit white source near frequency - n f_LO.

        injections holds, per source, the current injected into each node at each phase (phases x
        nodes), the square root of the source's density being folded into it. output is a pair of
        nodes.
        """
        orders = np.arange(-harmonics, harmonics + 1)
        folded = np.zeros((len(injections), orders.size))
        right = np.stack([np.asarray(injection, complex) for injection in injections])
        for column, order in enumerate(orders):
            inverse = self._inverse(frequency - order * self.lo_frequency)
            kernels = (inverse @ right.reshape(len(injections), -1).T).T
            kernels = kernels.reshape(len(injections), self.points, self.size)
            waveform = kernels[:, :, output[0]] - kernels[:, :, output[1]]
            coefficient = np.mean(waveform * np.exp(-1j * order * self.phase)[None, :], axis=1)
            folded[:, column] = np.abs(coefficient) ** 2
        return orders, folded

    def element_conductances(self, index):
        """|dI/dV_G| and |dI/dV_D| of an element at each phase."""
        first = self._local[index][1]
        return np.abs(first[:, 0]), np.abs(first[:, 1])

    def element_injection(self, index, density):
        """A current source across an element (drain to source) with the given density per phase."""
        return np.sqrt(np.broadcast_to(np.asarray(density, float), (self.points,)))[:, None] \
            * self._incidence[index][None, :]

    # IF parts

    def down(self, waveform):
        return complex(np.mean(waveform * np.exp(1j * self.phase)))


@dataclass(frozen=True)
class NetworkOutput:
    """A differential output: two nodes, or two sets of element currents (index, sign)."""

    nodes: tuple = ()
    currents: tuple = ()


def network_intermodulation(network, output, tones=TONES, amplitude=None):
    """Fundamental and IM3 kernels of the output, in the form that Intermodulation takes."""
    if amplitude is None:
        amplitude = gate_amplitude()
    amplitude = _positive(amplitude, "tone amplitude")
    f1, f2 = (_positive(tone, "tone frequency") for tone in tones)
    _require(f1 != f2, "the two tones must differ")
    _require(bool(output.nodes) != bool(output.currents), "give the output as two nodes or as currents")

    def first(frequency):
        if output.nodes:
            kernel = network.x1(frequency)
            return network.down(kernel[:, output.nodes[0]] - kernel[:, output.nodes[1]])
        return network.down(sum(sign * network.current1(index, frequency) for index, sign in output.currents))

    def third(fa, fb, fc):
        if output.nodes:
            kernel = network.x3(fa, fb, fc)
            return network.down(kernel[:, output.nodes[0]] - kernel[:, output.nodes[1]])
        return network.down(sum(sign * network.current3(index, fa, fb, fc)
                                for index, sign in output.currents))

    fundamental = (first(f1), first(f2))
    im3 = (third(f1, f1, -f2), third(f2, f2, -f1))
    return Intermodulation(fundamental, im3, amplitude)
