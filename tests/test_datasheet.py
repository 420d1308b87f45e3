"""tools/datasheet.py on the records in tests/cases/datasheet, and tools/records.py on fake
signoff sim output written here."""

import importlib.util
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load("datasheet")
records = load("records")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# good records

def test_lo_sweep_case_parses():
    run, corners = datasheet.read_lo_sweep(CASES / "lo_sweep.md")
    assert (run.date, run.status, run.source) == ("2026-12-20", 1, "extracted core")
    assert list(corners) == ["typical", "slow_hot"]
    at_zero = corners["typical"][1]
    assert (at_zero.power_dbm, at_zero.lo_mv, at_zero.gain_db, at_zero.iip3_dbm) == \
        (0.0, 520.1, 8.49, 5.62)
    slow_hot = corners["slow_hot"]
    assert [point.power_dbm for point in slow_hot] == [-6.0, 0.0, 6.0]
    assert slow_hot[0].iip3_dbm == -1.25


def test_compression_case_has_its_1db_point_at_minus_8_dbm():
    run, corner, points = datasheet.read_compression(CASES / "compression.md")
    assert corner == "typical"
    assert points[0].power_dbm == pytest.approx(-24, abs=0.01)
    assert points[-1].gain_db == 7.5
    assert datasheet.input_p1db(points) == pytest.approx(-8.0, abs=0.01)


def test_no_1db_point_when_gain_never_falls_that_far():
    points = [datasheet.CompressionPoint(power, 10 - 0.01 * index, 0)
              for index, power in enumerate(range(-30, 0, 3))]
    assert datasheet.input_p1db(points) is None


def test_s11_case_parses():
    run, curves = datasheet.read_s11(CASES / "s11.md")
    assert run.caption() == "make s11, 2026-12-20, exit 0; extracted core"
    assert curves["typical"] == [(2.3, -25.28), (2.4, -24.92), (2.5, -24.57)]
    assert curves["slow_cold"][2] == (2.5, -22.76)


def test_good_records_draw_small_pngs(tmp_path):
    assert datasheet.main(["--runs", str(CASES), "--out", str(tmp_path)]) == 0
    for name in datasheet.PLOTS:
        path = tmp_path / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000


# missing and garbled records

def test_missing_record_fails_and_draws_nothing(tmp_path, capsys):
    assert datasheet.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "lo_sweep.md is missing" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


GARBLED = [
    ("lo_sweep.md", "| +0.0 | 0.4472 | 520.1 | 8.49 | +5.62 |", "| +0.0 | 0.4472 | 520.1 | - | +5.62 |",
     "not a number"),
    ("lo_sweep.md", "| typical | +6.0 | 0.8923 | 600.0 | 9.02 | +4.80 |\n", "", None),
    ("lo_sweep.md", "## Last run", "## Earlier run", "no '## Last run'"),
    ("lo_sweep.md", "make lo_sweep, 2026-12-20, exit 1.", "make lo_sweep, exit 1.", "does not begin"),
    ("lo_sweep.md", "| 470.0 | 6.47 | +4.46 |", "| 470.0 | 6.47 |", "cells under"),
    ("lo_sweep.md", "| IIP3 (dBm) |", "| IM3 (dBc) |", "no column IIP3"),
    ("lo_sweep.md", "Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/lo_sweep_twotone",
     "Schematic of cavmix_gm, cavmix_quad, cavmix_load, cavmix_lobuf, cavmix_ifbuf and 1 more; runs in "
     "build/signoff/lo_sweep_twotone", "mixes"),
    ("compression.md", "gain_db=9.2, ", "", "no gain_db"),
    ("compression.md", "gain_db=8.6,", "gain_db=8.6.1,", "not a number"),
    ("compression.md", "convert typical rf_amp=0.31659", "convert slow_hot rf_amp=0.31659", "mixes corners"),
    ("compression.md", "    Not a sign-off.", "    Done.", "which netlists"),
    ("s11.md", "| 2.400 | -24.92 | -23.00 |", "| 2.400 | -24.92 | nan |", "'nan'"),
    ("s11.md", "| 2.400 | -24.92 | -23.00 |\n| 2.500 | -24.57 | -22.76 |\n", "", "fewer than 3"),
    ("s11.md", "make s11,", "make sparam,", "does not begin 'make s11"),
]


