"""Noise of the blocks around the ring, as sources for the jitter budget."""

import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from nutiq import bench, dtc, measure, model, pump, spice
from nutiq.budget import Source

REF_HZ = 250e6
OFFSETS_HZ = np.array([1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8, 1.25e8])
SWEEP = "dec 5 1e4 1e11"
WHITE_FROM_HZ = 1e9       # above every flicker corner met here; the white floor is read from here up
MAX_STEP = 1e-12
EDGE_SPAN = 1.5e-9        # every node of an edge path crosses within this of the input edge
TARGETS_HZ = (2.4e9, 3.2e9, 4.0e9)
BAND = 16                 # static load of the ring in the bias deck, the logic's reset band

# rough figures printed beside the sources
LOWPASS_HZ = 10e6
KVCO_HZ_PER_V = 1.6e9
F_OUT_HZ = 3.2e9


class NoiseError(measure.MeasureError):
    pass


# run output

def read_raw(path):
    """Vectors of the first plot of an ASCII rawfile, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing rawfile {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        header = {}
        row = 0
        while not lines[row].startswith("Variables:"):
            key, _, value = lines[row].partition(":")
            header[key.strip()] = value.strip()
            row += 1
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names = [lines[row + 1 + k].split()[1] for k in range(count)]
        row += 1 + count
        if not lines[row].startswith("Values:"):
            raise ValueError("no Values line")
        words = " ".join(lines[row + 1:]).split()
        values = []
        for point in range(points):
            entry = words[point * (count + 1):(point + 1) * (count + 1)]
            if len(entry) != count + 1 or int(entry[0]) != point:
                raise ValueError(f"point {point} is cut short or out of order")
            values.append([float(word) for word in entry[1:]])
    except (IndexError, KeyError, ValueError) as error:
        raise NoiseError(f"garbled rawfile {path}: {error}") from None
    data = np.array(values, dtype=float).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def noise_spectrum(vectors):
    """Frequencies and output noise PSD (squared units per Hz), checked against the device sum.

    Returns (f, psd, contributions), contributions a dict device -> PSD. A device whose own sum
    is not finite, or a total that is not the sum of the devices, fails: ngspice reports each
    density as a root, so a negative contribution shows as one of the two.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"noise output has no {name}")
    f = vectors["frequency"]
    psd = vectors["onoise_spectrum"] ** 2
    if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("noise frequencies must be positive and ascending")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise NoiseError("output noise must be finite and positive")

    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    contributions = {name: vectors["onoise_" + name] ** 2 for name in devices}
    if not contributions:
        raise NoiseError("noise output lists no device contributions")
    bad = [name for name, value in contributions.items() if not np.all(np.isfinite(value))]
    if bad:
        raise NoiseError(f"non-finite noise from {', '.join(bad)}")
    total = sum(contributions.values())
    if np.max(np.abs(total / psd - 1)) > 1e-3:
        raise NoiseError("output noise differs from the sum of the devices, a contribution is negative")
    return f, psd, contributions


def dominant(contributions, f, at_hz):
    """Device with the largest contribution at the point nearest at_hz, and its share."""
    if not contributions:
        raise NoiseError("no device contributions")
    index = int(np.argmin(np.abs(np.log(f / at_hz))))
    total = sum(value[index] for value in contributions.values())
    name = max(contributions, key=lambda device: contributions[device][index])
    return name, float(contributions[name][index] / total)


# conversions

def white_floor(f, psd, white_from=WHITE_FROM_HZ):
    """White part of a PSD: its lowest value at or above white_from."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    high = f >= white_from
    if f.shape != psd.shape or not np.any(high):
        raise NoiseError(f"PSD needs points at or above {white_from:.3g} Hz")
    return float(np.min(psd[high]))


def at_offsets(f, psd, offsets=OFFSETS_HZ):
    """PSD interpolated log-log at the offsets, which must lie inside the sweep."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if np.min(offsets) < f[0] * (1 - 1e-9) or np.max(offsets) > f[-1] * (1 + 1e-9):
        raise NoiseError("offsets lie outside the noise sweep")
    if np.any(psd <= 0):
        raise NoiseError("PSD must be positive to interpolate")
    return np.exp(np.interp(np.log(offsets), np.log(f), np.log(psd)))


