import numpy as np
import pytest

from nutiq.measure import MeasureError
from nutiq.ring import (band_sources, deck, drop_repeated_times, max_step_for, ring_edges, segment_frequencies,
                        supply_sensitivity, tap_swing, worst_overlap, worst_tap_swing)


def two_segments():
    # 1 GHz from 0 to 10 ns, then 2.5 GHz from 10 ns to 14 ns
    slow = 0.3e-9 + np.arange(10) * 1e-9
    fast = 10.1e-9 + np.arange(10) * 0.4e-9
    return np.concatenate([slow, fast])


def test_segment_frequencies_known_answer():
    found = segment_frequencies(two_segments(), [0.0, 10e-9], 14e-9, 2, 3)
    assert found == pytest.approx([1e9, 2.5e9], rel=1e-9)


def test_segment_frequencies_skips_settling_edges():
    # the first two periods of the second segment are stretched
    edges = np.concatenate([0.3e-9 + np.arange(10) * 1e-9,
                            [10.1e-9, 10.9e-9], 11.6e-9 + np.arange(6) * 0.4e-9])
    found = segment_frequencies(edges, [0.0, 10e-9], 14e-9, [1, 2], 3)
    assert found[1] == pytest.approx(2.5e9, rel=1e-9)
    unsettled = segment_frequencies(edges, [0.0, 10e-9], 14e-9, 0, 3)
    assert unsettled[1] < 2.2e9


def test_segment_frequencies_needs_enough_edges():
    with pytest.raises(MeasureError):
        segment_frequencies(two_segments(), [0.0, 10e-9], 14e-9, 8, 3)


@pytest.mark.parametrize("edges", [
    np.array([1e-9, 3e-9, 2e-9, 4e-9, 5e-9]),
    np.array([1e-9, 2e-9, np.nan, 4e-9, 5e-9]),
    np.array([]),
])
def test_segment_frequencies_rejects_garbled_edges(edges):
    with pytest.raises(MeasureError):
        segment_frequencies(edges, [0.0], 6e-9, 0, 2)


def test_segment_frequencies_rejects_bad_segments():
    with pytest.raises(MeasureError):
        segment_frequencies(two_segments(), [10e-9, 0.0], 14e-9, 0, 3)
    with pytest.raises(MeasureError):
        segment_frequencies(two_segments(), [0.0, 10e-9], 9e-9, 0, 3)


def test_worst_overlap_known_answer_both_orders():
    low = [2.5e9, 2.6e9, 2.75e9]
    high = [2.7e9, 2.8e9, 2.95e9]
    # pair 0 shares 0.1 of 0.2 GHz, pair 1 shares 0.05 of 0.2 GHz
    assert worst_overlap(low, high) == pytest.approx((25.0, 1))
    assert worst_overlap(low[::-1], high[::-1]) == pytest.approx((25.0, 0))


def test_worst_overlap_ignores_bands_outside_the_range():
    low = [1.00e9, 1.19e9, 1.30e9, 2.30e9]
    high = [1.20e9, 1.39e9, 2.45e9, 2.60e9]
    # the first pair shares only 5 % but neither of its bands reaches 2.4 GHz
    assert worst_overlap(low, high) == pytest.approx((45.0, 1))
    assert worst_overlap(low, high, range_low=1.0e9) == pytest.approx((5.0, 0))


def test_worst_overlap_reports_a_gap_as_negative():
    share, pair = worst_overlap([2.5e9, 2.8e9], [2.7e9, 3.0e9])
    assert share == pytest.approx(-50.0)
    assert pair == 0


@pytest.mark.parametrize("low, high", [
    ([2.5e9, 2.6e9], [2.7e9]),
    ([2.5e9, 2.9e9], [2.7e9, 2.8e9]),
    ([2.5e9], [2.7e9]),
    ([1.0e9, 1.1e9], [1.2e9, 1.3e9]),
])
def test_worst_overlap_rejects_bad_input(low, high):
    with pytest.raises(MeasureError):
        worst_overlap(low, high)


def test_band_sources_drive_the_complement():
    text = band_sources([(0.0, 0b10110), (1e-9, 0b00111)], 0.7)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # bit 4 goes from 1 to 0, so its inverter input rises after 1 ns
    assert "pwl(0.0000e+00 0 1.0000e-09 0 1.0200e-09 0.7)" in lines["Vband4"]
    assert "pwl(0.0000e+00 0.7 1.0000e-09 0.7 1.0200e-09 0)" in lines["Vband0"]
    assert lines["Vband2"].endswith("pwl(0.0000e+00 0)")


