import numpy as np
import pytest

from nutiq import measure, rnm

ROOT = rnm.ROOT
CASES = ROOT / "tests" / "cases"
T = rnm.REF_PERIOD
NF = 12.8


def write_trace(path, cycles=400, lock_edge=100, fb_offset=0.0, ppm=0.0, output=None, nf=NF):
    """A model trace with a known lock edge, fb_clk offset, frequency error and output timing."""
    k = np.arange(cycles)
    ref = rnm.REF_START + k * T
    f0 = nf / T
    turns = nf * k + nf * ppm * 1e-6 * np.maximum(k - lock_edge, 0)
    if output is not None:
        turns = turns - f0 * output
    lines = ["# nutiq model trace", "fit tt example", "start 1e-12 0.35 0", "reset 1.1e-08"]
    for index in k:
        lines.append(f"ref {index} {ref[index]:.15e} {turns[index]:.12f} 0.35")
        if index:
            lines.append(f"fb {index - 1} {ref[index] + fb_offset:.15e} 12 0 0")
    lines.append(f"lock {ref[lock_edge] + 2e-9:.9e} 1")
    lines.append(f"end {ref[-1] + 1e-9:.9e} 0 0")
    path.write_text("\n".join(lines) + "\n")
    trace = rnm.read_trace(path)
    trace.nf = nf
    return trace


# trace reading

def test_read_trace_fields(tmp_path):
    trace = write_trace(tmp_path / "trace.txt", cycles=50, lock_edge=20)
    assert trace.ref_time.size == 50 and trace.fb_time.size == 49
    assert trace.reset == pytest.approx(11e-9)
    assert trace.times("lock", 1) == pytest.approx([rnm.REF_START + 20 * T + 2e-9])
    assert trace.errors == []


