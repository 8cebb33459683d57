import json

import numpy as np
import pytest

from nutiq import bench, budget, jitter, spice
from nutiq.measure import MeasureError

PERIOD = 300e-12
FREQUENCIES = jitter.NOISE_FREQUENCIES_HZ


def crossings_with_kicks(steps, kick_phases, kick_cycles=2, start_cycles=4, recovery=0.0, drift=2e-4):
    """Eight crossing kinds a period on a drifting timeline, and the same after kicks.

    Each kick leaves its step on every later crossing, plus recovery times a decay of
    0.4 periods that the fit must take up. Returns (kicked, kinds, reference, starts, width).
    """
    cycles = start_cycles + kick_cycles * len(steps) + 2
    starts = np.array([(start_cycles + k * kick_cycles) * PERIOD + phase / (2 * np.pi) * PERIOD
                       for k, phase in enumerate(kick_phases)])
    width = 6e-12
    reference, kicked, kinds = [], [], []
    for n in range(cycles):
        for kind in range(8):
            nominal = 20e-12 + n * PERIOD * (1 + drift * n) + kind * PERIOD / 8
            shift = 0.0
            for step, start in zip(steps, starts):
                if nominal > start + width:
                    shift += step + recovery * np.exp(-(nominal - start - width) / (0.4 * PERIOD))
            reference.append(nominal)
            kicked.append(nominal + shift)
            kinds.append(kind)
    order = np.argsort(reference)
    return (np.array(kicked)[order], np.array(kinds)[order], np.array(reference)[order], starts, width)


def test_phase_steps_known_answer():
    steps = [1.5e-12, -0.8e-12, 0.3e-12, -2.0e-12]
    phases = [0.5, 2.0, 3.5, 5.5]
    kicked, kinds, reference, starts, width = crossings_with_kicks(steps, phases, drift=0.0)
    found, kick_phases = jitter.phase_steps(kicked, kinds, reference, starts, width, PERIOD, 2 * PERIOD)
    assert found == pytest.approx(steps, abs=1e-16)

    # phases count from the pair 0 rise that earlier kicks have already moved
    earlier = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    centre = np.array(phases) + 2 * np.pi * (width / 2 - 20e-12 - earlier) / PERIOD
    assert kick_phases == pytest.approx(np.mod(centre, 2 * np.pi), abs=0.02)


def test_phase_steps_takes_up_the_recovery():
    steps = [1.0e-12, 1.0e-12, -1.0e-12]
    kicked, kinds, reference, starts, width = crossings_with_kicks(steps, [1.0, 3.0, 5.0], recovery=-2e-12)
    found, _ = jitter.phase_steps(kicked, kinds, reference, starts, width, PERIOD, 2 * PERIOD)
    assert found == pytest.approx(steps, abs=1e-15)
    rough, _ = jitter.phase_steps(kicked, kinds, reference, starts, width, PERIOD, 2 * PERIOD, decays=(0.05,))
    assert np.max(np.abs(rough - steps)) > 20e-15


def test_phase_steps_rejects_unpaired_and_garbled_crossings():
    kicked, kinds, reference, starts, width = crossings_with_kicks([1e-12, 1e-12], [1.0, 4.0])
    with pytest.raises(MeasureError):
        jitter.phase_steps(kicked[1:], kinds[1:], reference[:-1], starts, width, PERIOD, 2 * PERIOD)
    with pytest.raises(MeasureError):
        jitter.phase_steps(kicked, kinds, reference[:-1], starts, width, PERIOD, 2 * PERIOD)
    garbled = kicked.copy()
    garbled[20] = np.nan
    with pytest.raises(MeasureError):
        jitter.phase_steps(garbled, kinds, reference, starts, width, PERIOD, 2 * PERIOD)
    with pytest.raises(MeasureError):
        jitter.phase_steps(kicked, kinds, reference, starts, width, PERIOD, 2 * PERIOD, settle=2.5)


def test_reference_period():
    _, kinds, reference, _, _ = crossings_with_kicks([0.0], [1.0], kick_cycles=0, start_cycles=10)
    # cycles 2 to 11 of a period that grows by 2e-4 of itself each cycle
    expected = PERIOD * (1 + 2e-4 * 13)
    assert jitter.reference_period(reference, kinds, 2 * PERIOD) == pytest.approx(expected, rel=1e-9)


