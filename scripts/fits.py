#!/usr/bin/env python3
"""Committed model fits: model/fit_CORNER.txt for every corner of the limits, from the block runs.

Each corner runs `python -m nutiq.model --fit-only` in its own folder, the corners side by
side. The fit's header carries the source stamp that the model and loop benches compare.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wire_study import ROOT, corners  # noqa: E402


def make_fit(name, environment, jobs):
    folder = ROOT / "build" / "fits" / name
    folder.mkdir(parents=True, exist_ok=True)
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "NUTIQ_WIRE_SCALE")}
    env.update(environment, SIGNOFF_DIR=str(folder))
    target = ROOT / "model" / f"fit_{name}.txt"
    with open(folder / "fit.log", "w") as log:
        done = subprocess.run([sys.executable, "-m", "nutiq.model", "--fit-only", str(target), "--jobs", str(jobs)],
                              cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    return name, done.returncode, folder / "fit.log"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once for each corner")
    parser.add_argument("--corners", nargs="+", help="corners to make (default: every corner of the limits)")
    args = parser.parse_args(argv)
    table = corners()
    chosen = args.corners or list(table)
    unknown = [name for name in chosen if name not in table]
    if unknown:
        print(f"unknown corners {unknown}", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(len(chosen)) as pool:
        results = list(pool.map(lambda name: make_fit(name, table[name], args.jobs), chosen))
    failed = 0
    for name, code, log in results:
        print(f"fit {name}: {'written' if code == 0 else f'failed (exit {code})'}, log {log.relative_to(ROOT)}")
        failed += code != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
