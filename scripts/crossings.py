"""Each block's shortest bench at the crossings of the supply, temperature and passive ranges."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from nutiq import bench, divider, measure, pump, ring  # noqa: E402

CROSSINGS = {
    "x1": {"process": "ss", "vdd": 0.665, "temp": -40, "passives": 1.2},
    "x2": {"process": "ff", "vdd": 0.665, "temp": 125, "passives": 0.8},
    "x3": {"process": "ff", "vdd": 0.735, "temp": -40, "passives": 1.2},
    "x4": {"process": "ss", "vdd": 0.665, "temp": 125, "passives": 0.8},
}

BLOCKS = ("ring", "divider", "buffer", "dtc", "pump", "window")

# Short divider deck: every cell swallowing, the fastest modulus straight after, the
# first cell swallowing alone, and the range extension's boundary both ways.
DIVIDER_SEQUENCE = (31, 8, 9, 16, 15)

# Rows the limits files do not hold. The DTC's 0.8 ns whole delay and the 2 ps offset at the
# sampler are budgets of the architecture, and the LMS register's sampler latency resets to 1.
EXTRA_ROWS = {
    "ring.tap_low_pct": {"max": 100 * ring.TAP_MARGIN, "about": "ring bench's tap0 check"},
    "ring.tap_high_pct": {"min": 100 * (1 - ring.TAP_MARGIN), "about": "ring bench's tap0 check"},
    "dtc.delay_max_ps": {"max": 800, "about": "architecture budget, whole delay"},
    "pump.offset_to_sampler_ps": {"max": 2, "magnitude": True,
                                  "about": "architecture budget, static offset at the sampler"},
    "pump.sampler_latency_cycles": {"min": 1, "max": 1, "about": "LMS register's sampler latency"},
    "divider.input_margin_ghz": {"min": 0, "about": "input against the band search's fastest trial"},
}

LIMIT_FILES = (ROOT / "signoff" / "nutiq.limits.toml", ROOT / "signoff" / "nutiq.toml")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CrossingError(RuntimeError):
    pass


# corners and commands

def environment(name, base=None):
    """Environment of a run at one crossing, with its own run folder set later."""
    crossing = CROSSINGS[name]
    env = dict(os.environ if base is None else base)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        env.pop(key, None)
    env.update({
        "SIGNOFF_CORNER": name,
        "SIGNOFF_PROCESS": crossing["process"],
        "SIGNOFF_VDD": f"{crossing['vdd']:g}",
        "SIGNOFF_TEMP": f"{crossing['temp']:g}",
        "SIGNOFF_RES_SCALE": f"{crossing['passives']:g}",
        "SIGNOFF_CAP_SCALE": f"{crossing['passives']:g}",
    })
    return env


def command(block, cores):
    """Command line and the ngspice processes it runs at once."""
    python = sys.executable
    script = str(Path(__file__).resolve())
    if block == "ring":
        jobs = min(3, max(1, cores // 2))
        return [python, script, "ring-bands", "--jobs", str(jobs)], jobs
    if block == "divider":
        return [python, script, "divider-check"], 1
    if block == "dtc":
        jobs = min(4, max(1, cores // 2))
        return [python, "-m", "nutiq.dtc", "--jobs", str(jobs)], jobs
    if block == "pump":
        # the pump bench always runs its transient beside the short decks
        return [python, "-m", "nutiq.pump"], 2
    if block in ("buffer", "window"):
        return [python, "-m", f"nutiq.{block}"], 1
    raise CrossingError(f"unknown block {block}")


# figures and rows

def read_figures(text):
    """Figures printed as 'name = number', one a line; a figure printed twice or not a number fails."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise CrossingError(f"figure {name} is not a number: {value!r}") from None
        if name in figures:
            raise CrossingError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def derived_figures(block, figures, ring_table=None):
    """Figures the rows need that a bench does not print itself.

    ring_table is the ring's bands.txt at the same crossing, whose presets give the fastest
    input that the band search applies to the divider.
    """
    if block == "divider":
        if ring_table is None:
            raise CrossingError("no ring band table to compare the divider's input with")
        presets = read_presets(ring_table)
        if "input_ghz" not in figures:
            raise CrossingError("divider figure input_ghz missing")
        fastest = search_fastest_hz(presets) / 1e9
        return {"search_fastest_ghz": fastest, "input_margin_ghz": figures["input_ghz"] - fastest}
    if block != "pump":
        return {}
    for name in ("static_offset_ps", "bbpd_offset_ps", "bbpd_delay_ps"):
        if name not in figures:
            raise CrossingError(f"pump figure {name} missing")
    return {
        "offset_to_sampler_ps": figures["static_offset_ps"] - figures["bbpd_offset_ps"],
        "sampler_latency_cycles": float(pump.latency_cycles(figures["bbpd_delay_ps"] * 1e-12)),
    }


