import re

import pytest

from test_logic import BENCHES, ROOT, run_testbench, verdict


# lock-point trim against a synthetic sampler

def trim(tmp_path, **parameters):
    return run_testbench(tmp_path, "trim_tb", [ROOT / "rtl" / "nutiq_trim.sv", BENCHES / "trim_tb.sv"],
                         **parameters)


def trim_cycles(output):
    found = re.search(r"fine at (-?\d+), converged at (-?\d+)", output)
    assert found, output
    return int(found.group(1)), int(found.group(2))


FF_STEP_PS, SS_STEP_PS = 0.088, 0.3


@pytest.mark.parametrize("offset", [125, -125, 40, -40])
@pytest.mark.parametrize("sigma", [0.0, 0.5])
@pytest.mark.parametrize("follow, latency", [(0.15, 3), (0.25, 1)])
def test_trim_fast_corner_within_200_cycles(tmp_path, offset, sigma, follow, latency):
    output = trim(tmp_path, OFFSET_CODES=offset, STEP_PS=FF_STEP_PS, SIGMA_PS=sigma, FOLLOW=follow,
                  LATENCY=latency, BUDGET=200)
    assert verdict(output), output


@pytest.mark.parametrize("offset", [37, -37, 0])
@pytest.mark.parametrize("follow, latency", [(0.15, 3), (0.25, 1)])
def test_trim_slow_corner_within_100_cycles(tmp_path, offset, follow, latency):
    output = trim(tmp_path, OFFSET_CODES=offset, STEP_PS=SS_STEP_PS, FOLLOW=follow, LATENCY=latency,
                  BUDGET=100)
    assert verdict(output), output


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_trim_slow_corner_with_noise(tmp_path, seed):
    # 0.5 ps of noise is 1.7 codes at ss, so the walk at the 1-code step takes longer
    output = trim(tmp_path, OFFSET_CODES=37, STEP_PS=SS_STEP_PS, SIGMA_PS=0.5, SEED=seed, BUDGET=160)
    assert verdict(output), output


@pytest.mark.parametrize("nf_frac", [52429, 39322, 1024], ids=["12.8", "12.6", "12+1/64"])
def test_trim_fractional_counts_the_middle_band(tmp_path, nf_frac):
    # a 2 % gain error still leaves up to 0.8 ps of residue-shaped error inside the middle band
    output = trim(tmp_path, OFFSET_CODES=60, FRAC_EN=1, NF_FRAC=nf_frac, GAIN_ERROR=0.02,
                  SIGMA_PS=0.5, BUDGET=1000)
    assert verdict(output), output


@pytest.mark.parametrize("offset", [140, -135])
def test_trim_saturates_at_a_rail(tmp_path, offset):
    output = trim(tmp_path, OFFSET_CODES=offset, EXPECT_RAIL=1, EXPECT_CONVERGED=0)
    assert verdict(output), output


def test_trim_testbench_catches_a_short_budget(tmp_path):
    assert not verdict(trim(tmp_path, OFFSET_CODES=125, BUDGET=40))


# DTC gain measurement against a synthetic tap2

def dtc_cal(tmp_path, **parameters):
    return run_testbench(tmp_path, "dtc_cal_tb",
                         [ROOT / "rtl" / "nutiq_dtc_cal.sv", BENCHES / "dtc_cal_tb.sv"], **parameters)


LONG_LSB_PS = {"tt": 1.643 * 2.12, "ss": 6.208, "ff": 1.906}


def tolerance(lsb_ps, period_ps, sigma_ps=0.0):
    # one code on each transition used, doubled when the span holds only a rising and a falling one
    paired = period_ps / lsb_ps < 255 - 2 * 2
    return (1.0 if paired else 2.0) + 4 * sigma_ps / lsb_ps


@pytest.mark.parametrize("corner", sorted(LONG_LSB_PS))
@pytest.mark.parametrize("period", [250.0, 312.5, 417.0])
@pytest.mark.parametrize("phase", [0.0, 0.37, 0.77])
@pytest.mark.parametrize("latency", [1, 3])
def test_dtc_cal_period_in_long_codes(tmp_path, corner, period, phase, latency):
    lsb = LONG_LSB_PS[corner]
    output = dtc_cal(tmp_path, LSB_LONG_PS=lsb, PERIOD_PS=period, PHASE=phase, LATENCY=latency,
                     TOLERANCE=tolerance(lsb, period))
    assert verdict(output), output


