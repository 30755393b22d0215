import argparse
import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stcells import spice, tech
from stcells.bench import BenchError, wrdata_rows
from stcells.dc_runs import fresh, share_misses

COMMAND = "python -m stcells.studies.slope_factor"
CORNER = dataclasses.replace(spice.CORNERS["tt_025C_0v50"], name="tt_027C", temp=27.0)
VDS = 0.2  # V, near 8 UT, so the drain term 1 - exp(-VDS/UT) is within 0.05% of 1
BOTTOM = -0.3  # V, the sweep's first |VGS|: the pfet's log ID bends from 0 V up, and is straight only below
TOP = 0.6  # V, the sweep's last |VGS|
STEP = 0.001  # V
SWEEP_FILE = "sweep.dat"

TOLERANCE = 0.02  # local n within 2% of its least value counts as straight
MIN_SPAN = 0.050  # V
MIN_POINTS = 11  # a 50 mV window at 5 mV steps
LIMIT = 0.03  # gm/ID n against the fit's n
LEVELS = (0.0, 0.05, 0.1, 0.15, 0.25)  # V, |VGS| at which local n is reported, where the cells work

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15  # K


class SlopeError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str  # in st_inv_1
    model: str
    width: float  # um, one finger
    length: float  # um


DEVICES = (Device("N0_A", tech.NFET, 0.51, 0.18), Device("P0_A", tech.PFET, 0.42, 0.18))


@dataclass(frozen=True)
class Fit:
    n: float
    low: float  # V, the window's first |VGS|
    high: float  # V, its last
    points: int
    residual: float  # RMS of ln ID about the fitted line
    current: float  # A, the line's |ID| at VGS = 0


@dataclass(frozen=True)
class Result:
    device: Device
    fit: Fit
    op_vgs: float  # V, the middle of the fit's window
    op_n: float  # ID / (UT gm) there
    local: tuple = ()  # (|VGS|, local n) at LEVELS

    @property
    def difference(self):
        return (self.op_n - self.fit.n) / self.fit.n


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS) / CHARGE


# READING

def read_sweep(path):
    """(|VGS|, |ID|) arrays of a wrdata file, |VGS| rising."""
    try:
        rows = wrdata_rows(path, ("vgs", "id"), "slope factor", "sweep file")
    except BenchError as error:
        raise SlopeError(str(error)) from None
    if not rows:
        raise SlopeError(f"slope factor: sweep file {path} holds no points")

    vgs, current = np.array(rows).T
    steps = np.diff(vgs)
    if np.all(steps < 0):
        vgs, current = vgs[::-1], current[::-1]
    elif not np.all(steps > 0):
        direction = np.sign(steps[0])
        turn = int(np.flatnonzero(np.sign(steps) != direction)[0]) if direction else 0
        raise SlopeError(f"slope factor: sweep file {path} is not monotonic in VGS "
                         f"({vgs[turn]:g} V is followed by {vgs[turn + 1]:g} V)")
    return vgs, current


# FIT

def local_n(vgs, current, temperature_c):
    """n at each sample from the central difference of ln ID; where ln ID does not rise, n is infinite."""
    slope = np.gradient(np.log(current), vgs)
    rising = slope > 0
    return np.where(rising, 1 / (thermal_voltage(temperature_c) * np.where(rising, slope, 1.0)), np.inf)


def window(local, tolerance=TOLERANCE):
    """First and last index of the run of samples around the least local n that stay within tolerance of it."""
    least = int(np.argmin(local))
    bound = local[least] * (1 + tolerance)
    low = least
    while low > 0 and local[low - 1] <= bound:
        low -= 1
    high = least
    while high < len(local) - 1 and local[high + 1] <= bound:
        high += 1
    return low, high


def fit(vgs, current, temperature_c, where="sweep"):
    """The slope factor n of ID = I exp(VGS / (n UT)), fitted where ln ID is straight in VGS."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.ndim != 1:
        raise SlopeError(f"{where}: {vgs.size} VGS values against {current.size} currents")
    if vgs.size < 3:
        raise SlopeError(f"{where}: {vgs.size} points, not a sweep")
    if not np.all(np.isfinite(vgs)) or not np.all(np.diff(vgs) > 0):
        raise SlopeError(f"{where}: VGS does not rise steadily")
    bad = np.flatnonzero(~np.isfinite(current) | (current <= 0))
    if bad.size:
        raise SlopeError(f"{where}: |ID| is {current[bad[0]]:g} A at {vgs[bad[0]]:g} V, "
                         f"and {bad.size} points in all are not positive and finite")

    local = local_n(vgs, current, temperature_c)
    if not np.any(np.isfinite(local)):
        raise SlopeError(f"{where}: ln ID never rises with VGS")
    low, high = window(local)
    span, points, least = vgs[high] - vgs[low], high - low + 1, local[np.argmin(local)]
    # The span is rounded to 1 uV, since a window of exactly 50 mV on the 1 mV grid comes out a hair short
    if round(span, 6) < MIN_SPAN or points < MIN_POINTS:
        raise SlopeError(f"{where}: ln ID is never straight in VGS. Local n stays within {TOLERANCE:.0%} of its "
                         f"least {least:.4f} only from {vgs[low]:.3f} V to {vgs[high]:.3f} V ({span * 1e3:.0f} mV, "
                         f"{points} points), short of the {MIN_SPAN * 1e3:.0f} mV and {MIN_POINTS} points a fit needs")

    x, y = vgs[low:high + 1], np.log(current[low:high + 1])
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.sqrt(np.mean((y - (slope * x + intercept)) ** 2)))
    n = 1 / (thermal_voltage(temperature_c) * slope)
    return Fit(float(n), float(vgs[low]), float(vgs[high]), points, residual, float(math.exp(intercept)))


def fit_sweep(path, temperature_c):
    return fit(*read_sweep(path), temperature_c, where=str(path))


def local_at(vgs, current, temperature_c, levels=LEVELS):
    """((|VGS|, local n), ...) at each level, which must lie inside the sweep."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    outside = [level for level in levels if not vgs[0] <= level <= vgs[-1]]
    if outside:
        raise SlopeError(f"|VGS| of {outside[0]:g} V lies outside the sweep, {vgs[0]:g} to {vgs[-1]:g} V")
    local = local_n(vgs, current, temperature_c)
    return tuple((level, float(np.interp(level, vgs, local))) for level in levels)


