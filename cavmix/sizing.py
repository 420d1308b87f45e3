"""IIP3 maps of transconductor and quad over pair current, LO amplitude and quad width."""

import os

# one BLAS thread a process, because the map already runs on two
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse
import math
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cavmix import devices, series

WIDTHS_UM = (12, 16, 20, 24, 32, 40, 48, 56, 64)
CURRENTS = tuple(round(1.5e-3 + 0.1e-3 * step, 6) for step in range(11))
MAP_AMPLITUDES = tuple(round(0.2 + 0.05 * step, 3) for step in range(13))
SEARCH_TOP = 1.2
SEARCH_STEP = 0.025

QUICK_WIDTHS_UM = (12, 24, 48)
QUICK_CURRENTS = (1.5e-3, 2.0e-3, 2.5e-3)
QUICK_MAP_AMPLITUDES = tuple(round(0.2 + 0.1 * step, 3) for step in range(7))
QUICK_SEARCH_STEP = 0.05

FIT_CURRENT = 2.5e-3
NOMINAL_CURRENT = 2.0e-3
POINTS = 96
QUICK_POINTS = 64
FINAL_POINTS = 128

# LO fundamental at lo_qp - lo_qn, V peak differential, from the lobuf bench at typical with the
# drawn 64 um quad as its load (signoff run signoff/cavmix.toml, 2026-12-25: lo_q_mv = 562.63).
LO_DELIVERED = 0.563
LO_MEASURED_QUAD_UM = 64

# Other quad widths change the LO nets' load, about 290 fF each with the drawn quad (250 fF on
# the schematic, and 40 fF of extracted wiring, runs/extraction.md). We scale
# the delivered amplitude as a single pole at 1.5 f_LO with that load, the slowest pole that the
# buffer is allowed, so the scaling is pessimistic for wide quads until each width is measured.
LO_NET_LOAD = 290e-15
LO_POLE_RATIO = 1.5

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "runs" / "sizing.txt"

# choice rules
LO_LIMIT = 0.8
NEAR_OPTIMUM_DB = 0.5
MAX_SWITCHING_LOSS_DB = 1.5
BIAS_TOLERANCE = 0.10
TIE_DB = 0.5


@dataclass(frozen=True)
class DesignPoint:
    quad_width_um: float
    pair_current: float
    lo_amplitude: float


# The point that the schematics hold. The recorded typical run picks 1.6 mA at this width and LO;
# the schematics keep 2.0 mA for gain, and a run prints whether the two agree.
DESIGN = DesignPoint(quad_width_um=64, pair_current=2.0e-3, lo_amplitude=LO_DELIVERED)


def delivered_amplitude(measured, quad_gate, measured_quad_gate):
    """LO amplitude at the quad gates for a quad whose gate load differs from the measured one."""
    resistance = 1.0 / (2.0 * math.pi * LO_POLE_RATIO * series.LO_FREQUENCY * LO_NET_LOAD)

    def rolloff(load):
        return 1.0 / math.sqrt(1.0 + (2.0 * math.pi * series.LO_FREQUENCY * resistance * load) ** 2)

    load = LO_NET_LOAD + quad_gate - measured_quad_gate
    return measured * rolloff(load) / rolloff(LO_NET_LOAD)


# device fits and node capacitance at one corner

@dataclass
class CornerSetup:
    name: str
    section: str
    temperature: float
    transconductor: devices.DeviceFit
    switches: dict
    capacitance: dict
    gm_series: str

    def gm_device(self, source=None):
        """The transconductor as the fitted model or as its own sweep."""
        source = source or self.gm_series
        if source == "fit":
            return self.transconductor.fit
        if source == "sweep":
            return devices.SweepTable(self.transconductor.vgs, self.transconductor.current)
        raise ValueError(f"unknown transconductor series {source!r}")


