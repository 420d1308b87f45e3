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
