"""Gap bench: the PFD and pump's lock point against the sampler's zero over fixed threshold-mismatch seeds."""

import argparse
import os
import string
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, measure, pump, spice

ROOT = Path(__file__).resolve().parent.parent
BALANCE_DECK = ROOT / "benches" / "gap_balance.sp"
SAMPLER_DECK = ROOT / "benches" / "gap_sampler.sp"
TRIM_DECK = ROOT / "benches" / "gap_trim.sp"

SEEDS = tuple(range(1, 21))
SIGMA_V = 0.01
MISMATCH_CELLS = ("pfd", "charge_pump", "bbpd")
DECK_CELLS = ("pfd", "bbpd", "charge_pump", "loop_filter", "bias", "lock_trim")
DEFAULT_JOBS = 3
CODES = 256
MID_CODE = 128

# balance runs
# One reference cycle from the operating point. A first cycle from DC carried the same
# charge as a second one to 0.2 aC (0.01 ps), so no settling cycle is run.
PERIOD = pump.PERIOD
FIRST_EDGE = 0.3e-9
LEAD = 0.2e-9

# The run stops SIMULATED after the later edge, and the rest of the cycle is taken as the
# mean current of its last IDLE_WINDOW. That idle current is about 1 nA of leakage and slow
# recovery (0.2 ps over the cycle). Runs of one seed cut at 1 ns differed from whole cycles
# by less than 0.006 ps, and over 96 runs of the 20 seeds a cut at 1.2 ns in place of 1.5 ns
# moved the balance by 0.02 ps (median) and 0.10 ps (most, a pump far off balance).
SIMULATED = 1.2e-9
IDLE_WINDOW = 0.5e-9

# Runs at the sampler's zero, then one placed by a guessed slope, then at the zero of the
# last two runs' secant, until a run's charge is within BALANCE_TOLERANCE of zero or the last
# two runs bracket it within two separations. The last two lie near the balance on one side
# of the kink where up and dn start together, so their secant holds where a wide chord did
# not (0.14 ps at tt). A balance far outside the trim's range needs less, so the tolerance
# grows to BALANCE_SHARE of the distance from the first run.
SLOPE_GUESS = 20e-6
MIN_SEPARATION = 0.25e-12
BALANCE_TOLERANCE = 0.05e-12
BALANCE_SHARE = 5e-3
BALANCE_RUNS = 8
BALANCE_SPAN = 1e-9

# After the trim one run at the balance that the table predicts is read by the slope found
# before it, when it lies within AFTER_DIRECT of the balance (a 5 % slope error is then
# 0.05 ps at most, and 0.015 ps at 0.3 ps).
AFTER_DIRECT = 1e-12

# sampler runs
# Each decision starts from the operating point with ref and fb low and late cleared, the
# idle state of a long fb low time. The zero moved with the low time of a clock train
# (0.34, 0.22, 0.16 and 0.09 ps at 0.25, 0.5, 1 and 2 ns, no mismatch, tt).
SAMPLER_EDGE = 0.1e-9
SAMPLER_WAIT = 0.3e-9
SPAN = 4e-12
BISECT_STEPS = 7

# trim table
# Source corners on the lattice of whole steps stopped such a run with a timestep too small
# after a few hundred ns, so the edges sit a fraction of a step off it.
TRIM_PERIOD = 0.5e-9
TRIM_FIRST = 0.2e-9 + 0.377e-12
TRIM_EDGE = 20e-12


# threshold offsets

def with_offsets(cells_text, seed, sigma_v=SIGMA_V, cells=MISMATCH_CELLS):
    """Give every device of the named cells its own threshold offset, drawn from seed.

    The offsets are drawn here rather than by agauss in ngspice, so that each deck of a seed
    holds the same part whatever else the deck contains. Returns the new text and a list of
    (cell, device, offset) in the order drawn.
    """
    draws = np.random.default_rng(seed)
    lines = cells_text.split("\n")
    cell, control, drawn, seen = None, False, [], set()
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
            if len(words) < 2:
                raise measure.MeasureError(f"'{line.strip()}' names no cell")
            cell = words[1]
            if cell in cells:
                seen.add(cell)
        elif keyword == ".ends":
            cell = None
        elif cell in cells and keyword in (".include", ".lib"):
            raise measure.MeasureError(f"'{line.strip()}' hides devices of {cell} from the offsets")
        elif cell in cells and keyword.startswith("n"):
            if "delvtrand" in line.lower():
                raise measure.MeasureError(f"{cell}.{words[0]} already carries a delvtrand")
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise measure.MeasureError(f"{cell}.{words[0]} continues on the next line")
            offset = float(draws.normal(0.0, sigma_v))
            code, _, comment = line.partition(";")
            lines[index] = code.rstrip() + f" delvtrand={offset:.6e}" + (" ;" + comment if comment else "")
            drawn.append((cell, words[0], offset))
    missing = [name for name in cells if name not in seen]
    if missing:
        raise measure.MeasureError(f"no cell {', '.join(missing)} in the netlist")
    empty = [name for name in cells if not any(found[0] == name for found in drawn)]
    if empty:
        raise measure.MeasureError(f"no device of {', '.join(empty)} was given an offset")
    return "\n".join(lines), drawn


