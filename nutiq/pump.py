"""Charge pump, PFD, sampler, filter and bias bench at one corner."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, measure, spice


PERIOD = 4e-9
EDGE = 20e-12
VCTRL_POINTS = (0.20, 0.35, 0.50)
NOMINAL_TRIM = 1
TRIM_WALK = (1, 0, 2, 3)     # trim at each integer point of the DC walk
WALK_STEPS = 20              # sweep points per trim step
TRIM = {"trim1": NOMINAL_TRIM >> 1, "trim0": NOMINAL_TRIM & 1}
TRIMS = 4

# fastest fb_clk the logic sees (N = 15 at 4.0 GHz) and the setup of its input flop
FB_PERIOD_MIN = 1 / 260e6
LOGIC_SETUP = 20e-12

# fb skew of each reference cycle; the first cycle settles and is not used
SKEW_CYCLES = (0.0, 0.0, -15e-12, 15e-12, 0.0)
BISECT_STEPS = 8
BISECT_SPAN = 32e-12

# lock-point trim: one code a cycle, each run of codes after one cycle that settles
TRIM_BITS = 8
TRIM_CODES = 1 << TRIM_BITS
TRIM_CENTRE = TRIM_CODES // 2
TRIM_PERIOD = 0.8e-9
TRIM_STEP = 1e-12
TRIM_FIRST = 0.2e-9 + 0.377e-12
# One run of all 256 codes stopped with a timestep too small at the same 242.95 ns code change
# with two different cells. Past about 45 ns the spacing of doubles exceeds ngspice's smallest
# step (1e-11 of the 1 ps maximum), so a breakpoint can no longer be met, and the codes run in
# blocks short enough to stay below that.
TRIM_BLOCK = 32


# measurement helpers

def cycle_charges(t, current, bounds):
    """Charge of current between each pair of neighbouring times in bounds."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time must rise strictly, with one current value a point")
    if not np.all(np.isfinite(current)):
        raise measure.MeasureError("current holds a non-finite value")
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise measure.MeasureError("bounds must be two or more rising times")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise measure.MeasureError(f"bounds {bounds[0]}..{bounds[-1]} outside {t[0]}..{t[-1]}")
    grid = np.union1d(t[(t > bounds[0]) & (t < bounds[-1])], bounds)
    values = np.interp(grid, t, current)
    running = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    at_bounds = running[np.searchsorted(grid, bounds)]
    return np.diff(at_bounds)


def zero_skew(skews, charges):
    """Skew at which a straight line through (skew, charge) crosses zero; its slope must be positive."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.ndim != 1 or np.unique(skews).size < 2:
        raise measure.MeasureError("need charges at two different skews at least")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("non-finite skew or charge")
    slope, offset = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise measure.MeasureError(f"charge falls as fb gets later (slope {slope:.3g}), up and dn swapped?")
    return float(-offset / slope)


def bisect_flip(decide, low, high, steps):
    """Point where decide turns from False to True, narrowed over a count of steps."""
    if steps < 1 or not low < high:
        raise measure.MeasureError("need low < high and one step at least")
    if decide(low) or not decide(high):
        raise measure.MeasureError(f"decision does not flip between {low:.3g} and {high:.3g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def worst_mismatch_pct(up, dn):
    """Largest |up - dn| over the points, in percent of their mean."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.size < 1:
        raise measure.MeasureError("up and dn currents must be equal non-empty lists")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))) or np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError("currents must be finite and positive")
    return float(np.max(np.abs(up - dn) / ((up + dn) / 2)) * 100)


# decks

def driver(name, source, net):
    """Two of our own inverters between a source and a net."""
    return (
        f"N{name}1 {name}m {source} vdd_drv vdd_drv pmos_rvt l=20n nfin=2\n"
        f"N{name}2 {name}m {source} 0 0 nmos_rvt l=20n nfin=2\n"
        f"N{name}3 {net} {name}m vdd_drv vdd_drv pmos_rvt l=20n nfin=4\n"
        f"N{name}4 {net} {name}m 0 0 nmos_rvt l=20n nfin=4\n"
        f"Cw{name} {name}m 0 {{0.15f*cap_scale}}\n"
    )


def level(bit):
    return "{vdd}" if bit else "0"


