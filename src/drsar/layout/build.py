"""drsar gds <cell>: write a cell's layout (gdstk) with fixed timestamps, so the bytes depend only on the code."""
from __future__ import annotations

import datetime
from pathlib import Path

import gdstk

from .. import cells
from ..errors import DrsarError
from ..paths import cell_dir

TIMESTAMP = datetime.datetime(2000, 1, 1, 0, 0, 0)
GENERATORS = {"comp4": "strongarm"}


def make_library(cell: str) -> gdstk.Library:
    mod = cells.get(cell)
    gen = GENERATORS.get(cell)
    if gen is None:
        raise DrsarError(f"no layout generator for cell '{cell}'")
    from . import strongarm
    builder = strongarm.StrongArm(mod).build()
    ports = [n for n, _ in builder.labels]
    if ports != list(mod.PORTS):
        raise DrsarError(f"{cell}: layout pins {ports} differ from the ports {list(mod.PORTS)}")
    lib = gdstk.Library(name=cell, unit=1e-6, precision=1e-9)
    lib.add(builder.cell(mod.NAME))
    return lib


def write_gds(cell: str, output: Path | None = None) -> Path:
    out = Path(output) if output else cell_dir(cell) / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    make_library(cell).write_gds(str(out), timestamp=TIMESTAMP)
    return out
