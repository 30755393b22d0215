import argparse
import math
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stcells import circuits, dc_runs, sizing, spice, tech
from stcells.studies import low_supply, slope_factor

UT = 0.0259  # V, the thesis's thermal voltage at 300 K
CURVE_POINTS = 20001  # output levels on which the transfer curve is solved
BISECTIONS = 60


class AnalysisError(Exception):
    pass


# DEVICE AND CIRCUIT MODEL

@dataclass(frozen=True)
class Schmitt:
    """Strengths of N0, N1, N2 and P0, P1, P2 (A), their slope factors and the thermal voltage (V)."""
    n0: float
    n1: float
    n2: float
    p0: float
    p1: float
    p2: float
    slope_n: float = 1.0
    slope_p: float = 1.0
    ut: float = UT

    @classmethod
    def symmetric(cls, series, feedback, slope=1.0, ut=UT):
        """I0 = 1 on both sides, I1 / I0 = series and I2 / I0 = feedback."""
        return cls(1.0, series, feedback, 1.0, series, feedback, slope, slope, ut)

    def __post_init__(self):
        strengths = (self.n0, self.n1, self.n2, self.p0, self.p1, self.p2)
        if not all(value > 0 for value in strengths + (self.slope_n, self.slope_p, self.ut)):
            raise AnalysisError(f"every strength, slope factor and UT must be above 0: {self}")


def network(i0, i1, i2, slope, ut, vi, vo, vdd):
    """(current through the series device, e^(-VX/UT)) of the n-network, every voltage from ground.

    The weak-inversion current I e^(VG/(n UT)) (e^(-VS/UT) - e^(-VD/UT)) of N0, N1 and N2 summed at x is linear
    in e^(-VX/UT), which gives x in closed form.
    """
    gate_in = np.exp(vi / (slope * ut))
    gate_out = np.exp(vo / (slope * ut))
    drain_out = np.exp(-vo / ut)
    drain_top = math.exp(-vdd / ut)
    source = (i0 * gate_in + i1 * gate_in * drain_out + i2 * gate_out * drain_top) / \
        (i0 * gate_in + i1 * gate_in + i2 * gate_out)
    return i1 * gate_in * (source - drain_out), source


def output_current(cell, vi, vo, vdd):
    """Current the cell sinks from its output: IDN1 - IDP1. The p-network is the n-network mirrored about VDD."""
    pull_down, _ = network(cell.n0, cell.n1, cell.n2, cell.slope_n, cell.ut, vi, vo, vdd)
    pull_up, _ = network(cell.p0, cell.p1, cell.p2, cell.slope_p, cell.ut, vdd - vi, vdd - vo, vdd)
    return pull_down - pull_up


def internal_nodes(cell, vi, vo, vdd):
    """(VX, VY) at an input and output level."""
    _, source_n = network(cell.n0, cell.n1, cell.n2, cell.slope_n, cell.ut, vi, vo, vdd)
    _, source_p = network(cell.p0, cell.p1, cell.p2, cell.slope_p, cell.ut, vdd - vi, vdd - vo, vdd)
    return -cell.ut * np.log(source_n), vdd + cell.ut * np.log(source_p)


# TRANSFER CURVE

def input_for(cell, vo, vdd):
    """The input level that holds each output level, NaN where no input from 0 to VDD does.

    The output current rises with the input at any fixed output, so each output level has one input, and the whole
    curve, its metastable arc included, is a function VI(VO).
    """
    vo = np.asarray(vo, dtype=float)
    low, high = np.zeros_like(vo), np.full_like(vo, vdd)
    reached = (output_current(cell, low, vo, vdd) <= 0) & (output_current(cell, high, vo, vdd) >= 0)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = output_current(cell, middle, vo, vdd) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.where(reached, (low + high) / 2, np.nan)


def transfer(cell, vdd, points=CURVE_POINTS):
    """(VO, VI) along the whole curve, every output level that an input from 0 to VDD holds."""
    vo = np.linspace(0.0, vdd, points)
    vi = input_for(cell, vo, vdd)
    kept = np.isfinite(vi)
    if kept.sum() < 3:
        raise AnalysisError(f"no transfer curve at VDD = {vdd * 1e3:.2f} mV")
    return vo[kept], vi[kept]