def ramp_voltage_psd(f, current_psd, window_s, capacitance_f, f_ref=REF_HZ, conductance_s=0.0):
    """Noise voltage that a node collects on its capacitance while it ramps to the threshold.

    The current noise is integrated over the ramp, window_s long, with the node's own conductance
    as a leak (tau = C / g), and sampled once a reference cycle. Without a leak the white part
    aliases into the reference band as S_w T / (C^2 f_ref) and the flicker part, slow against the
    ramp, comes through as (T / C)^2 S_fl. A node that tracks a slow input (tau well below T)
    settles at S_w tau / (2 C^2 f_ref) and S_fl / g^2 instead.
    """
    current_psd = np.asarray(current_psd, dtype=float)
    if window_s <= 0 or capacitance_f <= 0 or f_ref <= 0 or conductance_s < 0:
        raise NoiseError("window, capacitance and reference frequency must be positive, conductance not negative")
    white = white_floor(f, current_psd)
    if conductance_s > 0:
        tau = capacitance_f / conductance_s
        slow = tau * -np.expm1(-window_s / tau)
        fast = tau * -np.expm1(-2 * window_s / tau) / 2
    else:
        slow = fast = window_s
    flicker = np.maximum(current_psd - white, 0.0)
    return (slow / capacitance_f) ** 2 * flicker + fast * white / (capacitance_f ** 2 * f_ref)


def timing_psd(voltage_psd, slew_v_per_s):
    """Timing PSD of a crossing from the noise voltage at the threshold and the slew there."""
    if not np.isfinite(slew_v_per_s) or slew_v_per_s == 0:
        raise NoiseError(f"slew {slew_v_per_s!r} V/s cannot convert noise to timing")
    return np.asarray(voltage_psd, dtype=float) / slew_v_per_s ** 2


def gated_current_psd(f, current_psd, on_time_s, f_ref=REF_HZ):
    """Current noise passed only during an on-time each reference cycle.

    With duty d = on_time f_ref, slow (flicker) noise is scaled by d^2 and white noise, which
    the gating aliases, by d.
    """
    duty = on_time_s * f_ref
    if not 0 < duty <= 1:
        raise NoiseError(f"on-time {on_time_s!r} s is not a duty between 0 and 1")
    current_psd = np.asarray(current_psd, dtype=float)
    white = white_floor(f, current_psd)
    return duty ** 2 * np.maximum(current_psd - white, 0.0) + duty * white


def pump_timing_psd(gated_psd, icp_a, f_ref=REF_HZ):
    """Input timing PSD of pump current noise, S_i / (Icp f_ref)^2."""
    if not icp_a > 0 or not f_ref > 0:
        raise NoiseError("pump current and reference frequency must be positive")
    return np.asarray(gated_psd, dtype=float) / (icp_a * f_ref) ** 2


def dtc_quantisation_source(lsb_s, f_ref_hz=REF_HZ):
    """LSB^2/12 spread white over the reference Nyquist band, single-sided."""
    if not lsb_s > 0 or not f_ref_hz > 0:
        raise NoiseError("LSB and reference frequency must be positive")
    return Source("DTC quantisation", "reference", [OFFSETS_HZ[0]], [lsb_s ** 2 / (6 * f_ref_hz)])


def lowpass_jitter_s(source, corner_hz=LOWPASS_HZ, kvco_hz_per_v=KVCO_HZ_PER_V, f_out_hz=F_OUT_HZ,
                     f_low=1e4, f_high=125e6):
    """Rough rms output jitter of a source through an ideal first-order loop.

    A reference source passes the low-pass and a control source the matching high-pass;
    the budget does this properly with the fitted loop.
    """
    f = np.logspace(np.log10(f_low), np.log10(f_high), 2000)
    low = 1 / (1 + (f / corner_hz) ** 2)
    if source.kind == "reference":
        variance = np.trapezoid(source.at(f) * low, f)
    elif source.kind == "control":
        phase = (kvco_hz_per_v / f) ** 2 * source.at(f) * (1 - low)
        variance = np.trapezoid(phase, f) / (2 * np.pi * f_out_hz) ** 2
    else:
        raise NoiseError(f"no rough figure for a {source.kind} source")
    return float(np.sqrt(variance))


# edge paths

def source_name(node):
    return "Vf_" + re.sub(r"\W", "_", node)


