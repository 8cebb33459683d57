"""Whole transistor loop at one corner: a 60 ps phase step and a 0.02 step of N.f, on transistors and on the model."""

import argparse
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, cosim, dtc, measure, model, pump, ring, rnm, spice

NF = 12.8
REF_HZ = 250e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = NF * REF_HZ
STEP = 60e-12
NF_STEP = 12.82
NF_STEP_EDGE = 5
RUN_CYCLES = 50
COMPARE_CYCLES = 32
RESET = 1e-9
REF_DRIVER_DELAY = 13e-12
PHASE_CYCLES = 16
FREQ_CYCLES = 32
# the first fb_clk edge comes near 3.3 ns at tt
PROBE_STOP = 5e-9
# The sampler latches on near-coincident edges every cycle in lock, and at 4 ps Newton ran
# away on its regenerating nodes: the frequency-step run at tt stopped at 43.37 ns with the
# sampler's ap node 80 mV above vdd, at 4 ps and at 3.937 ps with every bridge delay moved,
# and completed at 3 ps and at 3.5 ps (design failures, "Loop bench's frequency-step run
# stopped under gear"). 3 ps leaves that margin for the other runs and the deck variants.
MAX_STEP = 3e-12
# Gear, not trap: the whole loop holds stiff nodes, wide drivers on small loads such as the
# DTC detector's output, whose time constants lie far below the step, and trap does not
# damp such a mode. With trap the no-step run at tt stopped with a timestep too small at
# 64.0 ns during a DTC reset, on KLU and on Sparse alike, and with gear at the same step it
# ran through (design failures). The ring is tuned with the same method, so the loop starts
# where the deck's own ring runs.
METHOD = "gear"
# Every node of the whole-loop deck is shunted to ground (see the deck). The ring bias's
# filtered gate sits behind 1 MOhm, so the shunt moves it and the ring runs 0.57 % faster
# at tt than in a ring deck without it (3.2183 against 3.2000 GHz at band 22 and 0.3547 V),
# which the loop then took well over its 50 cycles to integrate out. The ring is therefore
# tuned with the same shunt.
SHUNT_OHM = 1e9
NUMERICS = (METHOD, MAX_STEP, SHUNT_OHM)
# KLU in place of ngspice's default Sparse solver, for CPU alone. It solves the same matrix,
# and a 6 ns copy of the cornerloop bench's centre run at tt gave the same fb_clk and phase0
# edges to 2e-16 s and vctrl to 11 nV on both, with about 17 % less CPU on KLU.
SOLVER = "* matrix solver\n.option klu\n"
VCTRL_TOLERANCE = 0.1e-3
RING_CYCLES = (16, 8)
SETTLED_CYCLES = (144, 32)
# The settled point lay 1.9 mV above the short runs' at tt, so the two settled runs go either
# side of that, and a line through them gives the start vctrl. Within SETTLED_REACH_V of the
# pair the line is trusted, since the band's curvature moves it by well under a ppm there.
SETTLED_OFFSETS_V = (1e-3, 3e-3)
SETTLED_REACH_V = 2e-3
SETTLED_STEPS = 3
# a run has settled from what the tuning leaves when the mean fb_clk - ref_clk over its last
# PHASE_CYCLES moves by less than this from the PHASE_CYCLES before, a tenth of the 10 ps row
SETTLED_DRIFT = 1e-12
LOAD = 10e-15

# nutiq_ctrl's CTRL bit that starts straight into the locked state, with neither preset nor gear
CTRL_TRACK = 1 << 8
MODEL_MARGIN_CYCLES = 4

# nominal pump trim, the short DTC range and the ring bias's start-up switch open
CONTROLS = {"dtc_range": 0, "preset": 0, "gear": 0, "cp_trim1": 0, "cp_trim0": 1, "bias_start": 0}


def cpu_seconds():
    """CPU time of this process and every child it waited for (ngspice, the compilers, the model)."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def tie_offs(levels):
    """Held control bits tied to the IP's rails, as tie cells would hold them."""
    return "".join(f"Vtie_{node} {node} {'vip' if level else '0'} 0\n" for node, level in levels.items())


