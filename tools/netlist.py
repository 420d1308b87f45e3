#!/usr/bin/env python3
"""Netlist one xschem leaf into a SPICE subcircuit."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path


def main():
    schematic, output = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    rcfile = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    output.parent.mkdir(parents=True, exist_ok=True)

    # xschem exits 1 with no netlist when HOME has no .xschem folder, so give it one of its own.
    with tempfile.TemporaryDirectory() as home:
        Path(home, ".xschem").mkdir()
        env = dict(os.environ, HOME=home, PDK="ihp-sg13g2")
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                   "--tcl", "set undo_type memory; set top_is_subckt 1",
                   "-o", str(output.parent), "-N", output.name, str(schematic)]
        done = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)

    text = output.read_text() if output.exists() else ""
    if done.returncode != 0 or f".subckt {schematic.stem} " not in text or ".ends" not in text:
        sys.exit(f"xschem failed on {schematic}:\n{done.stdout}{done.stderr}")
    if "sub!" in text:
        sys.exit(f"{schematic}: a resistor body is left on sub!, which ngspice would not join to vss")


if __name__ == "__main__":
    main()
