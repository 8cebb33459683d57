"""Phase spacing bench: the loaded ring at 4.0 GHz over fixed threshold-mismatch seeds."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, buffer, measure, ring, spice

ROOT = Path(__file__).resolve().parent.parent

TARGET_HZ = 4.0e9
PHASES = 8
SEEDS = tuple(range(1, 21))
SIGMA_V = 0.01
STEP = 1e-12
COUNT_CYCLES = 6

# The pair errors settle with the ring bias and the buffers' self-bias, to 0.01 ps
# about 24 cycles after the kick, so the settling is given as time. Offsets in the
# ring bias move a seed's frequency at the nominal vctrl a long way (2.05 to 6.34 GHz
# over the 20 seeds), and the stop leaves room for a ring down to SLOWEST times the target.
SETTLE_TIME = 8e-9
SLOWEST = 0.4
FIND_CYCLES = (16, 8)
VCTRL_TOLERANCE = 1e-3
DEFAULT_JOBS = 2

# device groups for the study of which offsets dominate, as (cell, device name prefix)
GROUPS = {
    "ring_pair": ("ring_stage", "Nin"),
    "ring_load": ("ring_stage", "Nload"),
    "ring_tail": ("ring_stage", "Ntail"),
    "band_switch": ("band_cap", "Nsw"),
    "band_driver": ("ring", "Nbd"),
    "ring_bias": ("ring_bias", "N"),
    "buffer_first": ("phase_buffer", "Nfirst"),
    "buffer_second": ("phase_buffer", "Nsecond"),
    "buffer_keeper": ("phase_buffer", "Nkeep"),
    "buffer_output": ("phase_buffer", "Nout"),
    "buffer_tap": ("phase_buffer", "Ntap"),
}

WAVES = " ".join(f"v(out{k})" for k in range(PHASES)) + " v(ph0) v(ph4)"
RING_WRDATA = re.compile(r"^wrdata wave\.txt .*$", re.MULTILINE)


def with_mismatch(text, sigma_v, group=None):
    """Give every BSIM-CMG device of a netlist its own drawn threshold offset.

    Each device line gets delvtrand={agauss(0,sigma,1)}. ngspice evaluates the
    expression once for every expanded instance, from the seed of the deck's first
    '.option seed', so a device inside a subcircuit draws anew in each instance.
    group, a (cell, prefix) pair, limits the offsets to the devices of one cell whose
    names start with prefix. Returns the new text and the number of device lines given
    an offset.
    """
    lines = text.split("\n")
    cell = None
    control = False
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".subckt":
            cell = words[1]
        elif keyword == ".ends":
            cell = None
        elif keyword in (".include", ".lib"):
            raise measure.MeasureError(f"'{line.strip()}' hides its devices from the mismatch rewrite")
        elif keyword.startswith("n"):
            if group is not None and (cell != group[0] or not words[0].startswith(group[1])):
                continue
            if "delvtrand" in line.lower():
                raise measure.MeasureError(f"{words[0]} already carries a delvtrand")
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise measure.MeasureError(f"{words[0]} continues on the next line")
            code, _, comment = line.partition(";")
            lines[index] = code.rstrip() + f" delvtrand={{agauss(0,{sigma_v:g},1)}}"
            if comment:
                lines[index] += " ;" + comment
            count += 1
    return "\n".join(lines), count


def with_seed(header, seed):
    """The header with its one '.option seed' set to seed.

    ngspice keeps the first seed option of a deck and ignores later ones with only a
    warning, so the seed is replaced in place rather than added.
    """
    found, count = re.subn(r"(?im)^(\.option\b.*?\bseed\s*=\s*)\w+", rf"\g<1>{int(seed)}", header)
    if count != 1:
        raise measure.MeasureError(f"the header holds {count} '.option seed' lines, needs exactly one")
    return found


def cell_text(corner, seed):
    """Header and cells written out in full, with the seed in the header."""
    if corner.under_signoff:
        paths = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
        if not all(paths) or not all(Path(path).is_file() for path in paths):
            raise spice.SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
        header, cells = (Path(path).read_text() for path in paths)
    else:
        header = spice.standalone_header(corner.process, corner.vdd, corner.temp,
                                         corner.res_scale, corner.cap_scale)
        cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in bench.CELLS
                        if (ROOT / "spice" / f"{cell}.sp").is_file())

    # the header keeps its model include, the only file not rewritten
    header = with_seed(header, seed)
    model = [line for line in header.split("\n") if line.lower().startswith((".include", ".lib"))]
    rest = "\n".join(line for line in header.split("\n") if line not in model)
    return "\n".join(model) + "\n", rest + "\n" + cells + "\n" + (ROOT / "spice" / "ring.sp").read_text()


def deck(corner, seed, band, vctrl, step, stop, group=None):
    """The ring deck with every output written and every device's offset drawn."""
    models, cells = cell_text(corner, seed)
    text = ring.deck(cells + "\n.param wire_scale=1\n", corner, vctrl, [(0.0, band)], stop, step)
    text, replaced = RING_WRDATA.subn(f"wrdata wave.txt {WAVES}", text)
    if replaced != 1:
        raise measure.MeasureError("the ring deck must write its waveforms in exactly one wrdata line")
    body, count = with_mismatch(text.split("\n", 1)[1], SIGMA_V, group)
    if count == 0:
        raise measure.MeasureError("no device was given an offset")
    return f"* spacing seed {seed}\n" + models + body, count