@pytest.mark.parametrize("name, old, new, message", GARBLED)
def test_garbled_record_fails(tmp_path, capsys, name, old, new, message):
    for case in CASES.iterdir():
        (tmp_path / case.name).write_text(case.read_text())
    text = (CASES / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new, 1))

    plot = {"lo_sweep.md": "lo_sweep.png", "compression.md": "compression.png",
            "s11.md": "s11.png"}[name]
    assert datasheet.main(["--runs", str(tmp_path), "--out", str(tmp_path / "plots"), plot]) == 1
    error = capsys.readouterr().err
    assert f"{plot} not drawn" in error
    if message:
        assert message in error
    assert not (tmp_path / "plots" / plot).exists()


def test_unknown_plot_is_refused():
    with pytest.raises(SystemExit):
        datasheet.main(["--runs", str(CASES), "no_such.png"])


# records.py on fake signoff sim output

def write_values(folder, rows):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


LOG = "Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/x/spec\n"


def test_lo_sweep_record_reads_back(tmp_path, capsys):
    levels = ["0.2241", "0.4472", "0.8923"]
    write_values(tmp_path / "lobuf", [("lo_drive", f"typical lo_amp={level}", mv)
                                      for level, mv in zip(levels, [390.2, 510.7, 575.0])])
    write_values(tmp_path / "twotone",
                 [("conversion_gain", f"typical lo_amp={level}", gain)
                  for level, gain in zip(levels, [7.1, 8.5, 9.0])]
                 + [("iip3", f"typical lo_amp={level}", iip3)
                    for level, iip3 in zip(levels, [3.2, 5.6, 4.8])])
    (tmp_path / "log.txt").write_text(LOG)

    assert records.main(["lo_sweep", "--status", "0", "--levels", ",".join(levels),
                         "--corners", "typical", str(tmp_path / "log.txt"),
                         str(tmp_path / "lobuf"), str(tmp_path / "twotone")]) == 0
    (tmp_path / "lo_sweep.md").write_text("# Notes\n\n" + capsys.readouterr().out)

    _, corners = datasheet.read_lo_sweep(tmp_path / "lo_sweep.md")
    powers = [point.power_dbm for point in corners["typical"]]
    assert powers == pytest.approx([-6.0, 0.0, 6.0], abs=0.05)
    assert [point.lo_mv for point in corners["typical"]] == [390.2, 510.7, 575.0]
    assert corners["typical"][0].iip3_dbm == 3.2


def test_lo_sweep_record_marks_a_missing_run_and_the_datasheet_refuses_it(tmp_path, capsys):
    levels = ["0.2241", "0.4472", "0.8923"]
    write_values(tmp_path / "lobuf", [("lo_drive", f"typical lo_amp={level}", 500)
                                      for level in levels])
    write_values(tmp_path / "twotone",
                 [("conversion_gain", f"typical lo_amp={level}", 8) for level in levels]
                 + [("iip3", f"typical lo_amp={level}", 5) for level in levels[:2]])
    (tmp_path / "log.txt").write_text(LOG)

    assert records.main(["lo_sweep", "--status", "1", "--levels", ",".join(levels),
                         "--corners", "typical", str(tmp_path / "log.txt"),
                         str(tmp_path / "lobuf"), str(tmp_path / "twotone")]) == 0
    section = capsys.readouterr().out
    assert "| typical | +6.0 | 0.8923 | 500.0 | 8.00 | - |" in section
    (tmp_path / "lo_sweep.md").write_text("# Notes\n\n" + section)
    with pytest.raises(datasheet.RecordError, match="not a number"):
        datasheet.read_lo_sweep(tmp_path / "lo_sweep.md")


