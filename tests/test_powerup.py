import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nutiq import bench, powerup, spice
from nutiq.measure import MeasureError

CASES = Path(__file__).parent / "cases"

FINAL = 380e-6
STEP = 2e-9


def settling_wave(tau=0.3e-6, share=0.9, drift=0.0, stop=None):
    """Tail current that rises after the ramp as F (1 - share exp(-t / tau)), then drifts after the opening.

    The drift approaches drift times F with the filter's 20 us time constant.
    """
    stop = stop or powerup.OPEN_AT + powerup.OPEN_WINDOW
    time = np.arange(0.0, stop + STEP / 2, STEP)
    after = np.clip(time - powerup.RAMP, 0, None)
    current = np.where(time < powerup.RAMP, 0.0, FINAL * (1 - share * np.exp(-after / tau)))
    opened = np.clip(time - powerup.OPEN_AT, 0, None)
    current = current + FINAL * drift * (1 - np.exp(-opened / 20e-6))
    return time, current


def wave_of(time, current, ring=None):
    ph0 = np.full(time.shape, 0.45)
    ph4 = ph0 - (ring if ring is not None else 0.0)
    return {"time": time, "tail": current, "v(ph0)": ph0, "v(ph4)": ph4}


# settling time

def test_settle_time_of_an_exponential():
    # 0.3 us times ln(0.9 / 0.01) = 1.3499 us from the end of the ramp
    time, current = settling_wave()
    final = powerup.final_value(time, current, powerup.OPEN_AT - powerup.FINAL_WINDOW, powerup.OPEN_AT)
    assert final == pytest.approx(FINAL, rel=1e-6)
    found = powerup.settle_time(time, current, powerup.RAMP, powerup.OPEN_AT, final)
    assert found == pytest.approx(0.3e-6 * np.log(90), abs=1e-9)


def test_settle_time_is_zero_when_settled_at_the_ramp_end():
    time = np.arange(0.0, 2e-6, STEP)
    current = np.full(time.shape, FINAL)
    assert powerup.settle_time(time, current, powerup.RAMP, 2e-6 - STEP, FINAL) == 0.0


def test_settle_time_counts_the_last_excursion():
    # within 1 % from 0.5 us, then out again from 1.0 to 1.2 us
    time = np.arange(0.0, 3e-6, STEP)
    current = np.where(time < 0.5e-6, 0.9 * FINAL, FINAL)
    current = np.where((time > 1.0e-6) & (time < 1.2e-6), 1.02 * FINAL, current)
    found = powerup.settle_time(time, current, powerup.RAMP, 2.9e-6, FINAL)
    assert found == pytest.approx(1.2e-6 - powerup.RAMP, abs=STEP)


def test_a_wave_that_never_settles_raises():
    time, current = settling_wave(tau=3e-6)
    with pytest.raises(MeasureError, match="not settled"):
        powerup.final_value(time, current, powerup.OPEN_AT - powerup.FINAL_WINDOW, powerup.OPEN_AT)
    with pytest.raises(MeasureError, match="still"):
        powerup.settle_time(time, current, powerup.RAMP, powerup.OPEN_AT, FINAL)


@pytest.mark.parametrize("start, stop", [(0.0, 0.0), (-1e-6, 1e-6), (1e-6, 1e3)])
def test_windows_outside_the_run_raise(start, stop):
    time, current = settling_wave(stop=5e-6)
    with pytest.raises(MeasureError):
        powerup.final_value(time, current, start, stop)


def test_a_dead_tail_raises():
    time = np.arange(0.0, 2e-6, STEP)
    with pytest.raises(MeasureError):
        powerup.final_value(time, np.zeros(time.shape), 1e-6, 1.9e-6)


# opening

def test_open_step_reads_the_drift_over_the_window():
    # 0.2 % towards the asymptote, 1 - exp(-30 / 20) of it within the window
    time, current = settling_wave(drift=-0.002)
    final = powerup.final_value(time, current, powerup.OPEN_AT - powerup.FINAL_WINDOW, powerup.OPEN_AT)
    found = powerup.open_step(time, current, powerup.OPEN_AT, powerup.OPEN_AT + powerup.OPEN_WINDOW, final)
    assert found == pytest.approx(0.2 * (1 - np.exp(-1.5)), rel=1e-3)


def test_open_step_takes_the_largest_change_of_either_sign():
    time, current = settling_wave()
    kick = (time > powerup.OPEN_AT) & (time < powerup.OPEN_AT + 10e-9)
    current = np.where(kick, 1.004 * FINAL, current)
    current = np.where(time > powerup.OPEN_AT + 1e-6, 0.997 * FINAL, current)
    assert powerup.open_step(time, current, powerup.OPEN_AT, powerup.OPEN_AT + 2e-6, FINAL) == pytest.approx(0.4)