def prepare(corner, widths, wire, gm_series="fit"):
    name, section, temperature = devices.corner_settings(corner)
    transconductor = devices.fit_device(devices.transconductor_geometry(), FIT_CURRENT, section, temperature)
    switches, capacitance = {}, {}
    for width in widths:
        switch = devices.fit_device(devices.switch_geometry(width), FIT_CURRENT, section, temperature)
        switches[width] = switch
        capacitance[width] = devices.common_source_capacitance(
            transconductor, switch, NOMINAL_CURRENT, wire, section, temperature)
    return CornerSetup(name, section, temperature, transconductor, switches, capacitance, gm_series)


def switching_loss_db(pair):
    """Conversion of the pair against hard switching, whose first Fourier term is 2/pi."""
    return 20.0 * math.log10(abs(pair.y1(series.TONES[0])) * math.pi / 2.0)


def evaluate(gm_device, switch_device, current, amplitude, capacitance, points, parts="all"):
    gm = series.transconductor_series(gm_device, current)
    pair = series.SwitchingPair(switch_device, current, amplitude, capacitance, points=points)
    return series.cascade(gm, pair, parts=parts).iip3_dbm, switching_loss_db(pair)


# one row of the map: a width and a pair current, every LO amplitude

@dataclass
class Row:
    width: float
    current: float
    gate: float
    amplitudes: np.ndarray
    iip3: np.ndarray
    low_frequency: np.ndarray
    loss: np.ndarray
    optimum: float = float("nan")
    optimum_iip3: float = float("nan")
    optimum_inside: bool = False
    rule: float = float("nan")
    rule_iip3: float = float("nan")
    limited: bool = False
    delivered: float = float("nan")
    delivered_iip3: float = float("nan")
    delivered_loss: float = float("nan")
    delivered_robust: float = float("nan")
    delivered_gain: float = float("nan")

    @property
    def fits(self):
        """The delivered LO lies just below this row's optimum, between the rule's amplitude and it."""
        return (np.isfinite(self.rule) and not self.limited and self.optimum_inside
                and self.rule - 1e-3 <= self.delivered <= self.optimum + 1e-3)


def _crossing(function, low, high, target, tolerance=1e-3):
    """Amplitude between low (below target) and high (above) where function meets target."""
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if function(middle) >= target:
            high = middle
        else:
            low = middle
    return high


def _robust(gm_device, switch_device, current, amplitude, capacitance, points, nominal):
    """The replica holds the pair current to 10 %, so a point is judged at its worst within that."""
    return min(nominal, *(evaluate(gm_device, switch_device, current * (1.0 + sign * BIAS_TOLERANCE),
                                   amplitude, capacitance, points)[0] for sign in (-1.0, 1.0)))


def map_row(task):
    gm_device, switch_device, width, current, capacitance, step, points, delivered = task
    amplitudes = np.round(np.arange(0.2, SEARCH_TOP + step / 2, step), 4)
    gm = series.transconductor_series(gm_device, current)
    iip3, low_frequency, loss = [], [], []
    for amplitude in amplitudes:
        pair = series.SwitchingPair(switch_device, current, amplitude, capacitance, points=points)
        iip3.append(series.cascade(gm, pair).iip3_dbm)
        loss.append(switching_loss_db(pair))
        slow = series.LowFrequencyPair(switch_device, current, amplitude)
        low_frequency.append(series.cascade(gm, slow).iip3_dbm)
    row = Row(width, current, gm.vgs, amplitudes, np.array(iip3), np.array(low_frequency), np.array(loss))
    row.delivered = delivered
    row.delivered_iip3, row.delivered_loss = evaluate(gm_device, switch_device, current, delivered,
                                                      capacitance, points)
    row.delivered_robust = _robust(gm_device, switch_device, current, delivered, capacitance, points,
                                   row.delivered_iip3)
    pair = series.SwitchingPair(switch_device, current, delivered, capacitance, points=points)
    row.delivered_gain = abs(series.cascade(gm, pair).fundamental[0])

    def total(amplitude):
        return evaluate(gm_device, switch_device, current, amplitude, capacitance, points)[0]

    # optimum among the amplitudes that switch the pair within the loss budget
    switching = row.loss >= -MAX_SWITCHING_LOSS_DB
    if not switching.any():
        return row
    candidates = np.where(switching, row.iip3, -np.inf)
    best = int(np.argmax(candidates))
    row.optimum_inside = 0 < best < amplitudes.size - 1 and switching[best - 1]
    if row.optimum_inside:
        row.optimum = series.golden_maximum(total, amplitudes[best - 1], amplitudes[best + 1])
    else:
        row.optimum = float(amplitudes[best])
    row.optimum_iip3 = total(row.optimum)

    # just below the optimum: the lowest amplitude on the rising side within 0.5 dB of it
    target = row.optimum_iip3 - NEAR_OPTIMUM_DB
    index = int(np.searchsorted(amplitudes, row.optimum)) - 1
    while index >= 0 and switching[index] and row.iip3[index] >= target:
        index -= 1
    if index < 0 or not switching[index]:
        rule = float(amplitudes[index + 1]) if index + 1 < amplitudes.size else row.optimum
    else:
        upper = min(float(amplitudes[index + 1]), row.optimum)
        rule = _crossing(total, float(amplitudes[index]), upper, target)
    if rule > LO_LIMIT:
        rule, row.limited = LO_LIMIT, True
    row.rule = rule
    row.rule_iip3 = total(rule)
    return row


