import numpy as np
import pytest

from nutiq import bench, loop, measure, ring, window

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


def window_probe(early, late, offset=1.5e-12):
    """Ideal window cell; the pins see the source skew plus an offset."""
    def probe(skews):
        return [(-early <= skew + offset <= late, skew + offset) for skew in skews]
    return probe


@pytest.mark.parametrize("early, late", [(73.4e-12, 121.7e-12), (121.7e-12, 73.4e-12)])
def test_window_edges_known_answer(early, late):
    edges = window.bisect_edges(window_probe(early, late))
    assert edges["window_early_s"] == pytest.approx(early, abs=1e-12)
    assert edges["window_late_s"] == pytest.approx(late, abs=1e-12)
    assert edges["window_early_s"] <= early and edges["window_late_s"] <= late


def test_window_edges_fail_without_an_edge():
    with pytest.raises(measure.MeasureError):
        window.bisect_edges(window_probe(500e-12, 80e-12))
    with pytest.raises(measure.MeasureError):
        window.bisect_edges(lambda skews: [(False, skew) for skew in skews])


def window_wave(level, fb_edges=1):
    t = np.arange(0, window.STOP, 0.5e-12)
    fb = clock(t, 250e6, window.START + 20e-12)
    if fb_edges == 0:
        fb = np.zeros_like(t)
    return {"time": t, "v(ref0)": clock(t, 250e6, window.START), "v(fb0)": fb,
            "v(win0)": np.full_like(t, level)}


def test_read_probes_levels_and_skew():
    [(inside, skew)] = window.read_probes(window_wave(VDD), 1, VDD)
    assert inside and skew == pytest.approx(20e-12, abs=0.1e-12)
    [(inside, _)] = window.read_probes(window_wave(0.02), 1, VDD)
    assert not inside


def test_read_probes_garbled_fails():
    with pytest.raises(measure.MeasureError):
        window.read_probes(window_wave(VDD / 2), 1, VDD)
    with pytest.raises(measure.MeasureError):
        window.read_probes(window_wave(VDD, fb_edges=0), 1, VDD)
    with pytest.raises(KeyError):
        window.read_probes(window_wave(VDD), 2, VDD)


