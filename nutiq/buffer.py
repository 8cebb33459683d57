"""Phase buffer bench: swing, duty cycle, delay, power and input charge on the loaded ring."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from nutiq import bench, measure, model, ring, spice

ROOT = Path(__file__).resolve().parent.parent

POINTS_HZ = (2.4e9, 3.2e9, 4.0e9)
PHASES = 8
SETTLE_CYCLES = 10
COUNT_CYCLES = 6
VCTRL_TOLERANCE = 2e-3
TUNING_RUNS = 8
PERIOD_SPREAD = 0.1

# the ring's first buffer is the one whose inputs pass through the probes
PROBED = "Xbuffer0 ph0 ph4 "
WAVES = (["v(ph0)", "v(ph4)"] + [f"v(out{k})" for k in range(PHASES)] + [f"v(tap{k})" for k in range(PHASES)]
         + ["i(vbuffer)", "i(vprobep)", "i(vproben)"])


def levels(t, waves, start, stop):
    """Highest low level and lowest high level over a set of waveforms inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if not np.any(inside) or start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"window {start}..{stop} outside {t[0]}..{t[-1]}")
    if not waves:
        raise measure.MeasureError("no waveform to measure")
    lows, highs = [], []
    for wave in waves:
        _, value = measure._check(t, wave)
        lows.append(value[inside].min())
        highs.append(value[inside].max())
    return max(lows), min(highs)


def duty_cycle(t, v, level, start, stop):
    """Mean share of each whole period inside [start, stop] that v spends above level."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise measure.MeasureError(f"need two rising edges in the window, have {rises.size}")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD):
        raise measure.MeasureError("uneven periods, an edge is missing or extra")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the period from {first:.4e} s")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def delay(reference, output, start, stop):
    """Mean time from each reference edge in [start, stop] to the first output edge after it.

    Every reference edge must be followed by an output edge before the next reference edge.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 2:
        raise measure.MeasureError(f"need two reference edges in the window, have {reference.size}")
    bounds = np.append(reference, reference[-1] + np.median(np.diff(reference)))
    found = []
    for k, edge in enumerate(reference):
        after = output[(output > edge) & (output < bounds[k + 1])]
        if after.size != 1:
            raise measure.MeasureError(f"{after.size} output edges after the reference edge at {edge:.4e} s")
        found.append(after[0] - edge)
    return float(np.mean(found))


def input_capacitance(t, v, current, start, stop):
    """Slope of the charge drawn against the input voltage inside [start, stop].

    current is taken as positive into the input. A least-squares slope counts the
    whole swing and ignores any charge that is in quadrature with the voltage.
    """
    t, v = measure._check(t, v)
    _, current = measure._check(t, current)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or start < t[0] or stop > t[-1]:
        raise measure.MeasureError(f"window {start}..{stop} outside {t[0]}..{t[-1]}")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    swing = v[inside] - v[inside].mean()
    if np.ptp(swing) <= 0:
        raise measure.MeasureError("the input does not move")
    return float(np.polyfit(swing, charge[inside], 1)[0])


def check_time(hz):
    """Time at which a run's first edges give the ring's frequency, as ring.single's whole run."""
    return (ring.START_CYCLES + ring.COUNT_CYCLES + 1) / (ring.MARGIN * hz)