def load_rows(paths=LIMIT_FILES, extra=EXTRA_ROWS):
    """Rows by figure name (BENCH.QUANTITY) from the limits files and the extra rows; stretch rows left out."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            if spec.get("stretch") or not ("min" in spec or "max" in spec):
                continue
            rows[spec["figure"]] = {key: spec[key] for key in ("min", "max") if key in spec}
            rows[spec["figure"]]["about"] = spec.get("name", spec["figure"])
    rows.update(extra)
    return rows


def judge(value, row):
    """True when value meets the row's min and max (its magnitude where the row says so)."""
    if not np.isfinite(value):
        raise CrossingError(f"figure is not finite: {value}")
    if row.get("magnitude"):
        value = abs(value)
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def block_rows(block, rows):
    prefix = f"{block}."
    return {name[len(prefix):]: row for name, row in rows.items() if name.startswith(prefix)}


def outcome(block, record, rows, ring_table=None):
    """(status, figures, misses) of one run: status is failed, miss or pass.

    A run that exited non-zero, lacks a figure that a row needs, or has nothing to judge fails.
    """
    figures = dict(record.get("figures", {}))
    if record.get("exit") != 0:
        return "failed", figures, []
    try:
        figures.update(derived_figures(block, figures, ring_table))
    except CrossingError as error:
        return "failed", figures, [str(error)]
    wanted = block_rows(block, rows)
    missing = [name for name in wanted if name not in figures]
    if missing:
        return "failed", figures, [f"{name} not printed" for name in missing]
    if not wanted and not figures:
        return "failed", figures, ["no figure printed"]
    try:
        misses = [name for name, row in wanted.items() if not judge(figures[name], row)]
    except CrossingError as error:
        return "failed", figures, [str(error)]
    return ("miss" if misses else "pass"), figures, misses


# divider input during the band search

def read_presets(path):
    """Band code to vpreset frequency in Hz from a bands.txt table of the ring runs."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"missing ring table {path}")
    lines = path.read_text().split("\n")
    if lines[0].split()[:2] != ["band", "preset_ghz"]:
        raise CrossingError(f"{path} does not start with the band table's header")
    presets = {}
    for line in filter(str.strip, lines[1:]):
        fields = line.split()
        try:
            code, hz = int(fields[0]), float(fields[1]) * 1e9
        except (IndexError, ValueError):
            raise CrossingError(f"garbled line in {path}: {line!r}") from None
        if not np.isfinite(hz) or hz <= 0:
            raise CrossingError(f"band {code} has no preset frequency in {path}")
        presets[code] = hz
    if sorted(presets) != list(range(ring.BANDS)):
        raise CrossingError(f"{path} must hold every band from 0 to {ring.BANDS - 1} once")
    return presets


def search_trials(presets, target_hz):
    """Bands counted by the band search for a target, in order, as nutiq_band_search steps.

    A trial is kept when its frequency is at or below the target. The last trial is always
    odd, and its neighbour is the band above it when kept and the one below when rejected.
    """
    band, trials = 16, []
    for bit in range(4, -1, -1):
        trials.append(band)
        keep = presets[band] <= target_hz
        if bit > 0:
            band |= 1 << (bit - 1)
            if not keep:
                band &= ~(1 << bit)
        elif keep and band == ring.BANDS - 1:
            return trials
        else:
            trials.append(band + 1 if keep else band - 1)
    return trials


def search_fastest_hz(presets, low_hz=ring.RANGE_LOW_HZ, high_hz=ring.RANGE_HIGH_HZ, steps=1601):
    """Fastest band frequency that the search applies to the divider for any target in the range."""
    targets = np.linspace(low_hz, high_hz, steps)
    return max(presets[band] for target in targets for band in search_trials(presets, target))


# runs

def run_one(block, crossing, folder, cores):
    """Run one bench at one crossing in its own folder and record what it printed and cost."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    argv, _ = command(block, cores)
    env = environment(crossing)
    env["SIGNOFF_DIR"] = str(folder)
    env["PYTHONPATH"] = str(ROOT) + os.pathsep + env.get("PYTHONPATH", "")
    wall = time.monotonic()
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(argv, cwd=ROOT, env=env, stdout=out, stderr=err)
        # wait4 rather than wait, for the CPU time of the bench and its ngspice runs
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record = {
        "block": block, "crossing": crossing, "command": argv,
        "exit": process.returncode,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "wall_s": time.monotonic() - wall,
    }
    try:
        record["figures"] = read_figures((folder / "stdout.txt").read_text())
    except CrossingError as error:
        record["figures"] = {}
        record["exit"] = record["exit"] or 1
        record["error"] = str(error)
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def schedule(jobs, cores, start):
    """Start (key, weight) jobs longest first, keeping the sum of running weights within cores.

    start(key) runs one job to its end. A job heavier than cores runs alone.
    """
    pending = list(jobs)
    running = {}
    results = {}
    with ThreadPoolExecutor(max_workers=max(len(pending), 1)) as pool:
        while pending or running:
            busy = sum(weight for _, weight in running.values())
            for job in list(pending):
                key, weight = job
                if busy == 0 or busy + weight <= cores:
                    running[pool.submit(start, key)] = job
                    pending.remove(job)
                    busy += weight
            done = next((future for future in running if future.done()), None)
            if done is None:
                time.sleep(0.5)
                continue
            key, _ = running.pop(done)
            results[key] = done.result()
    return results


