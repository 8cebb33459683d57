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
