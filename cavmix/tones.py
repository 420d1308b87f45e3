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


# Every strong product at the IF output is listed, including those far above
# the IF. The drift terms are not orthogonal to a tone, so an unlisted one
# passes part of itself through them into the low bins. For example, an
# unlisted 8 mV sum product at 4.84 GHz shifts a -80 dBc IM2 at 10 MHz by
# about 7 dB.
#
# Two products share a bin in the two-tone plan. At 20 MHz the lower IM3
# (2 f1 - f2) falls on the second-order difference f2 - f1, and at 80 MHz the
# upper IM3 (2 f2 - f1) falls on the second harmonic of the 40 MHz output. A
# single frequency cannot be split, so each IM3 figure is the bin's total. A
# double-balanced core suppresses both second-order terms, and where they are
# not small the IIP3 reads low, never high.
#
# The IF harmonics and intermodulation products of higher order are listed
# too, as a grid of every multiple of the tone spacing up to 200 MHz. Left out,
# the drift terms passed them into the 20 MHz bin: a 0.23 mV IM3 read 0.8 mV.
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
        start=100e-9,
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

# The long two-tone deck runs the same stimulus to 230 ns, and this plan reads
# its last 50 ns, after 150 ns more of settling than the two-tone plan.
PLANS["twotone_long"] = dataclasses.replace(PLANS["twotone"], start=180e-9)

PORT = ("v(port_p)", "v(port_n)")
COHERENCE = 1e-6
SAMPLES_PER_PERIOD = 16
DRIFT_ORDER = 2


class RecordError(Exception):
    pass


class Tone(NamedTuple):
    amplitude: float
    phase: float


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


def resample(time, signal, start, length, count=0):
    stop = start + length
    slack = COHERENCE * length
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

    grid = start + length * np.arange(count) / count
    return grid, np.interp(grid, time, signal)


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


def fit_tones(time, signal, start, length, tones) -> dict[str, Tone]:
    check_coherent(tones, length)
    highest = max(tones.values())
    grid, samples = resample(time, signal, start, length,
                             count=math.ceil(SAMPLES_PER_PERIOD * highest * length))

    # drift and tone basis
    position = 2 * (grid - start) / length - 1
    columns = [position ** power for power in range(DRIFT_ORDER + 1)]
    for frequency in tones.values():
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)

    # Phase is referred to time zero of the simulation, so each tone reads
    # amplitude * cos(2 pi f t + phase).
    fitted = {}
    for index, name in enumerate(tones):
        first = DRIFT_ORDER + 1 + 2 * index
        cosine, sine = solution[first:first + 2]
        fitted[name] = Tone(float(np.hypot(cosine, sine)),
                            float(np.arctan2(-sine, cosine)))
    return fitted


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
                         plan.start, plan.length, plan.port)
    output = fit_tones(record["time"], differential(record, plan.vectors),
                       plan.start, plan.length, plan.output)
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


def iip2_figures(record, plan, p_in_dbm):
    _, output = fit_plan(record, plan)
    im2 = decibels(output["im2"], min(output["fund_low"], output["fund_high"]))
    return {"iip2_dbm": p_in_dbm - im2, "im2_dbc": im2}


def lo_leak_figures(record, plan, p_in_dbm):
    _, output = fit_plan(record, plan)
    return {"lo_mv": output["lo"] * 1e3}


def lobuf_figures(record, plan, p_in_dbm):
    _, output = fit_plan(record, plan)
    return {"lo_q_mv": output["lo"] * 1e3,
            "lo_q_hd3_dbc": decibels(output["lo_third"], output["lo"])}


FIGURES = {
    "convert": convert_figures,
    "twotone": twotone_figures,
    "twotone_long": twotone_figures,
    "iip2": iip2_figures,
    "lo_leak": lo_leak_figures,
    "lobuf": lobuf_figures,
}


def measure(name, record, p_in_dbm=-25.0, plan=None) -> dict[str, float]:
    if name not in FIGURES:
        raise RecordError(f"unknown plan '{name}'")
    return FIGURES[name](record, plan or PLANS[name], p_in_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavmix.tones",
        description="Print mixer figures from an ngspice wrdata record.")
    parser.add_argument("plan", choices=list(PLANS))
    parser.add_argument("record", help="relative paths are taken from $SIGNOFF_DIR when set")
    parser.add_argument("--pin", type=float, default=-25.0,
                        help="available source power per tone in dBm (default -25)")
    arguments = parser.parse_args(argv)

    path = Path(arguments.record)
    signoff = os.environ.get("SIGNOFF_DIR")
    if signoff and not path.is_absolute():
        path = Path(signoff) / path

    try:
        figures = measure(arguments.plan, read_record(path), arguments.pin)
    except RecordError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
