"""Phase buffer bench: swing, duty cycle, delay, power and input charge on the loaded ring."""

import os
import string
import sys
from pathlib import Path

import numpy as np

from nutiq import bench, measure, ring, spice

ROOT = Path(__file__).resolve().parent.parent

POINTS_HZ = (2.4e9, 3.2e9, 4.0e9)
PHASES = 8
SETTLE_CYCLES = 10
COUNT_CYCLES = 6
STEPS_PER_CYCLE = 150
VCTRL_TOLERANCE = 2e-3
PERIOD_SPREAD = 0.1

# the ring's first buffer is the one whose inputs pass through the probes
PROBED = "Xbuffer0 ph0 ph4 "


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


def deck(includes_text, corner, band, vctrl, hz):
    """Ring, buffers and loads with buffer 0 on probes, for one band and vctrl."""
    body = (ROOT / "benches" / "ring_load.sp").read_text()
    if body.count(PROBED) != 1:
        raise measure.MeasureError(f"ring_load.sp must hold exactly one '{PROBED.strip()}'")
    body = body.replace(PROBED, "Xbuffer0 probe0p probe0n ")
    step = min(1 / (STEPS_PER_CYCLE * hz), ring.max_step_for(corner))
    stop = (SETTLE_CYCLES + COUNT_CYCLES + 1) / hz
    tail = string.Template((ROOT / "benches" / "buffer_swing.sp").read_text())
    return (
        "* phase buffer bench\n" + includes_text
        + f".param vsupply={corner.vdd} vctrl_set={vctrl}\n"
        + body + ring.band_sources([(0.0, band)], corner.vdd) + "\n"
        + tail.substitute(step=f"{step:.3e}", stop=f"{spice.stop_time(stop, step):.10e}")
    )


def point(includes_text, corner, band, vctrl, hz, folder, name):
    """Swing, duty, delay, power and input capacitance at one band and vctrl."""
    spice.run(deck(includes_text, corner, band, vctrl, hz), folder, name)
    wave = spice.read_wrdata(Path(folder) / "wave.txt")
    names = ["time", "v(ph0)", "v(ph4)", "i(vbuffer)", "i(vprobep)", "i(vproben)"]
    names += [f"v(out{k})" for k in range(PHASES)] + [f"v(tap{k})" for k in range(PHASES)]
    for key in names:
        if key not in wave:
            raise spice.SpiceError(f"{name}: {key} missing from the waveforms")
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
        "band": band,
        "vctrl_v": vctrl,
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

    cache = {}
    results = {}
    for hz in POINTS_HZ:
        label = f"{hz / 1e9:.1f}".replace(".", "g")
        bracket = preset_bracket(hz, text, corner, folder / "preset", cache)
        try:
            found = ring.find_band_vctrl(hz, text, folder / f"find{label}", corner, preset_hz=bracket,
                                         tolerance_v=VCTRL_TOLERANCE, max_steps=8)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"the ring found no vctrl for {hz / 1e9:.1f} GHz: {error}") from None
        results[label] = point(text, corner, found["band"], found["vctrl_v"], hz,
                               folder / f"point{label}", "swing")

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
