"""Loop at one corner: a settling run with the ring and divider as fitted models, and three ten-cycle runs on transistors."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, cosim, dtc, loop, measure, model, pump, ring, spice

ROOT = Path(__file__).resolve().parent.parent
BEHAV_CELLS = ["ring_behav", "mmd_behav", "dtc_behav"]

NF = 12.8
REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = NF * REF_HZ

# settling run
# The reference meets the first fb_clk edge at the PFD, as in the centre transistor run, so
# the filter zero's slow tail (about 220 ns at ss) is hardly excited. Run so for 96 cycles with
# the tuning of the whole run of 5f8d82f, the 16-cycle mean moved less than loop.SETTLED_DRIFT
# from the one before from cycle 36 at tt, 40 at ss and 33 at ff, and by at most 0.26, 0.65 and
# 0.33 ps from cycle 48 on. In the 64-cycle runs of the whole run of 28af282 it did so from
# cycle 36, 40 and 34, and by at most 0.26, 0.41 and 0.31 ps from cycle 48 on, where the
# output frequency over the last 32 cycles was within 1.5 ppm at every corner. So 48 cycles.
# The window is not a whole number of the 5-cycle fractional pattern of N.f = 12.8, so its mean
# swings by about 0.3 ps with the cycle count even when settled.
SETTLE_CYCLES = 48
PHASE_CYCLES = 16
FREQ_CYCLES = 32
MAX_STEP = 4e-12

# At ff the PFD's and the lock window's 0.12 fF nodes cross their swing inside a 4 ps step
# and Newton runs away at fb_clk edges, so ff decks and the ring tuned for them use 3 ps,
# the loop bench's step, on which every ff run went through. The step moves the ring's
# tuning, so the two must match: at 3 ps band 10 needs 376.15 mV for 3.2 GHz at ff, and
# 374.07 mV at 2 ps.
MAX_STEP_BY_PROCESS = {"ff": 3e-12}

# Under trap at 4 ps the settling deck stopped the same way at tt, at an fb_clk edge 35.7 ns
# in, with the sampler's ap node 74 mV and the PFD's fx node 44 mV above the supply. It runs
# the loop deck's gear at 3 ps at every corner instead, which ran through at tt, ss and ff.
# Note that this puts the phase figure 0.4 to 0.7 ps nearer zero than trap at 2 ps did
# (3.31 against 4.01 ps at tt, 5.38 against 6.01 ps at ss, 2.09 against 2.48 ps at ff).
# Its ring is a model, so the tuning runs keep the transistor deck's step.
SETTLE_METHOD = "gear"
SETTLE_MAX_STEP = 3e-12

# The settling deck solves with KLU, as the loop deck does (loop.SOLVER).
SOLVER = loop.SOLVER

# ring fit and divider delay
# After its kick the transistor ring still slows by about 900 ppm over 40 ns (3.2000 GHz
# over cycles 16 to 24, 3.1972 GHz over cycles 100 to 140 at tt), so it is tuned on its
# mean over the transistor runs, from the first fb_clk edge near cycle 11 to ten
# reference periods later.
TUNE_CYCLES = (11, 128)
# ring.single stops a run 18 % of its cycles after the last edge it counts at the estimate,
# so the long runs are given a faster estimate that stops them about 5 % after it at 3.2 GHz
TUNE_ESTIMATE_HZ = TARGET_HZ * 0.95 / ring.MARGIN
# The committed fit's slope was within 1.8 % of the long runs' own at every corner in the
# whole run of 28af282, so one step along it of up to 2 mV lands within 0.04 mV of the
# target, inside loop.VCTRL_TOLERANCE, and needs no second long run to confirm it.
TUNE_REACH_V = 2e-3
KVCO_STEP_V = 0.025
ROUGH_TOLERANCE_V = 1e-3
FINISH_STEPS = 4
DIVIDER_MODULUS = 13
DIVIDER_EDGES = 4
DIVIDER_MAX_STEP = 1e-12
DIVIDER_OPTIONS = ".option method=gear rshunt=1e9 gmin=1e-13 abstol=1e-11\n"

# transistor runs
TRAN_OFFSET = 40e-12
TRAN_CYCLES = 10
VCTRL_LEAD = 0.3e-9
COUNT_TOLERANCE = 0.25

# The probes let one reference edge in after the first fb_clk edge, which reads the
# reference driver's delay, and stop before the second, so DN never stays on over an edge.
PROBE_REF_EDGE = 6.3e-9
PROBE_STOP = 6.6e-9
RESET = 1e-9


class CornerloopError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def side_by_side(jobs, tasks, keep_errors=False):
    """Run the zero-argument callables in tasks, at most jobs at once; results in order.

    With keep_errors a task that raises gives its exception in place of a result.
    """
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(task) for task in tasks]
        if not keep_errors:
            return [future.result() for future in futures]
        return [future.exception() or future.result() for future in futures]


# measurements

def edge_delay(clock, output):
    """Delay of each output rising edge after the last clock rising edge before it."""
    clock = np.asarray(clock, dtype=float)
    output = np.asarray(output, dtype=float)
    if clock.ndim != 1 or output.ndim != 1 or clock.size < 2 or output.size < 1:
        raise measure.MeasureError("need two clock edges and one output edge or more")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(output) <= 0):
        raise measure.MeasureError("edges must rise")
    index = np.searchsorted(clock, output, side="right") - 1
    if np.any(index < 0):
        raise measure.MeasureError("an output edge comes before the first clock edge")
    return output - clock[index]


def modulator_schedule(nf_int, nf_frac, gain, count, acc_reset=0):
    """DTC code at fb_clk edges 1..count and the modulus of the interval after each.

    Edge 1 is the first after reset and carries the reset code 0. Each falling edge then
    registers the code from the residue held before its update, and the divider takes the
    modulus at its own next edge, so both act one edge later than they are written.
    """
    if count < 1 or not 0 <= acc_reset < 1 << 16 or not 0 <= nf_frac < 1 << 16:
        raise CornerloopError("bad modulator words or edge count")
    acc = acc_reset
    codes, moduli = [0], [nf_int]
    for _ in range(count - 1):
        total = acc + nf_frac
        code = (gain * acc + (1 << 21)) >> 22
        codes.append(min(code, 255))
        moduli.append(min(nf_int + (total >> 16), 31))
        acc = total & 0xFFFF
    return np.array(codes), np.array(moduli)


def count_errors(feedback, output, codes, moduli, lsb, tolerance=COUNT_TOLERANCE):
    """fb_clk intervals whose count of output cycles is not the modulus set for them.

    feedback holds fb_clk edges 1..n with codes their DTC codes, and moduli[k] is the
    count expected from edge k to k + 1. The DTC step between two edges is taken out
    with the measured LSB and the rest divided by the output period inside the interval.
    Returns (errors, checked, counts).
    """
    feedback = np.asarray(feedback, dtype=float)
    output = np.asarray(output, dtype=float)
    codes = np.asarray(codes, dtype=float)
    moduli = np.asarray(moduli, dtype=float)
    if feedback.ndim != 1 or feedback.size < 2:
        raise measure.MeasureError("need two fb_clk edges or more")
    if codes.size < feedback.size or moduli.size < feedback.size - 1:
        raise measure.MeasureError("fewer codes or moduli than fb_clk edges")
    if not np.all(np.isfinite(feedback)) or np.any(np.diff(feedback) <= 0) or np.any(np.diff(output) <= 0):
        raise measure.MeasureError("edges must be finite and rising")
    if not lsb > 0:
        raise measure.MeasureError("LSB must be positive")
    counts = []
    for k in range(feedback.size - 1):
        inside = output[(output > feedback[k]) & (output <= feedback[k + 1])]
        if inside.size < 3:
            raise measure.MeasureError(f"interval {k + 1} holds {inside.size} output edges")
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        corrected = feedback[k + 1] - feedback[k] - (codes[k + 1] - codes[k]) * lsb
        counts.append(corrected / period)
    counts = np.array(counts)
    wrong = np.abs(counts - moduli[:counts.size]) > tolerance
    return int(np.count_nonzero(wrong)), int(counts.size), counts


def samples_before(time, value, edges, lead=VCTRL_LEAD):
    """value sampled lead ahead of each edge."""
    time, value = measure._check(time, value)
    at = np.asarray(edges, dtype=float) - lead
    if at.size == 0 or at[0] < time[0] or at[-1] > time[-1]:
        raise measure.MeasureError("sample times fall outside the waveform")
    return np.interp(at, time, value)


def correction_sign(runs):
    """1 when vctrl rises further in the late run and less far in the early run than in the centre run.

    runs holds one (first fb - ref, vctrl change) pair for each of the three runs. A late
    fb_clk must raise vctrl, because UP charges the filter and frequency rises with vctrl.
    Each offset run is scored against the run without an offset, because any offset of the
    ring from its tuning moves all three alike and in ten cycles can outweigh either offset.
    """
    runs = [(float(error), float(change)) for error, change in runs]
    if len(runs) != 3 or not all(np.isfinite(value) for run in runs for value in run):
        raise measure.MeasureError("need three runs with finite figures")
    late, centre, early = sorted(runs, reverse=True)
    if not late[0] > 0 > early[0]:
        raise measure.MeasureError("the runs must start with fb_clk one early and one late")
    if not late[0] > centre[0] > early[0]:
        raise measure.MeasureError("the centre run must start between the early and the late run")
    return int(late[1] > centre[1] and early[1] < centre[1])


def settle_start(first, driver, cycles=SETTLE_CYCLES):
    """Reference source edge that brings ref_clk to the PFD with the first fb_clk edge, and the stop.

    first is the probe's first fb_clk edge and driver the reference driver's delay.
    """
    if not (np.isfinite(first) and np.isfinite(driver)) or driver < 0:
        raise CornerloopError(f"bad probe edges: fb_clk at {first} s, driver {driver} s")
    if cycles < 2 * PHASE_CYCLES:
        raise CornerloopError(f"{cycles} settling cycles, need {2 * PHASE_CYCLES} to judge settling")
    edge = first - driver
    if edge <= RESET:
        raise CornerloopError(f"reference edge at {edge * 1e9:.3f} ns falls inside the reset")
    return edge, edge + (cycles + 0.5) * REF_PERIOD


def settle_figures(wave, vdd):
    """Mean phase error over the last 16 reference cycles, output frequency error over the last 32,
    and the move of the 16-cycle mean from the 16 cycles before."""
    time = wave["time"]
    reference = measure.crossings(time, wave["v(ref_clk)"], vdd / 2, "rise")
    feedback = measure.crossings(time, wave["v(fb_clk)"], vdd / 2, "rise")
    output = measure.crossings(time, wave["v(phase0)"], vdd / 2, "rise")
    if reference.size < FREQ_CYCLES + 1:
        raise measure.MeasureError(f"{reference.size} reference edges, need {FREQ_CYCLES + 1}")
    settled = output[output >= reference[-1] - FREQ_CYCLES * REF_PERIOD]
    settled = settled[settled <= reference[-1]]
    if settled.size < 2:
        raise measure.MeasureError("no output edges in the settled window")
    output_hz = (settled.size - 1) / (settled[-1] - settled[0])
    errors = measure.pair_edges(reference, feedback)
    drift = loop.window_drift(errors)
    return {
        "phase_error_ps": abs(measure.phase_error(reference, feedback, PHASE_CYCLES)) * 1e12,
        "freq_error_ppm": abs(output_hz / TARGET_HZ - 1) * 1e6,
        "drift_ps": drift * 1e12,
        "settled": abs(drift) < loop.SETTLED_DRIFT,
        "errors_ps": errors * 1e12,
    }


# block fits

def max_step(corner):
    return MAX_STEP_BY_PROCESS.get(corner.process, MAX_STEP)


def committed_kvco(corner, text, band, vctrl):
    """Slope of one band at vctrl in this corner's committed fit, when its ring stamp is that
    of the cells in text; else None."""
    path, stale = model.committed_fit(corner, text, ("ring",))
    if path is None or "ring" in stale:
        return None
    points, table = model.ring_points(model.read_fit(path))
    return float(model.band_curve(points, table[band], vctrl)[1])


def fit_ring(text, corner, folder, jobs):
    """Band and vctrl for 3.2 GHz on the transistor ring with the transistor deck's numerics, and Kvco there.

    Short runs find the band and come within a few mV, and long runs finish. Kvco is the
    committed fit's slope of that band where the fit's ring is the present one, and then one
    long run at the short runs' point and a step along that slope give the vctrl, when the
    step lies within TUNE_REACH_V. Otherwise a secant on long runs finishes, and where the
    fit is stale two long runs either side of the short runs' point give Kvco and start it.
    runs holds every long run's (vctrl, Hz), and hz is the last run's frequency, or the
    target where stepped says the vctrl is the step's.
    """
    numerics = (loop.METHOD, max_step(corner))
    rough = ring.find_band_vctrl(TARGET_HZ, text, folder / "ring", corner, model.committed_presets(corner, text),
                                 tolerance_v=ROUGH_TOLERANCE_V, max_steps=8, numerics=numerics,
                                 cycles=loop.RING_CYCLES)
    band, centre = rough["band"], rough["vctrl_v"]

    def read(vctrl, name):
        return ring.single(text, corner, band, vctrl, TUNE_ESTIMATE_HZ, folder / name, name, numerics,
                           TUNE_CYCLES)[0]

    kvco = committed_kvco(corner, text, band, centre)
    if kvco is None:
        values = (centre - KVCO_STEP_V, centre + KVCO_STEP_V)
        below, above = side_by_side(jobs, [lambda: read(values[0], "kvco_below"),
                                           lambda: read(values[1], "kvco_above")])
        kvco = (above - below) / (2 * KVCO_STEP_V)
        points = [(values[0], below), (values[1], above)]
        source = f"over +-{KVCO_STEP_V * 1e3:.0f} mV"
    else:
        points = [(centre, read(centre, "tune_start"))]
        source = "from the committed fit"
    if kvco <= 0:
        raise CornerloopError("ring frequency does not rise with vctrl")

    if len(points) == 1:
        step = (TARGET_HZ - points[0][1]) / kvco
        if abs(step) <= TUNE_REACH_V:
            return {"band": band, "vctrl_v": centre + step, "hz": TARGET_HZ, "kvco": kvco, "kvco_source": source,
                    "runs": points, "stepped": True}

    for step in range(FINISH_STEPS):
        v1, f1 = points[-1]
        if len(points) == 1:
            following = v1 + (TARGET_HZ - f1) / kvco
        else:
            v0, f0 = points[-2]
            if f1 == f0:
                raise CornerloopError("long ring runs gave equal frequencies")
            following = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
            if step > 0 and abs(following - v1) < loop.VCTRL_TOLERANCE:
                return {"band": band, "vctrl_v": v1, "hz": f1, "kvco": kvco, "kvco_source": source,
                        "runs": points, "stepped": False}
        points.append((following, read(following, f"tune{step}")))
    raise CornerloopError(f"long ring runs found no vctrl for {TARGET_HZ / 1e9:.3f} GHz in {FINISH_STEPS} steps")


def divider_delay(text, corner, folder):
    """MMD input to output delay, rising edges at mid-supply, from a short run at 3.2 GHz."""
    body = (ROOT / "benches" / "cornerloop_mmd.sp").read_text()
    stop = 0.3e-9 + DIVIDER_EDGES * DIVIDER_MODULUS / TARGET_HZ
    deck = (
        "* cornerloop divider delay\n" + text
        + f".param vsupply={corner.vdd} clock_hz={TARGET_HZ:g}\n" + body + DIVIDER_OPTIONS
        + f".tran {DIVIDER_MAX_STEP:.1e} {spice.stop_time(stop, DIVIDER_MAX_STEP):.10e} 0 {DIVIDER_MAX_STEP:.1e} uic\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata wave.txt v(clk) v(div)\n.endc\n.end\n"
    )
    spice.run(deck, folder, "divider")
    wave = spice.read_wrdata(folder / "wave.txt")
    clock = measure.crossings(wave["time"], wave["v(clk)"], corner.vdd / 2, "rise")
    divided = measure.crossings(wave["time"], wave["v(div)"], corner.vdd / 2, "rise")
    if divided.size < 3:
        raise CornerloopError(f"divider gave {divided.size} output edges")
    counts = np.diff(divided[-3:]) * TARGET_HZ
    if np.any(np.abs(counts - DIVIDER_MODULUS) > COUNT_TOLERANCE):
        raise CornerloopError(f"divider counts {np.round(counts, 2)} are not {DIVIDER_MODULUS}")
    delays = edge_delay(clock, divided[-2:])
    if abs(delays[1] - delays[0]) > 1e-12:
        raise CornerloopError(f"divider delay not settled: {delays * 1e12} ps")
    return float(np.mean(delays))


def dtc_timing(text, corner, folder):
    """Range, LSB and code-0 delay of the DTC at this corner.

    The short range is kept when it spans a 3.2 GHz period, as the logic keeps it, else the
    long range is measured and used.
    """
    short = dtc.dtc_gain(1 / TARGET_HZ, text, folder, corner)
    if short["gain"] <= 255:
        return {"range": 0, "lsb_s": short["lsb_s"], "offset_s": short["offset_s"]}
    delays = dtc.measure_range(text, (0, 255), 1, corner, folder, "dtc_long")
    lsb = (delays[1] - delays[0]) / 255
    if not 0 < 1 / TARGET_HZ / lsb <= 255:
        raise CornerloopError(f"neither DTC range spans a period (short LSB {short['lsb_s'] * 1e12:.3f} ps, "
                              f"long {lsb * 1e12:.3f} ps)")
    return {"range": 1, "lsb_s": float(lsb), "offset_s": float(delays[0])}


# lock-point trim

def trim_code(shifts, gap):
    """Trim code whose lock-point shift lies nearest -gap, where the sampler's decisions balance.

    gap is the PFD and pump's offset less the sampler's zero at the preset code, so a shift
    of -gap moves the lock point onto the sampler's zero. A gap outside the range gives a rail.
    """
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size != pump.TRIM_CODES or not np.all(np.isfinite(shifts)) or not np.isfinite(gap):
        raise measure.MeasureError(f"need {pump.TRIM_CODES} finite trim shifts and a finite gap")
    if np.any(np.diff(shifts) <= 0):
        raise measure.MeasureError("trim shifts do not rise with the code")
    return int(np.argmin(np.abs(shifts + gap)))


def trim_table(text, corner, folder):
    """Trim shifts of the committed fit when its pump stamp is that of the cells in text, else
    measured afresh; with a word saying which."""
    path, stale = model.committed_fit(corner, text, ("pump",))
    if path is not None and "pump" not in stale:
        return np.asarray(model.read_fit(path)["trim_shift_s"], dtype=float), "the committed fit"
    return pump.run_trim(corner, folder, text), "a fresh run, since the committed fit's pump stamp is stale"


def pump_offset(text, corner, vctrl, folder):
    """PFD and pump offset at vctrl with the trim at its preset code."""
    return pump.run_tran(corner, folder, text, vctrl=vctrl)[0]


def sampler_zero(text, corner, folder):
    """Skew at which the sampler's decision flips."""
    return pump.run_bbpd(corner, folder, text)


