import shutil
from pathlib import Path

import numpy as np
import pytest

from nutiq import bench, spice, supply
from nutiq.measure import MeasureError

CASES = Path(__file__).parent / "cases"

PERIOD = 312.5e-12
SENSITIVITY = 0.02
VDD = 0.7


def sine_bounce(amplitude, hz, stop=200e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * hz * time)


# budget from a known bounce

def test_excess_time_matches_the_closed_form_for_a_sine():
    amplitude, hz = 10e-3, 50e6
    time, bounce = sine_bounce(amplitude, hz)
    omega = 2 * np.pi * hz
    expected = -SENSITIVITY / VDD * amplitude / omega * (1 - np.cos(omega * time))
    found = supply.excess_time(time, bounce, SENSITIVITY, VDD)
    assert found == pytest.approx(expected, abs=1e-17)


def test_budget_peak_to_peak_of_a_sine():
    # 2 S A / (V omega) = 1.819 ps for 10 mV at 50 MHz
    amplitude, hz = 10e-3, 50e6
    time, bounce = sine_bounce(amplitude, hz)
    edges = 5e-9 + np.arange(600) * PERIOD
    shift = supply.budget_shift(time, bounce, SENSITIVITY, VDD, edges)
    expected = 2 * SENSITIVITY * amplitude / (VDD * 2 * np.pi * hz)
    assert supply.peak_to_peak(shift) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(1.819e-12, rel=1e-3)


def test_budget_scales_with_sensitivity_and_bounce():
    time, bounce = sine_bounce(10e-3, 200e6, stop=50e-9)
    edges = 2e-9 + np.arange(120) * PERIOD
    base = supply.peak_to_peak(supply.budget_shift(time, bounce, SENSITIVITY, VDD, edges))
    double = supply.peak_to_peak(supply.budget_shift(time, 2 * bounce, SENSITIVITY, VDD, edges))
    half = supply.peak_to_peak(supply.budget_shift(time, bounce, SENSITIVITY / 2, VDD, edges))
    assert double == pytest.approx(2 * base, rel=1e-9)
    assert half == pytest.approx(base / 2, rel=1e-9)


def test_high_supply_makes_a_positive_sensitivity_early():
    time = np.linspace(0, 10e-9, 1001)
    bounce = np.full(time.shape, 5e-3)
    # 5 mV over 10 ns at S = 0.02 and 0.7 V: 1.4286 ps early
    assert supply.excess_time(time, bounce, SENSITIVITY, VDD)[-1] == pytest.approx(-1.4286e-12, rel=1e-4)
    assert supply.excess_time(time, bounce, -SENSITIVITY, VDD)[-1] == pytest.approx(1.4286e-12, rel=1e-4)


@pytest.mark.parametrize("edges", [
    np.array([1e-9, 2e-9, 60e-9]),
    np.array([1e-9, np.nan, 3e-9]),
    np.array([2e-9, 1e-9, 3e-9]),
])
def test_budget_rejects_edges_outside_or_garbled(edges):
    time, bounce = sine_bounce(10e-3, 200e6, stop=50e-9)
    with pytest.raises(MeasureError):
        supply.budget_shift(time, bounce, SENSITIVITY, VDD, edges)


def test_excess_time_rejects_a_garbled_bounce():
    time, bounce = sine_bounce(10e-3, 200e6, stop=5e-9)
    bounce[100] = np.nan
    with pytest.raises(MeasureError):
        supply.excess_time(time, bounce, SENSITIVITY, VDD)
    with pytest.raises(MeasureError):
        supply.excess_time(time[::-1], bounce, SENSITIVITY, VDD)


# edge difference on synthetic edges

def modulated_edges(amplitude, count=200, offset=0.0):
    # 16 ring cycles per modulation period, so edges land on both peaks
    reference = 1e-9 + np.arange(count) * PERIOD
    modulation = amplitude * np.sin(2 * np.pi * reference / (16 * PERIOD))
    return reference, reference + offset + modulation


def test_edge_difference_recovers_a_known_modulation():
    reference, edges = modulated_edges(1.5e-12, offset=4e-12)
    difference = supply.edge_difference(edges, reference, 16, 80)
    assert supply.peak_to_peak(difference) == pytest.approx(3.0e-12, rel=1e-6)
    assert np.mean(difference) == pytest.approx(4e-12, abs=1e-15)


