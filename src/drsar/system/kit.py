"""The kit's MIM capacitor mismatch, read from its ngspice model under $PDK_ROOT (never typed in).

The combined library's cap_mim_m3_1 (continuous/models_capacitors.spice) computes

    carea = sw_cap_mim_ca * wc * lc * (1 + mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) * sw_mm_cmim
                                          / sqrt(wc * lc * mult))

with wc = w + sw_cap_mim_dw * 1e6 and lc likewise (um), so one device of drawn capacitance C has a relative
standard deviation mismatch_factor * sw_mm_cmim / sqrt(C / sw_cap_mim_ca) (area in um^2) in the `*_mm` sections.
This module checks that the model still has that form, and reads sw_mm_cmim (continuous/models_global.spice),
the nominal sw_cap_mim_ca (continuous/parameters_cap_nom.spice) and mismatch_factor (sky130.lib.spice). Any of
them missing or not parsed is a DrsarError naming the file: never a default.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import DrsarError
from ..paths import kit_file

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FORM = "sw_mm_cmim/sqrt(wc*lc*mult)"


@dataclass(frozen=True)
class MimMismatch:
    sw_mm_cmim: float          # relative sigma times sqrt(um^2)
    ca_F_per_um2: float        # nominal area capacitance
    mismatch_factor: float
    files: tuple[str, ...]     # where each value was read (relative to $PDK_ROOT/<process>)

    def rel_sigma(self, c_fF: float, mult: int = 1) -> float:
        """Relative standard deviation of one device of capacitance c_fF (drawn as one plate, `mult` 1)."""
        if c_fF <= 0:
            raise DrsarError(f"kit MIM mismatch: capacitance must be positive, got {c_fF} fF")
        area_um2 = c_fF * 1e-15 / self.ca_F_per_um2
        return self.mismatch_factor * self.sw_mm_cmim / (area_um2 * mult) ** 0.5


def _text(process: str, rel: str) -> str:
    return kit_file(process, rel).read_text(errors="replace")


def _param(text: str, name: str, where: str) -> float:
    """The leading number of `name = <number> ...` (a `.param` continuation line)."""
    hits = re.findall(rf"(?im)^\s*(?:\.param\s+|\+\s*)?{re.escape(name)}\s*=\s*\{{?\s*({_NUM})", text)
    if not hits:
        raise DrsarError(f"kit MIM mismatch: {name} not found in {where}")
    vals = {float(h) for h in hits}
    if len(vals) != 1:
        raise DrsarError(f"kit MIM mismatch: {name} has {len(vals)} different values in {where}")
    return vals.pop()


def read(spec: dict) -> MimMismatch:
    process = spec["meta"]["process"]
    lib = Path(spec["meta"]["model_library"])            # libs.tech/combined/sky130.lib.spice
    base = lib.parent
    f_model = str(base / "continuous" / "models_capacitors.spice")
    f_global = str(base / "continuous" / "models_global.spice")
    f_nom = str(base / "continuous" / "parameters_cap_nom.spice")
    model = _text(process, f_model)
    m = re.search(r"(?s)\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", model)
    if not m:
        raise DrsarError(f"kit MIM mismatch: no sky130_fd_pr__cap_mim_m3_1 subcircuit in {f_model}")
    body = m.group(1).replace(" ", "")
    if FORM not in body or "sw_cap_mim_ca*wc*lc" not in body:
        raise DrsarError(f"kit MIM mismatch: cap_mim_m3_1 in {f_model} no longer has the form "
                         f"sw_cap_mim_ca*wc*lc*(1+...*{FORM}) that this model reads")
    sw_mm = _param(_text(process, f_global), "sw_mm_cmim", f_global)
    ca = _param(_text(process, f_nom), "sw_cap_mim_ca", f_nom)
    libtext = _text(process, str(lib))
    mf = {float(v) for v in re.findall(rf"(?im)^\s*\.param\s+mismatch_factor\s*=\s*({_NUM})", libtext)}
    if len(mf) != 1:
        raise DrsarError(f"kit MIM mismatch: mismatch_factor not found once in {lib}")
    for name, v in (("sw_mm_cmim", sw_mm), ("sw_cap_mim_ca", ca), ("mismatch_factor", next(iter(mf)))):
        if not v > 0:
            raise DrsarError(f"kit MIM mismatch: {name} = {v} is not positive")
    return MimMismatch(sw_mm_cmim=sw_mm, ca_F_per_um2=ca, mismatch_factor=mf.pop(),
                       files=(f_model, f_global, f_nom, str(lib)))