def outputs(cell, vi, vdd, points=CURVE_POINTS):
    """Every output level at which the output current is zero for one input: stable, metastable and touching."""
    vo = np.linspace(0.0, vdd, points)
    current = output_current(cell, np.full_like(vo, vi), vo, vdd)
    found = []
    for index in np.flatnonzero(np.sign(current[:-1]) * np.sign(current[1:]) <= 0):
        low, high = vo[index], vo[index + 1]
        rising = current[index + 1] > current[index]
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if (output_current(cell, vi, middle, vdd) > 0) == rising:
                high = middle
            else:
                low = middle
        if not found or (low + high) / 2 - found[-1] > vdd / points:
            found.append((low + high) / 2)
    return found


def trip_points(cell, vdd, points=CURVE_POINTS):
    """(VT-, VT+) where the two branches leave the metastable arc, or None without hysteresis.

    Along VI(VO) the stable branches fall and the arc rises, so the trip points are the arc's least and greatest
    input.
    """
    vo, vi = transfer(cell, vdd, points)
    rising = np.flatnonzero(np.diff(vi) > 0)
    if not rising.size:
        return None
    arc = vi[rising[0]:rising[-1] + 2]
    return float(arc.min()), float(arc.max())


def centre(cell, vdd, points=CURVE_POINTS):
    """The input at which the output crosses VDD/2."""
    return float(input_for(cell, np.array([vdd / 2]), vdd)[0])


def gain(cell, vdd, step=1e-6):
    """dVO/dVI where the output crosses VDD/2, from the curve itself: negative on a stable curve, positive on the arc."""
    vi = input_for(cell, np.array([vdd / 2 - step, vdd / 2 + step]), vdd)
    if not np.all(np.isfinite(vi)):
        raise AnalysisError(f"the curve does not reach VDD/2 at VDD = {vdd * 1e3:.2f} mV")
    return 2 * step / float(vi[1] - vi[0])


def lowest_supply(holds, low, high, resolution, top_miss, bottom_miss):
    """The lowest supply at which holds(supply) is true, bisected between a low and a high supply; the two misses
    name a bracket that does not hold."""
    if not holds(high):
        raise AnalysisError(f"{top_miss} at the search's top, {high * 1e3:.2f} mV")
    if holds(low):
        raise AnalysisError(f"{bottom_miss} already at the search's bottom, {low * 1e3:.2f} mV")
    while high - low > resolution:
        middle = (low + high) / 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def first_separation(cell, low, high, resolution=1e-6):
    """The lowest supply at which the solver's two branches part."""
    return lowest_supply(lambda vdd: trip_points(cell, vdd) is not None, low, high, resolution, "no hysteresis",
                         "hysteresis")


def unity_gain_supply(cell, low, high, resolution=1e-6):
    """The lowest supply at which the gain where the output crosses VDD/2 reaches -1, below any hysteresis."""
    def steep(vdd):
        value = gain(cell, vdd)
        return value > 0 or value <= -1

    return lowest_supply(steep, low, high, resolution, "gain under 1", "gain of 1 or more")


# CLOSED FORMS OF THE SYMMETRIC CELL
# With I0 = 1, p = I1 / I0, q = I2 / I0 and w = e^(-VDD / (2 UT)), derived again from the model above.

def _half(vdd, ut):
    return math.exp(-vdd / (2 * ut))


def midpoint_gain(vdd, series, feedback, slope=1.0, ut=UT):
    """Small-signal gain at VI = VO = VDD/2, equation (16); the inverter's (38) with feedback = 0."""
    w, total = _half(vdd, ut), 1 + series + feedback
    numerator = (1 - w) * (total + feedback * (1 - feedback * w))
    denominator = slope * w * (1 + feedback) * total - feedback * (1 - w) * (w * total + 1 - feedback * w)
    return -numerator / denominator if denominator else -math.inf


def _quadratic_root(a, b, c):
    """The root of a w^2 + b w + c = 0 that lies in (0, 1)."""
    if a == 0:
        roots = [-c / b]
    else:
        root = math.sqrt(b * b - 4 * a * c)
        roots = [(-b + root) / (2 * a), (-b - root) / (2 * a)]
    inside = [w for w in roots if 0 < w < 1]
    if len(inside) != 1:
        raise AnalysisError(f"no single root in (0, 1) among {roots}")
    return inside[0]


def hysteresis_supply(series, feedback, slope=1.0, ut=UT):
    """The least supply with hysteresis, where (16)'s denominator is zero, equation (18)."""
    if feedback <= 0:
        raise AnalysisError("a cell without feedback has no hysteresis")
    b = slope * (1 + feedback) * (1 + series + feedback) - series * feedback
    w = _quadratic_root(feedback * (1 + series), b, -feedback)
    return -2 * ut * math.log(w)


