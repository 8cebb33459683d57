from pathlib import Path

import numpy as np
import pytest

from nutiq import measure, pump, spice

HERE = Path(__file__).parent


def pulses(widths, period=4e-9, current=20e-6, points=40001):
    """Square current pulses of the given widths, one a period, starting 1 ns into each."""
    t = np.linspace(0.0, period * len(widths), points)
    i = np.zeros_like(t)
    for k, width in enumerate(widths):
        start = k * period + 1e-9
        i[(t >= start) & (t < start + width)] = current
    return t, i


def test_cycle_charges_known_pulses():
    t, i = pulses([100e-12, 200e-12, 0.0])
    charges = pump.cycle_charges(t, i, [0.0, 4e-9, 8e-9, 12e-9])
    assert charges == pytest.approx([2e-15, 4e-15, 0.0], abs=2e-17)


def test_cycle_charges_sign_follows_current():
    t, i = pulses([100e-12])
    assert pump.cycle_charges(t, -i, [0.0, 4e-9])[0] == pytest.approx(-2e-15, abs=2e-17)


def test_cycle_charges_rejects_bad_bounds():
    t, i = pulses([100e-12])
    with pytest.raises(measure.MeasureError):
        pump.cycle_charges(t, i, [0.0])
    with pytest.raises(measure.MeasureError):
        pump.cycle_charges(t, i, [2e-9, 1e-9])
    with pytest.raises(measure.MeasureError):
        pump.cycle_charges(t, i, [0.0, 5e-9])
    with pytest.raises(measure.MeasureError):
        pump.cycle_charges(t, np.full_like(i, np.nan), [0.0, 4e-9])


def test_zero_skew_finds_the_crossing():
    skews = np.array([-15e-12, 0.0, 15e-12])
    charges = 20e-6 * (skews - 3e-12)
    assert pump.zero_skew(skews, charges) == pytest.approx(3e-12, abs=1e-15)
    assert pump.zero_skew(skews[::-1], charges[::-1]) == pytest.approx(3e-12, abs=1e-15)
    doubled = 20e-6 * (skews + 6e-12)
    assert pump.zero_skew(skews, doubled) == pytest.approx(-6e-12, abs=1e-15)


def test_zero_skew_rejects_flipped_sign_and_garbage():
    skews = np.array([-15e-12, 15e-12])
    with pytest.raises(measure.MeasureError):
        pump.zero_skew(skews, -20e-6 * skews)
    with pytest.raises(measure.MeasureError):
        pump.zero_skew([1e-12, 1e-12], [1e-18, 2e-18])
    with pytest.raises(measure.MeasureError):
        pump.zero_skew(skews, [np.nan, 1e-18])
    with pytest.raises(measure.MeasureError):
        pump.zero_skew(skews, [1e-18])


def test_bisect_flip_converges_in_its_steps():
    calls = []

    def decide(x):
        calls.append(x)
        return x > -1.3e-12

    found = pump.bisect_flip(decide, -32e-12, 32e-12, 8)
    assert found == pytest.approx(-1.3e-12, abs=0.25e-12)
    assert len(calls) == 10


def test_bisect_flip_needs_a_flip():
    with pytest.raises(measure.MeasureError):
        pump.bisect_flip(lambda x: True, -1.0, 1.0, 4)
    with pytest.raises(measure.MeasureError):
        pump.bisect_flip(lambda x: x < 0, -1.0, 1.0, 4)
    with pytest.raises(measure.MeasureError):
        pump.bisect_flip(lambda x: x > 0, 1.0, -1.0, 4)


def test_worst_mismatch_picks_the_largest_in_either_order():
    up = [20e-6, 20e-6, 20e-6]
    dn = [20e-6, 19e-6, 20.2e-6]
    assert pump.worst_mismatch_pct(up, dn) == pytest.approx(100 / 19.5, rel=1e-9)
    assert pump.worst_mismatch_pct(dn, up) == pytest.approx(100 / 19.5, rel=1e-9)
    assert pump.worst_mismatch_pct(up[::-1], dn[::-1]) == pytest.approx(100 / 19.5, rel=1e-9)


def test_worst_mismatch_rejects_bad_currents():
    with pytest.raises(measure.MeasureError):
        pump.worst_mismatch_pct([20e-6], [-20e-6])
    with pytest.raises(measure.MeasureError):
        pump.worst_mismatch_pct([20e-6, 1e-6], [20e-6])
    with pytest.raises(measure.MeasureError):
        pump.worst_mismatch_pct([], [])


def test_read_dc_signs_and_points(tmp_path):
    path = HERE / "cases" / "pump_dc.txt"
    currents = pump.read_dc(path)
    assert currents["up0"][1] == pytest.approx(19.7e-6)
    assert currents["dn0"][1] == pytest.approx(19.6e-6)
    assert currents["up1"][0] == pytest.approx(75e-6)
    assert currents["dn1"][2] == pytest.approx(81e-6)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(spice.SpiceError):
        pump.read_dc(short)
    with pytest.raises(spice.SpiceError):
        pump.read_dc(HERE / "cases" / "wrdata_garbled.txt")


def test_latency_counts_falling_edges_after_the_sampled_edge():
    period = 4e-9
    assert pump.latency_cycles(22e-12, period) == 1
    assert pump.latency_cycles(1.99e-9, period, setup=0.0) == 1
    assert pump.latency_cycles(2.01e-9, period, setup=0.0) == 2
    assert pump.latency_cycles(6.5e-9, period, setup=0.0) == 3
    with pytest.raises(measure.MeasureError):
        pump.latency_cycles(-1e-12, period)
    with pytest.raises(measure.MeasureError):
        pump.latency_cycles(float("nan"), period)


