"""Supply bench: the ring's jitter from a switching aggressor's bounce, on transistors and from the budget.

Ten tapered buffers driving 1 pF share the ring's supply and ground pins through package
RLC, after the aggressor of Heydari, "Analysis of the PLL Jitter Due to Power/Ground and
Substrate Noise", Section III. The ring with its bias, its eight phase buffers and the loop
filter's capacitors sit on the same die rails, at the band and vctrl that give 3.2 GHz. The
pump is left out and the loop is open over the run, which design review DR19 allows because
the bounce lies far above the loop's 10 MHz bandwidth. The bench checks that from the
bounce's spectrum and fails when the dominant frequency comes too low.

The transistor figure is the peak-to-peak difference between phase 0's output edges with
the aggressor and without it, from the same start. Both dies run side by side in one
transient, so they share their time steps and the integration error of the two rings
cancels in the difference. The budget figure applies the bounce of the same run through
the ring's normalised supply sensitivity, measured here by the ring bench's method, as
open-loop excess phase. Both are schematic figures of a noiseless transient and estimate
deterministic supply-induced jitter, not random jitter.
"""

import argparse
import re
import resource
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, measure, model, ring, spice

TARGET_HZ = 3.2e9

AGGRESSORS = 10
AGGRESSOR_HZ = 1e9
AGGRESSOR_START = 2e-9
AGGRESSOR_EDGE = 20e-12
TOGGLE_SHARE = 0.5
SEED = 2004

START_CYCLES = 16
MEASURED_CYCLES = 80
# the quiet die's own run for the starting point, past the corners of the kick
START_RUN = 100e-12

LOOP_BANDWIDTH_HZ = 10e6
OPEN_LOOP_FACTOR = 10
LOW_BAND_HZ = 5 * LOOP_BANDWIDTH_HZ

TEMPLATE = bench.ROOT / "benches" / "supply.sp"
DIES = ("quiet", "loud")


class SupplyError(RuntimeError):
    pass


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def aggressor_pattern(cycles, seed=SEED):
    """(skew, first level, toggling cycles) of each aggressor from a seeded pattern.

    Each buffer gets a fixed skew inside the aggressor's cycle (its place on the die) and
    toggles in each cycle with probability TOGGLE_SHARE.
    """
    if cycles < 1:
        raise SupplyError("need one cycle or more")
    rng = np.random.default_rng(seed)
    pattern = []
    for _ in range(AGGRESSORS):
        skew = rng.uniform(0, 1 / AGGRESSOR_HZ - AGGRESSOR_EDGE)
        level = int(rng.integers(2))
        pattern.append((skew, level, np.nonzero(rng.random(cycles) < TOGGLE_SHARE)[0]))
    return pattern


def aggressor_sources(vdd, cycles, active=True, seed=SEED, inputs="loud", ground="loud_vss"):
    """Input sources of one die's aggressors, on nodes inputs0 to inputs9. The quiet die
    holds every input at its first level, so both dies start from the same state."""
    if vdd <= 0:
        raise SupplyError("need a positive supply")
    lines = []
    for index, (skew, level, toggles) in enumerate(aggressor_pattern(cycles, seed)):
        source = f"V{inputs}{index} {inputs}{index} {ground}"
        if not active or toggles.size == 0:
            lines.append(f"{source} {level * vdd:g}")
            continue
        points = [(0.0, level)]
        for cycle in toggles:
            at = AGGRESSOR_START + cycle / AGGRESSOR_HZ + skew
            points += [(at, level), (at + AGGRESSOR_EDGE, 1 - level)]
            level = 1 - level
        text = " ".join(f"{t:.6e} {value * vdd:g}" for t, value in points)
        lines.append(f"{source} pwl({text})")
    return "\n".join(lines)