def held_pump(case, up, gear, out, preset):
    """Bias and pump with up or dn held through one inverter, which inverts the source level."""
    up_source, dn_source = ("0", "vdd_drv") if up else ("vdd_drv", "0")
    lines = [
        f"* {case}",
        f"Nu{case}1 u{case} {up_source} vdd_drv vdd_drv pmos_rvt l=20n nfin=4",
        f"Nu{case}2 u{case} {up_source} 0 0 nmos_rvt l=20n nfin=3",
        f"Nd{case}1 d{case} {dn_source} vdd_drv vdd_drv pmos_rvt l=20n nfin=4",
        f"Nd{case}2 d{case} {dn_source} 0 0 nmos_rvt l=20n nfin=3",
        f"Xbias{case} ib{case} vp{case} vdd 0 bias",
        f"Vib{case} ib{case} ibp{case} 0",
        f"Xcp{case} u{case} d{case} o{case} ibp{case} {gear} t1 t0 vdd 0 charge_pump",
    ]
    if preset:
        lines.append(f"Xf{case} o{case} vdd vp{case} 0 vdd 0 loop_filter")
    else:
        lines.append(f"Vam{case} o{case} {out} 0")
    return "\n".join(lines) + "\n\n"


def dc_deck(c, includes_text=None):
    """Held currents over the vctrl range and at each trim, and the preset switch holding against the pump.

    vctrl sits at half the supply. The trims are walked by one DC sweep of a control
    voltage, which ramps the trim bits from 01 to 00, 10 and 11 in turn.
    """
    step = VCTRL_POINTS[1] - VCTRL_POINTS[0]
    cases = "".join([
        held_pump("up0", True, "0", "ctl", False),
        held_pump("dn0", False, "0", "ctl", False),
        held_pump("up1", True, "vdd", "ctl", False),
        held_pump("dn1", False, "vdd", "ctl", False),
        held_pump("hup", True, "0", None, True),
        held_pump("hdn", False, "0", None, True),
    ])
    return f"""* pump currents with up or dn held, {c.name}
{includes_text or bench.includes(c)}Vdd vdd 0 {{vdd}}
Vdrv vdd_drv 0 {{vdd}}
Vctl ctl 0 {c.vdd / 2:g}

* trim bits as a function of the walk, at its integer points the trims of TRIM_WALK
Vwalk walk 0 0
Bt1 t1 0 V = pwl(v(walk), 0, 0, 1, 0, 2, {c.vdd:g}, 3, {c.vdd:g})
Bt0 t0 0 V = pwl(v(walk), 0, {c.vdd:g}, 1, 0, 2, 0, 3, {c.vdd:g})

* An operating point computed afresh at trim 00 failed at ff even with the shunts below, so
* the trims are reached by continuation from the nominal one. Trim 00 also found no operating
* point at tt without a shunt on every node. With 10 GOhm the ff operating point converged or
* not depending on the order of the included cells, so the shunt is 1 GOhm (350 pA at
* mid-supply, 0.002 % of the pump current).
{cases}.option rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
op
let vpreset_v = v(vpup0)
let ibias_ua = i(vibup0) * 1e6
let hold_up_mv = (v(ohup) - v(vphup)) * 1e3
let hold_dn_mv = (v(ohdn) - v(vphdn)) * 1e3
print vpreset_v ibias_ua hold_up_mv hold_dn_mv
dc Vwalk 0 {TRIMS - 1} {1 / WALK_STEPS:g}
wrdata trims.txt i(vamup0) i(vamdn0)
dc Vctl {VCTRL_POINTS[0]:g} {VCTRL_POINTS[-1] + step / 10:g} {step:g}
wrdata dc.txt i(vamup0) i(vamdn0) i(vamup1) i(vamdn1)
.endc
.end
"""


def read_trims(path):
    """UP and DN currents at each trim, from the walk's integer points; indexed by trim."""
    data = spice.read_wrdata(path)
    walk = next(iter(data.values()))
    up, dn = [None] * TRIMS, [None] * TRIMS
    for point, trim in enumerate(TRIM_WALK):
        found = np.nonzero(np.abs(walk - point) < 1e-6)[0]
        if found.size != 1:
            raise spice.SpiceError(f"trim walk has no single point at {point}")
        up[trim] = float(data["i(vamup0)"][found[0]])
        dn[trim] = float(-data["i(vamdn0)"][found[0]])
    return up, dn