# settling run

def settle_deck(text, corner, fit, fragment, ref_edge, stop):
    body = (ROOT / "benches" / "cornerloop_settle.sp").read_text()
    cells = "".join(f".include {ROOT / 'benches' / 'behav' / cell}.sp\n" for cell in BEHAV_CELLS)
    band_levels = {f"band{bit}": (fit["band"] >> bit) & 1 for bit in range(4, -1, -1)}
    return (
        f"* cornerloop settling run, N.f = {NF}, {corner.name}\n" + text + cells
        + f".param vsupply={corner.vdd} ref_edge={ref_edge:.6e}\n"
        + f".param ring_f0={fit['hz']:.6e} ring_kvco={fit['kvco']:.6e} ring_v0={fit['vctrl_v']:.6f}\n"
        + f".param div_delay={fit['div_delay_s']:.5e} vctrl_start={fit['vctrl_start']:.6f}\n"
        + body
        + f"\n* held controls, the trim at code {fit['trim_code']}\n"
        + loop.tie_offs({**band_levels, **loop.CONTROLS, "dtc_range": fit["dtc_range"],
                         **loop.trim_levels(fit["trim_code"])})
        + f"\n.include {fragment}\n"
        + f".option method={SETTLE_METHOD} rshunt=1e10\n" + SOLVER
        + ".control\nset wr_singlescale\nset wr_vecnames\n"
        + f"tran 0.5p {spice.stop_time(stop, SETTLE_MAX_STEP):.10e} 0 {SETTLE_MAX_STEP:g}\n"
        + "wrdata settle.txt v(ref_clk) v(fb_clk) v(phase0) v(vctrl) i(vip)\n"
        + ".endc\n.end\n"
    )