def kicked_ring(swap=False):
    # balanced for 0.1 ns, ph4 pulled down by the kick, then 2 GHz from 0.2 ns
    time = np.linspace(0.0, 3e-9, 3001)
    common = np.full(time.size, 0.5)
    swing = np.where(time < 0.2e-9, 0.0, 0.15 * np.sin(2 * np.pi * 2e9 * (time - 0.2e-9)))
    swing = np.where((time > 0.1e-9) & (time < 0.2e-9), 0.05, swing)
    ph0, ph4 = common + swing, common - swing
    return (time, ph4, ph0) if swap else (time, ph0, ph4)


def test_ring_edges_known_answer():
    edges = ring_edges(*kicked_ring())
    # ph4 - ph0 = -0.3 sin, so it rises through 20 mV just after each half period
    first = 0.2e-9 + 0.25e-9 + np.arcsin(0.02 / 0.3) / (2 * np.pi * 2e9)
    assert edges.size == 6
    assert edges[0] == pytest.approx(first, abs=1e-13)
    assert np.diff(edges) == pytest.approx(np.full(5, 0.5e-9), abs=1e-13)


def test_ring_edges_swapped_phases():
    # with the phases swapped the kick counts as an edge and the rest move by half a period
    straight = ring_edges(*kicked_ring())
    swapped = ring_edges(*kicked_ring(swap=True))
    assert swapped.size == 7
    assert swapped[0] < 0.2e-9
    assert swapped[1:] == pytest.approx(straight - 0.25e-9, abs=1e-13)


def test_ring_edges_rejects_garbled_waves():
    time, ph0, ph4 = kicked_ring()
    with pytest.raises(MeasureError):
        ring_edges(time, ph0[:-1], ph4[:-1])
    ph4 = ph4.copy()
    ph4[100] = np.nan
    with pytest.raises(MeasureError):
        ring_edges(time, ph0, ph4)


def tap_wave():
    # full swing over 0 to 2 ns, then 0.1 to 0.6 V over 2 to 4 ns
    time = np.linspace(0.0, 4e-9, 4001)
    square = np.sin(2 * np.pi * 3e9 * time) > 0
    tap = np.where(time < 2e-9, np.where(square, 0.68, 0.02), np.where(square, 0.6, 0.1))
    return time, tap


def test_tap_swing_known_answer_both_orders():
    time, tap = tap_wave()
    full, weak = (0.1e-9, 1.9e-9), (2.1e-9, 3.9e-9)
    assert tap_swing(time, tap, [full], 0.7) == pytest.approx((0.02 / 0.7, 0.68 / 0.7))
    assert tap_swing(time, tap, [full, weak], 0.7) == pytest.approx((0.1 / 0.7, 0.6 / 0.7))
    assert tap_swing(time, tap, [weak, full], 0.7) == pytest.approx((0.1 / 0.7, 0.6 / 0.7))


def test_tap_swing_rejects_garbled_input():
    time, tap = tap_wave()
    with pytest.raises(MeasureError):
        tap_swing(time, tap, [], 0.7)
    with pytest.raises(MeasureError):
        tap_swing(time, tap, [(5e-9, 6e-9)], 0.7)
    with pytest.raises(MeasureError):
        tap_swing(time[:-1], tap, [(0.1e-9, 1.9e-9)], 0.7)
    tap = tap.copy()
    tap[10] = np.nan
    with pytest.raises(MeasureError):
        tap_swing(time, tap, [(0.1e-9, 1.9e-9)], 0.7)


def test_supply_sensitivity_known_answer():
    # the first ring at tt: 3.1965 and 3.2062 GHz at 0.695 and 0.705 V
    assert supply_sensitivity(3.1965e9, 3.2062e9, 0.005, 0.7) == pytest.approx(0.2121, abs=1e-4)
    assert supply_sensitivity(3.2062e9, 3.1965e9, 0.005, 0.7) == pytest.approx(-0.2121, abs=1e-4)
    # the step is the half difference, so a full 10 mV step would read half as large
    assert supply_sensitivity(3.1965e9, 3.2062e9, 0.010, 0.7) == pytest.approx(0.1061, abs=1e-4)