def test_output_frequency_per_reference_cycle():
    reference = np.arange(12) * loop.REF_PERIOD + 1e-9
    period = np.where(np.arange(600) < 100, 1 / 3.2e9, 1 / 3.205e9)
    output = np.cumsum(period)
    frequency = loop.output_frequency(reference, output)
    assert frequency[0] == pytest.approx(3.2e9, rel=1e-9)
    assert frequency[-1] == pytest.approx(3.205e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        loop.output_frequency(reference, output[5:])


def test_freq_step_response_known_answer():
    baseline = 3.2e9 * (1 + 2e-3 * np.exp(-np.arange(10) / 2))
    half = 0.5 * (12.82 / 12.8 - 1)
    stepped = baseline * np.concatenate((np.ones(5), np.full(5, 1 + half)))
    response = loop.freq_step_response(stepped, baseline)
    assert response[:5] == pytest.approx(np.zeros(5), abs=1e-9)
    assert response[5:] == pytest.approx(np.full(5, 0.5), rel=1e-9)
    swapped = loop.freq_step_response(baseline, stepped)
    assert swapped[5:] == pytest.approx(np.full(5, -0.5), rel=1e-3)
    assert loop.freq_step_response(stepped, baseline[:7]).size == 7
    with pytest.raises(measure.MeasureError):
        loop.freq_step_response(stepped[:1], baseline)


def test_phase_step_response_takes_out_the_start():
    start = -20e-12 * (1 - np.exp(-np.arange(12) / 3))
    step = 47e-12 * np.exp(-np.arange(12) / 5)
    assert loop.phase_step_response(start + step, start) == pytest.approx(step, abs=1e-18)
    assert loop.phase_step_response(start, start + step) == pytest.approx(-step, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        loop.phase_step_response([1e-12], start)


def test_agreement_either_order():
    cycles = np.arange(loop.COMPARE_CYCLES + 3)
    transistor = {"phase": 47e-12 * np.exp(-cycles / 6), "freq": 1 - np.exp(-cycles / 9)}
    model = {"phase": transistor["phase"] + 6e-12 * (cycles == 3), "freq": transistor["freq"] - 0.25 * (cycles == 9)}
    forward = loop.agreement(transistor, model)
    assert forward["phase_step_error_pct"] == pytest.approx(10.0)
    assert forward["freq_step_error_pct"] == pytest.approx(25.0)
    assert loop.agreement(model, transistor) == forward
    # a difference past the compared cycles does not count
    late = {"phase": transistor["phase"] + 30e-12 * (cycles == loop.COMPARE_CYCLES + 1), "freq": transistor["freq"]}
    assert loop.agreement(transistor, late)["phase_step_error_pct"] == pytest.approx(0.0)


class FakeTrace:
    def __init__(self, events):
        self.events = events
        self.ref_time = 1e-9 + np.arange(120) * loop.REF_PERIOD


def test_placed_edge_and_missing_placement():
    assert loop.placed_edge(FakeTrace({"preset": [(1e-9, 1), (49.03e-9, 0)]})) == 13
    with pytest.raises(measure.MeasureError):
        loop.placed_edge(FakeTrace({"preset": [(1e-9, 1)]}))
    with pytest.raises(measure.MeasureError):
        loop.placed_edge(FakeTrace({"preset": [(360e-9, 0)]}))


def fake_ring(tuning, calls, failing=None):
    """Stand-in for ring.single with a linear tuning curve, recording each vctrl."""
    def single(text, corner, band, vctrl, target, folder, name, numerics, cycles):
        calls.append((vctrl, cycles))
        if failing is not None and name == failing:
            raise loop.spice.SpiceError("ngspice stopped")
        return tuning(vctrl), 1e-3, 1e-3
    return single


def test_settled_vctrl_finds_the_settled_point(monkeypatch):
    calls = []
    # slope 1.5 GHz/V, 3.2 GHz at 0.3488 V, so the short tuning's 0.3470 is 1.8 mV low
    monkeypatch.setattr(loop.ring, "single", fake_ring(lambda v: 3.2e9 + 1.5e9 * (v - 0.3488), calls))
    vctrl, points = loop.settled_vctrl("", None, 20, 0.3470, "unused")
    assert vctrl == pytest.approx(0.3488, abs=2e-6)
    assert [value for value, _ in points] == pytest.approx([0.3480, 0.3500])
    assert all(cycles == loop.SETTLED_CYCLES for _, cycles in calls)
    assert len(calls) == 2


def test_settled_vctrl_on_a_curved_band_within_reach(monkeypatch):
    # 3 GHz/V^2 of curvature, well above a band's, leaves the line 0.1 ppm off at 0.3488 V
    def tuning(v):
        return 3.2e9 + 1.5e9 * (v - 0.3488) + 3e9 * (v - 0.3488) ** 2

    monkeypatch.setattr(loop.ring, "single", fake_ring(tuning, []))
    vctrl, _ = loop.settled_vctrl("", None, 20, 0.3470, "unused")
    assert tuning(vctrl) / 3.2e9 - 1 == pytest.approx(0, abs=1e-6)


def test_settled_vctrl_from_above(monkeypatch):
    calls = []
    # 3.2 GHz at 0.3400 V lies 6 mV below the pair, beyond its reach, so a third run follows
    monkeypatch.setattr(loop.ring, "single", fake_ring(lambda v: 3.2e9 + 1.2e9 * (v - 0.3400), calls))
    vctrl, points = loop.settled_vctrl("", None, 20, 0.3470, "unused")
    assert vctrl == pytest.approx(0.3400, abs=2e-6)
    assert len(calls) == 3 and len(points) == 3


def test_settled_vctrl_failed_run_or_flat_tuning_fails(monkeypatch):
    monkeypatch.setattr(loop.ring, "single", fake_ring(lambda v: 3.2e9, [], failing="settled1"))
    with pytest.raises(loop.spice.SpiceError):
        loop.settled_vctrl("", None, 20, 0.3470, "unused")
    monkeypatch.setattr(loop.ring, "single", fake_ring(lambda v: 3.1e9, []))
    with pytest.raises(measure.MeasureError):
        loop.settled_vctrl("", None, 20, 0.3470, "unused")


def test_settled_vctrl_that_does_not_converge_fails(monkeypatch):
    # a curve that only approaches 3.2 GHz sends every secant step beyond the reach of the last two runs
    monkeypatch.setattr(loop.ring, "single", fake_ring(lambda v: 3.2e9 - 1e6 / (v - 0.3), []))
    with pytest.raises(measure.MeasureError):
        loop.settled_vctrl("", None, 20, 0.3470, "unused")


@pytest.mark.parametrize("response, onset", [([46e-12, 40e-12], 0), ([0.0, 46e-12, 40e-12], 1),
                                             ([0.0, -46e-12, -40e-12], 1), ([20e-12, 46e-12], 1)])
def test_step_onset(response, onset):
    assert loop.step_onset(response, 46e-12) == onset


@pytest.mark.parametrize("response", [[], [0.0, 0.0, 46e-12], [0.0, 10e-12, 20e-12]])
def test_step_onset_late_or_missing_fails(response):
    with pytest.raises(measure.MeasureError):
        loop.step_onset(response, 46e-12)


def test_loop_deck_starts_the_ring_bias_near_its_running_values():
    corner = bench.Corner()
    deck = loop.loop_deck("", corner, 22, 0.35, "frag.sp", 3e-9, 10e-9)
    lines = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert lines == [ring.bias_nodesets(corner).strip().replace("v(xring.", "v(xnutiq.xring.")]
    for node in ("refa", "refb", "refp", "refpf"):
        assert f"v(xnutiq.xring.xbias.{node})=" in lines[0]


def test_loop_deck_solves_with_klu_under_gear():
    deck = loop.loop_deck("", bench.Corner(), 22, 0.35, "frag.sp", 3e-9, 10e-9)
    assert deck.count(".option klu\n") == 1
    assert deck.index(".option method=gear") < deck.index(".option klu\n") < deck.index("\n.control\n")


def test_tuning_residual_in_ppm():
    assert loop.tuning_residual(loop.TARGET_HZ * (1 + 2e-6)) == pytest.approx(2.0)
    assert loop.tuning_residual(loop.TARGET_HZ * (1 - 1.4e-6)) == pytest.approx(-1.4)


def test_window_drift_of_a_settled_and_a_moving_run():
    settled = np.tile([-4.7e-12, -4.6e-12, -4.7e-12, -5.4e-12, -6.9e-12], 10)
    assert abs(loop.window_drift(settled[:45])) < loop.SETTLED_DRIFT
    moving = np.linspace(0, 40e-12, 40)
    assert loop.window_drift(moving) == pytest.approx(16 * 40e-12 / 39)


def test_window_drift_needs_two_windows():
    with pytest.raises(measure.MeasureError):
        loop.window_drift(np.zeros(2 * loop.PHASE_CYCLES - 1))


def test_loop_deck_step_and_stop_lattice():
    corner = bench.Corner()
    deck = loop.loop_deck("", corner, 22, 0.32, "dsm.sp", 3e-9, 40e-9)
    assert f" 0 {loop.MAX_STEP:g}\n" in deck and ".option method=gear " in deck
    assert "Vtie_bias_start bias_start 0 0\n" in deck
    coarse = loop.loop_deck("", corner, 22, 0.32, "dsm.sp", 3e-9, 40e-9, max_step=2e-12, lattice=4e-12)
    assert "tran 0.5p 4.0002001235e-08 0 2e-12\n" in coarse


def test_trim_levels_and_the_deck_ties():
    assert loop.trim_levels(128) == {f"lock_trim{bit}": int(bit == 7) for bit in range(7, -1, -1)}
    assert list(loop.trim_levels(5)) == [f"lock_trim{bit}" for bit in range(7, -1, -1)]
    with pytest.raises(ValueError):
        loop.trim_levels(256)
    deck = loop.loop_deck("", bench.Corner(), 22, 0.35, "frag.sp", 3e-9, 10e-9)
    assert ("+ preset gear cp_trim1 cp_trim0 lock_trim7 lock_trim6 lock_trim5 lock_trim4 lock_trim3 lock_trim2 "
            "lock_trim1 lock_trim0 bias_start bb_late ring_late in_window vip 0 nutiq\n") in deck
    assert "Vtie_lock_trim7 lock_trim7 vip 0\nVtie_lock_trim6 lock_trim6 0 0\n" in deck
    assert "Cring ring_late 0 {3f*cap_scale}\n" in deck
