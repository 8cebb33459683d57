"""Ring oscillator bench: band tuning at out0, Kvco, supply sensitivity and power, buffers loaded as in the loop."""

import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, measure, spice

ROOT = Path(__file__).resolve().parent.parent

BANDS = 32
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.50
RANGE_LOW_HZ = 2.4e9
RANGE_HIGH_HZ = 4.0e9
TARGET_HZ = 3.2e9

START_CYCLES = 3
SETTLE_CYCLES = 2
MULTIBIT_SETTLE_CYCLES = 5
COUNT_CYCLES = 2
SWEEP_STEPS = 32
FINE_STEPS = 150
GROUPS = 4

# The kit's model has no voltage limiting, so Newton runs away on the buffer taps when
# a step is longer than their edge. With their 0.7 fF load the taps cross the supply in
# 4.9 ps at tt, 8.6 ps at ss and 3.0 ps at ff (at their steepest slope), so the step
# stays below that at each process, as in the loop decks.
MAX_STEP = 4e-12
MAX_STEP_BY_PROCESS = {"ff": 2e-12}

# The band edges are written to four digits, which puts them on the step grid, and a
# run of fixed steps can end a few zeptoseconds short of one. ngspice then forces a
# step of that length, where the charges' round-off divided by the step is far above
# abstol and Newton never converges. A corner this close counts as reached.
MIN_BREAK = 1e-15

KVCO_STEP_V = 0.025

# The ring starts balanced and the kick pulls ph4 down, so a level just above
# zero on ph4 - ph0 keeps both the start and the kick from counting as an edge.
EDGE_LEVEL_V = 0.02

# Nominal fastest band at tt and the bank's unit step, used only to lay out the
# first sweep. Segments carry slack, and a band left with too few cycles fails.
NOMINAL_FASTEST_HZ = 6.2e9
NOMINAL_UNIT_RATIO = 0.1
FIRST_MARGIN = 0.75
MARGIN = 0.85


# supply step on the ring and its bias, and the cycles it is read over
SUPPLY_STEP_V = 0.005
RING_SUPPLY = "Vring vring 0 {vsupply}"
SUPPLY_CYCLES = (10, 20)

# tap0 must reach within this share of both rails in every counted window
TAP_MARGIN = 0.10

DEFAULT_JOBS = 2
_slots = threading.BoundedSemaphore(1)


def set_jobs(jobs):
    """Allow this many ngspice runs at once."""
    global _slots
    if jobs < 1:
        raise ValueError("jobs must be 1 or more")
    _slots = threading.BoundedSemaphore(jobs)


def max_step_for(corner):
    """Longest time step that the taps' edges allow at the corner's process."""
    return MAX_STEP_BY_PROCESS.get(corner.process.lower(), MAX_STEP)


def band_sources(schedule, vdd, edge=20e-12):
    """PWL sources for the band bits, one segment per (start time, code)."""
    lines = []
    for bit in range(4, -1, -1):
        points = []
        level = None
        for start, code in schedule:
            # the driver inverts, so the source carries the complement
            new = 0.0 if (code >> bit) & 1 else vdd
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points.append((start, level))
                points.append((start + edge, new))
            level = new
        text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
        lines.append(f"Vband{bit} bandin{bit} 0 pwl({text})")
    return "\n".join(lines)


def bias_nodesets(corner):
    """Nodesets on the ring bias's reference nodes, near their running values.

    The start-up switch's gate inverter is included: Newton from zero volts starts it with the
    switch on, and the ring bench's operating point at ff then failed with every node NaN.
    """
    refp = f"{corner.vdd - 0.25:.3f}"
    return (f".nodeset v(xring.xbias.refa)=0.26 v(xring.xbias.refb)=0.46 v(xring.xbias.refp)={refp} "
            f"v(xring.xbias.refpf)={refp} v(xring.xbias.startb)={corner.vdd:g}\n")


