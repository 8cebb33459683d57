"""Divider bench: every modulus and every kind of modulus change at the fastest input."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from nutiq import bench, measure, ring, spice

# The input is the fastest band that the band search can apply at the process corner, with a
# margin: 4.72, 4.27 and 5.88 GHz from the tt, ss and ff fits' ring tables.
F_IN = {"tt": 5.5e9, "ss": 5.5e9, "ff": 6.5e9}
WARM_MODULUS = 8
WARM_EDGES = 3
WRITE_DELAY = 0.95e-9    # ratio written this long after each output edge, as in the loop
EDGE = 20e-12
MAX_STEP = 1e-12          # with 2 ps the timestep collapsed at tt and ff
TOLERANCE = 0.25         # input periods

# Every modulus, 15/16 both ways, into and out of the range extension, 8 to 31 and back.
# Each deck repeats the last modulus of the one before, so every change of the whole
# sequence is still made once, and each starts from its own warm-up at 8.
DECKS = (
    (31, 8, 9, 10, 11, 12, 13, 14, 15, 16, 15),
    (15, 16, 17, 18, 19, 20, 21, 22),
    (22, 23, 24, 25, 26, 27),
    (27, 28, 29, 30, 31, 8),
)

OPTIONS = ".option method=gear rshunt=1e9 gmin=1e-13 abstol=1e-11\n"


class DividerError(RuntimeError):
    pass


def expected_intervals(sequence, warm=WARM_MODULUS):
    """Counts from the reference edge on. A ratio written after edge k sets the count from k+1 to k+2."""
    return [warm] + list(sequence)


def write_times(reference, sequence, period, delay=WRITE_DELAY, warm=WARM_MODULUS):
    """Time at which each ratio of the sequence is written, a fixed delay after its expected edge."""
    edges = reference + period * np.cumsum([0] + expected_intervals(sequence, warm))
    return edges[:len(sequence)] + delay


def sources(sequence, times, vdd, period, warm=WARM_MODULUS):
    """Clock and ratio sources. The drivers are two inverters, so each source carries its bit."""
    lines = [f"Vclk sclk 0 sin({vdd / 2} {vdd / 2 + 0.05} {1 / period:.4e} 0 0 -90)"]
    for bit in range(5):
        level = vdd if (warm >> bit) & 1 else 0.0
        points = [(0.0, level)]
        for at, ratio in zip(times, sequence):
            new = vdd if (ratio >> bit) & 1 else 0.0
            if new != level:
                points += [(at, level), (at + EDGE, new)]
                level = new
        text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
        lines.append(f"Vs{bit} s{bit} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def deck(include_text, sequence, times, vdd, stop, period):
    body = (bench.ROOT / "benches" / "divider_load.sp").read_text()
    return (
        "* divider bench\n" + include_text + body + sources(sequence, times, vdd, period)
        + OPTIONS + f".tran {MAX_STEP:.1e} {spice.stop_time(stop, MAX_STEP):.10e} 0 {MAX_STEP:.1e} uic\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        + "wrdata wave.txt v(div)\n.endc\n.end\n"
    )


def count_errors(edges, period, expected, tolerance=TOLERANCE):
    """Intervals between successive edges, in input periods, that miss the expected count.

    edges start at the reference edge. An interval that is missing, or off an integer
    by more than tolerance, counts as an error. Returns (errors, checked).
    """
    edges = np.asarray(edges, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if edges.ndim != 1 or expected.ndim != 1 or expected.size == 0:
        raise DividerError("edges and expected counts must be 1-D, with one count or more")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(expected))) or period <= 0:
        raise DividerError("non-finite edge, count or period")
    if np.any(np.diff(edges) <= 0):
        raise DividerError("edges must rise")
    counts = np.diff(edges)[:expected.size] / period
    wrong = np.abs(counts - expected[:counts.size]) > tolerance
    return int(np.count_nonzero(wrong)) + (expected.size - counts.size), int(expected.size)


def output_edges(include_text, sequence, times, corner, workdir, name, stop, period):
    spice.run(deck(include_text, sequence, times, corner.vdd, stop, period), workdir, name)
    # steps cut to attoseconds at a ratio write print as repeated times (seen at 6.5 GHz, ff)
    wave = ring.drop_repeated_times(spice.read_wrdata(workdir / "wave.txt"))
    return measure.crossings(wave["time"], wave["v(div)"], corner.vdd / 2, "rise")


def find_reference(include_text, corner, workdir, period):
    """Last output edge of a run held at the warm-up modulus."""
    stop = 0.3e-9 + (WARM_EDGES + 2) * WARM_MODULUS * period
    warm = output_edges(include_text, (), [], corner, workdir, "warm", stop, period)
    if warm.size < WARM_EDGES:
        raise DividerError(f"warm-up gave {warm.size} output edges")
    tail = np.diff(warm[-WARM_EDGES:]) / period
    if np.any(np.abs(tail - WARM_MODULUS) > TOLERANCE):
        raise DividerError(f"warm-up counts {np.round(tail, 2)} are not {WARM_MODULUS}")
    return warm[-1]


def check_sequence(include_text, sequence, reference, corner, workdir, period):
    """Counts of one deck: the warm-up repeated exactly up to the reference edge, then the sequence."""
    expected = expected_intervals(sequence)
    times = write_times(reference, sequence, period)
    stop = reference + (sum(expected) + 2) * period
    edges = output_edges(include_text, sequence, times, corner, workdir, "sequence", stop, period)
    edges = edges[edges > reference - period / 4]
    if edges.size == 0 or abs(edges[0] - reference) > period / 4:
        raise DividerError(f"reference edge moved between the warm-up and the run in {workdir}")
    errors, checked = count_errors(edges, period, expected)
    return errors, checked, np.round(np.diff(edges) / period, 2).tolist()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nutiq.divider")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NUTIQ_JOBS", len(DECKS))),
                        help="ngspice runs at once (NUTIQ_JOBS)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise DividerError("--jobs must be 1 or more")

    corner = bench.Corner()
    workdir = bench.run_folder("divider", corner)
    include_text = bench.includes(corner, ("mmd",))
    if corner.process not in F_IN:
        raise DividerError(f"no divider input for process {corner.process}")
    period = 1 / F_IN[corner.process]
    wall = time.monotonic()

    # Every deck shares the warm-up's text up to its first ratio write, so one warm-up
    # run finds the reference edge for all of them.
    reference = find_reference(include_text, corner, workdir / "warm", period)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = [pool.submit(check_sequence, include_text, sequence, reference, corner,
                            workdir / f"deck{index}", period)
                for index, sequence in enumerate(DECKS)]
        results = [run.result() for run in runs]

    errors = sum(result[0] for result in results)
    checked = sum(result[1] for result in results)
    print(f"count_errors = {errors}")
    print(f"count_checked = {checked}")
    print(f"input_ghz = {1e-9 / period:g}")
    for index, (deck_errors, _, counts) in enumerate(results):
        print(f"divider deck {index}: {deck_errors} wrong, counts {counts}", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"divider corner {corner}, {len(DECKS)} decks, {args.jobs} at once, "
          f"wall {time.monotonic() - wall:.0f} s, ngspice CPU {cpu:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "divider", DividerError)