def band_nodes(band):
    """Band bits tied to the die rails, bit 4 first."""
    if not 0 <= band < ring.BANDS:
        raise SupplyError(f"band {band} outside 0 to {ring.BANDS - 1}")
    return " ".join("vdd_die" if (band >> bit) & 1 else "vss_die" for bit in range(4, -1, -1))


def stop_for(hz):
    return (START_CYCLES + MEASURED_CYCLES + 2) / hz


def die_line(die):
    ports = " ".join(f"{die}{index}" for index in range(AGGRESSORS))
    return f"X{die} {ports} {die}_vdd {die}_vss die"


def initial_solution(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    if "Initial Transient Solution" not in log:
        raise spice.SpiceError("no initial transient solution in the log")
    solution = {}
    after = log.split("Initial Transient Solution", 1)[1]
    table = re.split(r"Node\s+Voltage\s*\n\s*-+\s+-+\s*\n", after, maxsplit=1)[-1]
    for line in table.splitlines():
        fields = line.split()
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            break
        if "#" not in fields[0]:
            solution[fields[0]] = value
    if not solution:
        raise spice.SpiceError("empty initial transient solution")
    return solution


def start_state(corner, vctrl, dies, solution=None):
    """Held vctrl and the nodesets of each die; a die None is the quiet die as one flat deck.

    With solution, the flat die's operating point, every node of both dies is set to it, so
    both dies start from exactly that state. The operating point of the two dies together
    failed every gmin and source stepping at tt and ff without it, and so did the quiet
    die alone as a subcircuit at tt.
    """
    prefixes = ["" if die is None else f"x{die}." for die in dies]
    held = [f"v({prefix}{node})={vctrl:.6f}" for prefix in prefixes for node in ("vctrl", "xfilter.vc1")]
    values = []
    if solution is None:
        refp = f"{corner.vdd - 0.25:.3f}"
        for prefix in prefixes:
            bias = f"{prefix}xring.xbias"
            values += [f"v({bias}.refa)=0.26", f"v({bias}.refb)=0.46", f"v({bias}.refp)={refp}",
                       f"v({bias}.refpf)={refp}", f"v({bias}.startb)={corner.vdd:g}"]
    else:
        rails = {"vdd_die": "vdd", "vss_die": "vss"}
        for node, value in solution.items():
            if node in ("vctrl", "xfilter.vc1") or re.fullmatch(r"pattern\d+", node):
                continue
            for die in dies:
                name = f"{die}_{rails[node]}" if node in rails else f"x{die}.{node}"
                values.append(f"v({name})={value:.6g}")
    lines = [".ic " + " ".join(held), ".nodeset " + " ".join(values[:4])]
    lines += ["+ " + " ".join(values[index:index + 4]) for index in range(4, len(values), 4)]
    return "\n".join(lines)


def aggressor_cycles(stop):
    return int(np.ceil((stop - AGGRESSOR_START) * AGGRESSOR_HZ))


def deck(includes_text, corner, band, vctrl, stop, step, cycles, solution=None):
    """Both dies, or with solution None the quiet die alone as a flat deck that writes no
    waveforms. cycles is the aggressors' pattern length, the same in both, so that the
    inputs start at the same levels."""
    template = TEMPLATE.read_text()
    fields = {"dies": "", "aggressor_sources": "", "flat_sources": "", "write": ""}
    if solution is None:
        template = re.sub(r"^\.(subckt|ends) die\b.*\n", "", template, flags=re.MULTILINE)
        fields["flat_sources"] = aggressor_sources(corner.vdd, cycles, False, inputs="pattern", ground="vss_die")
        fields["start"] = start_state(corner, vctrl, (None,))
    else:
        fields["dies"] = "\n".join(die_line(die) for die in DIES)
        fields["aggressor_sources"] = "\n".join(aggressor_sources(corner.vdd, cycles, die == "loud", inputs=die,
                                                                   ground=f"{die}_vss") for die in DIES)
        fields["start"] = start_state(corner, vctrl, DIES, solution)
        probes = " ".join(f"v(x{die}.out0) v(x{die}.ph0) v(x{die}.ph4) v({die}_vdd) v({die}_vss) v(x{die}.vctrl)"
                          for die in DIES)
        fields["write"] = f"wrdata wave.txt {probes}"
    return string.Template(template).substitute(
        includes=includes_text.rstrip("\n"),
        vdd=f"{corner.vdd:g}",
        band_nodes=band_nodes(band),
        step=f"{step:.3e}",
        stop=f"{spice.stop_time(stop, step):.10e}",
        **fields,
    )


def read_run(folder):
    """Waveforms of the quiet and the aggressor die, under the die's own node names; a
    missing file or column fails."""
    wave = ring.drop_repeated_times(spice.read_wrdata(Path(folder) / "wave.txt"))
    runs = {}
    for die in DIES:
        columns = {"time": "time", "v(out0)": f"v(x{die}.out0)", "v(ph0)": f"v(x{die}.ph0)",
                   "v(ph4)": f"v(x{die}.ph4)", "v(vdd_die)": f"v({die}_vdd)", "v(vss_die)": f"v({die}_vss)",
                   "v(vctrl)": f"v(x{die}.vctrl)"}
        missing = [column for column in columns.values() if column not in wave]
        if missing:
            raise spice.SpiceError(f"{folder}: {', '.join(missing)} missing from the waveforms")
        runs[die] = {key: wave[column] for key, column in columns.items()}
    return runs["quiet"], runs["loud"]


def simulate(includes_text, corner, band, vctrl, stop, step, folder):
    """The quiet die alone as a flat deck for a few steps, then both dies from its operating
    point."""
    folder = Path(folder)
    cycles = aggressor_cycles(stop)
    log = spice.run(deck(includes_text, corner, band, vctrl, START_RUN, step, cycles), folder / "start",
                    "start")
    spice.run(deck(includes_text, corner, band, vctrl, stop, step, cycles, initial_solution(log)), folder, "supply")
    return read_run(folder)


def output_edges(wave):
    """Rising edges of out0 through the middle of the die's own rails."""
    middle = (wave["v(vdd_die)"] + wave["v(vss_die)"]) / 2
    return measure.crossings(wave["time"], wave["v(out0)"] - middle, 0.0, "rise")


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{name} edges must be finite and rising")
    return edges


def edge_difference(edges, reference, skip, count):
    """Edge k of a run less edge k of its reference run, for the count edges after skip.

    Both runs start alike, so their edges pair by index. A difference of half a period or
    more means a missing or extra edge, and fails.
    """
    edges = _edges(edges, "aggressor")
    reference = _edges(reference, "reference")
    if skip < 0 or count < 2:
        raise measure.MeasureError("need skip >= 0 and two edges or more")
    for name, found in (("aggressor", edges), ("reference", reference)):
        if found.size < skip + count:
            raise measure.MeasureError(f"the {name} run has {found.size} edges, needs {skip + count}")
    difference = edges[skip:skip + count] - reference[skip:skip + count]
    half = np.median(np.diff(reference[skip:skip + count])) / 2
    if np.any(np.abs(difference) >= half):
        raise measure.MeasureError("edges differ by half a period or more, so an edge slipped")
    return difference


def supply_difference(wave, quiet):
    """The aggressor run's die supply less the quiet run's, on the aggressor run's time grid."""
    time = np.asarray(wave["time"], dtype=float)
    quiet_time = np.asarray(quiet["time"], dtype=float)
    if time[0] < quiet_time[0] or time[-1] > quiet_time[-1]:
        raise measure.MeasureError("the quiet run does not cover the aggressor run")
    supply = wave["v(vdd_die)"] - wave["v(vss_die)"]
    quiet_supply = np.interp(time, quiet_time, quiet["v(vdd_die)"] - quiet["v(vss_die)"])
    return time, supply - quiet_supply


def excess_time(time, bounce, sensitivity, vdd):
    """Open-loop edge-time shift for a supply deviation, -(S / vdd) times its integral.

    A positive sensitivity makes the ring fast while the supply is high, and its edges then
    come early, so the shift is negative.
    """
    time, bounce = measure._check(time, bounce)
    if not np.isfinite(sensitivity) or vdd <= 0:
        raise measure.MeasureError("sensitivity must be finite and the supply positive")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (bounce[1:] + bounce[:-1]) / 2)])
    return -sensitivity / vdd * area