def trim_levels(code):
    """{lock_trim bit: level} of a trim code."""
    if not 0 <= code < pump.TRIM_CODES:
        raise ValueError(f"trim code {code} outside 0 to {pump.TRIM_CODES - 1}")
    return {f"lock_trim{bit}": (code >> bit) & 1 for bit in range(pump.TRIM_BITS - 1, -1, -1)}


def loop_deck(includes_text, corner, band, vctrl, fragment, ref_edge, stop, reset=1e-9, max_step=MAX_STEP,
              lattice=None, trim=pump.TRIM_CENTRE):
    """The whole-loop deck; its stop time lies on the lattice of `lattice` (the step unless given)."""
    band_levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4, -1, -1)}
    trims = " ".join(trim_levels(trim))
    phases = " ".join(f"phase{index}" for index in range(8))
    bands = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    codes = " ".join(f"dtc_code{bit}" for bit in range(7, -1, -1))
    ratios = " ".join(f"div_ratio{bit}" for bit in range(4, -1, -1))
    loads = "".join(f"Cload{index} phase{index} 0 {{{LOAD:g}*cap_scale}}\n" for index in range(8))
    return (
        f"* nutiq closed loop on transistors, N.f = {NF}, {corner.name}\n"
        + includes_text
        + "\n* supplies: the IP apart from the bench's drivers and the logic\n"
        + f"Vip vip 0 {corner.vdd}\nVdd vdd 0 {corner.vdd}\nVss vss 0 0\n"
        + "\n* reference, smooth 20 ps edges through two inverters\n"
        + f"Bref ref_source 0 V = {corner.vdd / 2}*(1 + tanh(70*sin(2*pi*{REF_HZ:g}*(time - {ref_edge:.6e}))))"
        + f" * u(time - {ref_edge - 1e-9:.6e})\n"
        + "Xref_driver ref_source ref_clk vdd 0 logic_driver\n"
        + f"Vrst rst_n 0 PWL(0 0 {reset:.5e} 0 {reset + 20e-12:.5e} {corner.vdd})\n"
        + "\n* the IP\n"
        + f"Xnutiq ref_clk {phases} fb_clk {bands} {codes} dtc_range {ratios}\n"
        + f"+ preset gear cp_trim1 cp_trim0 {trims} bias_start bb_late ring_late in_window vip 0 nutiq\n"
        + loads
        + "\n* logic inputs, 1 fF of pin and 2 fF of route\n"
        + "Cbb bb_late 0 {3f*cap_scale}\nCring ring_late 0 {3f*cap_scale}\nCwin in_window 0 {3f*cap_scale}\n"
        + f"\n* held controls, the trim at code {trim}\n"
        + tie_offs({**band_levels, **CONTROLS, **trim_levels(trim)})
        + f"\n.include {fragment}\n"
        + "\n* start state: vctrl and C1 at the 3.2 GHz value, pump idle, ring kicked\n"
        + f".ic v(xnutiq.vctrl)={vctrl:.6f} v(xnutiq.xfilter.vc1)={vctrl:.6f}\n"
        + ".ic v(xnutiq.up)=0 v(xnutiq.dn)=0\n"
        + f".ic v(xnutiq.ph0)={corner.vdd} v(xnutiq.ph4)={corner.vdd - 0.3}\n"
        + "\n* Newton from zero volts runs the ring bias's self-biased reference away, which failed\n"
        + "* the operating point at tt, so its nodes start near their running values, as in the ring decks.\n"
        + ring.bias_nodesets(corner).replace("v(xring.", "v(xnutiq.xring.")
        + "\n* The divider's output latch has no DC state of its own. Left free it can settle set,\n"
        + "* which holds fb_clk high, floats the PFD's fx node and fails the operating point\n"
        + "* at some vctrl values, so it starts cleared, with the first cell's mod_out low.\n"
        + f".ic v(xnutiq.xmmd.qs)=0 v(xnutiq.xmmd.qsb)={corner.vdd} v(xnutiq.xmmd.m1)=0\n"
        + "\n* The buffers' self-biased inverters sit at their thresholds at DC, which leaves the\n"
        + "* divider clocked at mid-rail and the operating point without a solution, so each\n"
        + "* buffer's second inverters start at the rails.\n"
        + ".ic " + " ".join(f"v(xnutiq.xbuf{index}.secondp)={corner.vdd} v(xnutiq.xbuf{index}.secondn)=0"
                            for index in range(8)) + "\n"
        + "\n* The dynamic nodes of the divider leave the operating point without a solution,\n"
        + "* so every node gets a 1 GOhm shunt (0.35 nA at mid-supply). With 10 GOhm the tt probe\n"
        + "* still failed at some vctrl values, on a singular divider latch device.\n"
        + f".option method={METHOD} rshunt={SHUNT_OHM:g}\n"
        + SOLVER
        + ".control\nset wr_singlescale\nset wr_vecnames\n"
        + f"tran 0.5p {spice.stop_time(stop, lattice or max_step):.10e} 0 {max_step:g}\n"
        + "wrdata loop.txt v(ref_clk) v(fb_clk) v(phase0) v(xnutiq.vctrl) i(vip)\n"
        + ".endc\n.end\n"
    )


