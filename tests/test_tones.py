import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cavmix import tones
from cavmix.devices import run_ngspice
from cavmix.tones import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
P_IN = -25.0
PORT_AMPLITUDE = 0.0251
SEED = 20240


def simulator_time(stop, seed=SEED):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2e-12, int(stop / 0.5e-12) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def from_dbc(reference, dbc):
    return reference * 10 ** (dbc / 20)


def write_record(path, time, port=None, output=None):
    columns = {"time": time}
    if port is not None:
        columns["v(port_p)"] = 0.6 + port / 2
        columns["v(port_n)"] = 0.6 - port / 2
    if output is not None:
        common = 0.9 + cosine(time, 5e-3, 4.8e9, 0.4)
        columns["v(if_p)"] = common + output / 2
        columns["v(if_n)"] = common - output / 2
    header = " ".join(f"{name:<15s}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())),
               fmt="%.8e", header=header, comments=" ")
    return path


def lo_products(time):
    # LO harmonics seen at the IF, which do not turn over with the RF
    return (cosine(time, 1.0e-3, 2.4e9, 0.9)
            + cosine(time, 3e-3, 4.8e9, 2.3)
            + cosine(time, 0.5e-3, 7.2e9, 0.6))


def rf_products(time, rf_tones):
    # RF feedthrough and its products with the LO harmonics
    signal = np.zeros_like(time)
    for index, frequency in enumerate(rf_tones):
        signal += cosine(time, 2e-3, frequency, 0.2 + index)
        signal += cosine(time, 8e-3, 2.4e9 + frequency, 1.7 + index)
        signal += cosine(time, 2e-3, 7.2e9 - frequency, 0.8 + index)
        signal += cosine(time, 1e-3, 7.2e9 + frequency, 2.1 + index)
    return signal


def high_frequency_output(time, rf_tones):
    return lo_products(time) + rf_products(time, rf_tones)


# two-tone record

def twotone_signals(time, fund_low=0.070, fund_high=0.060,
                    im3_low_dbc=-60.0, im3_high_dbc=-45.0):
    port = (cosine(time, PORT_AMPLITUDE, 2.44e9, 0.2)
            + cosine(time, PORT_AMPLITUDE, 2.46e9, 1.3)
            + cosine(time, 0.4e-3, 2.4e9, 0.5))
    output = (cosine(time, fund_low, 40e6, 0.3)
              + cosine(time, fund_high, 60e6, 1.1)
              + cosine(time, from_dbc(fund_low, im3_low_dbc), 20e6, 0.7)
              + cosine(time, from_dbc(fund_high, im3_high_dbc), 80e6, 2.0)
              + cosine(time, 20e-6, 100e6, 0.1)
              + cosine(time, 30e-6, 120e6, 2.5)
              + high_frequency_output(time, (2.44e9, 2.46e9)))
    return port, output


def hand_twotone(fund_low, fund_high, im3_low_dbc, im3_high_dbc):
    iip3_low = P_IN - im3_low_dbc / 2
    iip3_high = P_IN - im3_high_dbc / 2
    return {
        "gain_db": 20 * math.log10(min(fund_low, fund_high) / PORT_AMPLITUDE),
        "iip3_dbm": min(iip3_low, iip3_high),
        "im3_low_dbc": im3_low_dbc,
        "im3_high_dbc": im3_high_dbc,
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
    }


@pytest.fixture(scope="module")
def twotone_time():
    return simulator_time(130e-9)


def differential_record(time, port, output):
    return {"time": time, "v(port_p)": port / 2, "v(port_n)": -port / 2,
            "v(if_p)": output / 2, "v(if_n)": -output / 2}


@pytest.mark.parametrize("im3_low_dbc, im3_high_dbc", [(-60.0, -45.0), (-45.0, -60.0)],
                         ids=["high_side_worse", "low_side_worse"])
