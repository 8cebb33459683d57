from pathlib import Path

import numpy as np
import pytest

from nutiq import gap, measure, spice

CASES = Path(__file__).parent / "cases"

SLOPE = 19e-6


def pulse_cycle(width, idle=-0.1e-9, end=gap.FIRST_EDGE + gap.SIMULATED, points=2001):
    """A cycle's pump current: one 20 uA pulse of width at the edge, then a steady idle current."""
    start = gap.FIRST_EDGE + 20e-12
    knots = [gap.FIRST_EDGE - gap.LEAD, start, start + 1e-15, start + width, start + width + 1e-15, end]
    levels = [idle, idle, 20e-6, 20e-6, idle, idle]
    t = np.union1d(np.linspace(knots[0], end, points), knots)
    return t, np.interp(t, knots, levels)


def charges_of(skews, zero, left=17e-6, right=21e-6, kink=0.0):
    """Charges of a pump whose slope is left below the kink and right above it."""
    skews = np.asarray(skews, dtype=float)
    at_kink = left * (kink - zero) if zero <= kink else right * (kink - zero)
    return np.where(skews >= kink, at_kink + right * (skews - kink), at_kink + left * (skews - kink))


# balance point

def test_cycle_charge_adds_the_idle_tail():
    t, current = pulse_cycle(50e-12)
    found = gap.cycle_charge_of(t, current)
    # 1 fC of pulse and -0.1 nA over the whole 4 ns cycle
    assert found == pytest.approx(1e-15 - 0.1e-9 * gap.PERIOD, abs=2e-19)


def test_cycle_charge_rejects_a_waveform_past_the_cycle():
    t, current = pulse_cycle(50e-12, end=gap.FIRST_EDGE - gap.LEAD + gap.PERIOD + 1e-10)
    with pytest.raises(measure.MeasureError):
        gap.cycle_charge_of(t, current)
    t, current = pulse_cycle(50e-12)
    with pytest.raises(measure.MeasureError):
        gap.cycle_charge_of(t, np.where(t > 1e-9, np.nan, current))


def test_balance_from_synthetic_charges():
    skews = np.array([1e-12, -2e-12])
    zero, slope = gap.balance(list(zip(skews, SLOPE * (skews + 0.7e-12))))
    assert zero == pytest.approx(-0.7e-12, abs=1e-17)
    assert slope == pytest.approx(SLOPE, rel=1e-9)


def test_balance_takes_the_last_two_runs():
    # the first run lies beyond the kink and would bend a chord through all three
    skews = [0.5e-12, -4.0e-12, -5.5e-12]
    points = list(zip(skews, charges_of(skews, -5.3e-12)))
    zero, slope = gap.balance(points)
    assert zero == pytest.approx(-5.3e-12, abs=1e-17)
    assert slope == pytest.approx(17e-6, rel=1e-9)


def test_next_skew_steps_by_the_guess_then_the_secant():
    first = [(0.0, SLOPE * 3e-12)]
    assert gap.next_skew(first) == pytest.approx(-SLOPE * 3e-12 / gap.SLOPE_GUESS, rel=1e-12)
    second = first + [(-2e-12, SLOPE * 1e-12)]
    assert gap.next_skew(second) == pytest.approx(-3e-12, abs=1e-18)
    assert gap.next_skew([(1e-12, 0.0)]) == pytest.approx(1e-12 + gap.MIN_SEPARATION)


def test_three_runs_land_on_a_kinked_pump():
    zero = -5.8e-12
    points = []
    skew = 0.4e-12
    for _ in range(gap.BALANCE_RUNS):
        points.append((skew, float(charges_of([skew], zero)[0])))
        skew = gap.next_skew(points)
    assert gap.balance(points)[0] == pytest.approx(zero, abs=5e-15)


def test_balance_rejects_garbled_runs():
    with pytest.raises(measure.MeasureError):
        gap.balance([(0.0, 1e-17)])
    with pytest.raises(measure.MeasureError):
        gap.balance([(0.0, 1e-17), (0.0, 2e-17)])
    with pytest.raises(measure.MeasureError):
        gap.balance([(0.0, 1e-17), (1e-12, -1e-17)])
    with pytest.raises(measure.MeasureError):
        gap.next_skew([(0.0, np.nan)])
    with pytest.raises(measure.MeasureError):
        gap.next_skew([])


def test_read_balance_rejects_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        gap.read_balance(CASES / "wrdata_garbled.txt")
    with pytest.raises(spice.SpiceError):
        gap.read_balance(tmp_path / "balance.txt")
    with pytest.raises(spice.SpiceError):
        gap.read_balance(CASES / "gap_balance_no_current.txt")


# sampler zero

def test_flip_of_a_decision_list():
    trials = [(-16e-12, False), (16e-12, True), (0.0, True), (-8e-12, False), (-4e-12, False), (-2e-12, True)]
    assert gap.flip(trials) == pytest.approx(-3e-12)


