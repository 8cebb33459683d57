"""Model bench: the blocks measured on transistors at one corner, then the real-number model's rows."""

import argparse
import hashlib
import os
import re
import resource
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, budget, cosim, divider, dtc, measure, pump, ring, rnm, spice, window

REF_HZ = 250e6
TARGET_HZ = 3.2e9
BANDS = ring.BANDS
RING_POINTS = (ring.VCTRL_LOW, None, ring.VCTRL_HIGH)   # the middle point is the measured vpreset
# The ring's tuning is S-shaped around vpreset, which a parabola through the outer three
# points reads about 11 % low in slope, so each band also gets these two inner points.
INNER_POINTS = (0.275, 0.425)

DIV_INPUT_HZ = 3.2e9
DIV_RATIO = 13
DIV_EDGES = 3            # output edges timed after the first, which is the divider's start-up
DIV_SPREAD = 2e-12       # largest spread of the timed delays
DIV_MAX_STEP = 1e-12

# keys of the fit file and their number of indexed entries (1: a plain key)
FIT_KEYS = {
    "corner": 1, "vdd_v": 1, "vpreset_v": 1,
    "ring_vctrl_v": 3, "ring_f_hz": 3 * BANDS,
    "ring_vctrl_inner_v": 2, "ring_f_inner_hz": 2 * BANDS, "ring_supply_sens": 1,
    "div_delay_s": 1,
    "dtc_offset_s": 2, "dtc_lsb_s": 2, "dtc_inl_s": 512, "dtc_supply_s_per_v": 1,
    "cp_up_a": 4, "cp_dn_a": 4, "cp_gear_ratio": 1,
    "pfd_reset_s": 1, "pfd_offset_s": 1, "pfd_offset_gear_s": 1, "trim_shift_s": pump.TRIM_CODES,
    "filter_r_ohm": 1, "filter_c1_f": 1, "filter_c2_f": 1, "preset_r_ohm": 1,
    "bbpd_offset_s": 1, "bbpd_latency_cycles": 1,
    "window_early_s": 1, "window_late_s": 1,
}

# model runs: lock from reset, transfer, and spurs in the loop bandwidth near both ends and the middle
# The spur settings put the accumulator's slow beat inside the loop bandwidth (0.8 to 3.9 MHz).
LOCK_NF = {"9.6": 9.6, "12.8": 12.8, "16.0": 16.0, "12+1/64": 12 + 1 / 64}
TRANSFER_NF = 12.8
TRANSFER_CHECK_NF = (9.6, 16.0)
SPUR_NF = {"9.6+1/64": 9.6 + 1 / 64, "12+1/64": 12 + 1 / 64, "15+1/64": 15 + 1 / 64, "16-1/64": 16 - 1 / 64}
LOCK_STOP = 5e-6


# Committed fits. Each corner's fit is kept in model/fit_CORNER.txt (made by `make fits`) with a
# stamp for each group of its entries: a hash of the definitions of the cells that the group's
# decks reach, read from the bench's own includes (under signoff, the netlist it is handed),
# the decks and modules that run and measure them, the fit's own code, the kit's models and
# the corner. The model and loop benches take the committed fit when every stamp is the present
# one, and measure the stale groups afresh when not, so a figure always comes from the
# present schematic.
FIT_DIR = bench.ROOT / "model"
COMMON_FILES = tuple(f"nutiq/{name}.py" for name in ("bench", "measure", "model", "spice"))

# group: (top cells of its decks, other files its runs read, fit entries it gives)
FIT_GROUPS = {
    "ring": (("ring", "phase_buffer"), ("benches/ring_load.sp", "nutiq/ring.py"),
             ("ring_vctrl_v", "ring_f_hz", "ring_vctrl_inner_v", "ring_f_inner_hz", "ring_supply_sens")),
    "pump": (("bias", "charge_pump", "loop_filter", "pfd", "bbpd", "lock_trim"), ("nutiq/pump.py",),
             ("vpreset_v", "cp_up_a", "cp_dn_a", "cp_gear_ratio", "pfd_reset_s", "pfd_offset_s",
              "pfd_offset_gear_s", "trim_shift_s", "preset_r_ohm")),
    "bbpd": (("pfd", "bbpd", "lock_trim"), ("nutiq/pump.py",), ("bbpd_offset_s", "bbpd_latency_cycles")),
    "dtc": (("dtc", "logic_driver"), ("benches/dtc_load.sp", "nutiq/dtc.py"),
            ("dtc_offset_s", "dtc_lsb_s", "dtc_inl_s", "dtc_supply_s_per_v")),
    "divider": (("mmd", "logic_driver"), ("benches/divider_load.sp", "nutiq/divider.py", "nutiq/ring.py"),
                ("div_delay_s",)),
    "window": (("lock_window", "logic_driver"), ("benches/loop_window.sp", "nutiq/window.py"),
               ("window_early_s", "window_late_s")),
    "filter": (("loop_filter",), (), ("filter_r_ohm", "filter_c1_f", "filter_c2_f")),
}
STAMP_PREFIX = "source stamp "

# The ring table's middle point is the pump's vpreset. A new pump run that moves it by more
# than this also measures the ring again.
VPRESET_TOLERANCE_V = 0.1e-3


class FitError(RuntimeError):
    pass


# fit file

