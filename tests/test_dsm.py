import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nutiq import cosim, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "dsm_tb.sv"
RUNS = ROOT / "build" / "dsm"

T_REF = 4e-9
LSB = 1.7e-12


def run_testbench(tmp_path, **parameters):
    vvp = tmp_path / "dsm_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "dsm_tb", "-o", str(vvp)]
    for name, value in parameters.items():
        command += ["-P", f"dsm_tb.{name}={value}"]
    command += [str(ROOT / "rtl" / "nutiq_dsm.sv"), str(BENCH)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    edges = [
        tuple(int(value) for value in match)
        for match in re.findall(r"^edge \d+ ratio (\d+) code (\d+) msb (\d+) clipped (\d+)$",
                                result.stdout, re.MULTILINE)
    ]
    return result.stdout, np.array(edges)


# bit-exact check against the test bench's own model

@pytest.mark.parametrize("parameters", [
    dict(NF_INT=12, NF_FRAC=52429, GAIN=11765),
    dict(NF_INT=9, NF_FRAC=39322, GAIN=16000),
    dict(NF_INT=15, NF_FRAC=65535, GAIN=9000),
    dict(NF_INT=31, NF_FRAC=30000, GAIN=32767),
    dict(NF_INT=16, NF_FRAC=0, GAIN=9000),
    dict(NF_INT=13, NF_FRAC=52429, GAIN=11765, FRAC_EN=0),
    dict(NF_INT=12, NF_FRAC=52429, GAIN=11765, ACC_RESET=52429),
])
def test_rtl_matches_model(tmp_path, parameters):
    output, edges = run_testbench(tmp_path, **parameters)
    assert "FAIL" not in output
    assert "PASS" in output
    assert len(edges) == 200


# timing relation, from the float residue

def test_code_cancels_divider_error(tmp_path):
    nf = 12.8
    t_vco = T_REF / nf
    gain = cosim.gain_word(t_vco, LSB)
    nf_int, nf_frac = cosim.nf_words(nf)
    _, edges = run_testbench(tmp_path, NF_INT=nf_int, NF_FRAC=nf_frac, GAIN=gain)
    ratios, codes = edges[:, 0], edges[:, 1]

    # The divider registers the modulus at its output edge, so the ratio written at edge k
    # sets the interval from edge k + 1 to k + 2, and the code written at edge k delays edge
    # k + 1. With both in place every DTC output must sit on the ideal grid.
    intervals = np.concatenate(([nf_int], ratios[:-1]))
    k = np.arange(1, len(ratios) + 1)
    word_nf = nf_int + nf_frac / 65536
    divider_edge = np.cumsum(intervals) * t_vco
    fb_edge = divider_edge + codes * LSB
    error = fb_edge - k * word_nf * t_vco
    error -= error[0]
    quantisation = LSB / 2 + abs(gain / 64 * LSB - t_vco)
    assert np.max(error) - np.min(error) <= 2 * quantisation
    assert abs(np.mean(error)) < quantisation

    # and the code follows the residue before each update
    residue = np.mod((k - 1) * nf_frac / 65536, 1.0)
    assert np.all(np.abs(codes - residue * gain / 64) <= 0.5 + 1e-9)
    assert np.all(edges[:, 2] == (residue >= 0.5))


def test_start_in_lock_puts_the_first_edge_on_the_grid(tmp_path):
    nf = 12.8
    t_vco = T_REF / nf
    gain = cosim.gain_word(t_vco, LSB)
    nf_int, nf_frac = cosim.nf_words(nf)
    word_nf = nf_int + nf_frac / 65536
    quantisation = LSB / 2 + abs(gain / 64 * LSB - t_vco)
    spread = {}
    for acc_reset in (0, nf_frac):
        _, edges = run_testbench(tmp_path, NF_INT=nf_int, NF_FRAC=nf_frac, GAIN=gain, ACC_RESET=acc_reset)
        ratios, codes = edges[:, 0], edges[:, 1]
        intervals = np.concatenate(([nf_int], ratios[:-1]))
        k = np.arange(1, len(ratios) + 1)
        # edge 0 sits at time 0 with code 0
        error = np.cumsum(intervals) * t_vco + codes * LSB - k * word_nf * t_vco
        spread[acc_reset] = np.max(np.abs(error))
    assert spread[nf_frac] <= quantisation
    assert spread[0] > 0.5 * t_vco


def test_modulus_average_is_the_fraction(tmp_path):
    _, edges = run_testbench(tmp_path, NF_INT=10, NF_FRAC=26214, GAIN=0, EDGES=1000)
    assert set(edges[:, 0]) == {10, 11}
    assert abs(edges[:, 0].mean() - (10 + 26214 / 65536)) < 1.5 / 1000
    assert not edges[:, 1].any()


def test_integer_mode_parks(tmp_path):
    _, edges = run_testbench(tmp_path, NF_INT=13, NF_FRAC=52429, GAIN=11765, FRAC_EN=0)
    assert np.all(edges[:, 0] == 13)
    assert not edges[:, 1:].any()


def test_clipping_flags(tmp_path):
    _, edges = run_testbench(tmp_path, NF_INT=12, NF_FRAC=60000, GAIN=32767)
    clipped = edges[:, 3] == 1
    assert clipped.any() and not clipped.all()
    assert np.all(edges[clipped, 1] == 255)
    assert np.all(edges[~clipped, 1] <= 255)


# words

def test_nf_words():
    assert cosim.nf_words(12.8) == (12, 52429)
    assert cosim.nf_words(13.0) == (13, 0)
    assert cosim.nf_words(9.6) == (9, 39322)
    assert cosim.nf_words(15.9999999) == (16, 0)


def test_gain_word():
    assert cosim.gain_word(312.5e-12, 1.7e-12) == 11765
    assert cosim.gain_word(312.5e-12, 3.4e-12) == 5882


@pytest.mark.parametrize("bad", [7.9, 32.0, -1.0])
def test_nf_out_of_range_fails(bad):
    with pytest.raises(cosim.CosimError):
        cosim.nf_words(bad)


def test_gain_overflow_fails():
    with pytest.raises(cosim.CosimError):
        cosim.gain_word(1e-9, 1.7e-12)
    with pytest.raises(cosim.CosimError):
        cosim.gain_word(312e-12, 0)


def test_build_rejects_bad_word(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, 40, 0, 0)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, 12, 70000, 0)


