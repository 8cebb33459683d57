"""Real-number model of the loop: build, scenarios, traces and loop figures."""

import argparse
import math
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal

from nutiq import cosim, measure

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / name for name in ("nutiq_model_pkg.sv", "nutiq_analog.sv", "nutiq_model.sv")]
EXAMPLE_FIT = ROOT / "tests" / "cases" / "fit_tt_example.txt"
TOP = "nutiq_model"

REF_PERIOD = 4e-9
REF_START = 1e-9

# register map of nutiq_ctrl
REGISTERS = {"ctrl": 0x0, "nf_int": 0x1, "nf_frac": 0x2, "band": 0x3, "dtc_period": 0x4, "gain_preset": 0x5,
             "lms": 0x6, "range_ratio": 0x7, "acquire": 0x8, "status": 0x9, "gain": 0xa, "gain_now": 0xb,
             "trim": 0xc, "dtc_gain": 0xd, "long_over_short": 0xe}
CTRL_RUN = 1 << 0
CTRL_INT_MODE = 1 << 1
CTRL_BAND_MANUAL = 1 << 2
CTRL_RESTART_HOLD = 1 << 3
CTRL_LMS_HOLD = 1 << 4
CTRL_GAIN_MANUAL = 1 << 5
CTRL_TRIM_SHIFT = 6
CTRL_TRACK = 1 << 8
CTRL_TRIM_HOLD = 1 << 9
CTRL_REMEASURE = 1 << 10
CTRL_RESTART = 1 << 15
CTRL_RESET = CTRL_RUN | (1 << CTRL_TRIM_SHIFT)

# Reset is released at 11 ns, between reference edges 2 and 3, and the logic's own reset
# synchroniser takes two more edges, so writes start at edge 6.
FIRST_WRITE_EDGE = 6

# figure windows, in reference cycles
LOCK_WINDOW_CYCLES = 64
SETTLE_AFTER_LOCK = 500
SPUR_CYCLES = 16384
# The spur is read once the LMS has converged (lms_converged), which at a near-integer N.f can
# come several us after lock. The loop follows the last gain steps within well under 1 us at its
# narrowest bandwidth, so the window starts 500 cycles after both lock and lms_converged have
# risen. A spur run allows 20 us for both; a run whose LMS has not converged by then gives no
# spur.
SPUR_SETTLE_CYCLES = 500
CONVERGE_LIMIT = 20e-6

# 13 ripple frequencies spaced evenly on a log scale from 1 to 50 MHz, so that the peak of the
# supply-to-output response between the filter's zero and the crossover falls near one of them
SUPPLY_HZ = tuple(float(f) for f in np.geomspace(1e6, 50e6, 13))
SUPPLY_AMPLITUDE = 5e-3

TRANSFER_HZ = (0.5e6, 1e6, 2e6, 4e6, 6e6, 8e6, 10e6, 12e6, 15e6, 20e6, 30e6, 40e6)
TRANSFER_AMPLITUDE = 20e-12

# The transfer and ripple runs start from reset and read their window 500 cycles after lock.
# They allow 10 us for lock, well past the 4 us limit, so that a late lock moves their window
# but not their meaning. They also run with CTRL.trim_hold set, which leaves the trim at code
# 128 and counts lock without it. Above the loop bandwidth the 20 ps modulation reaches the
# sampler nearly whole, and the trim walked after it for the whole 10 us at 20 and 30 MHz (ss)
# and 40 MHz (ff), so lock never came. The PFD and pump transfer a few ps off the sampler's
# zero as they do on it.
SWEEP_LOCK_ALLOWANCE = 10e-6


class ModelError(RuntimeError):
    pass


class TraceError(ValueError):
    pass


# build

def rtl_sources():
    """Logic sources: rtl/*.sv without the d_cosim wrappers."""
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))
    if not any(path.name == "nutiq_ctrl.sv" for path in sources):
        raise ModelError("rtl/nutiq_ctrl.sv is missing")
    return sources


