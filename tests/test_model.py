import os

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import math
from pathlib import Path

import numpy as np
import pytest

from cavmix import model, series, tones
from cavmix.devices import SimulationError, _spiceinit

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def flat():
    return model.flatten(model.parse_cells((CASES / "model_cells.spice").read_text()))


def test_flatten_names_nets_as_the_top_level(flat):
    names = {(parent, instance.name): instance.nodes for _, parent, instance in flat}
    assert names[("cavmix_gm", "X1")] == ["vss", "rf_p", "cs_p", "vss"]
    assert names[("cavmix_ifbuf", "XM1")] == ["vdd", "out_p", "if_p", "vss"]
    assert names[("cavmix", "xw_cs_p_top")] == ["cs_p", "vss"]
    assert names[("cavmix_bias", "XR2")] == ["xbias.bpdrain", "vbp", "vss"]
    assert names[("cavmix_gm", "Cw13")] == ["cs_p", "rf_p"]


def test_roles_are_found_by_their_nets(flat):
    # extraction may swap drain and source, and a block may come as several merged devices
    assert [instance.name for instance in model.mos_role(flat, "pair")] == ["X1"]
    switches = model.mos_role(flat, "switch")
    assert [instance.name for instance in switches] == ["X0", "X1"]
    assert sum(model.multiplier(instance) for instance in switches) == 32
    assert [instance.name for instance in model.mos_role(flat, "follower")] == ["XM1"]
    assert model.unit_parameters(model.mos_role(flat, "sink")[0]) == "w=400u l=1u ng=100 m=1"
    assert model.mos_role(flat, "replica")[0].nodes == ["xbias.bpdrain", "vbp", "vdd", "vdd"]
    assert model.mos_role(flat, "replica cascode")[0].nodes == ["vbp", "vgq", "xbias.bmid", "vss"]
    assert model.mos_role(flat, "replica source")[0].nodes == ["vbp", "xbias.pfix", "vdd", "vdd"]


def words(instance):
    return dict(word.split("=") for word in model.unit_parameters(instance).split())


def test_a_turned_finger_takes_its_junctions_by_net(flat):
    # X0 is drawn with its drain on cs_p, X1 with its drain on out_p; the role's drain is out_p
    switches = model.mos_role(flat, "switch")
    assert [instance.nodes for instance in switches] == [["out_p", "lo_qp", "cs_p", "vss"]] * 2
    assert words(switches[0]) == words(switches[1]) == {
        "w": "2u", "l": "0.13u", "ng": "1", "m": "1", "ad": "5.3e-13", "pd": "3.53e-06", "as": "3.8e-13",
        "ps": "2.38e-06", "pre_layout": "0"}
    pair = model.mos_role(flat, "pair")[0]
    assert pair.nodes == ["cs_p", "rf_p", "vss", "vss"]


def test_a_turned_finger_gives_the_same_capacitance_by_net(flat, tmp_path):
    (tmp_path / ".spiceinit").write_text(_spiceinit())
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 27\n")
    drawn = {instance.name: instance for _, parent, instance in flat if parent == "cavmix_quad"}
    turned = {instance.name: instance for instance in model.mos_role(flat, "switch")}

    # a conducting switch: gate 1.1 V, out_p 0.9 V, cs_p 0.3 V
    levels = ("nmos", 1.1, 0.9, 0.3, 0.0)
    caps = model.device_capacitance(tmp_path, header, {
        "X0": (turned["X0"], *levels), "X1": (turned["X1"], *levels), "X0 as drawn": (drawn["X0"], *levels)})
    for side in (model.source_side, model.drain_side):
        assert side(caps["X0"]) == pytest.approx(side(caps["X1"]), rel=1e-6)

    # in the drawn order the out end's junction, the larger one, would land on cs_p
    assert caps["X0 as drawn"]["cjs"] > 1.2 * caps["X0"]["cjs"]
    assert caps["X0 as drawn"]["cjd"] < 0.8 * caps["X0"]["cjd"]


def test_a_missing_role_fails(flat):
    without = [entry for entry in flat if entry[2].name != "XM3"]
    with pytest.raises(SimulationError):
        model.mos_role(without, "sink")


def test_lo_waveform_from_its_harmonics():
    lo = model.LoRun(means={"lo_qp": 0.87}, harmonics={"lo_qp": [(0.28, 0.5), (0.0, 0.0), (0.017, -1.0)]},
                     match=0.5)
    phase = np.linspace(0.0, 2.0 * np.pi, 64, endpoint=False)
    expected = 0.87 + 0.28 * np.cos(phase + 0.5) + 0.017 * np.cos(3 * phase - 1.0)
    assert np.allclose(lo.waveform("lo_qp", phase), expected)


def resistor_pair(resistance, capacitance, points=16):
    terminal, element = series.Terminal, series.Element
    elements = [element(f"r{node}", "load", series.Resistor(resistance), terminal(), terminal(node=node),
                        terminal(held=0.0)) for node in (0, 1)]
    return series.PeriodicNetwork(["a", "b"], np.diag([capacitance, capacitance]), elements, points=points)


