"""Copies of the tree for planted faults: a patch from tests/cases/ is applied to a copy, never to the product.

Each planted patch starts with lines saying it is a deliberate test bug. The copy holds the tracked and the
untracked-but-not-ignored files of this checkout (so it sees uncommitted work), and runs with its own build folder.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MARK = "deliberate test bug"


def tree_files(root: Path = ROOT) -> list[str]:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=root, capture_output=True,
                         text=True, check=True).stdout.split("\n")
    return [f for f in out if f and (root / f).is_file()]


def copy_tree(dest: Path, root: Path = ROOT) -> Path:
    for rel in tree_files(root):
        target = dest / rel
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / rel, target)
    return dest


def check_patch_header(patch: Path) -> None:
    head = "\n".join(patch.read_text().splitlines()[:3]).lower()
    assert MARK in head, f"{patch.name}: its first lines must say it is a {MARK}"


def apply_patch(tree: Path, patch: Path) -> None:
    check_patch_header(patch)
    cp = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tree,
                        capture_output=True, text=True)
    assert cp.returncode == 0, f"{patch.name} did not apply: {cp.stdout}{cp.stderr}"


def patched_copy(tmp: Path, patch_name: str | None) -> Path:
    tree = copy_tree(tmp / "tree")
    if patch_name:
        apply_patch(tree, CASES / patch_name)
    return tree


def env_for(tree: Path) -> dict:
    env = dict(os.environ)
    env["PYTHONPATH"] = str(tree / "src")
    env["DRSAR_ROOT"] = str(tree)
    env["DRSAR_BUILD"] = str(tree / "build")
    return env


def drsar(tree: Path, *args: str, timeout: float = 1800) -> subprocess.CompletedProcess:
    """Run the copy's own drsar (its src/ first on the path) inside the copy."""
    return subprocess.run([sys.executable, "-m", "drsar.cli", *args], cwd=tree, env=env_for(tree),
                          capture_output=True, text=True, timeout=timeout)
