"""Jitter budget: loop transfer from the fitted gains, each source shaped and integrated."""

from dataclasses import dataclass

import numpy as np

KINDS = ("reference", "oscillator", "control")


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
