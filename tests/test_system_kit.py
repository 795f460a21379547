"""The kit's MIM mismatch as the model reads it from $PDK_ROOT (drsar.system.kit): the values of the installed kit,
and a clear error (never a default) when a file is missing, a value is gone or garbled, or the model's formula
changed. The damaged kits are copies of the four files made in tmp_path at test time."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from drsar.errors import DrsarError
from drsar.system import kit

FILES = ("continuous/models_capacitors.spice", "continuous/models_global.spice",
         "continuous/parameters_cap_nom.spice", "sky130.lib.spice")


def test_the_installed_kits_values(spec):
    m = kit.read(spec)
    assert (m.sw_mm_cmim, m.ca_F_per_um2, m.mismatch_factor) == (4.7e-3, 2e-15, 1.0)
    # a 60 fF plate is 30 um^2: 0.47 % / sqrt(30)
    assert m.rel_sigma(60.0) == pytest.approx(4.7e-3 / 30 ** 0.5, rel=1e-12)
    assert m.rel_sigma(240.0) == pytest.approx(m.rel_sigma(60.0) / 2, rel=1e-12)
    with pytest.raises(DrsarError):
        m.rel_sigma(-1.0)


def fake_kit(tmp_path: Path, monkeypatch, edit: tuple[str, str, str] | None = None, drop: str | None = None) -> None:
    src = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    dst = tmp_path / "sky130A" / "libs.tech" / "combined"
    for f in FILES:
        if f == drop:
            continue
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src / f, dst / f)
    if edit:
        f, old, new = edit
        text = (dst / f).read_text(errors="replace")
        assert old in text, old
        (dst / f).write_text(text.replace(old, new, 1))   # the first occurrence only
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_a_copy_of_the_kit_reads_the_same(spec, tmp_path, monkeypatch):
    want = kit.read(spec)
    fake_kit(tmp_path, monkeypatch)
    got = kit.read(spec)
    assert (got.sw_mm_cmim, got.ca_F_per_um2, got.mismatch_factor) == (want.sw_mm_cmim, want.ca_F_per_um2,
                                                                     want.mismatch_factor)


@pytest.mark.parametrize("drop", FILES)
def test_a_missing_kit_file_is_an_error(spec, tmp_path, monkeypatch, drop):
    fake_kit(tmp_path, monkeypatch, drop=drop)
    with pytest.raises(DrsarError, match="kit file missing"):
        kit.read(spec)


@pytest.mark.parametrize("edit,words", [
    (("continuous/models_global.spice", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim_gone = 4.700e-03"),
     "sw_mm_cmim not found"),
    (("continuous/models_global.spice", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim = abc"), "sw_mm_cmim not found"),
    (("continuous/models_global.spice", "sw_mm_cmim = 4.700e-03", "sw_mm_cmim = -4.700e-03"), "not positive"),
    (("continuous/parameters_cap_nom.spice", "sw_cap_mim_ca", "sw_cap_mim_xx"), "sw_cap_mim_ca not found"),
    (("continuous/models_capacitors.spice", "sw_mm_cmim/sqrt(wc*lc*mult)", "sw_mm_cmim/(wc*lc*mult)"),
     "no longer has the form"),
    (("continuous/models_capacitors.spice", ".subckt  sky130_fd_pr__cap_mim_m3_1", ".subckt  other_cap"),
     "no sky130_fd_pr__cap_mim_m3_1"),
    (("sky130.lib.spice", "mismatch_factor=1", "mismatch_factor=2"), "mismatch_factor not found once"),
])
def test_a_garbled_kit_is_an_error(spec, tmp_path, monkeypatch, edit, words):
    fake_kit(tmp_path, monkeypatch, edit=edit)
    with pytest.raises(DrsarError, match=words):
        kit.read(spec)


def test_nokit_is_an_error(spec, tmp_path, monkeypatch):
    bad = dict(spec, meta=dict(spec["meta"], process="nokit"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DrsarError, match="process kit 'nokit' not found"):
        kit.read(bad)