def deck(includes_text, corner, band, vctrl, hz, gate=None):
    """The ring bench's own deck for one band and vctrl, run longer, with buffer 0 on probes.

    Its first cycles are those of ring.single at the same point, so the run also gives the
    ring's tuned frequency. With gate, a (low, high) pair in Hz, the run stops at
    check_time unless that frequency lies inside the gate.
    """
    stop = (SETTLE_CYCLES + COUNT_CYCLES + 1) / hz
    step = min(1 / (ring.FINE_STEPS * hz), ring.max_step_for(corner))
    text = ring.deck(includes_text, corner, vctrl, [(0.0, band)], stop, step)
    text = "* phase buffer bench\n" + text.split("\n", 1)[1]
    if text.count(PROBED) != 1:
        raise measure.MeasureError(f"ring_load.sp must hold exactly one '{PROBED.strip()}'")
    text = text.replace(PROBED, "Xbuffer0 probe0p probe0n ")
    probes = (ROOT / "benches" / "buffer_swing.sp").read_text().rstrip("\n") + "\n"
    text, options = re.subn(r"^(?=\.option )", lambda _: probes, text, flags=re.MULTILINE)
    text, writes = re.subn(r"^wrdata .*$", lambda _: "wrdata wave.txt " + " ".join(WAVES), text,
                           flags=re.MULTILINE)
    runs = 1
    if gate is not None:
        # the same edges as ring.ring_edges, the fourth and sixth rising ones
        first, last = ring.START_CYCLES + 1, ring.START_CYCLES + ring.COUNT_CYCLES + 1
        check = (f"stop when time = {spice.stop_time(check_time(hz), step):.10e}\nrun\n"
                 f"let ring = v(ph4) - v(ph0)\n"
                 f"meas tran first when ring={ring.EDGE_LEVEL_V:g} rise={first}\n"
                 f"meas tran last when ring={ring.EDGE_LEVEL_V:g} rise={last}\n"
                 f"let tuned = {ring.COUNT_CYCLES} / (last - first)\n"
                 f"if tuned > {gate[0]:.6e} and tuned < {gate[1]:.6e}\nresume\nend")
        text, runs = re.subn(r"^run$", lambda _: check, text, flags=re.MULTILINE)
    if options != 1 or writes != 1 or runs != 1:
        raise measure.MeasureError("the ring deck must hold exactly one .option, run and wrdata line")
    return text


def run(includes_text, corner, band, vctrl, hz, folder, name, gate=None):
    """Waveforms of one deck run; a missing vector fails."""
    spice.run(deck(includes_text, corner, band, vctrl, hz, gate), folder, name)
    wave = ring.drop_repeated_times(spice.read_wrdata(Path(folder) / "wave.txt"))
    for key in ["time"] + WAVES:
        if key not in wave:
            raise spice.SpiceError(f"{name}: {key} missing from the waveforms")
    return wave


def tuned_hz(wave):
    """The ring's frequency as ring.single reads it, from the first edges of a run."""
    edges = ring.ring_edges(wave["time"], wave["v(ph0)"], wave["v(ph4)"])
    window = edges[:ring.START_CYCLES + ring.COUNT_CYCLES + 1]
    return ring.segment_frequencies(window, [0.0], wave["time"][-1], ring.START_CYCLES, ring.COUNT_CYCLES)[0]


def figures(wave, corner, name):
    """Swing, duty, delay, power and input capacitance over the counted cycles of a run."""
    t = wave["time"]
    half = corner.vdd / 2

    # whole ring periods after the amplitude has settled
    edges = ring.ring_edges(t, wave["v(ph0)"], wave["v(ph4)"])
    if edges.size < SETTLE_CYCLES + COUNT_CYCLES + 1:
        raise measure.MeasureError(f"{name}: the ring made {edges.size} edges, needs "
                                   f"{SETTLE_CYCLES + COUNT_CYCLES + 1}")
    start, stop = edges[SETTLE_CYCLES], edges[SETTLE_CYCLES + COUNT_CYCLES]

    outputs = [wave[f"v(out{k})"] for k in range(PHASES)]
    taps = [wave[f"v(tap{k})"] for k in range(PHASES)]
    out_low, out_high = levels(t, outputs, start, stop)
    tap_low, tap_high = levels(t, taps, start, stop)
    duties = [duty_cycle(t, v, half, start, stop) for v in outputs]

    # delay from the ring's own crossing to phase 0, both edges
    difference = wave["v(ph0)"] - wave["v(ph4)"]
    rise = delay(measure.crossings(t, difference, 0.0, "rise"),
                 measure.crossings(t, outputs[0], half, "rise"), start, stop)
    fall = delay(measure.crossings(t, difference, 0.0, "fall"),
                 measure.crossings(t, outputs[0], half, "fall"), start, stop)

    return {
        "hz": COUNT_CYCLES / (stop - start),
        "out_low_v": out_low,
        "out_high_v": out_high,
        "tap_low_v": tap_low,
        "tap_high_v": tap_high,
        "duty_worst": max(duties, key=lambda duty: abs(duty - 0.5)),
        "delay_rise_s": rise,
        "delay_fall_s": fall,
        "power_w": measure.average_power(t, wave["i(vbuffer)"], corner.vdd, start, stop),
        # every ring node carries one buffer's inp and another's inn
        "input_f": (input_capacitance(t, wave["v(ph0)"], wave["i(vprobep)"], start, stop)
                    + input_capacitance(t, wave["v(ph4)"], wave["i(vproben)"], start, stop)),
    }


