"""Tone amplitudes and mixer figures from ngspice transient records."""

import argparse
import dataclasses
import io
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np


@dataclass(frozen=True)
class Plan:
    start: float
    length: float
    port: dict[str, float] = field(default_factory=dict)
    output: dict[str, float] = field(default_factory=dict)
    vectors: tuple[str, str] = ("v(if_p)", "v(if_n)")
    drift_order: int = 0


def switching_products(lo, rf):
    products = {"lo": lo, "lo_second": 2 * lo, "lo_third": 3 * lo}
    for name, frequency in rf.items():
        products[f"{name}_feedthrough"] = frequency
        products[f"{name}_sum"] = lo + frequency
        products[f"{name}_third_below"] = 3 * lo - frequency
        products[f"{name}_third_above"] = 3 * lo + frequency
    return products


def if_grid(step, top, listed):
    """Every multiple of the record's IF spacing that the plan does not list yet."""
    taken = {round(frequency / step) for frequency in listed.values()}
    return {f"grid_{count * step / 1e6:g}": count * step
            for count in range(1, round(top / step) + 1) if count not in taken}


# Every plan fits a polynomial drift of its own order beside the tones, and a
# constant alone unless its record is known to drift. Over one cycle of the
# lowest product a ramp and a square are nearly collinear with that tone (the
# two-tone basis has a condition number of 184 with them and 1 without), so on a
# settled transistor record they moved the IIP3 by 1.2 dB as the start moved,
# where the constant alone held it within 0.01 dB (doc/failures.md).
#
# Every strong product at the IF output is listed, including those far above
# the IF. A coherent tone is orthogonal to the constant and to the other tones
# on the window's grid, but not to a ramp or a square, so where a plan fits
# those an unlisted tone passes part of itself into the low bins. For example,
# an unlisted 8 mV sum product at 4.84 GHz shifted a -80 dBc IM2 at 10 MHz by
# about 7 dB under the square fit.
#
# Two products share a bin in the two-tone plan. At 20 MHz the lower IM3
# (2 f1 - f2) falls on the second-order difference f2 - f1, and at 80 MHz the
# upper IM3 (2 f2 - f1) falls on the second harmonic of the 40 MHz output. A
# single frequency cannot be split, so each IM3 figure is the bin's total. A
# double-balanced core suppresses both second-order terms, and where they are
# not small the IIP3 reads low, never high.
#
# The IF harmonics and intermodulation products of higher order are listed
# too, as a grid of every multiple of the tone spacing up to 200 MHz. Left out
# under the square fit, they passed into the 20 MHz bin: a 0.23 mV IM3 read
# 0.8 mV.
LO = 2.400e9
GRID_TOP = 200e6


def with_grid(output, step):
    return {**output, **if_grid(step, GRID_TOP, output)}


PLANS = {
    "convert": Plan(
        start=15e-9,
        length=25e-9,
        port={"rf": 2.440e9, "lo": LO},
        output=with_grid({
            "if": 40e6,
            "hd2": 80e6,
            "hd3": 120e6,
            **switching_products(LO, {"rf": 2.440e9}),
        }, 40e6),
        drift_order=2,
    ),
    "twotone": Plan(
        start=30e-9,
        length=50e-9,
        port={"low": 2.440e9, "high": 2.460e9, "lo": LO},
        output=with_grid({
            "fund_low": 40e6,
            "fund_high": 60e6,
            "im3_low": 20e6,
            "im3_high": 80e6,
            "sum": 100e6,
            "hd2_high": 120e6,
            **switching_products(LO, {"rf_low": 2.440e9, "rf_high": 2.460e9}),
        }, 20e6),
    ),
    "iip2": Plan(
        start=60e-9,
        length=100e-9,
        output=with_grid({
            "fund_low": 40e6,
            "fund_high": 50e6,
            "im2": 10e6,
            "im3_low": 30e6,
            "im3_high": 60e6,
            "hd2_low": 80e6,
            "sum": 90e6,
            "hd2_high": 100e6,
            **switching_products(LO, {"rf_low": 2.440e9, "rf_high": 2.450e9}),
        }, 10e6),
    ),
    "lo_leak": Plan(
        start=15e-9,
        length=25e-9,
        output=switching_products(LO, {}),
    ),
    "lobuf": Plan(
        start=10e-9,
        length=10e-9,
        output={"lo": LO, "lo_second": 2 * LO, "lo_third": 3 * LO,
                "lo_fourth": 4 * LO, "lo_fifth": 5 * LO},
        vectors=("v(xdut.lo_qp)", "v(xdut.lo_qn)"),
    ),
}