def test_isf_from_steps_sign_and_scale():
    # an edge that comes 1 ps early in a 300 ps period is a phase advance of 2 pi / 300
    isf = jitter.isf_from_steps(np.array([-1e-12, 2e-12]), PERIOD, 1e-15)
    assert isf == pytest.approx([2 * np.pi / 300 / 1e-15, -4 * np.pi / 300 / 1e-15])


def test_white_noise_phase_psd():
    # ISF 1 + sin(x) has a mean square of 1.5; a flat 1e-22 A^2/Hz gives 1.5e-22 / w^2
    x = 2 * np.pi * np.arange(32) / 32
    isf = 1e13 * (1 + np.sin(x))
    white, flicker = jitter.device_phase_psd(isf, np.full(32, 1e-22), np.zeros((32, FREQUENCIES.size)))
    assert white == pytest.approx(1e26 * 1.5 * 1e-22 / (2 * np.pi * FREQUENCIES) ** 2, rel=1e-9)
    assert np.all(flicker == 0)


def test_flicker_phase_psd_takes_the_isf_mean():
    # flicker K/f modulated by 1 + cos(x) against an ISF 0.2 + cos(x): the mean of the
    # product is 0.2 + 0.5, so the flicker part is 0.49 K / f / w^2; with ISF cos(x) alone
    # it would be 0.25 K / f / w^2
    x = 2 * np.pi * np.arange(64) / 64
    level = 1e-17 / FREQUENCIES
    flicker = (1 + np.cos(x))[:, None] ** 2 * level[None, :]
    for mean, expected in ((0.2, 0.49), (0.0, 0.25)):
        isf = 1e13 * (mean + np.cos(x))
        white, found = jitter.device_phase_psd(isf, np.zeros(64), flicker)
        assert found == pytest.approx(1e26 * expected * level / (2 * np.pi * FREQUENCIES) ** 2, rel=1e-9)
        assert np.all(white == 0)


def test_split_noise_white_and_flicker():
    psd = 3e-23 + 2e-17 / FREQUENCIES
    white, flicker = jitter.split_noise(psd)
    assert white == pytest.approx(3e-23 + 2e-26, rel=1e-9)
    assert flicker[0] == pytest.approx(2e-17 / FREQUENCIES[0] - 2e-26, rel=1e-6)


def test_node_isf_outn_runs_half_a_period_behind():
    out = np.arange(8.0)
    assert list(jitter.node_isf("outn", out, None)) == [4, 5, 6, 7, 0, 1, 2, 3]
    assert list(jitter.node_isf("vdd", out, None)) == [0] * 8
    with pytest.raises(jitter.JitterError):
        jitter.node_isf("vbp", out, None)


def test_ring_phase_psd_device_isf_is_source_less_drain():
    devices = {"Ninp1": (("outn", "inp", "tail", "vss"), "nmos_lvt", 7),
               "Ntail": (("tail", "vtail", "vss", "vss"), "nmos_lvt", 1)}
    points = 8
    out = np.full(points, 2e12)
    tail = np.full(points, 5e12)
    noise = {name: (np.full(points, 1e-22), np.zeros((points, FREQUENCIES.size))) for name in devices}
    total, shares = jitter.ring_phase_psd(devices, noise, out, tail)
    omega2 = (2 * np.pi * FREQUENCIES) ** 2
    assert shares["Ninp1"][0] == pytest.approx(4 * 7 * (3e12) ** 2 * 1e-22 / omega2, rel=1e-9)
    assert shares["Ntail"][0] == pytest.approx(4 * (5e12) ** 2 * 1e-22 / omega2, rel=1e-9)
    assert total == pytest.approx(shares["Ninp1"][0] + shares["Ntail"][0], rel=1e-9)


def test_periodic_isf_wraps():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    at = np.array([0.0, 6.0, 2 * np.pi + 0.5])
    found = jitter.periodic_isf(phases, values, at)
    wrap = 4.0 + (1.0 - 4.0) * (2 * np.pi - 6.0) / (2 * np.pi - 6.0 + 0.5)
    assert found == pytest.approx([wrap, 4.0, 1.0])