def deck(includes_text, corner, vctrl, schedule, tstop, max_step, method="trap", ring_step=0.0, shunt_ohm=None):
    """Ring, buffers, loads and band drivers for one transient.

    shunt_ohm, when given, puts that resistance from every node to ground, as a caller's
    own deck does, so that the ring is tuned with the same loading of its bias nodes.
    """
    body = (ROOT / "benches" / "ring_load.sp").read_text()
    if body.count(RING_SUPPLY) != 1:
        raise measure.MeasureError(f"ring_load.sp must hold exactly one '{RING_SUPPLY}'")
    body = body.replace(RING_SUPPLY, f"Vring vring 0 {{vsupply{ring_step:+g}}}")

    tstop = spice.stop_time(tstop, max_step)
    return (
        "* ring bench\n" + includes_text
        + f".param vsupply={corner.vdd} vctrl_set={vctrl}\n"
        + body + band_sources(schedule, corner.vdd) + "\n"
        + "* Newton from zero volts can run the ring bias's self-biased reference away, which\n"
        + "* failed the operating point at ff, so its nodes start near their running values.\n"
        + bias_nodesets(corner)
        + f".option method={method} reltol=3e-3 vntol=1e-5 abstol=1e-10 minbreak={MIN_BREAK:g}"
        + (f" rshunt={shunt_ohm:g}" if shunt_ohm else "") + "\n"
        + f".tran {max_step:.3e} {tstop:.10e} 0 {max_step:.3e}\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        + "wrdata wave.txt v(out0) v(tap0) v(ph0) v(ph4) i(vring) i(vbuffer)\n.endc\n.end\n"
    )


def segment_frequencies(edges, starts, stop, settle, count):
    """Frequency in each segment [starts[k], next start) from its edges after settle[k] edges.

    settle is one count for every segment or one for each. Every segment must keep
    count + 1 edges or more after settling, and all of them are used.
    """
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size < 1 or np.any(np.diff(starts) <= 0) or stop <= starts[-1]:
        raise measure.MeasureError("segment starts must rise and end before stop")
    if edges.ndim != 1 or np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edges must be finite and rising")
    settle = np.broadcast_to(np.asarray(settle, dtype=int), starts.shape)
    bounds = np.append(starts, stop)
    result = []
    for k in range(starts.size):
        inside = edges[(edges >= bounds[k]) & (edges < bounds[k + 1])][settle[k]:]
        if inside.size < count + 1:
            raise measure.MeasureError(
                f"segment {k} keeps {inside.size} edges after settling, needs {count + 1}")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def worst_overlap(low, high, range_low=RANGE_LOW_HZ, range_high=RANGE_HIGH_HZ):
    """Worst overlap of adjacent bands that reach the range, as a share of the smaller band's range.

    low[k] and high[k] are band k's frequencies at the ends of vctrl. The bands may be
    in either order of speed. Returns (percent, k) for the pair k, k + 1.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise measure.MeasureError("need two bands or more with a low and a high each")
    if np.any(high <= low):
        raise measure.MeasureError("every band must tune upwards")
    reach = (high >= range_low) & (low <= range_high)
    worst = None
    for k in range(low.size - 1):
        if not (reach[k] or reach[k + 1]):
            continue
        shared = min(high[k], high[k + 1]) - max(low[k], low[k + 1])
        span = min(high[k] - low[k], high[k + 1] - low[k + 1])
        share = 100.0 * shared / span
        if worst is None or share < worst[0]:
            worst = (share, k)
    if worst is None:
        raise measure.MeasureError("no band reaches the range")
    return worst


def ring_edges(time, ph0, ph4):
    """Rising edges of ph4 against ph0.

    The edges are taken on the ring itself because out0 barely crosses mid-supply
    at ss near 3.2 GHz, and a missed edge there halves the measured frequency.
    """
    return measure.crossings(time, np.asarray(ph4) - np.asarray(ph0), EDGE_LEVEL_V, "rise")


def simulate(includes_text, corner, vctrl, schedule, tstop, max_step, folder, name, method="trap",
             ring_step=0.0, shunt_ohm=None):
    """Run one transient and return its waveforms and the ring's edges."""
    text = deck(includes_text, corner, vctrl, schedule, tstop, max_step, method, ring_step, shunt_ohm)
    run_folder = Path(folder) / name
    with _slots:
        spice.run(text, run_folder, name)
    wave = spice.read_wrdata(run_folder / "wave.txt")
    wave = drop_repeated_times(wave)
    for key in ("time", "v(out0)", "v(tap0)", "v(ph0)", "v(ph4)", "i(vring)", "i(vbuffer)"):
        if key not in wave:
            raise spice.SpiceError(f"{name}: {key} missing from the waveforms")
    edges = ring_edges(wave["time"], wave["v(ph0)"], wave["v(ph4)"])
    return wave, edges


