import re

import numpy as np
import pytest

from nutiq import buffer, ring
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


class Corner:
    name = "tt"
    process = "tt"
    vdd = 0.7
    vpreset = 0.35


def fake_ring_load(tmp_path, monkeypatch, text):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ring_load.sp").write_text(text)
    (tmp_path / "benches" / "buffer_swing.sp").write_text("* probes\nVprobep ph0 probe0p 0\nVproben ph4 probe0n 0\n")
    monkeypatch.setattr(buffer, "ROOT", tmp_path)
    monkeypatch.setattr(ring, "ROOT", tmp_path)


def test_deck_is_the_ring_deck_with_probes(tmp_path, monkeypatch):
    fake_ring_load(tmp_path, monkeypatch, ring.RING_SUPPLY + "\nXbuffer0 ph0 ph4 out0 tap0 vbuffer 0 phase_buffer\n")
    text = buffer.deck("", Corner(), 20, 0.35, 3.2e9)
    single = ring.deck("", Corner(), 0.35, [(0.0, 20)], 17 / 3.2e9, 1 / (ring.FINE_STEPS * 3.2e9))
    assert text.startswith("* phase buffer bench\n")
    assert "Xbuffer0 probe0p probe0n out0" in text and "Xbuffer0 ph0 ph4" not in text
    assert text.index("Vprobep ph0 probe0p 0") < text.index(".option ")
    for line in single.splitlines()[1:]:
        if not line.startswith(("Xbuffer0", "wrdata")):
            assert line in text.splitlines()
    written = [line for line in text.splitlines() if line.startswith("wrdata")]
    assert written == ["wrdata wave.txt " + " ".join(buffer.WAVES)]


def test_deck_needs_the_probed_buffer(tmp_path, monkeypatch):
    fake_ring_load(tmp_path, monkeypatch, ring.RING_SUPPLY + "\nXbuffer1 ph1 ph5 out1 tap1 vbuffer 0 phase_buffer\n")
    with pytest.raises(MeasureError):
        buffer.deck("", Corner(), 20, 0.35, 3.2e9)


def ring_wave(hz, cycles=12, points=24000):
    t = np.linspace(0, cycles / hz, points)
    ph0 = 0.45 + 0.1 * np.sin(2 * np.pi * hz * t)
    return {"time": t, "v(ph0)": ph0, "v(ph4)": 0.9 - ph0}


def test_tuned_hz_known_answer():
    assert buffer.tuned_hz(ring_wave(3.2e9)) == pytest.approx(3.2e9, rel=1e-4)
    assert buffer.tuned_hz(ring_wave(2.4e9)) == pytest.approx(2.4e9, rel=1e-4)


def test_tuned_hz_needs_the_first_cycles():
    with pytest.raises(MeasureError):
        buffer.tuned_hz(ring_wave(3.2e9, cycles=4))


POINTS = np.array([0.2, 0.275, 0.35, 0.425, 0.5])


def fitted_table(scale=1.0):
    """A band table whose bands rise 3 % apart, each tuning 0.5 /V around vpreset."""
    codes = np.arange(ring.BANDS)[:, None]
    return scale * 2e9 * 1.03 ** codes * (1 + 0.5 * (POINTS - 0.35))


def test_curve_vctrl_known_answer():
    values = fitted_table()[10]
    target = 2e9 * 1.03 ** 10 * (1 + 0.5 * 0.04)
    assert buffer.curve_vctrl(POINTS, values, target, 0.35) == pytest.approx(0.39, abs=1e-6)
    assert buffer.curve_vctrl(POINTS, values, 2e9 * 1.03 ** 10 * 0.98, 0.35) == pytest.approx(0.31, abs=1e-6)


def test_curve_vctrl_rejects_a_flat_curve():
    with pytest.raises(MeasureError):
        buffer.curve_vctrl(POINTS, np.full(5, 3e9), 3.2e9, 0.35)


def fake_ring(monkeypatch, ratio, slope=0.5, gates=True):
    """The ring runs ratio times the fitted table with its own slope; returns the runs made.

    A gated run stops at the check time unless the ring's frequency lies inside the gate,
    or always when gates is False.
    """
    runs = []

    def hz_at(band, vctrl):
        return ratio * 2e9 * 1.03 ** band * (1 + slope * (vctrl - 0.35))

    def run(text, corner, band, vctrl, hz, folder, name, gate=None):
        whole = gate is None or (gates and gate[0] < hz_at(band, vctrl) < gate[1])
        runs.append((vctrl, gate is not None, whole))
        end = 17 / hz if whole else buffer.check_time(hz)
        return {"band": band, "vctrl": vctrl, "time": np.array([0.0, end])}

    monkeypatch.setattr(buffer, "run", run)
    monkeypatch.setattr(buffer, "tuned_hz", lambda wave: hz_at(wave["band"], wave["vctrl"]))
    return runs, hz_at


