from pathlib import Path

import numpy as np
import pytest

from nutiq import noise
from nutiq.budget import Source

K = 1.380649e-23
T = 300.0
F = np.logspace(4, 11, 36)


def write_raw(path, columns, points=None, drop=0):
    """A noise rawfile in ngspice's ASCII form from named columns."""
    names = list(columns)
    points = len(columns["frequency"]) if points is None else points
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns["frequency"])):
        for index, name in enumerate(names):
            lines.append((f" {point}\t" if index == 0 else "\t") + f"{columns[name][point]:.12e}")
    Path(path).write_text("\n".join(lines[:len(lines) - drop]) + "\n")
    return path


def two_devices():
    first = np.sqrt(4e-24 * (1 + 1e7 / F))
    second = np.full_like(F, 1e-12)
    return {
        "frequency": F,
        "onoise_n.a": first, "onoise_n.a_id": np.full_like(F, 2e-12),
        "onoise_n.b": second, "onoise_n.b_id": second,
        "onoise_spectrum": np.sqrt(first ** 2 + second ** 2),
    }


# conversions

def test_resistor_noise_through_a_known_slope():
    # 10 kOhm at 300 K behind a 10 mV/ps edge: 4kTR / slope^2
    psd = noise.timing_psd(4 * K * T * 10e3, 1e10)
    assert psd == pytest.approx(1.6568e-36, rel=1e-3)
    assert noise.timing_psd(4 * K * T * 10e3, -1e10) == pytest.approx(psd, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.timing_psd(1e-16, 0.0)


def test_white_current_on_a_ramp_matches_its_variance():
    # a resistor's current noise charging 10 fF for 100 ps, one sample a reference cycle
    white = 4 * K * T / 10e3
    psd = noise.ramp_voltage_psd(F, np.full_like(F, white), 100e-12, 10e-15)
    variance = white / 2 * 100e-12 / (10e-15) ** 2
    assert psd == pytest.approx(np.full_like(F, variance / (noise.REF_HZ / 2)), rel=1e-9)


def test_flicker_current_on_a_ramp_is_held_over_the_ramp():
    white, corner = 1e-24, 1e8
    current = white * (1 + corner / F)
    psd = noise.ramp_voltage_psd(F, current, 50e-12, 5e-15)
    expected = (50e-12 / 5e-15) ** 2 * white * corner / F + 50e-12 * white / ((5e-15) ** 2 * noise.REF_HZ)
    assert psd == pytest.approx(expected, rel=1e-6)
    assert psd[0] == pytest.approx(1e-12, rel=1e-2)


def test_leaky_node_settles_at_its_static_noise():
    # tau = 1 ps against a 100 ps ramp: the node tracks, white at S tau / (2 C^2 f_ref), flicker at S / g^2
    white, corner = 1e-24, 1e8
    current = white * (1 + corner / F)
    psd = noise.ramp_voltage_psd(F, current, 100e-12, 1e-15, conductance_s=1e-3)
    expected = white * corner / F / 1e-6 + 1e-12 * white / (2 * (1e-15) ** 2 * noise.REF_HZ)
    assert psd == pytest.approx(expected, rel=1e-6)
    # a tiny leak changes nothing
    assert noise.ramp_voltage_psd(F, current, 100e-12, 1e-15, conductance_s=1e-12) == pytest.approx(
        noise.ramp_voltage_psd(F, current, 100e-12, 1e-15), rel=1e-6)


def test_white_floor_needs_the_high_sweep():
    assert noise.white_floor(F, 2e-24 * (1 + 1e6 / F)) == pytest.approx(2e-24, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.white_floor(F[F < 1e8], np.ones(np.sum(F < 1e8)))


def test_pump_gating_scales_white_by_duty_and_flicker_by_its_square():
    duty = 65e-12 * noise.REF_HZ
    white = noise.gated_current_psd(F, np.full_like(F, 1e-22), 65e-12)
    assert white == pytest.approx(np.full_like(F, duty * 1e-22), rel=1e-9)
    flicker = noise.gated_current_psd(F, 1e-22 * (1 + 1e9 / F), 65e-12)
    assert flicker[0] == pytest.approx(duty ** 2 * 1e-22 * 1e5 + duty * 1e-22, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.gated_current_psd(F, np.full_like(F, 1e-22), 5e-9)


def test_pump_current_refers_to_input_timing():
    # 1e-22 A^2/Hz against 20 uA at 250 MHz: (1e-11 / 5e-3)^2
    assert noise.pump_timing_psd(1e-22, 20e-6) == pytest.approx(4e-30, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.pump_timing_psd(1e-22, 0.0)


def test_quantisation_integrates_to_lsb_squared_over_twelve():
    source = noise.dtc_quantisation_source(1.645e-12)
    assert source.kind == "reference"
    assert source.at(1e6) * noise.REF_HZ / 2 == pytest.approx(1.645e-12 ** 2 / 12, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.dtc_quantisation_source(0.0)


def test_lowpass_figure_of_a_white_reference_source():
    source = Source("flat", "reference", [1e4], [1e-32])
    corner = noise.LOWPASS_HZ
    expected = np.sqrt(1e-32 * corner * (np.arctan(125e6 / corner) - np.arctan(1e4 / corner)))
    assert noise.lowpass_jitter_s(source) == pytest.approx(expected, rel=1e-3)


def test_lowpass_figure_of_a_control_source():
    source = Source("flat", "control", [1e4], [1e-14])
    f = np.logspace(4, np.log10(125e6), 20001)
    phase = (noise.KVCO_HZ_PER_V / noise.LOWPASS_HZ) ** 2 * 1e-14 / (1 + (f / noise.LOWPASS_HZ) ** 2)
    expected = np.sqrt(np.trapezoid(phase, f)) / (2 * np.pi * noise.F_OUT_HZ)
    assert noise.lowpass_jitter_s(source) == pytest.approx(expected, rel=1e-3)


def test_at_offsets_stays_inside_the_sweep():
    values = noise.at_offsets(F, 1e-20 / F)
    assert values == pytest.approx(1e-20 / noise.OFFSETS_HZ, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.at_offsets(F[F > 1e5], 1e-20 / F[F > 1e5])


# run output

def test_read_raw_and_device_sum(tmp_path):
    vectors = noise.read_raw(write_raw(tmp_path / "noise.raw", two_devices()))
    f, psd, contributions = noise.noise_spectrum(vectors)
    assert f == pytest.approx(F)
    assert psd[-1] == pytest.approx(5e-24, rel=1e-3)
    assert set(contributions) == {"n.a", "n.b"}
    assert noise.dominant(contributions, f, 1e10)[0] == "n.a"
    assert noise.dominant(contributions, f, 1e10)[1] == pytest.approx(0.8, rel=1e-3)


def test_negative_contribution_fails(tmp_path):
    columns = two_devices()
    # a total below the devices' sum, as when one device's noise is negative
    columns["onoise_spectrum"] = columns["onoise_n.a"]
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.noise_spectrum(noise.read_raw(write_raw(tmp_path / "noise.raw", columns)))
    columns = two_devices()
    columns["onoise_n.b"] = np.full_like(F, np.nan)
    with pytest.raises(noise.NoiseError):
        noise.noise_spectrum(noise.read_raw(write_raw(tmp_path / "nan.raw", columns)))


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(write_raw(tmp_path / "cut.raw", two_devices(), drop=3))
    path = write_raw(tmp_path / "bad.raw", two_devices())
    path.write_text(path.read_text().replace("1.000000000000e+04", "1.0x0e+04", 1))
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)
    columns = {"frequency": F, "onoise_spectrum": np.full_like(F, 1e-12)}
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.noise_spectrum(noise.read_raw(write_raw(tmp_path / "bare.raw", columns)))
    columns = two_devices()
    del columns["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.noise_spectrum(noise.read_raw(write_raw(tmp_path / "none.raw", columns)))


def test_solver_must_be_sparse():
    noise.check_sparse("Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(noise.NoiseError):
        noise.check_sparse("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(noise.NoiseError):
        noise.check_sparse("no solver line\n")


# edge paths

def ramps(vdd=0.7):
    """An input falling at 1 ns in 10 ps, a slow ramp from 1 ns at 1 mV/ps and its detector at 0.3 V."""
    t = np.arange(0, 3e-9, 0.5e-12)
    first = np.clip(vdd - (t - 1e-9) / 10e-12 * vdd, 0, vdd)
    ramp = np.clip((t - 1e-9) * 1e9, 0, vdd)
    flip = 1e-9 + 0.3e-9
    detector = np.clip(vdd - (t - flip) / 20e-12 * vdd, 0, vdd)
    return {"time": t, "a": first, "x": ramp, "y": detector, "z": np.full_like(t, 0.2), "n.m1#di": ramp}


def test_edge_points_time_each_node_at_the_next_stage_threshold():
    wave = ramps()
    path = [("a", "fall"), ("x", "rise"), ("y", "fall")]
    points = noise.edge_points(wave, path, ["a", "x", "y"], 0.7, 0.9e-9)
    assert points[0]["time"] == pytest.approx(1.005e-9, abs=1e-14)
    assert points[0]["slew"] == pytest.approx(-7e10, rel=1e-6)
    # the detector crosses half the supply before the ramp does, so the ramp is held where it flips
    assert points[1]["level"] == pytest.approx(0.31, abs=1e-3)
    assert points[1]["swing"] == pytest.approx(0.31, abs=1e-3)
    assert points[1]["slew"] == pytest.approx(1e9, rel=1e-6)
    assert points[1]["voltages"]["a"] == pytest.approx(0.0)
    assert points[1]["hints"] == {"z": pytest.approx(0.2)}
    assert points[2]["level"] == pytest.approx(0.35, abs=1e-9)


def test_edge_points_reject_a_swapped_edge():
    with pytest.raises(noise.NoiseError):
        noise.edge_points(ramps(), [("a", "rise"), ("x", "rise")], ["a", "x"], 0.7, 0.9e-9)


def test_edge_timing_of_a_ramp_and_its_sign_check():
    point = {"node": "x", "edge": "rise", "slew": 1e9, "swing": 0.35}
    white = 4 * K * T / 10e3
    psd, capacitance, window = noise.edge_timing(point, 10e-6, 0.0, F, np.full_like(F, white))
    assert capacitance == pytest.approx(10e-15)
    assert window == pytest.approx(350e-12)
    assert psd == pytest.approx(np.full_like(F, window * white / ((10e-6) ** 2 * noise.REF_HZ)), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing(point, -10e-6, 0.0, F, np.full_like(F, white))