def drop_repeated_times(wave):
    """Drop samples whose printed time repeats the one before.

    Steps cut to a few attoseconds at a band edge print as repeated times. A time that
    falls is left in, so that the edge finder rejects the waveform.
    """
    if "time" not in wave:
        return wave
    keep = np.concatenate([[True], np.diff(wave["time"]) != 0])
    return {key: values[keep] for key, values in wave.items()}


def tap_swing(time, tap, windows, vdd):
    """Highest low and lowest high level of tap over the windows, as shares of vdd."""
    time = np.asarray(time, dtype=float)
    tap = np.asarray(tap, dtype=float)
    if time.shape != tap.shape or time.size < 2 or not np.all(np.isfinite(tap)):
        raise measure.MeasureError("tap waveform is garbled")
    if vdd <= 0 or not windows:
        raise measure.MeasureError("need a supply and one window or more")
    low, high = 0.0, 1.0
    for start, stop in windows:
        inside = tap[(time >= start) & (time <= stop)]
        if stop <= start or inside.size < 2:
            raise measure.MeasureError(f"tap window {start:.4g} to {stop:.4g} s holds no samples")
        low = max(low, inside.min() / vdd)
        high = min(high, inside.max() / vdd)
    return low, high


def supply_sensitivity(hz_low_supply, hz_high_supply, step_v, vdd):
    """Normalised (df/f)/(dV/V) from runs at vdd - step_v and vdd + step_v."""
    if step_v <= 0 or vdd <= 0 or hz_low_supply <= 0 or hz_high_supply <= 0:
        raise measure.MeasureError("supply step, supply and frequencies must be positive")
    mean = (hz_low_supply + hz_high_supply) / 2
    return (hz_high_supply - hz_low_supply) / mean / (2 * step_v / vdd)


def nominal_estimate(corner):
    scale = corner.res_scale * corner.cap_scale
    codes = np.arange(BANDS)
    return NOMINAL_FASTEST_HZ / scale / (1 + NOMINAL_UNIT_RATIO * (BANDS - 1 - codes))


def sweep(includes_text, corner, vctrl, codes, estimate_hz, margin, folder, name):
    """Frequencies of the given bands at one vctrl at out0, as {code: hz}."""
    return sweep_with_tap(includes_text, corner, vctrl, codes, estimate_hz, margin, folder, name)[0]


