"""Own checks of what signoff does not judge, each run as python -m stcells.checks.NAME."""

import sys
from pathlib import Path

import klayout.db as db


class CheckFailed(Exception):
    """A failed check, with the plain message that its command prints."""


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"missing GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckFailed(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckFailed(f"{path} holds no cell {name}")
    return layout, cell


def report(check):
    """Run a check for a command line: print its result, or the failure and 1."""
    try:
        print(check())
    except CheckFailed as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0
