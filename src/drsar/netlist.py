"""drsar netlist: cell subcircuits (the LVS reference and the simulation DUT) and their benches, from jinja2."""
from __future__ import annotations

from pathlib import Path

import jinja2

from . import cells, spec as specmod
from .errors import DrsarError
from .layout.tech import SD_EXT as SD_EXT_NM
from .paths import TEMPLATES, cell_dir

# Source/drain extension of a one-finger device as the layout draws it (drsar.layout.tech, in nm), in um: used
# only for the junction areas of the schematic netlist.
SD_EXT = SD_EXT_NM / 1000.0


def env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def fmt(x: float) -> str:
    """A number as SPICE reads it, in um units for geometry (the kit's models are scaled by 1e-6)."""
    return f"{x:.6g}"


def render_cell(name: str) -> str:
    mod = cells.get(name)
    return env().get_template("cell.sp.j2").render(name=mod.NAME, ports=mod.PORTS, devices=mod.DEVICES,
                                                  sd_ext=SD_EXT, fmt=fmt)


def write_cell(name: str, outdir: Path | None = None) -> Path:
    outdir = outdir or cell_dir(name) / "netlist"
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{name}.spice"
    path.write_text(render_cell(name))
    return path


def write(spec: dict, cell: str, corner: str, outdir: Path | None = None) -> list[Path]:
    """The cell's subcircuit plus its benches at one corner; returns the files written."""
    specmod.cell(spec, cell)
    specmod.corner(spec, corner)
    out = [write_cell(cell, outdir)]
    from .bench import decks  # benches render from the same spec and templates
    out += decks.write_benches(spec, cell, corner, out[0], outdir or out[0].parent)
    return out


def subckt_ports(text: str, name: str, where: str) -> list[str]:
    """The port list of `.subckt name ...` exactly as written (continuation lines joined, parameters dropped)."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise DrsarError(f"{where}: no '.subckt {name}' line")