def sweep_with_tap(includes_text, corner, vctrl, codes, estimate_hz, margin, folder, name):
    """Frequencies of the given bands at one vctrl at out0, with tap0's swing.

    The bands are split into GROUPS transients of similar speed. The first runs alone
    with a wide margin, and the others run side by side with their estimates rescaled
    by what it measured. The ring's amplitude takes a few cycles to settle after a band
    change, and several more when three bits or more change at once (15 to 16), so those
    segments wait longer. Returns {code: hz} and {code: (tap low, tap high)}, the tap's
    levels as shares of vdd over each band's counted cycles.
    """
    codes = sorted(codes, key=lambda code: -estimate_hz[code])
    groups = np.array_split(codes, min(GROUPS, len(codes)))

    def run_group(index, group, scale, group_margin):
        estimate = {int(code): scale * estimate_hz[code] for code in group}
        schedule = []
        settle = []
        start = 0.0
        previous = None
        for code in estimate:
            if previous is None:
                wait = START_CYCLES + SETTLE_CYCLES
            elif bin(previous ^ code).count("1") >= 3:
                wait = MULTIBIT_SETTLE_CYCLES
            else:
                wait = SETTLE_CYCLES
            schedule.append((start, code))
            settle.append(wait)
            start += (wait + COUNT_CYCLES + 1) / (group_margin * estimate[code])
            previous = code
        max_step = min(group_margin / (SWEEP_STEPS * max(estimate.values())), max_step_for(corner))
        wave, _ = simulate(includes_text, corner, vctrl, schedule, start, max_step, folder, f"{name}{index}")
        edges = measure.crossings(wave["time"], wave["v(out0)"], corner.vdd / 2, "rise")
        starts = [s[0] for s in schedule]
        try:
            found = segment_frequencies(edges, starts, start, settle, COUNT_CYCLES)
            bounds = np.append(starts, start)
            swing = {}
            for k, code in enumerate(estimate):
                inside = edges[(edges >= bounds[k]) & (edges < bounds[k + 1])][settle[k]:]
                swing[code] = tap_swing(wave["time"], wave["v(tap0)"], [(inside[0], inside[-1])], corner.vdd)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{Path(folder).name}/{name}{index}: {error}") from None
        return dict(zip(estimate, found)), swing

    result, swing = run_group(0, groups[0], 1.0, margin)
    scale = np.median([result[code] / estimate_hz[code] for code in result])
    with ThreadPoolExecutor(max(len(groups) - 1, 1)) as pool:
        rest = [pool.submit(run_group, index, group, scale, MARGIN)
                for index, group in enumerate(groups) if index > 0]
        for future in rest:
            found, group_swing = future.result()
            result.update(found)
            swing.update(group_swing)
    return result, swing


def worst_tap_swing(sweeps, range_low=RANGE_LOW_HZ, range_high=RANGE_HIGH_HZ):
    """Worst tap0 levels over the segments that run inside the range.

    sweeps holds ({code: hz}, {code: (low, high)}) pairs, one for each sweep.
    """
    low, high, count = 0.0, 1.0, 0
    for found, swing in sweeps:
        for code, hz in found.items():
            if range_low <= hz <= range_high:
                low = max(low, swing[code][0])
                high = min(high, swing[code][1])
                count += 1
    if count == 0:
        raise measure.MeasureError("no band runs inside the range, so tap0 was not checked")
    return low, high


def single(includes_text, corner, code, vctrl, estimate_hz, folder, name, numerics=None, cycles=None,
           ring_step=0.0):
    """One band at one vctrl at a fine step; returns (frequency, ring power, buffer power).

    numerics, a (method, max_step) pair or a (method, max_step, shunt_ohm) triple, lets a
    caller match the integration and the node shunts of its own deck,
    and cycles, a (start, count) pair, lets it wait for the ring's amplitude to settle.
    """
    start_cycles, count_cycles = cycles or (START_CYCLES, COUNT_CYCLES)
    tstop = (start_cycles + count_cycles + 1) / (MARGIN * estimate_hz)
    method, max_step, *shunt = numerics or ("trap", min(1 / (FINE_STEPS * estimate_hz), max_step_for(corner)))
    wave, edges = simulate(includes_text, corner, vctrl, [(0.0, code)], tstop,
                           max_step, folder, name, method, ring_step, *shunt)
    # Use exactly COUNT_CYCLES periods. Taking every edge that fits makes the result
    # jump with vctrl while the ring is still settling, which stalls the secant.
    window = edges[:start_cycles + count_cycles + 1]
    hz = segment_frequencies(window, [0.0], tstop, start_cycles, count_cycles)[0]
    kept = window[start_cycles:]
    t = wave["time"]
    ring = measure.average_power(t, wave["i(vring)"], corner.vdd, kept[0], kept[-1])
    buffers = measure.average_power(t, wave["i(vbuffer)"], corner.vdd, kept[0], kept[-1])
    return hz, ring, buffers


