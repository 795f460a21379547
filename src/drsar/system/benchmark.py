"""make bench-model: a benchmark, not a test. Prints, on one core, the behavioural converter's conversions per second
and the LMS's updates per second (one loop, and one loop's share of a draw's batch of six), then the wall time
of `drsar fft --mc N --seed S` as the command runs it (every core), with the command and the commit. The counts
are fixed; only the clock is read. Writes build/system/benchmark.json."""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time

import numpy as np

from .. import spec as specmod
from ..paths import build_dir, repo_root, system_dir
from ..tools import git_commit
from . import converter as cv, lms, model

SAMPLES = 2 ** 17
UPDATES = 2 ** 15


def conversions_per_s(st: model.Settings) -> float:
    die = model.die_at(st.nominal, st.nominal, st.corners[0])
    rng = np.random.default_rng(0)
    x = st.amplitude * die.vref * np.sin(2 * np.pi * rng.random(SAMPLES))
    comps = model.comparators(st, 1.0)
    t = time.perf_counter()
    cv.odc_pair(cv.sample(x, die, rng, True), die, comps, rng, True)
    return 2 * SAMPLES / (time.perf_counter() - t)


def updates_per_s(st: model.Settings, batch: int) -> float:
    rng = np.random.default_rng(1)
    B = rng.choice(np.array([-2, 0, 2], dtype=np.int8), size=(UPDATES, batch, st.of_step.size), p=[0.2, 0.6, 0.2])
    Wn, dn = model.planned_weights(st)
    t = time.perf_counter()
    lms.run(B, np.tile(Wn, (batch, 1)), np.full(batch, dn), [(1e-4, 1e-4, UPDATES)], pinned=st.pinned)
    return UPDATES * batch / (time.perf_counter() - t)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drsar.system.benchmark", description=__doc__)
    ap.add_argument("--mc", type=int, default=200)
    ap.add_argument("--seed", type=int, default=11)
    args = ap.parse_args(argv)
    spec = specmod.load()
    st = model.settings(spec)
    commit = git_commit(repo_root())
    out = {"commit": commit, "cores": os.cpu_count(),
           "conversions_per_s_one_core": conversions_per_s(st),
           "lms_updates_per_s_one_core": updates_per_s(st, 1),
           "lms_updates_per_s_one_core_batch6": updates_per_s(st, 6)}
    print(f"commit {commit}, {os.cpu_count()} cores")
    print(f"conversions per second (one core, {SAMPLES} samples x 2 ODC conversions, 14 decisions each): "
          f"{out['conversions_per_s_one_core']:.3g}")
    print(f"LMS updates per second (one core, one loop, {UPDATES} updates): {out['lms_updates_per_s_one_core']:.3g}")
    print(f"LMS updates per second (one core, per loop in a batch of 6, as drsar fft runs a draw): "
          f"{out['lms_updates_per_s_one_core_batch6']:.3g}")
    cmd = ["drsar", "fft", "--mc", str(args.mc), "--seed", str(args.seed), "--no-plots"]
    t = time.perf_counter()
    cp = subprocess.run([sys.executable, "-m", "drsar.cli", *cmd[1:]], cwd=repo_root(), capture_output=True,
                        text=True, env=dict(os.environ, DRSAR_BUILD=str(build_dir() / "benchmark")))
    wall = time.perf_counter() - t
    out.update(fft_command=" ".join(cmd), fft_exit=cp.returncode, fft_wall_s=wall)
    print(f"`{' '.join(cmd)}` (build/benchmark/, every core): {wall:.1f} s wall, exit {cp.returncode}")
    p = system_dir() / "benchmark.json"
    p.write_text(json.dumps(out, indent=1) + "\n")
    return cp.returncode


if __name__ == "__main__":
    sys.exit(main())