def budget_shift(time, bounce, sensitivity, vdd, edges):
    """The excess time of excess_time at the given edges."""
    edges = _edges(edges, "budget")
    shift = excess_time(time, bounce, sensitivity, vdd)
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("budget edges lie outside the bounce record")
    return np.interp(edges, time, shift)


def spectrum_peak(time, bounce, start, stop, low_hz=LOW_BAND_HZ):
    """Dominant frequency of the bounce in [start, stop], and the share of its power below low_hz.

    The record is resampled on a uniform grid, its mean removed and a Hann window applied.
    The share counts every bin from the first above DC up to low_hz.
    """
    time, bounce = measure._check(time, bounce)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start}..{stop} outside {time[0]}..{time[-1]}")
    count = int(np.floor((stop - start) / np.median(np.diff(time))))
    if count < 16:
        raise measure.MeasureError("too few samples for a spectrum")
    grid = np.linspace(start, stop, count)
    values = np.interp(grid, time, bounce)
    values = (values - values.mean()) * np.hanning(count)
    power = np.abs(np.fft.rfft(values)) ** 2
    frequency = np.fft.rfftfreq(count, grid[1] - grid[0])
    total = power[1:].sum()
    if total <= 0:
        raise measure.MeasureError("the bounce is flat")
    peak = frequency[1 + np.argmax(power[1:])]
    low = power[1:][frequency[1:] <= low_hz].sum() / total
    return float(peak), float(low)