def hysteresis_supply_approx(series, feedback, slope=1.0, ut=UT):
    """Equation (18) with e^(-VDD/UT) neglected beside e^(-VDD/(2 UT)), our reading of (19); (20) at slope 1."""
    b = slope * (1 + feedback) * (1 + series + feedback) - series * feedback
    return 2 * ut * math.log(b / feedback)


def least_hysteresis_supply(slope=1.0, ut=UT):
    """The bound of (18) over every ratio, reached at I1/I0 = 0 and I2/I0 = 1, equation (21); (22) at slope 1."""
    return 2 * ut * math.log(2 * slope + math.sqrt(4 * slope * slope + 1))


def inverter_unity_supply(slope=1.0, ut=UT):
    """The least supply at which the inverter's gain reaches -1, equation (39); (40) at slope 1."""
    return 2 * ut * math.log(1 + slope)


def unity_supply(feedback, slope=1.0, ut=UT):
    """The supply at which the gain at VDD/2 is -1, with I1/I0 = 0."""
    w = _quadratic_root(feedback * (feedback - 1), -(1 + slope) * (1 + feedback) ** 2, 1 + 3 * feedback)
    return -2 * ut * math.log(w)


def least_unity_supply(slope=1.0, ut=UT, feedbacks=None):
    """(supply, I2/I0) of the least supply at unity gain over the feedback ratios tried, I1/I0 = 0."""
    if feedbacks is None:
        feedbacks = np.linspace(0.01, 2.0, 19901)
    tried = [(unity_supply(float(feedback), slope, ut), float(feedback)) for feedback in feedbacks]
    if not tried:
        raise AnalysisError("no feedback ratio to try")
    return min(tried)


def st_unity_supply_closed(ut=UT):
    """Equation (41): the least unity-gain supply of the ST at slope 1, at I1/I0 = 0 and I2/I0 = 1/3."""
    return 2 * ut * math.log((8 + math.sqrt(73)) / 9)


def optimum_feedback(vdd, slope=1.0, ut=UT):
    """I2/I0 of the greatest absolute gain at VDD/2 with I1/I0 = 0, where d(gain)/d(I2/I0) = 0, our (36)."""
    w = _half(vdd, ut)
    a, b, c = w * (2 * slope - 1 + w), 2 * slope * w, -(1 - w)
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def greatest_gain_feedback(vdd, slope=1.0, ut=UT, feedbacks=None, series=0.0):
    """(I2/I0, gain) of the greatest absolute negative gain over the ratios tried, for a check of (36)."""
    if feedbacks is None:
        feedbacks = np.linspace(0.01, 3.0, 29901)
    tried = [(midpoint_gain(vdd, series, float(feedback), slope, ut), float(feedback)) for feedback in feedbacks]
    inverting = [(value, feedback) for value, feedback in tried if value < 0]
    if not inverting:
        raise AnalysisError(f"no inverting ratio at VDD = {vdd * 1e3:.1f} mV")
    value, feedback = min(inverting)
    return feedback, value


def internal_midpoint(vdd, series, feedback, ut=UT):
    """VX at VI = VO = VDD/2, equation (15)."""
    w = _half(vdd, ut)
    return -ut * math.log((1 + series * w + feedback * w * w) / (1 + series + feedback))


def hysteresis_width_estimate(vdd, series, feedback, ut=UT):
    """Section 2.2: the arc taken straight, of gain 2 + (I0 + I1)/I2 with every device but N0 and P0 saturated,
    spanning the outputs from VX0 to VDD - VX0, with VX0 ~ UT ln((I0 + I1 + I2)/I0)."""
    arc_gain = 2 + (1 + series) / feedback
    offset = ut * math.log(1 + series + feedback)
    return (vdd - 2 * offset) / arc_gain


# FIGURES BESIDE THE THESIS

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m stcells.analysis"
DOCUMENT = ROOT / "doc" / "analysis.md"
THIN = 1e-6  # I1/I0 for the solver's bound at I1/I0 = 0, where the series device would carry nothing

# Table III: VDD (V), optimum I2/I0, optimum gain (None where the thesis gives -inf)
TABLE_III = ((0.075, 0.998, None), (0.070, 0.905, -19.076), (0.060, 0.732, -5.581), (0.050, 0.577, -2.764),
             (0.040, 0.438, -1.574), (0.0315, 0.333, -1.000), (0.030, 0.315, -0.919))