# SECOND METHOD

def second_method_misses(fit_n, op_n, limit=LIMIT):
    """Misses of the gm/ID n against the fit's n, as lines; none when they agree within limit."""
    return share_misses(op_n, fit_n, limit,
                        lambda share: f"gm/ID gives n = {op_n:.4f}, {share:+.2%} from the fit's {fit_n:.4f}, "
                                      f"beyond {limit:.0%}",
                        f"undecided: fit n {fit_n:g}, gm/ID n {op_n:g}")


# DECKS

def circuit(device, vgs):
    """The device with |VDS| = VDS and |VGS| = vgs; the source vd carries -ID for either type."""
    size = f"w={device.width:g} l={device.length:g}"
    if device.model == tech.NFET:
        lines = [f"vd d 0 {VDS:g}", f"vg g 0 {vgs:g}", f"xm1 d g 0 0 {device.model} {size}"]
    elif device.model == tech.PFET:
        lines = ["vs s 0 {vdd}", f"vd s d {VDS:g}", f"vg s g {vgs:g}", f"xm1 d g s s {device.model} {size}"]
    else:
        raise SlopeError(f"{device.name}: {device.model} is neither {tech.NFET} nor {tech.PFET}")
    return "\n".join(lines) + "\n"


def sweep_body(device):
    """The sweep reads the channel's own current at the model card, because -i(vd) also carries gmin's 0.2 pA."""
    parameter = f"@m.xm1.m{device.model}[id]"
    return f"""{circuit(device, 0)}.control
save {parameter}
dc vg {BOTTOM:g} {TOP:g} {STEP:g}
let id = abs({parameter})
wrdata {SWEEP_FILE} id
.endc
"""


def op_body(device, vgs):
    parameter = f"@m.xm1.m{device.model}"
    return f"""{circuit(device, vgs)}.control
op
let gm = {parameter}[gm]
let id = {parameter}[id]
print gm id
.endc
"""


# RUNS

def gm_over_id(found, temperature_c, where):
    gm, current = found["gm"], found["id"]
    if gm <= 0 or current <= 0:
        raise SlopeError(f"{where}: gm {gm:g} S and ID {current:g} A, not both positive")
    return current / (thermal_voltage(temperature_c) * gm)


def measure_device(work, device, corner=CORNER):
    folder = work / f"{device.name}_sweep"
    spice.run(spice.deck(f"{device.model} ID against VGS", corner, sweep_body(device)), folder)
    vgs_swept, current = read_sweep(folder / SWEEP_FILE)
    fitted = fit(vgs_swept, current, corner.temp, where=str(folder / SWEEP_FILE))
    local = local_at(vgs_swept, current, corner.temp)

    vgs = round((fitted.low + fitted.high) / 2 / STEP) * STEP
    folder = work / f"{device.name}_op"
    text = spice.deck(f"{device.model} at VGS = {vgs:.3f} V", corner, op_body(device, vgs))
    op = spice.run(text, folder, ("gm", "id"))
    return Result(device, fitted, vgs, gm_over_id(op, corner.temp, folder / "deck.sp"), local)


def measure(work, devices=DEVICES, corner=CORNER):
    """{model: Result} of each device, every ngspice run in a new folder under work, which is cleared first."""
    work = fresh(Path(work))
    return {device.model: measure_device(work, device, corner) for device in devices}


# REPORT

def table(results):
    header = ["device", "W/L (um)", "n", "window (mV)", "points", "residual", "gm/ID n", "at VGS (mV)", "difference"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for model, result in results.items():
        found, device = result.fit, result.device
        cells = [f"{model} ({device.name})", f"{device.width:.2f}/{device.length:.2f}", f"{found.n:.4f}",
                 f"{found.low * 1e3:.0f} to {found.high * 1e3:.0f}", str(found.points), f"{found.residual:.2e}",
                 f"{result.op_n:.4f}", f"{result.op_vgs * 1e3:.0f}", f"{result.difference:+.2%}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Fit the weak-inversion slope factor of N0_A and P0_A "
                                                               f"of st_inv_1 at {CORNER.process}, {CORNER.temp:g} C.")
    parser.add_argument("--work", default="build/slope_factor", help="folder for the runs (default: %(default)s)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        results = measure(args.work)
    except (spice.SpiceError, SlopeError) as error:
        sys.exit(f"{COMMAND}: {error}")
    print(f"Slope factor at {CORNER.process}, {CORNER.temp:g} C, |VDS| = {VDS:g} V "
          f"(UT = {thermal_voltage(CORNER.temp) * 1e3:.3f} mV)")
    print(table(results))
    print(f"({time.monotonic() - start:.1f} s)")

    misses = [f"{model}: {miss}" for model, result in results.items()
              for miss in second_method_misses(result.fit.n, result.op_n)]
    if misses:
        sys.exit("\n".join(misses))


if __name__ == "__main__":
    main()