def run_loop(includes_text, corner, start, fragment, ref_edge, stop, folder, reset=RESET):
    """One run of the loop deck in its own folder; a run that ngspice stops is a failed run."""
    folder = Path(folder)
    deck = loop_deck(includes_text, corner, start["band"], start["vctrl_v"], fragment, ref_edge, stop, reset)
    spice.run(deck, folder, "loop")
    return spice.read_wrdata(folder / "loop.txt")


def side_by_side(jobs, workers=2):
    """Run (function, arguments) pairs at most workers at a time; returns their results or errors."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        results = []
        for future in futures:
            try:
                results.append(future.result())
            except (spice.SpiceError, measure.MeasureError, cosim.CosimError) as error:
                results.append(error)
    return results


def clock_edges(wave, vdd):
    """Rising edges of ref_clk and fb_clk of one loop run."""
    time = wave["time"]
    return (measure.crossings(time, wave["v(ref_clk)"], vdd / 2, "rise"),
            measure.crossings(time, wave["v(fb_clk)"], vdd / 2, "rise"))


def figures(wave, vdd):
    """Settled phase and frequency error and supply power of one loop run."""
    time = wave["time"]
    reference, feedback = clock_edges(wave, vdd)
    output = measure.crossings(time, wave["v(phase0)"], vdd / 2, "rise")
    window_start = reference[-1] - FREQ_CYCLES * REF_PERIOD
    settled = output[output >= window_start]
    if settled.size < 2:
        raise measure.MeasureError("no output edges in the settled window")
    output_hz = (settled.size - 1) / (settled[-1] - settled[0])
    return {
        "phase_error_ps": abs(measure.phase_error(reference, feedback, PHASE_CYCLES)) * 1e12,
        "freq_error_ppm": abs(output_hz / TARGET_HZ - 1) * 1e6,
        "fb_freq_error_ppm": abs(measure.freq_error_ppm(feedback, REF_PERIOD, FREQ_CYCLES)),
        "power_mw": measure.average_power(time, wave["i(vip)"], vdd, window_start, reference[-1]) * 1e3,
        "errors_ps": measure.pair_edges(reference, feedback) * 1e12,
    }


def plot(wave, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = wave["time"]
    reference, feedback = clock_edges(wave, vdd)
    errors = measure.pair_edges(reference, feedback)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(time * 1e9, wave["v(xnutiq.vctrl)"] * 1e3, lw=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(feedback * 1e9, errors * 1e12, ".-", ms=3, lw=0.8)
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_ylabel("fb_clk - ref_clk (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"nutiq lock at tt, N.f = {NF}, transistor loop (made by nutiq.loop)", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def prepare(text, corner, folder):
    """Band, start vctrl and the modulator's gain word for this corner, from the ring and the DTC."""
    # The ring is tuned with the loop deck's own integration, because a ring run at a finer
    # step or read early settles about 2 mV away, which the loop then takes 300 ns to
    # integrate out. Short runs find the band and get close, and settled runs finish.
    tuned, timing = side_by_side([
        (ring.find_band_vctrl, (TARGET_HZ, text, folder / "ring", corner, model.committed_presets(corner, text),
                                VCTRL_TOLERANCE, 8,
                                NUMERICS, RING_CYCLES)),
        (dtc.dtc_gain, (1 / TARGET_HZ, text, folder / "dtc", corner)),
    ])
    for result in (tuned, timing):
        if isinstance(result, Exception):
            raise result
    print(f"ring run: band {tuned['band']} at vctrl {tuned['vctrl_v']:.4f} V gives {tuned['hz'] / 1e9:.4f} GHz "
          f"over ring cycles {RING_CYCLES[0]} to {sum(RING_CYCLES)}")
    vctrl, points = settled_vctrl(text, corner, tuned["band"], tuned["vctrl_v"], folder / "ring")
    print(f"settled ring runs over ring cycles {SETTLED_CYCLES[0]} to {sum(SETTLED_CYCLES)}: "
          + ", ".join(f"{hz / 1e9:.5f} GHz at {value:.5f} V" for value, hz in points)
          + f", and the line through the last two gives vctrl {vctrl:.5f} V")
    if timing["gain"] > 255:
        raise measure.MeasureError(f"the short DTC range needs {timing['gain']:.0f} codes a period, and the "
                                   "loop bench does not select the long range yet")
    gain = cosim.gain_word(1 / TARGET_HZ, timing["lsb_s"])
    print(f"dtc run: LSB {timing['lsb_s'] * 1e12:.3f} ps, gain word {gain} ({gain / 64:.2f} codes a period)")
    return {"band": tuned["band"], "vctrl_v": vctrl, "gain": gain, "lsb_s": timing["lsb_s"]}