@pytest.mark.parametrize("name", ["rnm_trace_garbled.txt", "rnm_trace_truncated.txt", "missing.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(rnm.TraceError):
        rnm.read_trace(CASES / name)


# lock figures

def test_lock_figures_known_answers(tmp_path):
    trace = write_trace(tmp_path / "trace.txt", lock_edge=100, fb_offset=-7e-12, ppm=40.0)
    figures = rnm.lock_figures(trace)
    assert figures["lock_time_us"] == pytest.approx((rnm.REF_START + 100 * T + 2e-9 - 11e-9) * 1e6)
    assert figures["freq_error_ppm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["phase_error_ps"] == pytest.approx(7.0, abs=1e-3)


def test_lock_figures_late_and_slow_give_magnitudes(tmp_path):
    trace = write_trace(tmp_path / "trace.txt", lock_edge=100, fb_offset=12e-12, ppm=-25.0)
    figures = rnm.lock_figures(trace)
    assert figures["freq_error_ppm"] == pytest.approx(25.0, rel=1e-3)
    assert figures["phase_error_ps"] == pytest.approx(12.0, abs=1e-3)


def test_lock_figures_need_lock_and_window(tmp_path):
    trace = write_trace(tmp_path / "trace.txt", cycles=120, lock_edge=100)
    with pytest.raises(measure.MeasureError):
        rnm.lock_figures(trace)
    trace.events["lock"] = []
    with pytest.raises(measure.MeasureError):
        rnm.lock_time(trace)


# transfer

def test_transfer_point_recovers_gain_and_phase(tmp_path):
    frequency, amplitude = 2e6, 5e-12
    k = np.arange(4000)
    for gain in (0.8 * np.exp(-0.5j), -0.8 * np.exp(-0.5j)):
        reference = amplitude * np.sin(2 * np.pi * frequency * k * T)
        output = amplitude * np.abs(gain) * np.sin(2 * np.pi * frequency * k * T + np.angle(gain))
        trace = write_trace(tmp_path / "trace.txt", cycles=k.size, lock_edge=100, output=output - reference)
        measured = rnm.transfer_point(trace, amplitude, frequency)
        assert abs(measured - gain) < 1e-3


def second_order(frequencies, zeta, natural_hz):
    s = 2j * np.pi * np.asarray(frequencies)
    wn = 2 * np.pi * natural_hz
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


@pytest.mark.parametrize("zeta, peaking_db", [(0.707, 2.09), (2.0, 0.40)])
def test_bandwidth_and_peaking_second_order(zeta, peaking_db):
    frequencies = np.logspace(5, 8.5, 4001)
    bandwidth, peaking = rnm.bandwidth_and_peaking(frequencies, second_order(frequencies, zeta, 5e6))
    expected = 5e6 * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking == pytest.approx(peaking_db, abs=0.01)


@pytest.mark.parametrize("zeta", [0.5, 3.0])
def test_linear_transfer_is_second_order_without_c2(zeta):
    # With C2 negligible the loop is the classic type-II second order loop.
    icp, kvco, nf, c1 = 20e-6, 1.7e9, 12.8, 20e-12
    natural = np.sqrt(icp * kvco / (nf * c1)) / (2 * np.pi)
    r = 2 * zeta * 2 * np.pi * natural * nf / (icp * kvco)
    frequencies = np.logspace(5, 8, 50)
    linear = rnm.linear_transfer(frequencies, icp, r, c1, 1e-20, kvco, nf, sampling=False)
    assert np.allclose(linear, second_order(frequencies, zeta, natural), rtol=1e-6)


def test_bandwidth_needs_a_crossing():
    frequencies = np.array([1e6, 2e6, 4e6])
    with pytest.raises(measure.MeasureError):
        rnm.bandwidth_and_peaking(frequencies, np.ones(3))
    with pytest.raises(measure.MeasureError):
        rnm.bandwidth_and_peaking(frequencies[::-1], [1.0, 0.5, 0.1])


# spur

def test_spur_of_a_pure_tone():
    k = np.arange(16384)
    carrier = NF / T
    phi = 0.01
    values = phi / (2 * np.pi * carrier) * np.sin(2 * np.pi * 3.1e6 * k * T + 0.3) + 1e-9
    level, frequency = rnm.spur_dbc(values, T, carrier)
    assert level == pytest.approx(20 * np.log10(phi / 2), abs=0.05)
    assert frequency == pytest.approx(3.1e6, abs=2 * 1 / (k.size * T))


@pytest.mark.parametrize("first, second", [(0.004, 0.01), (0.01, 0.004)])
def test_spur_takes_the_larger_tone(first, second):
    k = np.arange(8192)
    carrier = NF / T
    phase = first * np.sin(2 * np.pi * 2e6 * k * T) + second * np.sin(2 * np.pi * 50e6 * k * T)
    level, frequency = rnm.spur_dbc(phase / (2 * np.pi * carrier), T, carrier)
    assert level == pytest.approx(20 * np.log10(0.005), abs=0.05)
    assert frequency == pytest.approx(2e6 if first > second else 50e6, rel=0.01)


def test_spur_rejects_short_or_broken_input():
    with pytest.raises(measure.MeasureError):
        rnm.spur_dbc(np.zeros(100), T, 3.2e9)
    values = np.zeros(4096)
    values[7] = np.nan
    with pytest.raises(measure.MeasureError):
        rnm.spur_dbc(values, T, 3.2e9)


# the model itself, in Icarus

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rnm")
    rnm.build(folder, "icarus")
    return folder


def broken_fit(tmp_path, drop=None, add=None):
    lines = rnm.EXAMPLE_FIT.read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if add:
        lines.append(add)
    path = tmp_path / "fit.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("drop, add", [
    ("filter_c2_f", None),
    ("ring_f_hz 95 ", None),
    (None, "filter_c3_f 1e-12"),
    (None, "cp_up_a 4 1e-6"),
    (None, "filter_r_ohm 10e3"),
    (None, "window_late_s"),
])
def test_model_stops_on_a_bad_fit(model, tmp_path, drop, add):
    with pytest.raises(rnm.ModelError):
        rnm.run(model, broken_fit(tmp_path, drop, add), rnm.Scenario(stop=20e-9), folder=tmp_path)


def test_model_needs_its_fit_file(model, tmp_path):
    with pytest.raises(rnm.ModelError):
        rnm.run(model, tmp_path / "none.txt", rnm.Scenario(stop=20e-9), folder=tmp_path)


# the example fit's bbpd_offset_s, and the trim's allowance about it
SAMPLER_ZERO = 0.13e-12
TRIMMED = 0.3e-12


def test_model_locks_from_reset(model, tmp_path):
    trace = rnm.run(model, rnm.EXAMPLE_FIT, rnm.Scenario(stop=8e-6, quiet=True), folder=tmp_path)
    figures = rnm.lock_figures(trace)
    assert figures["freq_error_ppm"] < 5.0
    assert trace.last("band") == 21

    # Settled and trimmed, fb_clk sits at the sampler's zero rather than the PFD's offset.
    # The lock time itself is a model bench row.
    settled = measure.pair_edges(trace.ref_time[-200:], trace.fb_time[-190:])
    assert np.mean(settled) == pytest.approx(SAMPLER_ZERO, abs=TRIMMED)


def steps_after_lock(model, tmp_path, **step):
    scenario = rnm.Scenario(stop=8e-6, after_lock=True, restart_hold=True, **step)
    trace = rnm.run(model, rnm.EXAMPLE_FIT, scenario, folder=tmp_path)
    locked = trace.reset + rnm.lock_time(trace)
    first = int(np.searchsorted(trace.ref_time, locked)) + 1
    return trace, np.arange(first, trace.ref_time.size)


def test_phase_step_is_followed_with_the_right_sign(model, tmp_path):
    step = 40e-12
    trace, index = steps_after_lock(model, tmp_path, phase_step=(20, step))
    error = rnm.output_error(trace, index)
    before = np.mean(error[10:18])

    # Edges count from the one after the lock sample, so the step lands on error[21]. The
    # reference moves late at once, and the ring follows within a few loop time constants.
    assert error[21] - error[20] == pytest.approx(-step, abs=2e-12)
    assert np.mean(error[-50:]) - before == pytest.approx(0.0, abs=3e-12)
    settled = measure.pair_edges(trace.ref_time[-60:], trace.fb_time[-50:])
    assert np.mean(settled) == pytest.approx(SAMPLER_ZERO, abs=TRIMMED + 0.2e-12)
    assert trace.last("lock") == 1


def test_frequency_step_moves_the_output_by_the_new_ratio(model, tmp_path):
    trace, index = steps_after_lock(model, tmp_path, nf_step=(20, 12.82))
    last = index[-200:]
    span = trace.ref_time[last[-1]] - trace.ref_time[last[0]]
    turns = (trace.theta[last[-1]] - trace.theta[last[0]]) / span * T
    assert turns == pytest.approx(rnm.cosim.nf_words(12.8)[0] + 52429 / 65536 + 0.02, rel=2e-5)
    assert trace.last("lock") == 1


def test_supply_ripple_above_the_loop_reaches_the_output(model, tmp_path):
    amplitude, frequency = 5e-3, 50e6
    scenario = rnm.Scenario(stop=10e-6, ripple=(amplitude, frequency))
    trace = rnm.run(model, rnm.EXAMPLE_FIT, scenario, folder=tmp_path)
    locked = trace.reset + rnm.lock_time(trace)
    index = rnm.window_after(trace, locked + 100 * T, 250)
    measured = abs(rnm.tone(rnm.output_error(trace, index), T, frequency))

    # excess frequency f0 S A / vdd sin(wt) gives S A / (vdd w) of timing, less what the loop removes
    open_loop = 0.21 * amplitude / (0.7 * 2 * np.pi * frequency)
    kvco = 0.5357 * 3.2294e9
    error_transfer = 1 - rnm.linear_transfer([frequency], 19.7e-6, 15e3, 20e-12, 0.5e-12, kvco, NF, sampling=False)
    assert measured == pytest.approx(open_loop * abs(error_transfer[0]), rel=0.1)


@pytest.mark.parametrize("error", [60e-12, -40e-12])
def test_start_in_lock_places_the_first_edge(model, tmp_path, error):
    start = rnm.InLock(vctrl=0.333, band=21, gain=12158, error=error)
    trace = rnm.run(model, rnm.EXAMPLE_FIT, rnm.Scenario(stop=0.6e-6, start=start), folder=tmp_path)
    assert len(trace.events["placed"]) == 1
    first = int(np.searchsorted(trace.fb_time, trace.placed))
    errors = measure.pair_edges(trace.ref_time, trace.fb_time[first:first + 8])
    assert errors[0] == pytest.approx(error, abs=0.5e-12)
    # the loop pulls the error towards the offset from the next edges on
    assert abs(errors[7]) < abs(errors[1]) < abs(errors[0])
    assert np.sign(errors[7]) == np.sign(error)
    assert trace.times("lock", 1).size == 1


def test_transfer_matches_the_linear_loop(model, tmp_path):
    frequencies = [1e6, 8e6, 20e6]
    gains = []
    for frequency in frequencies:
        cycles = np.ceil(max(4, 2e-6 * frequency) / (frequency * T))
        stop = rnm.SWEEP_LOCK_ALLOWANCE + (rnm.SETTLE_AFTER_LOCK + cycles + 8) * T
        scenario = rnm.Scenario(name=f"pm{frequency:g}", stop=stop,
                                modulation=(rnm.TRANSFER_AMPLITUDE, frequency))
        trace = rnm.run(model, rnm.EXAMPLE_FIT, scenario, folder=tmp_path / scenario.name)
        gains.append(rnm.transfer_point(trace, rnm.TRANSFER_AMPLITUDE, frequency))
    band = trace.last("band")
    fit = {}
    for line in rnm.EXAMPLE_FIT.read_text().splitlines():
        words = line.split()
        if words and words[0] == "ring_f_hz":
            fit[int(words[1])] = float(words[2])
    kvco = (fit[3 * band + 2] - fit[3 * band]) / 0.3
    linear = rnm.linear_transfer(frequencies, 19.7e-6, 15e3, 20e-12, 0.5e-12, kvco, NF, sampling=False)
    assert 20 * np.log10(np.abs(gains)) == pytest.approx(20 * np.log10(np.abs(linear)), abs=0.5)
    assert np.degrees(np.angle(gains)) == pytest.approx(np.degrees(np.angle(linear)), abs=8)


@pytest.mark.parametrize("quiet", [True, False])
def test_lock_loss_fails_only_a_quiet_run(model, tmp_path, quiet):
    # a 3 % step of the output frequency takes fb_clk out of the window for good
    scenario = rnm.Scenario(stop=4e-6, after_lock=True, nf_step=(20, 13.2), quiet=quiet)
    if quiet:
        with pytest.raises(rnm.ModelError, match="lock lost"):
            rnm.run(model, rnm.EXAMPLE_FIT, scenario, folder=tmp_path)
    else:
        trace = rnm.run(model, rnm.EXAMPLE_FIT, scenario, folder=tmp_path, check=False)
        assert trace.times("lock", 0).size >= 1
        assert not any("lock lost" in error for error in trace.errors)


def s_curve_fit(path, band, lock_v):
    """The example fit with one band bent into an S, reaching 3.2 GHz at lock_v."""
    def hz(v):
        x = v - 0.35
        return 1.75e9 * x + 1.5e9 * x * x - 12e9 * x ** 3
    base = 3.2e9 - hz(lock_v)
    outer, inner = (0.2, 0.35, 0.5), (0.275, 0.425)
    lines = []
    for line in rnm.EXAMPLE_FIT.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("ring_f_hz", "ring_f_inner_hz"):
            points = outer if words[0] == "ring_f_hz" else inner
            owner, point = divmod(int(words[1]), len(points))
            if owner == band:
                line = f"{words[0]} {words[1]} {base + hz(points[point]):.9e}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_locked_vctrl_follows_the_band_spline(model, tmp_path):
    # At 0.425 V the parabola through the outer points alone is about 15 MHz off the
    # curve, which would move the locked vctrl by some 9 mV.
    fit = s_curve_fit(tmp_path / "fit.txt", 21, 0.425)
    start = rnm.InLock(vctrl=0.425, band=21, gain=12158)
    trace = rnm.run(model, fit, rnm.Scenario(stop=1.5e-6, start=start), folder=tmp_path)
    settled = trace.vctrl[trace.ref_time > 1.0e-6]
    assert settled.size > 100
    assert np.mean(settled) == pytest.approx(0.425, abs=1e-3)
