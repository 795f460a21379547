"""Cells of the ADC. Each cell's devices are defined once, in its own module, and read by both the
netlist template (drsar.netlist) and the layout generator (drsar.layout)."""
from __future__ import annotations

from importlib import import_module

from ..errors import DrsarError

CELLS = ("comp4",)


def get(name: str):
    if name not in CELLS:
        raise DrsarError(f"unknown cell '{name}' (built so far: {', '.join(CELLS)})")
    return import_module(f"{__name__}.{name}")