def crossing(t, v, level, edge, after, before):
    """Time of the first crossing of level in (after, before)."""
    times = measure.crossings(t, v, level, edge)
    times = times[(times > after) & (times < before)]
    if times.size == 0:
        raise NoiseError(f"no {edge} crossing between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return float(times[0])


def slope(t, v, at):
    """dv/dt of a sampled waveform at time at, from the samples on either side."""
    index = int(np.clip(np.searchsorted(t, at), 1, t.size - 1))
    return float((v[index] - v[index - 1]) / (t[index] - t[index - 1]))


def edge_points(wave, path, forced, vdd, start):
    """Threshold, crossing, slew and the forced nodes' voltages for each node of an edge path.

    path is a list of (node, edge) in the order the edge passes them, each crossing half the
    supply within EDGE_SPAN of start. A node is timed at half the supply, unless the next
    node crosses first (a detector whose threshold lies off the middle, on a slow ramp). Its
    threshold is then its voltage when the next node crosses.
    """
    t = wave["time"]
    halves = [crossing(t, wave[node], vdd / 2, edge, start, start + EDGE_SPAN) for node, edge in path]
    points = []
    for index, (node, edge) in enumerate(path):
        v = wave[node]
        at = halves[index]
        if index + 1 < len(path) and halves[index + 1] < at:
            at = halves[index + 1]
        level = float(np.interp(at, t, v))
        if not 0.1 * vdd < level < 0.9 * vdd:
            raise NoiseError(f"{node} is at {level:.3f} V when the next stage switches, outside its edge")
        voltages = {name: float(np.interp(at, t, wave[name])) for name in forced}
        hints = {name: float(np.interp(at, t, value)) for name, value in wave.items()
                 if name != "time" and "#" not in name and name not in voltages}
        voltages[node] = level
        rail = 0.0 if edge == "rise" else vdd
        points.append({"node": node, "edge": edge, "time": at, "level": level, "slew": slope(t, v, at),
                       "swing": abs(level - rail), "voltages": voltages, "hints": hints})
    return points


def held_noise_deck(title, body, voltages, held, hints=None):
    """DC deck with the nodes at their voltages, the held one through a source whose current is sensed.

    The held node's noise current is read as a voltage through a 1-ohm CCVS, which is noiseless.
    hints are the other nodes' transient voltages, given as nodesets because at ff the latches
    of the sampler and the window found no operating point on their own.
    """
    forcing = "".join(f"{source_name(node)} {node} 0 dc {value:.6f}\n"
                      for node, value in voltages.items() if node != held)
    forcing += "".join(f".nodeset v({node})={value:.6f}\n" for node, value in (hints or {}).items())
    hold = source_name(held)
    return (
        f"* {title}\n{body}{forcing}{hold} {held} 0 dc {voltages[held]:.6f} ac 1\n"
        f"Hsense sense 0 {hold} 1\n"
        ".option sparse rshunt=1e10\n"
        ".control\nset filetype=ascii\nop\n"
        f"print i({hold.lower()})\n"
        f"noise v(sense) {hold} {SWEEP} 1\n"
        "setplot noise1\nwrite noise.raw\n.endc\n.end\n"
    )


def check_sparse(log):
    """.noise is wrong under KLU, so each analysis must report the sparse solver."""
    solvers = re.findall(r"Using (\S+) .*as Direct Linear Solver", log)
    if not solvers or any(solver.upper() != "SPARSE" for solver in solvers):
        raise NoiseError(f"noise run used {solvers or 'no reported'} solver, not SPARSE")


def held_node_noise(deck, held, folder):
    """One held deck's DC current into the node, its conductance, and its noise current PSD.

    The held source carries the AC input, so the noise run's gain is the node's admittance, and
    at the lowest frequency that is its conductance.
    """
    log = spice.run(deck, folder, "noise")
    check_sparse(log)
    probe = f"i({source_name(held).lower()})"
    current = spice.read_values(log, [probe])[probe]
    vectors = read_raw(Path(folder) / "noise.raw")
    f, psd, contributions = noise_spectrum(vectors)
    if "inoise_spectrum" not in vectors or not vectors["inoise_spectrum"][0] > 0:
        raise NoiseError(f"no input noise to read the conductance of {held}")
    conductance = float(vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0])
    return current, conductance, f, psd, contributions


