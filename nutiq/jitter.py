"""Jitter bench: the ring's phase noise from kicks and device noise, then the loop's budget.

The ring's phase noise follows A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in
Electrical Oscillators" (IEEE JSSC, 1998): small charge kicks give the impulse sensitivity
function (ISF) in rad/C, and `.noise` on each ring device held at bias points through the cycle
gives its white and flicker current noise there. For every device we add the mean of
(ISF x noise amplitude)^2 for white noise and the square of its mean (the DC term, which sets
1/f^3) for flicker, and divide by (2 pi f)^2 to get the free-running phase PSD.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, budget, measure, model, noise, ring, spice

ROOT = Path(__file__).resolve().parent.parent

REF_HZ = 250e6
TARGETS_HZ = (2.4e9, 3.2e9, 4.0e9)
TARGET_NAMES = {2.4e9: "2g4", 3.2e9: "3g2", 4.0e9: "4g0"}

# band search and Kvco
CALIBRATION_BAND = 16
FREQUENCY_STEPS = 50
KVCO_GUESS_PER_V = 0.45
BAND_STEPS = 4
SECANT_STEPS = 5
FREQUENCY_TOLERANCE = 2e-3

# kick run
STEPS_PER_CYCLE = 200
START_CYCLES = 3
KICK_CYCLES = 1.25
KICKS_OUT = 14
KICKS_TAIL = 6
# About 2 % of a ring node's charge swing. Half of it moved the ISF by 5 % rms at ss and
# 4.0 GHz, where the swing is smallest, and kicks 3 cycles apart agreed within the same.
KICK_CHARGE_C = 1e-15
KICK_STEPS = 2
SETTLE_CYCLES = 0.7
DECAY_CYCLES = (0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6)
RUN_TOLERANCE = 0.02

# bias points and noise frequencies
BIAS_POINTS = 32
NOISE_FREQUENCIES_HZ = np.logspace(3, 9, 25)
WHITE_HZ = 1e9          # flicker of every ring device is under 0.3 % of its white level here (tt)

# probed devices of stage 1, which stand for every stage
STAGE_DEVICES = ("Ninp1", "Ninn1", "Nloadp1", "Nloadn1", "Ntail1")
STAGES = 4
PAIRS = 4

# stage 1's ports as the kick run names them
STAGE_WAVES = {"inp": "v(ph7)", "inn": "v(ph3)", "outp": "v(ph0)", "outn": "v(ph4)", "tail": "v(tail1)",
               "vbp": "v(xring.vbp)", "vtail": "v(xring.vtail)", "vdd": "v(vring)", "vss": None}


class JitterError(RuntimeError):
    pass


# probe cells

def probe_cells(includes_text):
    """Copies of ring_stage and ring that bring stage 1's tail node out as a port."""
    texts = model.included_texts(includes_text)
    stage = model.subckt_text("ring_stage", texts)
    ring_body = model.subckt_text("ring", texts)
    header, _, body = stage.partition("\n")
    stage_text = f".subckt ring_stage_probe{header} tail\n{body}.ends ring_stage_probe\n"

    header, _, body = ring_body.partition("\n")
    pattern = re.compile(r"^(X1\s.*?)\s+ring_stage\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(body)) != 1:
        raise JitterError("ring must hold exactly one X1 ring_stage line")
    body = pattern.sub(r"\1 tail1 ring_stage_probe", body)
    ring_text = f".subckt ring_probe{header} tail1\n{body}.ends ring_probe\n"
    return stage_text + ring_text


def stage_devices(body):
    """The probed devices of a ring_stage body, as {name: (terminals, model and size, repeats)}.

    A name ending in 1 stands for its numbered repeats, which must share its line.
    """
    lines = {}
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper().startswith("N"):
            lines[words[0]] = words
    found = {}
    for name in STAGE_DEVICES:
        if name not in lines or len(lines[name]) < 6:
            raise JitterError(f"ring_stage has no readable {name}")
        words = lines[name]
        terminals = tuple(words[1:5])
        if any(node not in STAGE_WAVES for node in terminals):
            raise JitterError(f"{name} connects to a node the bench does not hold: {terminals}")
        repeats = 1
        if name.endswith("1"):
            stem = name[:-1]
            copies = [words_ for key, words_ in lines.items() if re.fullmatch(rf"{stem}\d+", key)]
            if any(copy[1:] != words[1:] for copy in copies):
                raise JitterError(f"the repeats of {stem} differ")
            repeats = len(copies)
        found[name] = (terminals, " ".join(words[5:]), repeats)
    return found


# kick run

def kick_schedule(hz, start_cycles=START_CYCLES, kick_cycles=KICK_CYCLES, out=KICKS_OUT, tail=KICKS_TAIL):
    """Kicks as [(node, cycles)], in periods from a rise of pair 0, and the runs' stop in s.

    The out kicks spread over one period. The tail runs at twice the ring's frequency, so
    its kicks spread over half a period, every other one moved on by half a period. Each
    slot, kick_cycles after the one before, takes the unused phase that follows it soonest,
    which keeps the kicks close to kick_cycles apart.
    """
    left = [("out", k / out) for k in range(out)]
    left += [("tail", ((k + 0.25) / (2 * tail) + 0.5 * (k % 2)) % 1.0) for k in range(tail)]
    kicks = []
    for index in range(out + tail):
        slot = start_cycles + index * kick_cycles
        node, phase = min(left, key=lambda item: (item[1] - slot) % 1.0)
        left.remove((node, phase))
        kicks.append((node, slot + (phase - slot) % 1.0))
    # two cycles after the last slot, since the kick run's period can be 1 % longer than 1 / hz
    stop = (start_cycles + (out + tail) * kick_cycles + 2) / hz
    return kicks, stop


def kick_times(schedule, rises):
    """Kick start times from the twin's pair 0 rises, so that each kick lands at its phase.

    The schedule is made for the band search's frequency, which at 50 steps a cycle can lie
    1 % above the kick run's. Timed from 1 / hz, the kicks then drift through the cycle and
    bunch at a few phases, so each is placed within its own cycle of the twin instead.
    """
    rises = np.asarray(rises, dtype=float)
    kicks = []
    for node, cycles in schedule:
        whole = int(np.floor(cycles))
        if whole < 0 or whole + 1 >= rises.size:
            raise measure.MeasureError(f"the unkicked run has {rises.size} rises of pair 0, too few for the kicks")
        kicks.append((node, rises[whole] + (cycles - whole) * (rises[whole + 1] - rises[whole])))
    return kicks


def kick_sources(kicks, width, charge=KICK_CHARGE_C):
    """PWL current sources into ph0 and the tail, one triangle of the given charge for each kick."""
    peak = 2 * charge / width
    lines = []
    for node, net in (("out", "ph0"), ("tail", "tail1")):
        points = ["0 0"]
        for name, start in kicks:
            if name == node:
                points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
        lines.append(f"Ikick{node} 0 {net} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


WAVES = ["v(ph0)", "v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)", "v(ph5)", "v(ph6)", "v(ph7)",
         "v(tail1)", "v(xring.vbp)", "v(xring.vtail)", "v(vring)"]


def kick_step(corner, hz):
    """Fixed step of the kick run, STEPS_PER_CYCLE a cycle or the taps' limit."""
    return float(f"{min(1 / (STEPS_PER_CYCLE * hz), ring.max_step_for(corner)):.3e}")


def kick_deck(includes_text, corner, band, vctrl, hz, kicks, stop):
    """The ring bench's loaded ring at one band and vctrl, with the kick sources."""
    body = (ROOT / "benches" / "ring_load.sp").read_text()
    if body.count("\nXring ") != 1:
        raise JitterError("ring_load.sp must hold exactly one Xring line")
    body = re.sub(r"^(Xring .*?) ring\s*$", r"\1 tail1 ring_probe", body, flags=re.MULTILINE)
    step = kick_step(corner, hz)
    stop = spice.stop_time(stop, step)
    return (
        "* ring kicks for the impulse sensitivity\n" + includes_text + probe_cells(includes_text)
        + f".param vsupply={corner.vdd} vctrl_set={vctrl}\n"
        + body + ring.band_sources([(0.0, band)], corner.vdd) + "\n"
        + kick_sources(kicks, KICK_STEPS * 2 * step)
        + "* Newton from zero volts can run the ring bias's reference away, so it starts near its running values.\n"
        + ring.bias_nodesets(corner)
        + f".option method=trap reltol=3e-3 vntol=1e-5 abstol=1e-10 minbreak={ring.MIN_BREAK:g}\n"
        + f".tran {step:.3e} {stop:.10e} 0 {step:.3e}\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        + f"wrdata wave.txt {' '.join(WAVES)}\n.endc\n.end\n"
    )


def pair_crossings(wave):
    """Zero crossings of the four differential pairs, as (times, kinds) sorted by time.

    Kind 2k is pair k rising (ph_k above ph_k+4) and 2k + 1 the same pair falling.
    """
    missing = [name for name in ["time"] + [f"v(ph{k})" for k in range(2 * PAIRS)] if name not in wave]
    if missing:
        raise measure.MeasureError(f"waveforms lack {missing}")
    times, kinds = [], []
    for pair in range(PAIRS):
        difference = wave[f"v(ph{pair})"] - wave[f"v(ph{pair + 4})"]
        for offset, edge in ((0, "rise"), (1, "fall")):
            found = measure.crossings(wave["time"], difference, 0.0, edge)
            times.append(found)
            kinds.append(np.full(found.size, 2 * pair + offset))
    times = np.concatenate(times)
    kinds = np.concatenate(kinds)
    order = np.argsort(times)
    return times[order], kinds[order]


def phase_steps(times, kinds, reference, kick_starts, kick_width, period, start, settle=SETTLE_CYCLES,
                decays=DECAY_CYCLES):
    """Timing step that each kick leaves on the crossings, with the phase of the kick.

    times and kinds are the kicked run's crossings, reference the same crossings of an
    unkicked run with the same start-up, so their difference holds only what the kicks did.
    Each kick adds a step to every crossing after it, and an exponential recovery of the
    ring's amplitude on top, whose time constant (in periods) is the one of decays that
    fits best. Crossings before start and within settle periods after a kick's end are left
    out. Returns (steps in s, kick phases in rad from pair 0's rise); a positive step
    delays the edges.
    """
    times = np.asarray(times, dtype=float)
    kinds = np.asarray(kinds, dtype=int)
    reference = np.asarray(reference, dtype=float)
    kick_starts = np.asarray(kick_starts, dtype=float)
    if times.ndim != 1 or times.shape != kinds.shape or not np.all(np.isfinite(times)):
        raise measure.MeasureError("crossing times are garbled")
    if reference.shape != times.shape or not np.all(np.isfinite(reference)):
        raise measure.MeasureError(f"{reference.size} reference crossings against {times.size} kicked ones")
    if kick_starts.size < 1 or np.any(np.diff(kick_starts) <= 0):
        raise measure.MeasureError("kicks must be given in rising time")
    if period <= 0 or kick_width <= 0:
        raise measure.MeasureError("period and kick width must be positive")
    # The two runs agree until the first kick, and the kicks' steps add up to a few tens of
    # ps, while a crossing paired with the wrong one is off by an eighth of a period.
    difference = times - reference
    if (np.any(np.abs(difference[times < kick_starts[0]]) > period / 100)
            or np.any(np.abs(difference) > period / 4) or np.any(np.abs(np.diff(difference)) > period / 16)):
        raise measure.MeasureError("kicked and reference crossings do not pair up, an edge is missing or extra")

    keep = times >= start
    ends = kick_starts + kick_width
    for begin, end in zip(kick_starts, ends):
        keep &= ~((times > begin) & (times < end + settle * period))
    for k in range(ends.size):
        following = kick_starts[k + 1] if k + 1 < ends.size else np.inf
        inside = np.count_nonzero(keep & (times >= ends[k]) & (times < following))
        if inside < 3:
            raise measure.MeasureError(f"kick {k} leaves {inside} settled crossings before the next")
    if np.count_nonzero(keep & (times < kick_starts[0])) < 2:
        raise measure.MeasureError("too few crossings before the first kick")

    # solved in periods, so that every column is of order one
    t = times[keep]
    target = difference[keep] / period
    after = np.column_stack([np.ones(t.size)] + [(t > end).astype(float) for end in ends])
    best = None
    for decay in decays:
        lag = np.clip((t[:, None] - ends[None, :]) / (decay * period), 0, None)
        matrix = np.column_stack([after, np.where(t[:, None] > ends[None, :], np.exp(-lag), 0.0)])
        solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        if rank < matrix.shape[1]:
            raise measure.MeasureError("kick fit is singular, too few settled crossings")
        residual = np.sum((matrix @ solution - target) ** 2)
        if best is None or residual < best[0]:
            best = (residual, solution)
    steps = best[1][1:ends.size + 1] * period

    # phase of each kick's centre from the pair 0 rise before it, earlier kicks included
    rises = reference[kinds == 0]
    phases = []
    for k, centre in enumerate(kick_starts + kick_width / 2):
        moved = rises + np.sum(steps[:k])
        before = moved[moved <= centre]
        if before.size == 0:
            raise measure.MeasureError(f"kick {k} lies before the first crossing")
        phases.append(2 * np.pi * ((centre - before[-1]) / period % 1.0))
    return steps, np.array(phases)


def paired_crossings(kicked, plain, start, period, windows=()):
    """Crossings after start of the kicked run paired with its twin's, as (times, kinds, reference).

    Each kicked crossing is paired with the twin's crossing of the same kind nearest to it
    once the shift of the pair before is taken off. The ring starts from a balanced operating
    point, where the pairs' differences sit near zero and can cross it a few times, so the
    first cycle is left out. A kick that lands on a crossing can push its pair back across
    zero, so a crossing of either run without a partner is dropped if it lies in a kick's
    window (begin, end), and fails the run anywhere else. So does a crossing at either end
    of the runs, which the kicks' shift can move outside one of them.
    """
    times, kinds = pair_crossings(kicked)
    reference, reference_kinds = pair_crossings(plain)
    keep, keep_reference = times >= start, reference >= start
    times, kinds = times[keep], kinds[keep]
    reference, reference_kinds = reference[keep_reference], reference_kinds[keep_reference]
    if times.size == 0 or reference.size == 0:
        raise measure.MeasureError("no crossing after the start in the kicked or unkicked run")
    last = min(times[-1], reference[-1]) - period / 4

    def in_window(time):
        return any(begin < time < end for begin, end in windows)

    used = np.zeros(reference.size, dtype=bool)
    pairs = []
    shift = 0.0
    for time, kind in zip(times, kinds):
        candidates = np.flatnonzero((reference_kinds == kind) & ~used)
        index = candidates[np.argmin(np.abs(reference[candidates] - (time - shift)))] if candidates.size else None
        if index is not None and abs(reference[index] - (time - shift)) < period / 16:
            used[index] = True
            shift = time - reference[index]
            pairs.append((time, kind, reference[index]))
        elif not in_window(time) and time < last:
            raise measure.MeasureError(f"kicked crossing at {time:.5e} s has no partner in the unkicked run")
    alone = [time for time, taken in zip(reference, used) if not taken and not in_window(time) and time < last]
    if alone:
        raise measure.MeasureError(f"unkicked crossing at {alone[0]:.5e} s has no partner in the kicked run")
    pairs.sort()
    times, kinds, reference = (np.array(column) for column in zip(*pairs))
    return times, kinds.astype(int), reference


def reference_period(reference, kinds, start):
    """Mean period of the reference run's pair 0 rises after start."""
    rises = np.asarray(reference)[(np.asarray(kinds) == 0) & (np.asarray(reference) >= start)]
    if rises.size < 3:
        raise measure.MeasureError("too few reference crossings for the period")
    return (rises[-1] - rises[0]) / (rises.size - 1)


def run_kicks(includes_text, corner, band, vctrl, hz, folder):
    """The unkicked run, then the kicked one timed from it; returns both waveforms and the kicks.

    The twin is needed because the ring's period still drifts by about 0.15 % over the run
    (3.2 GHz at tt) while the buffers' self-bias settles. A fit of one run alone cannot
    tell a common offset of every kick's step from that drift, and it missed the twin's
    steps by 200 to 500 fs, against 12 fs rms with the twin.
    """
    schedule, stop = kick_schedule(hz)
    folder = Path(folder)

    def run(name, kicks):
        text = kick_deck(includes_text, corner, band, vctrl, hz, kicks, stop)
        with ring._slots:
            spice.run(text, folder / name, name)
        wave = ring.drop_repeated_times(spice.read_wrdata(folder / name / "wave.txt"))
        for key in ["time"] + WAVES:
            if key not in wave:
                raise spice.SpiceError(f"{folder / name}: {key} missing from the waveforms")
        return wave

    plain = run("plain", [])
    rises = measure.crossings(plain["time"], plain["v(ph0)"] - plain["v(ph4)"], 0.0, "rise")
    first = START_CYCLES - 2
    rises = rises[rises >= first / hz]
    kicks = kick_times([(node, cycles - first) for node, cycles in schedule], rises)
    return run("kicked", kicks), plain, kicks


# device noise at bias points

def bias_points(wave, period, start, points=BIAS_POINTS):
    """Stage 1's port voltages at points spread over the first whole cycle after start.

    The cycle begins at pair 0's rising crossing, so point j sits at phase 2 pi j / points.
    Returns {port: array of points}; vss is zero.
    """
    time = wave["time"]
    difference = wave["v(ph0)"] - wave["v(ph4)"]
    rises = measure.crossings(time, difference, 0.0, "rise")
    rises = rises[rises >= start]
    if rises.size < 2 or rises[0] + period > time[-1]:
        raise measure.MeasureError("no whole cycle after the start for the bias points")
    at = rises[0] + period * np.arange(points) / points
    values = {}
    for port, name in STAGE_WAVES.items():
        values[port] = np.zeros(points) if name is None else np.interp(at, time, wave[name])
    return values


def noise_deck(includes_text, devices, values):
    """Every probed device at every bias point with its terminals held, and one .noise each."""
    points = len(next(iter(values.values())))
    lines = ["* ring device noise at bias points", includes_text.rstrip(),
             "* KLU gives wrong .noise results, so the sparse solver is selected.",
             ".option sparse", "Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    control = [".control"]
    frequencies = NOISE_FREQUENCIES_HZ
    decade = round((frequencies.size - 1) / np.log10(frequencies[-1] / frequencies[0]))
    run = 0
    for name, (terminals, size, _) in devices.items():
        for point in range(points):
            label = f"{name}_{point}"
            nets = []
            for role, port in zip("dgsb", terminals):
                net = f"{role}_{label}"
                lines.append(f"V{role}_{label} {net} 0 {values[port][point]:.6f}")
                nets.append(net)
            lines.append(f"{name}x{point} {' '.join(nets)} {size}")
            lines.append(f"Hsense_{label} sense_{label} 0 Vd_{label} 1")
            control.append(f"noise v(sense_{label}) Vin dec {decade} {frequencies[0]:g} {frequencies[-1]:g}")
            control.append(f"wrdata noise_{label}.txt noise{2 * run + 1}.onoise_spectrum")
            run += 1
    return "\n".join(lines + control + [".endc", ".end", ""])


def read_noise(path, frequencies=NOISE_FREQUENCIES_HZ):
    """Current noise PSD (A^2/Hz) from a wrdata file of onoise_spectrum on the given frequencies."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"missing noise file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SpiceError(f"garbled noise file {path}: {error}") from None
    if data.shape != (len(frequencies), 2) or not np.allclose(data[:, 0], frequencies, rtol=1e-6):
        raise spice.SpiceError(f"noise file {path} does not hold the {len(frequencies)} expected frequencies")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] < 0):
        raise spice.SpiceError(f"noise file {path} holds a bad value")
    return data[:, 1] ** 2


def split_noise(psd, frequencies=NOISE_FREQUENCIES_HZ, white_hz=WHITE_HZ):
    """White level (A^2/Hz) and flicker PSD on the frequencies (A^2/Hz) of one noise spectrum.

    The white level is read at white_hz, where flicker has fallen far below it.
    """
    psd = np.asarray(psd, dtype=float)
    index = int(np.argmin(np.abs(np.log(frequencies) - np.log(white_hz))))
    white = psd[index]
    return white, np.maximum(psd - white, 0.0)


def run_noise(includes_text, devices, values, folder, slots=None):
    """Device noise at every bias point as {device: (white[points], flicker[points, frequencies])}."""
    folder = Path(folder)
    text = noise_deck(includes_text, devices, values)
    if slots is None:
        log = spice.run(text, folder, "noise")
    else:
        with slots:
            log = spice.run(text, folder, "noise")
    if "Using SPARSE" not in log:
        raise spice.SpiceError(f"{folder}/noise.log does not show the sparse solver")
    points = len(next(iter(values.values())))
    result = {}
    for name in devices:
        white, flicker = [], []
        for point in range(points):
            level, curve = split_noise(read_noise(folder / f"noise_{name}_{point}.txt"))
            white.append(level)
            flicker.append(curve)
        result[name] = (np.array(white), np.array(flicker))
    return result


# combination

def periodic_isf(phases, values, at, period=2 * np.pi):
    """ISF at the phases at, linear between the kicks' phases and wrapped over the period (rad)."""
    phases = np.mod(np.asarray(phases, dtype=float), period)
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.shape != values.shape or not np.all(np.isfinite(values)):
        raise measure.MeasureError("an ISF needs four kicks or more, each with a finite value")
    order = np.argsort(phases)
    return np.interp(np.mod(at, period), phases[order], values[order], period=period)


def node_isf(port, out_isf, tail_isf):
    """ISF of a stage port at the bias points; outn runs half a period behind outp."""
    points = out_isf.size
    if port == "outp":
        return out_isf
    if port == "outn":
        return np.roll(out_isf, points // 2)
    if port == "tail":
        return tail_isf
    if port in ("vdd", "vss"):
        return np.zeros(points)
    raise JitterError(f"no ISF for port {port}")


def device_phase_psd(isf, white, flicker, frequencies=NOISE_FREQUENCIES_HZ):
    """Phase PSD (rad^2/Hz, single-sided) of one cyclostationary current noise source.

    isf is the source's ISF in rad/C at equally spaced bias points, white its white level
    and flicker its flicker PSD there (A^2/Hz). White noise folds from every harmonic and
    adds the mean of (ISF^2 x level), flicker enters through the mean of ISF x its amplitude.
    Returns (white part, flicker part) on the frequencies.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float).reshape(isf.size, -1)
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    if white.shape != isf.shape or flicker.shape[1] != omega.size:
        raise measure.MeasureError("ISF, white and flicker must cover the same bias points and frequencies")
    if np.any(white < 0) or np.any(flicker < 0):
        raise measure.MeasureError("noise levels must not be negative")
    white_part = np.mean(isf ** 2 * white) / omega ** 2
    flicker_part = np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2 / omega ** 2
    return white_part, flicker_part


def ring_phase_psd(devices, noise, out_isf, tail_isf, stages=STAGES, frequencies=NOISE_FREQUENCIES_HZ):
    """Free-running phase PSD of the ring and each device's share, as (total, {device: (white, flicker)}).

    A device's channel noise takes charge from its drain and gives it to its source, so its
    ISF is the source node's less the drain node's. The stages are alike and shifted in time,
    so stage 1's sum is taken once for each stage.
    """
    shares = {}
    total = np.zeros(len(frequencies))
    for name, (terminals, _, repeats) in devices.items():
        drain, _, source, _ = terminals
        isf = node_isf(source, out_isf, tail_isf) - node_isf(drain, out_isf, tail_isf)
        white, flicker = noise[name]
        parts = device_phase_psd(isf, white, flicker, frequencies)
        parts = tuple(stages * repeats * part for part in parts)
        shares[name] = parts
        total = total + parts[0] + parts[1]
    return total, shares


def isf_from_steps(steps, period, charge):
    """ISF in rad/C from the timing steps that kicks of the given charge left; early edges are a lead."""
    if period <= 0 or charge == 0:
        raise measure.MeasureError("period and kick charge must be non-zero")
    return -2 * np.pi * np.asarray(steps, dtype=float) / period / charge


# band and vctrl

def preset_estimate(corner, band, hz):
    """Every band's vpreset frequency from one measured band, scaled from the nominal bank."""
    if not 0 <= band < ring.BANDS or hz <= 0:
        raise measure.MeasureError(f"cannot scale the bank from band {band} at {hz} Hz")
    nominal = ring.nominal_estimate(corner)
    return dict(enumerate(nominal * hz / nominal[band]))


def measure_presets(includes_text, corner, folder):
    """vpreset frequencies of every band, from one run of the middle band."""
    estimate = ring.nominal_estimate(corner)[CALIBRATION_BAND]
    numerics = ("trap", min(1 / (FREQUENCY_STEPS * estimate), ring.max_step_for(corner)))
    hz = ring.single(includes_text, corner, CALIBRATION_BAND, corner.vpreset, estimate, folder, "preset",
                     numerics)[0]
    return preset_estimate(corner, CALIBRATION_BAND, hz)


def nearest_band(preset_hz, target_hz):
    return min(preset_hz, key=lambda code: abs(preset_hz[code] - target_hz))


def find_point(includes_text, corner, target_hz, preset_hz, folder):
    """Band nearest the target at vpreset, the vctrl that hits the target and Kvco there.

    As the band search does, the band is the one whose vpreset frequency lies nearest the
    target. Each band tried is measured at vpreset and the estimate of the others is scaled
    by what it gave. A secant on vctrl follows in that band. Every run is one band at one
    vctrl at 50 steps a cycle, and Kvco is the slope between the last two runs.
    """
    folder = Path(folder)
    numerics = ("trap", min(1 / (FREQUENCY_STEPS * target_hz), ring.max_step_for(corner)))

    def run(band, vctrl, name):
        return ring.single(includes_text, corner, band, vctrl, target_hz, folder, name, numerics)[0]

    estimate = dict(preset_hz)
    measured = {}
    band = nearest_band(estimate, target_hz)
    while band not in measured:
        if len(measured) == BAND_STEPS:
            raise measure.MeasureError(f"band search for {target_hz / 1e9:.2f} GHz did not settle in {BAND_STEPS} runs")
        measured[band] = run(band, corner.vpreset, f"band{band}")
        scale = measured[band] / estimate[band]
        estimate = {code: measured.get(code, hz * scale) for code, hz in estimate.items()}
        band = nearest_band(estimate, target_hz)

    points = [(corner.vpreset, measured[band])]
    vctrl = corner.vpreset + (target_hz / measured[band] - 1) / KVCO_GUESS_PER_V
    for step in range(SECANT_STEPS):
        vctrl = float(np.clip(vctrl, ring.VCTRL_LOW - 0.05, ring.VCTRL_HIGH + 0.05))
        points.append((vctrl, run(band, vctrl, f"vctrl{step}")))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if (f1 - f0) * (v1 - v0) <= 0:
            raise measure.MeasureError(f"band {band} does not tune upwards near {v1:.3f} V")
        slope = (f1 - f0) / (v1 - v0)
        if abs(f1 / target_hz - 1) < FREQUENCY_TOLERANCE:
            return {"band": band, "vctrl_v": v1, "hz": f1, "kvco_hz_per_v": slope}
        vctrl = v1 + (target_hz - f1) / slope
    raise measure.MeasureError(f"no vctrl for {target_hz / 1e9:.2f} GHz in band {band} after {SECANT_STEPS} runs")


# ring source

def ring_source(includes_text, corner, folder, target_hz, preset_hz=None):
    """The ring's free-running phase PSD at the target as a budget source, and its tuning point.

    Returns (Source, dict(band, vctrl_v, hz, kvco_hz_per_v, shares)), shares being each
    device's (white, flicker) phase PSD summed over the stages.
    """
    folder = Path(folder)
    if preset_hz is None:
        preset_hz = measure_presets(includes_text, corner, folder / "preset")
    point = find_point(includes_text, corner, target_hz, preset_hz, folder / "find")

    # kicks against the unkicked twin
    kicked, plain, kicks = run_kicks(includes_text, corner, point["band"], point["vctrl_v"], point["hz"],
                                     folder / "kicks")
    start = (START_CYCLES - 2) / point["hz"]
    starts = np.array([time for _, time in kicks])
    width = KICK_STEPS * 2 * kick_step(corner, point["hz"])
    windows = [(begin, begin + width + SETTLE_CYCLES / point["hz"]) for begin in starts]
    times, kinds, reference = paired_crossings(kicked, plain, start, 1 / point["hz"], windows)
    period = reference_period(reference, kinds, start)
    if abs(period * target_hz - 1) > RUN_TOLERANCE:
        raise measure.MeasureError(f"kick run at {1 / period / 1e9:.4f} GHz, too far from the target")
    steps, phases = phase_steps(times, kinds, reference, starts, width, period, start)
    isf = isf_from_steps(steps, period, KICK_CHARGE_C)
    nodes = np.array([node for node, _ in kicks])

    # device noise at the bias points, in the middle of the unkicked run
    values = bias_points(plain, period, plain["time"][-1] / 2)
    grid = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    out_isf = periodic_isf(phases[nodes == "out"], isf[nodes == "out"], grid)
    tail_isf = periodic_isf(phases[nodes == "tail"], isf[nodes == "tail"], grid, np.pi)
    body = model.subckt_text("ring_stage", model.included_texts(includes_text))
    devices = stage_devices(body)
    noise = run_noise(includes_text, devices, values, folder / "noise", ring._slots)
    total, shares = ring_phase_psd(devices, noise, out_isf, tail_isf)

    # The kick run sits within RUN_TOLERANCE of the target, and phase noise scales with f^2.
    scale = (target_hz * period) ** 2
    source = budget.Source(name="ring", kind="oscillator", frequency_hz=NOISE_FREQUENCIES_HZ, psd=total * scale)
    write_isf(folder / "isf.txt", nodes, phases, isf)
    return source, {"band": point["band"], "vctrl_v": point["vctrl_v"], "hz": 1 / period,
                    "kvco_hz_per_v": point["kvco_hz_per_v"],
                    "shares": {name: tuple(part * scale for part in parts) for name, parts in shares.items()},
                    "out_isf": out_isf, "tail_isf": tail_isf}


def write_isf(path, nodes, phases, isf):
    with open(path, "w") as handle:
        handle.write("node phase_rad isf_rad_per_c\n")
        for node, phase, value in zip(nodes, phases, isf):
            handle.write(f"{node} {phase:.5f} {value:.6e}\n")


def psd_at(frequencies, psd, f):
    """PSD at f, log-log between the given points."""
    return float(np.exp(np.interp(np.log(f), np.log(frequencies), np.log(np.maximum(psd, 1e-300)))))


# budget

def block_sources(includes_text, corner, folder):
    """Loop parameters and the noise sources of the blocks around the ring, one set a corner.

    Returns (parameters, sources every target shares, {DTC range: DTC source}). The blocks'
    runs go one after another and hold one of the bench's ngspice slots throughout.
    """
    folder = Path(folder)
    with ring._slots:
        parameters = noise.loop_parameters(includes_text, corner, folder / "loop")
        shared = [
            noise.divider_source(includes_text, corner, folder / "divider"),
            noise.pfd_source(includes_text, corner, folder / "pfd"),
            noise.pump_source(includes_text, corner, folder / "pump", parameters["icp_a"]),
            noise.bias_source(includes_text, corner, folder / "bias"),
        ]
        dtc_sources = {bit: noise.dtc_source(includes_text, corner, folder / f"dtc{bit}", range_bit=bit)
                       for bit in sorted(set(parameters["dtc_range"][hz] for hz in TARGETS_HZ))}
    return parameters, shared, dtc_sources


def target_sources(parameters, shared, dtc_sources, target_hz):
    """The blocks' sources at one target: the DTC's noise and quantisation in the range it uses there."""
    bit = parameters["dtc_range"][target_hz]
    quantisation = noise.dtc_quantisation_source(parameters["dtc_lsb_s"][target_hz], REF_HZ)
    return shared + [dtc_sources[bit], quantisation]


def make_loop(parameters, kvco_hz_per_v, target_hz):
    """The loop at one target from the re-measured block entries and the ring's own Kvco.

    As in budget.loop_from_fit, the pump's charge lands at the reference edge, so there is no
    delay in front of the pump.
    """
    return budget.Loop(icp_a=parameters["icp_a"], r_ohm=parameters["r_ohm"], c1_f=parameters["c1_f"],
                       c2_f=parameters["c2_f"], kvco_hz_per_v=kvco_hz_per_v, n=target_hz / REF_HZ,
                       f_ref_hz=REF_HZ, delay_s=0.0)


def ring_alone_s(source, target_hz):
    """Free-running ring jitter over the budget's band, without the loop."""
    f = budget.frequency_grid()
    return budget.rms_jitter_s(f, source.at(f), target_hz)


def figures(results):
    """Printed figures from {target_hz: {"total_s", "ring_s"}}: the worst total and each target's."""
    missing = [hz for hz in TARGETS_HZ if hz not in results]
    if missing:
        raise JitterError(f"no budget for {[f'{hz / 1e9:.1f} GHz' for hz in missing]}")
    found = {"rms_ps": max(results[hz]["total_s"] for hz in TARGETS_HZ) * 1e12}
    for hz in TARGETS_HZ:
        found[f"rms_{TARGET_NAMES[hz]}_ps"] = results[hz]["total_s"] * 1e12
    for hz in TARGETS_HZ:
        found[f"ring_{TARGET_NAMES[hz]}_ps"] = results[hz]["ring_s"] * 1e12
    return found


def set_jobs(jobs):
    ring.set_jobs(jobs)


def report(name, point, source, loop, rows, free_s):
    """Per-source lines of one target for stderr."""
    f = NOISE_FREQUENCIES_HZ
    lines = [f"{name}: band {point['band']}, vctrl {point['vctrl_v']:.4f} V, {point['hz'] / 1e9:.4f} GHz, "
             f"Kvco {point['kvco_hz_per_v'] / 1e9:.3f} GHz/V, loop bandwidth {loop.bandwidth_hz() / 1e6:.2f} MHz, "
             f"peaking {loop.peaking_db():.2f} dB",
             f"{name}: ring L(1 MHz) {10 * np.log10(psd_at(f, source.psd, 1e6) / 2):.1f} dBc/Hz, "
             f"L(10 MHz) {10 * np.log10(psd_at(f, source.psd, 10e6) / 2):.1f} dBc/Hz, "
             f"free-running {free_s * 1e12:.2f} ps"]
    for device, (white, flicker) in point["shares"].items():
        lines.append(f"{name}: ring {device} S_phi(1 MHz) white {psd_at(f, white, 1e6):.3e}, "
                     f"flicker {psd_at(f, flicker, 1e6):.3e} rad^2/Hz")
    lines += [f"{name}: {row} {value * 1e12:.3f} ps" for row, value in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter bench")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NUTIQ_JOBS", 2)), help="ngspice runs at once")
    args = parser.parse_args(argv)
    set_jobs(args.jobs)

    corner = bench.Corner()
    folder = bench.run_folder("jitter", corner)
    text = bench.includes(corner, bench.PARENTS)

    preset = measure_presets(text, corner, folder / "preset")
    with ThreadPoolExecutor(len(TARGETS_HZ) + 1) as pool:
        blocks = pool.submit(block_sources, text, corner, folder / "blocks")
        rings = {hz: pool.submit(ring_source, text, corner, folder / TARGET_NAMES[hz], hz, preset)
                 for hz in TARGETS_HZ}
        parameters, shared, dtc_sources = blocks.result()
        rings = {hz: job.result() for hz, job in rings.items()}

    results = {}
    for hz in TARGETS_HZ:
        source, point = rings[hz]
        name = TARGET_NAMES[hz]
        loop = make_loop(parameters, point["kvco_hz_per_v"], hz)
        every = [source] + target_sources(parameters, shared, dtc_sources, hz)
        rows = budget.write_sources_json(folder / f"sources_{corner.name}_{name}.json", corner.name, hz, loop,
                                         every, corner.temp)
        found = dict(rows)
        results[hz] = {"total_s": found[budget.TOTAL], "ring_s": found["ring"], "loop": loop, "sources": every}
        print(report(name, point, source, loop, rows, ring_alone_s(source, hz)), file=sys.stderr)

    # the plot's file holds the worst target
    worst = max(TARGETS_HZ, key=lambda hz: results[hz]["total_s"])
    budget.write_sources_json(folder / f"sources_{corner.name}.json", corner.name, worst, results[worst]["loop"],
                              results[worst]["sources"], corner.temp)
    for key, value in figures(results).items():
        print(f"{key} = {value:.6g}")
    usage = os.times()
    print(f"jitter bench: simulator cpu {usage.children_user + usage.children_system:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "jitter", JitterError, budget.BudgetError)
