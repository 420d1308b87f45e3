"""The noise bench's synthetic ngspice raw files, written by the tests into a temporary folder."""

import math
from pathlib import Path

COMMAND = "Command: written by tests/cases/noise_cases.py"


def raw(title, plot, flags, variables, rows, format_value):
    lines = [f"Title: {title}", "Date: none", COMMAND, f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(variables)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{format_value(row[0])}")
        lines += [f"\t{format_value(value)}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def noise_phase():
    # device totals, with a component vector and a name with spaces that must be passed over
    variables = [("frequency", "frequency"), ("inoise_spectrum", "current-density")]
    variables += [(name, "voltage-density") for name in (
        "onoise_n.xdut.xquad.x0.nsg13_lv_nmos", "onoise_n.xdut.xquad.x0.nsg13_lv_nmos_idid",
        "onoise_n.xlo_net_n.nr1", "onoise_n.xlo_net_n.nr1_body 1/f noise", "onoise_n.xlo_net_p.nr1",
        "onoise_rif", "onoise_rrf_n", "onoise_rrf_n_thermal", "onoise_rrf_p", "onoise_spectrum")]
    rows = []
    for scale, frequency in ((1, 20e6), (2, 40e6)):
        quad, lo_net, load, source = 3e-9 * scale, 1e-9 * scale, 1e-9 * scale, 2e-9 * scale
        total = math.sqrt(quad ** 2 + 2 * lo_net ** 2 + load ** 2 + 2 * source ** 2)
        rows.append([frequency, total / 2.5, quad, 0.9 * quad, lo_net, 0.1 * lo_net, lo_net, load,
                     source, source, source, total])
    title = ("synthetic phase: quad 3 nV, source 2 nV a side, LO nets and IF load 1 nV, "
             "doubled at 40 MHz")
    return raw(title, "Noise Spectral Density Curves", "real", variables, rows,
               lambda value: f"{value:.15e}")


def ac_phase():
    variables = [("frequency", "frequency")] + [
        (f"v({node})", "voltage") for node in ("if_p", "if_n", "port_p", "port_n")]
    row = [20e6, 1.9 - 0.5j, -0.1 + 0.5j, 0.25, -0.25]
    rows = [row, [40e6] + row[1:]]
    title = "synthetic phase: output 2 - 1j and port 0.5 per volt of differential EMF"
    return raw(title, "AC Analysis", "complex", variables, rows,
               lambda value: f"{complex(value).real:.15e},{complex(value).imag:.15e}")


def write(folder):
    folder = Path(folder)
    noise = noise_phase()
    (folder / "noise_phase.raw").write_text(noise)
    (folder / "ac_phase.raw").write_text(ac_phase())

    # cut inside the second point
    cut = noise.index("\n 1\t") + 1
    truncated = noise[:cut] + " 1\t4.000000000000000e+07\n\t3.5e-09\n"
    (folder / "noise_phase_truncated.raw").write_text(truncated)
    return folder