def run_deck(deck, folder, name, written):
    spice.run(deck, folder, name)
    wave = spice.read_wrdata(Path(folder) / written)
    (Path(folder) / written).rename(Path(folder) / f"{name}.txt")
    return wave


def probe_edges(wave, vdd, ref_edge):
    """First fb_clk edge and the reference driver's delay, from a probe run."""
    time = wave["time"]
    feedback = measure.crossings(time, wave["v(fb_clk)"], vdd / 2, "rise")
    falling = measure.crossings(time, wave["v(fb_clk)"], vdd / 2, "fall")
    reference = measure.crossings(time, wave["v(ref_clk)"], vdd / 2, "rise")
    if feedback.size == 0 or reference.size == 0:
        raise measure.MeasureError("probe run holds no fb_clk or no ref_clk edge")
    if wave["v(fb_clk)"][0] > vdd / 2:
        raise measure.MeasureError("fb_clk starts high, so the PFD starts with DN on")
    if feedback[0] > ref_edge - 1e-9:
        raise measure.MeasureError(f"first fb_clk edge at {feedback[0] * 1e9:.3f} ns meets the probe reference")
    if np.any((falling > RESET) & (falling < feedback[0])):
        raise measure.MeasureError("fb_clk fell after reset and before its first rising edge")
    return feedback[0], reference[0] - ref_edge


