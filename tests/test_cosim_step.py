import numpy as np
import pytest

from nutiq import cosim, spice

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent
GAIN = 11765


def expected(fractions):
    """Ratio and code after each falling fb_clk edge, one fraction word an edge."""
    acc, ratios, codes = 0, [12], [0]
    for fraction in fractions:
        code = min(255, (GAIN * acc + 2097152) >> 22)
        total = acc + fraction
        acc = total & 0xFFFF
        ratios.append(12 + (total >> 16))
        codes.append(code)
    return ratios, codes


def bus_value(waves, names, time, vdd):
    index = np.searchsorted(waves["time"], time)
    value = 0
    for name in names:
        value = 2 * value + int(waves[f"v({name})"][index] > vdd / 2)
    return value


def run_fragment(workdir, **step):
    fragment = cosim.write_fragment(workdir, 12.8, GAIN, **step)
    names = cosim.RATIO_NODES + cosim.CODE_NODES
    deck = (
        "* nutiq_dsm through d_cosim with a fraction step\n"
        + spice.standalone_header()
        + f".include {ROOT / 'spice' / 'logic_driver.sp'}\n"
        + "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
        + "Vfb fb_clk vss PULSE(0 {vdd} 2n 20p 20p 1n 4n)\n"
        + "Vrst rst_n vss PWL(0 0 1n 0 1.02n {vdd})\n"
        + f".include {fragment}\n"
        + ".option method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
        + "tran 1p 28n 0 5p\n"
        + f"wrdata cosim.txt {' '.join(f'v({name})' for name in names)}\n"
        + ".endc\n.end\n"
    )
    spice.run(deck, workdir, "cosim")
    waves = spice.read_wrdata(workdir / "cosim.txt")
    samples = [1.5e-9] + [4e-9 + 4e-9 * k for k in range(6)]
    return ([bus_value(waves, cosim.RATIO_NODES, time, 0.7) for time in samples],
            [bus_value(waves, cosim.CODE_NODES, time, 0.7) for time in samples])


def test_fraction_steps_at_the_next_falling_edge(tmp_path):
    # falling edges at 3, 7, 11 ... ns; the step at 9 ns is taken at 11 ns
    old, new = cosim.nf_words(12.8)[1], cosim.nf_words(12.82)[1]
    assert (old, new) == (52429, 53740)
    ratios, codes = run_fragment(tmp_path, step_nf=12.82, step_at=9e-9)
    assert (ratios, codes) == expected([old, old] + [new] * 4)
    assert (ratios, codes) != expected([old] * 6)


def test_no_step_keeps_the_fraction(tmp_path):
    assert run_fragment(tmp_path) == expected([52429] * 6)


@pytest.mark.parametrize("step", [dict(step_nf=13.2, step_at=9e-9), dict(step_nf=12.82), dict(step_nf=12.82, step_at=0)])
def test_bad_step_fails(tmp_path, step):
    with pytest.raises(cosim.CosimError):
        cosim.write_fragment(tmp_path, 12.8, GAIN, **step)
