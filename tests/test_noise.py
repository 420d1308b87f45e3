"""The noise bench: rppd's noise in .noise, and the bench's reading and averaging."""

import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from cavmix import noise
from cavmix.devices import SimulationError, _spiceinit, run_in_folder, run_ngspice
from cavmix.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("noise_cases", Path(__file__).resolve().parent / "cases" / "noise_cases.py")
noise_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_cases)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return noise_cases.write(tmp_path_factory.mktemp("noise_cases"))

LEAVES = ["cavmix_gm", "cavmix_quad", "cavmix_load", "cavmix_lobuf", "cavmix_ifbuf", "cavmix_bias"]
INSTANCES = {"xgm": "cavmix_gm", "xquad": "cavmix_quad", "xload": "cavmix_load",
             "xifbuf": "cavmix_ifbuf", "xbias": "cavmix_bias"}
SOURCE_EMF = 4 * noise.BOLTZMANN * noise.REFERENCE_TEMPERATURE * noise.SOURCE_OHMS

QUAD = """.subckt cavmix_quad cs_p cs_n lo_qp lo_qn out_p out_n vss
X0 cs_n lo_qn out_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=32
Cw0 cs_n cs_p 7.9e-15
.ends cavmix_quad
"""


# rppd in .noise

def test_rppd_gives_4ktr():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    deck = f"""rppd thermal noise against 4kTR, typical
.lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
iin 0 a dc 1u ac 1
xr a 0 0 rppd w=4e-6 l=3.9e-6 m=1 b=0
.control
set filetype=ascii
op
write op.raw v(a)
noise v(a) iin lin 4 20meg 80meg 1
setplot previous
write noise.raw all
.endc
.end
"""
    texts = run_ngspice(deck, ["op.raw", "noise.raw"])
    ohms = noise.read_raw(texts["op.raw"]).vectors["v(a)"][0] / 1e-6
    assert 240 < ohms < 300
    plot = noise.read_raw(texts["noise.raw"])
    expected = 4 * noise.BOLTZMANN * (27 + noise.ZERO_CELSIUS) * ohms
    np.testing.assert_allclose(plot.vectors["onoise_spectrum"] ** 2, expected, rtol=0.03)
    np.testing.assert_allclose(plot.vectors["onoise_n.xr.nr1"], plot.vectors["onoise_spectrum"])


# raw files

def test_noise_raw_is_read(cases):
    plot = noise.load_raw(cases / "noise_phase.raw")
    assert plot.name == "Noise Spectral Density Curves"
    np.testing.assert_allclose(plot.vectors["frequency"], [20e6, 40e6])
    np.testing.assert_allclose(plot.vectors["onoise_spectrum"], np.sqrt([20e-18, 80e-18]))
    assert plot.vectors["onoise_n.xlo_net_n.nr1_body 1/f noise"][0] == pytest.approx(1e-10)


def test_ac_raw_is_complex(cases):
    plot = noise.load_raw(cases / "ac_phase.raw")
    output = plot.vectors["v(if_p)"] - plot.vectors["v(if_n)"]
    np.testing.assert_allclose(output, [2 - 1j, 2 - 1j])