def build(workdir, simulator="verilator"):
    """Compile the model with the logic into workdir; returns the command that runs it."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in MODEL + rtl_sources()]
    if simulator == "verilator":
        binary = workdir / "obj" / TOP
        command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
                   "-Wno-style", "-Wno-ZERODLY", "--x-initial", "unique", "--top-module", TOP, "-Mdir", str(workdir / "obj"),
                   "-o", TOP, *sources]
        run_command = [str(binary), "+verilator+rand+reset+1"]
    elif simulator == "icarus":
        binary = workdir / f"{TOP}.vvp"
        command = ["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *sources]
        run_command = ["vvp", "-n", str(binary)]
    else:
        raise ModelError(f"unknown simulator {simulator!r}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"{simulator} build failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    (workdir / "run_command").write_text("\n".join(run_command) + "\n")
    return run_command


# scenarios

@dataclass
class InLock:
    """Start in lock: the logic restarts in its tracking state with the band and gain set by
    hand. Once the preset is off and the band set, the filter is charged to vctrl and the ring
    phase is placed for the next fb_clk edge to land error after its reference edge."""
    vctrl: float
    band: int
    gain: int
    error: float = 0.0


@dataclass
class Scenario:
    """One model run. Edges count reference edges from the first one (1 ns), or from the
    first one after lock rises when after_lock is set."""
    name: str = "run"
    nf: float = 12.8
    integer: bool = False
    stop: float = 5e-6
    writes: list = field(default_factory=list)
    phase_step: tuple = None
    nf_step: tuple = None
    after_lock: bool = False
    modulation: tuple = None
    ripple: tuple = None
    start: InLock = None
    vctrl_start: float = None
    restart_hold: bool = False
    lms_hold: bool = False
    trim_hold: bool = False
    cp_trim: int = 1
    quiet: bool = False

    def nf_word(self):
        nf_int, nf_frac = cosim.nf_words(self.nf)
        return nf_int + (0 if self.integer else nf_frac) / 65536


def register_writes(scenario):
    """Writes for N.f, mode, trim and start, closed by a restart, then the scenario's own."""
    nf_int, nf_frac = cosim.nf_words(scenario.nf)
    control = CTRL_RUN | (scenario.cp_trim << CTRL_TRIM_SHIFT)
    control |= CTRL_INT_MODE if scenario.integer else 0
    control |= CTRL_RESTART_HOLD if scenario.restart_hold else 0
    control |= CTRL_LMS_HOLD if scenario.lms_hold else 0
    control |= CTRL_TRIM_HOLD if scenario.trim_hold else 0
    writes = []
    if (nf_int, nf_frac) != cosim.nf_words(12.8):
        writes += [(REGISTERS["nf_int"], nf_int), (REGISTERS["nf_frac"], nf_frac)]
    if scenario.start is not None:
        control |= CTRL_BAND_MANUAL | CTRL_GAIN_MANUAL | CTRL_TRACK
        writes += [(REGISTERS["band"], scenario.start.band),
                   (REGISTERS["gain_preset"], scenario.start.gain)]
    if writes or control != CTRL_RESET:
        writes.append((REGISTERS["ctrl"], control | CTRL_RESTART))
    lines = [(FIRST_WRITE_EDGE + index, address, data) for index, (address, data) in enumerate(writes)]
    return lines + [tuple(write) for write in scenario.writes]


def plusargs(scenario, fit_path, folder):
    args = [f"+fit={Path(fit_path).resolve()}", f"+trace={folder / 'trace.txt'}",
            f"+stop_s={scenario.stop:.12e}", f"+ref_period_s={REF_PERIOD:.12e}",
            f"+ref_start_s={REF_START:.12e}", f"+gain_address={REGISTERS['gain']}"]
    writes = register_writes(scenario)
    if writes:
        (folder / "writes.txt").write_text("".join(f"{e} {a} {d}\n" for e, a, d in writes))
        args.append(f"+writes={folder / 'writes.txt'}")
    if scenario.phase_step is not None:
        edge, seconds = scenario.phase_step
        args += [f"+step_edge={int(edge)}", f"+step_s={seconds:.12e}"]
    if scenario.nf_step is not None:
        # The logic keeps its N.f word. The reference period is scaled from that edge on so
        # that the output frequency steps exactly as it would with the new N.f.
        edge, new_nf = scenario.nf_step
        args += [f"+nf_step_edge={int(edge)}", f"+nf_step_scale={scenario.nf / new_nf:.15e}"]
    if scenario.modulation is not None:
        amplitude, frequency = scenario.modulation
        args += [f"+pm_amp_s={amplitude:.12e}", f"+pm_freq_hz={frequency:.12e}"]
    if scenario.ripple is not None:
        amplitude, frequency = scenario.ripple
        args += [f"+ripple_amp_v={amplitude:.12e}", f"+ripple_freq_hz={frequency:.12e}"]
    if scenario.start is not None:
        args += ["+start_locked", f"+start_band={scenario.start.band}",
                 f"+vctrl_start_v={scenario.start.vctrl:.9f}",
                 f"+start_error_s={scenario.start.error:.12e}"]
    elif scenario.vctrl_start is not None:
        args.append(f"+vctrl_start_v={scenario.vctrl_start:.9f}")
    if scenario.after_lock:
        args.append("+after_lock")
    if scenario.quiet:
        args.append("+quiet")
    return args


