"""The common-source wire load that the sizing run takes: the top level's estimates, and the
extraction of each drawn block whose estimate has left the top level."""

import pytest

from cavmix import devices

TOP = """* top
xw_cs_p_gm     cs_p  vss cparasitic c=6f
xw_cs_n_gm     cs_n  vss cparasitic c=6f
xw_cs_p_top    cs_p  vss cparasitic c=4f
xw_cs_n_top    cs_n  vss cparasitic c=4f
"""

QUAD = """* cavmix_quad, extracted
.subckt cavmix_quad cs_p cs_n lo_qp lo_qn out_p out_n vss
Cw0 cs_n cs_p 8e-15
Cw1 cs_p out_p 12e-15
Cw2 cs_n out_n 12e-15
Cw3 cs_p vss 6e-15
Cw4 cs_n vss 5e-15
Cw5 lo_qp out_p 16e-15
.ends cavmix_quad
"""


def test_estimates_and_extraction_add_up(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    (tmp_path / "cavmix_quad.spice").write_text(QUAD)
    shares = devices.cs_wire(top, tmp_path)
    assert shares["gm"] == pytest.approx(6e-15)
    assert shares["top"] == pytest.approx(4e-15)
    # cs_p: 8 + 12 + 6 = 26 fF, cs_n: 8 + 12 + 5 = 25 fF; LO to out is not counted
    assert shares["quad extracted"] == pytest.approx(25.5e-15)


def test_a_drawn_block_without_its_extraction_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    with pytest.raises(ValueError, match="make layout"):
        devices.cs_wire(top, tmp_path)


def test_unequal_sides_fail(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    (tmp_path / "cavmix_quad.spice").write_text(QUAD.replace("Cw4 cs_n vss 5e-15", "Cw4 cs_n vss 50e-15"))
    with pytest.raises(ValueError, match="do not match"):
        devices.cs_wire(top, tmp_path)