# transistor runs

def transistor_deck(text, corner, fit, fragment, ref_edge, stop):
    """The loop bench's deck with the divider's output latch and its set input starting low.

    At ss the operating point leaves the divider output, and with it fb_clk, high, or sets
    it again at once from the first cell's mod_out. The PFD then starts with DN on and pulls
    vctrl down 90 mV before the first edge.
    """
    deck = loop.loop_deck(text, corner, fit["band"], fit["vctrl_v"], fragment, ref_edge, stop, RESET,
                          max_step(corner), MAX_STEP, fit["trim_code"])
    start = ("* divider output latch low, so fb_clk and the PFD start idle\n"
             f".ic v(xnutiq.xmmd.qs)=0 v(xnutiq.xmmd.qsb)={corner.vdd} v(xnutiq.xmmd.m1)=0\n")
    if deck.count("\n.control\n") != 1:
        raise CornerloopError("the loop deck has no single .control block")
    deck = deck.replace("\n.control\n", "\n" + start + ".control\n")

    # the loop deck holds the short range, so the long one is tied here where a corner needs it
    if fit["dtc_range"]:
        short, long = loop.tie_offs({"dtc_range": 0}), loop.tie_offs({"dtc_range": 1})
        if deck.count(short) != 1:
            raise CornerloopError("the loop deck has no single tie for dtc_range")
        deck = deck.replace(short, long)
    return deck