def test_twotone_figures(tmp_path, twotone_time, im3_low_dbc, im3_high_dbc):
    port, output = twotone_signals(twotone_time, 0.070, 0.060, im3_low_dbc, im3_high_dbc)
    path = write_record(tmp_path / "twotone.txt", twotone_time, port, output)

    figures = tones.measure("twotone", tones.read_record(path))
    expected = hand_twotone(0.070, 0.060, im3_low_dbc, im3_high_dbc)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name

    worse = "iip3_low_dbm" if im3_low_dbc > im3_high_dbc else "iip3_high_dbm"
    assert figures["iip3_dbm"] == pytest.approx(figures[worse], abs=1e-12)
    assert figures["iip3_dbm"] == pytest.approx(-2.5, abs=0.1)


def test_im3_bins_report_their_total(tmp_path, twotone_time):
    # 20 MHz also holds f2 - f1 and 80 MHz the second harmonic of 40 MHz
    port, output = twotone_signals(twotone_time, 0.070, 0.060, -60.0, -60.0)
    im2 = cosine(twotone_time, from_dbc(0.070, -66.0), 20e6, 0.7 + 0.4)
    hd2 = cosine(twotone_time, from_dbc(0.070, -70.0), 80e6, 2.0 + 2.6)
    path = write_record(tmp_path / "overlap.txt", twotone_time, port, output + im2 + hd2)

    figures = tones.measure("twotone", tones.read_record(path))
    low = abs(from_dbc(0.070, -60.0) + from_dbc(0.070, -66.0) * np.exp(0.4j))
    high = abs(from_dbc(0.060, -60.0) + from_dbc(0.070, -70.0) * np.exp(2.6j))
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(low / 0.070), abs=0.05)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(high / 0.060), abs=0.05)
    assert figures["im3_low_dbc"] > -60.0 + 3
    assert figures["im3_high_dbc"] < -60.0 - 1