def committed_curves(corner, includes_text):
    """The committed fit's vctrl points and band table when its ring stamp is the present one, else None."""
    path, stale = model.committed_fit(corner, includes_text, ("ring",))
    if path is None or "ring" in stale:
        return None
    return model.ring_points(model.read_fit(path))


def curve_vctrl(points, values, target_hz, start):
    """vctrl at which one band's fitted curve, values at points, reaches target_hz, by Newton from start."""
    vctrl = start
    for _ in range(30):
        hz, slope = model.band_curve(points, values, vctrl)
        if not slope > 0:
            raise measure.MeasureError(f"the fitted curve does not rise at {vctrl:.4f} V")
        step = (target_hz - hz) / slope
        vctrl = float(np.clip(vctrl + step, ring.VCTRL_LOW - 0.1, ring.VCTRL_HIGH + 0.1))
        if abs(step) < 1e-6:
            return vctrl
    raise measure.MeasureError(f"the fitted curve does not reach {target_hz / 1e9:.3f} GHz")


def tune(target_hz, includes_text, corner, curves, folder, scale=1.0):
    """Band, vctrl and the waveforms of a whole run there, and the ring's ratio to the fit.

    The band comes from the committed fit, and the first vctrl from its curve times scale,
    the ratio that an earlier point measured. Each run is a whole buffer run gated on
    that vctrl being right, so that a run whose first cycles already call for another
    vctrl stops there. The first run scales the band's curve through its own frequency,
    and the curve's crossing gives the next vctrl. After that the secant goes on as in
    ring.find_band_vctrl, and the last run is kept once the next step would be under
    VCTRL_TOLERANCE.
    """
    points, table = curves
    band, vctrl, _ = model.tuning_point(points, table, target_hz)
    fitted = table[band]
    vctrl = curve_vctrl(points, fitted * scale, target_hz, vctrl)
    previous = None
    for step in range(TUNING_RUNS):
        vctrl = float(np.clip(vctrl, ring.VCTRL_LOW - 0.05, ring.VCTRL_HIGH + 0.05))
        # frequencies at which the fitted curve, scaled through this run, moves vctrl by the tolerance
        here = model.band_curve(points, fitted, vctrl)[0]
        gate = tuple(target_hz * here / model.band_curve(points, fitted, vctrl + side * VCTRL_TOLERANCE)[0]
                     for side in (1, -1))
        wave = run(includes_text, corner, band, vctrl, target_hz, folder / f"swing{step}", "swing", gate)
        hz = tuned_hz(wave)
        scale = hz / model.band_curve(points, fitted, vctrl)[0]
        if previous is None:
            following = curve_vctrl(points, fitted * scale, target_hz, vctrl)
        elif hz == previous[1]:
            raise measure.MeasureError("secant stalled on equal frequencies")
        else:
            following = vctrl + (target_hz - hz) * (vctrl - previous[0]) / (hz - previous[1])
        if abs(following - vctrl) < VCTRL_TOLERANCE:
            if wave["time"][-1] <= 1.5 * check_time(target_hz):
                wave = run(includes_text, corner, band, vctrl, target_hz, folder / "swing", "swing")
            return band, vctrl, wave, scale
        previous = (vctrl, hz)
        vctrl = following
    raise measure.MeasureError(f"no vctrl for {target_hz / 1e9:.3f} GHz in {TUNING_RUNS} runs")