def parts(corner):
    """Header lines and the cells' text, written out so that their devices can be rewritten."""
    if corner.under_signoff:
        paths = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")]
        if not all(paths) or not all(Path(path).is_file() for path in paths):
            raise spice.SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
        return f".include {paths[0]}", Path(paths[1]).read_text()
    header = spice.standalone_header(corner.process, corner.vdd, corner.temp, corner.res_scale, corner.cap_scale)
    cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in DECK_CELLS)
    return header.rstrip("\n"), cells


class Part:
    """One seed's part: the deck text shared by all its runs."""

    def __init__(self, corner, seed, header, cells):
        self.corner = corner
        self.seed = seed
        self.header = header + f"\n.param wire_scale={bench.wire_scale():g}"
        self.cells, self.offsets = with_offsets(cells, seed)

    def fill(self, template, code, **values):
        return string.Template(template.read_text()).substitute(
            header=self.header, cells=self.cells, seed=self.seed, **trim_levels(code), **values)


def trim_levels(code):
    """Template values of the trim word, code and bits trim7 to trim0."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise measure.MeasureError(f"trim code {code!r} is not 0 to {CODES - 1}")
    levels = {f"trim{bit}": "{vdd}" if (code >> bit) & 1 else "0" for bit in range(8)}
    return {"code": str(int(code)), **levels}


# balance point

def balance_deck(part, skew, code=MID_CODE):
    """One cycle with the later of the two edges skew after the earlier, which is at FIRST_EDGE."""
    if abs(skew) > BALANCE_SPAN:
        raise measure.MeasureError(f"skew {skew * 1e12:.1f} ps lies outside +-{BALANCE_SPAN * 1e12:.0f} ps")
    ref, fb = FIRST_EDGE + max(0.0, -skew), FIRST_EDGE + max(0.0, skew)
    stop = FIRST_EDGE + abs(skew) + SIMULATED
    return part.fill(
        BALANCE_DECK, code,
        skew_ps=f"{skew * 1e12:.4f}",
        ref=pump.clock_pwl([ref], PERIOD),
        fb=pump.clock_pwl([fb], PERIOD),
        stop=f"{spice.stop_time(stop, 1e-12):.10e}",
    )


def cycle_charge_of(t, current, start=FIRST_EDGE - LEAD, period=PERIOD, idle=IDLE_WINDOW):
    """Charge of one cycle from start, the stretch past the waveform's end at its last idle mean."""
    t, current = measure._check(t, current)
    end = t[-1]
    if not start + idle < end <= start + period:
        raise measure.MeasureError(f"the waveform ends at {end:.4e} s, outside the cycle from {start:.4e} s")
    simulated = pump.cycle_charges(t, current, [start, end])[0]
    tail = float(pump.cycle_charges(t, current, [end - idle, end])[0]) / idle
    return float(simulated + tail * (start + period - end))


def read_balance(path):
    """Net charge into vctrl over the one cycle of a balance run."""
    wave = spice.read_wrdata(path)
    for name in ("time", "i(vam)"):
        if name not in wave:
            raise spice.SpiceError(f"{path}: {name} missing from the waveforms")
    # i(vam) flows from the pump's output into vctrl
    return cycle_charge_of(wave["time"], wave["i(vam)"])


def cycle_charge(part, skew, folder, code=MID_CODE):
    spice.run(balance_deck(part, skew, code), folder, "balance")
    return read_balance(Path(folder) / "balance.txt")


