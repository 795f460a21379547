"""Fixtures shared by the test files: the checkout's specification and comp4's design written into a temp folder."""
from __future__ import annotations

from pathlib import Path

import pytest

from drsar import spec as specmod


@pytest.fixture(scope="module")
def spec() -> dict:
    return specmod.load()


@pytest.fixture(scope="module")
def design(tmp_path_factory) -> tuple[Path, Path]:
    """comp4's GDS and reference netlist, written by the product's own generators into a temp folder."""
    from drsar import netlist
    from drsar.layout import build
    d = tmp_path_factory.mktemp("design")
    return Path(build.write_gds("comp4", d / "comp4.gds")), netlist.write_cell("comp4", d)
