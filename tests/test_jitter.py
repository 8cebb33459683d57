import numpy as np
import pytest

from nutiq import jitter, spice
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