def find_band_vctrl(target_hz, includes_text, workdir, corner=None, preset_hz=None,
                    tolerance_v=1e-3, max_steps=5, numerics=None, cycles=None):
    """Band whose vpreset frequency is nearest the target, and the vctrl that hits it.

    preset_hz maps band codes to their frequency at vpreset. Without it the band is
    found by bisection over the codes at vpreset. Returns a dict with band, vctrl_v,
    hz, ring_w and buffer_w (the supply powers of the last run) and runs.
    """
    corner = corner or bench.Corner()
    folder = Path(workdir)
    estimate = nominal_estimate(corner)
    runs = 0
    if preset_hz is None:
        preset_hz = {}
        low, high = 0, BANDS - 1
        while high - low > 1:
            middle = (low + high) // 2
            preset_hz[middle] = single(includes_text, corner, middle, corner.vpreset,
                                       estimate[middle], folder, f"band{middle}")[0]
            runs += 1
            if preset_hz[middle] < target_hz:
                low = middle
            else:
                high = middle
        for code in (low, high):
            if code not in preset_hz:
                preset_hz[code] = single(includes_text, corner, code, corner.vpreset,
                                         estimate[code], folder, f"band{code}")[0]
                runs += 1
    band = min(preset_hz, key=lambda code: abs(preset_hz[code] - target_hz))

    # secant on vctrl, first step along a Kvco/f of 0.45 /V from the preset point
    points = [(corner.vpreset, preset_hz[band])]
    vctrl = corner.vpreset + (target_hz / preset_hz[band] - 1) / 0.45
    for step in range(max_steps):
        vctrl = float(np.clip(vctrl, VCTRL_LOW - 0.05, VCTRL_HIGH + 0.05))
        hz, ring, buffers = single(includes_text, corner, band, vctrl, target_hz, folder, f"vctrl{step}",
                                   numerics, cycles)
        runs += 1
        points.append((vctrl, hz))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise measure.MeasureError("secant stalled on equal frequencies")
        following = v1 + (target_hz - f1) * (v1 - v0) / (f1 - f0)
        if abs(following - v1) < tolerance_v:
            return {"band": band, "vctrl_v": v1, "hz": hz, "ring_w": ring, "buffer_w": buffers,
                    "runs": runs}
        vctrl = following
    raise measure.MeasureError(f"no vctrl for {target_hz / 1e9:.3f} GHz in {max_steps} steps")