def next_skew(points, slope=SLOPE_GUESS, separation=MIN_SEPARATION):
    """Skew of the next balance run from the (skew, charge) runs so far.

    One run gives a step of its charge over a guessed slope, two or more the zero of the
    last two runs' secant. A step shorter than separation is lengthened to it.
    """
    if not points:
        raise measure.MeasureError("need one balance run at least")
    values = np.array(points, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("balance runs must be finite (skew, charge) pairs")
    skew, charge = values[-1]
    if len(values) == 1:
        step = -charge / slope
    else:
        step = pump.zero_skew(values[-2:, 0], values[-2:, 1]) - skew
    if abs(step) < separation:
        step = separation if step >= 0 else -separation
    return float(skew + step)


def balance(points):
    """Balance point and slope (C/s) from the secant of the last two (skew, charge) runs."""
    values = np.array(points, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != 2:
        raise measure.MeasureError("need two (skew, charge) runs at least")
    skews, charges = values[-2:, 0], values[-2:, 1]
    zero = pump.zero_skew(skews, charges)
    return zero, float((charges[1] - charges[0]) / (skews[1] - skews[0]))


def find_balance(part, start, folder, code=MID_CODE, slope=SLOPE_GUESS, direct=0.0):
    """Balance point by one-cycle runs, the first at start; returns (zero, slope, points).

    With direct, a first run whose charge over slope lies within direct of zero gives the
    balance by that slope alone.
    """
    points = []
    skew = start
    for run in range(BALANCE_RUNS):
        charge = cycle_charge(part, skew, Path(folder) / f"run{run + 1}", code)
        points.append((skew, charge))
        if run == 0 and abs(charge) <= slope * direct:
            return skew - charge / slope, slope, points
        if run > 0:
            zero, found = balance(points)
            (near, near_charge), (last, last_charge) = points[-2:]
            bracketed = near_charge * last_charge <= 0 and abs(last - near) <= 2 * MIN_SEPARATION
            tolerance = max(BALANCE_TOLERANCE, BALANCE_SHARE * abs(zero - start))
            if abs(charge) <= abs(found) * tolerance or bracketed:
                return zero, found, points
        skew = next_skew(points, slope)
        if abs(skew) > BALANCE_SPAN:
            raise measure.MeasureError(f"no balance point within +-{BALANCE_SPAN * 1e12:.0f} ps, the next run "
                                       f"would be at {skew * 1e12:.1f} ps after {charge * 1e15:+.3f} fC at "
                                       f"{points[-1][0] * 1e12:+.2f} ps")
    raise measure.MeasureError(f"no balance point within {BALANCE_RUNS} runs, the last "
                               f"{points[-1][1] * 1e15:+.4f} fC at {points[-1][0] * 1e12:+.3f} ps")


# sampler zero

def sampler_deck(part, skew):
    stop = SAMPLER_EDGE + SAMPLER_WAIT
    return part.fill(
        SAMPLER_DECK, MID_CODE,
        skew_ps=f"{skew * 1e12:.4f}",
        ref=pump.clock_pwl([SAMPLER_EDGE], PERIOD),
        fb=pump.clock_pwl([SAMPLER_EDGE + skew], PERIOD),
        cleared_at=f"{SAMPLER_EDGE - 0.05e-9:.6e}",
        decided_at=f"{stop:.6e}",
        stop=f"{spice.stop_time(stop + 0.01e-9, 1e-12):.10e}",
    )


def read_decision(log, vdd, skew):
    """True when the sampler reads late; a sampler left undecided or not cleared fails."""
    values = spice.read_values(log, ["cleared", "decided"])
    if values["cleared"] > 0.2 * vdd:
        raise measure.MeasureError(f"the sampler's output is not cleared before the edges ({values['cleared']:.3f} V)")
    if 0.2 * vdd < values["decided"] < 0.8 * vdd:
        raise measure.MeasureError(f"the sampler is undecided at {skew * 1e12:.4f} ps ({values['decided']:.3f} V)")
    return values["decided"] > vdd / 2


def flip(trials):
    """Skew at which the decisions of (skew, late) trials turn from early to late.

    Every early trial must lie below every late one, and there must be one of each.
    Returns the middle of the latest early and the earliest late skew.
    """
    trials = [(float(skew), late) for skew, late in trials]
    if not trials or not all(np.isfinite(skew) for skew, _ in trials):
        raise measure.MeasureError("no finite trials")
    if not all(isinstance(late, (bool, np.bool_)) for _, late in trials):
        raise measure.MeasureError("every decision must be True (late) or False (early)")
    early = [skew for skew, late in trials if not late]
    late = [skew for skew, late in trials if late]
    if not early or not late:
        raise measure.MeasureError("the decisions do not flip inside the trials")
    if max(early) >= min(late):
        raise measure.MeasureError(f"early at {max(early) * 1e12:.4f} ps but late at {min(late) * 1e12:.4f} ps")
    return (max(early) + min(late)) / 2


def sampler_zero(part, folder, low=-SPAN, high=SPAN, steps=BISECT_STEPS):
    """The sampler's zero by bisection; returns the zero and the trials.

    The ends are not run, since a zero outside them leaves the trials all early or all
    late, and flip then fails.
    """
    folder = Path(folder)
    trials, span = [], (low, high)

    def decide(skew):
        log = spice.run(sampler_deck(part, skew), folder, f"trial{len(trials) + 1:02d}")
        trials.append((skew, read_decision(log, part.corner.vdd, skew)))
        return trials[-1][1]

    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    try:
        return flip(trials), trials
    except measure.MeasureError as error:
        raise measure.MeasureError(f"sampler between {span[0] * 1e12:.1f} and {span[1] * 1e12:.1f} ps: {error}") from None


# trim code

def trim_deck(header, cells, codes=range(CODES)):
    """The trim cell without offsets into the PFD, one code a cycle after one that repeats the first."""
    codes = [codes[0], *codes]
    rises = [TRIM_FIRST + k * TRIM_PERIOD for k in range(len(codes))]
    sources = []
    for bit in range(7, -1, -1):
        points = [f"0 {trim_levels(codes[0])[f'trim{bit}']}"]
        for k in range(1, len(codes)):
            old, new = (trim_levels(codes[k - 1])[f"trim{bit}"], trim_levels(codes[k])[f"trim{bit}"])
            if old != new:
                at = rises[k] - TRIM_PERIOD / 4
                points.append(f"{at:.9e} {old} {at + TRIM_EDGE:.9e} {new}")
        sources.append(f"Vtrim{bit} trim{bit} 0 pwl(" + "\n+ ".join(points) + ")")
    stop = rises[-1] + 0.6 * TRIM_PERIOD
    return string.Template(TRIM_DECK.read_text()).substitute(
        header=header, cells=cells, bits="\n".join(sources),
        first=f"{TRIM_FIRST:.9e}", high=f"{TRIM_PERIOD / 2 - TRIM_EDGE:.9e}", period=f"{TRIM_PERIOD:.9e}",
        stop=f"{spice.stop_time(stop, 1e-12):.10e}")


def trim_shifts(t, ref_out, fb_out, level, codes=CODES, period=TRIM_PERIOD):
    """(ref_out - fb_out) of each cycle after the first, less its value at MID_CODE.

    Each output must rise once a period, and the two within a quarter period of each other.
    """
    ref = measure.crossings(t, ref_out, level, "rise")
    fb = measure.crossings(t, fb_out, level, "rise")
    if ref.size != codes + 1 or fb.size != codes + 1:
        raise measure.MeasureError(f"the trim's outputs rose {ref.size} and {fb.size} times, not {codes + 1}")
    if np.any(np.abs(np.diff(ref) - period) > period / 4) or np.any(np.abs(ref - fb) > period / 4):
        raise measure.MeasureError("the trim's output edges do not come one a period on each side")
    skew = (ref - fb)[1:]
    return skew - skew[MID_CODE]


def trim_table(corner, header, cells, folder):
    """Each code's lock-point shift against code 128, from the trim cell without offsets."""
    header = f"{header}\n.param wire_scale={bench.wire_scale():g}"
    spice.run(trim_deck(header, cells), folder, "trim")
    wave = spice.read_wrdata(Path(folder) / "trim.txt")
    for name in ("time", "v(ref_pfd)", "v(fb_pfd)"):
        if name not in wave:
            raise spice.SpiceError(f"{folder}: {name} missing from the waveforms")
    return trim_shifts(wave["time"], wave["v(ref_pfd)"], wave["v(fb_pfd)"], corner.vdd / 2)


def settled_code(table, gap):
    """The code whose lock-point shift best cancels gap, from a table of 256 shifts.

    table holds each code's shift of the balance point relative to code 128, in seconds,
    rising with the code and zero at 128. Where no code cancels the gap the nearer end
    is taken, as the trim logic stops at a rail.
    """
    shifts = np.asarray(table, dtype=float)
    if shifts.shape != (CODES,):
        raise measure.MeasureError(f"the trim table must hold {CODES} shifts, has {shifts.size}")
    if not np.all(np.isfinite(shifts)) or not np.isfinite(gap):
        raise measure.MeasureError("the trim table and the gap must be finite")
    if np.any(np.diff(shifts) <= 0):
        raise measure.MeasureError("the trim table must rise with the code")
    if abs(shifts[MID_CODE]) > 1e-15:
        raise measure.MeasureError(f"the trim table's shift at code {MID_CODE} is {shifts[MID_CODE]:.3e} s, not zero")
    return int(np.argmin(np.abs(gap + shifts)))


# one seed

class Result:
    def __init__(self, seed, zero, before, slope, code, after, offsets):
        self.seed, self.zero, self.before, self.slope = seed, zero, before, slope
        self.code, self.after, self.offsets = code, after, offsets

    @property
    def gap_before(self):
        return self.before - self.zero

    def row(self):
        return (f"{self.seed} {1e12 * self.zero:+.3f} {1e12 * self.before:+.3f} {1e12 * self.gap_before:+.3f} "
                f"{self.code} {1e12 * self.after:+.3f} {1e6 * self.slope:.2f} {len(self.offsets)}")


def run_seed(corner, seed, header, cells, table, folder):
    """One seed's gap before and after the trim; table is a future of the trim table."""
    part = Part(corner, seed, header, cells)
    folder = Path(folder)
    zero, _ = sampler_zero(part, folder / "sampler")
    before, slope, _ = find_balance(part, zero, folder / "before")
    shifts = table.result()
    code = settled_code(shifts, before - zero)
    balanced, _, _ = find_balance(part, before + shifts[code], folder / "after", code, slope, AFTER_DIRECT)
    after = balanced - zero
    return Result(seed, zero, before, slope, code, after, part.offsets)


def summary(results):
    if not results:
        raise measure.MeasureError("no seed to summarise")
    before = max(results, key=lambda found: abs(found.gap_before))
    after = max(results, key=lambda found: abs(found.after))
    gaps = np.array([found.gap_before for found in results])
    return {
        "before_ps": 1e12 * abs(before.gap_before),
        "after_ps": 1e12 * abs(after.after),
        "seeds": len(results),
        "before_worst_seed": before.seed,
        "after_worst_seed": after.seed,
        "before_mean_ps": 1e12 * float(np.mean(gaps)),
        "before_sigma_ps": 1e12 * float(np.std(gaps, ddof=1)) if len(gaps) > 1 else 0.0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="gap bench")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help="ngspice runs at once")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS, help="seeds to run")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise measure.MeasureError("need one job at least")

    corner = bench.Corner()
    folder = bench.run_folder("gap", corner)
    started = time.time()
    header, cells = parts(corner)

    # the table runs beside the seeds' first runs, and each seed waits for it only for its code
    with ThreadPoolExecutor(args.jobs) as pool:
        table = pool.submit(trim_table, corner, header, cells, folder / "table")
        jobs = {seed: pool.submit(run_seed, corner, seed, header, cells, table, folder / f"seed{seed:02d}")
                for seed in args.seeds}
        results, failures = [], {}
        for seed, job in jobs.items():
            try:
                results.append(job.result())
            except (spice.SpiceError, measure.MeasureError) as error:
                failures[seed] = error

    # A failed seed fails the bench with no figure printed, so that no partial worst passes.
    if not failures:
        for name, value in summary(results).items():
            print(f"{name} = {value:.6g}")

    table_path = folder / "seeds.txt"
    with open(table_path, "w") as handle:
        handle.write("seed zero_ps balance_ps gap_before_ps code gap_after_ps slope_ua devices\n")
        for found in results:
            handle.write(found.row() + "\n")
        for seed, error in failures.items():
            handle.write(f"{seed} failed: {error}\n")
    with open(folder / "offsets.txt", "w") as handle:
        handle.write("seed cell device delvtrand_v\n")
        for found in results:
            for cell, device, offset in found.offsets:
                handle.write(f"{found.seed} {cell} {device} {offset:+.6e}\n")
    if table.exception() is None:
        shifts = table.result()
        (folder / "table.txt").write_text("code shift_ps\n" + "".join(
            f"{code} {1e12 * shift:+.4f}\n" for code, shift in enumerate(shifts)))
        print(f"trim table at {corner.name}: code 0 {1e12 * shifts[0]:+.3f} ps, code 255 {1e12 * shifts[-1]:+.3f} ps, "
              f"steps {1e12 * np.diff(shifts).min():.4f} to {1e12 * np.diff(shifts).max():.4f} ps", file=sys.stderr)
    usage = os.times()
    print(table_path.read_text() + f"gap corner {corner}, sigma {1e3 * SIGMA_V:g} mV, "
          f"simulator cpu {usage.children_user + usage.children_system:.0f} s, "
          f"wall {time.time() - started:.0f} s", file=sys.stderr)
    if failures:
        raise measure.MeasureError(f"{len(failures)} of {len(jobs)} seeds failed: "
                                   + "; ".join(f"seed {seed}: {error}" for seed, error in failures.items()))
    return 0


if __name__ == "__main__":
    bench.command(main, "gap")