def read_dc(path):
    data = spice.read_wrdata(path)
    sweep = next(iter(data.values()))
    if sweep.size != len(VCTRL_POINTS) or not np.allclose(sweep, VCTRL_POINTS, atol=1e-6):
        raise spice.SpiceError(f"dc points at {sweep}, not {VCTRL_POINTS}")
    # sourced into out is positive
    return {
        "up0": data["i(vamup0)"], "dn0": -data["i(vamdn0)"],
        "up1": data["i(vamup1)"], "dn1": -data["i(vamdn1)"],
    }


def clock_pwl(rises, period):
    points = ["0 0"]
    for rise in rises:
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return " ".join(points)


def trim_word(code, prefix="t"):
    """Trim bits held at code, as voltage sources on nodes PREFIX7 to PREFIX0."""
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {level((code >> bit) & 1)}\n"
                   for bit in reversed(range(TRIM_BITS)))


def tran_deck(c, skews, first, stop, includes_text=None, gear=False, vctrl=VCTRL_POINTS[1]):
    ref = clock_pwl([first + k * PERIOD for k in range(len(skews))], PERIOD)
    fb = clock_pwl([first + k * PERIOD + skew for k, skew in enumerate(skews)], PERIOD)
    gear_node = "vdd_cp" if gear else "0"
    return f"""* pfd, pump, filter and bias over cycles of fixed skew{', gear on' if gear else ''}, {c.name}
{includes_text or bench.includes(c)}Vdrv vdd_drv 0 {{vdd}}
Vpfd vdd_pfd 0 {{vdd}}
Vcp vdd_cp 0 {{vdd}}
Vbias vdd_bias 0 {{vdd}}
Vbb vdd_bb 0 {{vdd}}
Vt1 t1 0 {level(TRIM['trim1'])}
Vt0 t0 0 {level(TRIM['trim0'])}

* clocks
Vref refs 0 pwl({ref})
Vfb fbs 0 pwl({fb})
{driver('dr', 'refs', 'ref')}{driver('df', 'fbs', 'fb')}
* blocks, the trim at its preset code
{trim_word(TRIM_CENTRE, "lt")}Xtrim ref fb pref pfb lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0 vdd_pfd 0 lock_trim
Xpfd pref pfb up dn vdd_pfd 0 pfd
Xbb ref fb late vdd_bb 0 bbpd
Xcp up dn out ibias {gear_node} t1 t0 vdd_cp 0 charge_pump
Vam out vctrl 0
Xf vctrl 0 vpreset {gear_node} vdd_cp 0 loop_filter
Xbias ibias vpreset vdd_bias 0 bias
* Slow transistors at -40 C and 0.665 V found no operating point without the PFD's
* idle state as a hint.
.ic v(vctrl)={vctrl:.6f} v(xf.vc1)={vctrl:.6f} v(up)=0 v(dn)=0

* A 2 ps step limit stopped with "timestep too small" on a shared ref and fb edge.
* At ff the operating point failed without a 10 GOhm shunt on every node (the DC deck
* carries 1 GOhm for the same reason).
.option method=trap rshunt=1e10
.tran 1p {spice.stop_time(stop, 1e-12):.10e} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata tran.txt v(up) v(dn) i(vam) i(vpfd) i(vcp) i(vbias)
.endc
.end
"""