def build_map(setup, widths, currents, step, points, delivered, workers=2):
    """delivered maps each width to its LO amplitude."""
    tasks = []
    gm_device = setup.gm_device()
    for width in widths:
        switch = setup.switches[width].fit
        capacitance = setup.capacitance[width].total
        for current in currents:
            tasks.append((gm_device, switch, width, current, capacitance, step, points, delivered[width]))
    if workers < 2:
        return [map_row(task) for task in tasks]

    # the parent takes every other row while one worker takes the rest, so two processes in all
    with ProcessPoolExecutor(max_workers=1) as pool:
        futures = [pool.submit(map_row, task) for task in tasks[1::2]]
        here = [map_row(task) for task in tasks[0::2]]
        there = [future.result() for future in futures]
    rows = [None] * len(tasks)
    rows[0::2], rows[1::2] = here, there
    return rows


def choose(rows):
    """Pick the width and pair current for the delivered LO amplitude.

    The LO runs just below the optimum, so a row counts where the delivered amplitude lies between
    the lowest amplitude within 0.5 dB of the optimum and the optimum itself, and where the pair
    switches within the loss budget there. Rows within 0.5 dB of the best IIP3 at the delivered
    amplitude (the worst over the current tolerance) are taken as equal. Along that ridge IIP3
    hardly changes, so among them the pair current nearest the budgeted 2.0 mA wins, then the
    narrowest quad, which loads the LO buffer least.

    When no row qualifies, the rows whose optimum lies above the delivered amplitude are used with
    the same ranking, and the report says so.
    """
    switching = [row for row in rows if np.isfinite(row.delivered_robust)
                 and row.delivered_loss >= -MAX_SWITCHING_LOSS_DB]
    usable = [row for row in switching if row.fits]
    honoured = bool(usable)
    if not usable:
        usable = [row for row in switching if np.isfinite(row.optimum) and row.optimum >= row.delivered]
    if not usable:
        raise RuntimeError("no width and current in the map has its LO optimum above the delivered amplitude")
    best = max(row.delivered_robust for row in usable)
    near = [row for row in usable if row.delivered_robust >= best - TIE_DB]
    return min(near, key=lambda row: (round(abs(row.current - NOMINAL_CURRENT), 9), row.width)), honoured


# reports