def write_fit(fit, path, header=""):
    """Write the fit as 'name value' and 'name index value' lines, keys in table order."""
    missing = [key for key in FIT_KEYS if key not in fit]
    unknown = [key for key in fit if key not in FIT_KEYS]
    if missing or unknown:
        raise FitError(f"fit has missing keys {missing} and unknown keys {unknown}")
    lines = [f"# {line}".rstrip() for line in header.splitlines()]
    for key, size in FIT_KEYS.items():
        value = fit[key]
        if key == "corner":
            if not re.fullmatch(r"[a-z]+", str(value)):
                raise FitError(f"corner {value!r} is not one word")
            lines.append(f"corner {value}")
            continue
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if values.size != size or not np.all(np.isfinite(values)):
            raise FitError(f"{key} needs {size} finite values, has {values.size}")
        if size == 1:
            lines.append(f"{key} {values[0]:.9e}")
        else:
            lines += [f"{key} {index} {entry:.9e}" for index, entry in enumerate(values)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    """Read a fit file back; a missing, repeated or unknown entry fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no fit file {path}")
    fit = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        if key not in FIT_KEYS:
            raise FitError(f"{path} line {number}: unknown key {key}")
        try:
            if key == "corner" and len(words) == 2:
                value, index = words[1], None
            elif FIT_KEYS[key] == 1 and len(words) == 2:
                value, index = float(words[1]), None
            elif FIT_KEYS[key] > 1 and len(words) == 3:
                value, index = float(words[2]), int(words[1])
            else:
                raise ValueError("wrong number of fields")
        except ValueError as error:
            raise FitError(f"{path} line {number}: cannot read {line!r} ({error})") from None
        if index is None:
            if key in fit:
                raise FitError(f"{path} line {number}: {key} repeated")
            fit[key] = value
        else:
            entries = fit.setdefault(key, {})
            if not 0 <= index < FIT_KEYS[key] or index in entries:
                raise FitError(f"{path} line {number}: {key} index {index} out of range or repeated")
            entries[index] = value
    for key, size in FIT_KEYS.items():
        if key not in fit or (size > 1 and len(fit[key]) != size):
            raise FitError(f"{path}: {key} missing or incomplete")
        if size > 1:
            fit[key] = [fit[key][index] for index in range(size)]
    return fit


# measurement helpers

def band_table(points, sweeps):
    """Band table as a (band, point) array from one {band: hz} sweep for each vctrl point."""
    points = np.asarray(points, dtype=float)
    if points.size < 3 or len(sweeps) != points.size or np.any(np.diff(points) <= 0):
        raise measure.MeasureError("need three rising vctrl points or more, each with its sweep")
    table = np.empty((BANDS, points.size))
    for point, found in enumerate(sweeps):
        if sorted(found) != list(range(BANDS)):
            raise measure.MeasureError(f"sweep at {points[point]:.3f} V lacks bands")
        table[:, point] = [found[band] for band in range(BANDS)]
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise measure.MeasureError("band table holds a non-positive frequency")
    if np.any(np.diff(table, axis=1) <= 0):
        raise measure.MeasureError("a band does not tune upwards with vctrl")
    return table


def split_table(points, table):
    """Fit entries of a five-point band table: the outer three points and the inner two."""
    table = np.asarray(table, dtype=float).reshape(BANDS, 5)
    return {
        "ring_vctrl_v": [points[0], points[2], points[4]],
        "ring_f_hz": list(table[:, [0, 2, 4]].ravel()),
        "ring_vctrl_inner_v": [points[1], points[3]],
        "ring_f_inner_hz": list(table[:, [1, 3]].ravel()),
    }


def ring_points(fit):
    """The five vctrl points of a fit and its (band, point) frequency table, as the model merges them."""
    outer = np.asarray(fit["ring_vctrl_v"], dtype=float)
    inner = np.asarray(fit["ring_vctrl_inner_v"], dtype=float)
    points = np.array([outer[0], inner[0], outer[1], inner[1], outer[2]])
    if np.any(np.diff(points) <= 0):
        raise measure.MeasureError("ring_vctrl_v and ring_vctrl_inner_v points must interleave and rise")
    table = np.empty((BANDS, 5))
    table[:, [0, 2, 4]] = np.asarray(fit["ring_f_hz"], dtype=float).reshape(BANDS, 3)
    table[:, [1, 3]] = np.asarray(fit["ring_f_inner_hz"], dtype=float).reshape(BANDS, 2)
    return points, table


def spline_moments(points, values):
    """Second derivatives at the points of the not-a-knot cubic spline through them."""
    x = np.asarray(points, dtype=float)
    y = np.asarray(values, dtype=float)
    n = x.size
    if n < 4 or y.size != n or np.any(np.diff(x) <= 0):
        raise measure.MeasureError("a spline needs four rising points or more, each with a value")
    h = np.diff(x)
    matrix = np.zeros((n, n))
    rhs = np.zeros(n)
    matrix[0, :3] = [h[1], -(h[0] + h[1]), h[0]]
    for i in range(1, n - 1):
        matrix[i, i - 1:i + 2] = [h[i - 1], 2 * (h[i - 1] + h[i]), h[i]]
        rhs[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    matrix[-1, -3:] = [h[-1], -(h[-2] + h[-1]), h[-2]]
    return np.linalg.solve(matrix, rhs)


def band_curve(points, values, vctrl):
    """Frequency and slope of one band at vctrl, as the model takes them.

    Inside the points this is the not-a-knot spline. Outside, the model carries on with the
    end point's quadratic (value, slope and curvature), and so does this.
    """
    x = np.asarray(points, dtype=float)
    y = np.asarray(values, dtype=float)
    moments = spline_moments(x, y)
    at = float(np.clip(vctrl, x[0], x[-1]))
    k = int(np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2))
    h = x[k + 1] - x[k]
    left, right = x[k + 1] - at, at - x[k]
    low = y[k] / h - moments[k] * h / 6
    high = y[k + 1] / h - moments[k + 1] * h / 6
    value = (moments[k] * left ** 3 + moments[k + 1] * right ** 3) / (6 * h) + low * left + high * right
    slope = (moments[k + 1] * right ** 2 - moments[k] * left ** 2) / (2 * h) - low + high
    curve = (moments[k] * left + moments[k + 1] * right) / h
    offset = vctrl - at
    return value + slope * offset + curve / 2 * offset ** 2, slope + curve * offset


def tuning_point(points, table, target_hz, search=0.1, steps=601):
    """Band, vctrl and Kvco (Hz/V) at which the band table reaches target_hz.

    The band is the one whose middle point (vpreset) lies nearest the target, as the band
    search picks it. The vctrl is the crossing of its curve nearest vpreset, searched up to
    search volts beyond the outer points.
    """
    points = np.asarray(points, dtype=float)
    table = np.asarray(table, dtype=float).reshape(BANDS, points.size)
    middle = points.size // 2
    band = int(np.argmin(np.abs(table[:, middle] - target_hz)))
    grid = np.linspace(points[0] - search, points[-1] + search, steps)
    error = np.array([band_curve(points, table[band], v)[0] for v in grid]) - target_hz
    crossings = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    if crossings.size == 0:
        raise measure.MeasureError(f"band {band} does not reach {target_hz / 1e9:.3f} GHz near its vctrl range")
    index = crossings[np.argmin(np.abs(grid[crossings] - points[middle]))]
    low, high = grid[index], grid[index + 1]
    for _ in range(60):
        centre = (low + high) / 2
        if np.sign(band_curve(points, table[band], centre)[0] - target_hz) == np.sign(error[index]):
            low = centre
        else:
            high = centre
    vctrl = (low + high) / 2
    return band, float(vctrl), float(band_curve(points, table[band], vctrl)[1])


def divider_delay(clock_rises, output_rises, edges=DIV_EDGES, spread=DIV_SPREAD):
    """Delay from the divider's input rising edge to each output rising edge, over the last edges.

    The first output edge comes out of the divider's start-up and is not used. The delays
    must agree within spread, which also catches an output edge that follows a falling edge.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if output_rises.size < edges + 1:
        raise measure.MeasureError(f"{output_rises.size} divider output edges, need {edges + 1}")
    delays = []
    for edge in output_rises[-edges:]:
        before = clock_rises[clock_rises < edge]
        if before.size == 0:
            raise measure.MeasureError("divider output edge before any input edge")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    if np.ptp(delays) > spread:
        raise measure.MeasureError(f"divider delays {np.round(delays * 1e12, 2)} ps disagree")
    return float(np.mean(delays))


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise measure.MeasureError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def subckt_text(name, texts):
    """Body of .subckt name from the first of texts that defines it."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    for text in texts:
        found = pattern.search(text)
        if found:
            return found.group(1)
    raise measure.MeasureError(f"no .subckt {name} found")


def filter_values(body, res_scale, cap_scale, top="vctrl"):
    """R, C1 and C2 of the loop filter from its subcircuit text.

    R is the chain of resistors from the top node to C1. Each value must be written as
    {VALUE*res_scale} or {VALUE*cap_scale}, so the corner's spread is applied here.
    """
    resistors, capacitors = [], {}
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if len(words) < 4 or words[0][0].upper() not in "RC":
            continue
        match = re.fullmatch(r"\{([^*]+)\*(res_scale|cap_scale)\}", words[3])
        if not match:
            raise measure.MeasureError(f"{words[0]} value {words[3]} does not follow the corner's scale")
        scale = res_scale if match.group(2) == "res_scale" else cap_scale
        value = spice_number(match.group(1)) * scale
        if words[0][0].upper() == "R":
            resistors.append((words[1].lower(), words[2].lower(), value))
        else:
            capacitors[words[0].upper()] = (words[1].lower(), value)
    if "C1" not in capacitors or "C2" not in capacitors:
        raise measure.MeasureError("loop filter has no C1 or no C2")
    if capacitors["C2"][0] != top:
        raise measure.MeasureError(f"C2 does not sit on {top}")

    # walk the series chain from the top node to C1's node
    node, total, left = top, 0.0, list(resistors)
    while node != capacitors["C1"][0]:
        step = [item for item in left if node in item[:2]]
        if len(step) != 1:
            raise measure.MeasureError(f"{len(step)} resistors leave node {node}, the chain to C1 is not simple")
        left.remove(step[0])
        node = step[0][1] if step[0][0] == node else step[0][0]
        total += step[0][2]
    if total <= 0:
        raise measure.MeasureError("no resistor between vctrl and C1")
    return {"filter_r_ohm": total, "filter_c1_f": capacitors["C1"][1], "filter_c2_f": capacitors["C2"][1]}


def included_texts(includes_text, skip=(spice.KIT,)):
    """The text of every file that the include lines name, followed one level, kit models left out."""
    texts = [includes_text]
    for path in re.findall(r"^\.include\s+(\S+)", includes_text, re.MULTILINE | re.IGNORECASE):
        path = Path(path.strip("'\""))
        if any(str(path).startswith(str(root)) for root in skip):
            continue
        if not path.is_file():
            raise measure.MeasureError(f"included file {path} is missing")
        text = path.read_text(errors="replace")
        texts.append(text)
        for inner in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
            inner = Path(inner.strip("'\""))
            if inner.is_file() and not any(str(inner).startswith(str(root)) for root in skip):
                texts.append(inner.read_text(errors="replace"))
    return texts


# transistor runs

def ring_sweep(includes_text, corner, vctrl, folder):
    """Every band at one vctrl at phase 0's buffer output, from the ring bench's sweep."""
    estimate = dict(enumerate(ring.nominal_estimate(corner)))
    return ring.sweep(includes_text, corner, vctrl, range(BANDS), estimate, ring.FIRST_MARGIN, folder, "group")


def ring_supply(includes_text, corner, band, vctrl, folder):
    """Normalised supply sensitivity of the ring and its bias at one band and vctrl, as the ring bench takes it."""
    found = [ring.single(includes_text, corner, band, vctrl, TARGET_HZ, folder, name,
                         cycles=ring.SUPPLY_CYCLES, ring_step=step)[0]
             for name, step in (("minus", -ring.SUPPLY_STEP_V), ("plus", ring.SUPPLY_STEP_V))]
    return ring.supply_sensitivity(found[0], found[1], ring.SUPPLY_STEP_V, corner.vdd)


def divider_deck(includes_text, corner, stop):
    body = (bench.ROOT / "benches" / "divider_load.sp").read_text()
    ratio = "".join(f"Vs{bit} s{bit} 0 {corner.vdd if (DIV_RATIO >> bit) & 1 else 0:g}\n" for bit in range(5))
    return (
        "* divider delay, input edge to div_clk\n" + includes_text + body
        + f"Vclk sclk 0 sin({corner.vdd / 2:g} {corner.vdd / 2 + 0.05:g} {DIV_INPUT_HZ:.4e} 0 0 -90)\n"
        + ratio + divider.OPTIONS
        + f".tran {DIV_MAX_STEP:.1e} {spice.stop_time(stop, DIV_MAX_STEP):.10e} 0 {DIV_MAX_STEP:.1e} uic\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata wave.txt v(clk) v(div)\n.endc\n.end\n"
    )


def run_divider(includes_text, corner, folder):
    folder = Path(folder)
    stop = 0.3e-9 + (DIV_EDGES + 1.5) * DIV_RATIO / DIV_INPUT_HZ
    spice.run(divider_deck(includes_text, corner, stop), folder, "divider")
    wave = spice.read_wrdata(folder / "wave.txt")
    level = corner.vdd / 2
    return divider_delay(measure.crossings(wave["time"], wave["v(clk)"], level, "rise"),
                         measure.crossings(wave["time"], wave["v(div)"], level, "rise"))


def ring_runs(includes_text, corner, dc, folder):
    """Band table at the five vctrl points and the supply sensitivity at its 3.2 GHz point.

    dc is the pump's DC run (a future), which gives vpreset, the middle point.
    Returns (points, table, sensitivity).
    """
    fixed = {0: RING_POINTS[0], 1: INNER_POINTS[0], 3: INNER_POINTS[1], 4: RING_POINTS[2]}
    sweeps = {index: ring_sweep(includes_text, corner, vctrl, folder / f"ring{index}")
              for index, vctrl in fixed.items()}
    vpreset = dc.result()[0]["vpreset_v"]
    sweeps[2] = ring_sweep(includes_text, corner, vpreset, folder / "ring2")
    points = (RING_POINTS[0], INNER_POINTS[0], vpreset, INNER_POINTS[1], RING_POINTS[2])
    table = band_table(points, [sweeps[index] for index in range(5)])
    band, vctrl, _ = tuning_point(points, table, TARGET_HZ)
    return points, table, ring_supply(includes_text, corner, band, vctrl, folder / "ring_supply")


def finished(value):
    """A future that already holds value."""
    future = Future()
    future.set_result(value)
    return future


def characterise(corner, includes_text, folder, jobs, groups=None, base=None):
    """Measure the blocks of the fit at this corner and return the fit as a dict.

    groups names the groups to measure (every group when None), and base gives the other
    entries. includes_text must hold the leaf cells and the ring and mmd parents. The decks
    run side by side, at most jobs ngspice processes at once. The dict's "measured" entry
    names the groups that were run.
    """
    if jobs < 1:
        raise FitError("jobs must be 1 or more")
    groups = set(FIT_GROUPS) if groups is None else set(groups)
    if groups - set(FIT_GROUPS) or (groups != set(FIT_GROUPS) and base is None):
        raise FitError(f"groups {sorted(groups)} must be known, and all of them unless a base fit is given")
    folder = Path(folder)

    # Every ngspice run takes a slot of the ring module's limit: each ring run while it
    # runs, and each other task, which runs one deck at a time, for its whole length. The
    # ring sweeps' groups then fill whatever slots the short benches leave.
    ring.set_jobs(jobs)

    def limited(function, *args):
        with ring._slots:
            return function(*args)

    fit = {} if base is None else {key: value for key, value in base.items() if key in FIT_KEYS}
    fit.update({"corner": corner.name, "vdd_v": corner.vdd})
    with ThreadPoolExecutor(max_workers=jobs + 1) as pool:
        tasks = {}
        if "pump" in groups:
            tasks["dc"] = pool.submit(limited, pump.run_dc, corner, folder / "pump_dc", includes_text)
            tasks["tran"] = pool.submit(limited, pump.run_tran, corner, folder / "pump_tran", includes_text)
            tasks["tran_gear"] = pool.submit(limited, pump.run_tran, corner, folder / "pump_tran_gear",
                                             includes_text, True)
            tasks["trim"] = pool.submit(limited, pump.run_trim, corner, folder / "trim", includes_text)
        dc = tasks.get("dc") or finished(({"vpreset_v": fit.get("vpreset_v")}, None))
        if "ring" in groups:
            tasks["ring"] = pool.submit(ring_runs, includes_text, corner, dc, folder)
        if "dtc" in groups:
            tasks["dtc0"] = pool.submit(limited, dtc.inl_table, includes_text, corner, folder / "dtc", 0, 1)
            tasks["dtc1"] = pool.submit(limited, dtc.inl_table, includes_text, corner, folder / "dtc", 1, 1)
            tasks["dtc_supply"] = pool.submit(limited, dtc.supply_sensitivity, includes_text, corner,
                                              folder / "dtc", 1)
        if "divider" in groups:
            tasks["divider"] = pool.submit(limited, run_divider, includes_text, corner, folder / "divider")
        if "window" in groups:
            tasks["window"] = pool.submit(limited, window.window_edges, includes_text, corner, folder / "window")
        if "bbpd" in groups:
            tasks["bbpd_offset"] = pool.submit(limited, pump.run_bbpd, corner, folder / "bbpd", includes_text)
            tasks["bbpd_delay"] = pool.submit(limited, pump.bbpd_delay, corner, folder / "bbpd_delay", includes_text)

        # a moved vpreset moves the ring table's middle point
        if "pump" in groups and "ring" not in groups:
            if abs(dc.result()[0]["vpreset_v"] - fit["vpreset_v"]) > VPRESET_TOLERANCE_V:
                groups.add("ring")
                tasks["ring"] = pool.submit(ring_runs, includes_text, corner, dc, folder)
        results = {name: task.result() for name, task in tasks.items()}

    if "pump" in groups:
        fixed, currents = results["dc"]
        static_offset, _, reset_width = results["tran"]
        middle = pump.VCTRL_POINTS.index(0.35)
        fit.update({
            "vpreset_v": fixed["vpreset_v"],
            "cp_up_a": fixed["cp_up_a"],
            "cp_dn_a": fixed["cp_dn_a"],
            "cp_gear_ratio": ((currents["up1"][middle] + currents["dn1"][middle])
                              / (currents["up0"][middle] + currents["dn0"][middle])),
            "pfd_reset_s": reset_width,
            "pfd_offset_s": static_offset,
            "pfd_offset_gear_s": results["tran_gear"][0],
            "trim_shift_s": list(results["trim"]),
            "preset_r_ohm": fixed["preset_r_ohm"],
        })
    if "ring" in groups:
        points, table, sensitivity = results["ring"]
        fit.update({**split_table(points, table), "ring_supply_sens": sensitivity})
    if "dtc" in groups:
        short, long = results["dtc0"], results["dtc1"]
        fit.update({
            "dtc_offset_s": [short["offset_s"], long["offset_s"]],
            "dtc_lsb_s": [short["lsb_s"], long["lsb_s"]],
            "dtc_inl_s": list(short["inl_s"]) + list(long["inl_s"]),
            "dtc_supply_s_per_v": results["dtc_supply"]["s_per_v"],
        })
    if "divider" in groups:
        fit["div_delay_s"] = results["divider"]
    if "window" in groups:
        fit.update(results["window"])
    if "bbpd" in groups:
        fit["bbpd_offset_s"] = results["bbpd_offset"]
        fit["bbpd_latency_cycles"] = pump.latency_cycles(results["bbpd_delay"])
    if "filter" in groups:
        fit.update(filter_values(subckt_text("loop_filter", included_texts(includes_text)),
                                 corner.res_scale, corner.cap_scale))
    fit["measured"] = sorted(groups)
    return fit


def fit_header(corner, includes_text, cpu_s, measured=tuple(FIT_GROUPS)):
    """Header of a fit file with every group's stamp for the cells in includes_text.

    measured names the groups run for this fit. The others come from a fit whose stamps
    for them are the present ones.
    """
    stamps = source_stamps(corner, includes_text)
    lines = ["Generated by nutiq.model (python -m nutiq.model --fit-only PATH, or make fits), do not edit.",
             f"Block runs on the schematic at {corner} with res_scale {corner.res_scale:g} and "
             f"cap_scale {corner.cap_scale:g},",
             f"{cpu_s / 60:.1f} CPU minutes of ngspice. SI units."]
    if set(measured) != set(FIT_GROUPS):
        lines.append(f"Groups measured here: {', '.join(sorted(measured))}. The others come from the committed fit.")
    return "\n".join(lines + [f"{STAMP_PREFIX}{group} {stamps[group]}" for group in FIT_GROUPS])


# stamps

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*x\S*\s", re.IGNORECASE)
INLINE_COMMENT = re.compile(r";|\s\$")


def netlist_lines(text):
    """Lines of a netlist with comments dropped, continuations joined and white space made single.

    signoff hands the cells with their in-line comments taken off, so these never count.
    """
    lines = []
    for line in text.splitlines():
        line = INLINE_COMMENT.split(line, 1)[0]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [" ".join(line.split()) for line in lines]


def instance_cell(line):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    words = [word for word in line.split("$", 1)[0].split() if "=" not in word]
    return words[-1].lower()


def cell_definitions(texts):
    """{cell: lines of its definition} over netlist texts, comments dropped.

    A cell defined more than once must read the same each time, since a deck would take
    one of them.
    """
    definitions = {}
    for text in texts:
        name, body = None, []
        for line in netlist_lines(text):
            match = SUBCKT.match(line)
            if match:
                name, body = match.group(1).lower(), [line.strip()]
            elif name is not None:
                body.append(line.strip())
                if ENDS.match(line):
                    if definitions.setdefault(name, body) != body:
                        raise FitError(f"cell {name} is defined twice, and the two differ")
                    name = None
    return definitions


def reached_cells(tops, definitions):
    """Names of the cells that the named subcircuits reach, themselves included, sorted."""
    found, queue = set(), [top.lower() for top in tops]
    while queue:
        name = queue.pop()
        if name not in definitions:
            raise FitError(f"no cell defines {name}")
        if name in found:
            continue
        found.add(name)
        queue += sorted({instance_cell(line) for line in definitions[name] if INSTANCE.match(line)}
                        & set(definitions))
    return sorted(found)


def source_stamps(corner, includes_text, groups=tuple(FIT_GROUPS), root=bench.ROOT):
    """{group: hash} of what each named group of a fit at this corner is made from.

    The cells are those that includes_text brings in, which under signoff are its netlist,
    so a stamp is that of the circuit the bench was handed. Each group hashes the
    definitions of the cells its decks reach, its own files, the common modules, the kit's
    model file, BSIM-CMG and the corner's settings.
    """
    root = Path(root)
    definitions = cell_definitions(included_texts(includes_text))
    model_file = spice.KIT / "models" / "ngspice" / f"7nm_{corner.process.upper()}.pm"
    settings = (f"{corner.name} {corner.process} {corner.vdd:g} {corner.temp:g} {corner.res_scale:g} "
                f"{corner.cap_scale:g} {bench.wire_scale():g}")
    stamps = {}
    for group in groups:
        tops, files, _ = FIT_GROUPS[group]
        digest = hashlib.sha256()
        for name in reached_cells(tops, definitions):
            digest.update("\n".join(definitions[name]).encode() + b"\n")
        for path in [root / name for name in COMMON_FILES + files] + [model_file, spice.OSDI]:
            if not path.is_file():
                raise FitError(f"stamp source {path} is missing")
            name = path.relative_to(root) if path.is_relative_to(root) else path.name
            digest.update(f"{name}\n".encode() + path.read_bytes() + b"\n")
        digest.update(settings.encode())
        stamps[group] = digest.hexdigest()
    return stamps


def fit_stamps(path):
    """{group: hash} written in a fit file's header. A line of another form gives nothing."""
    stamps = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(f"# {STAMP_PREFIX}"):
            words = line[len(f"# {STAMP_PREFIX}"):].split()
            if len(words) == 2 and words[0] in FIT_GROUPS:
                stamps[words[0]] = words[1]
    return stamps


def committed_fit(corner, includes_text, groups=tuple(FIT_GROUPS)):
    """(path, stale groups among those named) of this corner's committed fit, for the cells
    that includes_text brings in; path is None when there is none."""
    path = FIT_DIR / f"fit_{corner.name}.txt"
    if not path.is_file():
        return None, set(groups)
    written, present = fit_stamps(path), source_stamps(corner, includes_text, groups)
    return path, {group for group in groups if written.get(group) != present[group]}


def committed_presets(corner, includes_text):
    """{band: Hz} at the vpreset of this corner's committed fit when its ring stamp is that of
    the cells in includes_text, else None.

    The benches that search a band and vctrl start from it in place of a bisection over the
    bands. The search itself still runs on transistors.
    """
    path, stale = committed_fit(corner, includes_text, ("ring",))
    if path is None or "ring" in stale:
        return None
    table = np.asarray(read_fit(path)["ring_f_hz"], dtype=float).reshape(BANDS, len(RING_POINTS))
    return {band: float(table[band, 1]) for band in range(BANDS)}


def corner_fit(corner, includes_text, folder, jobs):
    """Path of the fit for this corner, and a line saying where it came from.

    The committed fit is taken as it is when no group is stale. Otherwise the stale groups
    are measured afresh, the others are taken from it, and the fit is written in folder.
    """
    path, stale = committed_fit(corner, includes_text)
    shown = path.relative_to(bench.ROOT) if path is not None and path.is_relative_to(bench.ROOT) else path
    if path is not None and not stale:
        return path, f"the committed fit {shown}, whose stamps are the present ones"
    base = read_fit(path) if path is not None and len(stale) < len(FIT_GROUPS) else None
    started = cpu_seconds()
    fit = characterise(corner, includes_text, Path(folder) / "fit", jobs, None if base is None else stale, base)
    measured = fit.pop("measured")
    written = Path(folder) / f"fit_{corner.name}.txt"
    write_fit(fit, written, fit_header(corner, includes_text, cpu_seconds() - started, measured))
    if base is None:
        return written, f"every group measured at {corner.name}, since no committed fit has a present stamp"
    return written, f"groups {', '.join(measured)} measured afresh at {corner.name}, the others from {shown}"


def fitted_figures(fit):
    """Kvco at 3.2 GHz, LSBs, pump current and window from a fit."""
    _, _, kvco = tuning_point(*ring_points(fit), TARGET_HZ)
    return {
        "kvco_ghz_per_v": kvco / 1e9,
        "lsb_ps": fit["dtc_lsb_s"][0] * 1e12,
        "lsb_long_ps": fit["dtc_lsb_s"][1] * 1e12,
        "icp_ua": (fit["cp_up_a"][pump.NOMINAL_TRIM] + fit["cp_dn_a"][pump.NOMINAL_TRIM]) / 2 * 1e6,
        "window_early_ps": fit["window_early_s"] * 1e12,
        "window_late_ps": fit["window_late_s"] * 1e12,
        "ring_supply_sens": fit["ring_supply_sens"],
    }


def calibration_log(fit):
    """Log lines of the lock-point gap with the gear off and on, and of the trim's table."""
    offset = fit["bbpd_offset_s"]
    trim = pump.trim_figures(fit["trim_shift_s"])
    return [
        f"lock-point gap (pfd_offset_s - bbpd_offset_s): gear off {(fit['pfd_offset_s'] - offset) * 1e12:.3f} ps, "
        f"gear on {(fit['pfd_offset_gear_s'] - offset) * 1e12:.3f} ps",
        f"lock trim: step {trim['step_128'] * 1e12:.4f} ps at code {pump.TRIM_CENTRE}, smallest "
        f"{trim['step_min'] * 1e12:.4f} ps, largest {trim['step_max'] * 1e12:.4f} ps, range "
        f"{trim['low'] * 1e12:.3f} ps at code 0 and {trim['high'] * 1e12:+.3f} ps at code {pump.TRIM_CODES - 1}, "
        + ("monotonic" if trim["monotonic"] else "not monotonic"),
    ]


# model runs

def worst(values, key):
    """Entry of largest value under key, with its name: (name, value)."""
    if not values:
        raise measure.MeasureError("no runs to take a worst from")
    name = max(values, key=lambda item: values[item][key])
    return name, values[name][key]


def model_rows(fit_path, workdir, corner_name):
    """Lock, transfer, supply and spur figures of the model on one fit.

    Returns (rows, log lines, failures). Runs with assertion errors go on, and their errors
    are logged and counted as a row. A lock, transfer, ripple or spur run that gives no
    figure (no lock before its stop) is listed, and the rows that it feeds are left out, so
    that they have no value at this corner. The other rows stand.
    """
    workdir = Path(workdir).resolve()
    rnm.build(workdir)
    log, errors, failures = [], [], []
    source = f"model at {corner_name}"

    lock = {}
    for name, nf in LOCK_NF.items():
        scenario = rnm.Scenario(name=f"lock_{name.replace('/', '_')}", nf=nf, stop=LOCK_STOP, quiet=True)
        trace = rnm.run(workdir, fit_path, scenario, check=False)
        errors += [f"{scenario.name}: {error}" for error in trace.errors]
        try:
            lock[name] = rnm.lock_figures(trace)
        except measure.MeasureError as error:
            failures.append(f"{source}, lock from reset, N.f = {name}, stop {LOCK_STOP * 1e6:g} us: {error}")
            continue
        log.append(f"{source}, lock from reset with the preset DTC gain, N.f = {name}: " + ", ".join(
            f"{key} {value:.4g}" for key, value in lock[name].items()))

    transfer = {}
    for nf in (TRANSFER_NF,) + TRANSFER_CHECK_NF:
        try:
            gains = rnm.transfer_sweep(workdir, fit_path, nf, errors=errors)
            transfer[nf] = dict(zip(("bandwidth_hz", "peaking_db"),
                                    rnm.bandwidth_and_peaking(rnm.TRANSFER_HZ, gains)))
        except measure.MeasureError as error:
            failures.append(f"{source}, closed-loop phase transfer, N.f = {nf:g}: {error}")
            continue
        log.append(f"{source}, closed-loop phase transfer, N.f = {nf:g}: bandwidth "
                   f"{transfer[nf]['bandwidth_hz'] / 1e6:.3f} MHz, peaking {transfer[nf]['peaking_db']:.3f} dB")

    # The ring's share of the ripple peaks near the loop's crossover, so the sweep also runs there.
    crossover = budget.loop_from_fit(read_fit(fit_path), TRANSFER_NF).crossover_hz()
    ripple_hz = tuple(sorted(rnm.SUPPLY_HZ + (crossover,)))
    try:
        ripple = rnm.supply_sweep(workdir, fit_path, TRANSFER_NF, frequencies=ripple_hz, errors=errors)
    except measure.MeasureError as error:
        failures.append(f"{source}, {rnm.SUPPLY_AMPLITUDE * 1e3:g} mV supply ripple, N.f = {TRANSFER_NF:g}: {error}")
        ripple = None
    if ripple is not None:
        log.append(f"{source}, {rnm.SUPPLY_AMPLITUDE * 1e3:g} mV supply ripple, N.f = {TRANSFER_NF:g}, "
                   f"loop crossover {crossover / 1e6:.3f} MHz: " + ", ".join(
                       f"{frequency / 1e6:.4g} MHz {jitter * 1e12:.2f} ps"
                       for frequency, jitter in zip(ripple_hz, ripple)))

    spurs = {}
    for name, nf in SPUR_NF.items():
        try:
            spurs[name] = rnm.spur_run(workdir, fit_path, nf, f"spur_{name.replace('/', '_')}", errors)
        except measure.MeasureError as error:
            failures.append(f"{source}, spur run, N.f = {name}: {error}")
            continue
        log.append(f"{source}, spur after LMS convergence, N.f = {name}: {spurs[name]['spur_dbc']:.2f} dBc "
                   f"at {spurs[name]['spur_mhz']:.3f} MHz")

    rows = {}
    if len(lock) == len(LOCK_NF):
        for key, row in (("lock_time_us", "lock_time_us"), ("freq_error_ppm", "lock_freq_error_ppm"),
                         ("phase_error_ps", "lock_phase_error_ps")):
            name, value = worst(lock, key)
            rows[row] = value
            log.append(f"{row} = {value:.4g} from the {source}, worst at N.f = {name}")
    # The rows stand at N.f = 12.8; the span over the other N.f is logged when every sweep ran.
    if TRANSFER_NF in transfer:
        rows["bandwidth_mhz"] = transfer[TRANSFER_NF]["bandwidth_hz"] / 1e6
        rows["peaking_db"] = transfer[TRANSFER_NF]["peaking_db"]
    if len(transfer) == 1 + len(TRANSFER_CHECK_NF):
        narrowest = min(transfer, key=lambda nf: transfer[nf]["bandwidth_hz"])
        widest = max(transfer, key=lambda nf: transfer[nf]["bandwidth_hz"])
        peakiest = max(transfer, key=lambda nf: transfer[nf]["peaking_db"])
        log.append(f"bandwidth_mhz and peaking_db from the {source}, N.f = {TRANSFER_NF:g}; over N.f = "
                   f"{', '.join(f'{nf:g}' for nf in transfer)} the bandwidth spans "
                   f"{transfer[narrowest]['bandwidth_hz'] / 1e6:.3f} to "
                   f"{transfer[widest]['bandwidth_hz'] / 1e6:.3f} MHz "
                   f"and the worst peaking is {transfer[peakiest]['peaking_db']:.3f} dB at N.f = {peakiest:g}")
    if ripple is not None:
        rows["supply_jitter_pp_ps"] = float(np.max(ripple)) * 1e12
        log.append(f"supply_jitter_pp_ps = {rows['supply_jitter_pp_ps']:.4g} from the {source}, "
                   f"N.f = {TRANSFER_NF:g}, worst at {ripple_hz[int(np.argmax(ripple))] / 1e6:.4g} MHz")
    if len(spurs) == len(SPUR_NF):
        name, value = worst(spurs, "spur_dbc")
        rows["spur_dbc"] = value
        log.append(f"spur_dbc = {value:.4g} from the {source}, worst at N.f = {name}")
    rows["assertion_errors"] = len(errors)
    log += [f"{source}, assertion: {error}" for error in errors]
    return rows, log, failures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="block fit on transistors, then the real-number model's rows")
    parser.add_argument("--fit-only", metavar="PATH", help="write the fit to PATH and stop")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    args = parser.parse_args(argv)

    corner = bench.Corner()
    folder = bench.run_folder("model", corner)
    includes_text = bench.includes(corner, bench.PARENTS)
    started = time.time()
    if args.fit_only:
        fit = characterise(corner, includes_text, folder / "fit", args.jobs)
        fit.pop("measured")
        spice_cpu = cpu_seconds()
        write_fit(fit, args.fit_only, fit_header(corner, includes_text, spice_cpu))
        print(f"model bench at {corner}: fit written to {args.fit_only}, {spice_cpu / 60:.1f} CPU min of ngspice, "
              f"{(time.time() - started) / 60:.1f} min wall with {args.jobs} at once", file=sys.stderr)
        return 0

    fit_path, source = corner_fit(corner, includes_text, folder, args.jobs)
    fit = read_fit(fit_path)
    print(f"model bench at {corner}: {source}", file=sys.stderr)

    for line in calibration_log(fit):
        print(f"model bench at {corner.name}: {line}", file=sys.stderr)
    for name, value in fitted_figures(fit).items():
        print(f"{name} = {value:.4g}")
    rows, log, failures = model_rows(fit_path, folder / "rnm", corner.name)
    for line in log:
        print(line, file=sys.stderr)
    for name, value in rows.items():
        shown = abs(value) if name in ("lock_freq_error_ppm", "lock_phase_error_ps") else value
        print(f"{name} = {shown:.4g}")
    print(f"model bench at {corner}: {cpu_seconds() / 60:.1f} CPU min in all, "
          f"{(time.time() - started) / 60:.1f} min wall", file=sys.stderr)
    # A loop that does not lock is a figure that misses, not a simulation that failed: its
    # group's rows are left out and have no value, and the rows that were measured stand.
    for failure in failures:
        print(f"model bench: rows left out, {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "model", FitError, rnm.ModelError, rnm.TraceError, dtc.DtcError, cosim.CosimError,
                  budget.BudgetError)