def tuning_residual(hz):
    """Frequency error of the tuned ring against 3.2 GHz, ppm, which the loop must integrate out."""
    return (hz / TARGET_HZ - 1) * 1e6


def window_drift(errors):
    """Mean fb_clk - ref_clk over the last PHASE_CYCLES less that over the PHASE_CYCLES before, s."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * PHASE_CYCLES:
        raise measure.MeasureError(f"need {2 * PHASE_CYCLES} cycles to judge settling, the run has {errors.size}")
    return float(errors[-PHASE_CYCLES:].mean() - errors[-2 * PHASE_CYCLES:-PHASE_CYCLES].mean())


def settled_vctrl(text, corner, band, vctrl, folder):
    """vctrl for 3.2 GHz once the band bank's off capacitors have settled; returns (vctrl, points).

    The off capacitors float behind their switches, and the ring swing pumps them down over
    some 50 ns after the kick while the ring slows by about 0.09 %. Read early, the start
    vctrl comes out 2 mV low and the loop spends its whole run integrating that out. Two
    settled runs go side by side a little above the short runs' point, and the line through
    them gives the vctrl. Only when that lies beyond their reach does a further run follow,
    on a secant. points holds every (vctrl, Hz) run.
    """
    def read(value, name):
        return settled_hz(text, corner, band, value, folder, name)

    ring.set_jobs(2)
    values = tuple(vctrl + offset for offset in SETTLED_OFFSETS_V)
    results = side_by_side([(read, (value, f"settled{index}")) for index, value in enumerate(values)])
    for result in results:
        if isinstance(result, Exception):
            raise result
    points = list(zip(values, results))
    for step in range(SETTLED_STEPS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise measure.MeasureError("settled ring runs gave equal frequencies")
        following = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
        if min(v0, v1) - SETTLED_REACH_V <= following <= max(v0, v1) + SETTLED_REACH_V:
            return following, points
        points.append((following, read(following, f"settled{step + 2}")))
    raise measure.MeasureError(f"settled ring runs found no vctrl for {TARGET_HZ / 1e9:.3f} GHz")


def settled_hz(text, corner, band, vctrl, folder, name):
    """Frequency of the ring alone once its band bank has settled, with the loop deck's numerics."""
    return ring.single(text, corner, band, vctrl, TARGET_HZ, folder, name, NUMERICS, SETTLED_CYCLES)[0]