def test_flip_rejects_lists_that_do_not_flip_once():
    with pytest.raises(measure.MeasureError):
        gap.flip([(-1e-12, False), (1e-12, False)])
    with pytest.raises(measure.MeasureError):
        gap.flip([(-1e-12, True), (0.0, False), (1e-12, True)])
    with pytest.raises(measure.MeasureError):
        gap.flip([])
    with pytest.raises(measure.MeasureError):
        gap.flip([(-1e-12, False), (1e-12, 1.0)])


def test_read_decision_levels():
    vdd = 0.7
    assert gap.read_decision("cleared = 1.0e-3\ndecided = 6.9e-01\n", vdd, 0.0) is True
    assert gap.read_decision("cleared = 1.0e-3\ndecided = 2.0e-03\n", vdd, 0.0) is False
    with pytest.raises(measure.MeasureError):
        gap.read_decision("cleared = 1.0e-3\ndecided = 3.5e-01\n", vdd, 0.0)
    with pytest.raises(measure.MeasureError):
        gap.read_decision("cleared = 6.9e-1\ndecided = 6.9e-01\n", vdd, 0.0)
    with pytest.raises(spice.SpiceError):
        gap.read_decision("cleared = 1.0e-3\n", vdd, 0.0)


# trim code

def table_of(step=0.25e-12):
    return step * (np.arange(gap.CODES) - gap.MID_CODE)


def test_settled_code_cancels_the_gap():
    table = table_of()
    assert gap.settled_code(table, 0.0) == gap.MID_CODE
    # a gap of -2.6 ps needs the balance 2.6 ps later, about ten codes up
    assert gap.settled_code(table, -2.6e-12) == gap.MID_CODE + 10
    assert gap.settled_code(table, 1.1e-12) == gap.MID_CODE - 4


def test_settled_code_stops_at_a_rail():
    table = table_of()
    assert gap.settled_code(table, -100e-12) == gap.CODES - 1
    assert gap.settled_code(table, 100e-12) == 0


def test_settled_code_rejects_a_bad_table():
    table = table_of()
    with pytest.raises(measure.MeasureError):
        gap.settled_code(table[:-1], 0.0)
    with pytest.raises(measure.MeasureError):
        gap.settled_code(table[::-1], 0.0)
    with pytest.raises(measure.MeasureError):
        gap.settled_code(table + 0.1e-12, 0.0)
    flat = table.copy()
    flat[200] = flat[199]
    with pytest.raises(measure.MeasureError):
        gap.settled_code(flat, 0.0)
    with pytest.raises(measure.MeasureError):
        gap.settled_code(np.where(np.arange(gap.CODES) == 3, np.nan, table), 0.0)


# threshold offsets

CELLS = """* test cells
.subckt pfd ref fb up dn vdd vss
Na1 x ref vdd vdd pmos_rvt l=20n nfin=2 ; first
Na2 x ref vss vss nmos_rvt l=20n nfin=1
Cw x vss 0.1f
.ends pfd
.subckt bias ibias vpreset vdd vss
Nb1 ibias ibias vss vss nmos_rvt l=80n nfin=4
.ends bias
.subckt charge_pump up dn out vdd vss
Nc1 out up vdd vdd pmos_rvt l=20n nfin=2
.ends charge_pump
.subckt bbpd ref fb late vdd vss
Nd1 late ref vss vss nmos_rvt l=20n nfin=2
.ends bbpd
"""


def test_offsets_on_the_named_cells_only():
    text, drawn = gap.with_offsets(CELLS, 3)
    assert [(cell, device) for cell, device, _ in drawn] == [
        ("pfd", "Na1"), ("pfd", "Na2"), ("charge_pump", "Nc1"), ("bbpd", "Nd1")]
    assert "Nb1 ibias ibias vss vss nmos_rvt l=80n nfin=4\n" in text
    first = next(line for line in text.split("\n") if line.startswith("Na1"))
    assert first.endswith("; first") and "delvtrand=" in first


def test_offsets_repeat_with_the_seed():
    once = gap.with_offsets(CELLS, 5)
    assert gap.with_offsets(CELLS, 5) == once
    assert gap.with_offsets(CELLS, 6)[1] != once[1]
    draws = np.array([offset for _, _, offset in gap.with_offsets(CELLS * 1, 7, sigma_v=0.01)[1]])
    assert np.all(np.abs(draws) < 0.05)


def test_offsets_reject_a_missing_cell_or_a_drawn_device():
    with pytest.raises(measure.MeasureError):
        gap.with_offsets(CELLS.replace(".subckt bbpd", ".subckt sampler"), 1)
    with pytest.raises(measure.MeasureError):
        gap.with_offsets(CELLS.replace("nfin=1\n", "nfin=1 delvtrand=0.01\n"), 1)
    with pytest.raises(measure.MeasureError):
        gap.with_offsets(CELLS.replace("nfin=1\n", "nfin=1\n+ l=20n\n"), 1)