def edge_timing(point, current, conductance, f, psd, f_ref=REF_HZ):
    """Timing PSD of one node's crossing from its held noise current.

    The node's capacitance is its charging current over the transient's slew, and its ramp
    runs from the rail to the threshold at that slew.
    """
    slew = point["slew"]
    if np.sign(current) != np.sign(slew):
        raise NoiseError(f"{point['node']}: held current {current:.3g} A against a {point['edge']} edge")
    capacitance = current / slew
    window = point["swing"] / abs(slew)
    voltage = ramp_voltage_psd(f, psd, window, capacitance, f_ref, conductance)
    return timing_psd(voltage, slew), capacitance, window


def edge_source(name, body, tran_tail, paths, forced, corner, folder, start, noise_body=None):
    """Reference source of edges through their paths: each node's held noise, summed.

    start is the time of the input edge, or a function that finds it in the transient.
    """
    folder = Path(folder)
    spice.run(f"* {name} edge\n{body}{tran_tail}"
              ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
              "wrdata wave.txt all\n.endc\n.end\n", folder / "tran", "tran")
    wave = spice.read_wrdata(folder / "tran" / "wave.txt")
    at = start(wave) if callable(start) else start
    points = [point for path in paths for point in edge_points(wave, path, forced, corner.vdd, at)]

    total = 0.0
    for index, point in enumerate(points):
        deck = held_noise_deck(f"{name} noise at {point['node']}", noise_body or body, point["voltages"],
                               point["node"], point["hints"])
        current, conductance, f, psd, contributions = held_node_noise(deck, point["node"], folder / f"node{index}")
        psd_t, capacitance, window = edge_timing(point, current, conductance, f, psd)
        total = total + psd_t
        point.update(current=current, conductance=conductance, capacitance=capacitance, window=window,
                     psd_s2=at_offsets(f, psd_t), dominant=dominant(contributions, f, 1e6))
    return Source(name, "reference", OFFSETS_HZ, at_offsets(f, total)), points


# blocks

def tran_options(stop):
    return (".option method=trap rshunt=1e10\n"
            f".tran {MAX_STEP:.1e} {spice.stop_time(stop, MAX_STEP):.10e} 0 {MAX_STEP:.1e}\n")


def dtc_source(includes_text, corner, folder, code=dtc.MID_CODE, range_bit=0, details=False):
    """DTC delay noise at one code, from the input buffer to the output inverter.

    Each node of the edge path is held at the threshold with the nodes that drive its gates
    at their voltages at that crossing, and its noise current is integrated over its ramp and
    divided by the slew (noise voltage at the threshold over the slew). The detector's output
    node carries most of it, because the slow ramp keeps the detector long between its rails.
    """
    body = (includes_text + ".param supply_step=0\n" + (bench.ROOT / "benches" / "dtc_load.sp").read_text()
            + dtc.sources((code, code), range_bit, corner.vdd))
    path = [("xdtc.n1", "fall"), ("xdtc.x", "rise"), ("xdtc.n3", "fall"), ("dout", "rise")]
    forced = ["din"] + [node for node, _ in path]
    second_edge = dtc.START + dtc.PERIOD
    source, points = edge_source("DTC", body, tran_options(dtc.START + 1.5 * dtc.PERIOD), [path], forced,
                                 corner, folder, second_edge)
    return (source, points) if details else source


