import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from nutiq import budget, model

HERE = Path(__file__).parent
ROOT = HERE.parent
F_OUT = 3.2e9
KT = 1.380649e-23 * (25 + 273.15)

spec = importlib.util.spec_from_file_location("plot_phase_noise", ROOT / "scripts" / "plot_phase_noise.py")
plot_phase_noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_phase_noise)


# The classic type-2 loop (no C2, no delay) has G = wn^2 (1 + 2 zeta s / wn) / s^2 with
# wn^2 = Icp Kvco / (N C1) and zeta = R C1 wn / 2 (Kvco in Hz/V, so no 2 pi appears).
# H = (2 zeta wn s + wn^2) / D and E = s^2 / D with D = s^2 + 2 zeta wn s + wn^2.

FN = 1e6
WN = 2 * np.pi * FN
ICP, KVCO, N = 20e-6, 1.5e9, 12.8


def classic_loop(zeta):
    c1 = ICP * KVCO / (N * WN ** 2)
    return budget.Loop(icp_a=ICP, r_ohm=2 * zeta / (WN * c1), c1_f=c1, c2_f=0.0, kvco_hz_per_v=KVCO, n=N)


# Wide band for the closed forms, which integrate from 0 to infinity. Outside 1 Hz to 10 THz
# the integrands leave less than 1e-6 of the result.
WIDE = (1.0, 1e13)


def wide_rms(loop, psd_function):
    f = budget.frequency_grid(*WIDE)
    return budget.rms_jitter_s(f, psd_function(f), F_OUT, *WIDE)


# loop figures

@pytest.mark.parametrize("zeta", [0.5, 2.0])
def test_bandwidth_of_classic_loop(zeta):
    # |H|^2 = 1/2 gives x^2 - 2 (1 + 2 zeta^2) x - 1 = 0 with x = (f / fn)^2
    x = 1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)
    assert classic_loop(zeta).bandwidth_hz() == pytest.approx(FN * math.sqrt(x), rel=1e-8)


@pytest.mark.parametrize("zeta", [0.5, 2.0])
def test_peaking_of_classic_loop(zeta):
    # d|H|^2/dx = 0 gives 4 zeta^2 x^2 + 2 x - 2 = 0
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    assert classic_loop(zeta).peaking_db() == pytest.approx(10 * math.log10(peak), rel=1e-6)


@pytest.mark.parametrize("zeta", [0.5, 2.0])
def test_crossover_of_classic_loop(zeta):
    # |G| = 1 gives x^2 - 4 zeta^2 x - 1 = 0
    x = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    loop = classic_loop(zeta)
    assert loop.crossover_hz() == pytest.approx(FN * math.sqrt(x), rel=1e-8)
    assert abs(loop.open_loop(loop.crossover_hz())[0]) == pytest.approx(1.0, rel=1e-9)