def preset_bracket(target_hz, includes_text, corner, folder, cache):
    """The two adjacent bands whose vpreset frequencies bracket the target, by bisection."""
    estimate = ring.nominal_estimate(corner)

    def preset(code):
        if code not in cache:
            cache[code] = ring.single(includes_text, corner, code, corner.vpreset, estimate[code],
                                      folder, f"band{code}")[0]
        return cache[code]

    low, high = 0, ring.BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if preset(middle) < target_hz:
            low = middle
        else:
            high = middle
    return {code: preset(code) for code in (low, high)}


def main():
    corner = bench.Corner()
    folder = bench.run_folder("buffer", corner)
    text = bench.includes(corner, ("ring",))

    # Without a committed fit of the present cells, the bands come from a bisection at vpreset.
    curves = committed_curves(corner, text)
    cache = {}
    results = {}
    scale = 1.0
    for hz in POINTS_HZ:
        label = f"{hz / 1e9:.1f}".replace(".", "g")
        try:
            if curves is not None:
                band, vctrl, wave, scale = tune(hz, text, corner, curves, folder / f"point{label}", scale)
            else:
                bracket = preset_bracket(hz, text, corner, folder / "preset", cache)
                found = ring.find_band_vctrl(hz, text, folder / f"find{label}", corner, preset_hz=bracket,
                                             tolerance_v=VCTRL_TOLERANCE, max_steps=TUNING_RUNS)
                band, vctrl = found["band"], found["vctrl_v"]
                wave = run(text, corner, band, vctrl, hz, folder / f"point{label}", "swing")
        except measure.MeasureError as error:
            raise measure.MeasureError(f"the ring found no vctrl for {hz / 1e9:.1f} GHz: {error}") from None
        results[label] = {"band": band, "vctrl_v": vctrl, **figures(wave, corner, f"point{label}")}
    print("tuning " + ("from the committed fit" if curves is not None else "by bisection at vpreset"),
          file=sys.stderr)

    vdd = corner.vdd
    worst = {
        "out_low_pct": max(100 * abs(r["out_low_v"]) / vdd for r in results.values()),
        "out_high_pct": max(100 * abs(vdd - r["out_high_v"]) / vdd for r in results.values()),
        "tap_low_pct": max(100 * abs(r["tap_low_v"]) / vdd for r in results.values()),
        "tap_high_pct": max(100 * abs(vdd - r["tap_high_v"]) / vdd for r in results.values()),
        "duty_error_pct": max(100 * abs(r["duty_worst"] - 0.5) for r in results.values()),
        "delay_ps": max(1e12 * max(r["delay_rise_s"], r["delay_fall_s"]) for r in results.values()),
        "power_mw": 1e3 * results["3g2"]["power_w"],
        "input_cap_ff": max(1e15 * r["input_f"] for r in results.values()),
    }
    for name, value in worst.items():
        print(f"{name} = {value:.6g}")

    table = folder / "points.txt"
    with open(table, "w") as handle:
        handle.write("point band vctrl_v ghz out_low_v out_high_v tap_low_v tap_high_v "
                     "duty_pct rise_ps fall_ps power_mw input_ff\n")
        for label, r in results.items():
            handle.write(
                f"{label} {r['band']} {r['vctrl_v']:.4f} {r['hz'] / 1e9:.4f} {r['out_low_v']:.4f} "
                f"{r['out_high_v']:.4f} {r['tap_low_v']:.4f} {r['tap_high_v']:.4f} "
                f"{100 * r['duty_worst']:.2f} {1e12 * r['delay_rise_s']:.1f} "
                f"{1e12 * r['delay_fall_s']:.1f} {1e3 * r['power_w']:.4f} {1e15 * r['input_f']:.3f}\n")
    usage = os.times()
    print(table.read_text() + f"buffer corner {corner}, simulator cpu "
          f"{usage.children_user + usage.children_system:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "buffer")
