import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nutiq import bench, cornerloop, measure

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
T_VCO = 4e-9 / 12.8
LSB = 1.7e-12


# divider delay

def test_edge_delay_known():
    clock = 1e-9 + T_VCO * np.arange(40)
    output = clock[[12, 25]] + 87e-12
    assert cornerloop.edge_delay(clock, output) == pytest.approx([87e-12, 87e-12], abs=1e-18)


def test_edge_delay_takes_the_clock_edge_before():
    clock = np.array([0.0, 1e-9, 2e-9])
    assert cornerloop.edge_delay(clock, [1.9e-9])[0] == pytest.approx(0.9e-9)
    assert cornerloop.edge_delay(clock, [1.1e-9])[0] == pytest.approx(0.1e-9)


def test_edge_delay_bad_input_fails():
    clock = np.array([1e-9, 2e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        cornerloop.edge_delay(clock, [0.5e-9])
    with pytest.raises(measure.MeasureError):
        cornerloop.edge_delay(clock[::-1], [2.5e-9])
    with pytest.raises(measure.MeasureError):
        cornerloop.edge_delay(clock, [])


# modulator schedule

def test_schedule_known_answer():
    codes, moduli = cornerloop.modulator_schedule(12, 52429, 11765, 7, acc_reset=52429)
    assert codes.tolist() == [0, 147, 110, 74, 37, 0, 147]
    assert moduli.tolist() == [12, 13, 13, 13, 13, 12, 13]


def test_schedule_matches_the_rtl(tmp_path):
    nf_int, nf_frac, gain = 12, 52429, 11765
    vvp = tmp_path / "dsm_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "dsm_tb", "-o", str(vvp),
                    "-P", f"dsm_tb.NF_INT={nf_int}", "-P", f"dsm_tb.NF_FRAC={nf_frac}",
                    "-P", f"dsm_tb.GAIN={gain}", "-P", f"dsm_tb.ACC_RESET={nf_frac}",
                    str(ROOT / "rtl" / "nutiq_dsm.sv"), str(ROOT / "tests" / "dsm_tb.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    edges = np.array([[int(ratio), int(code)] for ratio, code in
                      re.findall(r"^edge \d+ ratio (\d+) code (\d+)", output, re.MULTILINE)])
    assert len(edges) == 200

    # the test bench prints what each edge writes, the loop uses it one edge later
    codes, moduli = cornerloop.modulator_schedule(nf_int, nf_frac, gain, 201, acc_reset=nf_frac)
    assert codes[1:].tolist() == edges[:, 1].tolist()
    assert moduli[1:].tolist() == edges[:, 0].tolist()
    assert codes[0] == 0 and moduli[0] == nf_int


def test_schedule_bad_words_fail():
    with pytest.raises(cornerloop.CornerloopError):
        cornerloop.modulator_schedule(12, 70000, 11765, 10)
    with pytest.raises(cornerloop.CornerloopError):
        cornerloop.modulator_schedule(12, 52429, 11765, 0)


# counts between fb_clk edges

def loop_edges(moduli, codes, jitter=0.0):
    """fb_clk and output edges of an ideal divider and DTC."""
    divider = 2e-9 + T_VCO * np.concatenate(([0], np.cumsum(moduli[:len(codes) - 1])))
    feedback = divider + 60e-12 + np.asarray(codes) * LSB + jitter
    output = 2e-9 - 0.3 * T_VCO + T_VCO * np.arange(sum(moduli) + 20)
    return feedback, output


def test_counts_right_modulus():
    codes, moduli = cornerloop.modulator_schedule(12, 52429, 11765, 11, acc_reset=52429)
    feedback, output = loop_edges(moduli, codes)
    errors, checked, counts = cornerloop.count_errors(feedback, output, codes, moduli, LSB)
    assert (errors, checked) == (0, 10)
    assert counts == pytest.approx(moduli[:10], abs=0.01)


def test_counts_catch_a_wrong_modulus():
    codes, moduli = cornerloop.modulator_schedule(12, 52429, 11765, 11, acc_reset=52429)
    actual = moduli.copy()
    actual[4] += 1
    feedback, output = loop_edges(actual, codes)
    assert cornerloop.count_errors(feedback, output, codes, moduli, LSB)[0] == 1


def test_counts_catch_a_code_of_the_wrong_sign():
    codes, moduli = cornerloop.modulator_schedule(12, 52429, 11765, 11, acc_reset=52429)
    feedback, output = loop_edges(moduli, -codes)
    assert cornerloop.count_errors(feedback, output, codes, moduli, LSB)[0] > 0


def test_counts_garbled_input_fails():
    codes, moduli = cornerloop.modulator_schedule(12, 52429, 11765, 11, acc_reset=52429)
    feedback, output = loop_edges(moduli, codes)
    with pytest.raises(measure.MeasureError):
        cornerloop.count_errors(feedback[::-1], output, codes, moduli, LSB)
    with pytest.raises(measure.MeasureError):
        cornerloop.count_errors(feedback, output[:5], codes, moduli, LSB)
    with pytest.raises(measure.MeasureError):
        cornerloop.count_errors(feedback, output, codes[:4], moduli, LSB)
    with pytest.raises(measure.MeasureError):
        cornerloop.count_errors(feedback, output, codes, moduli, 0.0)


# vctrl samples and the sign of the correction

def test_samples_before_edges():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.3 + 1e6 * time
    samples = cornerloop.samples_before(time, value, [2e-9, 8e-9], lead=0.5e-9)
    assert samples == pytest.approx([0.3015, 0.3075])
    with pytest.raises(measure.MeasureError):
        cornerloop.samples_before(time, value, [0.2e-9], lead=0.5e-9)


def test_correction_sign_right_in_every_order():
    late, centre, early = (40e-12, 2e-3), (0.0, 0.5e-3), (-40e-12, -1e-3)
    assert cornerloop.correction_sign([late, centre, early]) == 1
    assert cornerloop.correction_sign([early, late, centre]) == 1
    assert cornerloop.correction_sign([centre, early, late]) == 1


def test_correction_sign_wrong():
    assert cornerloop.correction_sign([(40e-12, -2e-3), (0.0, 0.0), (-40e-12, 1e-3)]) == 0
    assert cornerloop.correction_sign([(-40e-12, 1e-3), (0.0, 0.0), (40e-12, -2e-3)]) == 0


def test_correction_sign_scores_each_run_against_the_centre():
    # every run drifts up with a slow ring, and only the centre run shows by how much
    assert cornerloop.correction_sign([(40e-12, 4e-3), (0.0, 2.5e-3), (-40e-12, 1.6e-3)]) == 1
    # late above the early run but below the centre run
    assert cornerloop.correction_sign([(40e-12, 2.0e-3), (0.0, 2.5e-3), (-40e-12, 1.6e-3)]) == 0
    assert cornerloop.correction_sign([(-40e-12, 1.6e-3), (40e-12, 2.0e-3), (0.0, 2.5e-3)]) == 0
    # early below the late run but above the centre run
    assert cornerloop.correction_sign([(40e-12, 4e-3), (0.0, 1.2e-3), (-40e-12, 1.6e-3)]) == 0
    assert cornerloop.correction_sign([(0.0, 1.2e-3), (-40e-12, 1.6e-3), (40e-12, 4e-3)]) == 0


def test_correction_sign_needs_three_runs_on_both_sides():
    with pytest.raises(measure.MeasureError):
        cornerloop.correction_sign([(40e-12, 2e-3), (30e-12, 1e-3), (10e-12, 0.0)])
    with pytest.raises(measure.MeasureError):
        cornerloop.correction_sign([(40e-12, 2e-3), (-40e-12, 1e-3)])
    with pytest.raises(measure.MeasureError):
        cornerloop.correction_sign([(40e-12, 2e-3), (-40e-12, -1e-3), (-40e-12, 0.0)])
    with pytest.raises(measure.MeasureError):
        cornerloop.correction_sign([(40e-12, np.nan), (0.0, 0.0), (-40e-12, 1e-3)])


# settling figures

def clock(time, frequency, delay=0.0):
    return VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * frequency * (time - delay))))


