import numpy as np
import pytest

from nutiq import measure


def square(frequency, stop, delay=0.0, points=200001):
    t = np.linspace(0.0, stop, points)
    v = 0.35 + 0.35 * np.tanh(20 * np.sin(2 * np.pi * frequency * (t - delay)))
    return t, v


def test_crossings_known_edges():
    t, v = square(1e9, 10e-9)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert fall[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-13)


def test_crossings_rejects_unknown_edge_and_garbage():
    t, v = square(1e9, 2e-9, points=101)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.35, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[::-1], v, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, np.full_like(v, np.nan), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[:5], v, 0.35)


def test_frequency_counts_periods():
    edges = np.arange(20) * 0.3125e-9
    assert measure.frequency(edges, 16) == pytest.approx(3.2e9, rel=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.frequency(edges, 20)


def test_phase_error_sign_and_size():
    reference = np.arange(40) * 4e-9
    late = reference[1:] + 12e-12
    early = reference[1:] - 7e-12
    assert measure.phase_error(reference, late, 16) == pytest.approx(12e-12, abs=1e-18)
    assert measure.phase_error(reference, early, 16) == pytest.approx(-7e-12, abs=1e-18)


def test_phase_error_uses_the_last_edges():
    reference = np.arange(40) * 4e-9
    feedback = reference.copy()
    feedback[:20] += 100e-12
    feedback[20:] += 3e-12
    assert measure.phase_error(reference, feedback, 16) == pytest.approx(3e-12, abs=1e-18)
    feedback = reference.copy()
    feedback[:20] += 3e-12
    feedback[20:] += 100e-12
    assert measure.phase_error(reference, feedback, 16) == pytest.approx(100e-12, abs=1e-18)


def test_freq_error_ppm_sign():
    fast = np.arange(40) * 4e-9 * (1 - 50e-6)
    slow = np.arange(40) * 4e-9 * (1 + 200e-6)
    assert measure.freq_error_ppm(fast, 4e-9, 32) == pytest.approx(50.0, rel=1e-3)
    assert measure.freq_error_ppm(slow, 4e-9, 32) == pytest.approx(-200.0 / 1.0002, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.freq_error_ppm(fast, 0.0, 32)


def test_average_power_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(t, current, 0.7, 5.5e-9, 9.5e-9) == pytest.approx(2.1e-3, rel=1e-6)
    assert measure.average_power(t, current, 0.7, 0.5e-9, 4.5e-9) == pytest.approx(0.7e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, current, 0.7, 5e-9, 11e-9)


def test_pair_edges_drops_unpartnered_edges():
    reference = np.arange(10) * 4e-9
    feedback = np.concatenate(([-3e-9], reference + 2e-12, [39e-9]))
    errors = measure.pair_edges(reference, feedback)
    assert errors == pytest.approx(np.full(10, 2e-12), abs=1e-18)
    with pytest.raises(measure.MeasureError):
        measure.pair_edges(reference, [100e-9])


def test_response_difference_known_answer_either_order():
    cycles = np.arange(40)
    transistor = 60e-12 * np.exp(-cycles / 8)
    model = transistor.copy()
    model[7] += 6e-12
    model[20] -= 3e-12
    assert measure.response_difference_pct(transistor, model, 60e-12) == pytest.approx(10.0, rel=1e-9)
    assert measure.response_difference_pct(model, transistor, 60e-12) == pytest.approx(10.0, rel=1e-9)
    assert measure.response_difference_pct(transistor, model, -30e-12) == pytest.approx(20.0, rel=1e-9)


def test_response_difference_uses_the_common_length():
    assert measure.response_difference_pct([0, 1, 2, 9], [0, 1, 2], 10.0) == pytest.approx(0.0)
    assert measure.response_difference_pct([0, 1, 2], [0, 1.5, 2, 9], 10.0) == pytest.approx(5.0)


def test_response_difference_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.response_difference_pct([1.0], [1.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.response_difference_pct([1.0, np.nan], [1.0, 2.0], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.response_difference_pct([1.0, 2.0], [1.0, 2.0], 0.0)