def check_run(text, corner, start, folder):
    """Frequency of the ring alone at the start vctrl, settled, for the tuning residual."""
    return settled_hz(text, corner, start["band"], start["vctrl_v"], folder, "settled_check")


def first_edge(text, corner, start, folder):
    """First fb_clk edge of the loop deck with the reference held low."""
    folder = Path(folder)
    fragment = cosim.write_fragment(folder / "dsm", NF, start["gain"], True, in_lock=True, run_folder=folder)
    wave = run_loop(text, corner, start, fragment, 1.0, PROBE_STOP, folder)
    edges = measure.crossings(wave["time"], wave["v(fb_clk)"], corner.vdd / 2, "rise")
    if edges.size == 0:
        raise measure.MeasureError("no fb_clk edge in the probe run")
    print(f"probe run: first fb_clk edge at {edges[0] * 1e9:.4f} ns")
    return float(edges[0])


def phase_step_run(text, corner, start, first, folder, stop=None, reset=RESET):
    """Reference placed STEP ahead of the first fb_clk edge at its source."""
    folder = Path(folder)
    ref_edge = first - STEP
    stop = stop or ref_edge + (RUN_CYCLES + 0.5) * REF_PERIOD
    fragment = cosim.write_fragment(folder / "dsm", NF, start["gain"], True, in_lock=True, run_folder=folder)
    return run_loop(text, corner, start, fragment, ref_edge, stop, folder, reset)


def freq_step_time(first):
    """Reference edge at which N.f steps, NF_STEP_EDGE edges into the run."""
    return first - REF_DRIVER_DELAY + NF_STEP_EDGE * REF_PERIOD


def in_lock_run(text, corner, start, first, folder, step=False):
    """Reference on the first fb_clk edge at the PFD, N.f stepping at NF_STEP_EDGE or not at all."""
    folder = Path(folder)
    ref_edge = first - REF_DRIVER_DELAY
    stop = ref_edge + (COMPARE_CYCLES + 1.5) * REF_PERIOD
    extra = {"step_nf": NF_STEP, "step_at": freq_step_time(first)} if step else {}
    fragment = cosim.write_fragment(folder / "dsm", NF, start["gain"], True, in_lock=True, run_folder=folder, **extra)
    return run_loop(text, corner, start, fragment, ref_edge, stop, folder)


def output_frequency(reference, output):
    """Output frequency over each reference cycle, from the output edges around it."""
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if output.size < 2 or reference[0] < output[0] or reference[-1] > output[-1]:
        raise measure.MeasureError("output edges do not cover the reference edges")
    phase = np.interp(reference, output, np.arange(output.size))
    return np.diff(phase) / np.diff(reference)


def freq_step_response(frequency, baseline, step=NF_STEP / NF - 1):
    """Output frequency against the run without the step, cycle by cycle, as a share of the step."""
    count = min(len(frequency), len(baseline))
    if count < 2:
        raise measure.MeasureError("need two cycles or more of both runs")
    return (np.asarray(frequency[:count], dtype=float) / np.asarray(baseline[:count], dtype=float) - 1) / step


def phase_step_response(errors, baseline):
    """fb - ref of the stepped run less that of the run without the step, cycle by cycle."""
    count = min(len(errors), len(baseline))
    if count < 2:
        raise measure.MeasureError("need two cycles or more of both runs")
    return np.asarray(errors[:count], dtype=float) - np.asarray(baseline[:count], dtype=float)


