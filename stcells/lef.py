"""Runs Magic's `lef write` on each built GDS."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from stcells import tech
from stcells.circuits import CircuitError, cell_names, load_cell

SCRIPT = Path(__file__).with_name("magic") / "lef.tcl"


def width(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise CircuitError(f"{gds} holds no cell {name}")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["boundary"])))
    if boundary.is_empty():
        raise CircuitError(f"{gds} has no boundary on {tech.LAYERS['boundary']}")
    return boundary.bbox().width() * layout.dbu


def write(root, name, gds, out):
    cell = load_cell(name, root)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, CELL=name, GDS=str(Path(gds).resolve()), OUT=str(Path(out).resolve()),
               WIDTH=f"{width(gds, name):.3f}", INPUTS=" ".join(cell.inputs or []),
               OUTPUTS=cell.output or "")
    with tempfile.TemporaryDirectory() as work:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)], cwd=work, env=env,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not Path(out).exists():
        raise CircuitError(f"magic wrote no LEF for {name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stcells.lef", description="Write build/lef/CELL.lef with Magic.")
    parser.add_argument("--root", default=".")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        for name in cell_names(args.root):
            path = Path(args.out) / f"{name}.lef"
            path.unlink(missing_ok=True)
            write(args.root, name, Path(args.gds) / f"{name}.gds", path)
            print(path)
    except CircuitError as error:
        sys.exit(f"stcells.lef: {error}")


if __name__ == "__main__":
    main()
