"""Jitter budget: loop transfer from the fitted gains, each source shaped and integrated."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from nutiq import measure, model

KINDS = ("reference", "oscillator", "control")
BOLTZMANN = 1.380649e-23
F_LOW = 10e3
F_HIGH = 125e6
PER_DECADE = 400
MIN_PER_DECADE = 200
FILTER_R = "filter R"
TOTAL = "total"


class BudgetError(ValueError):
    pass


@dataclass
class Source:
    """One noise source, single-sided, at the point where it enters the loop.

    reference: timing-jitter PSD at the PFD input (s^2/Hz); oscillator: free-running phase PSD
    at the output (rad^2/Hz); control: voltage-noise PSD in series with vctrl (V^2/Hz).
    """

    name: str
    kind: str
    frequency_hz: np.ndarray
    psd: np.ndarray

    def __post_init__(self):
        self.frequency_hz = np.atleast_1d(np.asarray(self.frequency_hz, dtype=float))
        self.psd = np.atleast_1d(np.asarray(self.psd, dtype=float))
        if self.kind not in KINDS:
            raise BudgetError(f"{self.name}: unknown kind {self.kind!r}")
        if self.frequency_hz.shape != self.psd.shape or self.psd.size == 0:
            raise BudgetError(f"{self.name}: {self.frequency_hz.size} frequencies against {self.psd.size} values")
        if not (np.all(np.isfinite(self.psd)) and np.all(self.psd >= 0)):
            raise BudgetError(f"{self.name}: PSD must be finite and not negative")
        if np.any(self.frequency_hz <= 0) or np.any(np.diff(self.frequency_hz) <= 0):
            raise BudgetError(f"{self.name}: frequencies must be positive and ascending")

    def at(self, f):
        """PSD at f, log-log between the given points and flat outside them."""
        f = np.asarray(f, dtype=float)
        if self.psd.size == 1:
            return np.full(f.shape, self.psd[0])
        floor = np.finfo(float).tiny
        log_psd = np.interp(np.log(f), np.log(self.frequency_hz), np.log(np.maximum(self.psd, floor)))
        return np.where(np.interp(np.log(f), np.log(self.frequency_hz), self.psd) > 0, np.exp(log_psd), 0.0)


def offsets(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BudgetError("offset frequencies must be finite and positive")
    return f


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise BudgetError(f"{name} must be finite and positive, is {value!r}")


# loop

@dataclass
class Loop:
    """Charge-pump loop with the passive filter R + C1 || C2, linearised around lock."""

    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    kvco_hz_per_v: float
    n: float
    f_ref_hz: float = 250e6
    delay_s: float = 0.0

    def __post_init__(self):
        for name in ("icp_a", "r_ohm", "c1_f", "kvco_hz_per_v", "n", "f_ref_hz"):
            setattr(self, name, float(getattr(self, name)))
            positive(name, getattr(self, name))
        for name in ("c2_f", "delay_s"):
            value = float(getattr(self, name))
            if not (math.isfinite(value) and value >= 0):
                raise BudgetError(f"{name} must be finite and not negative, is {value!r}")
            setattr(self, name, value)

    def impedance(self, f):
        s = 2j * np.pi * offsets(f)
        total = self.c1_f + self.c2_f
        series = self.r_ohm * self.c1_f * self.c2_f / total
        return (1 + s * self.r_ohm * self.c1_f) / (s * total * (1 + s * series))

    def open_loop(self, f):
        s = 2j * np.pi * offsets(f)
        return self.icp_a * self.impedance(f) * self.kvco_hz_per_v / (self.n * s) * np.exp(-s * self.delay_s)

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def crossover_hz(self):
        """|G| = 1, which falls monotonically with frequency, so the root is single."""
        def excess(log_f):
            return np.log(np.abs(self.open_loop(np.exp(log_f))[0]))
        return float(np.exp(optimize.brentq(excess, np.log(1e-3), np.log(1e15), xtol=1e-12)))

    def _grid(self):
        crossover = self.crossover_hz()
        return np.geomspace(crossover / 1e3, crossover * 1e3, 6 * PER_DECADE + 1)

    def bandwidth_hz(self):
        """First fall of |closed_loop| below -3 dB, going up from DC."""
        grid = self._grid()
        power = np.abs(self.closed_loop(grid)) ** 2
        below = np.flatnonzero(power < 0.5)
        if below.size == 0 or below[0] == 0:
            raise BudgetError("closed loop does not cross -3 dB near its crossover")
        upper = below[0]

        def excess(log_f):
            return np.abs(self.closed_loop(np.exp(log_f))[0]) ** 2 - 0.5
        return float(np.exp(optimize.brentq(excess, np.log(grid[upper - 1]), np.log(grid[upper]), xtol=1e-12)))

    def peaking_db(self):
        grid = self._grid()
        peak = int(np.argmax(np.abs(self.closed_loop(grid))))
        low, high = grid[max(peak - 1, 0)], grid[min(peak + 1, grid.size - 1)]
        found = optimize.minimize_scalar(lambda log_f: -np.abs(self.closed_loop(np.exp(log_f))[0]),
                                         bounds=(np.log(low), np.log(high)), method="bounded",
                                         options={"xatol": 1e-10})
        return max(0.0, float(20 * np.log10(-found.fun)))


def loop_from_fit(fit, nf, trim=1, f_ref_hz=250e6):
    """Loop of a fit at N.f, as the real-number model closes it.

    The pump takes the mean of UP and DN at the trim, Kvco is the band table's slope at the
    N.f * f_ref lock point, and the filter values already carry the corner's scales.

    The model's pump switches on the PFD's own edges, so its charge lands at the reference
    edge and the loop has no delay in front of the pump. We leave out the half-period delay
    of a held pump output, which reads the bandwidth about 9 % high against the model.
    """
    positive("nf", nf)
    try:
        icp = (fit["cp_up_a"][trim] + fit["cp_dn_a"][trim]) / 2
        r, c1, c2 = fit["filter_r_ohm"], fit["filter_c1_f"], fit["filter_c2_f"]
        _, _, kvco = model.tuning_point(*model.ring_points(fit), nf * f_ref_hz)
    except (KeyError, IndexError, TypeError) as error:
        raise BudgetError(f"fit lacks an entry the loop needs ({error!r})") from None
    except measure.MeasureError as error:
        raise BudgetError(f"no lock point in the fit's band table: {error}") from None
    return Loop(icp_a=icp, r_ohm=r, c1_f=c1, c2_f=c2, kvco_hz_per_v=kvco, n=nf,
                f_ref_hz=f_ref_hz, delay_s=0.0)


# noise at the output

def output_psd(loop, source, f, f_out_hz):
    """Single-sided output phase PSD (rad^2/Hz) of one source."""
    f = offsets(f)
    positive("f_out_hz", f_out_hz)
    if source.kind == "reference":
        return (2 * np.pi * f_out_hz) ** 2 * source.at(f) * np.abs(loop.closed_loop(f)) ** 2
    if source.kind == "oscillator":
        return source.at(f) * np.abs(loop.error_transfer(f)) ** 2
    return (loop.kvco_hz_per_v / f) ** 2 * source.at(f) * np.abs(loop.error_transfer(f)) ** 2


def filter_resistor_psd(loop, f, temp_c, f_out_hz):
    """Output phase PSD of the filter resistor's 4kTR.

    The pump is a current source, so the resistor's noise reaches vctrl through the divider
    of R and C1 against C2 and then enters like a control source.
    """
    f = offsets(f)
    positive("f_out_hz", f_out_hz)
    kelvin = temp_c + 273.15
    positive("temperature in kelvin", kelvin)
    s = 2j * np.pi * f
    divider = loop.c1_f / (loop.c1_f + loop.c2_f + s * loop.r_ohm * loop.c1_f * loop.c2_f)
    s_v = 4 * BOLTZMANN * kelvin * loop.r_ohm * np.abs(divider) ** 2
    return (loop.kvco_hz_per_v / f) ** 2 * s_v * np.abs(loop.error_transfer(f)) ** 2


def frequency_grid(f_low=F_LOW, f_high=F_HIGH, per_decade=PER_DECADE):
    positive("f_low", f_low)
    if not f_high > f_low:
        raise BudgetError(f"f_high {f_high!r} must lie above f_low {f_low!r}")
    count = int(math.ceil(per_decade * math.log10(f_high / f_low))) + 1
    return np.geomspace(f_low, f_high, count)


def rms_jitter_s(f, psd, f_out_hz, f_low=F_LOW, f_high=F_HIGH):
    """RMS output timing jitter of a phase PSD, integrated over f_low to f_high.

    f must cover the band on a log grid of at least 200 points a decade (frequency_grid
    gives one). The integral runs over ln f, where the PSD's power laws are smooth.
    """
    f = offsets(f)
    psd = np.atleast_1d(np.asarray(psd, dtype=float))
    positive("f_out_hz", f_out_hz)
    if psd.shape != f.shape:
        raise BudgetError(f"{f.size} frequencies against {psd.size} PSD values")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise BudgetError("PSD must be finite and not negative")
    if np.any(np.diff(f) <= 0):
        raise BudgetError("frequencies must ascend")
    tolerance = 1e-9
    if f[0] > f_low * (1 + tolerance) or f[-1] < f_high * (1 - tolerance):
        raise BudgetError(f"grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover {f_low:.4g} to {f_high:.4g} Hz")
    inside = (f >= f_low * (1 - tolerance)) & (f <= f_high * (1 + tolerance))
    needed = MIN_PER_DECADE * math.log10(f_high / f_low)
    if np.count_nonzero(inside) < needed or np.max(np.diff(np.log10(f[inside]))) > 2.0 / MIN_PER_DECADE:
        raise BudgetError(f"grid is coarser than {MIN_PER_DECADE} points a decade over the band")
    variance = np.trapezoid(psd[inside] * f[inside], np.log(f[inside]))
    return float(np.sqrt(variance) / (2 * np.pi * f_out_hz))


def output_psds(loop, sources, f, f_out_hz, temp_c):
    """Output phase PSD of every source and of the filter resistor, by name."""
    names = [source.name for source in sources]
    reserved = {FILTER_R, TOTAL} & set(names)
    if reserved or len(set(names)) != len(names):
        raise BudgetError(f"source names must be unique and not {FILTER_R!r} or {TOTAL!r}: {names}")
    psds = {source.name: output_psd(loop, source, f, f_out_hz) for source in sources}
    psds[FILTER_R] = filter_resistor_psd(loop, f, temp_c, f_out_hz)
    return psds


def budget(loop, sources, f_out_hz, temp_c, f_low=F_LOW, f_high=F_HIGH):
    """RMS jitter of every source, then the filter resistor, then the total.

    Returns a list of (name, rms_s). The sources are uncorrelated, so the total is their
    root sum of squares.
    """
    f = frequency_grid(f_low, f_high)
    psds = output_psds(loop, sources, f, f_out_hz, temp_c)
    rows = [(name, rms_jitter_s(f, psd, f_out_hz, f_low, f_high)) for name, psd in psds.items()]
    return rows + [(TOTAL, float(np.sqrt(sum(rms ** 2 for _, rms in rows))))]


# supply ripple

def supply_pp_s(loop, f_out_hz, ring_sens, dtc_s_per_v, vdd, ripple_hz, amplitude_v):
    """Peak-to-peak output timing error for a sinusoidal supply ripple of amplitude_v.

    The ring's frequency moves by ring_sens * f_out * v / vdd, which the loop corrects through
    error_transfer. The DTC delays the feedback edge by dtc_s_per_v * v, which the loop
    follows through closed_loop and so advances the output. Both are phasors of one ripple.
    """
    f = offsets(ripple_hz)
    for name, value in (("f_out_hz", f_out_hz), ("vdd", vdd)):
        positive(name, value)
    for name, value in (("ring_sens", ring_sens), ("dtc_s_per_v", dtc_s_per_v), ("amplitude_v", amplitude_v)):
        if not math.isfinite(value):
            raise BudgetError(f"{name} must be finite, is {value!r}")
    omega = 2 * np.pi * f
    ring = 2 * np.pi * f_out_hz * ring_sens / vdd / (1j * omega) * loop.error_transfer(f)
    dtc = 2 * np.pi * f_out_hz * dtc_s_per_v * loop.closed_loop(f)
    peak_to_peak = 2 * abs(amplitude_v) * np.abs(ring + dtc) / (2 * np.pi * f_out_hz)
    return float(peak_to_peak[0]) if np.ndim(ripple_hz) == 0 else peak_to_peak


# plot data

PLOT_PER_DECADE = 25


def write_sources_json(path, corner, f_out_hz, loop, sources, temp_c, f_low=F_LOW, f_high=F_HIGH):
    """Write the sources file that scripts/plot_phase_noise.py reads (format in its docstring).

    The PSDs go on a coarse grid for the plot, and rms_s comes from the budget's own grid.
    Returns the budget's rows.
    """
    positive("f_out_hz", f_out_hz)
    rows = budget(loop, sources, f_out_hz, temp_c, f_low, f_high)
    f = frequency_grid(f_low, f_high, PLOT_PER_DECADE)
    psds = output_psds(loop, sources, f, f_out_hz, temp_c)
    data = {
        "corner": str(corner),
        "f_out_hz": float(f_out_hz),
        "temp_c": float(temp_c),
        "f_low_hz": float(f_low),
        "f_high_hz": float(f_high),
        "loop": {name: float(value) for name, value in vars(loop).items()},
        "offset_hz": [float(value) for value in f],
        "sources": {name: [float(value) for value in psd] for name, psd in psds.items()},
        "total": [float(value) for value in sum(psds.values())],
        "rms_s": {name: rms for name, rms in rows},
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return rows
