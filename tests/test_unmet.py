"""drsar unmet: the one list (spec/unmet.toml) names what the drsar requirements ask that is not built or not met,
every ref in it exists in spec/drsar.toml, and --check fails when a judged miss is not listed or a listed figure
now passes."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import pytest

from drsar import signoff, unmet
from drsar.errors import DrsarError

CASES = Path(__file__).parent / "cases"
CELL = "comp4"


@pytest.fixture(scope="module")
def entries() -> list[dict]:
    return unmet.load()


@pytest.fixture(scope="module")
def base(entries) -> list[dict]:
    """The committed list without its cell-figure entries (those follow the current build's misses)."""
    return [e for e in entries if e["kind"] != "figure"]


def base_toml(tmp_path: Path) -> Path:
    """spec/unmet.toml without its cell-figure entries, as a file."""
    text = unmet.default_path().read_text()
    head, *blocks = text.split("[[unmet]]")
    keep = [b for b in blocks if 'kind = "figure"' not in b]
    keep = ["\n".join(line for line in b.split("\n") if not line.startswith("status = ")) for b in keep]
    p = tmp_path / "unmet.toml"
    p.write_text(head + "".join("[[unmet]]" + b for b in keep))
    return p


def test_check_fails_when_a_status_cannot_be_read(spec, clean, tmp_path, monkeypatch, capsys):
    """The ENOB row's model figure comes from build/system/fft.json: absent or without the key, --check fails."""
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path))
    (tmp_path / CELL).mkdir(parents=True)
    (tmp_path / CELL / "signoff.json").write_text(json.dumps(_report(spec, clean)))
    text = base_toml(tmp_path).read_text().replace(
        'id = "enob"\n', 'id = "enob"\nstatus = "system/fft.json#rows.enob.text"\n', 1)
    lst = tmp_path / "with_status.toml"
    lst.write_text(text)
    assert unmet.main(spec, check=True, path=lst) == 1
    assert "build/system/fft.json gives no rows.enob.text" in capsys.readouterr().out
    (tmp_path / "system").mkdir()
    (tmp_path / "system" / "fft.json").write_text(json.dumps({"rows": {"enob": {}}}))
    assert unmet.main(spec, check=True, path=lst) == 1
    (tmp_path / "system" / "fft.json").write_text(json.dumps({"rows": {"enob": {"text": "behavioural: 10.6 bit"}}}))
    assert unmet.main(spec, check=True, path=lst) == 0
    assert "build/system/fft.json says: behavioural: 10.6 bit" in capsys.readouterr().out


@pytest.fixture
def clean() -> dict:
    data = json.loads((CASES / "signoff_comp4_clean.json").read_text())
    data.pop("_comment")
    return data


def test_every_ref_exists_in_the_spec(spec, entries):
    refs = [e["ref"] for e in entries if "ref" in e]
    assert refs
    for ref in refs:
        unmet.resolve(spec, ref)      # raises on a ref that is not in spec/drsar.toml
    unmet.validate(spec, entries)


def test_list_holds_what_is_not_built(spec, entries):
    ids = {e["id"] for e in entries}
    refs = {e.get("ref") for e in entries}
    # every binding row (the ADC is not built) and every stretch row
    for name, row in spec["rows"].items():
        assert f"rows.{name}" in refs
    assert sum(e["kind"] == "binding row" for e in entries) == 6
    # commands, cells, comp4's open items, proofs, faults, layout, extraction, next release
    for i in ("cmd_fft", "cmd_views", "comp1", "comp2", "comp3", "dac_msb", "boot", "delay", "top",
              "comp4_trim", "comp4_noise", "density_fill", "rc_extraction", "lms_verilog", "two_mode_comparator",
              "sg13g2_port"):
        assert i in ids, i
    assert "cmd_plan" not in ids            # drsar plan is built
    for group in ("proofs", "faults"):
        for name, item in spec[group].items():
            assert (f"{group}.{name}" in refs) != unmet.built(item), name
    assert "cells.comp4.limits.noise" in refs
    for e in entries:
        if e["kind"] == "next release":
            assert "next release" in e["reason"]
        if e["kind"] in ("binding row", "stretch row"):
            assert e["best"]