def bbpd_deck(c, skew, includes_text=None, timed=False):
    """One fb edge well ahead of ref to clear the output, then one at the skew under test.

    timed adds the times of the second fb edge and of the output's last crossing.
    """
    first, period = 0.2e-9, 1e-9
    ref = clock_pwl([first, first + period], period)
    fb = clock_pwl([first - 100e-12, first + period + skew], period)
    stop = first + period + 0.3e-9
    timing = (f"meas tran fb_at when v(fb)={c.vdd / 2:g} rise=2\n"
              f"meas tran late_at when v(late)={c.vdd / 2:g} cross=LAST\n") if timed else ""
    return f"""* bbpd decision at {skew * 1e12:.4f} ps, {c.name}
{includes_text or bench.includes(c)}Vdrv vdd_drv 0 {{vdd}}
Vdd vdd 0 {{vdd}}
Vref refs 0 pwl({ref})
Vfb fbs 0 pwl({fb})
{driver('dr', 'refs', 'ref')}{driver('df', 'fbs', 'fb')}
{trim_word(TRIM_CENTRE)}Xtrim ref fb pref pfb t7 t6 t5 t4 t3 t2 t1 t0 vdd 0 lock_trim
Xpfd pref pfb up dn vdd 0 pfd
Xbb ref fb late vdd 0 bbpd
Cup up 0 {{1.5f*cap_scale}}
Cdn dn 0 {{1.5f*cap_scale}}

* At ff Newton found none of the PFD's idle states without a hint, and the operating point failed.
* Slow transistors at -40 C and 0.665 V also needed a 10 GOhm shunt on every node.
.ic v(up)=0 v(dn)=0
.option method=trap rshunt=1e10
.tran 1p {spice.stop_time(stop, 1e-12):.10e} 0 1p
.control
run
meas tran cleared find v(late) at={first + 0.4e-9:.6e}
meas tran decided find v(late) at={stop:.6e}
{timing}.endc
.end
"""


def trim_deck(c, includes_text=None, codes=range(TRIM_CODES), period=TRIM_PERIOD, step=TRIM_STEP):
    """The trim cell behind the clock drivers, into the PFD, one code a cycle.

    The first cycle repeats the first code and settles. Each code is set a quarter period
    before its rising edges, while both banks sit empty.
    """
    codes = [codes[0]] + list(codes)
    rises = [TRIM_FIRST + k * period for k in range(len(codes))]
    bits = []
    for bit in range(TRIM_BITS):
        points = [f"0 {level((codes[0] >> bit) & 1)}"]
        for k in range(1, len(codes)):
            old, new = (codes[k - 1] >> bit) & 1, (codes[k] >> bit) & 1
            if old != new:
                at = rises[k] - period / 4
                points.append(f"{at:.9e} {level(old)} {at + EDGE:.9e} {level(new)}")
        bits.append(f"Vt{bit} t{bit} 0 pwl(" + "\n+ ".join(points) + ")")
    clock = f"pulse(0 {{vdd}} {TRIM_FIRST:.9e} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.9e} {period:.9e})"
    stop = rises[-1] + period * 0.6
    return f"""* lock_trim shift over codes, {c.name}
{includes_text or bench.includes(c)}Vdd vdd 0 {{vdd}}
Vdrv vdd_drv 0 {{vdd}}
Vref refs 0 {clock}
Vfb fbs 0 {clock}
{driver('dr', 'refs', 'ref')}{driver('df', 'fbs', 'fb')}
* trim word
{chr(10).join(reversed(bits))}

Xtrim ref fb pref pfb t7 t6 t5 t4 t3 t2 t1 t0 vdd 0 lock_trim
Xpfd pref pfb up dn vdd 0 pfd
Cup up 0 {{1.5f*cap_scale}}
Cdn dn 0 {{1.5f*cap_scale}}

* the PFD's idle state as a hint, as in the sampler's deck
.ic v(up)=0 v(dn)=0
.option method=trap rshunt=1e10
.tran {step:.1e} {spice.stop_time(stop, step):.10e} 0 {step:.1e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata trim.txt v(pref) v(pfb)
.endc
.end
"""


def trim_skews(t, ref_out, fb_out, level, cycles, period=TRIM_PERIOD):
    """ref_out - fb_out at the rising edges of each cycle after the first.

    The rising edges must come one a period on each output.
    """
    ref = measure.crossings(t, ref_out, level, "rise")
    fb = measure.crossings(t, fb_out, level, "rise")
    if ref.size != cycles + 1 or fb.size != cycles + 1:
        raise measure.MeasureError(f"trim outputs rose {ref.size} and {fb.size} times, not {cycles + 1}")
    if np.any(np.abs(np.diff(ref) - period) > period / 4) or np.any(np.abs(ref - fb) > period / 4):
        raise measure.MeasureError("trim output edges are not one a period on each side")
    return (ref - fb)[1:]


