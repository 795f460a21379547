"""A MOSFET of a cell: the one record that the netlist template and the layout generator both read."""
from __future__ import annotations

from dataclasses import dataclass

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


@dataclass(frozen=True)
class Mos:
    name: str      # instance name without the X prefix, e.g. "M1"
    kind: str      # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float       # um, one finger
    l: float       # um
    role: str = ""  # what it does in the circuit (layout groups and reports use it)
    mirror: str = ""  # the device it mirrors across the cell's axis, if any

    @property
    def model(self) -> str:
        return MODELS[self.kind]
