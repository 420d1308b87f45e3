"""tools/rules.py on small layouts written here at run time, one case on each side
of every threshold, and the files it must refuse (exit 2)."""

import os
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "rules.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
     "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write_gds(path, shapes, tops=("top",)):
    """shapes: {(layer, datatype): [(x1, y1, x2, y2) in um, ...]}, all in the first top."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = [ly.create_cell(name) for name in tops]
    for ld, boxes in shapes.items():
        li = ly.layer(*ld)
        for box in boxes:
            cells[0].shapes(li).insert(kdb.DBox(*box))
    for cell in cells[1:]:
        cell.shapes(ly.layer(8, 0)).insert(kdb.DBox(0, 0, 1, 1))
    ly.write(str(path))
    return str(path)


def run(*paths):
    proc = subprocess.run([sys.executable, SCRIPT, *map(str, paths)],
                          capture_output=True, text=True, timeout=60)
    return proc.returncode, proc.stdout


def row(out, rule, layer):
    for line in out.splitlines():
        fields = line.split()
        if fields[:2] == [rule, layer]:
            assert len(fields) == 5, line
            return fields
    raise AssertionError(f"no {rule} {layer} line in:\n{out}")


def tie_and_nplus(d):
    """A 1 x 1 um substrate tie and an N+ Activ box whose far edge is d um from it."""
    return {ACTIV: [(0, 0, 1, 1), (d, 0, 1 + d, 1)], PSD: [(-0.2, -0.2, 1.2, 1.2)]}


@pytest.mark.parametrize("d, ok", [(19.5, True), (20.5, False)])
def test_lu_b(tmp_path, d, ok):
    shapes = tie_and_nplus(d)
    # N+ Activ inside an NWell far away is an n tie, not LU.b's business
    shapes[ACTIV].append((60, 0, 61, 1))
    shapes[NWELL] = [(59, -1, 62, 2)]
    code, out = run(write_gds(tmp_path / "lu.gds", shapes))
    fields = row(out, "LU.b", "N+Activ")
    assert abs(float(fields[2]) - d) < 0.01, out
    assert fields[4] == ("pass" if ok else "fail:1"), out
    assert code == (0 if ok else 1), out


def test_lu_b_without_tie(tmp_path):
    code, out = run(write_gds(tmp_path / "lu.gds", {ACTIV: [(0, 0, 1, 1)]}))
    assert row(out, "LU.b", "N+Activ")[4] == "fail:1" and code == 1, out


def pair(width, gap, run, other=0.2, length=5.0):
    """A line `width` wide and `length` long, and above it a line `other` wide,
    `gap` away, facing it over `run`."""
    return [(0, 0, length, width), (1, width + gap, 1 + run, width + gap + other)]


def check(tmp_path, layer, boxes, rule, ok, measured=None):
    code, out = run(write_gds(tmp_path / "m.gds", {M[layer]: boxes}))
    fields = row(out, rule, layer)
    assert fields[4] == ("pass" if ok else "fail:1"), out
    if measured is not None:
        assert float(fields[2]) == pytest.approx(measured, abs=1e-6), out
    assert code == (0 if ok else 1), out


@pytest.mark.parametrize("gap, ok", [(0.21, False), (0.23, True)])
def test_metal1_space(tmp_path, gap, ok):
    check(tmp_path, "Metal1", pair(0.5, gap, 3.0), "M1.e", ok, measured=gap)


@pytest.mark.parametrize("width, ok", [(0.29, True), (0.31, False)])
def test_metal1_width_threshold(tmp_path, width, ok):
    check(tmp_path, "Metal1", pair(width, 0.2, 3.0), "M1.e", ok)


@pytest.mark.parametrize("run_um, ok", [(0.9, True), (1.1, False)])
def test_metal1_run_threshold(tmp_path, run_um, ok):
    check(tmp_path, "Metal1", pair(0.5, 0.2, run_um), "M1.e", ok)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("gap, ok", [(0.23, False), (0.25, True)])
def test_metaln_space(tmp_path, layer, gap, ok):
    check(tmp_path, layer, pair(0.5, gap, 3.0), "Mn.e", ok, measured=gap)


@pytest.mark.parametrize("width, ok", [(0.38, True), (0.40, False)])
def test_metaln_width_threshold(tmp_path, width, ok):
    check(tmp_path, "Metal2", pair(width, 0.22, 3.0), "Mn.e", ok)


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "Mn.f")])
@pytest.mark.parametrize("gap, ok", [(0.55, False), (0.65, True)])
def test_ten_micron_class(tmp_path, layer, rule, gap, ok):
    check(tmp_path, layer, pair(10.5, gap, 10.5, other=10.5, length=12.0), rule, ok, measured=gap)


@pytest.mark.parametrize("width, run_um, ok", [(9.9, 10.5, True), (10.5, 9.9, True), (10.5, 10.5, False)])
def test_ten_micron_thresholds(tmp_path, width, run_um, ok):
    check(tmp_path, "Metal2", pair(width, 0.55, run_um, other=width, length=12.0), "Mn.f", ok)


@pytest.mark.parametrize("gap, run_um, ok", [(4.9, 51.0, False), (5.1, 51.0, True), (4.9, 49.0, True)])
def test_topmetal2(tmp_path, gap, run_um, ok):
    check(tmp_path, "TopMetal2", pair(6.0, gap, run_um, other=6.0, length=53.0), "TM2.bR", ok)


def test_clean_file_lists_every_rule(tmp_path):
    shapes = tie_and_nplus(5.0)
    shapes[M["Metal1"]] = pair(0.5, 0.3, 3.0)
    code, out = run(write_gds(tmp_path / "ok.gds", shapes))
    lines = out.splitlines()
    rules = [line.split()[0] for line in lines if not line.startswith("#")][:-1]
    assert rules == ["LU.b"] + ["M1.e", "M1.f"] + ["Mn.e", "Mn.f"] * 4 + ["TM2.bR"], out
    assert lines[-1].startswith("rules: PASS") and code == 0, out


def test_missing_file(tmp_path):
    code, out = run(tmp_path / "nothere.gds")
    assert code == 2, out


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "full.gds", tie_and_nplus(5.0))
    data = open(path, "rb").read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    code, out = run(cut)
    assert code == 2, out


def test_not_gds(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("this is not a layout\n")
    code, out = run(bad)
    assert code == 2, out


def test_two_top_cells(tmp_path):
    code, out = run(write_gds(tmp_path / "two.gds", tie_and_nplus(5.0), tops=("a", "b")))
    assert code == 2, out


def test_empty_top_cell(tmp_path):
    code, out = run(write_gds(tmp_path / "empty.gds", {}))
    assert code == 2, out


def test_error_beats_a_good_file(tmp_path):
    good = write_gds(tmp_path / "ok.gds", tie_and_nplus(5.0))
    code, out = run(good, tmp_path / "nothere.gds")
    assert code == 2 and "rules: ERROR" in out.splitlines()[-1], out