# d_cosim in ngspice, bit order and levels at the analog nodes

def bus_value(waves, names, time, vdd):
    index = np.searchsorted(waves["time"], time)
    value = 0
    for name in names:
        value = 2 * value + int(waves[f"v({name})"][index] > vdd / 2)
    return value


def test_simulator_path_below_the_run_folder(tmp_path):
    run_folder = tmp_path / "CheckoutWithCapitals" / "phase"
    vvp = run_folder.parent / "dsm" / "nutiq_dsm.vvp"
    assert cosim.simulator_path(vvp, run_folder) == "../dsm/nutiq_dsm.vvp"
    assert cosim.simulator_path(run_folder / "nutiq_dsm.vvp", run_folder) == "nutiq_dsm.vvp"
    with pytest.raises(cosim.CosimError):
        cosim.simulator_path(run_folder / "Dsm" / "nutiq_dsm.vvp", run_folder)


# a folder with capitals, as a checkout may have, which ngspice folds in the d_cosim card
@pytest.mark.parametrize("folder", ["cosim", "CaseFolded/cosim"])
def test_cosim_in_ngspice(folder):
    workdir = RUNS / folder
    fragment = cosim.write_fragment(workdir, 12.8, 11765)
    names = cosim.RATIO_NODES + cosim.CODE_NODES
    deck = (
        "* nutiq_dsm through d_cosim\n"
        + spice.standalone_header()
        + f".include {ROOT / 'spice' / 'logic_driver.sp'}\n"
        + "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
        + "Vfb fb_clk vss PULSE(0 {vdd} 2n 20p 20p 1n 4n)\n"
        + "Vrst rst_n vss PWL(0 0 1n 0 1.02n {vdd})\n"
        + f".include {fragment}\n"
        + ".option method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
        + "tran 1p 24n 0 5p\n"
        + f"wrdata cosim.txt {' '.join(f'v({name})' for name in names)}\n"
        + ".endc\n.end\n"
    )
    spice.run(deck, workdir, "cosim")
    waves = spice.read_wrdata(workdir / "cosim.txt")

    # falling edges at 3 ns + 4 ns * k, outputs settled 1 ns later
    samples = [1.5e-9] + [4e-9 + 4e-9 * k for k in range(5)]
    ratios = [bus_value(waves, cosim.RATIO_NODES, time, 0.7) for time in samples]
    codes = [bus_value(waves, cosim.CODE_NODES, time, 0.7) for time in samples]
    assert ratios == [12, 12, 13, 13, 13, 13]
    assert codes == [0, 0, 147, 110, 74, 37]

    # the logic drivers settle at the rails
    for name in names:
        levels = np.interp(samples, waves["time"], waves[f"v({name})"])
        assert np.all((levels < 0.01) | (levels > 0.69))
