"""tools/merge_fingers.py on small extracted netlists written here."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "merge_fingers.py"

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.53p ps=3.53u w=2u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.53p ps=3.53u w=2u l=0.13u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.53p ps=3.53u w=4u l=0.13u pre_layout=0
X4 a b vss cap_cmim l=10u w=10u
Cw0 a vss 1.5e-15
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "extracted.spice"
    source.write_text(text)
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)
    return done, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv_nmos" in words:
            found[words[0]] = (words[1:4], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_become_one_multiplied_device(tmp_path):
    done, target = run(tmp_path, EXTRACTED)
    assert done.returncode == 0, done.stderr
    assert "4 fingers into 3 devices" in done.stdout
    merged = devices(target)
    nets, params = merged["X0"]
    assert nets == ["a", "g", "vss"] and params["m"] == "2" and params["w"] == "2u"
    # X1 runs the other way: its as (0.38p) lands on a, its ad (0.38p) on vss
    assert float(params["ad"]) == pytest.approx((0.38e-12 + 0.38e-12) / 2)
    assert float(params["as"]) == pytest.approx((0.53e-12 + 0.38e-12) / 2)
    assert float(params["ps"]) == pytest.approx((3.53e-6 + 2.38e-6) / 2)


def test_other_nets_or_widths_stay_apart(tmp_path):
    _, target = run(tmp_path, EXTRACTED)
    merged = devices(target)
    assert merged["X2"][0] == ["b", "g", "vss"] and merged["X2"][1]["m"] == "1"
    assert merged["X3"][1]["w"] == "4u" and merged["X3"][1]["m"] == "1"


def test_other_lines_pass_through(tmp_path):
    _, target = run(tmp_path, EXTRACTED)
    text = target.read_text()
    assert "X4 a b vss cap_cmim l=10u w=10u" in text
    assert "Cw0 a vss 1.5e-15" in text
    assert ".ends cell" in text


def test_a_multiplied_device_is_refused(tmp_path):
    done, _ = run(tmp_path, EXTRACTED.replace("pre_layout=0\nX1", "pre_layout=0 m=2\nX1"))
    assert done.returncode != 0


def test_a_garbled_number_is_refused(tmp_path):
    done, _ = run(tmp_path, EXTRACTED.replace("ad=0.38p pd=2.38u as=0.38p", "ad=0.38q pd=2.38u as=0.38p"))
    assert done.returncode != 0


def test_a_file_with_no_subcircuit_is_refused(tmp_path):
    done, _ = run(tmp_path, "* nothing here\n")
    assert done.returncode != 0


def test_a_missing_file_is_refused(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