def tuning_span(preset_hz):
    """First and last band of the run of bands whose tuning may reach the range, with neighbours."""
    near = [code for code, hz in preset_hz.items()
            if hz * 1.12 >= RANGE_LOW_HZ and hz * 0.88 <= RANGE_HIGH_HZ]
    if not near:
        raise measure.MeasureError("no band comes near the range at vpreset")
    return max(min(near) - 1, 0), min(max(near) + 1, BANDS - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring bench")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NUTIQ_JOBS", DEFAULT_JOBS)),
                        help="ngspice runs at once")
    args = parser.parse_args(argv)
    set_jobs(args.jobs)

    corner = bench.Corner()
    folder = bench.run_folder("ring", corner)
    folder.mkdir(parents=True, exist_ok=True)
    text = bench.includes(corner, ("ring",))

    try:
        estimate = dict(enumerate(nominal_estimate(corner)))
        preset, swing = sweep_with_tap(text, corner, corner.vpreset, range(BANDS), estimate, FIRST_MARGIN,
                                       folder / "preset", "group")
        preset_list = np.array([preset[code] for code in range(BANDS)])
        if np.any(np.diff(preset_list) <= 0):
            raise measure.MeasureError("preset frequency must rise with the band code")

        # tuning ends and the 3.2 GHz point side by side
        first, last = tuning_span(preset)
        span = list(range(first, last + 1))
        codes = sorted(set(span) | {0, BANDS - 1})
        with ThreadPoolExecutor(3) as pool:
            low_job = pool.submit(sweep_with_tap, text, corner, VCTRL_LOW, codes,
                                  {c: 0.92 * preset[c] for c in codes}, MARGIN, folder / "low", "group")
            high_job = pool.submit(sweep_with_tap, text, corner, VCTRL_HIGH, codes,
                                   {c: 1.08 * preset[c] for c in codes}, MARGIN, folder / "high", "group")
            find_job = pool.submit(find_band_vctrl, TARGET_HZ, text, folder / "find", corner,
                                   preset_hz=preset, max_steps=8)
            low, low_swing = low_job.result()
            high, high_swing = high_job.result()
            found = find_job.result()
        swing = worst_tap_swing([(preset, swing), (low, low_swing), (high, high_swing)])
        for code in (first, last):
            if code not in (0, BANDS - 1) and high[code] >= RANGE_LOW_HZ and low[code] <= RANGE_HIGH_HZ:
                raise measure.MeasureError(f"band {code} reaches the range but its outer neighbour was not measured")
        overlap, pair = worst_overlap([low[c] for c in span], [high[c] for c in span])

        # Kvco and supply steps at the 3.2 GHz point
        band, vctrl = found["band"], found["vctrl_v"]
        with ThreadPoolExecutor(4) as pool:
            below = pool.submit(single, text, corner, band, vctrl - KVCO_STEP_V, TARGET_HZ,
                                folder / "kvco", "below")
            above = pool.submit(single, text, corner, band, vctrl + KVCO_STEP_V, TARGET_HZ,
                                folder / "kvco", "above")
            supply = [pool.submit(single, text, corner, band, vctrl, TARGET_HZ, folder / "supply", name,
                                  cycles=SUPPLY_CYCLES, ring_step=step)
                      for name, step in (("minus", -SUPPLY_STEP_V), ("plus", SUPPLY_STEP_V))]
            below, above = below.result()[0], above.result()[0]
            supply_low, supply_high = (job.result()[0] for job in supply)
        sensitivity = supply_sensitivity(supply_low, supply_high, SUPPLY_STEP_V, corner.vdd)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1

    kvco = (above - below) / (2 * KVCO_STEP_V)
    figures = {
        "f_low_ghz": low[0] / 1e9,
        "f_high_ghz": high[BANDS - 1] / 1e9,
        "overlap_pct": overlap,
        "kvco_ghz_per_v": kvco / 1e9,
        "kvco_norm_per_v": kvco / found["hz"],
        "bank_ratio": preset[BANDS - 1] / preset[0],
        "band_3g2": band,
        "vctrl_3g2_v": vctrl,
        "supply_sens": sensitivity,
        "supply_sens_mag": abs(sensitivity),
        "tap_low_pct": 100 * swing[0],
        "tap_high_pct": 100 * swing[1],
        "power_mw": found["ring_w"] * 1e3,
        "buffer_power_mw": found["buffer_w"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    table = folder / "bands.txt"
    with open(table, "w") as handle:
        handle.write("band preset_ghz low_ghz high_ghz\n")
        for code in range(BANDS):
            handle.write(f"{code} {preset[code] / 1e9:.4f} {low.get(code, np.nan) / 1e9:.4f} "
                         f"{high.get(code, np.nan) / 1e9:.4f}\n")
    usage = os.times()
    print(f"worst overlap between bands {span[pair]} and {span[pair + 1]}, table in {table}, "
          f"simulator cpu {usage.children_user + usage.children_system:.0f} s", file=sys.stderr)
    if swing[0] > TAP_MARGIN or swing[1] < 1 - TAP_MARGIN:
        print(f"ring bench failed: tap0 swings from {100 * swing[0]:.1f} to {100 * swing[1]:.1f} % of vdd, "
              f"not within {100 * TAP_MARGIN:.0f} % of both rails", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