def test_preset_resistance_from_both_holds():
    assert pump.preset_resistance(3.4e-3, -3.3e-3, 20e-6, 19.6e-6) == pytest.approx(6.7e-3 / 39.6e-6)
    with pytest.raises(measure.MeasureError):
        pump.preset_resistance(-3.3e-3, 3.4e-3, 20e-6, 19.6e-6)
    with pytest.raises(measure.MeasureError):
        pump.preset_resistance(3.4e-3, -3.3e-3, -20e-6, 19.6e-6)


def test_read_trims_orders_the_walk_by_trim(tmp_path):
    path = HERE / "cases" / "pump_trims.txt"
    up, dn = pump.read_trims(path)
    assert up == pytest.approx([16.75e-6, 19.7e-6, 22.65e-6, 25.6e-6])
    assert dn == pytest.approx([16.74e-6, 19.69e-6, 22.64e-6, 25.59e-6])
    short = tmp_path / "short.txt"
    short.write_text("\n".join(path.read_text().splitlines()[:25]) + "\n")
    with pytest.raises(spice.SpiceError):
        pump.read_trims(short)
    with pytest.raises(spice.SpiceError):
        pump.read_trims(HERE / "cases" / "wrdata_garbled.txt")


# lock-point trim

def trim_waves(skews, period=pump.TRIM_PERIOD, step=0.5e-12, edge=20e-12):
    """ref and fb outputs rising once a period, ref later than fb by each cycle's skew."""
    cycles = len(skews)
    t = np.arange(0.0, cycles * period, step)
    first = 0.2e-9

    def square(delays):
        v = np.zeros_like(t)
        for k, delay in enumerate(delays):
            rise = first + k * period + delay
            v += np.clip((t - rise) / edge, 0, 1) - np.clip((t - rise - period / 2) / edge, 0, 1)
        return v * 0.7

    return t, square([50e-12 + skew for skew in skews]), square([50e-12] * cycles)


def test_trim_skews_one_a_cycle_after_the_first():
    skews = [3e-12] + [(code - 16) * 0.28e-12 + 3e-12 for code in range(32)]
    t, ref, fb = trim_waves(skews)
    found = pump.trim_skews(t, ref, fb, 0.35, 32)
    assert found == pytest.approx(skews[1:], abs=1e-16)


def test_trim_skews_refuse_a_missing_edge():
    t, ref, fb = trim_waves([0.0] * 6)
    ref[t > 1.9e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        pump.trim_skews(t, ref, fb, 0.35, 5)


def test_run_trim_joins_the_blocks_against_the_centre_code(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        first = int(Path(folder).name[len("codes"):])
        skews = [(first - 128) * 0.28e-12 + 3e-12] + [(code - 128) * 0.28e-12 + 3e-12
                                                      for code in range(first, first + pump.TRIM_BLOCK)]
        t, ref, fb = trim_waves(skews)
        Path(folder).mkdir(parents=True, exist_ok=True)
        with open(Path(folder) / "trim.txt", "w") as handle:
            handle.write("time v(pref) v(pfb)\n")
            np.savetxt(handle, np.column_stack([t, ref, fb]))

    monkeypatch.setattr(pump.spice, "run", run)
    corner = type("Corner", (), {"name": "tt", "vdd": 0.7})()
    shifts = pump.run_trim(corner, tmp_path, "* header\n")
    assert len(decks) == pump.TRIM_CODES // pump.TRIM_BLOCK
    assert shifts.size == pump.TRIM_CODES and shifts[128] == 0
    assert shifts[0] == pytest.approx(-128 * 0.28e-12, abs=1e-16)
    assert shifts[255] == pytest.approx(127 * 0.28e-12, abs=1e-16)


def test_trim_figures_known_table():
    shifts = (np.arange(256) - 128) * 0.28e-12
    shifts[200:] += 0.05e-12
    figures = pump.trim_figures(shifts)
    assert figures["step_128"] == pytest.approx(0.28e-12)
    assert figures["step_min"] == pytest.approx(0.28e-12)
    assert figures["step_max"] == pytest.approx(0.33e-12)
    assert figures["low"] == pytest.approx(-128 * 0.28e-12)
    assert figures["high"] == pytest.approx(127 * 0.28e-12 + 0.05e-12)
    assert figures["monotonic"] is True


def test_trim_figures_catch_a_step_back_and_a_short_table():
    shifts = (np.arange(256) - 128) * 0.28e-12
    shifts[64] -= 0.3e-12
    assert pump.trim_figures(shifts)["monotonic"] is False
    with pytest.raises(measure.MeasureError):
        pump.trim_figures(shifts[:255])


def test_trim_deck_steps_the_code_between_edges():
    corner = type("Corner", (), {"name": "tt", "vdd": 0.7})()
    deck = pump.trim_deck(corner, "* header\n", codes=[1, 2, 3])
    # the first cycle repeats code 1, so bit 0 first changes before the third edge
    third = pump.TRIM_FIRST + 2 * pump.TRIM_PERIOD - pump.TRIM_PERIOD / 4
    assert f"Vt0 t0 0 pwl(0 {{vdd}}\n+ {third:.9e} {{vdd}} {third + pump.EDGE:.9e} 0\n" in deck
    assert "Xtrim ref fb pref pfb t7 t6 t5 t4 t3 t2 t1 t0 vdd 0 lock_trim\n" in deck
    assert "Xpfd pref pfb up dn vdd 0 pfd\n" in deck


def test_trim_word_holds_the_code():
    assert pump.trim_word(128, "lt").splitlines() == ["Vlt7 lt7 0 {vdd}"] + [f"Vlt{bit} lt{bit} 0 0" for bit in range(6, -1, -1)]