def test_edge_difference_sign_follows_the_order():
    reference, edges = modulated_edges(1.5e-12, offset=4e-12)
    forward = supply.edge_difference(edges, reference, 16, 80)
    backward = supply.edge_difference(reference, edges, 16, 80)
    assert backward == pytest.approx(-forward, abs=1e-18)
    assert np.mean(forward) > 0


def test_edge_difference_uses_only_the_measured_cycles():
    reference, edges = modulated_edges(1.5e-12)
    # a large start-up disturbance before the window is not counted
    edges[:10] += 50e-12
    difference = supply.edge_difference(edges, reference, 16, 80)
    assert supply.peak_to_peak(difference) == pytest.approx(3.0e-12, rel=1e-6)


def test_edge_difference_fails_on_an_extra_edge():
    reference, edges = modulated_edges(1.5e-12)
    edges = np.sort(np.append(edges, edges[40] + PERIOD / 3))
    with pytest.raises(MeasureError):
        supply.edge_difference(edges, reference, 16, 80)


def test_edge_difference_fails_on_a_short_run():
    reference, edges = modulated_edges(1.5e-12, count=60)
    with pytest.raises(MeasureError):
        supply.edge_difference(edges, reference, 16, 80)
    with pytest.raises(MeasureError):
        supply.edge_difference(reference[:200], edges[:60], 16, 80)


@pytest.mark.parametrize("damage", ["nan", "order"])
def test_edge_difference_fails_on_garbled_edges(damage):
    reference, edges = modulated_edges(1.5e-12)
    if damage == "nan":
        edges[30] = np.nan
    else:
        edges[[30, 31]] = edges[[31, 30]]
    with pytest.raises(MeasureError):
        supply.edge_difference(edges, reference, 16, 80)


# sensitivity at the bounce's tone

@pytest.mark.parametrize("sensitivity", [0.1, -0.03])
def test_tone_sensitivity_recovers_an_integrating_ring(sensitivity):
    time, bounce = sine_bounce(15e-3, 243e6, stop=40e-9)
    edges = 5e-9 + np.arange(100) * PERIOD
    shift = supply.budget_shift(time, bounce, sensitivity, VDD, edges) + 3e-12
    found = supply.tone_sensitivity(time, bounce, edges, shift, 243e6, VDD)
    assert found == pytest.approx(sensitivity, rel=0.03)


def test_tone_sensitivity_ignores_a_pure_delay():
    # a delay of 0.1 ps/mV in phase with the bounce is no frequency change
    time, bounce = sine_bounce(15e-3, 243e6, stop=40e-9)
    edges = 5e-9 + np.arange(100) * PERIOD
    shift = -0.1e-12 / 1e-3 * np.interp(edges, time, bounce)
    assert abs(supply.tone_sensitivity(time, bounce, edges, shift, 243e6, VDD)) < 0.01


def test_tone_sensitivity_rejects_mismatched_shifts():
    time, bounce = sine_bounce(15e-3, 243e6, stop=40e-9)
    edges = 5e-9 + np.arange(100) * PERIOD
    with pytest.raises(MeasureError):
        supply.tone_sensitivity(time, bounce, edges, np.zeros(99), 243e6, VDD)
    with pytest.raises(MeasureError):
        supply.tone_sensitivity(time, bounce, edges + 30e-9, np.zeros(100), 243e6, VDD)


# bounce spectrum

def test_spectrum_finds_the_dominant_line_and_the_low_share():
    time = np.arange(0.0, 100e-9, 1e-12)
    bounce = 10e-3 * np.sin(2 * np.pi * 220e6 * time) + 3e-3 * np.sin(2 * np.pi * 20e6 * time)
    peak, low = supply.spectrum_peak(time, bounce, 0.0, time[-1])
    assert peak == pytest.approx(220e6, abs=10e6)
    # power ratio 0.09 : 1
    assert low == pytest.approx(0.09 / 1.09, rel=0.1)


