#!/usr/bin/env python3
"""The project's own measurement of two IHP SG13G2 rules on finished GDS files.

    python3 tools/rules.py build/gds/cavmix_quad.gds [more.gds ...]

On the flattened top cell of each GDS it measures

  LU.b   every part of N+ Activ in PWell lies within 20 um of a substrate tie;
  M1.e   Metal1 parts wider than 0.3 um keep 0.22 um to a neighbour over a run > 1 um;
  Mn.e   the same on Metal2..Metal5 with 0.39 um width and 0.24 um space;
  M1.f / Mn.f   0.6 um where both the width and the run exceed 10 um;
  TM2.bR TopMetal2 parts wider than 5 um keep 5 um over a run > 50 um.

Layer numbers are those of the kit's sg13g2.lyp and its DRC deck's layers_def.drc,
rule values those of rule_decks/sg13g2_tech_default.json.

Output, per GDS: a '# file (top cell)' header, then lines
    rule layer measured limit verdict
(distances in um; verdict 'pass' or 'fail:N' with N violating shapes or
marker pairs), and a last summary line.  Exit 0 when every rule was measured
and met, 1 on any violation, 2 when a file is missing, unreadable, not GDS,
has no or more than one top cell, or an empty top cell.
"""

import math
import os
import sys

import klayout.db as kdb

# (layer, datatype), per the kit's layer properties file
ACTIV = (1, 0)
GATPOLY = (5, 0)  # read for reference only: the kit counts the channel as N+ Activ too
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = [  # name, layer, wide-line class (width, space, run), rule prefix
    ("Metal1", (8, 0), 0.30, 0.22, "M1"),
    ("Metal2", (10, 0), 0.39, 0.24, "Mn"),
    ("Metal3", (30, 0), 0.39, 0.24, "Mn"),
    ("Metal4", (50, 0), 0.39, 0.24, "Mn"),
    ("Metal5", (67, 0), 0.39, 0.24, "Mn"),
]
TOPMETAL2 = (134, 0)

LU_B = 20.0          # um, max distance from N+ Activ in PWell to a substrate tie
E_RUN = 1.0          # um, parallel run above which the .e rules apply
F_WIDTH, F_RUN, F_SPACE = 10.0, 10.0, 0.6
TM2_WIDTH, TM2_RUN, TM2_SPACE = 5.0, 50.0, 5.0

CIRCLE_POINTS = 512  # vertices of the disc used to dilate ties (see lu_b)


class GdsError(Exception):
    """The file cannot be measured; the run must fail with exit 2."""


def load(path):
    if not os.path.isfile(path):
        raise GdsError("missing file")
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as exc:
        raise GdsError(f"unreadable: {exc}")
    # every GDSII stream opens with a 6-byte HEADER record (length 6, type 0x00, data 0x02)
    if head != b"\x00\x06\x00\x02":
        raise GdsError("not a GDSII stream")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # the reader raises RuntimeError on truncated or bad records
        raise GdsError("unreadable GDS: " + str(exc).splitlines()[0])
    tops = list(layout.top_cells())
    if not tops:
        raise GdsError("no top cell")
    if len(tops) > 1:
        raise GdsError("more than one top cell: " + " ".join(sorted(c.name for c in tops)))
    top = tops[0]
    if top.dbbox().empty():
        raise GdsError(f"top cell {top.name} is empty")
    return layout, top


def region(layout, top, ld):
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return kdb.Region()
    reg = kdb.Region(top.begin_shapes_rec(li))  # flattened
    reg.merge()
    return reg


def dbu_of(layout, um):
    return int(round(um / layout.dbu))


def disc(r):
    """A polygon with its vertices on the circle of radius r (dbu): it lies inside
    the true disc, so a dilation with it never reaches farther than r."""
    pts = []
    for i in range(CIRCLE_POINTS):
        a = 2 * math.pi * i / CIRCLE_POINTS
        # int() rounds toward the centre, so every vertex stays on or inside the circle
        pts.append(kdb.Point(int(r * math.cos(a)), int(r * math.sin(a))))
    return kdb.Polygon(pts)


def dilate(reg, r):
    if r <= 0:
        return reg.dup()
    out = reg.minkowski_sum(disc(r))
    out.merge()
    return out