def test_built_faults_name_a_test_that_exists(spec):
    import re
    root = Path(__file__).resolve().parent.parent
    named = [item["test"] for group in ("proofs", "faults") for item in spec[group].values() if unmet.built(item)]
    assert named, "no fault or proof is marked built"
    for ref in named:
        path, _, func = ref.partition("::")
        text = (root / path).read_text()
        assert re.search(rf"(?m)^def {re.escape(func)}\(", text), ref


def test_a_built_fault_on_the_list_or_an_unbuilt_one_off_it_fails(spec, entries):
    built = next(n for n, f in spec["faults"].items() if unmet.built(f))
    listed = copy.deepcopy(entries) + [{"id": "x", "kind": "fault", "ref": f"faults.{built}", "what": "w",
                                        "reason": "r", "best": "b"}]
    with pytest.raises(DrsarError, match="is built"):
        unmet.validate(spec, listed)
    unbuilt = copy.deepcopy(spec)
    del unbuilt["faults"][built]["test"]
    with pytest.raises(DrsarError, match=f"faults.{built} is not on the list"):
        unmet.validate(unbuilt, entries)


def test_no_layout_error_is_ever_listed(entries):
    for e in entries:
        text = f"{e.get('ref', '')} {e['id']}".lower()
        for word in ("drc", "lvs", "port_order", "guardring"):
            assert not (e["kind"] == "figure" and word in text)


def test_bad_ref_and_missing_row_fail(spec, entries):
    bad = copy.deepcopy(entries) + [{"id": "ghost", "kind": "binding row", "ref": "rows.ghost", "what": "w",
                                     "reason": "r", "best": "b"}]
    with pytest.raises(DrsarError, match="rows.ghost"):
        unmet.validate(spec, bad)
    fewer = [e for e in entries if e.get("ref") != "rows.sfdr"]
    with pytest.raises(DrsarError, match="rows.sfdr is not on the list"):
        unmet.validate(spec, fewer)
    unset = copy.deepcopy(spec)
    unset["cells"]["comp4"]["limits"]["syn"] = {"sense": "max", "unit": "V", "source": "s", "derivation": "d"}
    fig = copy.deepcopy(entries) + [{"id": "f", "kind": "figure", "ref": "cells.comp4.limits.syn", "what": "w",
                                     "reason": "r", "best": "b"}]
    with pytest.raises(DrsarError, match="has a number"):
        unmet.validate(unset, fig)
    with pytest.raises(DrsarError, match="cells.comp4.limits.syn is not on the list"):
        unmet.validate(unset, entries)
    wrong_kind = copy.deepcopy(entries)
    next(e for e in wrong_kind if e.get("ref") == "rows.enob")["kind"] = "stretch row"
    with pytest.raises(DrsarError, match="not one"):
        unmet.validate(spec, wrong_kind)


@pytest.mark.parametrize("text,words", [
    ("", "no [[unmet]] entries"),
    ('[[unmet]]\nid = "a"\nkind = "cell"\nwhat = "w"\nreason = "r"\n', "has no 'best'"),
    ('[[unmet]]\nid = "a"\nkind = "wish"\nwhat = "w"\nreason = "r"\nbest = "b"\n', "kind 'wish'"),
    ('[[unmet]\n', "not valid TOML"),
])
def test_garbled_list_fails(tmp_path, text, words):
    p = tmp_path / "unmet.toml"
    p.write_text(text)
    with pytest.raises(DrsarError, match=words.replace("[", r"\[").replace("]", r"\]")):
        unmet.load(p)


def _report(spec, clean, **changes) -> dict:
    r = copy.deepcopy(clean)
    for (view, corner, fig), v in changes.get("values", {}).items():
        r[view]["corners"][corner][fig] = v
    return signoff.judge(spec, CELL, r, [])