def divider_source(includes_text, corner, folder, details=False):
    """MMD output edge noise, from the clock through the TSPC first cell and the output latch.

    The conversion is the one of dtc_source. Only the path that times the edge counts, since the
    other cells choose which clock edge passes and not when.
    """
    body = (includes_text + (bench.ROOT / "benches" / "divider_load.sp").read_text()
            + f"Vclk sclk 0 sin({corner.vdd / 2:g} {corner.vdd / 2 + 0.05:g} {model.DIV_INPUT_HZ:.4e} 0 0 -90)\n"
            + "".join(f"Vs{bit} s{bit} 0 {corner.vdd if (model.DIV_RATIO >> bit) & 1 else 0:g}\n"
                      for bit in range(5)))
    path = [("xmmd.x1.b1", "fall"), ("xmmd.m1", "rise"), ("xmmd.qsb", "fall"), ("div", "rise")]
    forced = ["clk", "xmmd.o1", "xmmd.m2", "xmmd.x1.b1", "xmmd.m1", "xmmd.qs", "xmmd.qsb", "div"]

    # the supply ramp that starts the dynamic latches would leave the DC deck unpowered
    supply = re.compile(r"^Vsupply vdd 0 pwl\(.*\)$", re.MULTILINE)
    if len(supply.findall(body)) != 1:
        raise NoiseError("divider bench body has no single supply ramp to replace")
    noise_body = supply.sub("Vsupply vdd 0 {vdd}", body)

    cycle = model.DIV_RATIO / model.DIV_INPUT_HZ
    wave_start = 0.3e-9 + 1.5 * cycle
    tail = (".option method=trap rshunt=1e9 gmin=1e-13 abstol=1e-11\n"
            f".tran {MAX_STEP:.1e} {spice.stop_time(wave_start + cycle, MAX_STEP):.10e} 0 {MAX_STEP:.1e} uic\n")

    def clock_edge(wave):
        """The clock edge that the second output edge follows; the first is the divider's start-up."""
        level = corner.vdd / 2
        output = crossing(wave["time"], wave["div"], level, "rise", wave_start, wave_start + cycle)
        clock = measure.crossings(wave["time"], wave["clk"], level, "rise")
        clock = clock[clock < output]
        if clock.size == 0:
            raise NoiseError("no clock edge ahead of the divider output edge")
        return clock[-1]

    source, points = edge_source("divider", body, tail, [path], forced, corner, folder, clock_edge, noise_body)
    return (source, points) if details else source


def pfd_body(includes_text, corner, first, period):
    ref = pump.clock_pwl([first, first + period], period)
    return f"""{includes_text}Vdd vdd 0 {{vdd}}
Vdrv vdd_drv 0 {{vdd}}
Vt1 t1 0 0
Vt0 t0 0 {{vdd}}
Vref refs 0 pwl({ref})
Vfb fbs 0 pwl({ref})
{pump.driver('dr', 'refs', 'ref')}{pump.driver('df', 'fbs', 'fb')}
{pump.trim_word(pump.TRIM_CENTRE, "lt")}Xtrim ref fb pref pfb lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0 vdd 0 lock_trim
Xpfd pref pfb up dn vdd 0 pfd
Xbb ref fb late vdd 0 bbpd
Xwin ref fb in_window vdd 0 lock_window
Cbb late 0 {{3f*cap_scale}}
Cwin in_window 0 {{3f*cap_scale}}
Xcp up dn vctrl ibias 0 t1 t0 vdd 0 charge_pump
Xbias ibias vpreset vdd 0 bias
Vctrl vctrl 0 {corner.vpreset:g}
"""


def pfd_source(includes_text, corner, folder, details=False):
    """PFD timing noise in lock, UP and DN paths from the lock trim's inputs up to the pump's
    steering switch gates, the trim at its preset code.

    The conversion is the one of dtc_source. The reset ends both pulses together, so its noise
    moves no charge and is left out. The sampler and the lock window load ref and fb as in the loop.
    """
    first, period = 0.5e-9, pump.PERIOD
    body = pfd_body(includes_text, corner, first, period)
    paths = [
        [("xtrim.ra", "fall"), ("xtrim.rx", "rise"), ("xtrim.rs", "fall"), ("pref", "rise"),
         ("xpfd.ry", "fall"), ("up", "rise"), ("xcp.upb", "fall")],
        [("xtrim.fa", "fall"), ("xtrim.fx", "rise"), ("xtrim.fs", "fall"), ("pfb", "rise"),
         ("xpfd.fy", "fall"), ("dn", "rise"), ("xcp.dnd", "rise")],
    ]
    forced = ["ref", "fb", "xtrim.ra", "xtrim.rx", "xtrim.rs", "pref", "xtrim.fa", "xtrim.fx", "xtrim.fs", "pfb",
              "xpfd.rx", "xpfd.ry", "up", "xpfd.fx", "xpfd.fy", "dn", "xpfd.rst",
              "xcp.upb", "xcp.upd", "xcp.dnb", "xcp.dnd"]
    # Newton finds none of the PFD's idle states at ff without a hint, as in the pump bench.
    tail = ".ic v(up)=0 v(dn)=0\n" + tran_options(first + period + 0.5e-9)
    source, points = edge_source("PFD", body, tail, paths, forced, corner, folder, first + period)
    return (source, points) if details else source