def format_fits(setup):
    lines = [f"{'device':<16}{'K mA/V2':>9}{'theta 1/V':>11}{'n':>7}{'V_T0 V':>9}{'gmb/gm':>8}"
             f"{'rms weak':>10}{'rms strong':>12}"]
    entries = [("M1 64u/32", setup.transconductor)]
    entries += [(f"quad {width:g}u/{fit.geometry.fingers}", fit) for width, fit in setup.switches.items()]
    for label, device in entries:
        fit = device.fit
        lines.append(f"{label:<16}{fit.k * 1e3:>9.2f}{fit.theta:>11.3f}{fit.n:>7.3f}{fit.vt0:>9.4f}"
                     f"{fit.body_factor:>8.3f}{fit.rms_weak * 100:>9.1f}%{fit.rms_strong * 100:>11.1f}%")
    return lines


def format_capacitance(setup, delivered):
    lines = [f"{'quad width':<12}{'C_cs fF':>9}{'M1 drain':>10}{'switch on':>11}{'switch off':>12}"
             f"{'wire':>7}{'C/(1+eta)':>11}{'LO gates':>10}{'A_d V':>7}"]
    for width, node in setup.capacitance.items():
        effective = node.total / (1.0 + setup.switches[width].fit.body_factor)
        lines.append(f"{width:<12g}{node.total * 1e15:>9.1f}{node.transconductor * 1e15:>10.1f}"
                     f"{node.switch_on * 1e15:>11.1f}{node.switch_off * 1e15:>12.1f}{node.wire * 1e15:>7.1f}"
                     f"{effective * 1e15:>11.1f}{node.lo_gate * 1e15:>10.1f}{delivered[width]:>7.3f}")
    return lines


def format_map(rows, widths, map_amplitudes, capacitance, delivered):
    lines = []
    header = (f"{'I mA':>6}{'V_G V':>7} |" + "".join(f"{a:>6.2f}" for a in map_amplitudes)
              + f" |{'opt V':>7}{'at opt':>7}{'rule V':>7}{'at A_d':>7}{'worst':>6}")
    for width in widths:
        lines.append("")
        lines.append(f"quad {width:g} um, C_cs {capacitance[width].total * 1e15:.1f} fF, "
                     f"A_d {delivered[width]:.3f} V: IIP3 dBm against LO amplitude, V peak differential")
        lines.append(header)
        for row in (row for row in rows if row.width == width):
            cells = []
            for amplitude in map_amplitudes:
                index = int(np.argmin(np.abs(row.amplitudes - amplitude)))
                mark = "*" if row.loss[index] < -MAX_SWITCHING_LOSS_DB else " "
                cells.append(f"{row.iip3[index]:>5.1f}{mark}")
            if np.isfinite(row.optimum):
                beyond = "" if row.optimum_inside else ">"
                tail = (f" |{beyond + format(row.optimum, '.3f'):>7}{row.optimum_iip3:>7.1f}"
                        f"{row.rule:>6.3f}{'L' if row.limited else ' '}{row.delivered_iip3:>7.1f}"
                        f"{row.delivered_robust:>6.1f}{' ok' if row.fits else ''}")
            else:
                tail = " |   never switches within the loss budget"
            lines.append(f"{row.current * 1e3:>6.2f}{row.gate:>7.3f} |" + "".join(cells) + tail)
    lines.append("")
    lines.append("* loses more than 1.5 dB of conversion against hard switching.  "
                 "> optimum at the end of the search.")
    lines.append("rule V: the lowest amplitude within 0.5 dB of the optimum, L where capped at 0.8 V.")
    lines.append("at A_d: IIP3 at the delivered LO amplitude, worst: the same with the pair current "
                 "10 % either way.")
    lines.append("ok: the delivered amplitude lies between the rule's amplitude and the optimum.")
    return lines


def format_detail(row, step_amplitudes):
    lines = ["", f"quad {row.width:g} um at {row.current * 1e3:.2f} mA, whole search range",
             f"{'A V':>6}{'IIP3':>7}{'low f':>7}{'loss dB':>9}"]
    for amplitude, iip3, slow, loss in zip(row.amplitudes, row.iip3, row.low_frequency, row.loss):
        if any(abs(amplitude - a) < 1e-6 for a in step_amplitudes):
            lines.append(f"{amplitude:>6.3f}{iip3:>7.2f}{slow:>7.2f}{loss:>9.2f}")
    return lines