@pytest.mark.parametrize("corner", sorted(LONG_LSB_PS))
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_dtc_cal_with_jitter(tmp_path, corner, seed):
    lsb = LONG_LSB_PS[corner]
    output = dtc_cal(tmp_path, LSB_LONG_PS=lsb, PERIOD_PS=312.5, PHASE=0.5, SIGMA_PS=0.5, SEED=seed,
                     LATENCY=7, TOLERANCE=tolerance(lsb, 312.5, 0.5))
    assert verdict(output), output


def test_dtc_cal_pair_ignores_the_duty(tmp_path):
    output = dtc_cal(tmp_path, LSB_LONG_PS=LONG_LSB_PS["ff"], PERIOD_PS=250.0, DUTY=0.4, PHASE=0.2)
    assert verdict(output), output
    assert "pair" in output and "no pair" not in output


@pytest.mark.parametrize("parameters", [
    dict(STUCK=0),
    dict(STUCK=1),
    dict(LSB_LONG_PS=0.8, PERIOD_PS=417.0, PHASE=0.9),
], ids=["stuck_low", "stuck_high", "span_short_of_half_a_period"])
def test_dtc_cal_fails_with_fewer_than_two_transitions(tmp_path, parameters):
    output = dtc_cal(tmp_path, EXPECT_FAILED=1, **parameters)
    assert verdict(output), output


def test_dtc_cal_testbench_catches_a_wrong_period(tmp_path):
    # 3 % on 50 ss codes is 1.5 codes, beyond the pair's tolerance
    assert not verdict(dtc_cal(tmp_path, LSB_LONG_PS=LONG_LSB_PS["ss"], PERIOD_PS=312.5,
                               EXPECT_PERIOD_PS=312.5 * 1.03))


# LMS step schedule on a synthetic near-integer decision stream

def lms_window(tmp_path, **parameters):
    return run_testbench(tmp_path, "lms_window_tb",
                         [ROOT / "rtl" / "nutiq_lms.sv", BENCHES / "lms_window_tb.sv"], **parameters)


@pytest.mark.parametrize("nf_frac", [1024, 2048, 64512, 63488], ids=["+1/64", "+1/32", "-1/64", "-1/32"])
@pytest.mark.parametrize("lead", [4, 2, 0])
def test_lms_halves_on_a_whole_window_reversal(tmp_path, nf_frac, lead):
    output = lms_window(tmp_path, NF_FRAC=nf_frac, LEAD=lead)
    assert verdict(output), output
    assert "halvings 4" in output


def test_lms_window_testbench_catches_the_single_reversal_rule(tmp_path):
    # away from near-integer every reversal inside a window halves the step
    assert not verdict(lms_window(tmp_path, NF_FRAC=13107))


# LMS closed around the cycle model at near-integer N.f, from a measured preset

def lms(tmp_path, **parameters):
    return run_testbench(tmp_path, "lms_tb",
                         [ROOT / "rtl" / "nutiq_dsm.sv", ROOT / "rtl" / "nutiq_lms.sv",
                          BENCHES / "lms_tb.sv"], **parameters)


SHORT_AND_LONG_LSB_PS = {"tt": (1.645, 3.456), "ss": (2.911, 6.208), "ff": (0.906, 1.906)}


@pytest.mark.parametrize("corner", sorted(SHORT_AND_LONG_LSB_PS))
@pytest.mark.parametrize("nf_frac", [1024, 64512], ids=["12+1/64", "13-1/64"])
@pytest.mark.parametrize("error", [+0.15, -0.15])
def test_lms_near_integer_gain_at_the_fine_step(tmp_path, corner, nf_frac, error):
    short, long = SHORT_AND_LONG_LSB_PS[corner]
    # ff needs more than 255 short codes, so the measured preset starts it in the long range. A
    # coarse phase of 30 edges leaves the gain far off, where halving on single reversals reached
    # the fine step 1.5 to 4.8 % off at ss.
    range_preset = 1 if corner == "ff" else 0
    output = lms(tmp_path, NF_FRAC=nf_frac, GAIN_ERROR=error, LSB_SHORT_PS=short, LSB_LONG_PS=long,
                 RANGE_PRESET=range_preset, EXPECT_RANGE=range_preset, EDGES=8000, COARSE_EDGES=30,
                 FINE_TOLERANCE=0.01)
    assert verdict(output), output


def test_lms_converged_waits_for_the_fine_step(tmp_path):
    output = lms(tmp_path, NF_FRAC=52429, GAIN_ERROR=0.15)
    assert verdict(output), output
    found = re.search(r"fine at edge (\d+) with relative \S+, converged at edge (\d+)", output)
    assert found, output
    # 64 updates at the fine step, one an edge away from near-integer N.f
    assert int(found.group(2)) - int(found.group(1)) >= 64