def run_trim(c, folder, includes_text=None):
    """Lock-point shift at every trim code against code 128, in seconds."""
    folder = Path(folder)
    skews = []
    for first in range(0, TRIM_CODES, TRIM_BLOCK):
        block = folder / f"codes{first}"
        spice.run(trim_deck(c, includes_text, range(first, first + TRIM_BLOCK)), block, "trim")
        wave = spice.read_wrdata(block / "trim.txt")
        skews.append(trim_skews(wave["time"], wave["v(pref)"], wave["v(pfb)"], c.vdd / 2, TRIM_BLOCK))
    skews = np.concatenate(skews)
    return skews - skews[TRIM_CENTRE]


def trim_figures(shifts):
    """Step at code 128, smallest and largest step, range at codes 0 and 255 and monotonicity."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size != TRIM_CODES or not np.all(np.isfinite(shifts)):
        raise measure.MeasureError(f"need {TRIM_CODES} finite trim shifts")
    steps = np.diff(shifts)
    return {
        "step_128": float(steps[TRIM_CENTRE]),
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
        "low": float(shifts[0]),
        "high": float(shifts[-1]),
        "monotonic": bool(np.all(steps > 0)),
    }


def latency_cycles(delay, fb_period=FB_PERIOD_MIN, setup=LOGIC_SETUP):
    """Which fb_clk falling edge after the sampled rising edge first reads the decision (1 for the first)."""
    if not (np.isfinite(delay) and delay > 0 and fb_period > 0):
        raise measure.MeasureError(f"sampler delay {delay!r} and fb_clk period must be positive")
    return int(np.ceil((delay + setup) / fb_period + 0.5))


def preset_resistance(hold_up, hold_dn, up, dn):
    """Source resistance of the preset path from vctrl's shift with the pump held up, then down."""
    values = np.array([hold_up, hold_dn, up, dn], dtype=float)
    if not np.all(np.isfinite(values)) or up <= 0 or dn <= 0:
        raise measure.MeasureError("preset holds must be finite and the pump currents positive")
    if hold_up <= hold_dn:
        raise measure.MeasureError(f"vctrl moved {hold_up:.3g} V with UP and {hold_dn:.3g} V with DN, "
                                   "so UP does not raise it")
    return float((hold_up - hold_dn) / (up + dn))


# runs

def run_dc(c, folder, includes_text=None):
    log = spice.run(dc_deck(c, includes_text), folder, "dc")
    fixed = spice.read_values(log, ["vpreset_v", "ibias_ua", "hold_up_mv", "hold_dn_mv"])
    fixed["preset_hold_mv"] = max(abs(fixed["hold_up_mv"]), abs(fixed["hold_dn_mv"]))
    fixed["cp_up_a"], fixed["cp_dn_a"] = read_trims(Path(folder) / "trims.txt")
    if min(fixed["cp_up_a"] + fixed["cp_dn_a"]) <= 0:
        raise measure.MeasureError("a held pump current flows the wrong way")
    fixed["preset_r_ohm"] = preset_resistance(
        fixed["hold_up_mv"] * 1e-3, fixed["hold_dn_mv"] * 1e-3,
        fixed["cp_up_a"][NOMINAL_TRIM], fixed["cp_dn_a"][NOMINAL_TRIM])
    return fixed, read_dc(Path(folder) / "dc.txt")


def run_tran(c, folder, includes_text=None, gear=False, vctrl=VCTRL_POINTS[1]):
    folder = Path(folder)
    first = 1e-9
    bounds = [first - 0.5e-9 + k * PERIOD for k in range(len(SKEW_CYCLES) + 1)]
    spice.run(tran_deck(c, SKEW_CYCLES, first, bounds[-1], includes_text, gear, vctrl), folder, "tran")
    wave = spice.read_wrdata(folder / "tran.txt")
    t = wave["time"]

    charges = cycle_charges(t, wave["i(vam)"], bounds)
    static_offset = zero_skew(SKEW_CYCLES[1:], charges[1:])

    locked = [k for k, skew in enumerate(SKEW_CYCLES) if skew == 0 and k > 0]
    power = {}
    for block, supply in (("pfd", "i(vpfd)"), ("pump", "i(vcp)"), ("bias", "i(vbias)")):
        power[block] = np.mean([
            measure.average_power(t, wave[supply], c.vdd, bounds[k], bounds[k + 1]) for k in locked
        ])

    # up and dn pulse widths in the first locked cycle
    widths = []
    for name in ("v(up)", "v(dn)"):
        rise = measure.crossings(t, wave[name], c.vdd / 2, "rise")
        fall = measure.crossings(t, wave[name], c.vdd / 2, "fall")
        window = locked[0]
        rise = rise[(rise > bounds[window]) & (rise < bounds[window + 1])]
        fall = fall[(fall > bounds[window]) & (fall < bounds[window + 1])]
        if rise.size != 1 or fall.size != 1 or fall[0] < rise[0]:
            raise measure.MeasureError(f"expected one {name} pulse in a locked cycle")
        widths.append(fall[0] - rise[0])
    return static_offset, power, min(widths)