def point_report(setup, width, current, amplitude, points=FINAL_POINTS):
    """IIP3 at one point, by stage, at low frequency, and with the devices taken from their sweeps."""
    other = "sweep" if setup.gm_series == "fit" else "fit"
    switch = setup.switches[width]
    capacitance = setup.capacitance[width].total
    gm = series.transconductor_series(setup.gm_device(), current)
    other_gm = series.transconductor_series(setup.gm_device(other), current)
    swept_gm = series.transconductor_series(setup.gm_device("sweep"), current)
    pair = series.SwitchingPair(switch.fit, current, amplitude, capacitance, points=points)
    slow = series.LowFrequencyPair(switch.fit, current, amplitude)
    table = devices.SweepTable(switch.vgs, switch.current, switch.fit.body_factor)
    table_pair = series.SwitchingPair(table, current, amplitude, capacitance, points=points)
    return {
        "iip3": series.cascade(gm, pair).iip3_dbm,
        "low_frequency": series.cascade(gm, slow).iip3_dbm,
        "gm_share": series.cascade(gm, pair, parts="gm").iip3_dbm,
        "quad_share": series.cascade(gm, pair, parts="quad").iip3_dbm,
        "cross_share": series.cascade(gm, pair, parts="cross").iip3_dbm,
        "other_gm": series.cascade(other_gm, pair).iip3_dbm,
        "swept_both": series.cascade(swept_gm, table_pair).iip3_dbm,
        "loss": switching_loss_db(pair),
        "gate": gm.vgs,
        "gm": gm,
        "other": other,
        "other_gm_series": other_gm,
    }