RATIO_DIGITS = 3  # Table III's ratios are given to three decimals
ROUNDING_UT = 0.026  # V, the thermal voltage at which our optimum ratios round to most of Table III's


@dataclass(frozen=True)
class Row:
    figure: str
    thesis: str
    unit: str
    ideal: float  # ours at slope 1
    fitted: float  # ours at the fitted slope factors


def model_rows(slope_n, slope_p):
    """Each figure of the model at slope 1 and at the fitted slope factors, the closed forms at their mean."""
    mean = (slope_n + slope_p) / 2
    equal_fitted = Schmitt(1, 1, 1, 1, 1, 1, slope_n, slope_p)
    thin_fitted = Schmitt(1, THIN, 1, 1, THIN, 1, slope_n, slope_p)

    def width(cell, vdd):
        low, high = trip_points(cell, vdd)
        return high - low

    st_ideal, feedback_ideal = least_unity_supply(1.0)
    st_fitted, feedback_fitted = least_unity_supply(mean)
    rows = [
        Row("least supply with hysteresis, I1/I0 = 0 and I2/I0 = 1, equations (21) and (22)", "74.8", "mV",
            least_hysteresis_supply(1.0), least_hysteresis_supply(mean)),
        Row("the same, first separation of the solver's branches at I1/I0 = 1e-6", "", "mV",
            first_separation(Schmitt.symmetric(THIN, 1.0), 0.03, 0.3), first_separation(thin_fitted, 0.03, 0.3)),
        Row("supply with hysteresis at I0 = I1 = I2, equation (18)", "about 84 (Section 2.1.3)", "mV",
            hysteresis_supply(1.0, 1.0), hysteresis_supply(1.0, 1.0, mean)),
        Row("the same, first separation of the solver's branches", "", "mV",
            first_separation(Schmitt.symmetric(1.0, 1.0), 0.03, 0.3), first_separation(equal_fitted, 0.03, 0.3)),
        Row("the same, equation (18) without its e^(-VDD/UT) term, our reading of (19) and (20)", "", "mV",
            hysteresis_supply_approx(1.0, 1.0), hysteresis_supply_approx(1.0, 1.0, mean)),
        Row("least supply at unity gain, ST, equation (41)", "31.5", "mV", st_ideal, st_fitted),
        Row("I2/I0 at that supply, I1/I0 = 0", "1/3", "", feedback_ideal, feedback_fitted),
        Row("least supply at unity gain, inverter, equations (39) and (40)", "35.9", "mV",
            inverter_unity_supply(1.0), inverter_unity_supply(mean)),
        Row("greatest gain at 60 mV over I2/I0, I1/I0 = 0.1, equation (16)", "-5.0", "V/V",
            greatest_gain_feedback(0.06, series=0.1)[1], greatest_gain_feedback(0.06, mean, series=0.1)[1]),
        Row("the same, I1/I0 = 1", "-3.3", "V/V",
            greatest_gain_feedback(0.06, series=1.0)[1], greatest_gain_feedback(0.06, mean, series=1.0)[1]),
        Row("lower trip point at 150 mV, I0 = I1 = I2, solver (Appendix B)", "67.24", "mV",
            trip_points(Schmitt.symmetric(1.0, 1.0), 0.15)[0], trip_points(equal_fitted, 0.15)[0]),
        Row("hysteresis width at 150 mV, I0 = I1 = I2, solver (Figure 11)", "15.3", "mV",
            width(Schmitt.symmetric(1.0, 1.0), 0.15), width(equal_fitted, 0.15)),
        Row("hysteresis width at 1 V, I1/I0 = I2/I0 = 1, Section 2.2's estimate", "about 234, from Section 2.3",
            "mV", hysteresis_width_estimate(1.0, 1.0, 1.0), hysteresis_width_estimate(1.0, 1.0, 1.0)),
        Row("the same at 850 mV, I2/I0 = 3", "about 287, from Section 2.3", "mV",
            hysteresis_width_estimate(0.85, 1.0, 3.0), hysteresis_width_estimate(0.85, 1.0, 3.0)),
    ]
    return rows


def table_iii_rows():
    """(VDD, thesis ratio, ours, ours at ROUNDING_UT, thesis gain, our gain at our ratio, our gain at the thesis's)."""
    return [(vdd, ratio, optimum_feedback(vdd), optimum_feedback(vdd, ut=ROUNDING_UT), gain_thesis,
             midpoint_gain(vdd, 0.0, optimum_feedback(vdd)), midpoint_gain(vdd, 0.0, ratio))
            for vdd, ratio, gain_thesis in TABLE_III]