def test_truncated_raw_fails(cases):
    with pytest.raises(NoiseError, match="values"):
        noise.load_raw(cases / "noise_phase_truncated.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(NoiseError, match="missing"):
        noise.load_raw(tmp_path / "noise_00.raw")


def test_garbled_value_fails(cases):
    text = (cases / "noise_phase.raw").read_text().replace("3.000000000000000e-09", "3.0e-09x", 1)
    with pytest.raises(NoiseError):
        noise.read_raw(text)


def test_raw_without_header_fails():
    with pytest.raises(NoiseError, match="header"):
        noise.read_raw("Variables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1e6\n")


# contributors

def test_contributors_add_up(cases):
    vectors = noise.noise_vectors(QUAD, {"xquad": "cavmix_quad"})
    parts = noise.contributions(noise.load_raw(cases / "noise_phase.raw"), vectors)
    np.testing.assert_allclose(parts["quad"], [9e-18, 36e-18])
    np.testing.assert_allclose(parts["source"], [8e-18, 32e-18])
    np.testing.assert_allclose(parts["lo_net"], [2e-18, 8e-18])
    np.testing.assert_allclose(parts["if_load"], [1e-18, 4e-18])
    assert not parts["gm"].any()


def test_a_device_without_its_vector_fails(cases):
    netlist = QUAD.replace("Cw0", "X1 cs_p lo_qp out_p vss sg13_lv_nmos w=2u l=0.13u\nCw0")
    vectors = noise.noise_vectors(netlist, {"xquad": "cavmix_quad"})
    with pytest.raises(NoiseError, match="x1"):
        noise.contributions(noise.load_raw(cases / "noise_phase.raw"), vectors)


def test_unassigned_noise_fails(cases):
    vectors = noise.noise_vectors(QUAD, {"xquad": "cavmix_quad"})
    del vectors["onoise_rif"]
    with pytest.raises(NoiseError, match="not assigned"):
        noise.contributions(noise.load_raw(cases / "noise_phase.raw"), vectors)


def test_every_schematic_device_has_a_contributor():
    paths = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
    assert all(path.is_file() for path in paths), "run make netlist first"
    vectors = noise.noise_vectors("\n".join(path.read_text() for path in paths), INSTANCES)
    assert vectors["onoise_n.xdut.xquad.xm1.nsg13_lv_nmos"] == "quad"
    assert vectors["onoise_n.xdut.xgm.xr1.nr1"] == "termination"
    assert vectors["onoise_n.xdut.xgm.xm1.nsg13_lv_nmos"] == "gm"
    assert vectors["onoise_n.xdut.xload.xr2.nr1"] == "rl"
    assert vectors["onoise_n.xdut.xload.xm2.nsg13_lv_pmos"] == "bleeders"
    assert vectors["onoise_n.xdut.xifbuf.xm1.nsg13_lv_nmos"] == "ifbuf"
    assert vectors["onoise_n.xdut.xifbuf.xm3.nsg13_lv_nmos"] == "ifbuf"
    assert not any(vector.startswith("onoise_n.xdut.xifbuf.xr") for vector in vectors)
    assert vectors["onoise_n.xdut.xbias.xmp0.nsg13_lv_pmos"] == "bias"
    assert not any(".xlobuf." in vector for vector in vectors)


def test_an_unknown_device_fails():
    with pytest.raises(NoiseError, match="x9"):
        noise.noise_vectors(QUAD.replace("Cw0", "X9 a b sg13_hv_nmos\nCw0"),
                            {"xquad": "cavmix_quad"})


# phases and the noise figure

def test_lo_phases_of_a_sine():
    period = 1 / noise.LO_FREQUENCY
    time = np.linspace(14e-9, 16e-9, 4001)
    plot = noise.Plot("tran", {
        "time": time,
        "v(xdut.lo_qp)": 0.9 + 0.25 * np.cos(2 * np.pi * time / period),
        "v(xdut.lo_qn)": 0.9 - 0.25 * np.cos(2 * np.pi * time / period),
    })
    phases = noise.lo_phases(plot)
    expected = 0.9 + 0.25 * np.cos(2 * np.pi * (noise.SETTLED / period + np.arange(16) / 16))
    np.testing.assert_allclose(phases["lo_qp"], expected, atol=2e-4)
    np.testing.assert_allclose(phases["lo_qn"], 1.8 - expected, atol=2e-4)


def test_a_drifting_lo_fails():
    period = 1 / noise.LO_FREQUENCY
    time = np.linspace(14e-9, 16e-9, 4001)
    # the gate bias still moving: 50 mV/ns, 21 mV in one LO period
    drifting = 0.9 + 0.05 * (time / 1e-9 - 15) + 0.25 * np.cos(2 * np.pi * time / period)
    plot = noise.Plot("tran", {"time": time, "v(xdut.lo_qp)": drifting,
                               "v(xdut.lo_qn)": 1.8 - drifting})
    with pytest.raises(NoiseError, match="not settled"):
        noise.lo_phases(plot)


def test_a_short_record_fails():
    time = np.linspace(14e-9, 15.2e-9, 100)
    plot = noise.Plot("tran", {"time": time, "v(xdut.lo_qp)": 0 * time, "v(xdut.lo_qn)": 0 * time})
    with pytest.raises(NoiseError, match="cover"):
        noise.lo_phases(plot)


def test_noise_figure_of_a_known_case():
    # gain 4 cos(phase) from the EMF: |G| = 2, and the source gives 4 kT0 R |H|^2 at each phase,
    # so its phase average is 8 kT0 R-units, exactly its converted part; the quad adds 24 more
    phase = 2 * np.pi * np.arange(16) / 16
    gains = (4 * np.cos(phase + 0.3) * np.exp(0.7j))[:, None] * np.ones(2)
    ports = np.full((16, 2), 0.5 + 0j)
    parts = {group: np.zeros((16, 2)) for group in noise.CONTRIBUTORS}
    parts["source"] = SOURCE_EMF * np.abs(gains) ** 2
    parts["quad"] = np.full((16, 2), 24 * SOURCE_EMF)
    result = noise.estimate([20e6, 40e6], gains, ports, parts)
    np.testing.assert_allclose(result["gain_db"], 20 * math.log10(2))
    np.testing.assert_allclose(result["gain_port_db"], 20 * math.log10(4))
    np.testing.assert_allclose(result["nf_db"], 10 * math.log10(4))
    printed = dict(noise.figures(result))
    assert printed["nf_dsb_db"] == pytest.approx(6.0206, abs=1e-4)
    assert printed["share_quad_pct"] == pytest.approx(75)
    assert "nf_dsb_20mhz_db" in printed


def test_source_noise_below_its_converted_part_fails():
    phase = 2 * np.pi * np.arange(16) / 16
    gains = (4 * np.cos(phase))[:, None] * np.ones(1)
    parts = {group: np.zeros((16, 1)) for group in noise.CONTRIBUTORS}
    parts["source"] = 0.5 * SOURCE_EMF * np.abs(gains) ** 2
    with pytest.raises(NoiseError, match="source"):
        noise.estimate([40e6], gains, np.full((16, 1), 0.5), parts)


def test_a_missing_phase_fails(tmp_path, cases):
    for name in ("noise_00.raw", "ac_00.raw"):
        source = "noise_phase.raw" if name.startswith("noise") else "ac_phase.raw"
        (tmp_path / name).write_text((cases / source).read_text())
    vectors = noise.noise_vectors(QUAD, {"xquad": "cavmix_quad"})
    frequency, gains, ports, parts = noise.phase_results(tmp_path, vectors, count=1)
    np.testing.assert_allclose(gains[0], [2 - 1j, 2 - 1j])
    np.testing.assert_allclose(ports[0], [0.5, 0.5])
    with pytest.raises(NoiseError, match="ac_01.raw is missing"):
        noise.phase_results(tmp_path, vectors, count=2)


def test_a_deck_that_writes_nothing_fails(tmp_path):
    deck = "no output\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\n.endc\n.end\n"
    (tmp_path / ".spiceinit").write_text(_spiceinit())
    with pytest.raises(SimulationError, match="wrote no noise_00.raw"):
        run_in_folder(tmp_path, "empty", deck, ["noise_00.raw"])


# the frozen decks' sources

def test_frozen_top_has_no_lo_buffer():
    top = noise.frozen_top((ROOT / "spice" / "cavmix.spice").read_text())
    assert top.splitlines()[0].split()[1:] == [
        "cavmix_frozen", "vdd", "vss", "ibias", "rf_p", "rf_n", "lo_qp", "lo_qn", "if_p", "if_n"]
    assert "xlobuf" not in top and " lo_p " not in top
    assert "xw_lo_qp_top" in top and "xquad" in top


def test_frozen_fixture_keeps_the_rf_port_and_if_load():
    fixture = noise.frozen_fixture((ROOT / "benches" / "mixer.inc").read_text(), 85.0)
    assert "vlo_p" not in fixture and "clo_n" not in fixture
    assert "rrf_p rf_src_p rf_blk_p 50 dtemp=-68.1500" in fixture
    assert "crf_n rf_blk_n port_n {dc_block}" in fixture
    assert "rif if_p if_n 10k" in fixture


def test_a_fixture_without_its_port_resistors_fails():
    text = (ROOT / "benches" / "mixer.inc").read_text().replace("rrf_n ", "rrf_x ")
    with pytest.raises(NoiseError, match="rrf_n"):
        noise.frozen_fixture(text, 27.0)
