"""Phase spacing bench: the loaded ring at 4.0 GHz over fixed threshold-mismatch seeds."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, measure, model, ring, spice

ROOT = Path(__file__).resolve().parent.parent

TARGET_HZ = 4.0e9
PHASES = 8
SEEDS = tuple(range(1, 21))
SIGMA_V = 0.01
STEP = 1e-12
COUNT_CYCLES = 4

# The pair errors settle with the buffers' self-bias within about 4 ns, then drift with the
# ring by up to 0.03 ps a nanosecond (seeds 6 and 11). Against six cycles from 6.5 ns in the
# tt run of 28af282, four cycles from 5.0 ns moved the worst pair by 0.006 ps, the phase
# sigma by 0.003 ps and no pair of any seed by more than 0.061 ps (seed 6).
SETTLE_TIME = 5.0e-9
FIND_CYCLES = (4, 3)
VCTRL_TOLERANCE = 1e-3
DEFAULT_JOBS = 2

# per-seed retune
# Every seed is brought to the target as the loop would bring its part, by a band step
# from the nominal band table and a secant on vctrl. The short runs read the frequency
# only, and the last run of every seed is a full measurement that must itself land within
# TUNE_TOLERANCE. A full run costs several short ones, so it is made only once the short
# run before it lies near enough to the target that the slope in hand cannot miss.
TUNE_TOLERANCE = 2e-3
TUNE_RUNS = 7
FULL_AFTER_SECANT = 6e-3
FULL_AFTER_GUESS = 4e-3
SECANT_SPAN = 2e-3

# From 1 ns after the kick the frequency reads within about 0.15 % of the full run's
# (seeds 11, 14 and 16 at tt), inside the tolerance, while the pairs need the full settling.
TUNE_SETTLE = 1e-9
TUNE_CYCLES = 2

# The short runs read a frequency only, for which 2 ps (125 steps a cycle at 4 GHz) moves
# it by about 0.02 %, a tenth of the tolerance, and halves their cost.
TUNE_STEP = 2e-12
KVCO_NORM = 0.45

# The first run of a seed leaves room for a ring down to SLOWEST times the target. A
# slower part needs more than the top band's ratio and the vctrl range can give. Later
# short runs leave room for MARGIN times the target, and a full run, made only near the
# target, for FULL_MARGIN times it.
SLOWEST = 0.5
MARGIN = 0.8
FULL_MARGIN = 0.93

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
RING_NODESET = re.compile(r"^\.nodeset .*$", re.MULTILINE)

# nodes a run's own sources set, left out of the guess handed to the next run
SOURCE_NODES = ("vset", "vctrl")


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


def deck(corner, seed, band, vctrl, step, stop, group=None, guess=None):
    """The ring deck with every output written and every device's offset drawn.

    guess, a {node: volts} operating point of a run close by, replaces the deck's own
    nodesets.
    """
    models, cells = cell_text(corner, seed)
    text = ring.deck(cells + "\n.param wire_scale=1\n", corner, vctrl, [(0.0, band)], stop, step)
    text, replaced = RING_WRDATA.subn(f"wrdata wave.txt {WAVES}", text)
    if replaced != 1:
        raise measure.MeasureError("the ring deck must write its waveforms in exactly one wrdata line")
    if guess:
        text, replaced = RING_NODESET.subn(lambda match: nodesets(guess), text)
        if replaced != 1:
            raise measure.MeasureError("the ring deck must hold exactly one .nodeset line")
    body, count = with_mismatch(text.split("\n", 1)[1], SIGMA_V, group)
    if count == 0:
        raise measure.MeasureError("no device was given an offset")
    return f"* spacing seed {seed}\n" + models + body, count


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = log.split("\n")
    try:
        first = lines.index("Initial Transient Solution")
    except ValueError:
        raise measure.MeasureError("the log holds no initial transient solution") from None
    found = {}
    for line in lines[first + 5:]:
        words = line.split()
        if len(words) != 2:
            break
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise measure.MeasureError(f"garbled operating point line '{line.strip()}'") from None
    if not found:
        raise measure.MeasureError("the initial transient solution is empty")
    return {node: volts for node, volts in found.items() if "#" not in node and node not in SOURCE_NODES}


def nodesets(guess):
    """.nodeset lines for a {node: volts} guess, eight nodes a line."""
    items = [f"v({node})={volts:.6g}" for node, volts in guess.items()]
    return "\n+ ".join([".nodeset " + " ".join(items[:8])]
                       + [" ".join(items[start:start + 8]) for start in range(8, len(items), 8)])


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


def run_seed(corner, seed, band, vctrl, folder, step=STEP, settle=SETTLE_TIME, count=COUNT_CYCLES, group=None,
             slowest_hz=SLOWEST * TARGET_HZ, guess=None):
    """One seed's run, measured.

    The run stops once a ring at slowest_hz would have given the count cycles after
    settle. Returns its edge table, the number of device lines given offsets, and its
    operating point.
    """
    text, devices = deck(corner, seed, band, vctrl, step, settle + (count + 1) / slowest_hz, group, guess)
    # write only the measured stretch, which keeps the waveform files small
    text, found = re.subn(r"^(\.tran \S+ \S+) 0 ", rf"\g<1> {settle - 1 / TARGET_HZ:.4e} ", text, flags=re.MULTILINE)
    if found != 1:
        raise measure.MeasureError("the ring deck must hold exactly one .tran line")
    log = spice.run(text, folder, "seed")
    return read_seed(folder, corner.vdd, settle, count), devices, operating_point(log)


def nominal_point(corner, folder, step):
    """Band table at vpreset, the band and vctrl for 4.0 GHz on the ring without mismatch, and
    the operating point of its last run.

    The vctrl is tuned with the short runs' numerics, since every seed is retuned from it
    and only its start point is taken. The table holds every band, from the
    committed model fit's vpreset column when its stamp is the present one, else from the
    ring bench's coarse sweep, since only its ratios are used.
    """
    text = bench.includes(corner, ("ring",))
    table = model.committed_presets(corner, text)
    if table is None:
        estimate = dict(enumerate(ring.nominal_estimate(corner)))
        table = ring.sweep(text, corner, corner.vpreset, range(ring.BANDS), estimate, ring.FIRST_MARGIN,
                           folder / "preset", "group")
    check_table(table)
    found = ring.find_band_vctrl(TARGET_HZ, text, folder / "find", corner, preset_hz=table,
                                 tolerance_v=VCTRL_TOLERANCE, max_steps=8, numerics=("trap", max(step, TUNE_STEP)),
                                 cycles=FIND_CYCLES)
    last = folder / "find" / f"vctrl{found['runs'] - 1}" / f"vctrl{found['runs'] - 1}.log"
    if not last.is_file():
        raise spice.SpiceError(f"missing {last}")
    return table, found["band"], found["vctrl_v"], operating_point(last.read_text())


def check_table(table):
    """A band table must give a finite frequency to bands 0 to 31, rising with the code."""
    codes = sorted(table)
    if codes != list(range(ring.BANDS)):
        raise measure.MeasureError(f"the band table must hold bands 0 to {ring.BANDS - 1}")
    hz = np.array([table[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0) or np.any(np.diff(hz) <= 0):
        raise measure.MeasureError("the band table must be finite and rise with the band code")


def retune(run, table, band, vctrl, target_hz=TARGET_HZ, tolerance=TUNE_TOLERANCE, runs=TUNE_RUNS,
           vctrl_range=(ring.VCTRL_LOW, ring.VCTRL_HIGH)):
    """Band and vctrl that bring one part to the target, starting at the nominal point.

    run(band, vctrl, full, expect_hz) runs the part and returns (frequency, result).
    A part's frequency on another band is taken as its own scaled by the table's ratio,
    and its slope as KVCO_NORM times its frequency until two runs on one band give a
    secant. Every run aims at the target along the slope in hand. The next run is full
    when the last one lies within FULL_AFTER_SECANT of the target on a secant, or within
    FULL_AFTER_GUESS on the guessed slope, and the first full run within tolerance ends
    the search. Returns (band, vctrl, frequency, result, number of runs).
    """
    check_table(table)
    low, high = vctrl_range
    if band not in table or not low <= vctrl <= high:
        raise measure.MeasureError(f"the start point band {band}, vctrl {vctrl:.4f} V is outside the table or range")
    points = {}
    full, expect = False, SLOWEST * target_hz
    for count in range(1, runs + 1):
        hz, result = run(band, vctrl, full, expect)
        if not np.isfinite(hz) or hz <= 0:
            raise measure.MeasureError(f"band {band}, vctrl {vctrl:.4f} V gave a frequency of {hz}")
        error = hz / target_hz - 1
        if full and abs(error) <= tolerance:
            return band, vctrl, hz, result, count
        here = points.setdefault(band, [])
        if here and here[-1][0] == vctrl:
            here.pop()
        here.append((vctrl, hz))

        # two points closer than SECANT_SPAN, such as a full run beside the short run it
        # followed, give a slope of their offsets rather than of vctrl
        if len(here) >= 2 and abs(here[-1][0] - here[-2][0]) >= SECANT_SPAN:
            (v0, f0), (v1, f1) = here[-2:]
            if v1 == v0 or (f1 - f0) / (v1 - v0) <= 0:
                raise measure.MeasureError(f"band {band} does not tune upwards between vctrl {v0:.4f} and {v1:.4f} V")
            slope, reach = (f1 - f0) / (v1 - v0), FULL_AFTER_SECANT
        else:
            slope, reach = KVCO_NORM * hz, FULL_AFTER_GUESS
        aim = vctrl + (target_hz - hz) / slope
        if low <= aim <= high:
            vctrl, full, expect = aim, abs(error) <= reach, target_hz
            continue

        # band step, to the nearest band whose predicted vctrl lies in the range
        direction = 1 if aim > high else -1
        following = None
        for code in range(band + direction, ring.BANDS if direction > 0 else -1, direction):
            predicted = hz * table[code] / table[band]
            guess = vctrl + (target_hz - predicted) / (KVCO_NORM * predicted)
            if low <= guess <= high:
                following = (code, guess, target_hz)
                break
        if following is None:
            end = ring.BANDS - 1 if direction > 0 else 0
            edge = high if direction > 0 else low
            if (band, vctrl) == (end, edge):
                side = "below" if direction > 0 else "above"
                raise measure.MeasureError(f"at band {band} and vctrl {vctrl:.3f} V it runs at {hz / 1e9:.4f} GHz, "
                                           f"{side} {target_hz / 1e9:.1f} GHz, so no band and vctrl reach it")
            following = (end, edge, hz * table[end] / table[band] * (1 + KVCO_NORM * (edge - vctrl)))
        band, vctrl, expect = following
        full = False
    raise measure.MeasureError(f"no band and vctrl within {100 * tolerance:.1f} % of {target_hz / 1e9:.1f} GHz "
                               f"in {runs} runs")


def tune_seed(corner, seed, table, band, vctrl, folder, step=STEP, settle=SETTLE_TIME, count=COUNT_CYCLES,
              group=None, guess=None):
    """Retune one seed to the target and measure it there.

    Returns the edge table of its full run, the device lines given offsets, and the
    band, vctrl and number of runs of its 4.0 GHz point.
    """
    runs = []

    # A run starts its operating point from the run before on the same band, the first from
    # guess, which is the nominal point's. From the deck's own nodesets Newton needs dynamic
    # gmin stepping, which took 7 of the 8 CPU seconds of a 20 ps run of seed 14, and 0.7 s
    # from the run before. A guess from another band sets the band drivers wrong, and Newton
    # then needed gmin stepping all the same (seed 17 at tt even fell back to true gmin stepping).
    last = {band: guess}

    def run(band, vctrl, full, expect_hz):
        where = Path(folder) / f"run{len(runs) + 1}"
        slowest = expect_hz if not runs else MARGIN * min(expect_hz, TARGET_HZ)
        if full:
            found = run_seed(corner, seed, band, vctrl, where, step, settle, count, group,
                             FULL_MARGIN * min(expect_hz, TARGET_HZ), last.get(band))
        else:
            found = run_seed(corner, seed, band, vctrl, where, max(step, TUNE_STEP), TUNE_SETTLE, TUNE_CYCLES, group,
                             slowest, last.get(band))
        runs.append((band, vctrl, full))
        last[band] = found[2]
        return 1 / spacing(found[0])[2], found

    try:
        band, vctrl, _, (edges, devices, _), count = retune(run, table, band, vctrl)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"seed {seed}: {error}") from None
    return edges, devices, band, vctrl, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase spacing bench")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="ngspice runs at once")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS, help="seeds to run")
    parser.add_argument("--step", type=float, default=STEP, help="time step in seconds")
    parser.add_argument("--settle", type=float, default=SETTLE_TIME, help="time before the measure in seconds")
    parser.add_argument("--count", type=int, default=COUNT_CYCLES, help="cycles measured")
    parser.add_argument("--group", choices=sorted(GROUPS), help="offsets on this device group only")
    parser.add_argument("--vctrl", type=float, nargs=2, metavar=("BAND", "VCTRL"),
                        help="skip the nominal search, start every seed here and take the band ratios "
                             "from the ring's nominal estimate")
    args = parser.parse_args(argv)
    ring.set_jobs(args.jobs)

    corner = bench.Corner()
    folder = bench.run_folder("spacing", corner)
    started = time.time()

    if args.vctrl:
        band, vctrl = int(args.vctrl[0]), args.vctrl[1]
        table = dict(enumerate(ring.nominal_estimate(corner)))
        guess = None
    else:
        table, band, vctrl, guess = nominal_point(corner, folder / "nominal", args.step)
    group = GROUPS[args.group] if args.group else None

    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {seed: pool.submit(tune_seed, corner, seed, table, band, vctrl, folder / f"seed{seed:02d}",
                                  args.step, args.settle, args.count, group, guess)
                for seed in args.seeds}
        results, failures = {}, {}
        for seed, job in jobs.items():
            try:
                results[seed] = job.result()
            except (spice.SpiceError, measure.MeasureError) as error:
                failures[seed] = error

    # A failed seed fails the bench, and the seeds that ran are still written out for the
    # diagnosis. No figure is printed then, so that no partial worst can pass for the row.
    rows = summary({seed: found[0] for seed, found in results.items()})[1] if results else []
    if not failures:
        figures = summary({seed: found[0] for seed, found in results.items()})[0]
        speeds = [1e-9 / row[3] for row in rows]
        figures.update({"ghz_low": min(speeds), "ghz_high": max(speeds),
                        "tune_runs": sum(found[4] for found in results.values()),
                        "nominal_band": band, "nominal_vctrl_v": vctrl})
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")

    table_path = folder / "seeds.txt"
    with open(table_path, "w") as handle:
        handle.write("seed ghz band vctrl_v runs worst_pair_ps drift_ps device_lines "
                     + " ".join(f"pair{k}_ps" for k in range(PHASES)) + " "
                     + " ".join(f"phase{k}_ps" for k in range(PHASES)) + "\n")
        for seed, pairs, phases, period, change in rows:
            _, devices, seed_band, seed_vctrl, count = results[seed]
            handle.write(f"{seed} {1e-9 / period:.4f} {seed_band} {seed_vctrl:.4f} {count} "
                         f"{1e12 * np.max(np.abs(pairs)):.3f} {1e12 * change:.3f} {devices} "
                         + " ".join(f"{1e12 * value:+.3f}" for value in pairs) + " "
                         + " ".join(f"{1e12 * value:+.3f}" for value in phases) + "\n")
    usage = os.times()
    print(table_path.read_text() + f"spacing corner {corner}, group {args.group or 'all'}, "
          f"simulator cpu {usage.children_user + usage.children_system:.0f} s, "
          f"wall {time.time() - started:.0f} s", file=sys.stderr)
    if failures:
        raise measure.MeasureError(f"{len(failures)} of {len(jobs)} seeds failed: "
                                   + "; ".join(str(error) for error in failures.values()))
    return 0


if __name__ == "__main__":
    bench.command(main, "spacing")
