"""Merge the per-finger MOS devices of an extracted netlist into one multiplied device each.

Magic extracts every gate finger of a drawn block as its own device, so the
drawn core has some 900 PSP instances where the schematic has 30, and each
transient runs about fifteen times longer. Fingers that share gate, bulk,
model, width, length and the same two channel nets are parallel, and become
one finger-sized device with m equal to their count and, at each channel net,
the mean junction area and perimeter of the fingers' ends on that net. The
kit's model multiplies every charge by m and scales its mismatch with m, so
the device is the same fingers, drawn alike. Summing the fingers into one
wide device with ng instead is not the same: the kit divides the gate's outer
fringe capacitance by ng, which took about a third off the gate capacitance
and gave 0.4 dB more gain than the fingers. Capacitors, resistors and every
other line pass through unchanged.

Usage: python3 tools/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SIZE.get(match.group(2), 1.0)


def merge(lines):
    """The netlist with parallel fingers merged, in the order of each group's first finger."""
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if set(params) - {"w", "l", "ad", "as", "pd", "ps", "pre_layout", "ng", "m"}:
            raise ValueError(f"unexpected parameter in {line.strip()!r}")
        if params.get("m", "1") != "1":
            raise ValueError(f"a multiplied device cannot be merged: {line.strip()!r}")
        key = (model, gate, bulk, params["w"], params["l"], params.get("ng", "1"),
               params.get("pre_layout", "0"), frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, source), "m": 0,
                           "area": {drain: 0.0, source: 0.0}, "perim": {drain: 0.0, source: 0.0}}
            out.append(key)
        group = groups[key]
        group["m"] += 1
        group["area"][drain] += number(params.get("ad", "0"))
        group["perim"][drain] += number(params.get("pd", "0"))
        group["area"][source] += number(params.get("as", "0"))
        group["perim"][source] += number(params.get("ps", "0"))
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        model, gate, bulk, width, length, fingers, pre_layout = item[:7]
        drain, source = group["nets"]
        count = group["m"]
        if drain == source:
            # a dummy with both ends on one net holds each end's area once
            count *= 2
        text.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} w={width} l={length}"
            f" ng={fingers} m={group['m']} ad={group['area'][drain] / count:.6g}"
            f" pd={group['perim'][drain] / count:.6g} as={group['area'][source] / count:.6g}"
            f" ps={group['perim'][source] / count:.6g} pre_layout={pre_layout}\n")
    return text, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    lines = []
    with open(argv[1]) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] = lines[-1].rstrip("\n") + " " + line[1:]
            else:
                lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{argv[1]}: no subcircuit")
    fingers = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS)
    text, devices = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by tools/merge_fingers.py from {argv[1]}\n")
        handle.writelines(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
