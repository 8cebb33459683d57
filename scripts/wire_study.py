#!/usr/bin/env python3
"""Wire-load study: the benches whose decks hold the ring or the DTC, rerun with scaled wire loads."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = [ROOT / "signoff" / "nutiq.limits.toml", ROOT / "signoff" / "nutiq.toml"]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


@dataclass
class Bench:
    name: str
    minutes: float
    takes_jobs: bool = True
    corners: tuple = ()


# Wall minutes a corner at one job set the start order only. The spacing row is drawn at
# tt alone, so its bench runs there alone. Divider and logic carry no wire-scaled device.
BENCHES = [
    Bench("model", 75),
    Bench("ring", 20),
    Bench("jitter", 15),
    Bench("spacing", 15, corners=("tt",)),
    Bench("dtc", 6),
    Bench("buffer", 5, takes_jobs=False),
]


@dataclass
class Run:
    bench: Bench
    corner: str
    folder: Path
    jobs: int
    status: str = "pending"
    reason: str = ""
    exit_code: int = None
    wall_s: float = 0.0
    cpu_s: float = 0.0
    figures: dict = field(default_factory=dict)
    started: float = 0.0

    @property
    def cost(self):
        return self.jobs if self.bench.takes_jobs else 1


class StudyError(RuntimeError):
    pass


def parse_figures(text):
    """Every non-empty line of a bench's stdout must read 'name = number'."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise StudyError(f"unparsed line on stdout: {line.strip()!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise StudyError(f"{match.group(1)} is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise StudyError("no figures printed")
    return figures


def log_figures(path):
    """Figures in a signoff command log, where stdout and stderr are mixed."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"missing {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise StudyError(f"no figures in {path}")
    return figures


def corners(paths=LIMITS):
    """Corner name to the SIGNOFF_* environment that a bench reads outside signoff."""
    table = {}
    for path in paths:
        for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
            params = corner.get("params", {})
            table[corner["name"]] = {
                "SIGNOFF_CORNER": corner["name"],
                "SIGNOFF_PROCESS": corner["process"],
                "SIGNOFF_VDD": f"{corner['vdd']:g}",
                "SIGNOFF_TEMP": f"{corner['temp']:g}",
                "SIGNOFF_RES_SCALE": f"{params.get('res_scale', 1.0):g}",
                "SIGNOFF_CAP_SCALE": f"{params.get('cap_scale', 1.0):g}",
            }
    if not table:
        raise StudyError("no corners in the limits")
    return table


def spec_rows(paths=LIMITS):
    """Spec rows by figure name (BENCH.QUANTITY), stretch rows left out."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row.get("stretch") or ("min" not in row and "max" not in row):
                continue
            rows.setdefault(row["figure"], []).append(row)
    return rows