# order of the runs: the long ones first
LENGTH = {"ring": 0, "divider": 1, "buffer": 2, "dtc": 3, "pump": 4, "window": 5}


def run_all(crossings, blocks, cores, out):
    jobs = []
    for crossing in crossings:
        for block in blocks:
            jobs.append(((crossing, block), command(block, cores)[1]))
    jobs.sort(key=lambda job: (LENGTH[job[0][1]], job[0][0]))

    def start(key):
        crossing, block = key
        record = run_one(block, crossing, Path(out) / crossing / block, cores)
        print(f"{crossing} {block}: exit {record['exit']}, {record['cpu_s'] / 60:.1f} CPU min", flush=True)
        return record

    return schedule(jobs, cores, start)


def collect(out, rows):
    """Outcome of every crossing and block under out; a pair without a record is failed."""
    table = {}
    for crossing in CROSSINGS:
        for block in BLOCKS:
            path = Path(out) / crossing / block / "run.json"
            if not path.is_file():
                continue
            record = json.loads(path.read_text())
            ring_table = Path(out) / crossing / "ring" / "bands.txt"
            status, figures, misses = outcome(block, record, rows, ring_table)
            if status == "failed" and not misses:
                misses = [last_line(path.parent / "stderr.txt")]
            table[(crossing, block)] = {"status": status, "figures": figures, "misses": misses,
                                        "cpu_s": record.get("cpu_s", 0.0), "folder": str(path.parent)}
    return table


def last_line(path):
    lines = Path(path).read_text(errors="replace").strip().splitlines() if Path(path).is_file() else []
    return lines[-1][:200] if lines else f"nothing in {path}"


def format_table(table, rows):
    lines = []
    for (crossing, block), entry in sorted(table.items(), key=lambda item: (BLOCKS.index(item[0][1]), item[0][0])):
        wanted = block_rows(block, rows)
        shown = [name for name in wanted if name in entry["figures"]]
        shown += [name for name in entry["figures"] if name not in wanted]
        text = ", ".join(f"{name} {entry['figures'][name]:.4g}" for name in shown)
        note = f" ({'; '.join(entry['misses'])})" if entry["misses"] else ""
        lines.append(f"{block:8} {crossing}  {entry['status']:6} {entry['cpu_s'] / 60:5.1f} min  {text}{note}")
    return "\n".join(lines) + "\n"


# ring mode