def test_check_miss_not_listed_fails(spec, base, clean):
    rep = _report(spec, clean, values={("extracted", "ss", "t_decision"): 1.05e-9})
    problems = unmet.check_list(spec, base, {CELL: rep})
    assert len(problems) == 1 and "extracted t_decision misses" in problems[0]


def test_check_listed_miss_passes_and_listed_pass_fails(spec, base, clean):
    entry = {"id": "test_t_decision_extracted", "kind": "figure", "ref": "cells.comp4.limits.t_decision",
             "views": ["extracted"], "what": "w", "reason": "r", "best": "b"}
    listed = base + [entry]
    unmet.validate(spec, listed)
    rep = _report(spec, clean, values={("extracted", "ss", "t_decision"): 1.05e-9})
    assert unmet.check_list(spec, listed, {CELL: rep}) == []
    rep = _report(spec, clean)
    problems = unmet.check_list(spec, listed, {CELL: rep})
    assert len(problems) == 1 and "now passes" in problems[0]
    # the schematic view missing is not covered by an entry for the extracted view
    rep = _report(spec, clean, values={("schematic", "tt", "t_decision"): 1.05e-9,
                                       ("extracted", "ss", "t_decision"): 1.05e-9})
    problems = unmet.check_list(spec, listed, {CELL: rep})
    assert len(problems) == 1 and "schematic t_decision misses" in problems[0]


def test_check_is_true_on_the_clean_set(spec, base, clean):
    assert unmet.check_list(spec, base, {CELL: _report(spec, clean)}) == []
    assert unmet.check_list(spec, base, {CELL: "absent"}) == []     # check_list judges reports; main fails below


def test_main_check_fails_when_the_signoff_report_is_absent(spec, clean, tmp_path, monkeypatch, capsys):
    """A built cell without build/<cell>/signoff.json: --check fails (nothing on the list could be checked)."""
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path))
    lst = base_toml(tmp_path)
    assert unmet.main(spec, check=True, path=lst) == 1
    assert f"build/{CELL}/signoff.json is absent" in capsys.readouterr().out
    p = tmp_path / CELL / "signoff.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(_report(spec, clean)))
    assert unmet.main(spec, check=True, path=lst) == 0


def test_committed_figure_entries_fail_check_on_the_clean_set(spec, entries, clean):
    """Every committed figure entry is taken off the list once its figure passes (the clean set passes all)."""
    figs = [e for e in entries if e["kind"] == "figure"]
    problems = unmet.check_list(spec, entries, {CELL: _report(spec, clean)})
    assert len(problems) == sum(len(e.get("views", spec["signoff"]["views"])) for e in figs)
    assert all("now passes" in p for p in problems)


def test_main_check_reads_the_signoff_report(spec, clean, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("DRSAR_BUILD", str(tmp_path))
    p = tmp_path / CELL / "signoff.json"
    p.parent.mkdir(parents=True)
    lst = base_toml(tmp_path)
    p.write_text(json.dumps(_report(spec, clean, values={("schematic", "ff", "energy"): 150e-15})))
    assert unmet.main(spec, path=lst) == 0           # printing never fails on a miss
    out = capsys.readouterr().out
    assert "the one list of unmet rows" in out and "BINDING ROWS" in out and "STRETCH ROWS" in out
    assert unmet.main(spec, check=True, path=lst) == 1
    assert "schematic energy misses" in capsys.readouterr().out
    p.write_text(json.dumps(_report(spec, clean)))
    assert unmet.main(spec, check=True, path=lst) == 0
    p.write_text("{ truncated")
    with pytest.raises(DrsarError, match="not a sign-off report"):
        unmet.main(spec, check=True, path=lst)


def test_the_committed_list_matches_this_checkouts_report(spec, entries):
    """When `make` has made build/comp4/signoff.json, the committed list must be true against it."""
    reports = unmet.signoff_reports(spec)
    present = {c: r for c, r in reports.items() if isinstance(r, dict)}
    assert present, "no build/<cell>/signoff.json in this checkout: run `make` (make test runs it first)"
    assert unmet.check_list(spec, entries, present) == []