def run(workdir, fit_path, scenario, folder=None, check=True):
    """Run one scenario with the model built in workdir; returns its Trace."""
    workdir = Path(workdir).resolve()
    command_file = workdir / "run_command"
    if not command_file.is_file():
        raise ModelError(f"no model built in {workdir}")
    if not Path(fit_path).is_file():
        raise ModelError(f"no fit file {fit_path}")
    folder = (Path(folder) if folder else workdir / scenario.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    trace_path = folder / "trace.txt"
    trace_path.unlink(missing_ok=True)
    command = command_file.read_text().split("\n")[:-1] + plusargs(scenario, fit_path, folder)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model stopped in {folder}:\n{(result.stdout + result.stderr)[-2000:]}")
    trace = read_trace(trace_path)
    trace.nf = scenario.nf_word()
    if check and trace.errors:
        raise ModelError(f"{len(trace.errors)} assertion errors in {folder}, first: {trace.errors[0]}")
    return trace


# trace

@dataclass
class Trace:
    ref_time: np.ndarray
    theta: np.ndarray
    vctrl: np.ndarray
    fb_time: np.ndarray
    fb_code: np.ndarray
    events: dict
    reset: float
    end: float
    errors: list
    warnings: list
    nf: float = None

    def times(self, name, value=1):
        """Times at which a logged signal (lock, cal_fail, band, gain...) took value."""
        return np.array([t for t, v in self.events.get(name, []) if v == value])

    @property
    def placed(self):
        """Time at which an in-lock start placed the loop, or None."""
        entries = self.events.get("placed", [])
        return entries[0][0] if entries else None

    def last(self, name):
        entries = self.events.get(name, [])
        if not entries:
            raise TraceError(f"trace holds no {name} entry")
        return entries[-1][1]


def read_trace(path):
    """Parse a model trace; any line it does not know, or a missing end line, fails."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace at {path}")
    ref, fb, events, errors, warnings = [], [], {}, [], []
    reset = end = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind = words[0]
        try:
            if kind == "ref" and len(words) == 5:
                ref.append((int(words[1]), float(words[2]), float(words[3]), float(words[4])))
            elif kind == "fb" and len(words) == 6:
                fb.append((int(words[1]), float(words[2]), int(words[4])))
            elif kind in ("lock", "cal_fail", "lms_converged", "band", "gain", "trim", "preset", "gear",
                          "bias_start") and len(words) == 3:
                value = int(words[2]) if words[2].lstrip("-").isdigit() else None
                if value is None:
                    raise ValueError(words[2])
                events.setdefault(kind, []).append((float(words[1]), value))
            elif kind == "write" and len(words) == 4:
                events.setdefault("write", []).append((float(words[1]), (int(words[2]), int(words[3]))))
            elif kind in ("error", "warning") and len(words) >= 2:
                (errors if kind == "error" else warnings).append(f"{float(words[1]):.6e} s: "
                                                                  + " ".join(words[2:]))
            elif kind == "reset" and len(words) == 2:
                reset = float(words[1])
            elif kind == "end" and len(words) == 4:
                end = float(words[1])
            elif kind in ("placed", "offset") and len(words) >= 3:
                events.setdefault(kind, []).append((float(words[1]), float(words[2])))
            elif kind in ("fit", "start"):
                pass
            else:
                raise ValueError("unknown record")
        except ValueError as error:
            raise TraceError(f"{path} line {number}: cannot read {line!r} ({error})") from None
    if end is None:
        raise TraceError(f"{path} has no end line; the run did not finish")
    if reset is None:
        raise TraceError(f"{path} has no reset line")
    if len(ref) < 2:
        raise TraceError(f"{path} holds fewer than two reference edges")
    ref = np.array(ref)
    if np.any(np.diff(ref[:, 0]) != 1) or np.any(np.diff(ref[:, 1]) <= 0):
        raise TraceError(f"{path}: reference edges out of order")
    fb = np.array(fb) if fb else np.zeros((0, 3))
    if fb.size and np.any(np.diff(fb[:, 1]) <= 0):
        raise TraceError(f"{path}: fb_clk edges out of order")
    return Trace(ref[:, 1], ref[:, 2], ref[:, 3], fb[:, 1], fb[:, 2].astype(int), events,
                 reset, end, errors, warnings)


# figures

def first_rise(trace, name, missing):
    """Time from reset release to the first rise of the traced signal name; missing is the
    message when it never rises."""
    rises = trace.times(name, 1)
    rises = rises[rises > trace.reset]
    if rises.size == 0:
        raise measure.MeasureError(missing)
    return float(rises[0] - trace.reset)


def lock_time(trace):
    """Time from reset release to the first rising edge of lock."""
    return first_rise(trace, "lock", "lock was never asserted")


def window_after(trace, start_time, cycles):
    """Indices of the first cycles + 1 reference edges at or after start_time."""
    first = int(np.searchsorted(trace.ref_time, start_time))
    if first + cycles >= trace.ref_time.size:
        raise measure.MeasureError(f"trace ends before {cycles} reference cycles after {start_time:.3e} s")
    return np.arange(first, first + cycles + 1)


def lock_figures(trace, cycles=LOCK_WINDOW_CYCLES):
    """Lock time, and frequency and mean phase error over the cycles that follow lock."""
    locked = trace.reset + lock_time(trace)
    index = window_after(trace, locked, cycles)
    turns = trace.theta[index[-1]] - trace.theta[index[0]]
    span = trace.ref_time[index[-1]] - trace.ref_time[index[0]]
    freq_error = turns / (trace.nf * span / REF_PERIOD) - 1.0
    reference = trace.ref_time[index[0] - 1:index[-1] + 1]
    feedback = trace.fb_time[(trace.fb_time > reference[0] + REF_PERIOD / 2)
                             & (trace.fb_time < reference[-1] - REF_PERIOD / 2)]
    phase = measure.pair_edges(reference, feedback)
    if phase.size < cycles - 2:
        raise measure.MeasureError(f"only {phase.size} fb_clk edges in the window after lock")
    return {
        "lock_time_us": (locked - trace.reset) * 1e6,
        "freq_error_ppm": abs(freq_error) * 1e6,
        "phase_error_ps": abs(float(np.mean(phase))) * 1e12,
    }


def output_error(trace, index, nf=None):
    """Output timing against the ideal grid at the given reference edges, in seconds.

    The ring phase is read at each reference edge, so this is the output's displacement
    minus the reference edge's own. Its mean is arbitrary.
    """
    nf = trace.nf if nf is None else nf
    f0 = nf / REF_PERIOD
    base = REF_START + index * REF_PERIOD
    return base - trace.theta[index] / f0


def tone(values, period, frequency):
    """Complex amplitude of a tone in samples taken every period, fitted with offset and slope."""
    values = np.asarray(values, dtype=float)
    if values.size < 16 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("too few or non-finite samples for a tone fit")
    t = np.arange(values.size) * period
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t), t - t.mean()])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(solution[0], -solution[1])


def transfer_point(trace, amplitude, frequency, settle_cycles=SETTLE_AFTER_LOCK):
    """Closed-loop phase transfer at one modulation frequency, from a run modulated from start."""
    locked = trace.reset + lock_time(trace)
    period_cycles = 1 / (frequency * REF_PERIOD)
    cycles = int(math.ceil(max(4, 2e-6 * frequency) * period_cycles))
    index = window_after(trace, locked + settle_cycles * REF_PERIOD, cycles)
    modulation = amplitude * np.sin(2 * np.pi * frequency * index * REF_PERIOD)
    response = tone(output_error(trace, index) + modulation, REF_PERIOD, frequency)
    drive = tone(modulation, REF_PERIOD, frequency)
    return response / drive


def bandwidth_and_peaking(frequencies, gains):
    """Half-power frequency, by interpolation in dB over log frequency, and the peak in dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = 20 * np.log10(np.abs(np.asarray(gains)))
    if frequencies.size < 3 or np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(gains_db)):
        raise measure.MeasureError("need three or more rising frequencies with finite gains")
    half = 10 * np.log10(0.5)
    below = np.nonzero(gains_db < half)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the transfer does not cross -3 dB inside the sweep")
    upper = below[0]
    lower = upper - 1
    fraction = (gains_db[lower] - half) / (gains_db[lower] - gains_db[upper])
    log_f = np.log10(frequencies[lower]) + fraction * (np.log10(frequencies[upper]) - np.log10(frequencies[lower]))
    return float(10 ** log_f), float(max(0.0, gains_db.max()))


