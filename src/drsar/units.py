"""How the project shows a figure: SI unit -> the unit it is printed in, for every report and datasheet."""
from __future__ import annotations

DISPLAY = {"J": ("fJ", 1e15), "V": ("mV", 1e3), "s": ("ns", 1e9), "W": ("uW", 1e6), "F": ("fF", 1e15),
           "mm2": ("mm2", 1.0), "S/s": ("MS/s", 1e-6)}


def show(value: float | None, unit: str, digits: int = 4) -> str:
    """A figure in its display unit ("not measured" for None)."""
    if value is None:
        return "not measured"
    if unit == "V" and abs(value) >= 0.1:
        return f"{value:.{digits}g} V"
    u, k = DISPLAY.get(unit, (unit, 1.0))
    return f"{value * k:.{digits}g} {u}"