def test_noise_of_two_resistors():
    # each resistor's own noise current 4kT/R across it gives 4kTR/(1 + (w R C)^2) at its node;
    # nothing is pumped, so nothing folds from the LO harmonics
    resistance, capacitance, frequency = 1e3, 1e-12, 40e6
    network = resistor_pair(resistance, capacitance)
    thermal = 4.0 * model.BOLTZMANN * 300.0
    injections = [network.element_injection(index, thermal / resistance) for index in (0, 1)]
    orders, folded = network.noise_folding(frequency, injections, (0, 1), harmonics=3)
    expected = thermal * resistance / (1.0 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
    for powers in folded:
        assert powers[orders == 0][0] == pytest.approx(expected, rel=1e-9)
        assert np.all(powers[orders != 0] < 1e-12 * expected)


def test_noise_of_a_pumped_resistor_folds():
    # a conductance switched by the LO between two values folds noise from the LO harmonics
    terminal, element = series.Terminal, series.Element
    points = 32
    phase = 2.0 * np.pi * np.arange(points) / points

    class Pumped:
        def __call__(self, gate, drain, source):
            conductance = 1e-3 * (1.5 + np.cos(phase))
            first = np.zeros((points, 3))
            first[:, 1], first[:, 2] = conductance, -conductance
            return (conductance * (drain - source), first, np.zeros((points, 3, 3)), np.zeros((points, 3, 3, 3)))

    elements = [element("pumped", "load", Pumped(), terminal(), terminal(node=0), terminal(held=0.0)),
                element("fixed", "load", series.Resistor(1e3), terminal(), terminal(node=1), terminal(held=0.0))]
    network = series.PeriodicNetwork(["a", "b"], np.diag([1e-15, 1e-15]), elements, points=points)
    orders, folded = network.noise_folding(40e6, [network.element_injection(1, 1.0)], (0, 1), harmonics=2)
    assert folded[0][orders == 0][0] == pytest.approx(1e6, rel=1e-3)
    orders, folded = network.noise_folding(40e6, [network.element_injection(0, 1.0)], (0, 1), harmonics=2)
    assert folded[0][orders == 1][0] > 1e-2 * folded[0][orders == 0][0]


def test_maps_record(tmp_path, capsys):
    from cavmix import maps
    import argparse
    import json

    model_runs = tmp_path / "maps" / "spec" / "maps"
    twotone_runs = tmp_path / "twotone" / "spec" / "twotone"
    values = {"lo_mv": [500.0, 600.0, 700.0], "iip3_dbm": [5.0, 5.3, 5.1], "gain_db": [8.2, 8.6, 8.8],
              "delivered_mv": 562.2, "optimum_mv": 619.6, "optimum_inside": True, "iip3_at_optimum_dbm": 5.37,
              "iip3_dbm_at_delivered": 5.29, "pair_ma": 2.055, "c_cs_ff": 230.4}
    for reference in ("80u", "100u"):
        folder = model_runs / f"slow_cold_iref_{reference}"
        folder.mkdir(parents=True)
        (folder / "maps.json").write_text(json.dumps(values))
    (twotone_runs / "slow_cold_iref_100u").mkdir(parents=True)
    (twotone_runs / "slow_cold_iref_100u" / "post.log").write_text("gain_db = 9.1\niip3_dbm = 3.778\n")
    log = tmp_path / "maps.txt"
    log.write_text("Not a sign-off. Schematic of cavmix_lobuf; runs in x\n")
    arguments = argparse.Namespace(status=0, log=str(log), model=str(tmp_path / "maps"),
                                   twotone=str(tmp_path / "twotone"))
    assert maps.record(arguments) == 0
    text = capsys.readouterr().out
    assert "| slow_cold | 80 | 2.055 | 5.29 | - |" in text
    assert "| slow_cold | 100 | 2.055 | 5.29 | 3.78 |" in text
    assert "| slow_cold | 600.0 | 5.30 | 8.60 |" in text

    (model_runs / "slow_cold_iref_80u" / "maps.json").unlink()
    assert maps.record(arguments) == 1
    assert "slow_cold_iref_80u: no maps.json" in capsys.readouterr().out


def test_gain_is_referred_to_the_port():
    # 2.5 V at the IF per differential port volt on the weaker tone: 5 per volt on one gate
    result = series.Intermodulation(fundamental=(6.0 + 0.5j, 3.0 - 4.0j), third=(1e-3, 1e-3), gate_amplitude=0.0125)
    assert model.port_gain_db(result) == pytest.approx(20.0 * math.log10(2.5))


def test_transistor_figure_is_the_settled_reading():
    assert (model.SETTLED.start, model.SETTLED.length, model.SETTLED.drift_order) == (30e-9, 100e-9, 0)
    assert model.SETTLED.output == tones.PLANS["twotone"].output