def tone_sensitivity(time, bounce, edges, shift, hz, vdd):
    """Normalised sensitivity that turns the bounce's tone at hz into the edge shift's tone.

    Both records are taken over the edges' span under the same Hann window, the shift
    without its mean. The result is the part in phase with excess_time's integral, so it
    has the sign of a static sensitivity, and a pure delay change gives about zero.
    """
    time, bounce = measure._check(time, bounce)
    edges = _edges(edges, "tone")
    shift = np.asarray(shift, dtype=float)
    if shift.shape != edges.shape or edges.size < 8 or not np.all(np.isfinite(shift)):
        raise measure.MeasureError("need eight finite shifts or more, one for each edge")
    if hz <= 0 or vdd <= 0 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("tone, supply or edges out of range")
    start, span = edges[0], edges[-1] - edges[0]
    inside = (time >= start) & (time <= edges[-1])

    def tone(at, values, integrate):
        weight = np.sin(np.pi * (at - start) / span) ** 2
        product = values * weight * np.exp(-2j * np.pi * hz * at)
        return np.trapezoid(product, at) if integrate else np.sum(product * np.gradient(at))

    supply_tone = tone(time[inside], bounce[inside], True)
    if abs(supply_tone) == 0:
        raise measure.MeasureError(f"the bounce has no tone at {hz / 1e6:.1f} MHz")
    shift_tone = tone(edges, shift - shift.mean(), False)
    return float(np.real(-2j * np.pi * hz * vdd * shift_tone / supply_tone))


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("need two finite values or more")
    return float(np.ptp(values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply bench")
    parser.parse_args(argv)

    corner = bench.Corner()
    folder = bench.run_folder("supply", corner)
    text = bench.includes(corner, ("ring",))

    # 3.2 GHz point and the ring's sensitivity there
    found = ring.find_band_vctrl(TARGET_HZ, text, folder / "find", corner, preset_hz=model.committed_presets(corner, text))
    band, vctrl = found["band"], found["vctrl_v"]
    print(f"ring runs: band {band} at vctrl {vctrl:.4f} V gives {found['hz'] / 1e9:.4f} GHz", file=sys.stderr)
    # both dies in one run, and the supply steps at the same point, two runs at a time
    # The step is the ring decks' own. At 4 ps the ff deck stopped on a timestep too small
    # 0.8 ns in (the bench's deck run outside the bench), as the taps' edges predict.
    stop = stop_for(found["hz"])
    with ThreadPoolExecutor(2) as pool:
        pair = pool.submit(simulate, text, corner, band, vctrl, stop, ring.max_step_for(corner), folder / "pair")
        steps = {name: pool.submit(ring.single, text, corner, band, vctrl, TARGET_HZ, folder / "sensitivity", name,
                                   cycles=ring.SUPPLY_CYCLES, ring_step=step)
                 for name, step in (("minus", -ring.SUPPLY_STEP_V), ("plus", ring.SUPPLY_STEP_V))}
        quiet, loud = pair.result()
        steps = {name: job.result()[0] for name, job in steps.items()}
    sensitivity = ring.supply_sensitivity(steps["minus"], steps["plus"], ring.SUPPLY_STEP_V, corner.vdd)
    reference = output_edges(quiet)
    difference = edge_difference(output_edges(loud), reference, START_CYCLES, MEASURED_CYCLES)
    ring_difference = edge_difference(ring.ring_edges(loud["time"], loud["v(ph0)"], loud["v(ph4)"]),
                                      ring.ring_edges(quiet["time"], quiet["v(ph0)"], quiet["v(ph4)"]),
                                      START_CYCLES, MEASURED_CYCLES)
    measured = reference[START_CYCLES:START_CYCLES + MEASURED_CYCLES]
    start, end = measured[0], measured[-1]

    # bounce, its spectrum and the budget over the same cycles
    time, bounce = supply_difference(loud, quiet)
    inside = (time >= start) & (time <= end)
    peak_hz, low_share = spectrum_peak(time, bounce, start, end)
    budget = budget_shift(time, bounce, sensitivity, corner.vdd, measured)

    figures = {
        "transistor_pp_ps": peak_to_peak(difference) * 1e12,
        "budget_pp_ps": peak_to_peak(budget) * 1e12,
        "ring_pp_ps": peak_to_peak(ring_difference) * 1e12,
        "bounce_pp_mv": peak_to_peak(bounce[inside]) * 1e3,
        "bounce_mean_mv": float(np.mean(bounce[inside])) * 1e3,
        "bounce_peak_mhz": peak_hz / 1e6,
        "bounce_low_share_pct": 100 * low_share,
        "supply_sens": sensitivity,
        # ring and buffer together, as phase 0's output shows them
        "sens_at_peak": tone_sensitivity(time, bounce, measured, difference, peak_hz, corner.vdd),
        "band": band,
        "vctrl_v": vctrl,
        "ring_ghz": (MEASURED_CYCLES - 1) / (end - start) / 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    table = folder / "edges.txt"
    with open(table, "w") as handle:
        handle.write("quiet_edge_ns transistor_ps budget_ps\n")
        for edge, shift, estimate in zip(measured, difference, budget):
            handle.write(f"{edge * 1e9:.6f} {shift * 1e12:.4f} {estimate * 1e12:.4f}\n")
    print(f"supply corner {corner}, edge table in {table}, cpu {cpu_seconds() / 60:.1f} min", file=sys.stderr)

    if peak_hz < OPEN_LOOP_FACTOR * LOOP_BANDWIDTH_HZ:
        raise SupplyError(f"the bounce peaks at {peak_hz / 1e6:.1f} MHz, within {OPEN_LOOP_FACTOR} times the "
                          "loop bandwidth, so the open-loop run does not stand for the closed loop")
    return 0


if __name__ == "__main__":
    bench.command(main, "supply", SupplyError)
