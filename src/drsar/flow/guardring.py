"""drsar guardring <cell>: the layout check that finds a closed p-tap guard ring around the cell's devices.

A ring is a connected region of tap (65/44) under psdm (94/20) with a hole; the check passes only when one ring's
holes together contain every device diffusion (65/20) of the cell, whole. The GDS is read with gdstk and the
top cell is flattened (every sub-cell's shapes count). A missing GDS or top cell is an error."""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..errors import DrsarError
from ..paths import rel
from . import magic

TAP = (65, 44)
PSDM = (94, 20)
DIFF = (65, 20)
PRECISION = 1e-3   # um (1 nm): the boolean grid, finer than the 5 nm manufacturing grid
FRAME = 1.0        # um added around a tap region to find its outside


def _layer(cell: gdstk.Cell, ld: tuple[int, int]) -> list[gdstk.Polygon]:
    return cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None, layer=ld[0], datatype=ld[1])


def _merge(polys: list[gdstk.Polygon]) -> list[gdstk.Polygon]:
    return gdstk.boolean(polys, [], "or", precision=PRECISION) if polys else []


def _area(polys: list[gdstk.Polygon]) -> float:
    return sum(p.area() for p in polys)


def holes(region: gdstk.Polygon) -> list[gdstk.Polygon]:
    """The holes of one merged region: the parts of a frame around it, minus the region, that are not
    connected to the frame's outside."""
    (x0, y0), (x1, y1) = region.bounding_box()
    frame = gdstk.rectangle((x0 - FRAME, y0 - FRAME), (x1 + FRAME, y1 + FRAME))
    parts = gdstk.boolean(frame, region, "not", precision=PRECISION)
    corner = (x0 - FRAME / 2, y0 - FRAME / 2)
    return [p for p in parts if not p.contain(corner)]


def top_cell(gds: Path, cell: str) -> gdstk.Cell:
    if not Path(gds).is_file():
        raise DrsarError(f"GDS not found: {gds} (run `drsar gds <cell>` first)")
    try:
        lib = gdstk.read_gds(str(gds))
    except Exception as exc:  # gdstk raises plain errors on a damaged file
        raise DrsarError(f"GDS {gds} cannot be read: {exc}") from exc
    for c in lib.cells:
        if c.name == cell:
            return c
    raise DrsarError(f"top cell '{cell}' is not in {gds}")


def check(gds: Path, cell: str) -> dict:
    top = top_cell(gds, cell)
    ptap = gdstk.boolean(_layer(top, TAP), _layer(top, PSDM), "and", precision=PRECISION)
    devices = _merge(_layer(top, DIFF))
    rings = []
    for region in ptap:
        h = holes(region)
        if h:
            rings.append((region, h))
    best = 0
    lines = []
    for i, (region, h) in enumerate(rings, 1):
        inside = [d for d in devices if _area(gdstk.boolean(d, h, "not", precision=PRECISION)) <= PRECISION ** 2]
        best = max(best, len(inside))
        (x0, y0), (x1, y1) = region.bounding_box()
        lines.append(f"ring {i} ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f}) um, {len(h)} hole(s): encloses "
                     f"{len(inside)} of {len(devices)} device diffusions")
    outside = []
    if rings and best < len(devices):
        allholes = [p for _, h in rings for p in h]
        for d in devices:
            if _area(gdstk.boolean(d, allholes, "not", precision=PRECISION)) > PRECISION ** 2:
                (x0, y0), (x1, y1) = d.bounding_box()
                outside.append(f"({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f})")
    if not devices:
        detail = "no device diffusion (65/20) in the cell"
    elif not rings:
        detail = (f"no closed p-tap ring (tap 65/44 under psdm 94/20) among {len(ptap)} p-tap region(s); "
                  f"{len(devices)} device diffusions unguarded")
    else:
        detail = "; ".join(lines)
        if outside:
            detail += "; not inside any ring: " + ", ".join(outside[:10]) + (" ..." if len(outside) > 10 else "")
    ok = bool(devices) and bool(rings) and best == len(devices)
    return {"cell": cell, "gds": rel(Path(gds)), "rings": len(rings), "devices": len(devices),
            "enclosed": best, "pass": ok, "detail": detail}


def main(spec: dict, cell: str) -> int:
    rundir = magic.step_dir(cell, "guardring")
    out = rundir / "guardring.json"
    magic.fresh(out)
    res = check(magic.default_gds(cell), cell)
    magic.write_json(out, res)
    print(f"guardring {cell}: {res['rings']} ring(s), {res['enclosed']} of {res['devices']} device diffusions "
          f"enclosed -> {'PASS' if res['pass'] else 'FAIL'} ({rel(out)})")
    return 0 if res["pass"] else 1