# The two-tone record is read again from later 50 ns starts, and over two
# cycles of 20 MHz from the plan's start. A tail in the one-cycle bin turns
# against the IM3 as the start moves, so the readings spread.
WINDOW_STARTS = (35e-9, 40e-9, 45e-9, 55e-9)
SETTLED_LENGTH = 100e-9

# The inverted run's fundamentals must be the first run's negated, within this
# fraction of their amplitude (0.06 degrees or 0.1 %). Two runs of one sample on
# the extracted core agree within 1e-5.
INVERSION_TOLERANCE = 1e-3

PORT = ("v(port_p)", "v(port_n)")
COHERENCE = 1e-6
SAMPLES_PER_PERIOD = 16


class RecordError(Exception):
    pass


class Tone(NamedTuple):
    amplitude: float
    phase: float

    @property
    def phasor(self):
        return self.amplitude * complex(math.cos(self.phase), math.sin(self.phase))


def read_record(path) -> dict[str, np.ndarray]:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read record ({error})") from error

    lines = text.splitlines()
    numbers = [number for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbers:
        raise RecordError(f"{path}: record is empty")

    # header
    names = lines[numbers[0] - 1].split()
    if names[0].lower() != "time":
        raise RecordError(
            f"{path}:{numbers[0]}: header must start with a time column, "
            f"found '{names[0]}'")
    names[0] = "time"
    if len(set(names)) != len(names):
        raise RecordError(f"{path}:{numbers[0]}: repeated vector name in header")
    numbers = numbers[1:]
    if len(numbers) < 2:
        raise RecordError(f"{path}: record holds {len(numbers)} rows of data")

    # rows
    body = "\n".join(lines[number - 1] for number in numbers)
    try:
        data = np.loadtxt(io.StringIO(body), comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        raise locate_bad_row(path, lines, numbers, len(names))

    # values and time axis
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise RecordError(f"{path}:{numbers[bad[0]]}: value is not finite")
    time = data[:, 0]
    bad = np.flatnonzero(np.diff(time) <= 0)
    if bad.size:
        raise RecordError(
            f"{path}:{numbers[bad[0] + 1]}: time {time[bad[0] + 1]:.8e} "
            f"does not increase")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def locate_bad_row(path, lines, numbers, width):
    for number in numbers:
        fields = lines[number - 1].split()
        if len(fields) != width:
            return RecordError(
                f"{path}:{number}: expected {width} values, found {len(fields)}")
        try:
            [float(value) for value in fields]
        except ValueError as error:
            return RecordError(f"{path}:{number}: {error}")
    return RecordError(f"{path}: rows do not form a table of {width} columns")


def window_grid(times, start, length, count=0):
    """A uniform grid over the window, at least as fine as each record's median step inside it."""
    stop = start + length
    slack = COHERENCE * length
    for time in times:
        if time[0] > start + slack:
            raise RecordError(
                f"record starts at {time[0] * 1e9:.4f} ns, after the window "
                f"start at {start * 1e9:.4f} ns")
        if time[-1] < stop - slack:
            raise RecordError(
                f"record is truncated: it ends at {time[-1] * 1e9:.4f} ns, "
                f"before the window end at {stop * 1e9:.4f} ns")

        # Take the median step, not the finest one. ngspice cuts steps down to
        # about 10 fs at source breakpoints, which would inflate the grid a
        # hundredfold without adding information.
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) > 1:
            step = float(np.median(np.diff(time[inside])))
            count = max(count, math.ceil(length / step))
    count = max(count, 2)
    return start + length * np.arange(count) / count


def check_coherent(tones, length):
    names = list(tones)
    for name in names:
        cycles = tones[name] * length
        if cycles < 1 - COHERENCE or abs(cycles - round(cycles)) > COHERENCE * cycles:
            raise RecordError(
                f"tone '{name}' at {tones[name] / 1e6:.6g} MHz is not coherent: "
                f"{cycles:.6f} periods in the {length * 1e9:.6g} ns window")
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if abs(tones[first] - tones[second]) < 0.5 / length:
                raise RecordError(
                    f"tones '{first}' and '{second}' share one frequency bin")


def tone_grid(times, start, length, tones):
    check_coherent(tones, length)
    highest = max(tones.values())
    return window_grid(times, start, length,
                       count=math.ceil(SAMPLES_PER_PERIOD * highest * length))


def fit_samples(grid, samples, start, length, tones, drift_order) -> dict[str, Tone]:
    # drift and tone basis
    position = 2 * (grid - start) / length - 1
    columns = [position ** power for power in range(drift_order + 1)]
    for frequency in tones.values():
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)

    # Phase is referred to time zero of the simulation, so each tone reads
    # amplitude * cos(2 pi f t + phase).
    fitted = {}
    for index, name in enumerate(tones):
        first = drift_order + 1 + 2 * index
        cosine, sine = solution[first:first + 2]
        fitted[name] = Tone(float(np.hypot(cosine, sine)),
                            float(np.arctan2(-sine, cosine)))
    return fitted


