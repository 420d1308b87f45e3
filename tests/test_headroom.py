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
