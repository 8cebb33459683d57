"""Power-up bench: the ring tail current's settling after a supply ramp, and its step when the start-up switch opens."""

import argparse
import os
import string
import sys
from pathlib import Path

import numpy as np

from nutiq import bench, measure, spice

TEMPLATE = bench.ROOT / "benches" / "powerup.sp"

RAMP = 100e-9
OPEN_EDGE = 20e-12

# The switch opens 5 us after the ramp, about twice the slowest settling (ss), and the
# window after it is one filter time constant at ss (29 us), so that most of any drift
# the opening starts is seen.
OPEN_AT = RAMP + 5e-6
OPEN_WINDOW = 30e-6

# At 1 and 2 ns Newton ran away at ff as the reference started within the ramp. PWL
# corners that held a finer step through the ramp let the stopped ring grow until it ran.
# So the step is held at STEP up to the opening. After it only the ring bias's slow drift
# is left, and the step may grow up to WINDOW_GRID, the spacing of the time points that the
# start switch's source places through the window. Against STEP all through, open_step_pct
# moved by +0.3, -0.4 and +0.8 % of itself at tt, ss and ff and settle_us not at all
# (signoff sim on the schematic, against the whole run of 28af282).
STEP = 0.5e-9
WINDOW_GRID = 0.25e-6

SETTLE_SHARE = 0.01
FINAL_WINDOW = 1e-6
FLAT_SHARE = 1e-3
RING_QUIET_V = 1e-3

# the ring's tail current, drain current of stage 1's eight tail devices
TAIL_DEVICES = [f"@n.xring.x1.ntail{index}[ids]" for index in range(1, 9)]
WAVES = ("time", "v(vdd)", "v(bias_start)", "v(ph0)", "v(ph4)", "tail")


class PowerupError(RuntimeError):
    pass


def deck(includes_text, corner, open_at=OPEN_AT, window=OPEN_WINDOW, step=STEP, grid=WINDOW_GRID):
    if not RAMP < open_at or window <= 0 or step <= 0 or not step <= grid <= window:
        raise PowerupError("the switch must open after the ramp, with a positive window, and a step "
                           "no longer than the window's grid")
    stop = spice.stop_time(open_at + window, step)
    points = np.linspace(open_at, open_at + window, int(np.ceil(window / grid - 1e-9)) + 1)[1:]
    return string.Template(TEMPLATE.read_text()).substitute(
        includes=includes_text.rstrip("\n"),
        vdd=f"{corner.vdd:g}",
        ramp=f"{RAMP:.6g}",
        ramp_ns=f"{RAMP * 1e9:g}",
        open=f"{open_at:.6g}",
        open_end=f"{open_at + OPEN_EDGE:.6g}",
        open_ns=f"{open_at * 1e9:g}",
        window_points=" ".join(f"{point:.9g} 0" for point in points),
        step=f"{step:.4g}",
        stop=f"{stop:.10e}",
        tail_devices=" ".join(TAIL_DEVICES),
        tail_sum=" + ".join(TAIL_DEVICES),
    )


def read_run(folder):
    """Waveforms of one run; a missing file or column fails."""
    wave = spice.read_wrdata(Path(folder) / "wave.txt")
    missing = [key for key in WAVES if key not in wave]
    if missing:
        raise spice.SpiceError(f"{folder}: {', '.join(missing)} missing from the waveforms")
    return wave


def _window(time, value, start, stop):
    time, value = measure._check(time, value)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"window {start:.4g}..{stop:.4g} s outside {time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"window {start:.4g}..{stop:.4g} s holds fewer than two samples")
    return time, value, inside


def final_value(time, current, start, stop, flat_share=FLAT_SHARE):
    """Mean of the current over [start, stop], which must be flat within flat_share of it."""
    _, current, inside = _window(time, current, start, stop)
    mean = float(np.mean(current[inside]))
    if mean <= 0:
        raise measure.MeasureError(f"the tail current before the opening is {mean:.4g} A")
    spread = np.ptp(current[inside]) / mean
    if spread > flat_share:
        raise measure.MeasureError(f"the tail current still moves by {100 * spread:.3f} % in its final "
                                   f"window, so it has not settled before the opening")
    return mean


def settle_time(time, current, start, stop, final, share=SETTLE_SHARE):
    """Time from start until the current comes, and stays until stop, within share of final.

    The crossing is interpolated on the band's edge between the last sample outside the
    band and the one after it. A current that is still outside at stop never settled.
    """
    time, current, inside = _window(time, current, start, stop)
    if final <= 0 or share <= 0:
        raise measure.MeasureError("final value and share must be positive")
    time, current = time[inside], current[inside]
    error = np.abs(current - final) - share * final
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise measure.MeasureError(f"the tail current is still {100 * abs(current[-1] / final - 1):.2f} % "
                                   f"from its final value at {time[-1] * 1e6:.3f} us")
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def open_step(time, current, start, stop, final):
    """Largest change of the current over [start, stop] against final, in percent."""
    _, current, inside = _window(time, current, start, stop)
    if final <= 0:
        raise measure.MeasureError("final value must be positive")
    return float(100 * np.max(np.abs(current[inside] - final)) / final)


def ring_quiet(time, ph0, ph4, start, limit=RING_QUIET_V):
    """Largest difference of ph0 and ph4 from start on, which must stay below limit."""
    time, ph0 = measure._check(time, ph0)
    _, ph4 = measure._check(time, ph4)
    after = time >= start
    if not np.any(after):
        raise measure.MeasureError("no sample after the ramp")
    largest = float(np.max(np.abs(ph0[after] - ph4[after])))
    if largest > limit:
        raise measure.MeasureError(f"the ring started ({1e3 * largest:.1f} mV between ph0 and ph4), and "
                                   f"the bench's step does not resolve it")
    return largest


def figures(wave, open_at=OPEN_AT, window=OPEN_WINDOW):
    """Settling and opening step, both against the mean over the last FINAL_WINDOW before the opening."""
    time, current = wave["time"], wave["tail"]
    ring_quiet(time, wave["v(ph0)"], wave["v(ph4)"], RAMP)
    final = final_value(time, current, open_at - FINAL_WINDOW, open_at)
    return {
        "settle_us": settle_time(time, current, RAMP, open_at, final) * 1e6,
        "open_step_pct": open_step(time, current, open_at, open_at + window, final),
        "tail_ua": final * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="power-up bench")
    parser.parse_args(argv)

    corner = bench.Corner()
    folder = bench.run_folder("powerup", corner)
    spice.run(deck(bench.includes(corner, ("ring",)), corner), folder, "powerup")
    found = figures(read_run(folder))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    usage = os.times()
    print(f"powerup corner {corner}, simulator cpu {usage.children_user + usage.children_system:.0f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "powerup", PowerupError)