def test_trim_levels_of_a_code():
    levels = gap.trim_levels(0b10000101)
    assert levels["code"] == "133"
    assert [levels[f"trim{bit}"] for bit in range(8)] == ["{vdd}", "0", "{vdd}", "0", "0", "0", "0", "{vdd}"]
    for bad in (-1, 256, 1.5):
        with pytest.raises(measure.MeasureError):
            gap.trim_levels(bad)


# balance search on a synthetic pump

def synthetic_pump(monkeypatch, zero, left=17e-6, right=21e-6):
    runs = []

    def charge(part, skew, folder, code=gap.MID_CODE):
        runs.append(skew)
        return float(charges_of([skew], zero, left, right)[0])

    monkeypatch.setattr(gap, "cycle_charge", charge)
    return runs


def test_find_balance_on_a_kinked_pump(monkeypatch, tmp_path):
    runs = synthetic_pump(monkeypatch, -5.8e-12)
    zero, slope, points = gap.find_balance(None, 0.4e-12, tmp_path)
    assert zero == pytest.approx(-5.8e-12, abs=1e-15)
    assert slope == pytest.approx(17e-6, rel=1e-6)
    assert len(runs) <= 4


def test_find_balance_reads_one_run_by_the_given_slope(monkeypatch, tmp_path):
    runs = synthetic_pump(monkeypatch, 0.2e-12, left=20e-6, right=20e-6)
    zero, _, _ = gap.find_balance(None, 0.0, tmp_path, slope=20e-6, direct=gap.AFTER_DIRECT)
    assert zero == pytest.approx(0.2e-12, abs=1e-16)
    assert len(runs) == 1


def test_find_balance_fails_beyond_its_span(monkeypatch, tmp_path):
    synthetic_pump(monkeypatch, 3e-9)
    with pytest.raises(measure.MeasureError, match="no balance point"):
        gap.find_balance(None, 0.0, tmp_path)


def test_trim_shifts_of_synthetic_edges():
    period, codes = gap.TRIM_PERIOD, gap.CODES
    delays = 30e-12 + 0.2e-12 * (np.arange(codes + 1) - 1 - gap.MID_CODE)
    delays[0] = delays[1]
    rises = 0.2e-9 + period * np.arange(codes + 1)
    marks = np.concatenate([rises + delays, rises + 30e-12])
    t = np.union1d(np.arange(0.0, rises[-1] + period, 1e-12), np.concatenate([marks, marks - 1e-15]))

    def edges(at):
        wave = np.zeros_like(t)
        for rise in at:
            wave[(t >= rise) & (t < rise + period / 2)] = 0.7
        return wave

    shifts = gap.trim_shifts(t, edges(rises + delays), edges(rises + 30e-12), 0.35)
    assert shifts[gap.MID_CODE] == 0.0
    assert np.diff(shifts) == pytest.approx(np.full(codes - 1, 0.2e-12), abs=2e-15)
    with pytest.raises(measure.MeasureError):
        gap.trim_shifts(t, edges(rises + delays), edges(rises + 30e-12), 0.35, codes=codes - 1)


def test_find_balance_stops_on_a_close_bracket(monkeypatch, tmp_path):
    # a secant step shorter than the separation is lengthened, and the two runs then bracket the zero
    runs = synthetic_pump(monkeypatch, -31.35e-12, left=18e-6, right=18e-6)
    zero, _, points = gap.find_balance(None, -31.30e-12, tmp_path, slope=18e-6)
    assert zero == pytest.approx(-31.35e-12, abs=1e-16)
    assert len(runs) == 2


def test_sampler_zero_bisects_and_fails_outside_its_span(monkeypatch, tmp_path):
    class Corner:
        vdd = 0.7

    class Sampler:
        corner = Corner()

    monkeypatch.setattr(gap, "sampler_deck", lambda part, skew: f"{skew!r}")
    for zero in (0.3e-12, -1.1e-12):
        monkeypatch.setattr(gap.spice, "run", lambda deck, folder, name, zero=zero:
                            f"cleared = 0.001\ndecided = {0.7 if float(deck) > zero else 0.0}\n")
        found, trials = gap.sampler_zero(Sampler(), tmp_path)
        assert found == pytest.approx(zero, abs=gap.SPAN / 2 ** gap.BISECT_STEPS)
        assert len(trials) == gap.BISECT_STEPS
    monkeypatch.setattr(gap.spice, "run", lambda deck, folder, name: "cleared = 0.001\ndecided = 0.7\n")
    with pytest.raises(measure.MeasureError, match="sampler between"):
        gap.sampler_zero(Sampler(), tmp_path)