def table_iii_gaps(rows):
    """Table III's ratios that our recomputation at slope 1 and the thesis's UT does not give to three decimals."""
    return [(vdd, ratio, ours) for vdd, ratio, ours, *_ in rows if round(ours, RATIO_DIGITS) != ratio]


def cell_model(fits, root=ROOT):
    """st_inv_1 as the model sees it: each device's strength the fit's current scaled by its drawn width."""
    sizes = circuits.sizes_of(circuits.load_cell("st_inv_1", root), circuits.load_sizes(root))
    nfet, pfet = fits[tech.NFET], fits[tech.PFET]

    def strength(result, name):
        size = sizes[name]
        return result.fit.current * size.width * size.fingers / result.device.width

    ut = slope_factor.thermal_voltage(slope_factor.CORNER.temp)
    return Schmitt(strength(nfet, "N0_A"), strength(nfet, "N1_A"), strength(nfet, "N2"),
                   strength(pfet, "P0_A"), strength(pfet, "P1_A"), strength(pfet, "P2"),
                   nfet.fit.n, pfet.fit.n, ut)


# DOCUMENT

def value(number, unit):
    if unit == "mV":
        return f"{number * 1e3:.1f}"
    if unit == "V/V":
        return f"{number:.2f}"
    return f"{number:.4f}"


def slope_lines(fits):
    lines = ["| device | W/L (um) | window of the fit, VGS (mV) | points | RMS residual of ln ID | n | "
             "gm/ID n at VGS | difference | local n at VGS = 0, 50, 100, 150, 250 mV |", "|---|---|---|---|---|---|---|---|---|"]
    for model, result in fits.items():
        found, device = result.fit, result.device
        local = ", ".join(f"{n:.3f}" for _, n in result.local)
        lines.append(f"| {model} | {device.width:.2f}/{device.length:.2f} | {found.low * 1e3:.0f} to "
                     f"{found.high * 1e3:.0f} | {found.points} | {found.residual:.4f} | {found.n:.4f} | "
                     f"{result.op_n:.4f} at {result.op_vgs * 1e3:.0f} mV | {result.difference:+.2%} | {local} |")
    return lines


def figure_lines(rows):
    lines = ["| figure | unit | thesis, n = 1 | ours, n = 1 | ours, fitted n |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.figure} | {row.unit} | {row.thesis or '-'} | {value(row.ideal, row.unit)} | "
                     f"{value(row.fitted, row.unit)} |")
    return lines


def table_iii_lines(rows):
    lines = ["| VDD (mV) | thesis I2/I0 | ours | ours at UT = 26.0 mV | thesis gain | our gain at our ratio | "
             "our gain at the thesis's ratio |", "|---|---|---|---|---|---|---|"]
    for vdd, ratio, ours, rounded, gain_thesis, gain_ours, gain_at_thesis in rows:
        thesis = "-inf" if gain_thesis is None else f"{gain_thesis:.3f}"
        lines.append(f"| {vdd * 1e3:g} | {ratio:.3f} | {ours:.4f} | {rounded:.4f} | {thesis} | {gain_ours:.3f} | "
                     f"{gain_at_thesis:.3f} |")
    return lines


def model_supplies(model):
    """(lowest supply with hysteresis, lowest supply at unity gain) of the cell's model."""
    separation = first_separation(model, 0.03, 0.4)
    return separation, unity_gain_supply(model, 0.02, separation)