def pump_source(includes_text, corner, folder, icp_a, details=False):
    """Pump current noise with UP and DN on, passed only during the reset pulse.

    The output is held at vpreset, trim 01, gear off, with the bias block's reference. The
    on-time is the reset pulse of the pump bench's transient in lock.
    """
    folder = Path(folder)
    _, _, on_time = pump.run_tran(corner, folder / "tran", includes_text)
    body = f"""{includes_text}Vdd vdd 0 {{vdd}}
Vup up 0 {{vdd}}
Vdn dn 0 {{vdd}}
Vgear gear 0 0
Vt1 t1 0 0
Vt0 t0 0 {{vdd}}
Xbias ibias vpreset vdd 0 bias
Xcp up dn out ibias gear t1 t0 vdd 0 charge_pump
"""
    deck = held_noise_deck("pump current noise, UP and DN on", body, {"out": corner.vpreset}, "out")
    current, _, f, psd, contributions = held_node_noise(deck, "out", folder / "noise")
    gated = gated_current_psd(f, psd, on_time)
    source = Source("pump", "reference", OFFSETS_HZ, at_offsets(f, pump_timing_psd(gated, icp_a)))
    info = {"on_time": on_time, "mismatch_a": current, "current_psd": at_offsets(f, psd),
            "dominant": dominant(contributions, f, 1e6)}
    return (source, info) if details else source


def bias_source(includes_text, corner, folder, details=False):
    """Ring bias and V2I noise at vtail, referred to vctrl through the V2I's own gain.

    vctrl sits at vpreset and the ring loads vtail and vbp. Noise on vbp, which moves the
    swing rather than the tail current, is not included.
    """
    bits = "".join(f"Vb{bit} b{bit} 0 {corner.vdd if (BAND >> bit) & 1 else 0:g}\n" for bit in range(5))
    deck = f"""* ring bias noise referred to vctrl
{includes_text}Vdd vdd 0 {{vdd}}
Vctl vctrl 0 dc {corner.vpreset:g} ac 1
{bits}Xring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b4 b3 b2 b1 b0 0 vdd 0 ring
.option sparse rshunt=1e10
.control
set filetype=ascii
op
noise v(xring.vtail) vctl {SWEEP} 1
setplot noise1
write noise.raw
.endc
.end
"""
    folder = Path(folder)
    log = spice.run(deck, folder, "noise")
    check_sparse(log)
    vectors = read_raw(folder / "noise.raw")
    f, psd, contributions = noise_spectrum(vectors)
    if "inoise_spectrum" not in vectors:
        raise NoiseError("bias noise output has no inoise_spectrum")
    referred = vectors["inoise_spectrum"] ** 2
    gain = np.sqrt(psd / referred)
    if not np.all(np.isfinite(referred)) or gain[0] < 1e-3:
        raise NoiseError(f"vctrl hardly reaches vtail (gain {gain[0]:.3g}), noise cannot be referred")
    source = Source("bias", "control", OFFSETS_HZ, at_offsets(f, referred))
    info = {"gain": float(gain[0]), "dominant": dominant(contributions, f, 1e6)}
    return (source, info) if details else source


def loop_parameters(includes_text, corner, folder):
    """Pump current at trim 01, filter R, C1 and C2 at the corner, and the DTC LSB of the range used.

    dtc_lsb_s and dtc_range are dicts by target output frequency in Hz. The logic moves to the
    long range when the short one cannot span the output period.
    """
    folder = Path(folder)
    fixed, _ = pump.run_dc(corner, folder / "pump_dc", includes_text)
    icp = (fixed["cp_up_a"][pump.NOMINAL_TRIM] + fixed["cp_dn_a"][pump.NOMINAL_TRIM]) / 2
    filter_fit = model.filter_values(model.subckt_text("loop_filter", model.included_texts(includes_text)),
                                     corner.res_scale, corner.cap_scale)
    lsb = {}
    for range_bit in (0, 1):
        delays = dtc.measure_range(includes_text, (0, 255), range_bit, corner, folder / f"dtc{range_bit}", "lsb")
        lsb[range_bit] = (delays[1] - delays[0]) / 255
        if lsb[range_bit] <= 0:
            raise NoiseError(f"DTC delay does not rise with the code in range {range_bit}")
    ranges = {}
    for target in TARGETS_HZ:
        ranges[target] = 0 if 255 * lsb[0] >= 1 / target else 1
        if 255 * lsb[ranges[target]] < 1 / target:
            raise NoiseError(f"DTC spans {255 * lsb[1] * 1e12:.1f} ps, short of the {1e12 / target:.1f} ps period")
    return {
        "icp_a": float(icp),
        "r_ohm": filter_fit["filter_r_ohm"],
        "c1_f": filter_fit["filter_c1_f"],
        "c2_f": filter_fit["filter_c2_f"],
        "dtc_lsb_s": {target: float(lsb[ranges[target]]) for target in TARGETS_HZ},
        "dtc_range": ranges,
    }


