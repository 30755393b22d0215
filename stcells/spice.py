import itertools
import math
import os
import re
import shutil
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from stcells import schematic

# signoff's start-up settings, so that our figures and its own agree
INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
TIMEOUT = 600  # s, a guard against a hung session, never a limit of the work

MODEL_FILES = ("parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
               "models_global.spice", "models_fet.spice")

# At L = 0.35 um and ss a 0.5 s ramp read VT+ 1.8 mV above a DC sweep, and this one 0.4 mV
RAMP = 5.0  # s up, and as long down
RAMP_STEPS = 1000  # the input moves at most VDD / 1000 in one time step

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|simulation interrupted|timestep too small|"
                   r"unable to open|could not find|can't find model|undefined parameter|unknown subckt|"
                   r"no such command|unimplemented|too (few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"^\s*error: measure\s+(\w+)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SAFE = re.compile(r"[^\w.+-]")  # characters kept in a run folder's name


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()  # (name, value) of the corner's own parameters, such as vddh

    def param(self, name):
        for key, value in self.params:
            if key == name:
                return value
        raise SpiceError(f"corner {self.name} has no parameter {name}")


def load_corners(path):
    """{name: Corner} of the specification's [[corner]] tables."""
    try:
        with open(path, "rb") as file:
            tables = tomllib.load(file).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {path}: {error}") from None
    try:
        found = {table["name"]: Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                                       tuple((key, float(value)) for key, value in table.get("params", {}).items()))
                 for table in tables}
    except (KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"{path}: a [[corner]] lacks a name, process, vdd or temp ({error})") from None
    if not found:
        raise SpiceError(f"{path} holds no [[corner]]")
    return found


# The 1.8 V corners of stcells.toml and the 0.5 V ones of stcells_0v50.toml, which has Verilog models of its own
LIMITS = [Path(__file__).resolve().parents[1] / "signoff" / name
          for name in ("stcells.limits.toml", "stcells_0v50.limits.toml")]
CORNERS = {name: corner for path in LIMITS for name, corner in load_corners(path).items()}


# DECKS

def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the sky130A models cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"


def header(corner, seed=None):
    """Model cards of the corner, its temperature and vdd. A seed (1 or more) makes the run one mismatch sample.

    The kit's files are included one by one, because loading them through sky130.lib.spice costs 8 to 10 s.
    """
    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise SpiceError(f"mismatch seed {seed!r}: a sample needs a whole number of 1 or more")
    folder = model_folder()
    files = [folder / name.format(process=corner.process) for name in MODEL_FILES]
    for path in files:
        if not path.is_file():
            raise SpiceError(f"model file {path} is missing")
    lines = [f".param MC_MM_SWITCH={int(seed is not None)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params]
    return "\n".join(lines) + "\n"


def for_ngspice(netlist):
    """A CDL netlist as ngspice reads it: the kit's FETs are subcircuits, so each M line becomes an X line."""
    return re.sub(r"(?m)^M", "XM", netlist)


def subcircuit(cell, sizes):
    return for_ngspice(schematic.netlist(cell, sizes))


def deck(title, corner, body, seed=None):
    return f"* {title} at {corner.name}\n{header(corner, seed)}{body.rstrip()}\n.end\n"


# RUNS

def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", done.stdout)
    if not found:
        raise SpiceError(f"ngspice --version printed no version: {done.stdout.strip()[:200]!r}")
    return found[0]


def measures(log, needs, where):
    """{name: value} of the log's 'name = number' lines. A needed name that is missing or not a number raises."""
    found, garbled, failed = {}, {}, {}
    for line in log.splitlines():
        if match := FAILED_MEASURE.match(line):
            failed[match[1].lower()] = line.strip()
        elif match := VALUE.match(line):
            name = match[1].lower()
            try:
                found[name] = float(match[2])
                garbled.pop(name, None)
            except ValueError:
                garbled[name] = line.strip()
    for name in needs:
        name = name.lower()
        if name in garbled:
            raise SpiceError(f"{where}: measure {name} is not a number: {garbled[name]!r}")
        if name in failed:
            raise SpiceError(f"{where}: measure {name} failed: {failed[name]!r}")
        if name not in found or not math.isfinite(found[name]):
            raise SpiceError(f"{where}: no measure {name} in the log")
    return found


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]