def fit_tones(time, signal, start, length, tones, *, drift_order) -> dict[str, Tone]:
    grid = tone_grid([time], start, length, tones)
    return fit_samples(grid, np.interp(grid, time, signal), start, length, tones, drift_order)


def differential(record, pair):
    missing = [name for name in pair if name not in record]
    if missing:
        present = ", ".join(name for name in record if name != "time")
        raise RecordError(
            f"record has no vector {', '.join(missing)} (it has {present})")
    return record[pair[0]] - record[pair[1]]


def decibels(numerator, denominator):
    if not (numerator > 0 and denominator > 0):
        raise RecordError(
            f"cannot take a ratio of amplitudes {numerator:.3e} and {denominator:.3e}")
    return 20 * math.log10(numerator / denominator)


def fit_plan(record, plan):
    port = {}
    if plan.port:
        port = fit_tones(record["time"], differential(record, PORT),
                         plan.start, plan.length, plan.port, drift_order=plan.drift_order)
    output = fit_tones(record["time"], differential(record, plan.vectors),
                       plan.start, plan.length, plan.output, drift_order=plan.drift_order)
    port = {name: tone.amplitude for name, tone in port.items()}
    output = {name: tone.amplitude for name, tone in output.items()}
    return port, output


def convert_figures(record, plan, p_in_dbm):
    port, output = fit_plan(record, plan)
    return {
        "gain_db": decibels(output["if"], port["rf"]),
        "if_mv": output["if"] * 1e3,
        "port_mv": port["rf"] * 1e3,
        "lo_mv": output["lo"] * 1e3,
        "hd2_dbc": decibels(output["hd2"], output["if"]),
        "hd3_dbc": decibels(output["hd3"], output["if"]),
    }


def twotone_figures(record, plan, p_in_dbm):
    """The specification's figures from the plan's window alone."""
    port, output = fit_plan(record, plan)
    gain_low = decibels(output["fund_low"], port["low"])
    gain_high = decibels(output["fund_high"], port["high"])
    im3_low = decibels(output["im3_low"], output["fund_low"])
    im3_high = decibels(output["im3_high"], output["fund_high"])
    iip3_low = p_in_dbm - im3_low / 2
    iip3_high = p_in_dbm - im3_high / 2
    return {
        "gain_db": min(gain_low, gain_high),
        "iip3_dbm": min(iip3_low, iip3_high),
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
    }


def window_spread(reference, readings):
    return max(abs(reading - reference) for reading in readings)