def test_tune_stops_a_run_far_from_the_target_and_keeps_the_next(tmp_path, monkeypatch):
    runs, hz_at = fake_ring(monkeypatch, 1.015, slope=0.52)
    band, vctrl, wave, scale = buffer.tune(3.2e9, "", Corner(), (POINTS, fitted_table()), tmp_path)
    assert band == int(np.argmin(np.abs(fitted_table()[:, 2] - 3.2e9)))
    assert wave["vctrl"] == vctrl and wave["time"][-1] == pytest.approx(17 / 3.2e9)
    assert hz_at(band, vctrl) == pytest.approx(3.2e9, rel=2e-3 * 0.52)
    assert [(gated, whole) for _, gated, whole in runs] == [(True, False), (True, True)]
    assert scale == pytest.approx(hz_at(band, vctrl) / (2e9 * 1.03 ** band * (1 + 0.5 * (vctrl - 0.35))))


@pytest.mark.parametrize("ratio, kept", [(1.0, True), (1.0009, True), (0.9991, True), (1.0011, False),
                                         (0.9989, False)])
def test_gate_keeps_a_first_run_within_the_tolerance(tmp_path, monkeypatch, ratio, kept):
    # at 0.5 /V, 0.1 % of frequency is 2 mV of vctrl
    runs, _ = fake_ring(monkeypatch, ratio)
    buffer.tune(3.2e9, "", Corner(), (POINTS, fitted_table()), tmp_path)
    assert runs[0][2] == kept
    assert len(runs) == (1 if kept else 2)


def test_tune_starts_from_an_earlier_points_ratio(tmp_path, monkeypatch):
    runs, _ = fake_ring(monkeypatch, 1.015)
    *_, scale = buffer.tune(4.0e9, "", Corner(), (POINTS, fitted_table()), tmp_path, scale=1.015)
    assert len(runs) == 1 and runs[0][2]
    assert scale == pytest.approx(1.015)


def test_tune_runs_again_whole_when_a_stopped_run_was_close_enough(tmp_path, monkeypatch):
    runs, _ = fake_ring(monkeypatch, 1.0, gates=False)
    band, vctrl, wave, _ = buffer.tune(3.2e9, "", Corner(), (POINTS, fitted_table()), tmp_path)
    assert runs == [(vctrl, True, False), (vctrl, False, True)]
    assert wave["time"][-1] == pytest.approx(17 / 3.2e9)


def test_tune_fails_on_a_ring_that_does_not_tune(tmp_path, monkeypatch):
    fake_ring(monkeypatch, 1.015, slope=0.0)
    with pytest.raises(MeasureError):
        buffer.tune(3.2e9, "", Corner(), (POINTS, fitted_table()), tmp_path)


def test_gated_deck_stops_where_ring_single_stops(tmp_path, monkeypatch):
    fake_ring_load(tmp_path, monkeypatch, ring.RING_SUPPLY + "\nXbuffer0 ph0 ph4 out0 tap0 vbuffer 0 phase_buffer\n")
    text = buffer.deck("", Corner(), 20, 0.35, 3.2e9, gate=(3.19e9, 3.21e9))
    step = 1 / (ring.FINE_STEPS * 3.2e9)
    single = ring.deck("", Corner(), 0.35, [(0.0, 20)], buffer.check_time(3.2e9), step)
    single_stop = re.search(r"^\.tran \S+ (\S+)", single, re.MULTILINE).group(1)
    lines = text.splitlines()
    start = lines.index(f"stop when time = {single_stop}")
    assert lines[start + 1] == "run"
    assert "meas tran first when ring=0.02 rise=4" in lines and "meas tran last when ring=0.02 rise=6" in lines
    assert "if tuned > 3.190000e+09 and tuned < 3.210000e+09" in lines
    assert lines[lines.index("resume") - 1].startswith("if tuned") and lines[lines.index("resume") + 1] == "end"
    assert "run" not in lines[start + 2:]