def cycle_edges(edges, start, count):
    """Rising edges of the eight phases in count cycles of phase 0 from start.

    edges holds each phase's rising edges. A cycle runs from a phase 0 edge to the
    next, and every other phase must rise exactly once inside it. Returns a
    (count, 9) array of t0 .. t7 and the next t0.
    """
    if len(edges) != PHASES:
        raise measure.MeasureError(f"need the edges of {PHASES} phases, have {len(edges)}")
    edges = [np.asarray(phase, dtype=float) for phase in edges]
    for k, phase in enumerate(edges):
        if phase.ndim != 1 or not np.all(np.isfinite(phase)) or np.any(np.diff(phase) <= 0):
            raise measure.MeasureError(f"edges of phase {k} are garbled")
    first = edges[0][edges[0] >= start][:count + 1]
    if first.size < count + 1:
        raise measure.MeasureError(f"phase 0 has {first.size} edges after {start:.4e} s, needs {count + 1}")
    table = np.empty((count, PHASES + 1))
    for j in range(count):
        table[j, 0], table[j, PHASES] = first[j], first[j + 1]
        for k in range(1, PHASES):
            inside = edges[k][(edges[k] > first[j]) & (edges[k] < first[j + 1])]
            if inside.size != 1:
                raise measure.MeasureError(f"phase {k} rises {inside.size} times in the cycle from {first[j]:.4e} s")
            table[j, k] = inside[0]
    if np.any(np.diff(table, axis=1) <= 0):
        raise measure.MeasureError("the phases do not rise in the order 0 to 7")
    return table


def spacing(table):
    """Spacing errors of a (cycles, 9) edge table against each cycle's own period.

    Returns the mean adjacent-pair error over the cycles (pair k is phase k to k + 1,
    pair 7 is phase 7 to the next phase 0), each phase's mean timing error against an
    ideal grid of T/8 steps fitted to the eight edges, and the mean period.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != PHASES + 1 or table.shape[0] < 1:
        raise measure.MeasureError(f"edge table must be (cycles, {PHASES + 1})")
    period = table[:, PHASES] - table[:, 0]
    pairs = np.diff(table, axis=1) - period[:, None] / PHASES
    phases = table[:, :PHASES] - table[:, :1] - np.outer(period, np.arange(PHASES)) / PHASES
    phases = phases - phases.mean(axis=1, keepdims=True)
    return pairs.mean(axis=0), phases.mean(axis=0), float(period.mean())


def drift(table):
    """Largest change of an adjacent-pair error between the first and second half of the cycles."""
    table = np.asarray(table, dtype=float)
    half = table.shape[0] // 2
    if half < 1:
        raise measure.MeasureError("need two cycles or more to see a drift")
    early = spacing(table[:half])[0]
    late = spacing(table[half:2 * half])[0]
    return float(np.max(np.abs(late - early)))


def summary(tables):
    """Figures over the seeds from their edge tables, given as {seed: table}.

    Returns the figures and one row (seed, pairs, phases, period, drift) for each seed.
    """
    if not tables:
        raise measure.MeasureError("no seed to summarise")
    rows = [(seed, *spacing(table), drift(table)) for seed, table in tables.items()]
    worst = max(rows, key=lambda row: np.max(np.abs(row[1])))
    figures = {
        "worst_pair_ps": 1e12 * np.max(np.abs(worst[1])),
        "sigma_phase_ps": 1e12 * np.sqrt(np.mean([row[2] ** 2 for row in rows])),
        "seeds": len(rows),
        "worst_seed": worst[0],
        "drift_ps": 1e12 * max(row[4] for row in rows),
        "ghz": 1e-9 / np.mean([row[3] for row in rows]),
    }
    return figures, rows


def read_seed(folder, vdd, start, count):
    """Edge table of one seed's run from its waveform file."""
    wave = spice.read_wrdata(Path(folder) / "wave.txt")
    names = [f"v(out{k})" for k in range(PHASES)]
    for name in ["time", *names]:
        if name not in wave:
            raise spice.SpiceError(f"{folder}: {name} missing from the waveforms")
    wave = ring.drop_repeated_times(wave)
    edges = [measure.crossings(wave["time"], wave[name], vdd / 2, "rise") for name in names]
    try:
        return cycle_edges(edges, start, count)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{Path(folder).name}: {error}") from None