def bbpd_run(c, folder, skew, includes_text=None, timed=False):
    """Decision (True when late), and when timed the delay from the fb edge to the output's last crossing."""
    log = spice.run(bbpd_deck(c, skew, includes_text, timed), folder, "bbpd")
    values = spice.read_values(log, ["cleared", "decided"] + (["fb_at", "late_at"] if timed else []))
    vdd = c.vdd
    if values["cleared"] > 0.2 * vdd:
        raise spice.SpiceError(f"bbpd did not clear on an early fb edge ({values['cleared']:.3f} V)")
    if 0.2 * vdd < values["decided"] < 0.8 * vdd:
        raise spice.SpiceError(f"bbpd left undecided at {skew * 1e12:.3f} ps ({values['decided']:.3f} V)")
    late = values["decided"] > vdd / 2
    return (late, values["late_at"] - values["fb_at"]) if timed else (late, None)


def bbpd_late(c, folder, skew, includes_text=None):
    return bbpd_run(c, folder, skew, includes_text)[0]


def run_bbpd(c, folder, includes_text=None):
    return bisect_flip(lambda skew: bbpd_late(c, folder, skew, includes_text),
                       -BISECT_SPAN, BISECT_SPAN, BISECT_STEPS)


def bbpd_delay(c, folder, includes_text=None):
    """fb edge to a settled late output, for an fb edge clearly late."""
    late, delay = bbpd_run(c, folder, BISECT_SPAN, includes_text, timed=True)
    if not late:
        raise measure.MeasureError(f"bbpd reads early with fb {BISECT_SPAN * 1e12:.0f} ps late")
    return delay


def main():
    c = bench.Corner()
    folder = bench.run_folder("pump", c)

    # two ngspice runs at a time: the long transient beside the short ones
    with ThreadPoolExecutor(max_workers=2) as pool:
        tran = pool.submit(run_tran, c, folder / "tran")
        fixed, dc = run_dc(c, folder / "dc")
        bbpd_offset = run_bbpd(c, folder / "bbpd")
        delay = bbpd_delay(c, folder / "bbpd_delay")
        static_offset, power, reset_width = tran.result()

    middle = VCTRL_POINTS.index(0.35)
    figures = {
        "icp_up_ua": dc["up0"][middle] * 1e6,
        "icp_dn_ua": dc["dn0"][middle] * 1e6,
        "mismatch_pct": worst_mismatch_pct(dc["up0"], dc["dn0"]),
        "gear_ratio": (dc["up1"][middle] + dc["dn1"][middle]) / (dc["up0"][middle] + dc["dn0"][middle]),
        "gear_mismatch_pct": worst_mismatch_pct(dc["up1"], dc["dn1"]),
        "bbpd_offset_ps": bbpd_offset * 1e12,
        "bbpd_delay_ps": delay * 1e12,
        "static_offset_ps": static_offset * 1e12,
        "reset_width_ps": reset_width * 1e12,
        "vpreset_v": fixed["vpreset_v"],
        "ibias_ua": fixed["ibias_ua"],
        "preset_hold_mv": fixed["preset_hold_mv"],
        "preset_r_ohm": fixed["preset_r_ohm"],
        "power_pfd_uw": power["pfd"] * 1e6,
        "power_pump_uw": power["pump"] * 1e6,
        "power_bias_uw": power["bias"] * 1e6,
        "power_uw": sum(power.values()) * 1e6,
    }
    for trim in range(TRIMS):
        figures[f"icp_up_trim{trim}_ua"] = fixed["cp_up_a"][trim] * 1e6
        figures[f"icp_dn_trim{trim}_ua"] = fixed["cp_dn_a"][trim] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    bench.command(main, "pump")