def test_if_harmonics_stay_out_of_im3(tmp_path, twotone_time):
    # fifth-order products and IF harmonics, which a bare plan under a ramp and square fit
    # passed into the IM3 bins
    port, output = twotone_signals(twotone_time, 0.070, 0.060, -60.0, -60.0)
    for frequency, amplitude in ((140e6, 1.0e-3), (160e6, 0.8e-3), (180e6, 0.5e-3)):
        output = output + cosine(twotone_time, amplitude, frequency, frequency / 1e8)
    path = write_record(tmp_path / "harmonics.txt", twotone_time, port, output)

    figures = tones.measure("twotone", tones.read_record(path))
    assert figures["im3_low_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["im3_high_dbc"] == pytest.approx(-60.0, abs=0.1)


SETTLING_MISSES = {
    0: ("listed miss: the two-tone plan fits a constant alone, so a 50 mV, 200 ns settling "
        "tail from 10 ns lands in the one-cycle 20 MHz bin whole: the -60 dBc IM3 reads "
        "about 33 dB high. The window spread row, not the fit, must catch such a record"),
    2: ("listed miss: the constant, ramp and square drift terms leave the cubic part "
        "of a 50 mV, 200 ns settling tail, which projects onto the one-cycle 20 MHz "
        "bin and moves a -60 dBc IM3 by up to 0.6 dB with the IM3 phase"),
}


@pytest.mark.parametrize("drift_order", [
    pytest.param(order, marks=pytest.mark.xfail(strict=True, reason=reason))
    for order, reason in SETTLING_MISSES.items()], ids=["plan_constant", "ramp_and_square"])
def test_settling_output_keeps_im3(tmp_path, twotone_time, drift_order):
    port, output = twotone_signals(twotone_time)
    start = 10e-9
    settling = np.where(twotone_time >= start,
                        0.050 * np.exp(-(twotone_time - start) / 200e-9), 0.0)
    clean = write_record(tmp_path / "clean.txt", twotone_time, port, output)
    settled = write_record(tmp_path / "settling.txt", twotone_time, port, output + settling)

    plan = dataclasses.replace(tones.PLANS["twotone"], drift_order=drift_order)
    reference = tones.measure("twotone", tones.read_record(clean), plan=plan)
    figures = tones.measure("twotone", tones.read_record(settled), plan=plan)
    for name in ("im3_low_dbc", "im3_high_dbc", "iip3_dbm"):
        assert figures[name] == pytest.approx(reference[name], abs=0.1), name


# readings from later starts and from the two-cycle record

WINDOW_READINGS = ["iip3_from_35ns_dbm", "iip3_from_40ns_dbm", "iip3_from_45ns_dbm",
                   "iip3_from_55ns_dbm", "iip3_settled_dbm"]


def if_tail(time, at_30ns=-1e-3, decay=170e-9):
    """A differential settling tail like the one that the AC-coupled followers left."""
    return at_30ns * np.exp(-(time - 30e-9) / decay)


@pytest.mark.parametrize("im3_low_dbc, im3_high_dbc", [(-55.0, -60.0), (-60.0, -55.0)],
                         ids=["low_side_worse", "high_side_worse"])
def test_tail_free_record_reads_alike_from_every_start(twotone_time, im3_low_dbc, im3_high_dbc):
    port, output = twotone_signals(twotone_time, 0.070, 0.060, im3_low_dbc, im3_high_dbc)
    figures = tones.measure("twotone", differential_record(twotone_time, port, output))

    true_iip3 = P_IN - max(im3_low_dbc, im3_high_dbc) / 2
    assert figures["iip3_dbm"] == pytest.approx(true_iip3, abs=0.05)
    for name in WINDOW_READINGS:
        assert figures[name] == pytest.approx(true_iip3, abs=0.05), name
    assert 0 <= figures["window_spread_db"] < 0.05


def test_tail_spreads_the_windows(twotone_time):
    port, output = twotone_signals(twotone_time, 0.070, 0.060, -55.0, -60.0)
    clean = tones.measure("twotone", differential_record(twotone_time, port, output))
    tailed = tones.measure("twotone", differential_record(twotone_time, port,
                                                          output + if_tail(twotone_time)))
    assert clean["window_spread_db"] < 0.05
    assert tailed["window_spread_db"] > 0.3
    readings = [tailed[name] for name in WINDOW_READINGS]
    assert tailed["window_spread_db"] == pytest.approx(
        max(abs(reading - tailed["iip3_dbm"]) for reading in readings), abs=1e-12)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the two-tone plan fits a constant alone, and a 1 mV differential tail "
    "decaying with 170 ns moves the one-cycle 20 MHz bin, so over 30 to 80 ns the -55 dBc "
    "IM3 reads -62.5 dBc and the IIP3 +6.3 dBm against +2.5 dBm. The ramp and square fit "
    "reads this record within 0.03 dB but scattered a settled transistor record by 1.2 dB, "
    "so the window spread row catches the tail instead (5.7 dB here)"))
def test_tail_keeps_im3_in_the_specification_window(twotone_time):
    port, output = twotone_signals(twotone_time, 0.070, 0.060, -55.0, -60.0)
    figures = tones.measure("twotone", differential_record(twotone_time, port,
                                                           output + if_tail(twotone_time)))
    assert figures["im3_low_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert figures["im3_high_dbc"] == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("readings, spread", [
    ((3.2, 2.6), 0.4), ((2.6, 3.2), 0.4), ((3.5, 2.9), 0.5), ((2.9, 3.5), 0.5)])
def test_window_spread_is_the_largest_distance(readings, spread):
    assert tones.window_spread(3.0, readings) == pytest.approx(spread, abs=1e-12)


# the floor network, plain and behind a 150 ns coupling network