def test_spectrum_of_a_slow_bounce_is_low():
    time = np.arange(0.0, 100e-9, 1e-12)
    bounce = 10e-3 * np.sin(2 * np.pi * 20e6 * time) + 3e-3 * np.sin(2 * np.pi * 220e6 * time)
    peak, low = supply.spectrum_peak(time, bounce, 0.0, time[-1])
    assert peak == pytest.approx(20e6, abs=10e6)
    assert low > 0.85


def test_spectrum_rejects_a_flat_or_short_record():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        supply.spectrum_peak(time, np.zeros(time.shape), 0.0, time[-1])
    with pytest.raises(MeasureError):
        supply.spectrum_peak(time, np.sin(time * 1e9), 0.0, 20e-9)


# runs and deck

def wave(time, supply_v, ground_v=0.0):
    return {"time": time, "v(vdd_die)": np.asarray(supply_v) + ground_v, "v(vss_die)": np.full(time.shape, ground_v)}


def test_supply_difference_against_the_quiet_run():
    time = np.linspace(0, 10e-9, 101)
    quiet = wave(np.linspace(0, 10e-9, 51), np.full(51, 0.698))
    loud = wave(time, 0.698 + 0.01 * np.sin(time * 1e9), ground_v=0.003)
    found_time, bounce = supply.supply_difference(loud, quiet)
    assert bounce == pytest.approx(0.01 * np.sin(found_time * 1e9), abs=1e-12)


def test_supply_difference_needs_the_quiet_run_to_cover():
    quiet = wave(np.linspace(0, 5e-9, 51), np.full(51, 0.7))
    loud = wave(np.linspace(0, 10e-9, 101), np.full(101, 0.7))
    with pytest.raises(MeasureError):
        supply.supply_difference(loud, quiet)


@pytest.mark.parametrize("case", ["supply_wave_garbled.txt", "supply_wave_no_ground.txt", None])
def test_read_run_fails_on_a_missing_or_garbled_run(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "wave.txt")
    with pytest.raises(spice.SpiceError):
        supply.read_run(tmp_path)


