"""Cells of the ADC. Each cell's devices are defined once: a comparator cell builds its DEVICES from the one
StrongARM topology table (cells/strongarm.py) and its own size set, and both the netlist template (drsar.netlist)
and the layout generator (drsar.layout) read those DEVICES."""
from __future__ import annotations

from importlib import import_module

from ..errors import DrsarError

CELLS = ("comp4",)


def get(name: str):
    if name not in CELLS:
        raise DrsarError(f"unknown cell '{name}' (built so far: {', '.join(CELLS)})")
    return import_module(f"{__name__}.{name}")