# main

RUN_ERRORS = (spice.SpiceError, measure.MeasureError, CornerloopError, cosim.CosimError)


def outcome(result):
    """A run's result, raising the error a run or measure gave in its place."""
    if isinstance(result, Exception):
        raise result
    return result


def transistor_figures(name, wave, vdd, first_edge, gain, lsb):
    """Count errors and the vctrl change of one ten-cycle transistor run."""
    time = wave["time"]
    reference = measure.crossings(time, wave["v(ref_clk)"], vdd / 2, "rise")
    feedback = measure.crossings(time, wave["v(fb_clk)"], vdd / 2, "rise")
    output = measure.crossings(time, wave["v(phase0)"], vdd / 2, "rise")
    if reference.size < TRAN_CYCLES + 1 or feedback.size < TRAN_CYCLES + 1:
        raise measure.MeasureError(f"{name} run: {reference.size} ref_clk and {feedback.size} fb_clk edges")
    if abs(feedback[0] - first_edge) > 1e-12:
        raise measure.MeasureError(f"{name} run: first fb_clk edge moved from the probe's")
    nf_int, nf_frac = cosim.nf_words(NF)
    codes, moduli = modulator_schedule(nf_int, nf_frac, gain, feedback.size, nf_frac)
    errors, checked, counts = count_errors(feedback, output, codes, moduli, lsb)
    vctrl = samples_before(time, wave["v(xnutiq.vctrl)"], reference[[0, TRAN_CYCLES]])
    print(f"{name} run (transistors): fb_clk - ref_clk by cycle "
          + " ".join(f"{error * 1e12:+.1f}" for error in measure.pair_edges(reference, feedback))
          + f" ps, vctrl {vctrl[0] * 1e3:.3f} to {vctrl[1] * 1e3:.3f} mV over {TRAN_CYCLES} reference cycles, "
          f"{errors} wrong of {checked} counts ({' '.join(f'{c:.2f}' for c in counts)})")
    return errors, (feedback[0] - reference[0], vctrl[1] - vctrl[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    corner = bench.Corner()
    folder = bench.run_folder("cornerloop", corner)
    text = bench.includes(corner, bench.PARENTS)
    print(f"cornerloop bench at {corner}, run folder {folder}")

    # block fits
    # The divider, DTC, trim table and sampler runs need no tuned ring, so they go beside the
    # ring's tuning, whose runs follow one another. Only the pump's offset waits for vctrl.
    with ThreadPoolExecutor(max_workers=max(1, args.jobs - 1)) as pool:
        beside = [pool.submit(divider_delay, text, corner, folder / "divider"),
                  pool.submit(dtc_timing, text, corner, folder / "dtc"),
                  pool.submit(trim_table, text, corner, folder / "trim"),
                  pool.submit(sampler_zero, text, corner, folder / "gap" / "bbpd")]
        fit = fit_ring(text, corner, folder, args.jobs)
        if fit.get("stepped"):
            (measured_v, measured_hz), = fit["runs"]
            print(f"ring runs (transistors): band {fit['band']} at vctrl {measured_v:.5f} V gives "
                  f"{measured_hz / 1e9:.5f} GHz, so {fit['vctrl_v']:.5f} V for {TARGET_HZ / 1e9:g} GHz along "
                  f"Kvco {fit['kvco'] / 1e9:.4f} GHz/V {fit['kvco_source']}")
        else:
            print(f"ring runs (transistors): band {fit['band']} at vctrl {fit['vctrl_v']:.5f} V gives "
                  f"{fit['hz'] / 1e9:.5f} GHz, Kvco {fit['kvco'] / 1e9:.4f} GHz/V {fit['kvco_source']}")
        fit["vctrl_start"] = fit["vctrl_v"] + (TARGET_HZ - fit["hz"]) / fit["kvco"]
        offset = pump_offset(text, corner, fit["vctrl_start"], folder / "gap" / "pump")
        delay, timing, (shifts, shifts_source), zero = [future.result() for future in beside]
    gap = offset - zero
    fit["div_delay_s"] = delay
    fit["dtc_range"] = timing["range"]
    fit["trim_code"] = trim_code(shifts, gap)
    print(f"divider run (transistors): delay {delay * 1e12:.2f} ps at modulus {DIVIDER_MODULUS}")
    print(f"gap runs (transistors): PFD and pump offset less the sampler's zero {gap * 1e12:+.3f} ps at vctrl "
          f"{fit['vctrl_start'] * 1e3:.2f} mV with the trim at code {pump.TRIM_CENTRE}; trim code {fit['trim_code']} "
          f"shifts the lock point {shifts[fit['trim_code']] * 1e12:+.3f} ps (table from {shifts_source}), "
          f"{(gap + shifts[fit['trim_code']]) * 1e12:+.3f} ps left")
    gain = cosim.gain_word(1 / TARGET_HZ, timing["lsb_s"])
    print(f"dtc runs (transistors): {('short', 'long')[timing['range']]} range, LSB {timing['lsb_s'] * 1e12:.3f} ps, "
          f"gain word {gain}")
    # every deck that includes it runs in a folder of its own beside dsm
    fragment = cosim.write_fragment(folder / "dsm", NF, gain, True, in_lock=True, run_folder=folder / "settle")

    # A failed run or measure is noted and the other runs go on, so that every figure
    # that can be measured is printed before the bench fails.
    failures = []

    def note(part, error):
        if not isinstance(error, RUN_ERRORS):
            raise error
        failures.append(f"{part}: {error}")
        print(f"{part} failed: {error}", file=sys.stderr)

    # probes
    probes = side_by_side(args.jobs, [
        lambda: run_deck(settle_deck(text, corner, fit, fragment, PROBE_REF_EDGE, PROBE_STOP),
                         folder / "settle_probe", "settle_probe", "settle.txt"),
        lambda: run_deck(transistor_deck(text, corner, fit, fragment, PROBE_REF_EDGE, PROBE_STOP),
                         folder / "tran_probe", "tran_probe", "loop.txt"),
    ], keep_errors=True)
    edges = {}
    for name, probe in zip(("settling", "transistor"), probes):
        try:
            edges[name] = probe_edges(outcome(probe), corner.vdd, PROBE_REF_EDGE)
        except Exception as error:
            note(f"{name} probe", error)
            continue
        print(f"{name} probe: first fb_clk edge at {edges[name][0] * 1e9:.4f} ns, "
              f"reference driver {edges[name][1] * 1e12:.2f} ps")

    # settling run and transistor runs, the long settling run first
    tasks = {}
    if "settling" in edges:
        try:
            settle_edge, settle_stop = settle_start(*edges["settling"])
        except CornerloopError as error:
            note("settling start", error)
        else:
            tasks["settle"] = lambda: run_deck(settle_deck(text, corner, fit, fragment, settle_edge, settle_stop),
                                               folder / "settle", "settle", "settle.txt")
    offsets = {"late": -TRAN_OFFSET, "centre": 0.0, "early": TRAN_OFFSET}
    if "transistor" in edges:
        first, driver = edges["transistor"]
        for name, offset in offsets.items():
            edge = first + offset - driver
            stop = edge + TRAN_CYCLES * REF_PERIOD + 0.5e-9
            tasks[name] = (lambda name=name, edge=edge, stop=stop:
                           run_deck(transistor_deck(text, corner, fit, fragment, edge, stop),
                                    folder / f"tran_{name}", f"tran_{name}", "loop.txt"))
    waves = dict(zip(tasks, side_by_side(args.jobs, list(tasks.values()), keep_errors=True)))

    # settling figures
    settled = None
    if "settle" in waves:
        try:
            settled = settle_figures(outcome(waves["settle"]), corner.vdd)
        except Exception as error:
            note("settling run", error)
    if settled is not None:
        state = "settled" if settled["settled"] else "not settled"
        print(f"settling run (ring and divider as models fitted at {corner.name}, other blocks transistors): "
              f"first error {settled['errors_ps'][0]:.1f} ps, {SETTLE_CYCLES} reference cycles, "
              f"vctrl from {fit['vctrl_start'] * 1e3:.2f} mV")
        print(f"settling run: mean fb_clk - ref_clk over the last {PHASE_CYCLES} cycles moved "
              f"{settled['drift_ps']:+.2f} ps from the {PHASE_CYCLES} before, {state} "
              f"(bound {loop.SETTLED_DRIFT * 1e12:g} ps)")
        print("settling run, fb_clk - ref_clk by cycle in ps: "
              + " ".join(f"{error:.1f}" for error in settled["errors_ps"]))

    # transistor figures
    errors, changes = {}, {}
    for name in offsets:
        if name not in waves:
            continue
        try:
            errors[name], changes[name] = transistor_figures(name, outcome(waves[name]), corner.vdd,
                                                             edges["transistor"][0], gain, timing["lsb_s"])
        except Exception as error:
            note(f"{name} run", error)
    sign = None
    if len(changes) == len(offsets):
        centre = changes["centre"][1]
        print(f"transistor runs: vctrl moved {centre * 1e3:+.3f} mV in the centre run, and against it "
              f"{(changes['late'][1] - centre) * 1e3:+.3f} mV in the late run and "
              f"{(changes['early'][1] - centre) * 1e3:+.3f} mV in the early run")
        try:
            sign = correction_sign(list(changes.values()))
        except Exception as error:
            note("transistor runs", error)
    print(f"cpu {cpu_seconds() / 60:.1f} min in ngspice")

    # figures, each only when every run behind it was measured
    if settled is not None:
        print(f"settle_phase_error_ps = {settled['phase_error_ps']:.4g}")
        print(f"settle_freq_error_ppm = {settled['freq_error_ppm']:.4g}")
    if len(errors) == len(offsets):
        print(f"tran_count_errors = {sum(errors.values())}")
    if sign is not None:
        print(f"tran_correction_sign = {sign}")
    if failures:
        raise CornerloopError(f"{len(failures)} part(s) failed: " + "; ".join(failures))
    return 0


if __name__ == "__main__":
    bench.command(main, "cornerloop", CornerloopError, cosim.CosimError, dtc.DtcError)