def window_figures(record, plan, p_in_dbm):
    """The specification's figures, the IIP3 from the later starts and the two-cycle record,
    and the largest distance of any of them from the plan's window."""
    figures = twotone_figures(record, plan, p_in_dbm)
    readings = {}
    for start in WINDOW_STARTS:
        later = dataclasses.replace(plan, start=start)
        readings[f"iip3_from_{start * 1e9:.0f}ns_dbm"] = twotone_figures(
            record, later, p_in_dbm)["iip3_dbm"]
    settled = dataclasses.replace(plan, length=SETTLED_LENGTH)
    readings["iip3_settled_dbm"] = twotone_figures(record, settled, p_in_dbm)["iip3_dbm"]
    return {**figures, **readings,
            "window_spread_db": window_spread(figures["iip3_dbm"], readings.values())}


def even_and_odd(record, inverted, plan):
    """Fits of half the sum and half the difference of two runs, the second with the RF
    drive inverted, after a check that its fundamentals did turn over."""
    grid = tone_grid([record["time"], inverted["time"]], plan.start, plan.length, plan.output)
    first = np.interp(grid, record["time"], differential(record, plan.vectors))
    second = np.interp(grid, inverted["time"], differential(inverted, plan.vectors))

    def fit(samples):
        return fit_samples(grid, samples, plan.start, plan.length, plan.output, plan.drift_order)

    ones, others = fit(first), fit(second)
    for name in ("fund_low", "fund_high"):
        ratio = others[name].phasor / ones[name].phasor
        if abs(ratio + 1) > INVERSION_TOLERANCE:
            raise RecordError(
                f"the second record is not the first with the RF inverted: its {name} "
                f"turns by {math.degrees(math.atan2(ratio.imag, ratio.real)):.2f} degrees "
                f"and scales by {abs(ratio):.4f}")
    return fit((first + second) / 2), fit((first - second) / 2)


def iip2_figures(record, inverted, plan, p_in_dbm):
    even, odd = even_and_odd(record, inverted, plan)
    fundamental = min(odd["fund_low"].amplitude, odd["fund_high"].amplitude)
    im2 = decibels(even["im2"].amplitude, fundamental)
    return {"iip2_dbm": p_in_dbm - im2, "im2_dbc": im2}


def lo_leak_figures(record, plan, p_in_dbm):
    _, output = fit_plan(record, plan)
    return {"lo_mv": output["lo"] * 1e3}


def lobuf_figures(record, plan, p_in_dbm):
    _, output = fit_plan(record, plan)
    return {"lo_q_mv": output["lo"] * 1e3,
            "lo_q_hd3_dbc": decibels(output["lo_third"], output["lo"])}


# each plan's figures, and the records that they read
FIGURES = {
    "convert": (convert_figures, ("record",)),
    "twotone": (window_figures, ("record",)),
    "iip2": (iip2_figures, ("record", "record with the RF drive inverted")),
    "lo_leak": (lo_leak_figures, ("record",)),
    "lobuf": (lobuf_figures, ("record",)),
}


def measure(name, records, p_in_dbm=-25.0, plan=None) -> dict[str, float]:
    """Figures of a plan from one record, or from a list of the records that the plan reads."""
    if name not in FIGURES:
        raise RecordError(f"unknown plan '{name}'")
    function, wanted = FIGURES[name]
    if isinstance(records, dict):
        records = [records]
    if len(records) != len(wanted):
        raise RecordError(
            f"plan '{name}' reads {len(wanted)} record(s) ({', '.join(wanted)}), "
            f"given {len(records)}")
    return function(*records, plan or PLANS[name], p_in_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavmix.tones",
        description="Print mixer figures from ngspice wrdata records.")
    parser.add_argument("plan", choices=list(PLANS))
    parser.add_argument("records", nargs="+", metavar="record",
                        help="relative paths are taken from $SIGNOFF_DIR when set; the iip2 plan "
                             "reads two, the second with the RF drive inverted")
    parser.add_argument("--pin", type=float, default=-25.0,
                        help="available source power per tone in dBm (default -25)")
    arguments = parser.parse_args(argv)

    signoff = os.environ.get("SIGNOFF_DIR")
    paths = [Path(record) for record in arguments.records]
    if signoff:
        paths = [path if path.is_absolute() else Path(signoff) / path for path in paths]

    try:
        figures = measure(arguments.plan, [read_record(path) for path in paths], arguments.pin)
    except RecordError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
