import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("nutiq_*.sv"))
BENCHES = ROOT / "tests" / "logic"


class BenchRunError(RuntimeError):
    pass


def run_testbench(tmp_path, top, files, **parameters):
    """Compile and run one Icarus testbench; returns its output, raises when it fails to run."""
    vvp = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    command += [str(path) for path in files]
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchRunError(f"iverilog failed:\n{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchRunError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def verdict(output):
    """True for a clean PASS, False for any FAIL; a run that reports neither is an error."""
    lines = output.splitlines()
    failed = any(line.startswith("FAIL") for line in lines)
    passed = "PASS" in lines
    if passed == failed:
        raise BenchRunError(f"no verdict in the testbench output:\n{output}")
    return passed


def test_verdict_reads_pass_fail_and_nothing():
    assert verdict("band 3\nPASS\n")
    assert not verdict("FAIL band\nFAIL 1 errors\n")
    with pytest.raises(BenchRunError):
        verdict("band 3\n")
    with pytest.raises(BenchRunError):
        verdict("PASS\nFAIL band\n")


# band search against a counter model

def band_search(tmp_path, **parameters):
    return run_testbench(tmp_path, "band_search_tb",
                         [ROOT / "rtl" / "nutiq_band_search.sv", BENCHES / "band_search_tb.sv"],
                         **parameters)


F_BAND0, STEP = 1.5e9, 1.0613


def preset_hz(band):
    return F_BAND0 * STEP ** band


@pytest.mark.parametrize("band", [3, 13, 21, 28])
@pytest.mark.parametrize("offset", [+0.015, -0.015])
@pytest.mark.parametrize("phase", [0.0, 0.37, 0.99])
def test_band_search_just_inside_and_outside_a_preset(tmp_path, band, offset, phase):
    output = band_search(tmp_path, TARGET_HZ=preset_hz(band) * (1 + offset), EXPECT_BAND=band,
                         PHASE=phase)
    assert verdict(output), output


def test_band_search_keeps_the_band_that_counts_short(tmp_path):
    # bands at 3.50 and 3.80 GHz with a 3.55 GHz target: the lower band counts 63.1 of 64 but
    # is the one that can reach the target
    output = band_search(tmp_path, TARGET_HZ=3.55e9, BAND0_HZ=3.80e9 / 1.0857 ** 15, STEP=1.0857,
                         EXPECT_BAND=14)
    assert verdict(output), output


def test_band_search_ends_of_the_range(tmp_path):
    assert verdict(band_search(tmp_path, TARGET_HZ=1.40e9, EXPECT_BAND=0))
    # band 31 kept at the last bit needs no neighbour count
    assert verdict(band_search(tmp_path, TARGET_HZ=9.5e9, EXPECT_BAND=31, EXPECT_CYCLES=244))


def test_band_search_testbench_catches_a_wrong_band_or_time(tmp_path):
    assert not verdict(band_search(tmp_path, TARGET_HZ=3.2e9, EXPECT_CYCLES=311))
    # a case whose stated nearest band is wrong must fail too
    assert not verdict(band_search(tmp_path, TARGET_HZ=preset_hz(13), EXPECT_BAND=12))


# LMS with the modulator, closed around a cycle model

def lms(tmp_path, **parameters):
    return run_testbench(tmp_path, "lms_tb",
                         [ROOT / "rtl" / "nutiq_dsm.sv", ROOT / "rtl" / "nutiq_lms.sv",
                          BENCHES / "lms_tb.sv"], **parameters)


NF_WORDS = {9.6: (9, 39322), 10.4: (10, 26214), 11.733: (11, 48037), 12.8: (12, 52429)}


@pytest.mark.parametrize("nf", sorted(NF_WORDS))
@pytest.mark.parametrize("error", [+0.10, -0.10])
def test_lms_converges_from_ten_percent(tmp_path, nf, error):
    nf_int, nf_frac = NF_WORDS[nf]
    # A preset that asks for more than 255 short codes moves to the long range at once. At 9.6
    # the gain needed (253.3 codes) lies within the coarse step's wander of the limit, so either
    # range may end up serving it.
    needed = 4000 / (nf_int + nf_frac / 65536) / 1.645
    long_range = 1 if needed * (1 + error) > 255.5 else -1 if needed > 250 else 0
    output = lms(tmp_path, NF_INT=nf_int, NF_FRAC=nf_frac, GAIN_ERROR=error, EXPECT_RANGE=long_range)
    assert verdict(output), output


@pytest.mark.parametrize("latency", [2, 3])
def test_lms_pairs_with_the_sampler_latency(tmp_path, latency):
    output = lms(tmp_path, LATENCY=latency, LATENCY_SET=latency)
    assert verdict(output), output


@pytest.mark.parametrize("latency", [2, 3])
def test_lms_with_the_wrong_pairing_does_not_converge(tmp_path, latency):
    output = lms(tmp_path, LATENCY=latency, LATENCY_SET=1, EXPECT_CONVERGED=0, EXPECT_RANGE=-1,
                 EXPECT_CAL_FAIL=-1)
    assert verdict(output), output


def test_lms_testbench_catches_a_wrong_pairing(tmp_path):
    assert not verdict(lms(tmp_path, LATENCY=2, LATENCY_SET=1, EXPECT_RANGE=-1, EXPECT_CAL_FAIL=-1))


@pytest.mark.parametrize("parameters", [
    dict(NF_INT=13, NF_FRAC=0),
    dict(FRAC_EN=0),
], ids=["zero_fraction", "integer_mode"])
def test_lms_frozen(tmp_path, parameters):
    output = lms(tmp_path, EXPECT_FROZEN=1, EXPECT_CONVERGED=0, **parameters)
    assert verdict(output), output


@pytest.mark.parametrize("nf_frac", [1024, 64512], ids=["above_12", "below_13"])
@pytest.mark.parametrize("error", [+0.10, -0.10])
def test_lms_near_integer_updates_only_after_the_wrap(tmp_path, nf_frac, error):
    output = lms(tmp_path, NF_FRAC=nf_frac, GAIN_ERROR=error, EDGES=8000, COARSE_EDGES=4000)
    assert verdict(output), output
    updates = int(re.search(r"updates (\d+)", output).group(1))
    # the 8 edges after each wrap, of every 64
    assert 950 <= updates <= 1050


def test_lms_wrong_sign_fails_at_the_low_end(tmp_path):
    output = lms(tmp_path, SIGN=-1, GAIN_ERROR=-0.10, EXPECT_CAL_FAIL=1, EXPECT_CONVERGED=0)
    assert verdict(output), output
    assert "gain 0.000" in output


def test_lms_wrong_sign_fails_at_the_high_end(tmp_path):
    output = lms(tmp_path, SIGN=-1, GAIN_ERROR=+0.10, EXPECT_CAL_FAIL=1, EXPECT_RANGE=1,
                 EXPECT_CONVERGED=0)
    assert verdict(output), output


def test_lms_switches_to_the_long_range(tmp_path):
    # fast-corner LSBs: 345 short codes a period, 165 long
    output = lms(tmp_path, LSB_SHORT_PS=0.906, LSB_LONG_PS=1.897, GAIN_PRESET=12158, EXPECT_RANGE=1)
    assert verdict(output), output


def test_lms_slow_corner_from_the_typical_preset(tmp_path):
    output = lms(tmp_path, LSB_SHORT_PS=2.911, LSB_LONG_PS=6.1, GAIN_PRESET=12158)
    assert verdict(output), output


def test_lms_dtc_too_short_raises_cal_fail(tmp_path):
    # 2.4 GHz with a long range 4 % short of a period: 265.6 codes needed
    lsb_long = 0.96 * 4000 / 9.6 / 255
    output = lms(tmp_path, NF_INT=9, NF_FRAC=39322, LSB_SHORT_PS=0.75, LSB_LONG_PS=lsb_long,
                 GAIN_PRESET=16210, EXPECT_CAL_FAIL=1, EXPECT_RANGE=1, EXPECT_CONVERGED=0)
    assert verdict(output), output


# lock, sequencer and integer mode

def test_lock_detector(tmp_path):
    output = run_testbench(tmp_path, "lock_tb", [ROOT / "rtl" / "nutiq_lock.sv", BENCHES / "lock_tb.sv"])
    assert verdict(output), output


def ctrl_testbench(tmp_path, top):
    files = RTL + [BENCHES / "plant_stub.sv", BENCHES / f"{top}.sv"]
    return run_testbench(tmp_path, top, files)


def test_sequencer(tmp_path):
    output = ctrl_testbench(tmp_path, "seq_tb")
    assert verdict(output), output


def test_integer_mode(tmp_path):
    output = ctrl_testbench(tmp_path, "int_mode_tb")
    assert verdict(output), output


def test_acquisition_timeout_and_bias_start(tmp_path):
    output = ctrl_testbench(tmp_path, "timeout_tb")
    assert verdict(output), output


# synthesis

def synthesise(tmp_path):
    log = tmp_path / "yosys.log"
    script = "read_slang rtl/*.sv; synth -top nutiq_ctrl; stat"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchRunError(f"yosys failed:\n{result.stderr}")
    return log.read_text()


def warnings(log):
    # ABC's note on a network without flops comes from every mapped design
    return [line for line in log.splitlines()
            if "warning" in line.lower() and "network is combinational" not in line
            and "0 warnings" not in line]


def test_synthesis_has_no_latch(tmp_path):
    log = synthesise(tmp_path)
    cells = re.findall(r"^\s+(\d+)\s+cells$", log, re.MULTILINE)
    assert cells, "no cell count in the yosys log"
    print(f"nutiq_ctrl: {cells[-1]} cells")
    assert not re.search(r"\$_?DLATCH", log, re.IGNORECASE)
    assert "Latch inferred" not in log


def test_synthesis_has_no_warning(tmp_path):
    assert warnings(synthesise(tmp_path)) == []
