import numpy as np
import pytest

from nutiq import dtc

CODES = np.array([0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 127, 170])


def bowed(codes, offset=50e-12, lsb=1.7e-12, bow=6e-12):
    x = codes / 255
    return offset + codes * lsb + 4 * bow * x * (1 - x)


def test_linearity_known_line_and_bow():
    offset, lsb, inl = dtc.linearity(CODES, bowed(CODES))
    assert offset == pytest.approx(50e-12)
    assert lsb == pytest.approx(1.7e-12)
    # the bow peaks at mid-scale, and code 127 is the nearest listed
    assert inl == pytest.approx(4 * 6e-12 * (127 / 255) * (128 / 255), rel=1e-9)


def test_linearity_catches_double_lsb_and_sign():
    _, lsb, _ = dtc.linearity(CODES, bowed(CODES, lsb=3.4e-12))
    assert lsb == pytest.approx(3.4e-12)
    _, _, inl = dtc.linearity(CODES, bowed(CODES, bow=-6e-12))
    assert inl < -5.9e-12


def test_linearity_picks_worst_in_either_order():
    delays = bowed(CODES, bow=0.0)
    delays[3] += 2e-12
    delays[10] -= 3e-12
    assert dtc.linearity(CODES, delays)[2] == pytest.approx(-3e-12)
    delays[3] += 2e-12
    assert dtc.linearity(CODES, delays)[2] == pytest.approx(4e-12)


def test_linearity_rejects_bad_input():
    delays = bowed(CODES)
    with pytest.raises(dtc.DtcError):
        dtc.linearity(CODES[1:], delays[1:])
    with pytest.raises(dtc.DtcError):
        dtc.linearity(CODES, delays[:-1])
    bad = delays.copy()
    bad[4] = np.nan
    with pytest.raises(dtc.DtcError):
        dtc.linearity(CODES, bad)
    with pytest.raises(dtc.DtcError):
        dtc.linearity(CODES, delays[::-1] * 0 + 1e-12)


def cycles(delays, period=3.2e-9, start=0.2e-9, width=0.1e-9):
    in_rise = start + period * np.arange(len(delays))
    in_fall = in_rise + period / 2
    out_rise = in_rise + np.asarray(delays)
    out_fall = in_fall + width
    return in_rise, in_fall, out_rise, out_fall


def test_edge_delays_known_answer():
    delays = [50e-12, 300e-12, 780e-12]
    got = dtc.edge_delays(*cycles(delays), 3)
    assert got == pytest.approx(delays)


def test_edge_delays_rejects_lost_or_extra_edges():
    in_rise, in_fall, out_rise, out_fall = cycles([50e-12, 300e-12, 780e-12])
    with pytest.raises(dtc.DtcError):
        dtc.edge_delays(in_rise, in_fall, out_rise[[0, 2]], out_fall, 3)
    with pytest.raises(dtc.DtcError):
        dtc.edge_delays(in_rise, in_fall, out_rise, np.append(out_fall, out_fall[1] + 1e-10), 3)
    with pytest.raises(dtc.DtcError):
        dtc.edge_delays(in_rise[:2], in_fall, out_rise, out_fall, 3)
