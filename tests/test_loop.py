import numpy as np
import pytest

from nutiq import loop, measure

VDD = 0.7


def clock(t, frequency, delay=0.0):
    return VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * frequency * (t - delay))))


def wave(fb_delay, output_ppm, current):
    t = np.arange(0, 40 * loop.REF_PERIOD, 0.5e-12)
    return {
        "time": t,
        "v(ref_clk)": clock(t, loop.REF_HZ),
        "v(fb_clk)": clock(t, loop.REF_HZ, fb_delay),
        "v(phase0)": clock(t, loop.TARGET_HZ * (1 + output_ppm * 1e-6)),
        "i(vip)": np.full_like(t, -current),
    }


def test_figures_known_answers():
    result = loop.figures(wave(5e-12, 50.0, 3e-3), VDD)
    assert result["phase_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["freq_error_ppm"] == pytest.approx(50.0, abs=2.0)
    assert result["power_mw"] == pytest.approx(2.1, rel=1e-3)


def test_figures_are_magnitudes_of_either_sign():
    early = loop.figures(wave(-12e-12, -80.0, 1e-3), VDD)
    assert early["phase_error_ps"] == pytest.approx(12.0, abs=0.05)
    assert early["freq_error_ppm"] == pytest.approx(80.0, abs=2.0)
    assert early["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_figures_missing_or_garbled_wave_fails():
    broken = wave(5e-12, 0.0, 1e-3)
    del broken["v(phase0)"]
    with pytest.raises(KeyError):
        loop.figures(broken, VDD)
    flat = wave(5e-12, 0.0, 1e-3)
    flat["v(fb_clk)"] = np.zeros_like(flat["time"])
    with pytest.raises(measure.MeasureError):
        loop.figures(flat, VDD)
