"""The headroom bench finds each device by its nets, in the schematic netlists and in a
netlist split into fingers the way an extraction writes them."""

from pathlib import Path

import pytest

from cavmix import headroom
from cavmix.devices import SimulationError

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["cavmix_gm", "cavmix_quad", "cavmix_load", "cavmix_lobuf", "cavmix_ifbuf", "cavmix_bias"]


def schematic_netlist():
    paths = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"run make netlist first: {missing}"
    return "\n".join(path.read_text() for path in paths)


def split_into_fingers(netlist, instance):
    """The device `instance` written as two fingers, the second with drain and source swapped."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == instance:
            lines.append(f"X900 {words[1]} {words[2]} {words[3]} {' '.join(words[4:])}")
            lines.append(f"X901 {words[3]} {words[2]} {words[1]} {' '.join(words[4:])}")
        else:
            lines.append(line)
    return "\n".join(lines)


def test_every_group_is_one_schematic_device():
    groups = headroom.find_groups(schematic_netlist())
    assert set(groups) == set(headroom.GROUPS)
    for name, devices in groups.items():
        assert len(devices) == 1, name
    assert groups["pair_p"][0].path == "n.xdut.xgm.xm1.nsg13_lv_nmos"
    assert groups["bias_mp5"][0].kind == "pmos"


def test_fingers_in_either_orientation_are_found():
    netlist = split_into_fingers(schematic_netlist(), "XM3")  # XM3 of the quad and the LO buffer
    groups = headroom.find_groups(netlist)
    assert sorted(device.path for device in groups["quad_3"]) == [
        "n.xdut.xquad.x900.nsg13_lv_nmos", "n.xdut.xquad.x901.nsg13_lv_nmos"]
    assert len(groups["tail"]) == 2
    assert len(groups["quad_1"]) == 1


def test_a_missing_block_fails():
    netlist = schematic_netlist().replace(".subckt cavmix_load", ".subckt cavmix_other")
    with pytest.raises(SimulationError, match="cavmix_load"):
        headroom.find_groups(netlist)


def test_a_miswired_device_fails():
    # the bleeder on out_n taking its gate from vdd: no device is left for bleed_n
    netlist = "\n".join(
        line.replace(" vbp vdd vdd", " vdd vdd vdd") if line.startswith("XM2 out_n") else line
        for line in schematic_netlist().splitlines())
    assert netlist != schematic_netlist()
    with pytest.raises(SimulationError, match="vbp"):
        headroom.find_groups(netlist)


def test_an_empty_netlist_fails():
    with pytest.raises(SimulationError):
        headroom.find_groups("")


# early and settled windows

def window_readings(early_quad, settled_quad, early_peak, settled_peak, early_error, settled_error):
    def reading(quad, peak, error):
        return {"quad_margin_v": quad, "bias_mp5_v": quad + 0.1, "lo_peak_v": peak,
                "pair_error_pct": error, "pair_ma": 2.0 * (1 + error / 100),
                "cs_v": 0.3 + quad, "rl_drop_v": 0.3 + peak, "bleeder_ma": 1.4 + quad}
    return {"early": reading(early_quad, early_peak, early_error),
            "settled": reading(settled_quad, settled_peak, settled_error)}


@pytest.mark.parametrize("early, settled", [((0.056, 1.10, 4.0), (0.051, 1.12, -6.0)),
                                            ((0.051, 1.12, -6.0), (0.056, 1.10, 4.0))],
                         ids=["settled_worse", "early_worse"])
def test_the_worse_window_is_kept(early, settled):
    readings = window_readings(early[0], settled[0], early[1], settled[1], early[2], settled[2])
    figures = headroom.worse(readings)
    assert figures["quad_margin_v"] == pytest.approx(0.051)
    assert figures["bias_mp5_v"] == pytest.approx(0.151)
    assert figures["lo_peak_v"] == pytest.approx(1.12)
    assert figures["pair_error_pct"] == pytest.approx(-6.0)
    assert figures["pair_ma"] == pytest.approx(1.88)
    assert figures["cs_v"] == pytest.approx(0.3 + settled[0])
    assert figures["rl_drop_v"] == pytest.approx(0.3 + settled[1])
    assert figures["bleeder_ma"] == pytest.approx(1.4 + settled[0])
    assert list(figures) == list(readings["early"])


def test_a_window_without_figures_fails():
    readings = window_readings(0.056, 0.051, 1.10, 1.12, 4.0, -6.0)
    readings["settled"] = {}
    with pytest.raises(SimulationError):
        headroom.worse(readings)


def test_an_unknown_figure_fails():
    readings = window_readings(0.056, 0.051, 1.10, 1.12, 4.0, -6.0)
    for values in readings.values():
        values["tail_ma"] = 3.2
    with pytest.raises(SimulationError, match="tail_ma"):
        headroom.worse(readings)


def test_echoed_lines_are_read_by_window():
    text = "quad_margin_v_early = 5.63e-02\nquad_margin_v_settled = 5.07e-02\n" \
           "bias_mp5_v_settled = 0.12\npair_p_0_early       =  1.2e-01 at=  3.0e-08\n"
    readings = headroom.read_windows(text)
    assert readings == {"early": {"quad_margin_v": 0.0563},
                        "settled": {"quad_margin_v": 0.0507, "bias_mp5_v": 0.12}}


def test_the_deck_reads_every_group_in_both_windows():
    groups = headroom.find_groups(schematic_netlist())
    text = headroom.deck(Path("header.spice"), Path("cells.spice"), groups)
    assert f".tran 1p {headroom.STOP} 0 1p" in text
    for window, (start, stop) in headroom.WINDOWS.items():
        for name in groups:
            assert f"meas tran {name}_0_{window} min {name}_0_m from={start} to={stop}" in text
        assert f'echo "quad_margin_v_{window} = $&quad_margin_v_{window}"' in text
    assert float(headroom.WINDOWS["settled"][1].rstrip("n")) <= float(headroom.STOP.rstrip("n"))
