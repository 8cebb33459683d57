import numpy as np
import pytest

from nutiq import buffer
from nutiq.measure import MeasureError


def pulse_train(duty, period=1e-9, cycles=6, edge=20e-12, points=20000):
    """Trapezoidal 0 to 0.7 V wave starting low, rising at 0.1 ns of every period."""
    t = np.linspace(0, cycles * period, points)
    phase = np.mod(t - 0.1e-9, period)
    high = duty * period
    v = np.clip(np.minimum(phase / edge + 0.5, (high - phase) / edge + 0.5), 0, 1)
    return t, 0.7 * v


def test_levels_takes_the_worst_of_every_wave():
    t = np.linspace(0, 4e-9, 4001)
    wide = 0.35 + 0.34 * np.sin(2 * np.pi * 1e9 * t)
    narrow = 0.35 + 0.25 * np.sin(2 * np.pi * 1e9 * t)
    for order in ([wide, narrow], [narrow, wide]):
        low, high = buffer.levels(t, order, 1e-9, 3e-9)
        assert low == pytest.approx(0.10, abs=1e-4)
        assert high == pytest.approx(0.60, abs=1e-4)


def test_levels_reads_only_the_window():
    t = np.linspace(0, 4e-9, 4001)
    wave = np.where(t < 1e-9, 0.7, 0.35 + 0.2 * np.sin(2 * np.pi * 1e9 * t))
    low, high = buffer.levels(t, [wave], 1.5e-9, 3.5e-9)
    assert high == pytest.approx(0.55, abs=1e-4)


@pytest.mark.parametrize("waves, start, stop", [
    ([], 0.0, 1e-9),
    ([np.full(11, 0.3)], 0.0, 5e-9),
    ([np.append(np.full(10, 0.3), np.nan)], 0.0, 1e-9),
    ([np.full(7, 0.3)], 0.0, 1e-9),
])
def test_levels_rejects_bad_input(waves, start, stop):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        buffer.levels(t, waves, start, stop)


def test_duty_cycle_known_answer():
    t, v = pulse_train(0.40)
    assert buffer.duty_cycle(t, v, 0.35, 0.0, 6e-9) == pytest.approx(0.40, abs=1e-3)


def test_duty_cycle_of_the_complement():
    # a swapped pair of edges reads as 60 % here
    t, v = pulse_train(0.40)
    assert buffer.duty_cycle(t, 0.7 - v, 0.35, 0.0, 6e-9) == pytest.approx(0.60, abs=1e-3)


def test_duty_cycle_needs_two_rising_edges():
    t, v = pulse_train(0.5)
    with pytest.raises(MeasureError):
        buffer.duty_cycle(t, v, 0.35, 0.0, 1.05e-9)


@pytest.mark.parametrize("start, stop, level", [(1.5e-9, 2.2e-9, 0.7), (1.3e-9, 1.4e-9, 0.0)])
def test_duty_cycle_rejects_a_missing_or_extra_edge(start, stop, level):
    t, v = pulse_train(0.5)
    v = np.where((t > start) & (t < stop), level, v)
    with pytest.raises(MeasureError):
        buffer.duty_cycle(t, v, 0.35, 0.0, 6e-9)


def test_delay_known_answer():
    reference = 0.1e-9 + np.arange(8) * 1e-9
    assert buffer.delay(reference, reference + 30e-12, 0.0, 8e-9) == pytest.approx(30e-12, rel=1e-9)
    assert buffer.delay(reference, reference + 200e-12, 0.0, 8e-9) == pytest.approx(200e-12, rel=1e-9)


def test_delay_averages_unequal_edges():
    reference = 0.1e-9 + np.arange(4) * 1e-9
    output = reference + np.array([20e-12, 40e-12, 20e-12, 40e-12])
    assert buffer.delay(reference, output, 0.0, 4e-9) == pytest.approx(30e-12, rel=1e-9)


def test_delay_rejects_a_missing_output_edge():
    reference = 0.1e-9 + np.arange(8) * 1e-9
    output = np.delete(reference + 30e-12, 3)
    with pytest.raises(MeasureError):
        buffer.delay(reference, output, 0.0, 8e-9)


def test_input_capacitance_known_answer():
    # 1.3 fF in parallel with 100 kOhm, whose current is in quadrature
    t = np.linspace(0, 5e-9, 50001)
    omega = 2 * np.pi * 3.2e9
    v = 0.6 + 0.08 * np.sin(omega * t)
    current = 1.3e-15 * 0.08 * omega * np.cos(omega * t) + (v - 0.6) / 100e3
    found = buffer.input_capacitance(t, v, current, 1e-9, 4e-9)
    assert found == pytest.approx(1.3e-15, rel=0.02)


def test_input_capacitance_sign():
    t = np.linspace(0, 5e-9, 50001)
    omega = 2 * np.pi * 3.2e9
    v = 0.6 + 0.08 * np.sin(omega * t)
    current = -1.3e-15 * 0.08 * omega * np.cos(omega * t)
    assert buffer.input_capacitance(t, v, current, 1e-9, 4e-9) < 0


@pytest.mark.parametrize("v, current", [
    (np.full(101, 0.6), np.zeros(101)),
    (np.linspace(0.5, 0.7, 101), np.zeros(100)),
    (np.linspace(0.5, 0.7, 101), np.append(np.zeros(100), np.nan)),
])
def test_input_capacitance_rejects_bad_input(v, current):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        buffer.input_capacitance(t, v, current, 0.1e-9, 0.9e-9)


def test_deck_needs_the_probed_buffer(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ring_load.sp").write_text("Xbuffer1 ph1 ph5 out1 tap1 vbuffer 0 phase_buffer\n")
    monkeypatch.setattr(buffer, "ROOT", tmp_path)

    class Corner:
        vdd = 0.7
        vpreset = 0.35

    with pytest.raises(MeasureError):
        buffer.deck("", Corner(), 20, 0.35, 3.2e9)