# bench

def describe(name, info):
    """Lines on what set a source: each edge node, or the pump's and the bias's own figures."""
    if isinstance(info, list):
        for point in info:
            device, share = point["dominant"]
            yield (f"{name} {point['node']} {point['edge']} at {point['level']:.3f} V: "
                   f"slew {point['slew'] / 1e9:+.2f} mV/ps, {point['current'] * 1e6:+.2f} uA, "
                   f"{point['capacitance'] * 1e15:.2f} fF, ramp {point['window'] * 1e12:.1f} ps, "
                   f"tau {point['capacitance'] / point['conductance'] * 1e12:.1f} ps, "
                   f"{point['psd_s2'][2]:.3g} and {point['psd_s2'][6]:.3g} s^2/Hz at 100 kHz and 10 MHz, "
                   f"{device} {share * 100:.0f} % at 1 MHz")
    else:
        device, share = info.pop("dominant")
        figures = ", ".join(f"{key} {np.array2string(np.asarray(value), precision=3)}" for key, value in info.items())
        yield f"{name}: {figures}, {device} {share * 100:.0f} % at 1 MHz"


def label(hz):
    """2.4e9 -> 2g4"""
    return f"{hz / 1e9:.1f}".replace(".", "g")


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nutiq.noise")
    parser.add_argument("--code", type=int, default=dtc.MID_CODE,
                        help="DTC code of the delay noise run, in the range used at 3.2 GHz")
    args = parser.parse_args(argv)

    corner = bench.Corner()
    folder = bench.run_folder("noise", corner)
    includes_text = bench.includes(corner, parents=("ring", "mmd"))
    wall = time.monotonic()

    start = cpu_seconds()
    loop = loop_parameters(includes_text, corner, folder / "loop")
    cpu = {"loop": cpu_seconds() - start}
    runs = {
        "dtc": lambda: dtc_source(includes_text, corner, folder / "dtc", args.code, loop["dtc_range"][F_OUT_HZ],
                                  details=True),
        "divider": lambda: divider_source(includes_text, corner, folder / "divider", details=True),
        "pfd": lambda: pfd_source(includes_text, corner, folder / "pfd", details=True),
        "pump": lambda: pump_source(includes_text, corner, folder / "pump", loop["icp_a"], details=True),
        "bias": lambda: bias_source(includes_text, corner, folder / "bias", details=True),
    }
    sources = {}
    for name, run in runs.items():
        start = cpu_seconds()
        sources[name], info = run()
        cpu[name] = cpu_seconds() - start
        for line in describe(name, info):
            print(line, file=sys.stderr)
    for target in TARGETS_HZ:
        sources[f"quant_{label(target)}"] = dtc_quantisation_source(loop["dtc_lsb_s"][target])

    print(f"icp_ua = {loop['icp_a'] * 1e6:.4g}")
    print(f"r_kohm = {loop['r_ohm'] / 1e3:.4g}")
    print(f"c1_pf = {loop['c1_f'] * 1e12:.4g}")
    print(f"c2_pf = {loop['c2_f'] * 1e12:.4g}")
    for target in TARGETS_HZ:
        print(f"dtc_lsb_{label(target)}_ps = {loop['dtc_lsb_s'][target] * 1e12:.4g}")
        print(f"dtc_range_{label(target)} = {loop['dtc_range'][target]}")
    for name, source in sources.items():
        unit = "v2_per_hz" if source.kind == "control" else "s2_per_hz"
        print(f"{name}_100k_{unit} = {source.at(1e5):.4g}")
        print(f"{name}_10m_{unit} = {source.at(1e7):.4g}")
        print(f"{name}_lowpass_fs = {lowpass_jitter_s(source) * 1e15:.4g}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"noise corner {corner}, wall {time.monotonic() - wall:.0f} s, ngspice CPU {sum(cpu.values()):.0f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "noise", NoiseError)