def transistor_responses(phase, freq, baseline, vdd):
    """Both step responses, each less the run started the same way without a step.

    The ring leaves its kick about 0.3 % fast and takes some five reference cycles to settle,
    which moves fb_clk by about 20 ps in every run. Subtracting the run without a step takes
    that start out, so what is left is the response to the step alone.
    """
    def edges(wave):
        reference, feedback = clock_edges(wave, vdd)
        output = measure.crossings(wave["time"], wave["v(phase0)"], vdd / 2, "rise")
        return measure.pair_edges(reference, feedback), output_frequency(reference, output)

    phase_errors, _ = edges(phase)
    freq_errors, freq_frequency = edges(freq)
    base_errors, base_frequency = edges(baseline)
    return {
        "phase": phase_step_response(phase_errors, base_errors),
        "freq": freq_step_response(freq_frequency, base_frequency),
        "phase_start_error": float(phase_errors[0] - base_errors[0]),
    }


def step_onset(response, step, latest=1):
    """Index of the first cycle at which a phase-step response reaches half its step."""
    response = np.asarray(response, dtype=float)
    reached = np.flatnonzero(np.abs(response) >= abs(step) / 2)
    if reached.size == 0 or reached[0] > latest:
        raise measure.MeasureError(f"the phase step does not show within {latest + 1} cycles")
    return int(reached[0])


def placed_edge(trace):
    """Index of the model's first reference edge after it placed the loop in lock."""
    releases = [time for time, value in trace.events.get("preset", []) if value == 0]
    if not releases:
        raise measure.MeasureError("the model never released the preset, so it was never placed")
    index = int(np.searchsorted(trace.ref_time, releases[-1]))
    if index >= trace.ref_time.size - COMPARE_CYCLES - MODEL_MARGIN_CYCLES:
        raise measure.MeasureError("the model run ends too soon after it was placed")
    return index


def model_responses(workdir, fit_path, start, phase_error):
    """The same two steps on the real-number model, placed in lock with the transistor runs' start state."""
    def scenario(name, error, **extra):
        base = rnm.Scenario(name=name, nf=NF, start=rnm.InLock(vctrl=start["vctrl_v"], band=start["band"],
                                                               gain=start["gain"], error=error),
                            lms_hold=True, quiet=True, stop=stop, **extra)
        # the transistor deck holds its gain and runs without gear, so the logic starts tracking
        control = (rnm.CTRL_RUN | (1 << rnm.CTRL_TRIM_SHIFT) | rnm.CTRL_BAND_MANUAL | rnm.CTRL_GAIN_MANUAL
                   | rnm.CTRL_LMS_HOLD | CTRL_TRACK | rnm.CTRL_RESTART)
        base.writes = [(rnm.FIRST_WRITE_EDGE + len(rnm.register_writes(base)), rnm.REGISTERS["ctrl"], control)]
        return base

    def cycles(trace, first):
        count = COMPARE_CYCLES + MODEL_MARGIN_CYCLES
        reference = trace.ref_time[first:first + count]
        errors = measure.pair_edges(reference, trace.fb_time[trace.fb_time > reference[0] - REF_PERIOD / 2])
        frequency = np.diff(trace.theta[first:first + count]) / np.diff(reference)
        return errors, frequency

    rnm.build(workdir)
    stop = rnm.REF_START + (rnm.FIRST_WRITE_EDGE + 3 * COMPARE_CYCLES) * REF_PERIOD
    baseline = rnm.run(workdir, fit_path, scenario("baseline", 0.0))
    first = placed_edge(baseline)
    phase = rnm.run(workdir, fit_path, scenario("phase", phase_error))
    freq = rnm.run(workdir, fit_path, scenario("freq", 0.0, nf_step=(first + NF_STEP_EDGE + 1, NF_STEP)))
    if placed_edge(phase) != first or placed_edge(freq) != first:
        raise measure.MeasureError("the model's runs were placed at different reference edges")
    base_errors, base_frequency = cycles(baseline, first)
    phase_errors, _ = cycles(phase, first)
    _, freq_frequency = cycles(freq, first)

    # The model moves the ring's phase for the first fb_clk edge after its placement, which
    # can be the edge after the placed reference edge, so its response starts where the
    # step shows, as the transistor run's does by construction.
    phase_response = phase_step_response(phase_errors, base_errors)
    phase_response = phase_response[step_onset(phase_response, phase_error):]
    return {"phase": phase_response,
            "freq": freq_step_response(freq_frequency, base_frequency), "placed_edge": first}