def test_read_run_splits_the_dies(tmp_path):
    # the aggressor die 5 mV low and its ground 1 mV high, one repeated time dropped
    header = ("time v(xquiet.out0) v(xquiet.ph0) v(xquiet.ph4) v(quiet_vdd) v(quiet_vss) v(xquiet.vctrl) "
              "v(xloud.out0) v(xloud.ph0) v(xloud.ph4) v(loud_vdd) v(loud_vss) v(xloud.vctrl)")
    row = "0.1 0.2 0.3 0.70 0 0.34 0.1 0.2 0.3 0.695 0.001 0.34"
    lines = [header] + [f"{time} {row}" for time in ("0", "1e-12", "1e-12", "2e-12")]
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    quiet, loud = supply.read_run(tmp_path)
    assert quiet["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert set(quiet) == set(loud) == {"time", "v(out0)", "v(ph0)", "v(ph4)", "v(vdd_die)", "v(vss_die)", "v(vctrl)"}
    _, bounce = supply.supply_difference(loud, quiet)
    assert bounce == pytest.approx(np.full(3, -6e-3), abs=1e-12)


def test_output_edges_use_the_die_rails():
    # Rising through the die's mid-rail at 62.5 ps and every 250 ps after. Half of vdd above
    # the board's ground would give edges 5.7 ps early.
    time = np.linspace(0, 1e-9, 1001)
    ground = 0.05
    out = ground + 0.35 - 0.35 * np.cos(2 * np.pi * 4e9 * time)
    edges = supply.output_edges({"time": time, "v(out0)": out, "v(vdd_die)": np.full(time.shape, ground + 0.7),
                                 "v(vss_die)": np.full(time.shape, ground)})
    assert edges == pytest.approx(62.5e-12 + np.arange(4) * 250e-12, abs=0.05e-12)


def test_aggressor_sources_are_seeded_and_start_alike():
    first = supply.aggressor_sources(0.7, 30)
    assert first == supply.aggressor_sources(0.7, 30)
    assert first != supply.aggressor_sources(0.7, 30, seed=supply.SEED + 1)
    quiet = supply.aggressor_sources(0.7, 30, active=False, inputs="quiet", ground="quiet_vss")
    for index, (loud_line, quiet_line) in enumerate(zip(first.splitlines(), quiet.splitlines())):
        level = quiet_line.split()[-1]
        assert quiet_line.startswith(f"Vquiet{index} quiet{index} quiet_vss ")
        assert loud_line.startswith(f"Vloud{index} loud{index} loud_vss pwl(")
        assert loud_line.split("pwl(")[1].split()[1] == level
    assert len(first.splitlines()) == supply.AGGRESSORS


SOLUTION_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_die                               0.699686
vss_die                            0.000313623
pattern0                           0.000313623
xring.ph0                             0.337408
vctrl                                 0.345829
lbond_vss#branch                   -0.00261353

 Reference value :  0.00000e+00
"""


def test_initial_solution_reads_the_node_table():
    solution = supply.initial_solution("ngspice header\n" + SOLUTION_LOG)
    assert solution == {"vdd_die": 0.699686, "vss_die": 0.000313623, "pattern0": 0.000313623,
                        "xring.ph0": 0.337408, "vctrl": 0.345829}
    with pytest.raises(spice.SpiceError):
        supply.initial_solution("Error: Transient op failed")
    with pytest.raises(spice.SpiceError):
        supply.initial_solution(SOLUTION_LOG.split("vdd_die")[0])


def test_start_state_sets_both_dies_to_the_quiet_solution():
    corner = bench.Corner()
    text = supply.start_state(corner, 0.343, supply.DIES, supply.initial_solution(SOLUTION_LOG))
    assert text.startswith(".ic v(xquiet.vctrl)=0.343000 v(xquiet.xfilter.vc1)=0.343000 v(xloud.vctrl)=0.343000")
    for name, value in (("quiet_vdd", "0.699686"), ("loud_vss", "0.000313623"), ("xquiet.xring.ph0", "0.337408"),
                        ("xloud.xring.ph0", "0.337408")):
        assert f"v({name})={value}" in text
    # vctrl stays held, and the aggressor inputs are set by their sources
    assert "pattern0" not in text and "v(xloud.vctrl)=0.345829" not in text


def test_deck_of_both_dies_is_complete():
    corner = bench.Corner()
    text = supply.deck("* includes\n", corner, 22, 0.343, 10e-9, 4e-12, 8, supply.initial_solution(SOLUTION_LOG))
    assert "${" not in text and "$" not in text
    assert text.startswith("* supply bench")
    # band 22 is 10110, bit 4 first
    assert "ph7 vdd_die vss_die vdd_die vdd_die vss_die bias_start vdd_die vss_die ring" in text
    assert text.count("Xaggressor") == supply.AGGRESSORS
    assert [line.split()[-1] for line in text.splitlines() if line.startswith(("Xquiet ", "Xloud "))] == ["die", "die"]
    assert ".tran 4.000e-12 " in text and "wrdata wave.txt v(xquiet.out0)" in text
    for index in range(supply.AGGRESSORS):
        assert f"Vquiet{index} quiet{index} quiet_vss " in text
        assert f"Vloud{index} loud{index} loud_vss pwl(" in text
    assert not any("pwl" in line for line in text.splitlines() if line.startswith("Vquiet"))
    with pytest.raises(supply.SupplyError):
        supply.band_nodes(32)


def test_flat_start_deck_is_the_quiet_die_alone():
    corner = bench.Corner()
    text = supply.deck("* includes\n", corner, 22, 0.343, supply.START_RUN, 4e-12, 8)
    assert "${" not in text and "$" not in text
    assert ".subckt die" not in text and ".ends die" not in text and "Xquiet" not in text
    assert "wrdata" not in text
    for index in range(supply.AGGRESSORS):
        assert f"Vpattern{index} pattern{index} vss_die " in text
    assert ".ic v(vctrl)=0.343000 v(xfilter.vc1)=0.343000\n.nodeset v(xring.xbias.refa)=0.26" in text
    # the inputs start at the levels of the two dies' run
    both = supply.deck("* includes\n", corner, 22, 0.343, 10e-9, 4e-12, 8, {"vdd_die": 0.7})
    for index in range(supply.AGGRESSORS):
        flat = next(line for line in text.splitlines() if line.startswith(f"Vpattern{index} "))
        quiet = next(line for line in both.splitlines() if line.startswith(f"Vquiet{index} "))
        assert flat.split()[-1] == quiet.split()[-1]
