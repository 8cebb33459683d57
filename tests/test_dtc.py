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


def test_interpolate_inl_fills_every_code():
    codes = np.array(dtc.TABLE_CODES)
    offset, lsb, inl = dtc.interpolate_inl(codes, bowed(codes))
    assert inl.shape == (256,)
    assert offset == pytest.approx(50e-12)
    assert lsb == pytest.approx(1.7e-12)
    assert inl[0] == pytest.approx(0, abs=1e-18) and inl[255] == pytest.approx(0, abs=1e-18)
    # code 60 lies between 56 and 64, so it is interpolated on the bow's chord
    exact = 4 * 6e-12 * (60 / 255) * (195 / 255)
    assert inl[60] == pytest.approx(exact, rel=0.01)
    assert inl[60] < exact


def test_interpolate_inl_accepts_any_order():
    codes = np.array(dtc.TABLE_CODES)
    order = np.random.default_rng(1).permutation(codes.size)
    _, _, sorted_inl = dtc.interpolate_inl(codes, bowed(codes))
    _, _, shuffled_inl = dtc.interpolate_inl(codes[order], bowed(codes)[order])
    assert shuffled_inl == pytest.approx(sorted_inl)


def test_interpolate_inl_rejects_repeated_code():
    codes = np.array([0, 64, 64, 255])
    with pytest.raises(dtc.DtcError):
        dtc.interpolate_inl(codes, bowed(codes))


def test_inl_fundamental_known_sine_and_bow():
    code = np.arange(256)
    assert dtc.inl_fundamental(1.5e-12 * np.sin(2 * np.pi * code / 256)) == pytest.approx(1.5e-12)
    assert dtc.inl_fundamental(-0.7e-12 * np.cos(2 * np.pi * code / 256)) == pytest.approx(0.7e-12)
    # a second harmonic alone has no fundamental
    assert dtc.inl_fundamental(2e-12 * np.sin(4 * np.pi * code / 256)) == pytest.approx(0, abs=1e-20)
    # a parabolic bow of peak P has a fundamental of 4 P / pi^2
    x = code / 256
    assert dtc.inl_fundamental(3e-12 * 4 * x * (1 - x)) == pytest.approx(4 * 3e-12 / np.pi**2, rel=0.01)


def test_inl_fundamental_rejects_bad_input():
    with pytest.raises(dtc.DtcError):
        dtc.inl_fundamental([1e-12, np.nan, 0, 0, 0])
    with pytest.raises(dtc.DtcError):
        dtc.inl_fundamental([])


def test_split_covers_each_code_once():
    groups = dtc.split(list(dtc.TABLE_CODES), 4)
    assert len(groups) == 4
    assert sorted(sum(groups, ())) == list(dtc.TABLE_CODES)
    assert dtc.split([0, 255], 8) == [(0,), (255,)]


def test_inl_table_reassembles_split_runs(monkeypatch, tmp_path):
    def fake(includes, codes, range_bit, corner, workdir, name, *rest):
        return bowed(np.array(codes), lsb=1.7e-12 * (1 + range_bit))

    monkeypatch.setattr(dtc, "measure_range", fake)
    table = dtc.inl_table("", None, tmp_path, 1, jobs=3)
    assert list(table["codes"]) == list(dtc.TABLE_CODES)
    assert table["lsb_s"] == pytest.approx(3.4e-12)
    assert table["delays_s"] == pytest.approx(bowed(table["codes"], lsb=3.4e-12))
    assert table["inl_worst_s"] == pytest.approx(6e-12 * 4 * (127 / 255) * (128 / 255))
    assert table["inl_fund_s"] == pytest.approx(4 * 6e-12 / np.pi**2, rel=0.03)


def test_supply_sensitivity_sign_and_scale(monkeypatch, tmp_path):
    # delay falls by 0.4 ps per mV as the supply rises
    def fake(includes, codes, range_bit, corner, workdir, name, period, supply_step):
        assert range_bit == 1 and set(codes) == {dtc.MID_CODE}
        return np.full(len(codes), 250e-12 - 0.4e-9 * supply_step)

    monkeypatch.setattr(dtc, "measure_range", fake)
    result = dtc.supply_sensitivity("", None, tmp_path, jobs=3, range_bit=1)
    assert result["delay_s"] == pytest.approx(250e-12)
    assert result["s_per_v"] == pytest.approx(-0.4e-9)


def test_run_all_refuses_no_jobs():
    with pytest.raises(dtc.DtcError):
        dtc.run_all([(print, "x")], 0)