def lu_b(layout, top):
    """LU.b as the kit's deck derives its layers: PWell is the extent less NWell,
    PWell:block and the DigiSub outline; N+ Activ is Activ under neither pSD nor
    nSD:block (the channel counts too, as in the deck); a tie is Activ under pSD
    in PWell. Any part of N+ farther than 20 um from every tie fails (the deck
    flags whole shapes). The worst distance is the least radius of discs around
    the ties that covers all N+, by bisection to 2 dbu; the 512-gon disc lies
    inside the circle, so the reach is short by under 1 nm."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    pwb = region(layout, top, PWELL_BLOCK)
    digisub = region(layout, top, DIGISUB)
    chip = kdb.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - pwb - nwell - digisub_gap
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    nplus.merge()
    ties.merge()
    limit = dbu_of(layout, LU_B)
    if nplus.is_empty():
        return "none", 0
    if ties.is_empty():
        return "inf", nplus.count()
    outside = nplus - dilate(ties, limit)
    violators = nplus.interacting(outside).count() if not outside.is_empty() else 0
    # bisection for the worst distance: uncovered(r) shrinks as r grows
    if outside.is_empty():
        lo, hi, rest = 0, limit, nplus
    else:
        box = nplus.bbox() + ties.bbox()
        lo, hi, rest = limit, int(math.hypot(box.width(), box.height())) + 2, outside
    while hi - lo > 2:
        mid = (lo + hi) // 2
        left = rest - dilate(ties, mid)
        if left.is_empty():
            hi = mid
        else:
            lo, rest = mid, left
    return f"{hi * layout.dbu:.3f}", violators


def wide_space(layout, metal, width, space, run):
    """Least space between a part of `metal` wider than `width` and any metal
    facing it over a run longer than `run`, and the count of such facings under
    `space`. The wide part is the layer opened by width/2 (a line of exactly
    `width` vanishes: the rule says wider than). Facings come from a projection
    space and notch check on the whole layer; a pair counts when one of its edges
    runs along a wide part for more than `run`. Edges at 90 degrees or more to
    each other are not paired: corner spacing is the plain space rule's."""
    if metal.is_empty():
        return "none", 0
    half = dbu_of(layout, width) // 2
    wide = metal.sized(-half).sized(half) & metal
    wide.merge()
    if wide.is_empty():
        return "none", 0
    wide_edges = wide.edges()
    wide_edges.merge()
    probe = 2 * dbu_of(layout, space)
    run_dbu = dbu_of(layout, run)
    limit = dbu_of(layout, space)
    pairs = metal.space_check(probe, False, kdb.Region.Projection, None, None, None)
    near = wide_edges.interacting(pairs.edges()) if not pairs.is_empty() else kdb.Edges()
    least = None
    bad = 0
    for pair in pairs.each():
        stretch = 0
        for edge in (pair.first, pair.second):
            on_wide = kdb.Edges([edge]) & near
            on_wide.merge()
            for piece in on_wide.each():
                stretch = max(stretch, piece.length())
        if stretch <= run_dbu:
            continue
        d = pair.distance()
        least = d if least is None else min(least, d)
        if d < limit:
            bad += 1
    if least is None:
        return f">={probe * layout.dbu:.3f}", 0
    return f"{least * layout.dbu:.3f}", bad


def measure(path):
    """Returns the lines for one GDS and whether all rules were met."""
    layout, top = load(path)
    rows = []
    worst, n = lu_b(layout, top)
    rows.append(("LU.b", "N+Activ", worst, LU_B, n))
    for name, ld, width, space, prefix in METALS:
        metal = region(layout, top, ld)
        least, n = wide_space(layout, metal, width, space, E_RUN)
        rows.append((prefix + ".e", name, least, space, n))
        least, n = wide_space(layout, metal, F_WIDTH, F_SPACE, F_RUN)
        rows.append((prefix + ".f", name, least, F_SPACE, n))
    least, n = wide_space(layout, region(layout, top, TOPMETAL2), TM2_WIDTH, TM2_SPACE, TM2_RUN)
    rows.append(("TM2.bR", "TopMetal2", least, TM2_SPACE, n))
    lines = [f"# {path} ({top.name})"]
    ok = True
    for rule, layer, measured, limit, n in rows:
        verdict = "pass" if n == 0 else f"fail:{n}"
        ok = ok and n == 0
        lines.append(f"{rule} {layer} {measured} {limit:.3f} {verdict}")
    return lines, ok


def main(argv):
    if not argv:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        print("rules: ERROR no GDS given")
        return 2
    errors = violations = 0
    for path in argv:
        try:
            lines, ok = measure(path)
        except GdsError as exc:
            print(f"# {path}")
            print(f"error {path} - - {exc}")
            errors += 1
            continue
        print("\n".join(lines), flush=True)
        violations += 0 if ok else 1
    if errors:
        print(f"rules: ERROR {errors} of {len(argv)} GDS could not be measured")
        return 2
    if violations:
        print(f"rules: FAIL {violations} of {len(argv)} GDS break a rule")
        return 1
    print(f"rules: PASS {len(argv)} GDS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