def run(text, folder, needs=(), init=INIT, timeout=TIMEOUT, files=None):
    """Run one deck in a folder of its own, with its own start-up file and any files it sources. Returns the log's
    measures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=False)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    path = folder / "deck.sp"
    path.write_text(text)
    for tool in ("stdbuf", "ngspice"):
        if not shutil.which(tool):
            raise SpiceError(f"{path}: {tool} is not on PATH")

    # ngspice also reads a .spiceinit in its working folder, so it runs in this one.
    # Without stdbuf a message on stderr can land inside a printed number.
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except subprocess.TimeoutExpired as error:
        log = error.stdout or b""  # bytes even in text mode
        (folder / "deck.log").write_text(log if isinstance(log, str) else log.decode(errors="replace"))
        raise SpiceError(f"{path}: ngspice timed out after {timeout:g} s") from None
    (folder / "deck.log").write_text(done.stdout)

    if found := errors(done.stdout):
        raise SpiceError(f"{path}: ngspice reported {'; '.join(found[:3])}")
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with code {done.returncode}")
    return measures(done.stdout, needs, path)


class Simulator:
    """ngspice sessions on a pool of workers, one thread each, every session in a new folder under root."""

    def __init__(self, root, jobs=None, timeout=TIMEOUT):
        self.root = Path(root)
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.timeout = timeout
        self.pool = ThreadPoolExecutor(self.jobs)
        self.count = itertools.count(1)
        self.lock = threading.Lock()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.pool.shutdown(cancel_futures=True)

    def folder(self, name):
        with self.lock:
            number = next(self.count)
        return self.root / f"{number:05d}_{SAFE.sub('_', name)}"

    def submit(self, name, text, needs=(), init=INIT):
        return self.pool.submit(run, text, self.folder(name), needs, init, self.timeout)

    def run(self, name, text, needs=(), init=INIT):
        return self.submit(name, text, needs, init).result()

    def map(self, function, items):
        """function over items at once, in threads of their own, since function may itself wait on run."""
        items = list(items)
        if not items:
            return []
        with ThreadPoolExecutor(len(items)) as threads:
            return list(threads.map(function, items))


# TRIP POINTS

def ramp_body(dut, ramp=RAMP, outputs=(("", "y"),)):
    """Input a ramped up and back down on dut, whose supply is vpwr.

    outputs lists (suffix, node) pairs, each measured as vt_up and vt_down with the suffix added. A DC sweep
    cannot be used here: under the kit's HSPICE start-up it loses the branch a hysteretic cell is on.
    """
    lines = [dut.rstrip(), "vpwr vpwr 0 {vdd}", f"va a 0 pwl(0 0 {ramp:g} {{vdd}} {2 * ramp:g} 0)",
             f".tran {ramp / RAMP_STEPS:g} {2 * ramp:g}"]
    for suffix, node in outputs:
        lines += [f".meas tran vt_up{suffix} find v(a) when v({node})={{vdd/2}} fall=1 from=0 to={ramp:g}",
                  f".meas tran vt_down{suffix} find v(a) when v({node})={{vdd/2}} rise=1 from={ramp:g} to={2 * ramp:g}"]
    return "\n".join(lines) + "\n"


def trip_points(simulator, name, corner, dut, seed=None, ramp=RAMP):
    """(VT+, VT-) in volts: the input levels where y crosses VDD/2 on the way up and on the way down."""
    text = deck(name, corner, ramp_body(dut, ramp), seed)
    found = simulator.run(name, text, needs=("vt_up", "vt_down"))
    return found["vt_up"], found["vt_down"]
