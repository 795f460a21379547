"""A strict reader of ngspice's binary raw file (one real transient plot), and waveform crossings.

The header is text up to the line "Binary:", then No. Points rows of No. Variables little-endian float64
values. A missing or garbled header line, a wrong variable count, a file shorter or longer than the header
says, or a non-finite value is a DrsarError."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..errors import DrsarError


def read(path: Path) -> dict[str, np.ndarray]:
    """{variable name (lower case): values}; "time" is the axis."""
    path = Path(path)
    if not path.is_file():
        raise DrsarError(f"ngspice raw file {path} is missing")
    data = path.read_bytes()
    marker = b"Binary:\n"
    pos = data.find(marker)
    if pos < 0:
        raise DrsarError(f"{path}: not an ngspice binary raw file (no 'Binary:' line)")
    header = data[:pos].decode("ascii", errors="replace")
    body = data[pos + len(marker):]

    def field(name: str) -> str:
        m = re.findall(rf"(?m)^{name}:\s*(.*?)\s*$", header)
        if len(m) != 1:
            raise DrsarError(f"{path}: raw header has {len(m)} '{name}:' lines, expected one")
        return m[0]

    if field("Flags").split()[0:1] != ["real"]:
        raise DrsarError(f"{path}: raw plot is not real data (Flags: {field('Flags')})")
    try:
        nvar = int(field("No. Variables"))
        npts = int(field("No. Points"))
    except ValueError as exc:
        raise DrsarError(f"{path}: raw header counts are not integers") from exc
    if nvar < 2 or npts < 2:
        raise DrsarError(f"{path}: raw file holds {nvar} variables and {npts} points")
    vm = list(re.finditer(r"(?m)^Variables:[ \t]*$", header))
    if len(vm) != 1:
        raise DrsarError(f"{path}: raw header has no single 'Variables:' list")
    lines = [ln for ln in header[vm[0].end():].splitlines() if ln.strip()]
    if len(lines) != nvar:
        raise DrsarError(f"{path}: raw header lists {len(lines)} variables, expected {nvar}")
    names = []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) < 3 or tok[0] != str(i):
            raise DrsarError(f"{path}: raw variable line {i} is garbled: {ln.strip()!r}")
        names.append(tok[1].lower())
    if names[0] != "time":
        raise DrsarError(f"{path}: raw file's axis is {names[0]!r}, not time")
    if len(body) != nvar * npts * 8:
        raise DrsarError(f"{path}: raw data holds {len(body)} bytes, the header says {nvar * npts * 8}")
    arr = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise DrsarError(f"{path}: raw data holds values that are not finite")
    t = arr[:, 0]
    if np.any(np.diff(t) < 0):
        raise DrsarError(f"{path}: raw time axis is not increasing")
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


def crossings(t: np.ndarray, y: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which y crosses `level` upward (rising) or downward, linearly interpolated."""
    if rising:
        idx = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        idx = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    y0, y1 = y[idx], y[idx + 1]
    return t[idx] + (level - y0) / (y1 - y0) * (t[idx + 1] - t[idx])


def first_after(times: np.ndarray, t0: float, what: str) -> float:
    later = times[times > t0]
    if later.size == 0:
        raise DrsarError(f"raw waveform: no {what} after t = {t0:.6g} s")
    return float(later[0])


def at(t: np.ndarray, y: np.ndarray, t0: float) -> float:
    if not t[0] <= t0 <= t[-1]:
        raise DrsarError(f"raw waveform: t = {t0:.6g} s lies outside the simulated time")
    return float(np.interp(t0, t, y))