def test_read_noise_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SpiceError):
        jitter.read_noise(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 1e-10\n1e4 oops\n")
    with pytest.raises(spice.SpiceError):
        jitter.read_noise(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e3 1e-10\n1e4 1e-11\n")
    with pytest.raises(spice.SpiceError):
        jitter.read_noise(short)
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{f:.8e} 2e-11\n" for f in FREQUENCIES))
    assert jitter.read_noise(good) == pytest.approx(np.full(FREQUENCIES.size, 4e-22))


# bench glue against fake block and ring sources

LOOP_PARAMETERS = {"icp_a": 20e-6, "r_ohm": 17e3, "c1_f": 18e-12, "c2_f": 0.45e-12,
                   "dtc_lsb_s": {2.4e9: 3e-12, 3.2e9: 2e-12, 4.0e9: 2e-12},
                   "dtc_range": {2.4e9: 1, 3.2e9: 0, 4.0e9: 0}}
DTC_SOURCES = {0: budget.Source("DTC", "reference", [1e6], [1e-34]), 1: budget.Source("DTC", "reference", [1e6], [2e-34])}


def fake_bench(monkeypatch, tmp_path, ring_levels):
    """main() with the simulations replaced: the ring's level at 1 MHz for each target."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(jitter, "measure_presets", lambda *args: {0: 2e9, 16: 3e9, 31: 6e9})

    def ring_source(includes_text, corner, folder, target_hz, preset_hz=None):
        f = jitter.NOISE_FREQUENCIES_HZ
        psd = ring_levels[target_hz] * (1e6 / f) ** 2
        shares = {"Nloadp": (psd, np.zeros(f.size))}
        point = {"band": 16, "vctrl_v": 0.35, "hz": target_hz, "kvco_hz_per_v": 1.5e9, "shares": shares}
        return budget.Source("ring", "oscillator", f, psd), point

    def block_sources(includes_text, corner, folder):
        return dict(LOOP_PARAMETERS), [budget.Source("PFD", "reference", [1e6], [1e-30])], DTC_SOURCES

    monkeypatch.setattr(jitter, "ring_source", ring_source)
    monkeypatch.setattr(jitter, "block_sources", block_sources)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("levels, worst", [
    ({2.4e9: 1e-9, 3.2e9: 2e-8, 4.0e9: 2e-9}, "3g2"),
    ({2.4e9: 2e-8, 3.2e9: 1e-9, 4.0e9: 2e-9}, "2g4"),
])
def test_main_prints_the_worst_target(monkeypatch, tmp_path, capsys, levels, worst):
    fake_bench(monkeypatch, tmp_path, levels)
    assert jitter.main([]) == 0
    found = printed(capsys.readouterr().out)
    assert found["rms_ps"] == pytest.approx(found[f"rms_{worst}_ps"])
    assert found["rms_ps"] == pytest.approx(max(found[f"rms_{name}_ps"] for name in ("2g4", "3g2", "4g0")))

    # the ring's line is the budget's own figure for that loop
    hz = {"2g4": 2.4e9, "3g2": 3.2e9, "4g0": 4.0e9}[worst]
    loop = jitter.make_loop(LOOP_PARAMETERS, 1.5e9, hz)
    f = jitter.NOISE_FREQUENCIES_HZ
    lsb = LOOP_PARAMETERS["dtc_lsb_s"][hz]
    rows = dict(budget.budget(loop, [budget.Source("ring", "oscillator", f, levels[hz] * (1e6 / f) ** 2),
                                     budget.Source("PFD", "reference", [1e6], [1e-30]),
                                     DTC_SOURCES[LOOP_PARAMETERS["dtc_range"][hz]],
                                     budget.Source("DTC quantisation", "reference", [1e4], [lsb ** 2 / 1.5e9])],
                              hz, 25.0))
    assert found[f"ring_{worst}_ps"] == pytest.approx(rows["ring"] * 1e12, rel=1e-5)
    assert found["rms_ps"] == pytest.approx(rows["total"] * 1e12, rel=1e-5)

    written = json.loads((tmp_path / "sources_tt.json").read_text())
    assert written["f_out_hz"] == hz
    assert (tmp_path / "sources_tt_4g0.json").is_file()


def test_main_fails_on_a_failed_run(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {2.4e9: 1e-9, 3.2e9: 1e-9, 4.0e9: 1e-9})

    def broken(*args, **kwargs):
        raise spice.SpiceError("ngspice reported 'timestep too small'")

    monkeypatch.setattr(jitter, "ring_source", broken)
    with pytest.raises(SystemExit) as stop:
        bench.command(lambda: jitter.main([]), "jitter", jitter.JitterError)
    assert stop.value.code == 1


def test_figures_need_every_target():
    with pytest.raises(jitter.JitterError):
        jitter.figures({2.4e9: {"total_s": 1e-12, "ring_s": 1e-12}})


def test_preset_estimate_scales_the_nominal_bank():
    corner = bench.Corner()
    nominal = jitter.ring.nominal_estimate(corner)
    found = jitter.preset_estimate(corner, 16, 0.8 * nominal[16])
    assert found[31] == pytest.approx(0.8 * nominal[31])
    assert found[0] == pytest.approx(0.8 * nominal[0])
    with pytest.raises(MeasureError):
        jitter.preset_estimate(corner, 32, 3e9)
    with pytest.raises(MeasureError):
        jitter.preset_estimate(corner, 16, -1.0)


def ring_wave(period=300e-12, cycles=6, step=1e-12):
    time = np.arange(0, cycles * period, step)
    wave = {"time": time}
    for k in range(8):
        wave[f"v(ph{k})"] = 0.55 + 0.15 * np.sin(2 * np.pi * (time / period - k / 8))
    return wave


def test_pair_crossings_order_and_kinds():
    times, kinds = jitter.pair_crossings(ring_wave())
    # pair 0 rises where ph0 - ph4 = 0.3 sin(2 pi t / T) goes up, at whole periods
    rises = times[kinds == 0]
    assert rises[:3] == pytest.approx([300e-12, 600e-12, 900e-12], abs=1e-15)
    # pair 1 lags pair 0 by an eighth of a period, and each pair falls half a period after rising
    assert times[kinds == 2][0] == pytest.approx(37.5e-12, abs=1e-15)
    assert times[kinds == 1][0] == pytest.approx(150e-12, abs=1e-15)
    assert np.all(np.diff(times) > 0)


def test_pair_crossings_missing_wave():
    wave = ring_wave()
    del wave["v(ph5)"]
    with pytest.raises(MeasureError):
        jitter.pair_crossings(wave)


def test_bias_points_sample_one_cycle_from_the_rise():
    wave = ring_wave()
    for port, name in jitter.STAGE_WAVES.items():
        if name and name not in wave:
            wave[name] = np.full(wave["time"].size, 0.3)
    values = jitter.bias_points(wave, 300e-12, 100e-12, points=4)
    # ph0 at phases 0, pi/2, pi and 3 pi/2 after its rise
    assert values["outp"] == pytest.approx([0.55, 0.70, 0.55, 0.40], abs=1e-3)
    assert values["outn"] == pytest.approx([0.55, 0.40, 0.55, 0.70], abs=1e-3)
    assert np.all(values["vss"] == 0)


def test_kick_schedule_spreads_each_node_over_its_period():
    kicks, stop = jitter.kick_schedule(3.2e9)
    cycles = np.array([value for _, value in kicks])
    assert len(kicks) == jitter.KICKS_OUT + jitter.KICKS_TAIL
    assert np.all(np.diff(cycles) > 1.2) and np.all(np.diff(cycles) < 1.6)
    assert cycles[-1] + 1.2 < stop * 3.2e9
    for node, count, span in (("out", jitter.KICKS_OUT, 1.0), ("tail", jitter.KICKS_TAIL, 0.5)):
        phases = np.sort(np.array([value % span for name, value in kicks if name == node]) / span)
        assert phases.size == count
        assert np.max(np.diff(np.append(phases, phases[0] + 1))) < 1.5 / count


def test_kick_times_follow_the_twin_rises():
    # rises 1 % slower than the schedule's period and a little uneven
    rises = 50e-12 + np.arange(40) * 303e-12 + 2e-12 * np.sin(np.arange(40))
    found = jitter.kick_times([("out", 2.25), ("tail", 3.5)], rises)
    assert found[0] == ("out", pytest.approx(rises[2] + 0.25 * (rises[3] - rises[2])))
    assert found[1] == ("tail", pytest.approx(rises[3] + 0.5 * (rises[4] - rises[3])))
    with pytest.raises(MeasureError):
        jitter.kick_times([("out", 39.5)], rises)


def test_paired_crossings_follow_the_shift_and_drop_glitches_in_windows():
    plain = ring_wave(cycles=8)
    # the kicked run is 12 ps late from 1 ns on and 24 ps from 1.6 ns, more than a
    # sixteenth of the period in all
    kicked = {key: value.copy() for key, value in plain.items()}
    delay = np.where(kicked["time"] >= 1.6e-9, 24e-12, np.where(kicked["time"] >= 1e-9, 12e-12, 0.0))
    for k in range(8):
        kicked[f"v(ph{k})"] = np.interp(kicked["time"] - delay, plain["time"], plain[f"v(ph{k})"])
    times, kinds, reference = jitter.paired_crossings(kicked, plain, 300e-12, 300e-12)
    assert np.all((times - reference)[reference > 1.65e-9] == pytest.approx(24e-12, abs=1e-13))
    assert np.all(np.abs((times - reference)[reference < 0.95e-9]) < 1e-13)

    # a glitch in the first cycle is left out with it
    glitch = {key: value.copy() for key, value in kicked.items()}
    early = glitch["time"] < 20e-12
    glitch["v(ph3)"][early] = glitch["v(ph7)"][early] + 0.01 * np.sin(2 * np.pi * glitch["time"][early] / 4e-12)
    found = jitter.paired_crossings(glitch, plain, 300e-12, 300e-12)
    assert found[0].size == times.size

    # a glitch after that is dropped inside a kick's window and fails the run outside one
    inside = (glitch["time"] > 1.3e-9) & (glitch["time"] < 1.32e-9)
    glitch["v(ph3)"][inside] = glitch["v(ph7)"][inside] + 0.01 * np.sin(2 * np.pi * glitch["time"][inside] / 4e-12)
    with pytest.raises(MeasureError):
        jitter.paired_crossings(glitch, plain, 300e-12, 300e-12)
    found = jitter.paired_crossings(glitch, plain, 300e-12, 300e-12, [(1.29e-9, 1.33e-9)])
    assert found[0].size >= times.size - 2


def test_paired_crossings_missing_edge_fails():
    plain = ring_wave(cycles=8)
    kicked = {key: value.copy() for key, value in plain.items()}
    # ph1 - ph5 stays positive through one of its falls
    gap = (kicked["time"] > 1.1e-9) & (kicked["time"] < 1.3e-9)
    kicked["v(ph1)"][gap] = 0.7
    with pytest.raises(MeasureError):
        jitter.paired_crossings(kicked, plain, 300e-12, 300e-12)


def test_target_sources_take_the_dtc_range_of_the_target():
    shared = [budget.Source("PFD", "reference", [1e6], [1e-30])]
    slow = jitter.target_sources(LOOP_PARAMETERS, shared, DTC_SOURCES, 2.4e9)
    fast = jitter.target_sources(LOOP_PARAMETERS, shared, DTC_SOURCES, 4.0e9)
    assert [source.name for source in slow] == ["PFD", "DTC", "DTC quantisation"]
    assert slow[1] is DTC_SOURCES[1] and fast[1] is DTC_SOURCES[0]
    # LSB^2 / (6 f_ref), single-sided
    assert slow[2].psd[0] == pytest.approx(9e-24 / 1.5e9)
    assert fast[2].psd[0] == pytest.approx(4e-24 / 1.5e9)


def test_find_point_band_vctrl_and_kvco(monkeypatch, tmp_path):
    corner = bench.Corner()
    true_preset = {code: 2.0e9 * 1.06 ** code for code in range(32)}
    slope_per_v = 0.5

    def single(includes_text, corner_, band, vctrl, estimate_hz, folder, name, numerics=None, cycles=None):
        return true_preset[band] * (1 + slope_per_v * (vctrl - corner.vpreset)), 1e-3, 1e-3

    monkeypatch.setattr(jitter.ring, "single", single)
    # the estimate is 12 % fast, so its nearest band is two below the right one
    guess = {code: 1.12 * hz for code, hz in true_preset.items()}
    found = jitter.find_point("", corner, 3.2e9, guess, tmp_path)
    assert found["band"] == min(true_preset, key=lambda code: abs(true_preset[code] - 3.2e9))
    assert found["hz"] == pytest.approx(3.2e9, rel=jitter.FREQUENCY_TOLERANCE)
    assert found["kvco_hz_per_v"] == pytest.approx(slope_per_v * true_preset[found["band"]], rel=1e-9)
    vctrl = corner.vpreset + (found["hz"] / true_preset[found["band"]] - 1) / slope_per_v
    assert found["vctrl_v"] == pytest.approx(vctrl, abs=1e-9)


def test_find_point_fails_on_a_band_that_does_not_tune(monkeypatch, tmp_path):
    monkeypatch.setattr(jitter.ring, "single", lambda *args, **kwargs: (3.0e9, 1e-3, 1e-3))
    with pytest.raises(MeasureError):
        jitter.find_point("", bench.Corner(), 3.2e9, {16: 3.0e9, 17: 3.3e9}, tmp_path)