def margin(value, row):
    """Distance to the nearer limit, in the row's unit; negative when the row fails."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"


def environment(run, corner_env, wire_scale):
    env = dict(os.environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env.pop(name, None)
    env.update(corner_env)
    env["SIGNOFF_DIR"] = str(run.folder)
    env["NUTIQ_WIRE_SCALE"] = f"{wire_scale:g}"
    env["NUTIQ_JOBS"] = str(run.jobs)
    return env


def start(run, corner_env, wire_scale, python):
    run.folder.mkdir(parents=True, exist_ok=True)
    command = [python, "-m", f"nutiq.{run.bench.name}"]
    if run.bench.takes_jobs:
        command += ["--jobs", str(run.jobs)]
    (run.folder / "command.txt").write_text(" ".join(command) + "\n")
    run.started = time.time()
    with open(run.folder / "stdout.txt", "w") as stdout, open(run.folder / "stderr.txt", "w") as stderr:
        process = subprocess.Popen(command, cwd=ROOT, env=environment(run, corner_env, wire_scale),
                                   stdout=stdout, stderr=stderr)
    print(f"started {run.bench.name} at {run.corner} with {run.cost} of the cores", file=sys.stderr)
    return process


def finish(run, process, status, usage):
    # The bench's own children (ngspice, Verilator) are counted in its rusage once it has
    # waited for them, so this is the whole run's CPU.
    process.returncode = os.waitstatus_to_exitcode(status)
    run.exit_code = process.returncode
    run.wall_s = time.time() - run.started
    run.cpu_s = usage.ru_utime + usage.ru_stime
    try:
        run.figures = parse_figures((run.folder / "stdout.txt").read_text())
    except StudyError as error:
        run.status, run.reason = "failed", str(error)
    if run.exit_code != 0:
        run.status = "failed"
        run.reason = f"exit code {run.exit_code}" + (f", {run.reason}" if run.reason else "")
    elif run.status != "failed":
        run.status = "ok"
    print(f"{run.status} {run.bench.name} at {run.corner}, {run.wall_s / 60:.1f} min wall, "
          f"{run.cpu_s / 60:.1f} CPU min {run.reason}", file=sys.stderr)


def schedule(runs, cores, corner_table, wire_scale, python):
    """Longest benches first, as many side by side as the cores allow."""
    pending = sorted(runs, key=lambda run: -run.bench.minutes)
    running = {}
    while pending or running:
        free = cores - sum(run.cost for run, _ in running.values())
        for run in list(pending):
            if run.cost <= free:
                process = start(run, corner_table[run.corner], wire_scale, python)
                running[process.pid] = (run, process)
                pending.remove(run)
                free -= run.cost
        pid, status, usage = os.wait4(-1, 0)
        if pid in running:
            run, process = running.pop(pid)
            finish(run, process, status, usage)


def baseline_logs(baseline, runs):
    """The 1x command log of every run, which must all be there before anything starts."""
    logs = {(run["bench"], run["corner"]): Path(baseline) / run["bench"] / run["corner"] / "command.log"
            for run in runs}
    missing = [str(path) for path in logs.values() if not path.is_file()]
    if missing:
        raise StudyError(f"missing baseline logs: {', '.join(missing)}")
    return logs


def comparison(runs, baseline, rows):
    """One line for every printed figure, at both wire scales, with the limit where one applies."""
    logs = baseline_logs(baseline, runs) if baseline else {}
    lines = []
    for run in runs:
        key = (run["bench"], run["corner"])
        before = log_figures(logs[key]) if baseline else {}
        after = run["figures"]
        for name in sorted(set(after) | set(before)):
            figure = f"{run['bench']}.{name}"
            applying = [row for row in rows.get(figure, [])
                        if run["corner"] in row.get("corners", [run["corner"]])]
            line = {
                "bench": run["bench"], "corner": run["corner"], "figure": name,
                "value_1x": before.get(name, ""), "value_2x": after.get(name, ""),
                "change_pct": "", "row": "", "limit": "", "margin_1x": "", "margin_2x": "",
                "status": run["status"],
            }
            if name in before and name in after and before[name] != 0:
                line["change_pct"] = f"{100 * (after[name] / before[name] - 1):.2f}"
            if applying:
                row = applying[0]
                line["row"], line["limit"] = row["name"], limit_text(row)
                if name in before:
                    line["margin_1x"] = f"{margin(before[name], row):.6g}"
                if name in after:
                    line["margin_2x"] = f"{margin(after[name], row):.6g}"
            lines.append(line)
    return lines


def write_table(out, baseline):
    runs = json.loads((Path(out) / "wire_study.json").read_text())["runs"]
    lines = comparison(runs, baseline, spec_rows())
    if not lines:
        raise StudyError("no figures to tabulate")
    with open(Path(out) / "figures.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(lines[0]))
        writer.writeheader()
        writer.writerows(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, required=True, help="ngspice processes at once, in all")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes of one bench")
    parser.add_argument("--wire-scale", type=float, default=2.0)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--benches", nargs="+", help="default: every present bench of the study")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wire_study")
    parser.add_argument("--baseline", type=Path,
                        help="a signoff spec folder (BENCH/CORNER/command.log) with the 1x figures")
    parser.add_argument("--table-only", action="store_true",
                        help="rewrite figures.csv from the wire_study.json of an earlier study")
    args = parser.parse_args(argv)
    if args.table_only:
        write_table(args.out, args.baseline)
        return 0
    if args.cores < 1 or args.jobs < 1:
        parser.error("--cores and --jobs must be 1 or more")
    if not math.isfinite(args.wire_scale) or args.wire_scale <= 0:
        parser.error("--wire-scale must be a positive number")

    corner_table = corners()
    unknown = set(args.corners) - set(corner_table)
    if unknown:
        parser.error(f"unknown corners {sorted(unknown)}")
    known = {bench.name: bench for bench in BENCHES}
    if args.benches:
        if set(args.benches) - set(known):
            parser.error(f"not a bench of the study: {sorted(set(args.benches) - set(known))}")
        chosen = [known[name] for name in args.benches]
    else:
        chosen = [bench for bench in BENCHES if (ROOT / "nutiq" / f"{bench.name}.py").is_file()]
    missing = [bench.name for bench in chosen if not (ROOT / "nutiq" / f"{bench.name}.py").is_file()]
    if missing:
        parser.error(f"no module for {missing}")

    jobs = min(args.jobs, args.cores)
    runs = [Run(bench, corner, args.out / bench.name / corner, jobs)
            for bench in chosen for corner in args.corners
            if not bench.corners or corner in bench.corners]
    if args.baseline:
        baseline_logs(args.baseline, [{"bench": run.bench.name, "corner": run.corner} for run in runs])
    started = time.time()
    schedule(runs, args.cores, corner_table, args.wire_scale, sys.executable)

    args.out.mkdir(parents=True, exist_ok=True)
    summary = {
        "wire_scale": args.wire_scale,
        "cores": args.cores,
        "wall_min": round((time.time() - started) / 60, 2),
        "cpu_min": round(sum(run.cpu_s for run in runs) / 60, 2),
        "runs": [{"bench": run.bench.name, "corner": run.corner, "status": run.status,
                  "reason": run.reason, "exit_code": run.exit_code, "jobs": run.cost,
                  "wall_min": round(run.wall_s / 60, 2), "cpu_min": round(run.cpu_s / 60, 2),
                  "folder": str(run.folder), "figures": run.figures} for run in runs],
    }
    (args.out / "wire_study.json").write_text(json.dumps(summary, indent=1) + "\n")

    write_table(args.out, args.baseline)

    failed = [f"{run.bench.name} at {run.corner}" for run in runs if run.status != "ok"]
    print(f"wire study: {len(runs) - len(failed)} of {len(runs)} runs ok, "
          f"{summary['cpu_min']} CPU min, {summary['wall_min']} min wall, table in {args.out}",
          file=sys.stderr)
    for name in failed:
        print(f"wire study: {name} failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