def test_s11_record_reads_back(tmp_path, capsys):
    for corner, offset in (("typical", 0.0), ("slow_hot", 1.5)):
        folder = tmp_path / "s11" / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        rows = [" frequency     s11_db_curve "]
        rows += [f" {2.3e9 + index * 0.1e9:e} {-25.0 + offset + 0.5 * index:e} "
                 for index in range(3)]
        (folder / "s11.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "log.txt").write_text(LOG)

    assert records.main(["s11", "--status", "0", "--corners", "typical,slow_hot",
                         str(tmp_path / "log.txt"), str(tmp_path / "s11")]) == 0
    (tmp_path / "s11.md").write_text("# Notes\n\n" + capsys.readouterr().out)

    _, curves = datasheet.read_s11(tmp_path / "s11.md")
    assert curves["typical"] == [(2.3, -25.0), (2.4, -24.5), (2.5, -24.0)]
    assert curves["slow_hot"][0] == (2.3, -23.5)


def test_s11_record_refuses_a_curve_with_another_header(tmp_path):
    path = tmp_path / "s11.txt"
    path.write_text(" frequency     s11_best_db \n 2.3e9 -25\n")
    with pytest.raises(records.RecordError, match="unexpected header"):
        records.read_curve(path)


# the model's records

def test_model_case_parses():
    run, budget, noise_figure = datasheet.read_model(CASES / "model.md")
    assert (run.date, run.source) == ("2026-12-21", "extracted core")
    assert budget["slow_hot"][datasheet.MODEL_NOISE_GROUPS.index("bleeders")] == 38.1
    assert noise_figure == {"typical": 12.72, "slow_hot": 14.58}


def test_maps_case_parses():
    run, lo_map, optima, bias = datasheet.read_maps(CASES / "model_maps.md")
    assert lo_map["typical"][2] == (600.0, 5.30)
    assert optima["typical"] == (562.2, 5.29, 619.6, 5.37)
    assert bias["typical"][1] == (90.0, 1.854, 5.39, None)
    assert bias["typical"][2][3] == 5.62


@pytest.mark.parametrize("old, new", [
    ("### The LO optimum that C_cs sets", "### Another heading"),
    ("| typical | 600.0 | 5.30 |", "| typical | 600.0 | x |"),
    ("| typical | 90 | 1.854 | 5.39 | - |\n", ""),
    ("make maps, 2026-12-22, exit 0.", "make maps on some day."),
])
def test_garbled_maps_record_fails(tmp_path, old, new):
    text = (CASES / "model_maps.md").read_text()
    assert old in text
    path = tmp_path / "model_maps.md"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.RecordError):
        datasheet.read_maps(path)


def test_model_record_from_signoff_output(tmp_path):
    log = tmp_path / "model.txt"
    log.write_text(
        "model typical: iip3_dbm=5.2886, transistor_iip3_dbm=5.6173, iip3_error_db=0.32869, gain_db=8.7111, "
        "noise_nv=10.648, noise_bleeders_pct=40.075, iip3_quad_alone_dbm=7.152\n"
        "Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in x\n")
    lines = records.model(records.argparse.Namespace(status=0, corners="typical,slow_hot", log=str(log), target="model"))
    text = "\n".join(lines)
    assert "| typical | 5.29 | 5.62 | 0.33 | 8.71 | - |" in text
    assert "| slow_hot | - | - |" in text
    assert "No model figures for slow_hot." in text
    assert "40.1" in text and "7.15" in text


def test_model_record_rejects_garbled_figures(tmp_path):
    log = tmp_path / "model.txt"
    log.write_text("model typical: iip3_dbm=five\n")
    with pytest.raises(records.RecordError):
        records.model(records.argparse.Namespace(status=0, corners="typical", log=str(log), target="model"))