def agreement(transistor, model):
    """Largest model-to-transistor difference of each step response, in percent of its step."""
    count = COMPARE_CYCLES
    return {
        "phase_step_error_pct": measure.response_difference_pct(transistor["phase"][:count],
                                                                model["phase"][:count], STEP),
        "freq_step_error_pct": measure.response_difference_pct(transistor["freq"][:count],
                                                               model["freq"][:count], 1.0),
    }


# modulator reset and stop time of each deck variant, ns
VARIANTS = ((1.0, 25), (1.0137, 27), (1.0291, 29), (1.05, 31), (1.1, 33), (1.2, 36), (1.3, 40), (1.5, 45))


def variants(text, corner, start, first, folder):
    """Phase-step decks that differ only in reset and stop time; returns how many completed."""
    jobs = [(phase_step_run, (text, corner, start, first, folder / f"variant{index}", stop * 1e-9, reset * 1e-9))
            for index, (reset, stop) in enumerate(VARIANTS)]
    lines = []
    completed = 0
    for (reset, stop), result in zip(VARIANTS, side_by_side(jobs)):
        if isinstance(result, Exception):
            outcome = f"stopped: {result}"
        else:
            reference, feedback = clock_edges(result, corner.vdd)
            errors = measure.pair_edges(reference, feedback)
            outcome = (f"completed, {errors.size} fb_clk edges, last fb - ref {errors[-1] * 1e12:.2f} ps, "
                       f"vctrl at the end {result['v(xnutiq.vctrl)'][-1] * 1e3:.3f} mV")
            completed += 1
        lines.append(f"reset {reset:.4f} ns, stop {stop} ns: {outcome}")
    summary = "\n".join(lines) + f"\n{completed} of {len(VARIANTS)} variants completed at the first attempt\n"
    (folder / "variants.txt").write_text(summary)
    print(summary, end="")
    return completed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the phase-step transient to this PNG")
    parser.add_argument("--fit", help="use this model fit file instead of characterising the blocks")
    parser.add_argument("--variants", action="store_true",
                        help="run the deck variants for completion only, not the bench")
    args = parser.parse_args(argv)

    corner = bench.Corner()
    folder = bench.run_folder("loop", corner)
    text = bench.includes(corner, bench.PARENTS)
    print(f"loop bench at {corner}, run folder {folder}")

    # The model's fit goes beside the ring and DTC runs, since neither needs the other.
    fitting = None
    if not (args.fit or args.variants):
        fit_pool = ThreadPoolExecutor(max_workers=1)
        fitting = fit_pool.submit(model.corner_fit, corner, text, folder, 2)

    # blocks at this corner
    start = prepare(text, corner, folder)
    first = first_edge(text, corner, start, folder / "probe")

    if args.variants:
        completed = variants(text, corner, start, first, folder)
        print(f"variants_completed = {completed}")
        print(f"cpu {cpu_seconds() / 60:.1f} min")
        return 0 if completed == len(VARIANTS) else 1

    # fit of the blocks for the model
    if args.fit:
        fit_path = Path(args.fit).resolve()
        print(f"model fit: {fit_path}, given on the command line")
    else:
        fit_path, source = fitting.result()
        fit_pool.shutdown()
        print(f"model fit: {source}")

    # the phase step, N.f stepping in lock, the same start without a step, and the ring alone
    # at the start vctrl, side by side
    phase, freq, baseline, check = side_by_side([
        (phase_step_run, (text, corner, start, first, folder / "phase")),
        (in_lock_run, (text, corner, start, first, folder / "freq", True)),
        (in_lock_run, (text, corner, start, first, folder / "baseline", False)),
        (check_run, (text, corner, start, folder / "ring")),
    ], workers=4)
    for name, result in (("phase-step", phase), ("frequency-step", freq), ("no-step", baseline),
                         ("settled check", check)):
        if isinstance(result, Exception):
            raise type(result)(f"{name} run: {result}")
    print(f"tuning residual: {tuning_residual(check):+.1f} ppm from {TARGET_HZ / 1e9:.1f} GHz at the start vctrl, "
          f"from a settled ring run there with the deck's own method ({METHOD}) and maximum step "
          f"({MAX_STEP * 1e12:g} ps)")

    result = figures(phase, corner.vdd)
    print(f"phase-step run: {result['errors_ps'][0]:.1f} ps at the first edge, {RUN_CYCLES} reference cycles; "
          f"phase over the last {PHASE_CYCLES}, frequency and power over the last {FREQ_CYCLES}")
    print("phase-step run: fb_clk - ref_clk by cycle, ps: " + " ".join(f"{error:.1f}" for error in result["errors_ps"]))
    print(f"frequency-step run: N.f from {NF} to {NF_STEP} at {freq_step_time(first) * 1e9:.3f} ns, "
          f"reference edge {NF_STEP_EDGE}, {COMPARE_CYCLES + 1} reference cycles")
    for name, wave in (("frequency-step", freq), ("no-step", baseline)):
        reference, feedback = clock_edges(wave, corner.vdd)
        print(f"{name} run: fb_clk - ref_clk by cycle, ps: "
              + " ".join(f"{error * 1e12:.1f}" for error in measure.pair_edges(reference, feedback)))
    # The frequency-step run is still answering its step at its end, and the model follows that
    # answer, so only the other two show whether the start that the tuning left has settled.
    for name, wave in (("phase-step", phase), ("no-step", baseline)):
        drift = window_drift(measure.pair_edges(*clock_edges(wave, corner.vdd)))
        state = "settled" if abs(drift) < SETTLED_DRIFT else "not settled"
        print(f"{name} run: mean fb_clk - ref_clk over the last {PHASE_CYCLES} cycles moved {drift * 1e12:+.2f} ps "
              f"from the {PHASE_CYCLES} before, {state} from the tuning's start (bound {SETTLED_DRIFT * 1e12:g} ps)")
    transistor = transistor_responses(phase, freq, baseline, corner.vdd)

    # the model on both steps
    model_result = model_responses(folder / "model", fit_path, start, transistor["phase_start_error"])
    print(f"model runs: placed in lock before reference edge {model_result['placed_edge']} with the transistor "
          f"runs' vctrl, band and gain word, phase step {transistor['phase_start_error'] * 1e12:.1f} ps")
    for label, values in (("transistor", transistor["phase"]), ("model", model_result["phase"])):
        print(f"{label} phase step, fb_clk - ref_clk less the no-step run, ps: "
              + " ".join(f"{value * 1e12:.1f}" for value in values[:COMPARE_CYCLES]))
    for label, values in (("transistor", transistor["freq"]), ("model", model_result["freq"])):
        print(f"{label} frequency step, output frequency against the no-step run, share of "
              f"{NF_STEP / NF - 1:.3e}: " + " ".join(f"{value:.3f}" for value in values[:COMPARE_CYCLES]))
    match = agreement(transistor, model_result)

    print(f"cpu {cpu_seconds() / 60:.1f} min, this process and its children")
    print("phase_error_ps, freq_error_ppm and power_mw come from the phase-step run on transistors")
    for name in ("phase_error_ps", "freq_error_ppm", "power_mw"):
        print(f"{name} = {result[name]:.4g}")
    print(f"model against transistors over {COMPARE_CYCLES} cycles: fb_clk - ref_clk against {STEP * 1e12:.0f} ps "
          "for the phase step, output frequency against its settled change for the frequency step")
    for name, value in match.items():
        print(f"{name} = {value:.4g}")
    print(f"fb_freq_error_ppm = {result['fb_freq_error_ppm']:.4g}")
    if args.plot:
        plot(phase, corner.vdd, args.plot)
    return 0


if __name__ == "__main__":
    bench.command(main, "loop", cosim.CosimError, rnm.ModelError, rnm.TraceError)