@pytest.mark.parametrize("args", [
    (3.2e9, 3.2e9, 0.0, 0.7),
    (3.2e9, 3.2e9, 0.005, 0.0),
    (0.0, 3.2e9, 0.005, 0.7),
])
def test_supply_sensitivity_rejects_bad_input(args):
    with pytest.raises(MeasureError):
        supply_sensitivity(*args)


def test_worst_tap_swing_counts_bands_in_range_only():
    preset = ({0: 1.5e9, 1: 3.0e9}, {0: (0.40, 0.50), 1: (0.02, 0.97)})
    high = ({1: 3.5e9, 2: 6.0e9}, {1: (0.05, 0.93), 2: (0.30, 0.60)})
    # band 0 at 1.5 GHz and band 2 at 6 GHz lie outside 2.4 to 4.0 GHz
    assert worst_tap_swing([preset, high]) == pytest.approx((0.05, 0.93))
    assert worst_tap_swing([high, preset]) == pytest.approx((0.05, 0.93))


def test_worst_tap_swing_fails_with_no_band_in_range():
    with pytest.raises(MeasureError):
        worst_tap_swing([({0: 1.5e9}, {0: (0.0, 1.0)})])


class TinyCorner:
    vdd = 0.7

    def __init__(self, process="tt"):
        self.process = process


def test_max_step_follows_the_process():
    assert max_step_for(TinyCorner("tt")) == pytest.approx(4e-12)
    assert max_step_for(TinyCorner("ss")) == pytest.approx(4e-12)
    assert max_step_for(TinyCorner("ff")) == pytest.approx(2e-12)
    assert max_step_for(TinyCorner("FF")) == pytest.approx(2e-12)


def test_deck_takes_near_corners_as_reached():
    text = deck("", TinyCorner(), 0.35, [(0.0, 21), (1e-9, 22)], 2e-9, 2e-12)
    options = [line for line in text.splitlines() if line.startswith(".option method=")]
    assert len(options) == 1 and "minbreak=1e-15" in options[0].split()
    assert ".tran 2.000e-12 2.0010012346e-09 0 2.000e-12" in text


def test_deck_stop_lies_off_the_edge_lattice():
    for stop, step in ((1.6026e-8, 2e-12), (1.7301e-8, 2e-12), (2e-9, 4e-12), (1.2345e-9, 1.7e-12)):
        text = deck("", TinyCorner(), 0.35, [(0.0, 21)], stop, step)
        line = next(line for line in text.splitlines() if line.startswith(".tran "))
        tstop = float(line.split()[2])
        assert stop < tstop < stop + 1.5 * step
        assert (tstop / step) % 1 == pytest.approx(0.5, abs=1e-2)
        assert min(tstop % 1e-13, 1e-13 - tstop % 1e-13) > 1e-15


def test_deck_steps_the_ring_supply_alone():
    plus = deck("", TinyCorner(), 0.35, [(0.0, 21)], 1e-9, 4e-12, ring_step=0.005)
    minus = deck("", TinyCorner(), 0.35, [(0.0, 21)], 1e-9, 4e-12, ring_step=-0.005)
    assert "Vring vring 0 {vsupply+0.005}" in plus
    assert "Vring vring 0 {vsupply-0.005}" in minus
    assert "Vbuffer vbuffer 0 {vsupply}" in plus and "Vlogic vlogic 0 {vsupply}" in minus


def test_drop_repeated_times_keeps_a_falling_time():
    wave = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]), "v(x)": np.array([0.0, 0.1, 0.2, 0.3, 0.4])}
    kept = drop_repeated_times(wave)
    assert kept["time"].tolist() == [0.0, 1.0, 2.0]
    assert kept["v(x)"].tolist() == [0.0, 0.1, 0.4]
    garbled = drop_repeated_times({"time": np.array([0.0, 2.0, 1.0]), "v(x)": np.zeros(3)})
    with pytest.raises(MeasureError):
        ring_edges(garbled["time"], garbled["v(x)"], garbled["v(x)"])


def test_deck_shunts_every_node_only_when_asked():
    plain = deck("", TinyCorner(), 0.35, [(0.0, 21)], 1e-9, 4e-12, "gear")
    shunted = deck("", TinyCorner(), 0.35, [(0.0, 21)], 1e-9, 4e-12, "gear", shunt_ohm=1e9)
    assert "rshunt" not in plain
    option = [line for line in shunted.splitlines() if line.startswith(".option")]
    assert option == [line + " rshunt=1e+09" for line in plain.splitlines() if line.startswith(".option")]