def test_transfers_at_natural_frequency():
    # H(j wn) = 1 - j / (2 zeta) and E(j wn) = j / (2 zeta)
    zeta = 0.5
    loop = classic_loop(zeta)
    assert loop.closed_loop(FN)[0] == pytest.approx(1 - 1j / (2 * zeta))
    assert loop.error_transfer(FN)[0] == pytest.approx(1j / (2 * zeta))
    assert abs(loop.closed_loop(1.0)[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(loop.error_transfer(1e12)[0]) == pytest.approx(1.0, abs=1e-6)


def test_open_loop_with_c2_and_delay():
    loop = budget.Loop(icp_a=20e-6, r_ohm=18e3, c1_f=20e-12, c2_f=0.5e-12, kvco_hz_per_v=1.6e9, n=12.8,
                       delay_s=2e-9)
    f = np.array([1e5, 3e6, 2e7])
    s = 2j * np.pi * f
    # R + C1 in parallel with C2, written out as admittances
    impedance = 1 / (1 / (18e3 + 1 / (s * 20e-12)) + s * 0.5e-12)
    expected = 20e-6 * impedance * 1.6e9 / (12.8 * s) * np.exp(-s * 2e-9)
    assert loop.open_loop(f) == pytest.approx(expected, rel=1e-10)

    # the delay lags the phase by 2 pi f delay and leaves the magnitude alone
    undelayed = budget.Loop(**{**vars(loop), "delay_s": 0.0})
    ratio = loop.open_loop(f) / undelayed.open_loop(f)
    assert np.abs(ratio) == pytest.approx(1.0)
    assert np.angle(ratio) == pytest.approx(-2 * np.pi * f * 2e-9)
    assert loop.peaking_db() > undelayed.peaking_db()


def test_loop_from_fit():
    fit = model.read_fit(HERE / "cases" / "fit_tt_example.txt")
    loop = budget.loop_from_fit(fit, 12.8)
    _, _, kvco = model.tuning_point(*model.ring_points(fit), 3.2e9)
    assert loop.icp_a == pytest.approx((fit["cp_up_a"][1] + fit["cp_dn_a"][1]) / 2)
    assert loop.kvco_hz_per_v == pytest.approx(kvco)
    assert (loop.r_ohm, loop.c1_f, loop.c2_f) == (fit["filter_r_ohm"], fit["filter_c1_f"], fit["filter_c2_f"])
    assert loop.n == 12.8 and loop.delay_s == 0.0
    assert budget.loop_from_fit(fit, 12.8, trim=3).icp_a == pytest.approx((fit["cp_up_a"][3] + fit["cp_dn_a"][3]) / 2)


def test_loop_from_fit_refuses_a_missing_key():
    fit = model.read_fit(HERE / "cases" / "fit_tt_example.txt")
    del fit["filter_c1_f"]
    with pytest.raises(budget.BudgetError):
        budget.loop_from_fit(fit, 12.8)
    fit = model.read_fit(HERE / "cases" / "fit_tt_example.txt")
    with pytest.raises(budget.BudgetError):
        budget.loop_from_fit(fit, 12.8, trim=4)
    with pytest.raises(budget.BudgetError):
        budget.loop_from_fit(fit, 0.0)


@pytest.mark.parametrize("field, value", [
    ("icp_a", 0.0), ("r_ohm", -1e3), ("c1_f", 0.0), ("kvco_hz_per_v", -1e9), ("n", 0.0),
    ("f_ref_hz", 0.0), ("c2_f", -1e-12), ("delay_s", -1e-9), ("r_ohm", float("nan")), ("c2_f", float("inf")),
])
def test_loop_refuses_bad_values(field, value):
    values = dict(icp_a=20e-6, r_ohm=18e3, c1_f=20e-12, c2_f=0.5e-12, kvco_hz_per_v=1.6e9, n=12.8)
    values[field] = value
    with pytest.raises(budget.BudgetError):
        budget.Loop(**values)


# noise through the loop

@pytest.mark.parametrize("zeta", [0.5, 2.0])
def test_white_reference_noise_bandwidth(zeta):
    # integral of |H|^2 df from 0 to infinity = wn (1 + 4 zeta^2) / (8 zeta)
    s_t = 1e-30
    source = budget.Source("reference", "reference", [1e3], [s_t])
    loop = classic_loop(zeta)
    rms = wide_rms(loop, lambda f: budget.output_psd(loop, source, f, F_OUT))
    assert rms ** 2 / s_t == pytest.approx(WN * (1 + 4 * zeta ** 2) / (8 * zeta), rel=1e-5)


@pytest.mark.parametrize("zeta", [0.5, 2.0])
def test_oscillator_noise_through_error_transfer(zeta):
    # integral of (S0 / f^2) |E|^2 df from 0 to infinity = pi^2 S0 / (2 zeta wn)
    s0 = 1e-2
    source = budget.Source("ring", "oscillator", WIDE, [s0 / WIDE[0] ** 2, s0 / WIDE[1] ** 2])
    loop = classic_loop(zeta)
    rms = wide_rms(loop, lambda f: budget.output_psd(loop, source, f, F_OUT))
    phase_variance = (2 * np.pi * F_OUT * rms) ** 2
    assert phase_variance == pytest.approx(np.pi ** 2 * s0 / (2 * zeta * WN), rel=1e-5)


@pytest.mark.parametrize("zeta", [0.5, 2.0])
def test_filter_resistor_without_c2(zeta):
    # Without C2 the whole 4kTR sits on vctrl, so its phase is (Kvco / f)^2 4kTR |E|^2,
    # the oscillator case with S0 = 4kTR Kvco^2.
    loop = classic_loop(zeta)
    rms = wide_rms(loop, lambda f: budget.filter_resistor_psd(loop, f, 25.0, F_OUT))
    phase_variance = (2 * np.pi * F_OUT * rms) ** 2
    s0 = 4 * KT * loop.r_ohm * KVCO ** 2
    assert phase_variance == pytest.approx(np.pi ** 2 * s0 / (2 * zeta * WN), rel=1e-5)

    control = budget.Source("bias", "control", [1e3], [4 * KT * loop.r_ohm])
    f = budget.frequency_grid()
    assert budget.output_psd(loop, control, f, F_OUT) == pytest.approx(
        budget.filter_resistor_psd(loop, f, 25.0, F_OUT), rel=1e-12)


def test_filter_resistor_with_c2_falls_above_its_pole():
    loop = budget.Loop(icp_a=20e-6, r_ohm=18e3, c1_f=20e-12, c2_f=0.5e-12, kvco_hz_per_v=1.6e9, n=12.8)
    without = budget.Loop(**{**vars(loop), "c2_f": 0.0})
    pole = (20e-12 + 0.5e-12) / (2 * np.pi * 18e3 * 20e-12 * 0.5e-12)
    f = np.array([pole])
    ratio = budget.filter_resistor_psd(loop, f, 25.0, F_OUT) / budget.filter_resistor_psd(without, f, 25.0, F_OUT)
    # C1 / (C1 + C2) squared, halved at the pole, and the error transfers differ slightly
    expected = (20 / 20.5) ** 2 / 2 * abs(loop.error_transfer(f)[0] / without.error_transfer(f)[0]) ** 2
    assert ratio[0] == pytest.approx(expected, rel=1e-9)


def test_filter_resistor_follows_temperature():
    loop = classic_loop(0.7)
    f = np.array([1e6])
    hot = budget.filter_resistor_psd(loop, f, 125.0, F_OUT)
    cold = budget.filter_resistor_psd(loop, f, -40.0, F_OUT)
    assert hot / cold == pytest.approx(398.15 / 233.15)


def test_source_interpolates_log_log_and_holds_flat():
    source = budget.Source("ring", "oscillator", [1e4, 1e6], [1e-6, 1e-10])
    assert source.at(np.array([1e5]))[0] == pytest.approx(1e-8)
    assert source.at(np.array([1e3, 1e8])) == pytest.approx([1e-6, 1e-10])


@pytest.mark.parametrize("kwargs", [
    dict(kind="reference", frequency_hz=[1e3, 1e6], psd=[1e-30, float("nan")]),
    dict(kind="reference", frequency_hz=[1e3, 1e6], psd=[1e-30, -1e-30]),
    dict(kind="reference", frequency_hz=[1e3, 1e6, 1e7], psd=[1e-30, 1e-30]),
    dict(kind="reference", frequency_hz=[], psd=[]),
    dict(kind="reference", frequency_hz=[1e6, 1e3], psd=[1e-30, 1e-30]),
    dict(kind="reference", frequency_hz=[0.0, 1e3], psd=[1e-30, 1e-30]),
    dict(kind="supply", frequency_hz=[1e3], psd=[1e-30]),
])
def test_source_refuses_garbled_input(kwargs):
    with pytest.raises(budget.BudgetError):
        budget.Source(name="bad", **kwargs)


def test_rms_jitter_refuses_short_or_coarse_grids():
    f = budget.frequency_grid()
    psd = np.full(f.shape, 1e-12)
    assert budget.rms_jitter_s(f, psd, F_OUT) == pytest.approx(
        math.sqrt(1e-12 * (125e6 - 10e3)) / (2 * np.pi * F_OUT), rel=1e-4)
    with pytest.raises(budget.BudgetError):
        budget.rms_jitter_s(f[f < 100e6], psd[f < 100e6], F_OUT)
    with pytest.raises(budget.BudgetError):
        budget.rms_jitter_s(f[::3], psd[::3], F_OUT)
    with pytest.raises(budget.BudgetError):
        budget.rms_jitter_s(f, psd[:-1], F_OUT)
    bad = psd.copy()
    bad[10] = np.nan
    with pytest.raises(budget.BudgetError):
        budget.rms_jitter_s(f, bad, F_OUT)


# budget

def example_sources():
    return [
        budget.Source("ring", "oscillator", [1e4, 1e8], [1e-2 / 1e8, 1e-2 / 1e16]),
        budget.Source("DTC", "reference", [1e3], [4e-30]),
        budget.Source("bias", "control", [1e3], [1e-17]),
    ]


def test_budget_lists_every_source_and_adds_in_power():
    loop = classic_loop(0.7)
    rows = budget.budget(loop, example_sources(), F_OUT, 25.0)
    names = [name for name, _ in rows]
    assert names == ["ring", "DTC", "bias", "filter R", "total"]
    values = dict(rows)
    assert values["total"] == pytest.approx(math.sqrt(sum(values[name] ** 2 for name in names[:-1])))
    f = budget.frequency_grid()
    dtc = budget.output_psd(loop, example_sources()[1], f, F_OUT)
    assert values["DTC"] == pytest.approx(budget.rms_jitter_s(f, dtc, F_OUT))
    assert all(value > 0 for _, value in rows)


def test_budget_in_both_orders():
    loop = classic_loop(0.7)
    forward = dict(budget.budget(loop, example_sources(), F_OUT, 25.0))
    backward = budget.budget(loop, example_sources()[::-1], F_OUT, 25.0)
    assert [name for name, _ in backward][:3] == ["bias", "DTC", "ring"]
    assert dict(backward) == pytest.approx(forward, rel=1e-12)


def test_budget_refuses_repeated_or_reserved_names():
    loop = classic_loop(0.7)
    sources = example_sources()
    with pytest.raises(budget.BudgetError):
        budget.budget(loop, sources + [sources[0]], F_OUT, 25.0)
    with pytest.raises(budget.BudgetError):
        budget.budget(loop, sources + [budget.Source("filter R", "control", [1e3], [1e-17])], F_OUT, 25.0)


# supply ripple

SENS, DTC_S_PER_V, VDD, RIPPLE = 0.04, -4e-10, 0.7, 5e-3


def test_supply_ring_only_at_natural_frequency():
    # 2 A (sens / vdd) |E(j wn)| / wn with |E(j wn)| = 1 / (2 zeta)
    zeta = 0.5
    pp = budget.supply_pp_s(classic_loop(zeta), F_OUT, SENS, 0.0, VDD, FN, RIPPLE)
    assert pp == pytest.approx(2 * RIPPLE * SENS / VDD / (2 * zeta) / WN, rel=1e-9)


def test_supply_dtc_only_at_natural_frequency():
    # 2 A |d| |H(j wn)| with |H(j wn)| = sqrt(1 + 4 zeta^2) / (2 zeta)
    zeta = 0.5
    pp = budget.supply_pp_s(classic_loop(zeta), F_OUT, 0.0, DTC_S_PER_V, VDD, FN, RIPPLE)
    assert pp == pytest.approx(2 * RIPPLE * abs(DTC_S_PER_V) * math.sqrt(1 + 4 * zeta ** 2) / (2 * zeta), rel=1e-9)


def test_supply_ring_and_dtc_partly_cancel():
    # At wn the ring's phasor is sens / (2 zeta vdd wn), real, and the DTC's is d (1 - j / (2 zeta)).
    # With d = -sens / (2 zeta vdd wn) the real parts cancel and |d| / (2 zeta) is left.
    zeta = 2.0
    d = -SENS / (2 * zeta * VDD * WN)
    loop = classic_loop(zeta)
    both = budget.supply_pp_s(loop, F_OUT, SENS, d, VDD, FN, RIPPLE)
    assert both == pytest.approx(2 * RIPPLE * abs(d) / (2 * zeta), rel=1e-9)
    ring = budget.supply_pp_s(loop, F_OUT, SENS, 0.0, VDD, FN, RIPPLE)
    dtc = budget.supply_pp_s(loop, F_OUT, 0.0, d, VDD, FN, RIPPLE)
    assert both < min(ring, dtc)
    # with the DTC's sign turned round the real parts add
    turned = budget.supply_pp_s(loop, F_OUT, SENS, -d, VDD, FN, RIPPLE)
    assert turned == pytest.approx(2 * RIPPLE * abs(d) * math.sqrt(4 + 1 / (4 * zeta ** 2)), rel=1e-9)


def test_supply_sweep_and_its_worst_in_both_orders():
    loop = classic_loop(0.7)
    ripple = np.array([0.5e6, FN, 4e6])
    swept = budget.supply_pp_s(loop, F_OUT, SENS, DTC_S_PER_V, VDD, ripple, RIPPLE)
    single = [budget.supply_pp_s(loop, F_OUT, SENS, DTC_S_PER_V, VDD, f, RIPPLE) for f in ripple]
    assert swept == pytest.approx(single)
    backward = budget.supply_pp_s(loop, F_OUT, SENS, DTC_S_PER_V, VDD, ripple[::-1], RIPPLE)
    assert backward.max() == swept.max() and ripple[::-1][np.argmax(backward)] == ripple[np.argmax(swept)]
    with pytest.raises(budget.BudgetError):
        budget.supply_pp_s(loop, F_OUT, SENS, DTC_S_PER_V, 0.0, ripple, RIPPLE)
    with pytest.raises(budget.BudgetError):
        budget.supply_pp_s(loop, F_OUT, float("nan"), DTC_S_PER_V, VDD, ripple, RIPPLE)


# sources file and plot

def test_sources_json_feeds_the_plot(tmp_path):
    loop = classic_loop(0.7)
    path = tmp_path / "sources_tt.json"
    rows = budget.write_sources_json(path, "tt", F_OUT, loop, example_sources(), 25.0)
    data = json.loads(path.read_text())
    assert data["corner"] == "tt" and data["f_out_hz"] == F_OUT
    assert set(data["sources"]) == {"ring", "DTC", "bias", "filter R"}
    assert data["rms_s"] == pytest.approx(dict(rows))
    assert len(data["total"]) == len(data["offset_hz"])
    read = plot_phase_noise.read_sources(path)
    assert read["total"] == pytest.approx(np.sum([read["sources"][name] for name in read["sources"]], axis=0))
    output = tmp_path / "phase_noise.png"
    assert plot_phase_noise.main([str(path), "--output", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_the_example_case(tmp_path):
    output = tmp_path / "example.png"
    assert plot_phase_noise.main([str(HERE / "cases" / "sources_example.json"), "--output", str(output)]) == 0
    assert 0 < output.stat().st_size < 100e3


def test_plot_refuses_garbled_files(tmp_path):
    output = tmp_path / "bad.png"
    assert plot_phase_noise.main([str(HERE / "cases" / "sources_garbled.json"), "--output", str(output)]) == 1
    assert plot_phase_noise.main([str(tmp_path / "none.json"), "--output", str(output)]) == 1
    good = json.loads((HERE / "cases" / "sources_example.json").read_text())
    for change in ({"rms_s": {"ring": 1e-12, "total": 1e-12}}, {"offset_hz": good["offset_hz"][::-1]},
                   {"total": good["total"][:-1] + [float("nan")]}):
        path = tmp_path / "changed.json"
        path.write_text(json.dumps({**good, **change}))
        with pytest.raises(plot_phase_noise.PlotError):
            plot_phase_noise.read_sources(path)
    assert not output.exists()


def test_legend_puts_the_largest_first_in_either_order():
    rms = {"ring": 2e-12, "DTC": 0.5e-12, "filter R": 0.8e-12, "total": 2.2e-12}
    assert plot_phase_noise.legend_order(rms) == ["ring", "filter R", "DTC"]
    assert plot_phase_noise.legend_order(dict(reversed(list(rms.items())))) == ["ring", "filter R", "DTC"]


# sampled loop

def sampled_closed_loop(loop, f):
    # The pump's charge q lands at a reference edge and moves the feedback timing by q p(t)
    # afterwards, p(t) = Kvco T / (N Ct) (t + (a - b) (1 - exp(-t / b))) with a = R C1 and
    # b = R C1 C2 / Ct. Summed over the following edges, p gives the exact loop gain in z.
    period = 1 / loop.f_ref_hz
    total = loop.c1_f + loop.c2_f
    a = loop.r_ohm * loop.c1_f
    b = a * loop.c2_f / total
    r = np.exp(-period / b)
    z = np.exp(-2j * np.pi * np.asarray(f) * period)
    gain = loop.icp_a * loop.kvco_hz_per_v * period / (loop.n * total) * (
        period * z / (1 - z) ** 2 + (a - b) * z / (1 - z) - (a - b) * r * z / (1 - r * z))
    return gain / (1 + gain)


def test_loop_from_fit_matches_the_sampled_loop():
    loop = budget.loop_from_fit(model.read_fit(HERE / "cases" / "fit_tt_example.txt"), 12.8)
    f = np.geomspace(loop.bandwidth_hz() / 100, loop.bandwidth_hz() * 3, 4001)
    sampled = np.abs(sampled_closed_loop(loop, f))
    sampled_bandwidth = f[np.flatnonzero(sampled ** 2 < 0.5)[0]]
    assert loop.bandwidth_hz() == pytest.approx(sampled_bandwidth, rel=0.03)
    assert loop.peaking_db() == pytest.approx(20 * np.log10(sampled.max()), abs=0.05)
    held = budget.Loop(**{**vars(loop), "delay_s": 0.5 / loop.f_ref_hz})
    assert held.bandwidth_hz() / sampled_bandwidth > 1.05