def cell_lines(study, supplies):
    separation, unity = supplies
    header = ["cell", "corner", "lowest supply with hysteresis (mV)", "hysteresis there (mV)",
              f"the same on a ramp {dc_runs.SLOWER} times slower (mV)", "lowest supply at unity gain (mV)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cell in low_supply.CELLS:
        for name in low_supply.CORNERS:
            hysteresis = low_supply.hysteresis_cells(study, cell, name)
            gain = low_supply.gain_cells(study, cell, name)
            lines.append(f"| {cell} | {name} | {hysteresis[0]} | {hysteresis[1]} | {hysteresis[3]} | {gain[0]} |")
    lines.append(f"| model of st_inv_1, fitted n and currents | {slope_factor.CORNER.process}, "
                 f"{slope_factor.CORNER.temp:g} C | "
                 f"{separation * 1e3:.1f} | - | - | {unity * 1e3:.1f} |")
    return lines


def found_supply(study, cell, name, figure):
    search = study.searches.get((cell, name, figure))
    return None if search is None else search.holds


def cell_notes(study, supplies):
    """What the cells' figures say against the model's, each sentence built from the figures it states."""
    separation, unity = supplies
    name = low_supply.CORNERS[0]
    ours = {figure: found_supply(study, "st_inv_1", name, figure) for figure in ("hysteresis", "gain")}
    kit = found_supply(study, dc_runs.KIT["st_inv_1"], name, "gain")
    notes = []
    if ours["hysteresis"] and ours["gain"]:
        notes.append(f"- At {name} st_inv_1 keeps hysteresis down to {ours['hysteresis'] * 1e3:g} mV, "
                     f"{ours['hysteresis'] / separation:.2f} times the supply at which the model's branches part, "
                     f"and reaches unity gain at {ours['gain'] * 1e3:g} mV, {ours['gain'] / unity:.2f} times the "
                     "model's. The model takes each n as constant, while the pfet's local n rises with its gate "
                     "drive. Whether that accounts for the difference was not studied here.")
    if ours["gain"] and kit:
        search = study.searches[dc_runs.KIT["st_inv_1"], name, "gain"]
        dark = sorted(supply for supply, reading in search.figures.items() if reading.gain is None)
        crossing = (f" Its output crossed VDD/2 for no input at {', '.join(f'{supply * 1e3:g}' for supply in dark)} mV."
                    if dark else "")
        notes.append(f"- At {name} the kit's inv_1 reaches unity gain at {kit * 1e3:g} mV, {kit / ours['gain']:.2f} "
                     "times st_inv_1's supply. Its devices are an nfet_01v8 and a pfet_01v8_hvt at L = 0.15 um."
                     f"{crossing} Why its gain is so low where it does cross was not studied here.")
    return notes


def table_iii_notes(table_iii):
    gaps = table_iii_gaps(table_iii)
    if not gaps:
        return ["Our recomputation gives every ratio of Table III to three decimals."]
    listed = ", ".join(f"{ours:.4f} against {ratio:.3f} at {vdd * 1e3:g} mV" for vdd, ratio, ours in gaps)
    rounded = [f"{vdd * 1e3:g}" for vdd, ratio, _, at_rounding_ut, *_ in table_iii
               if round(at_rounding_ut, RATIO_DIGITS) == ratio]
    close = [f"{vdd * 1e3:g}" for vdd, _, _, _, gain_thesis, _, at_ratio in table_iii
             if gain_thesis is not None and abs(at_ratio / gain_thesis - 1) < 1e-3]
    return [f"Our ratios at UT = 25.9 mV miss Table III's in the third decimal at {len(gaps)} supplies ({listed}). "
            f"At UT = {ROUNDING_UT * 1e3:.1f} mV our ratios round to the thesis's at {', '.join(rounded)} mV. At the "
            f"thesis's own ratios our gains lie within 0.1% of its gains at {', '.join(close)} mV. At 31.5 mV its "
            "-1.000 is the gain at 31.54 mV, where equation (41) puts unity, and at 70 mV its -19.076 is the gain "
            f"at UT = {ROUNDING_UT * 1e3:.1f} mV. At 75 mV, above the least supply with hysteresis, our optimum lies "
            "where the arc has formed, so the gain there is positive."]


def document(fits, rows, table_iii, study, supplies, command, seconds, jobs):
    nfet, pfet = fits[tech.NFET].fit.n, fits[tech.PFET].fit.n
    point = study.second
    pfet_local = fits[tech.PFET].local
    lines = [
        f"Generated by `{COMMAND}` (`make analysis`). Edit the module, not this file.",
        "",
        "# Weak-inversion analysis",
        "",
        "We rebuild the model of the thesis on the CMOS Schmitt trigger in weak inversion (Section 2.1) and set its "
        "figures beside what our extracted st_inv_1 and the kit's inv_1 do in simulation. The figures are compared "
        "here and never used as pass marks.",
        "",
        "## Model",
        "",
        "- Every device carries the weak-inversion current I exp(VG / (n UT)) (exp(-VS / UT) - exp(-VD / UT)), "
        "its voltages taken from its bulk. The p-network is the n-network mirrored about VDD.",
        "- The currents of N0, N1 and N2 meet at mn (x in the thesis) and are linear in exp(-VX / UT), so VX has a "
        "closed form, equation (5), as has VY, equation (6). The output current is then IDN1 - IDP1, and (8) sets it "
        "to zero.",
        "- The output current rises with the input at any output level, so each output level is held by exactly one "
        "input. The solver bisects that input on a grid of 20001 output levels, which gives the whole curve, the "
        "metastable arc included. The trip points are the arc's least and greatest input, and the branches part "
        "where the arc first appears.",
        "- The closed forms were derived again from the same model for the symmetric cell (I0, I1 and I2 on both "
        "sides, one n). With w = exp(-VDD / (2 UT)), p = I1/I0 and q = I2/I0, the gain at VDD/2 is "
        "-(1 - w)(1 + p + q + q(1 - q w)) / (n w (1 + q)(1 + p + q) - q (1 - w)(w (1 + p + q) + 1 - q w)), "
        "equation (16). Its denominator is zero at the least supply with hysteresis, equation (18). At p = 0 and "
        "q = 1 this gives 2 UT ln(2n + sqrt(4n^2 + 1)), equation (21). At q = 0 it is the inverter's "
        "-(1 - w) / (n w), which reaches -1 at 2 UT ln(1 + n), equation (39). With p = 0 the gain is -1 where "
        "q (q - 1) w^2 - (1 + n)(1 + q)^2 w + 1 + 3q = 0, whose least supply over q gives equation (41). The "
        "optimum q at one supply solves w (2n - 1 + w) q^2 + 2 n w q - (1 - w) = 0, our equation (36).",
        "- Section 2.2's width takes the arc as straight. With N1, N2, P1 and P2 saturated its gain is "
        "1 + gms0 / gms2 = 2 + (I0 + I1) / I2, and it spans the outputs from VX0 to VDD - VX0, with "
        "VX0 about UT ln((I0 + I1 + I2) / I0). This is our reading of equations (24) to (29), whose text is lost, "
        "and it gives the estimate's values that Section 2.3's differences imply.",
        "- The thesis's columns use its UT of 25.9 mV at 300 K. The fitted column changes only n: the closed forms "
        f"take the mean of the two fitted slope factors, {(nfet + pfet) / 2:.4f}, and the solver rows take "
        f"{nfet:.4f} for the n-network and {pfet:.4f} for the p-network.",
        "",
        "## Slope factor",
        "",
        f"Each device is one finger as drawn in st_inv_1, at {slope_factor.CORNER.process} and "
        f"{slope_factor.CORNER.temp:g} C under signoff's start-up settings, with |VDS| = {slope_factor.VDS:g} V. The "
        f"DC sweep runs |VGS| from {slope_factor.BOTTOM * 1e3:.0f} to {slope_factor.TOP * 1e3:.0f} mV in "
        f"{slope_factor.STEP * 1e3:g} mV steps and reads the channel current at the model card, because the drain "
        "terminal also carries gmin's 0.2 pA. The fit's window is the run of points around the least local n "
        f"(1 / (UT d ln ID / dVGS)) that stays within {slope_factor.TOLERANCE:.0%} of it, at least "
        f"{slope_factor.MIN_SPAN * 1e3:.0f} mV long. n is then fitted by least squares of ln ID in VGS over that "
        f"window. The second method takes ID / (UT gm) from an operating point in the window's middle, and must lie "
        f"within {slope_factor.LIMIT:.0%} of the fit.",
        "",
        *slope_lines(fits),
        "",
        "The pfet's log ID is straight only below VGS = 0. From 0 V up its local n rises steadily, so the model "
        f"understates the pfet's n wherever our cells drive it, by {pfet_local[0][1] / pfet - 1:.0%} at 0 V and "
        f"{pfet_local[2][1] / pfet - 1:.0%} at 100 mV.",
        "",
        "## The thesis's figures",
        "",
        *figure_lines(rows),
        "",
        "At n = 1 our recomputation gives the thesis's 74.8, 31.5 and 35.9 mV. The thesis's other figures are set "
        "beside ours and are not all reproduced:",
        "",
        "- Section 2.1.3 puts the onset of hysteresis at I0 = I1 = I2 around 84 mV, where equation (18) and the "
        "solver both give 87.1 mV.",
        "- Figure 11 gives a width of 15.3 mV at 150 mV. Appendix B's lower limit of 67.24 mV implies 15.52 mV, "
        "and our solver gives 15.6 mV.",
        "- Section 3.1.1 reads the greatest gains at 60 mV as -5.0 and -3.3 V/V. Equation (16) gives -5.12 and "
        "-3.38 V/V.",
        f"- Section 2.3 quotes 99.7 mV from equation (21) at n = 1.3 for the test chip. Equation (21) gives "
        f"{least_hysteresis_supply(1.3) * 1e3:.1f} mV at n = 1.3, and equation (18) at I1/I0 = I2/I0 = 1 gives "
        f"{hysteresis_supply(1.0, 1.0, 1.3) * 1e3:.1f} mV.",
        "- Figure 10's parameters are garbled in the text, so its asymmetric example is not recomputed.",
        "",
        "## Table III",
        "",
        "The optimum I2/I0 maximises the absolute gain at VDD/2 with I1/I0 = 0 and n = 1.",
        "",
        *table_iii_lines(table_iii),
        "",
    ]
    lines += table_iii_notes(table_iii) + [""]
    lines += [
        "## The cells beside the model",
        "",
        "The cells are the extracted st_inv_1 and the kit's extracted inv_1, at 25 C. The lowest supply with "
        f"hysteresis comes from the benches' slow ramp ({spice.RAMP:g} s up and as long down), bisected to "
        f"{low_supply.HYSTERESIS_RESOLUTION * 1e3:g} mV. A cell has hysteresis when VT+ - VT- is at least "
        f"{low_supply.HYSTERESIS_FLOOR * 1e3:g} mV. Near the onset part of that is the ramp's lag, so the search "
        f"also runs on a ramp {dc_runs.SLOWER} times slower. The gain is the least-squares slope of the up ramp where "
        f"the output lies within {low_supply.GAIN_WINDOW:.0%} of VDD of VDD/2, and its lowest supply at 1 is "
        f"bisected to {low_supply.GAIN_RESOLUTION * 1e3:g} mV. The model row is the solver on st_inv_1's drawn "
        "widths, each device's strength the fit's current scaled by its width.",
        "",
        *cell_lines(study, supplies),
        "",
    ]
    if point is not None:
        lines += [f"Second method: at {point.cell}, {point.corner} and {point.vdd * 1e3:g} mV the ramp's slope reads "
                  f"{point.ramp_gain:.4f} and an operating point with the input held at {point.level * 1e3:.3f} mV, "
                  f"then an AC run at {low_supply.SMALL_SIGNAL_FREQUENCY:g} Hz, reads {point.small_signal_gain:.4f} "
                  f"({point.ramp_gain / point.small_signal_gain - 1:+.1%}, limit {low_supply.GAIN_LIMIT:.0%}).", ""]
    lines += cell_notes(study, supplies)
    lines += sizing.run_section(command, ROOT, seconds, jobs)
    return "\n".join(lines)


def problems(fits, study):
    lines = [f"{model}: {miss}" for model, result in fits.items()
             for miss in slope_factor.second_method_misses(result.fit.n, result.op_n)]
    return lines + low_supply.problems(study)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="The weak-inversion model's figures at n = 1 and at "
                                     "the fitted slope factors, beside the extracted cells', into doc/analysis.md.")
    parser.add_argument("--work", default=str(ROOT / "build" / "analysis"), help="folder for the runs")
    parser.add_argument("--jobs", type=int, help="ngspice sessions at once (default: the number of cores)")
    parser.add_argument("--out", default=str(DOCUMENT), help="the document to write (default: %(default)s)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")

    start = time.monotonic()
    work = Path(args.work)
    try:
        fits = slope_factor.measure(work / "slope_factor")
        study = low_supply.measure(work / "cells", args.jobs)
        rows = model_rows(fits[tech.NFET].fit.n, fits[tech.PFET].fit.n)
        supplies = model_supplies(cell_model(fits))
        table_iii = table_iii_rows()
        seconds = time.monotonic() - start
        command = " ".join([COMMAND, shlex.join(sys.argv[1:] if argv is None else argv)]).strip()
        text = document(fits, rows, table_iii, study, supplies, command, seconds, study.jobs)
    except (AnalysisError, slope_factor.SlopeError, spice.SpiceError, circuits.CircuitError) as error:
        sys.exit(f"{COMMAND}: {error}")
    Path(args.out).write_text(text + "\n")
    print(text)

    gaps = table_iii_gaps(table_iii)
    for vdd, ratio, ours in gaps:
        print(f"gap: Table III gives I2/I0 = {ratio:.3f} at {vdd * 1e3:g} mV, ours is {ours:.4f}")
    if found := problems(fits, study):
        sys.exit(f"{COMMAND}:\n  " + "\n  ".join(found))


if __name__ == "__main__":
    main()