def linear_transfer(frequencies, icp, r, c1, c2, kvco, nf, ref_period=REF_PERIOD, sampling=True):
    """Closed-loop phase transfer of the charge-pump loop with its passive filter.

    kvco in Hz/V; with sampling the open loop carries the half-period delay of the PFD.
    """
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    ctotal = c1 + c2
    impedance = (1 + s * r * c1) / (s * ctotal * (1 + s * r * c1 * c2 / ctotal))
    open_loop = icp * impedance * kvco / (nf * s)
    if sampling:
        open_loop = open_loop * np.exp(-s * ref_period / 2)
    return open_loop / (1 + open_loop)


def spur_dbc(values, period, carrier_hz, skip_bins=6):
    """Largest tone of the output timing error in dBc, by a flat-top spectrum.

    values are output timing errors in seconds, one per reference cycle. A tone of phase
    amplitude phi (radians) gives 20 log10(phi / 2) dBc. The first skip_bins bins, which
    the window's main lobe spreads from DC, are left out.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 256 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("need 256 or more finite samples for a spur")
    t = np.arange(values.size)
    values = values - np.polyval(np.polyfit(t, values, 1), t)
    phase = 2 * np.pi * carrier_hz * values
    window = signal.windows.flattop(values.size, sym=False)
    spectrum = np.abs(np.fft.rfft(phase * window)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(values.size, period)
    spectrum[:skip_bins] = 0.0
    peak = int(np.argmax(spectrum))
    if spectrum[peak] <= 0:
        raise measure.MeasureError("no tone in the output phase")
    return float(20 * np.log10(spectrum[peak] / 2)), float(frequencies[peak])


def converged_time(trace):
    """Time from reset release to the first rise of lms_converged."""
    return first_rise(trace, "lms_converged",
                      f"the LMS never converged in the {(trace.end - trace.reset) * 1e6:.3g} us run, "
                      "so there is no spur figure")


def spur_figures(trace, cycles=SPUR_CYCLES, settle_cycles=SPUR_SETTLE_CYCLES):
    """Largest fractional spur over a window that starts settle_cycles after lock and after
    the LMS has converged, whichever is later."""
    locked = lock_time(trace)
    converged = converged_time(trace)
    start = trace.reset + max(locked, converged) + settle_cycles * REF_PERIOD
    if start + (cycles + 1) * REF_PERIOD > trace.end:
        raise measure.MeasureError(f"the LMS converged {converged * 1e6:.3g} us after reset release, too late "
                                   f"for a {cycles}-cycle spur window in the {(trace.end - trace.reset) * 1e6:.3g} us run")
    index = window_after(trace, start, cycles)
    level, frequency = spur_dbc(output_error(trace, index), REF_PERIOD, trace.nf / REF_PERIOD)
    return {"spur_dbc": level, "spur_mhz": frequency / 1e6, "lock_us": locked * 1e6,
            "lms_converged_us": converged * 1e6}


def supply_jitter(trace, frequency, settle_cycles=SETTLE_AFTER_LOCK):
    """Peak-to-peak output timing error over at least two ripple periods and 2 us after lock."""
    locked = trace.reset + lock_time(trace)
    cycles = int(math.ceil(max(2 / frequency, 2e-6) / REF_PERIOD))
    error = output_error(trace, window_after(trace, locked + settle_cycles * REF_PERIOD, cycles))
    return float(error.max() - error.min())


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# sweeps and the command

def transfer_sweep(workdir, fit_path, nf=12.8, frequencies=TRANSFER_HZ, amplitude=TRANSFER_AMPLITUDE,
                   errors=None):
    """Closed-loop transfer from runs with the reference phase-modulated at each frequency.

    With an errors list, runs with assertion errors go on and their errors are added to it.
    """
    gains = []
    for frequency in frequencies:
        cycles = math.ceil(max(4, 2e-6 * frequency) / (frequency * REF_PERIOD))
        stop = SWEEP_LOCK_ALLOWANCE + (SETTLE_AFTER_LOCK + cycles + 8) * REF_PERIOD
        scenario = Scenario(name=f"transfer_{nf:g}_{frequency / 1e6:g}mhz", nf=nf, stop=stop,
                            modulation=(amplitude, frequency), trim_hold=True)
        trace = run(workdir, fit_path, scenario, check=errors is None)
        gains.append(transfer_point(trace, amplitude, frequency))
        if errors is not None:
            errors += [f"{scenario.name}: {error}" for error in trace.errors]
    return np.array(gains)


def supply_sweep(workdir, fit_path, nf=12.8, frequencies=SUPPLY_HZ, amplitude=SUPPLY_AMPLITUDE,
                 errors=None):
    """Peak-to-peak output timing error for supply ripple at each frequency (errors as above)."""
    result = []
    for frequency in frequencies:
        cycles = math.ceil(max(2 / frequency, 2e-6) / REF_PERIOD)
        stop = SWEEP_LOCK_ALLOWANCE + (SETTLE_AFTER_LOCK + cycles + 8) * REF_PERIOD
        scenario = Scenario(name=f"supply_{nf:g}_{frequency / 1e6:g}mhz", nf=nf, stop=stop,
                            ripple=(amplitude, frequency), trim_hold=True)
        trace = run(workdir, fit_path, scenario, check=errors is None)
        result.append(supply_jitter(trace, frequency))
        if errors is not None:
            errors += [f"{scenario.name}: {error}" for error in trace.errors]
    return np.array(result)


def spur_run(workdir, fit_path, nf, name, errors=None):
    stop = CONVERGE_LIMIT + (SPUR_SETTLE_CYCLES + SPUR_CYCLES + 8) * REF_PERIOD
    scenario = Scenario(name=name, nf=nf, stop=stop, quiet=True)
    trace = run(workdir, fit_path, scenario, check=errors is None)
    if errors is not None:
        errors += [f"{name}: {error}" for error in trace.errors]
    return spur_figures(trace)


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model figures on one fit")
    parser.add_argument("--fit", default=str(EXAMPLE_FIT))
    parser.add_argument("--folder", default=str(ROOT / "build" / "rnm"))
    parser.add_argument("--simulator", default="verilator", choices=["verilator", "icarus"])
    parser.add_argument("--near-integer", type=float, default=12.01)
    options = parser.parse_args(argv)

    folder = Path(options.folder)
    start = cpu_seconds()
    try:
        build(folder, options.simulator)
        built = cpu_seconds()
        lock = lock_figures(run(folder, options.fit, Scenario(name="lock", stop=5e-6, quiet=True)))

        # The sweeps carry on through assertion errors, which are counted and listed.
        errors = []
        gains = transfer_sweep(folder, options.fit, errors=errors)
        bandwidth, peaking = bandwidth_and_peaking(TRANSFER_HZ, gains)
        supply = supply_sweep(folder, options.fit, errors=errors)
        spur = spur_run(folder, options.fit, 12.8, "spur", errors)
        near = spur_run(folder, options.fit, options.near_integer, "spur_near_integer", errors)
    except (ModelError, TraceError, measure.MeasureError, cosim.CosimError) as error:
        print(f"rnm: {error}", file=sys.stderr)
        return 1
    lines = {
        **lock,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "supply_jitter_pp_ps": supply.max() * 1e12,
        "spur_dbc": spur["spur_dbc"],
        "spur_mhz": spur["spur_mhz"],
        "spur_near_integer_dbc": near["spur_dbc"],
        "spur_near_integer_mhz": near["spur_mhz"],
        "sweep_assertion_errors": len(errors),
    }
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")
    for error in errors:
        print(f"# {error}", file=sys.stderr)
    for frequency, jitter in zip(SUPPLY_HZ, supply):
        print(f"# supply ripple {frequency / 1e6:g} MHz: {jitter * 1e12:.2f} ps pk-pk", file=sys.stderr)
    for frequency, gain in zip(TRANSFER_HZ, gains):
        print(f"# transfer {frequency / 1e6:g} MHz: {20 * np.log10(abs(gain)):+.3f} dB "
              f"{np.degrees(np.angle(gain)):+.1f} deg", file=sys.stderr)
    print(f"model build {built - start:.1f} s, runs {cpu_seconds() - built:.1f} s CPU in {folder}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