def ring_bands(jobs):
    """band_low, band_high and band_overlap by the ring bench's own sweeps, without its Kvco and supply runs.

    The preset, low and high sweeps are the ring bench's decks, so the three figures and
    the tap check are those the whole bench would print.
    """
    ring.set_jobs(jobs)
    corner = bench.Corner()
    folder = bench.run_folder("ring", corner)
    text = bench.includes(corner, ("ring",))

    estimate = dict(enumerate(ring.nominal_estimate(corner)))
    preset, preset_swing = ring.sweep_with_tap(text, corner, corner.vpreset, range(ring.BANDS), estimate,
                                               ring.FIRST_MARGIN, folder / "preset", "group")
    preset_list = np.array([preset[code] for code in range(ring.BANDS)])
    if np.any(np.diff(preset_list) <= 0):
        raise measure.MeasureError("preset frequency must rise with the band code")

    first, last = ring.tuning_span(preset)
    span = list(range(first, last + 1))
    codes = sorted(set(span) | {0, ring.BANDS - 1})
    with ThreadPoolExecutor(2) as pool:
        low_job = pool.submit(ring.sweep_with_tap, text, corner, ring.VCTRL_LOW, codes,
                              {c: 0.92 * preset[c] for c in codes}, ring.MARGIN, folder / "low", "group")
        high_job = pool.submit(ring.sweep_with_tap, text, corner, ring.VCTRL_HIGH, codes,
                               {c: 1.08 * preset[c] for c in codes}, ring.MARGIN, folder / "high", "group")
        low, low_swing = low_job.result()
        high, high_swing = high_job.result()
    swing = ring.worst_tap_swing([(preset, preset_swing), (low, low_swing), (high, high_swing)])
    for code in (first, last):
        if code not in (0, ring.BANDS - 1) and high[code] >= ring.RANGE_LOW_HZ and low[code] <= ring.RANGE_HIGH_HZ:
            raise measure.MeasureError(f"band {code} reaches the range but its outer neighbour was not measured")
    overlap, pair = ring.worst_overlap([low[c] for c in span], [high[c] for c in span])

    figures = {
        "f_low_ghz": low[0] / 1e9,
        "f_high_ghz": high[ring.BANDS - 1] / 1e9,
        "overlap_pct": overlap,
        "bank_ratio": preset[ring.BANDS - 1] / preset[0],
        "tap_low_pct": 100 * swing[0],
        "tap_high_pct": 100 * swing[1],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    table = folder / "bands.txt"
    with open(table, "w") as handle:
        handle.write("band preset_ghz low_ghz high_ghz\n")
        for code in range(ring.BANDS):
            handle.write(f"{code} {preset[code] / 1e9:.4f} {low.get(code, np.nan) / 1e9:.4f} "
                         f"{high.get(code, np.nan) / 1e9:.4f}\n")
    print(f"worst overlap between bands {span[pair]} and {span[pair + 1]}, table in {table}", file=sys.stderr)
    return 0


# divider mode

def divider_check(input_hz=None):
    """Counts of the short sequence after the bench's warm-up at modulus 8, at the bench's input."""
    corner = bench.Corner()
    folder = bench.run_folder("divider", corner)
    text = bench.includes(corner, ("mmd",))
    period = 1 / (input_hz or divider.F_IN[corner.process])
    reference = divider.find_reference(text, corner, folder / "warm", period)
    errors, checked, counts = divider.check_sequence(text, DIVIDER_SEQUENCE, reference, corner,
                                                     folder / "sequence", period)
    print(f"count_errors = {errors}")
    print(f"count_checked = {checked}")
    print(f"input_ghz = {1e-9 / period:g}")
    print(f"divider counts {counts} against {divider.expected_intervals(DIVIDER_SEQUENCE)}", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/crossings.py")
    modes = parser.add_subparsers(dest="mode", required=True)
    run = modes.add_parser("run", help="run the benches and write the table")
    run.add_argument("--cores", type=int, required=True, help="ngspice processes at once")
    run.add_argument("--crossing", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    run.add_argument("--block", nargs="+", choices=list(BLOCKS), default=list(BLOCKS))
    run.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    table = modes.add_parser("table", help="write the table from the run folders")
    table.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    bands = modes.add_parser("ring-bands", help="ring band figures at the environment's corner")
    bands.add_argument("--jobs", type=int, default=2)
    check = modes.add_parser("divider-check", help="short divider check at the environment's corner")
    check.add_argument("--input-ghz", type=float, default=None)
    args = parser.parse_args(argv)

    if args.mode == "ring-bands":
        bench.command(lambda: ring_bands(args.jobs), "ring")
    if args.mode == "divider-check":
        bench.command(lambda: divider_check(args.input_ghz * 1e9 if args.input_ghz else None),
                      "divider", divider.DividerError)

    if args.mode == "run":
        if args.cores < 2:
            parser.error("--cores must be 2 or more, since the pump bench runs two decks at once")
        run_all(args.crossing, args.block, args.cores, args.out)
    rows = load_rows()
    result = collect(args.out, rows)
    text = format_table(result, rows)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "table.txt").write_text(text)
    print(text, end="")
    if args.mode == "run":
        wanted = {(crossing, block) for crossing in args.crossing for block in args.block}
        failed = [key for key in wanted if key not in result or result[key]["status"] != "pass"]
        return 1 if failed else 0
    return 1 if any(entry["status"] != "pass" for entry in result.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
