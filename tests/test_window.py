import numpy as np
import pytest

from nutiq import measure, window

VDD = 0.665


def metastable_probe(early, late, band=0.2e-12, offset=1.5e-12):
    """Ideal window cell whose flops stay undecided within band of either edge."""
    def probe(skews):
        results = []
        for skew in skews:
            pin = skew + offset
            if abs(pin + early) < band or abs(pin - late) < band:
                results.append((None, pin))
            else:
                results.append((-early <= pin <= late, pin))
        return results
    return probe


def test_undecided_point_closes_the_edge():
    # a skew of -150 ps lies on the bisection's path, so the undecided reading is met there
    early, late = 150.0e-12 - 1.5e-12, 98.0e-12
    probe = metastable_probe(early, late)
    seen = []
    edges = window.bisect_edges(lambda skews: seen.extend(probe(skews)) or probe(skews))
    assert any(state is None for state, _ in seen)
    assert edges["window_early_s"] == pytest.approx(early, abs=0.25e-12)
    assert edges["window_late_s"] == pytest.approx(late, abs=1e-12)


@pytest.mark.parametrize("early, late", [(151.3e-12, 99.2e-12), (99.2e-12, 151.3e-12)])
def test_edges_with_undecided_band(early, late):
    edges = window.bisect_edges(metastable_probe(early, late, band=0.6e-12))
    assert edges["window_early_s"] == pytest.approx(early, abs=1e-12)
    assert edges["window_late_s"] == pytest.approx(late, abs=1e-12)


def test_undecided_start_point_fails():
    def probe(skews):
        return [(None if skew == 0.0 else False, skew) for skew in skews]
    with pytest.raises(measure.MeasureError):
        window.bisect_edges(probe)


def window_wave(level, fb_edges=1):
    t = np.arange(0, window.STOP, 0.5e-12)

    def clock(delay):
        return VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * 250e6 * (t - delay))))

    fb = clock(window.START - 40e-12) if fb_edges else np.zeros_like(t)
    return {"time": t, "v(ref0)": clock(window.START), "v(fb0)": fb, "v(win0)": np.full_like(t, level)}


def test_probe_states_levels():
    [(state, skew)] = window.probe_states(window_wave(VDD), 1, VDD)
    assert state is True and skew == pytest.approx(-40e-12, abs=0.1e-12)
    [(state, _)] = window.probe_states(window_wave(0.03), 1, VDD)
    assert state is False
    [(state, _)] = window.probe_states(window_wave(0.067), 1, VDD)
    assert state is None
    with pytest.raises(measure.MeasureError):
        window.read_probes(window_wave(0.067), 1, VDD)


def test_probe_states_garbled_fails():
    with pytest.raises(measure.MeasureError):
        window.probe_states(window_wave(VDD, fb_edges=0), 1, VDD)
    with pytest.raises(KeyError):
        window.probe_states(window_wave(VDD), 2, VDD)