def run_seed(corner, seed, band, vctrl, folder, step=STEP, settle=SETTLE_TIME, count=COUNT_CYCLES, group=None):
    """One seed's run, measured; returns its edge table and the number of device lines given offsets."""
    text, devices = deck(corner, seed, band, vctrl, step, settle + (count + 2) / (SLOWEST * TARGET_HZ), group)
    # write only the measured stretch, which keeps the waveform files small
    text, found = re.subn(r"^(\.tran \S+ \S+) 0 ", rf"\g<1> {settle - 1 / TARGET_HZ:.4e} ", text, flags=re.MULTILINE)
    if found != 1:
        raise measure.MeasureError("the ring deck must hold exactly one .tran line")
    spice.run(text, folder, "seed")
    return read_seed(folder, corner.vdd, settle, count), devices


def nominal_point(corner, folder, step):
    """Band and vctrl for 4.0 GHz on the ring without mismatch, tuned with the seeds' numerics."""
    text = bench.includes(corner, ("ring",))
    bracket = buffer.preset_bracket(TARGET_HZ, text, corner, folder / "preset", {})
    return ring.find_band_vctrl(TARGET_HZ, text, folder / "find", corner, preset_hz=bracket,
                                tolerance_v=VCTRL_TOLERANCE, max_steps=8, numerics=("trap", step),
                                cycles=FIND_CYCLES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase spacing bench")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="ngspice runs at once")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS, help="seeds to run")
    parser.add_argument("--step", type=float, default=STEP, help="time step in seconds")
    parser.add_argument("--settle", type=float, default=SETTLE_TIME, help="time before the measure in seconds")
    parser.add_argument("--count", type=int, default=COUNT_CYCLES, help="cycles measured")
    parser.add_argument("--group", choices=sorted(GROUPS), help="offsets on this device group only")
    parser.add_argument("--vctrl", type=float, nargs=2, metavar=("BAND", "VCTRL"),
                        help="skip the nominal search and use this band and vctrl")
    args = parser.parse_args(argv)
    ring.set_jobs(args.jobs)

    corner = bench.Corner()
    folder = bench.run_folder("spacing", corner)
    started = time.time()

    if args.vctrl:
        band, vctrl = int(args.vctrl[0]), args.vctrl[1]
    else:
        found = nominal_point(corner, folder / "nominal", args.step)
        band, vctrl = found["band"], found["vctrl_v"]
    group = GROUPS[args.group] if args.group else None

    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {seed: pool.submit(run_seed, corner, seed, band, vctrl, folder / f"seed{seed:02d}",
                                  args.step, args.settle, args.count, group)
                for seed in args.seeds}
        results, failures = {}, {}
        for seed, job in jobs.items():
            try:
                results[seed] = job.result()
            except (spice.SpiceError, measure.MeasureError) as error:
                failures[seed] = error

    # A failed seed fails the bench, and the seeds that ran are still written out for the
    # diagnosis. No figure is printed then, so that no partial worst can pass for the row.
    if not failures:
        figures, rows = summary({seed: table for seed, (table, _) in results.items()})
        figures.update({"band": band, "vctrl_v": vctrl})
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    elif results:
        rows = summary({seed: table for seed, (table, _) in results.items()})[1]
    else:
        rows = []

    table = folder / "seeds.txt"
    with open(table, "w") as handle:
        handle.write("seed ghz worst_pair_ps drift_ps device_lines " + " ".join(f"pair{k}_ps" for k in range(PHASES))
                     + " " + " ".join(f"phase{k}_ps" for k in range(PHASES)) + "\n")
        for seed, pairs, phases, period, change in rows:
            devices = results[seed][1]
            handle.write(f"{seed} {1e-9 / period:.4f} {1e12 * np.max(np.abs(pairs)):.3f} {1e12 * change:.3f} "
                         f"{devices} " + " ".join(f"{1e12 * value:+.3f}" for value in pairs) + " "
                         + " ".join(f"{1e12 * value:+.3f}" for value in phases) + "\n")
    usage = os.times()
    print(table.read_text() + f"spacing corner {corner}, group {args.group or 'all'}, "
          f"simulator cpu {usage.children_user + usage.children_system:.0f} s, "
          f"wall {time.time() - started:.0f} s", file=sys.stderr)
    if failures:
        raise measure.MeasureError(f"{len(failures)} of {len(jobs)} seeds failed: "
                                   + "; ".join(str(error) for error in failures.values()))
    return 0


if __name__ == "__main__":
    bench.command(main, "spacing")