def test_figures_of_a_whole_run():
    time, current = settling_wave(drift=0.001)
    found = powerup.figures(wave_of(time, current, ring=1e-8))
    assert found["settle_us"] == pytest.approx(0.3 * np.log(90), abs=1e-3)
    assert found["open_step_pct"] == pytest.approx(0.1 * (1 - np.exp(-1.5)), rel=1e-3)
    assert found["tail_ua"] == pytest.approx(FINAL * 1e6)


def test_a_running_ring_raises():
    time, current = settling_wave()
    ring = 0.05 * np.sin(2 * np.pi * 0.13e9 * time)
    with pytest.raises(MeasureError, match="ring started"):
        powerup.figures(wave_of(time, current, ring=ring))


def test_a_short_run_raises():
    time, current = settling_wave(stop=powerup.OPEN_AT + 1e-6)
    with pytest.raises(MeasureError):
        powerup.figures(wave_of(time, current))


@pytest.mark.parametrize("case", ["powerup_wave_garbled.txt", "powerup_wave_no_tail.txt", None])
def test_read_run_fails_on_a_missing_or_garbled_run(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "wave.txt")
    with pytest.raises(spice.SpiceError):
        powerup.read_run(tmp_path)


def test_garbled_waves_raise():
    time, current = settling_wave(stop=6e-6)
    current = current.copy()
    current[100] = np.nan
    with pytest.raises(MeasureError):
        powerup.figures(wave_of(time, current))


# deck

def test_deck_is_complete():
    corner = bench.Corner()
    text = powerup.deck("* includes\n", corner)
    assert text.startswith("* power-up bench")
    assert "$" not in text
    assert "Vsupply vdd 0 pwl(0 0 1e-07 {vsupply})" in text
    assert "Vstart_source start_source 0 pwl(0 0 1e-07 {vsupply} 5.1e-06 {vsupply} 5.10002e-06 0\n+ 5.35e-06 0 " in text
    assert "Xstart_driver start_source bias_start vdd 0 logic_driver" in text
    assert "ph7 band4 band3 band2 band1 band0 bias_start vdd 0 ring" in text
    assert "Xfilter vctrl vdd vpreset 0 vdd 0 loop_filter" in text
    assert "Xbuffer" not in text
    assert "method=gear maxord=1" in text
    for device in powerup.TAIL_DEVICES:
        assert text.count(device) == 2


def test_deck_holds_band_16():
    text = powerup.deck("", bench.Corner())
    # the band driver inverts, so only bit 4's input is low
    for bit in range(5):
        gate = "0" if bit == 4 else "vdd"
        assert re.search(rf"^Nbandn{bit} band{bit} {gate} 0 0 ", text, re.MULTILINE)


def test_deck_runs_past_the_window_at_the_step():
    text = powerup.deck("", bench.Corner())
    # no maximum step on the .tran line, so that nostepsizelimit can lift the cap
    step, stop = re.search(r"^\.tran (\S+) (\S+)$", text, re.MULTILINE).group(1, 2)
    assert float(step) == powerup.STEP
    assert float(stop) >= powerup.OPEN_AT + powerup.OPEN_WINDOW
    assert "minbreak=1e-15" in text


def test_deck_lifts_the_step_cap_at_the_opening():
    text = powerup.deck("", bench.Corner())
    lines = text.splitlines()
    start = lines.index("stop when time = 5.1e-06")
    assert lines[start:start + 4] == ["stop when time = 5.1e-06", "run", "set nostepsizelimit", "resume"]
    assert lines.index("resume") < next(k for k, line in enumerate(lines) if line.startswith("wrdata"))


def window_points(text):
    source = re.search(r"^Vstart_source .*\n\+ (.*)\)$", text, re.MULTILINE).group(1).split()
    return np.array([float(value) for value in source[0::2]]), source[1::2]


@pytest.mark.parametrize("grid", [0.25e-6, 1e-6, 0.7e-6])
def test_window_points_bound_the_step_up_to_the_window_end(grid):
    points, levels = window_points(powerup.deck("", bench.Corner(), grid=grid))
    assert set(levels) == {"0"}
    assert points[0] > powerup.OPEN_AT + powerup.OPEN_EDGE
    assert np.all(np.diff(points) <= grid * (1 + 1e-9)) and points[0] - powerup.OPEN_AT <= grid * (1 + 1e-9)
    assert points[-1] == pytest.approx(powerup.OPEN_AT + powerup.OPEN_WINDOW, abs=1e-15)


def test_deck_rejects_a_grid_finer_than_the_step():
    with pytest.raises(powerup.PowerupError):
        powerup.deck("", bench.Corner(), grid=powerup.STEP / 2)


def test_deck_rejects_an_opening_within_the_ramp():
    with pytest.raises(powerup.PowerupError):
        powerup.deck("", bench.Corner(), open_at=powerup.RAMP / 2)