def predicted_iip3(corner, wire, point=DESIGN, gm_series="fit", points=FINAL_POINTS):
    """IIP3 of transconductor and quad at one corner and design point, in dBm."""
    setup = prepare(corner, [point.quad_width_um], wire, gm_series)
    return evaluate(setup.gm_device(), setup.switches[point.quad_width_um].fit, point.pair_current,
                    point.lo_amplitude, setup.capacitance[point.quad_width_um].total, points)[0]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="IIP3 maps for the cavmix transconductor and quad.")
    parser.add_argument("--corner", default="typical",
                        choices=tuple(devices.CORNERS) + tuple(devices.CORNER_ALIASES))
    parser.add_argument("--lo-delivered", type=float, default=LO_DELIVERED,
                        help="LO amplitude that the buffer delivers at the quad gates, V peak differential")
    parser.add_argument("--wire-ff", type=float, default=None,
                        help="wire capacitance on each common-source node, fF (default: the top "
                             "level's estimate and the drawn blocks' extraction)")
    parser.add_argument("--gm-series", choices=("fit", "sweep"), default="fit",
                        help="transconductor series from the fitted model or from the sweep itself")
    parser.add_argument("--quick", action="store_true", help="coarse map, printed only")
    parser.add_argument("--output", type=Path, default=None,
                        help=f"report file, {RECORD.relative_to(ROOT)} unless --quick")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(arguments)
    if not (math.isfinite(args.lo_delivered) and 0.0 < args.lo_delivered <= SEARCH_TOP):
        parser.error(f"--lo-delivered must lie in (0, {SEARCH_TOP}] V")
    if args.wire_ff is not None and not (math.isfinite(args.wire_ff) and args.wire_ff >= 0.0):
        parser.error("--wire-ff must be zero or positive")
    shares = devices.cs_wire()
    wire = sum(shares.values()) if args.wire_ff is None else args.wire_ff * 1e-15
    output = args.output if args.output is not None else (None if args.quick else RECORD)

    started = time.time()
    if args.quick:
        widths, currents, map_amplitudes = QUICK_WIDTHS_UM, QUICK_CURRENTS, QUICK_MAP_AMPLITUDES
        step, points = QUICK_SEARCH_STEP, QUICK_POINTS
    else:
        widths, currents, map_amplitudes = WIDTHS_UM, CURRENTS, MAP_AMPLITUDES
        step, points = SEARCH_STEP, POINTS
    measured = args.lo_delivered

    reference = tuple(widths) if LO_MEASURED_QUAD_UM in widths else tuple(widths) + (LO_MEASURED_QUAD_UM,)
    setup = prepare(args.corner, reference, wire, args.gm_series)
    measured_gate = setup.capacitance[LO_MEASURED_QUAD_UM].lo_gate
    by_width = {width: delivered_amplitude(measured, node.lo_gate, measured_gate)
                for width, node in setup.capacitance.items()}
    rows = build_map(setup, widths, currents, step, points, by_width, args.workers)
    chosen, honoured = choose(rows)
    width, current = chosen.width, chosen.current
    delivered = by_width[width]
    capacitance = setup.capacitance[width].total
    detail = point_report(setup, width, current, delivered)
    fine = evaluate(setup.gm_device(), setup.switches[width].fit, current, delivered, capacitance, 256)[0]

    command = "python3 -m cavmix.sizing" + "".join(" " + shlex.quote(word) for word in arguments)
    lines = [f"# generated by make sizing ({command})" if not arguments else f"# generated by {command}",
             f"cavmix sizing, corner {setup.name} ({setup.section}, {setup.temperature:g} C), "
             f"transconductor series from the {setup.gm_series}",
             f"tones 2.440 and 2.460 GHz at {series.TONE_DBM:g} dBm each, "
             f"{series.gate_amplitude() * 1e3:.2f} mV peak on each gate, LO 2.400 GHz",
             f"LO amplitude delivered to the {LO_MEASURED_QUAD_UM} um quad {measured:.3f} V peak differential"
             + (" (lobuf bench, typical)" if measured == LO_DELIVERED else " (given)"),
             "", "Drain-current fits"]
    lines += format_fits(setup)
    lines += ["", "Common-source node, at 2.0 mA, wire "
              + (" + ".join(f"{value * 1e15:.1f} fF {name}" for name, value in shares.items())
                 if args.wire_ff is None else f"{wire * 1e15:g} fF given")]
    lines += format_capacitance(setup, by_width)
    lines.append("LO gates: the quad's own load on each LO net, fF, without wire or buffer.")
    lines.append(f"A_d: delivered LO amplitude, {measured:.3f} V with the {LO_MEASURED_QUAD_UM} um quad, "
                 "other widths scaled through the buffer's pole.")
    lines += format_map(rows, widths, map_amplitudes, setup.capacitance, by_width)
    lines += format_detail(chosen, [round(0.2 + 0.1 * k, 3) for k in range(11)])

    gm = detail["gm"]
    other = detail["other_gm_series"]
    if delivered > chosen.optimum:
        place = "beyond the optimum, on the falling side"
    elif delivered >= chosen.rule - 1e-3:
        place = "just below the optimum, within 0.5 dB of it"
    else:
        place = "more than 0.5 dB below the optimum, on the rising side"
    lines += [
        "",
        "Chosen point" + ("" if honoured else
                          " (no row puts the delivered amplitude within 0.5 dB below its optimum)"),
        f"  quad {width:g} um, pair {current * 1e3:.2f} mA per side (V_GS {detail['gate']:.4f} V), "
        f"C_cs {capacitance * 1e15:.1f} fF",
        f"  LO optimum {chosen.optimum:.3f} V{'' if chosen.optimum_inside else ' (end of search)'}, "
        f"IIP3 {chosen.optimum_iip3:.2f} dBm there",
        f"  lowest amplitude within {NEAR_OPTIMUM_DB} dB of the optimum {chosen.rule:.3f} V"
        f"{', capped at the map limit' if chosen.limited else ''}",
        f"  delivered LO {delivered:.3f} V, {place}",
        f"  IIP3 at the delivered LO {detail['iip3']:.2f} dBm, {chosen.delivered_robust:.2f} dBm at worst "
        f"over the current tolerance, {fine:.2f} dBm on a 256-point LO grid",
        f"  shares: low-frequency series {detail['low_frequency']:.2f}, gm pair alone {detail['gm_share']:.2f}, "
        f"quad alone {detail['quad_share']:.2f}, gm a2 through the quad {detail['cross_share']:.2f} dBm",
        f"  transconductor a1 {gm.a1 * 1e3:.2f} mS, a2 {gm.a2 * 1e3:.2f} mA/V2, a3 {gm.a3 * 1e3:.2f} mA/V3 "
        f"from the {setup.gm_series}, {other.a1 * 1e3:.2f}, {other.a2 * 1e3:.2f}, {other.a3 * 1e3:.2f} "
        f"from the {detail['other']}",
        f"  IIP3 with the transconductor series from the {detail['other']} {detail['other_gm']:.2f} dBm, "
        f"with both devices taken from their sweeps {detail['swept_both']:.2f} dBm",
        f"  conversion against hard switching {detail['loss']:.2f} dB, core transconductance "
        f"{chosen.delivered_gain * 1e3:.2f} mS differential",
    ]
    if width != LO_MEASURED_QUAD_UM:
        extra = setup.capacitance[width].lo_gate - measured_gate
        lines.append(f"  This quad changes each LO net's load by {extra * 1e15:+.0f} fF against the measured "
                     f"{LO_MEASURED_QUAD_UM} um quad, which scales {measured:.3f} V to {delivered:.3f} V. "
                     "The LO buffer bench must be rerun with it.")
    matches = (abs(DESIGN.quad_width_um - width) < 1e-9 and abs(DESIGN.pair_current - current) < 1e-9
               and abs(DESIGN.lo_amplitude - delivered) < 2e-3)
    if not matches:
        lines.append(f"The chosen point differs from the design point held in cavmix.sizing "
                     f"({DESIGN.quad_width_um:g} um, {DESIGN.pair_current * 1e3:.2f} mA, "
                     f"{DESIGN.lo_amplitude:.3f} V).")

    figures = [
        ("quad_width_um", f"{width:g}"),
        ("pair_current_ma", f"{current * 1e3:.2f}"),
        ("pair_gate_v", f"{detail['gate']:.4f}"),
        ("c_cs_ff", f"{capacitance * 1e15:.1f}"),
        ("lo_measured_v", f"{measured:.3f}"),
        ("lo_delivered_v", f"{delivered:.3f}"),
        ("lo_optimum_v", f"{chosen.optimum:.3f}"),
        ("lo_rule_v", f"{chosen.rule:.3f}"),
        ("delivered_just_below_optimum", "1" if chosen.fits else "0"),
        ("iip3_at_optimum_dbm", f"{chosen.optimum_iip3:.2f}"),
        ("iip3_at_delivered_dbm", f"{detail['iip3']:.2f}"),
        ("iip3_worst_current_at_delivered_dbm", f"{chosen.delivered_robust:.2f}"),
        ("iip3_fine_grid_at_delivered_dbm", f"{fine:.2f}"),
        ("iip3_low_frequency_at_delivered_dbm", f"{detail['low_frequency']:.2f}"),
        ("iip3_gm_share_dbm", f"{detail['gm_share']:.2f}"),
        ("iip3_quad_share_dbm", f"{detail['quad_share']:.2f}"),
        ("iip3_cross_share_dbm", f"{detail['cross_share']:.2f}"),
        (f"iip3_gm_{detail['other']}_at_delivered_dbm", f"{detail['other_gm']:.2f}"),
        ("iip3_swept_devices_at_delivered_dbm", f"{detail['swept_both']:.2f}"),
        ("switching_loss_at_delivered_db", f"{detail['loss']:.2f}"),
        ("core_transconductance_ms", f"{chosen.delivered_gain * 1e3:.2f}"),
        ("design_point_matches", "1" if matches else "0"),
        ("run_seconds", f"{time.time() - started:.0f}"),
    ]
    lines.append("")
    lines += [f"{name} = {value}" for name, value in figures]

    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if output is not None:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