def settle_wave(fb_delay, output_ppm):
    time = np.arange(0, 40 * cornerloop.REF_PERIOD, 0.5e-12)
    return {
        "time": time,
        "v(ref_clk)": clock(time, cornerloop.REF_HZ),
        "v(fb_clk)": clock(time, cornerloop.REF_HZ, fb_delay),
        "v(phase0)": clock(time, cornerloop.TARGET_HZ * (1 + output_ppm * 1e-6)),
    }


def test_settle_figures_known():
    late = cornerloop.settle_figures(settle_wave(7e-12, 60.0), VDD)
    early = cornerloop.settle_figures(settle_wave(-3e-12, -150.0), VDD)
    assert late["phase_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert late["freq_error_ppm"] == pytest.approx(60.0, abs=2.0)
    assert early["phase_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert early["freq_error_ppm"] == pytest.approx(150.0, abs=2.0)
    assert late["drift_ps"] == pytest.approx(0.0, abs=0.01)
    assert late["settled"] and early["settled"]


@pytest.mark.parametrize("step_ps, settled", [(2.0, False), (0.6, True)])
def test_settle_drift_between_windows(step_ps, settled):
    wave = settle_wave(0.0, 0.0)
    time = wave["time"]
    # fb_clk later by step_ps over the last 16 cycles than before them, judged against the loop bench's 1 ps
    shift = np.where(time > 40 * cornerloop.REF_PERIOD - 16.5 * cornerloop.REF_PERIOD, step_ps * 1e-12, 0.0)
    wave["v(fb_clk)"] = clock(time - shift, cornerloop.REF_HZ)
    figures = cornerloop.settle_figures(wave, VDD)
    assert figures["drift_ps"] == pytest.approx(step_ps, abs=0.05)
    assert figures["phase_error_ps"] == pytest.approx(step_ps, abs=0.05)
    assert figures["settled"] == settled


def test_settle_figures_missing_clock_fails():
    wave = settle_wave(0.0, 0.0)
    wave["v(fb_clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        cornerloop.settle_figures(wave, VDD)
    short = {name: values[:len(values) // 4] for name, values in settle_wave(0.0, 0.0).items()}
    with pytest.raises(measure.MeasureError):
        cornerloop.settle_figures(short, VDD)


# transistor deck

def tran_fit(dtc_range, trim_code=128):
    return {"band": 21, "vctrl_v": 0.333, "dtc_range": dtc_range, "trim_code": trim_code}


def test_transistor_deck_starts_the_divider_low():
    deck = cornerloop.transistor_deck("", bench.Corner(), tran_fit(0), "dsm.sp", 3e-9, 40e-9)
    assert ".ic v(xnutiq.xmmd.qs)=0 v(xnutiq.xmmd.qsb)=0.7 v(xnutiq.xmmd.m1)=0\n" in deck
    assert deck.index(".ic v(xnutiq.xmmd.qs)=0") < deck.index("\n.control\n")
    assert deck.count(".option klu\n") == 1
    assert "Vtie_dtc_range dtc_range 0 0\n" in deck


def test_transistor_deck_ties_the_long_range():
    deck = cornerloop.transistor_deck("", bench.Corner(), tran_fit(1), "dsm.sp", 3e-9, 40e-9)
    assert "Vtie_dtc_range dtc_range vip 0\n" in deck
    assert "Vtie_dtc_range dtc_range 0 0\n" not in deck


def test_transistor_deck_ties_the_trim_code():
    deck = cornerloop.transistor_deck("", bench.Corner(), tran_fit(0, 0b10010110), "dsm.sp", 3e-9, 40e-9)
    for bit, level in zip(range(7, -1, -1), "10010110"):
        assert f"Vtie_lock_trim{bit} lock_trim{bit} {'vip' if level == '1' else '0'} 0\n" in deck
    assert " ring_late in_window vip 0 nutiq\n" in deck


def test_transistor_deck_step_follows_the_corner():
    corner = bench.Corner()
    assert "tran 0.5p 4.0002001235e-08 0 4e-12\n" in cornerloop.transistor_deck("", corner, tran_fit(0), "dsm.sp", 3e-9, 40e-9)
    corner.process = "ff"
    deck = cornerloop.transistor_deck("", corner, tran_fit(0), "dsm.sp", 3e-9, 40e-9)
    assert "tran 0.5p 4.0002001235e-08 0 3e-12\n" in deck
    assert " 0 4e-12\n" not in deck


# settling deck

def test_settle_deck_step():
    fit = {"band": 22, "hz": 3.2e9, "kvco": 1.6e9, "vctrl_v": 0.35, "div_delay_s": 30e-12,
           "vctrl_start": 0.35, "dtc_range": 0, "trim_code": 200}
    deck = cornerloop.settle_deck("", bench.Corner(), fit, "dsm.sp", 3e-9, 600e-9)
    assert "tran 0.5p 6.0000150123e-07 0 3e-12\n" in deck
    assert ".option method=gear rshunt=1e10\n* matrix solver\n.option klu\n.control\n" in deck
    assert "Vtie_lock_trim7 lock_trim7 vip 0\nVtie_lock_trim6 lock_trim6 vip 0\nVtie_lock_trim5 lock_trim5 0 0\n" in deck


# lock-point trim

def linear_shifts(step=0.28e-12):
    return (np.arange(256) - 128) * step


def test_trim_code_cancels_the_gap():
    assert cornerloop.trim_code(linear_shifts(), 0.0) == 128
    assert cornerloop.trim_code(linear_shifts(), -2.8e-12) == 138
    assert cornerloop.trim_code(linear_shifts(), 1.0e-12) == 124
    assert cornerloop.trim_code(linear_shifts(), 0.13e-12) == 128
    assert cornerloop.trim_code(linear_shifts(), 0.15e-12) == 127


def test_trim_code_goes_to_a_rail_beyond_the_range():
    assert cornerloop.trim_code(linear_shifts(), -60e-12) == 255
    assert cornerloop.trim_code(linear_shifts(), 60e-12) == 0


def test_trim_code_refuses_a_bad_table():
    shifts = linear_shifts()
    shifts[40] = shifts[39]
    for table, gap in ((shifts, 0.0), (linear_shifts()[:255], 0.0), (linear_shifts(), np.nan)):
        with pytest.raises(measure.MeasureError):
            cornerloop.trim_code(table, gap)


def test_settle_start_on_the_first_edge():
    edge, stop = cornerloop.settle_start(3.7416e-9, 13.45e-12, 64)
    assert edge == pytest.approx(3.72815e-9, abs=1e-18)
    assert stop == pytest.approx(3.72815e-9 + 64.5 * 4e-9, abs=1e-18)
    edge, stop = cornerloop.settle_start(3.7676e-9, 17.0e-12)
    assert edge == pytest.approx(3.7506e-9, abs=1e-18)
    assert stop - edge == pytest.approx((cornerloop.SETTLE_CYCLES + 0.5) * cornerloop.REF_PERIOD)


def test_settle_start_bad_input_fails():
    for first, driver, cycles in ((np.nan, 13e-12, 64), (3.7e-9, -13e-12, 64), (3.7e-9, 13e-12, 31),
                                  (0.9e-9, 13e-12, 64)):
        with pytest.raises(cornerloop.CornerloopError):
            cornerloop.settle_start(first, driver, cycles)


# failed runs

def stub_bench(monkeypatch, tmp_path, failing):
    """main() with every simulation stubbed out, and the runs named in failing stopping."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(bench, "includes", lambda corner, parents=(): "")
    monkeypatch.setattr(cornerloop, "fit_ring",
                        lambda *args: {"band": 22, "vctrl_v": 0.348, "hz": 3.2e9, "kvco": 1.6e9,
                                       "kvco_source": "from the committed fit"})
    monkeypatch.setattr(cornerloop, "divider_delay", lambda *args: 32.6e-12)
    monkeypatch.setattr(cornerloop, "dtc_timing", lambda *args: {"range": 0, "lsb_s": LSB, "offset_s": 60e-12})
    monkeypatch.setattr(cornerloop, "pump_offset", lambda *args: -2.8e-12)
    monkeypatch.setattr(cornerloop, "sampler_zero", lambda *args: 0.0)
    monkeypatch.setattr(cornerloop, "trim_table", lambda *args: (linear_shifts(), "the committed fit"))
    monkeypatch.setattr(cornerloop.cosim, "write_fragment", lambda *args, **kwargs: tmp_path / "dsm.sp")
    monkeypatch.setattr(cornerloop, "settle_deck", lambda *args: "settle deck")
    monkeypatch.setattr(cornerloop, "transistor_deck", lambda *args: "transistor deck")

    def run_deck(deck, folder, name, written):
        if name in failing:
            raise cornerloop.spice.SpiceError(f"{name} stopped")
        return {"name": name}

    monkeypatch.setattr(cornerloop, "run_deck", run_deck)
    monkeypatch.setattr(cornerloop, "probe_edges", lambda wave, vdd, ref_edge: (3.7e-9, 13e-12))
    monkeypatch.setattr(cornerloop, "settle_figures", lambda wave, vdd: {
        "phase_error_ps": 2.5, "freq_error_ppm": 12.0, "drift_ps": 0.1, "settled": True,
        "errors_ps": np.array([0.0, 2.5])})
    changes = {"tran_late": (40e-12, 1.4e-3), "tran_centre": (0.0, 0.4e-3), "tran_early": (-40e-12, -0.5e-3)}
    monkeypatch.setattr(cornerloop, "transistor_figures",
                        lambda name, wave, *args: (0, changes[wave["name"]]))


def test_all_runs_give_every_figure(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, failing=())
    assert cornerloop.main(["--jobs", "3"]) == 0
    out = capsys.readouterr().out
    for line in ("settle_phase_error_ps = 2.5", "settle_freq_error_ppm = 12", "tran_count_errors = 0",
                 "tran_correction_sign = 1", "moved +0.10 ps from the 16 before, settled (bound 1 ps)"):
        assert line in out


def test_settling_run_starts_on_the_first_edge(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, failing=())
    placed = []
    monkeypatch.setattr(cornerloop, "settle_deck", lambda *args: placed.append(args[-2:]) or "settle deck")
    assert cornerloop.main(["--jobs", "3"]) == 0
    probe, settle = placed
    assert settle[0] == pytest.approx(3.7e-9 - 13e-12, abs=1e-18)
    assert settle[1] - settle[0] == pytest.approx((cornerloop.SETTLE_CYCLES + 0.5) * cornerloop.REF_PERIOD)


def test_stopped_settling_run_keeps_the_transistor_figures(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, failing=("settle",))
    with pytest.raises(cornerloop.CornerloopError, match="settling run"):
        cornerloop.main(["--jobs", "3"])
    out = capsys.readouterr().out
    assert "tran_count_errors = 0" in out
    assert "tran_correction_sign = 1" in out
    assert "settle_phase_error_ps" not in out
    assert "settle_freq_error_ppm" not in out


def test_stopped_transistor_run_keeps_the_settling_figures(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, failing=("tran_centre",))
    with pytest.raises(cornerloop.CornerloopError, match="centre run"):
        cornerloop.main(["--jobs", "3"])
    out = capsys.readouterr().out
    assert "settle_phase_error_ps = 2.5" in out
    assert "tran_count_errors" not in out
    assert "tran_correction_sign" not in out


def test_failed_transistor_probe_keeps_the_settling_figures(monkeypatch, tmp_path, capsys):
    stub_bench(monkeypatch, tmp_path, failing=("tran_probe",))
    with pytest.raises(cornerloop.CornerloopError, match="transistor probe"):
        cornerloop.main(["--jobs", "3"])
    out = capsys.readouterr().out
    assert "settle_freq_error_ppm = 12" in out
    assert "tran_count_errors" not in out


def test_bench_exits_non_zero_when_a_run_stops(monkeypatch, tmp_path):
    stub_bench(monkeypatch, tmp_path, failing=("settle",))
    with pytest.raises(SystemExit) as stop:
        bench.command(lambda: cornerloop.main(["--jobs", "1"]), "cornerloop", cornerloop.CornerloopError)
    assert stop.value.code == 1


# ring fit

# a curved tuning law whose 3.2 GHz point lies at 0.3471 V, with the rough search 3 mV off
TARGET_V = 0.3471
ROUGH_V = TARGET_V + 3e-3


def curved_law(vctrl):
    return cornerloop.TARGET_HZ + 1.5e9 * (vctrl - TARGET_V) + 4e9 * (vctrl - TARGET_V) ** 2


def stub_ring(monkeypatch, kvco):
    """Short and long ring runs on the curved law; returns the list of (run name, cycles) made."""
    runs = []

    def single(text, corner, band, vctrl, estimate, folder, name, numerics, cycles):
        runs.append((name, cycles))
        return curved_law(vctrl), 0.0, 0.0

    monkeypatch.setattr(cornerloop.ring, "find_band_vctrl",
                        lambda *args, **kwargs: {"band": 22, "vctrl_v": ROUGH_V, "hz": curved_law(ROUGH_V)})
    monkeypatch.setattr(cornerloop.ring, "single", single)
    monkeypatch.setattr(cornerloop.model, "committed_presets", lambda corner, text: None)
    monkeypatch.setattr(cornerloop, "committed_kvco", lambda corner, text, band, vctrl: kvco)
    return runs


def test_fit_ring_finishes_on_the_target_with_kvco_from_the_outer_runs(monkeypatch, tmp_path):
    runs = stub_ring(monkeypatch, None)
    fit = cornerloop.fit_ring("", bench.Corner(), tmp_path, 2)
    assert fit["band"] == 22
    assert abs(fit["vctrl_v"] - TARGET_V) < cornerloop.loop.VCTRL_TOLERANCE
    assert abs(fit["hz"] - curved_law(fit["vctrl_v"])) < 1
    slope = (curved_law(ROUGH_V + 0.025) - curved_law(ROUGH_V - 0.025)) / 0.05
    assert fit["kvco"] == pytest.approx(slope, rel=1e-9)
    assert all(cycles == cornerloop.TUNE_CYCLES for _, cycles in runs)
    assert len(runs) <= 2 + cornerloop.FINISH_STEPS


def test_fit_ring_takes_kvco_from_the_committed_fit_and_finishes_on_long_runs(monkeypatch, tmp_path):
    runs = stub_ring(monkeypatch, 1.4e9)
    fit = cornerloop.fit_ring("", bench.Corner(), tmp_path, 2)
    names = [name for name, _ in runs]
    assert abs(fit["vctrl_v"] - TARGET_V) < cornerloop.loop.VCTRL_TOLERANCE
    assert fit["kvco"] == 1.4e9 and "committed" in fit["kvco_source"]
    # 3 mV from the target lies beyond one step's reach, so a secant on long runs finishes
    assert not fit["stepped"] and fit["hz"] == fit["runs"][-1][1]
    assert names[0] == "tune_start" and "kvco_below" not in names and 2 <= len(names) <= 1 + cornerloop.FINISH_STEPS


def test_fit_ring_steps_along_the_committed_kvco_from_one_long_run(monkeypatch, tmp_path):
    runs = stub_ring(monkeypatch, 1.5e9)
    rough = TARGET_V + 1.5e-3
    monkeypatch.setattr(cornerloop.ring, "find_band_vctrl",
                        lambda *args, **kwargs: {"band": 22, "vctrl_v": rough, "hz": curved_law(rough)})
    fit = cornerloop.fit_ring("", bench.Corner(), tmp_path, 2)
    assert runs == [("tune_start", cornerloop.TUNE_CYCLES)]
    assert fit["stepped"] and fit["runs"] == [(rough, curved_law(rough))]
    # the step is 2.26 MHz over 1.5 GHz/V down from the long run, 6 uV below the law's own point
    assert fit["vctrl_v"] == pytest.approx(rough - (curved_law(rough) - cornerloop.TARGET_HZ) / 1.5e9, abs=1e-12)
    assert abs(fit["vctrl_v"] - TARGET_V) < 0.01e-3
    assert fit["hz"] == cornerloop.TARGET_HZ


def test_long_ring_runs_stop_just_after_their_last_counted_edge():
    start, count = cornerloop.TUNE_CYCLES
    stop = (start + count + 1) / (cornerloop.ring.MARGIN * cornerloop.TUNE_ESTIMATE_HZ)
    assert stop == pytest.approx(46.05e-9, abs=0.01e-9)
    assert stop > 1.04 * (start + count) / cornerloop.TARGET_HZ


def test_fit_ring_refuses_a_ring_that_does_not_tune(monkeypatch, tmp_path):
    monkeypatch.setattr(cornerloop.ring, "find_band_vctrl",
                        lambda *args, **kwargs: {"band": 22, "vctrl_v": 0.35, "hz": 3.2e9})
    monkeypatch.setattr(cornerloop.ring, "single", lambda *args: (3.2e9 - 1e9 * (args[3] - 0.35), 0.0, 0.0))
    monkeypatch.setattr(cornerloop.model, "committed_presets", lambda corner, text: None)
    monkeypatch.setattr(cornerloop, "committed_kvco", lambda corner, text, band, vctrl: None)
    with pytest.raises(cornerloop.CornerloopError):
        cornerloop.fit_ring("", bench.Corner(), tmp_path, 2)
    monkeypatch.setattr(cornerloop, "committed_kvco", lambda corner, text, band, vctrl: -1e9)
    with pytest.raises(cornerloop.CornerloopError):
        cornerloop.fit_ring("", bench.Corner(), tmp_path, 2)