def floor_record(tmp_path, deck):
    """A floor deck run with the kit's typical passives and the sign-off's options."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    title, *body = deck.read_text().splitlines()
    text = "\n".join([title,
                      f".lib {models / 'cornerRES.lib'} res_typ",
                      f".lib {models / 'cornerCAP.lib'} cap_typ",
                      ".option method=gear reltol=1e-4",
                      ".temp 27",
                      *body]) + "\n"
    path = tmp_path / f"{deck.stem}.txt"
    path.write_text(run_ngspice(text, ["floor.txt"])["floor.txt"])
    return tones.read_record(path)


def differential_means(record, centres, span=50e-9):
    """The differential output averaged over 50 ns, a whole number of cycles of every IF tone."""
    grid = np.arange(0.0, record["time"][-1], 1e-12)
    signal = np.interp(grid, record["time"], record["v(if_p)"] - record["v(if_n)"])
    return [float(np.mean(signal[(grid >= centre - span / 2) & (grid < centre + span / 2)]))
            for centre in centres]


def test_floor_windows_agree(tmp_path):
    figures = tones.measure("twotone", floor_record(tmp_path, ROOT / "benches" / "floor.sp"))
    assert figures["im3_low_dbc"] < -90
    assert figures["im3_high_dbc"] < -90
    assert figures["window_spread_db"] < 0.3


def test_coupled_floor_spreads_the_windows(tmp_path):
    record = floor_record(tmp_path, CASES / "floor_coupled.sp")

    # the case's own tail: a few mV, decaying with about 150 ns
    early, late = differential_means(record, (50e-9, 100e-9))
    assert -5e-3 < early < -1e-3
    assert 120e-9 < 50e-9 / math.log(early / late) < 190e-9

    figures = tones.measure("twotone", record)
    assert figures["window_spread_db"] > 0.3


# the IIP2 bench on the symmetric schematic

def test_symmetric_schematic_reads_no_im2(tmp_path):
    """The nominal run of the IIP2 bench, no mismatch, every block from its schematic."""
    out = tmp_path / "iip2"
    result = subprocess.run(
        ["signoff", "sim", "signoff/cavmix.toml", "iip2", "--corner", "typical",
         "--samples", "0", "--schematic", "-j", "1", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout + result.stderr
    post = out / "spec" / "iip2" / "typical" / "post.log"
    assert post.is_file(), result.stdout
    figures = dict(re.findall(r"^(\w+) = (\S+)$", post.read_text(), re.M))
    assert float(figures["im2_dbc"]) < -100
    assert float(figures["iip2_dbm"]) > 75


# window and plan checks

@pytest.mark.parametrize("stop", [70e-9, 125e-9], ids=["inside_the_window", "inside_two_cycles"])
def test_truncated_record_rejected(tmp_path, stop):
    time = simulator_time(stop)
    port, output = twotone_signals(time)
    path = write_record(tmp_path / "short.txt", time, port, output)
    with pytest.raises(RecordError, match="truncated"):
        tones.measure("twotone", tones.read_record(path))
    assert run_command("twotone", path).returncode != 0


def test_non_coherent_plan_rejected(twotone_time):
    port, output = twotone_signals(twotone_time)
    record = differential_record(twotone_time, port, output)
    plan = tones.PLANS["twotone"]
    shifted = dataclasses.replace(plan, port={**plan.port, "high": 2.445e9})
    with pytest.raises(RecordError, match="not coherent"):
        tones.measure("twotone", record, plan=shifted)


def test_tones_sharing_a_bin_rejected():
    with pytest.raises(RecordError, match="share"):
        tones.check_coherent({"im3_low": 20e6, "im2": 20e6}, 50e-9)


def test_plans_are_coherent():
    for plan in tones.PLANS.values():
        tones.check_coherent(plan.port, plan.length)
        tones.check_coherent(plan.output, plan.length)
    twotone = tones.PLANS["twotone"]
    tones.check_coherent(twotone.port, tones.SETTLED_LENGTH)
    tones.check_coherent(twotone.output, tones.SETTLED_LENGTH)


def test_twotone_and_iip2_fit_a_constant_alone():
    assert tones.PLANS["twotone"].drift_order == 0
    assert tones.PLANS["iip2"].drift_order == 0


# fit on a bare signal

def test_fit_returns_amplitude_and_phase():
    time = simulator_time(40e-9)
    signal = (0.3 + 2e6 * time
              + cosine(time, 0.25, 2.44e9, -1.2)
              + cosine(time, 0.010, 40e6, 2.9))
    fitted = tones.fit_tones(time, signal, 15e-9, 25e-9, {"rf": 2.44e9, "if": 40e6},
                             drift_order=2)
    assert fitted["rf"].amplitude == pytest.approx(0.25, rel=1e-4)
    assert fitted["rf"].phase == pytest.approx(-1.2, abs=1e-3)
    assert fitted["if"].amplitude == pytest.approx(0.010, rel=1e-4)
    assert fitted["if"].phase == pytest.approx(2.9, abs=1e-3)


def test_constant_fit_reads_a_one_cycle_tone():
    time = simulator_time(40e-9)
    signal = 0.3 + cosine(time, 0.25, 2.44e9, -1.2) + cosine(time, 0.010, 40e6, 2.9)
    fitted = tones.fit_tones(time, signal, 15e-9, 25e-9, {"rf": 2.44e9, "if": 40e6},
                             drift_order=0)
    assert fitted["if"].amplitude == pytest.approx(0.010, rel=1e-4)
    assert fitted["if"].phase == pytest.approx(2.9, abs=1e-3)

    # the same ramp as above is not a constant, and leaks into the one-cycle bin
    ramped = tones.fit_tones(time, signal + 2e6 * time, 15e-9, 25e-9,
                             {"rf": 2.44e9, "if": 40e6}, drift_order=0)
    assert abs(ramped["if"].amplitude - 0.010) > 1e-3


# conversion gain, IIP2 and LO leakage

def test_convert_gain(tmp_path):
    time = simulator_time(40e-9)
    port = cosine(time, PORT_AMPLITUDE, 2.44e9, 0.6) + cosine(time, 0.3e-3, 2.4e9, 0.1)
    output = (cosine(time, 0.072, 40e6, -0.8)
              + cosine(time, from_dbc(0.072, -50.0), 80e6, 0.3)
              + cosine(time, from_dbc(0.072, -55.0), 120e6, 1.9)
              + high_frequency_output(time, (2.44e9,)))
    path = write_record(tmp_path / "convert.txt", time, port, output)

    figures = tones.measure("convert", tones.read_record(path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.072 / PORT_AMPLITUDE), abs=0.01)
    assert figures["if_mv"] == pytest.approx(72.0, rel=1e-3)
    assert figures["port_mv"] == pytest.approx(25.1, rel=1e-3)
    assert figures["lo_mv"] == pytest.approx(1.0, rel=1e-2)
    assert figures["hd2_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-55.0, abs=0.05)


def iip2_record(time, rf_sign, fund_low=0.070, fund_high=0.065, im2_dbc=-80.0, odd_10mhz=0.0):
    """One run of the IIP2 deck: rf_sign -1 turns over everything odd in the RF drive."""
    odd = (cosine(time, fund_low, 40e6, 0.4)
           + cosine(time, fund_high, 50e6, 2.2)
           + cosine(time, from_dbc(fund_low, -55.0), 30e6, 0.5)
           + cosine(time, from_dbc(fund_high, -55.0), 60e6, 2.8)
           + cosine(time, odd_10mhz, 10e6, 2.0)
           + rf_products(time, (2.44e9, 2.45e9)))
    even = (cosine(time, from_dbc(min(fund_low, fund_high), im2_dbc), 10e6, 1.0)
            + cosine(time, from_dbc(fund_low, -70.0), 80e6, 1.3)
            + cosine(time, from_dbc(fund_high, -70.0), 100e6, 0.2)
            + lo_products(time))
    port = rf_sign * (cosine(time, PORT_AMPLITUDE, 2.44e9, 0.2)
                      + cosine(time, PORT_AMPLITUDE, 2.45e9, 1.3))
    return differential_record(time, port, even + rf_sign * odd)


def iip2_pair(stop=160e-9, **signals):
    return [iip2_record(simulator_time(stop, SEED), 1, **signals),
            iip2_record(simulator_time(stop, SEED + 1), -1, **signals)]


@pytest.mark.parametrize("fund_low, fund_high", [(0.070, 0.065), (0.065, 0.070)],
                         ids=["high_tone_weaker", "low_tone_weaker"])
def test_iip2_known_im2(fund_low, fund_high):
    # A 10 MHz tail that follows the RF's sign, 10 dB over the IM2, cancels in the sum. With one
    # 200 ns record and the ramp and square fit this case was a listed miss, 0.03 to 0.81 dB off
    # over five draws of time steps; the even part with the constant fit read ten draws within
    # 0.01 dB.
    records = iip2_pair(fund_low=fund_low, fund_high=fund_high, im2_dbc=-80.0,
                        odd_10mhz=from_dbc(0.065, -70.0))
    figures = tones.measure("iip2", records)
    assert figures["im2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert figures["iip2_dbm"] == pytest.approx(55.0, abs=0.1)


def test_iip2_odd_content_reads_no_im2():
    records = iip2_pair(im2_dbc=-200.0, odd_10mhz=from_dbc(0.065, -60.0))
    assert tones.measure("iip2", records)["im2_dbc"] < -120.0


@pytest.mark.parametrize("second", ["same_sign", "half_percent_short", "quarter_turn"])
def test_iip2_rerun_must_be_inverted(second):
    time = simulator_time(160e-9, SEED + 1)
    if second == "same_sign":
        rerun = iip2_record(time, 1)
    elif second == "half_percent_short":
        rerun = iip2_record(time, 1, fund_low=0.070 * 0.995, fund_high=0.065 * 0.995)
        rerun = {name: (values if name == "time" else -values) for name, values in rerun.items()}
    else:
        rerun = iip2_record(time - 0.25 / 40e6, -1)
        rerun["time"] = time
    with pytest.raises(RecordError, match="not the first with the RF inverted"):
        tones.measure("iip2", [iip2_record(simulator_time(160e-9), 1), rerun])


def test_iip2_needs_both_records(tmp_path):
    record = iip2_pair()[0]
    with pytest.raises(RecordError, match="reads 2 record"):
        tones.measure("iip2", record)
    with pytest.raises(RecordError, match="truncated"):
        tones.measure("iip2", [record, iip2_record(simulator_time(150e-9), -1)])


def test_iip2_command_reads_two_records(tmp_path):
    paths = []
    for name, record in zip(("iip2.txt", "iip2_inverted.txt"), iip2_pair()):
        time = record["time"]
        paths.append(write_record(tmp_path / name, time,
                                  record["v(port_p)"] - record["v(port_n)"],
                                  record["v(if_p)"] - record["v(if_n)"]))
    result = subprocess.run([sys.executable, "-m", "cavmix.tones", "iip2", *map(str, paths)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["im2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert run_command("iip2", paths[0]).returncode != 0


def test_lo_leak_known(tmp_path):
    time = simulator_time(40e-9)
    output = cosine(time, 0.82e-3, 2.4e9, 1.4) + cosine(time, 0.3e-3, 4.8e9, 0.2)
    path = write_record(tmp_path / "lo.txt", time, output=output)

    figures = tones.measure("lo_leak", tones.read_record(path))
    assert figures["lo_mv"] == pytest.approx(0.82, rel=1e-3)


def test_lobuf_reads_the_quad_gates(tmp_path):
    time = simulator_time(20e-9)
    drive = cosine(time, 0.55, 2.4e9, 0.3) + cosine(time, 0.055, 7.2e9, 1.0)
    columns = {"time": time,
               "v(xdut.lo_qp)": 0.93 + drive / 2, "v(xdut.lo_qn)": 0.93 - drive / 2,
               "v(if_p)": 0.3 + cosine(time, 0.2, 2.4e9), "v(if_n)": 0.3 + 0 * time}
    path = tmp_path / "lobuf.txt"
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.8e",
               header=" ".join(columns), comments=" ")

    figures = tones.measure("lobuf", tones.read_record(path))
    assert figures["lo_q_mv"] == pytest.approx(550.0, rel=1e-3)
    assert figures["lo_q_hd3_dbc"] == pytest.approx(-20.0, abs=0.05)


# broken records

@pytest.fixture(scope="module")
def good_text(tmp_path_factory):
    time = simulator_time(40e-9)
    port = cosine(time, PORT_AMPLITUDE, 2.44e9)
    output = cosine(time, 0.072, 40e6) + high_frequency_output(time, (2.44e9,))
    path = tmp_path_factory.mktemp("good") / "good.txt"
    return write_record(path, time, port, output).read_text()


def garble(path, text):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = text(lines[middle])
    path.write_text("\n".join(lines) + "\n")


BROKEN = {
    "text_line": lambda path: garble(path, lambda line: "Warning: timestep too small"),
    "short_row": lambda path: garble(path, lambda line: " ".join(line.split()[:3])),
    "non_numeric": lambda path: garble(path, lambda line: line.replace("e-", "x-", 1)),
    "nan_value": lambda path: garble(path, lambda line: line.rsplit(None, 1)[0] + " nan"),
    "time_backwards": lambda path: garble(path, lambda line: "1.0e-9 " + line.split(None, 1)[1]),
    "no_time_header": lambda path: path.write_text("\n".join(path.read_text().splitlines()[1:])),
    "missing_vector": lambda path: path.write_text(path.read_text().replace("v(if_n)", "v(ifn)", 1)),
    "missing_file": lambda path: path.unlink(),
    "empty_file": lambda path: path.write_text(""),
}


def broken_record(directory, text, breakage):
    path = directory / "record.txt"
    path.write_text(text)
    BROKEN[breakage](path)
    return path


@pytest.mark.parametrize("breakage", list(BROKEN))
def test_broken_record_fails(tmp_path, good_text, capsys, breakage):
    path = broken_record(tmp_path, good_text, breakage)
    with pytest.raises(RecordError):
        tones.measure("convert", tones.read_record(path))

    assert tones.main(["convert", str(path)]) != 0
    printed = capsys.readouterr()
    assert printed.err.startswith("tones: ")
    assert printed.out == ""


@pytest.mark.parametrize("breakage", ["text_line", "missing_file", "missing_vector"])
def test_command_exits_non_zero(tmp_path, good_text, breakage):
    path = broken_record(tmp_path, good_text, breakage)
    result = run_command("convert", path)
    assert result.returncode != 0
    assert "tones: " in result.stderr
    assert result.stdout == ""


# command line

def run_command(plan, path, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "cavmix.tones", plan, str(path)],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_command_prints_figures(tmp_path, good_text):
    path = tmp_path / "good.txt"
    path.write_text(good_text)
    result = run_command("convert", path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.072 / PORT_AMPLITUDE), abs=0.01)
    assert figures["if_mv"] == pytest.approx(72.0, rel=1e-3)
    assert figures["port_mv"] == pytest.approx(25.1, rel=1e-3)


def test_command_reads_relative_path_from_signoff_dir(tmp_path, good_text):
    (tmp_path / "good.txt").write_text(good_text)
    result = run_command("convert", "good.txt", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gain_db = " in result.stdout

    result = run_command("convert", "good.txt", signoff_dir=tmp_path / "elsewhere")
    assert result.returncode != 0
