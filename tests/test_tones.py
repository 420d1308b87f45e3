import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cavmix import tones
from cavmix.tones import RecordError

ROOT = Path(__file__).resolve().parents[1]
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


def high_frequency_output(time, rf_tones):
    # LO harmonics and their products with the RF seen at the IF
    signal = (cosine(time, 1.0e-3, 2.4e9, 0.9)
              + cosine(time, 3e-3, 4.8e9, 2.3)
              + cosine(time, 0.5e-3, 7.2e9, 0.6))
    for index, frequency in enumerate(rf_tones):
        signal += cosine(time, 2e-3, frequency, 0.2 + index)
        signal += cosine(time, 8e-3, 2.4e9 + frequency, 1.7 + index)
        signal += cosine(time, 2e-3, 7.2e9 - frequency, 0.8 + index)
        signal += cosine(time, 1e-3, 7.2e9 + frequency, 2.1 + index)
    return signal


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
    return simulator_time(80e-9)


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
    # fifth-order products and IF harmonics, which a bare plan leaves to the drift terms
    port, output = twotone_signals(twotone_time, 0.070, 0.060, -60.0, -60.0)
    for frequency, amplitude in ((140e6, 1.0e-3), (160e6, 0.8e-3), (180e6, 0.5e-3)):
        output = output + cosine(twotone_time, amplitude, frequency, frequency / 1e8)
    path = write_record(tmp_path / "harmonics.txt", twotone_time, port, output)

    figures = tones.measure("twotone", tones.read_record(path))
    assert figures["im3_low_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["im3_high_dbc"] == pytest.approx(-60.0, abs=0.1)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the constant, ramp and square drift terms leave the cubic part "
    "of a 50 mV, 200 ns settling tail, which projects onto the one-cycle 20 MHz "
    "bin and moves a -60 dBc IM3 by up to 0.6 dB with the IM3 phase"))
def test_settling_output_keeps_im3(tmp_path, twotone_time):
    port, output = twotone_signals(twotone_time)
    start = 10e-9
    settling = np.where(twotone_time >= start,
                        0.050 * np.exp(-(twotone_time - start) / 200e-9), 0.0)
    clean = write_record(tmp_path / "clean.txt", twotone_time, port, output)
    settled = write_record(tmp_path / "settling.txt", twotone_time, port, output + settling)

    reference = tones.measure("twotone", tones.read_record(clean))
    figures = tones.measure("twotone", tones.read_record(settled))
    for name in ("im3_low_dbc", "im3_high_dbc", "iip3_dbm"):
        assert figures[name] == pytest.approx(reference[name], abs=0.1), name


# window and plan checks

def test_truncated_record_rejected(tmp_path):
    time = simulator_time(70e-9)
    port, output = twotone_signals(time)
    path = write_record(tmp_path / "short.txt", time, port, output)
    with pytest.raises(RecordError, match="truncated"):
        tones.measure("twotone", tones.read_record(path))
    assert run_command("twotone", path).returncode != 0


def test_non_coherent_plan_rejected(twotone_time):
    port, output = twotone_signals(twotone_time)
    record = {"time": twotone_time,
              "v(port_p)": port / 2, "v(port_n)": -port / 2,
              "v(if_p)": output / 2, "v(if_n)": -output / 2}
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


# fit on a bare signal

def test_fit_returns_amplitude_and_phase():
    time = simulator_time(40e-9)
    signal = (0.3 + 2e6 * time
              + cosine(time, 0.25, 2.44e9, -1.2)
              + cosine(time, 0.010, 40e6, 2.9))
    fitted = tones.fit_tones(time, signal, 15e-9, 25e-9, {"rf": 2.44e9, "if": 40e6})
    assert fitted["rf"].amplitude == pytest.approx(0.25, rel=1e-4)
    assert fitted["rf"].phase == pytest.approx(-1.2, abs=1e-3)
    assert fitted["if"].amplitude == pytest.approx(0.010, rel=1e-4)
    assert fitted["if"].phase == pytest.approx(2.9, abs=1e-3)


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


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the 200 ns record that the IIP2 deck now runs, a -80 dBc IM2 reads "
    "-79.42 dBc for this draw of uneven time steps; over five draws the error is 0.03 to "
    "0.81 dB, from interpolating the 4.8 GHz products onto the grid. The 130 ns record "
    "that this case used before read within 0.1 dB for this draw only (-0.54 to +0.23 dB "
    "over five draws)"))
def test_iip2_known_im2(tmp_path):
    time = simulator_time(200e-9)
    output = (cosine(time, 0.070, 40e6, 0.4)
              + cosine(time, 0.065, 50e6, 2.2)
              + cosine(time, from_dbc(0.065, -80.0), 10e6, 1.0)
              + cosine(time, from_dbc(0.070, -55.0), 30e6, 0.5)
              + cosine(time, from_dbc(0.065, -55.0), 60e6, 2.8)
              + high_frequency_output(time, (2.44e9, 2.45e9)))
    path = write_record(tmp_path / "iip2.txt", time, np.zeros_like(time), output)

    figures = tones.measure("iip2", tones.read_record(path))
    assert figures["im2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert figures["iip2_dbm"] == pytest.approx(55.0, abs=0.1)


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
