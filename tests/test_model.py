import re
from pathlib import Path

import numpy as np
import pytest

from nutiq import budget, measure, model

HERE = Path(__file__).parent
FILTER = (HERE / "cases" / "loop_filter_example.sp").read_text()


def example_fit():
    points, inner = [0.2, 0.35, 0.5], [0.275, 0.425]
    table = [1e9 * (1.5 + 0.1 * band) * (1 + 0.5 * (v - 0.35)) for band in range(32) for v in points]
    inner_table = [1e9 * (1.5 + 0.1 * band) * (1 + 0.5 * (v - 0.35)) for band in range(32) for v in inner]
    return {
        "corner": "tt", "vdd_v": 0.7, "vpreset_v": 0.35,
        "ring_vctrl_v": points, "ring_f_hz": table,
        "ring_vctrl_inner_v": inner, "ring_f_inner_hz": inner_table, "ring_supply_sens": 0.2,
        "div_delay_s": 31e-12,
        "dtc_offset_s": [60e-12, 80e-12], "dtc_lsb_s": [1.645e-12, 3.456e-12],
        "dtc_inl_s": list(np.linspace(0, 1e-12, 512)), "dtc_supply_s_per_v": -1e-10,
        "cp_up_a": [17e-6, 20e-6, 23e-6, 26e-6], "cp_dn_a": [17.1e-6, 20.1e-6, 23.1e-6, 26.1e-6],
        "cp_gear_ratio": 4.0, "pfd_reset_s": 65e-12, "pfd_offset_s": -0.6e-12, "pfd_offset_gear_s": -4.6e-12,
        "trim_shift_s": list((np.arange(256) - 128) * 0.16e-12),
        "filter_r_ohm": 15e3, "filter_c1_f": 20e-12, "filter_c2_f": 0.5e-12, "preset_r_ohm": 170.0,
        "bbpd_offset_s": 0.13e-12, "bbpd_latency_cycles": 1,
        "window_early_s": 97e-12, "window_late_s": 98e-12,
    }


# fit file

def test_fit_round_trip(tmp_path):
    fit = example_fit()
    path = tmp_path / "fit.txt"
    model.write_fit(fit, path, "made by a test\nsecond line")
    text = path.read_text()
    assert text.startswith("# made by a test\n# second line\ncorner tt\n")
    assert "ring_f_hz 95 " in text and "ring_f_inner_hz 63 " in text and "dtc_inl_s 511 " in text
    back = model.read_fit(path)
    assert back["corner"] == "tt"
    assert back["cp_up_a"][3] == pytest.approx(26e-6)
    assert back["ring_f_hz"][4] == pytest.approx(fit["ring_f_hz"][4])
    assert back["dtc_inl_s"][511] == pytest.approx(1e-12)


def test_write_fit_refuses_missing_short_and_unknown(tmp_path):
    fit = example_fit()
    del fit["window_late_s"]
    with pytest.raises(model.FitError):
        model.write_fit(fit, tmp_path / "a.txt")
    fit = example_fit()
    fit["cp_up_a"] = fit["cp_up_a"][:3]
    with pytest.raises(model.FitError):
        model.write_fit(fit, tmp_path / "b.txt")
    fit = example_fit()
    fit["extra"] = 1.0
    with pytest.raises(model.FitError):
        model.write_fit(fit, tmp_path / "c.txt")
    fit = example_fit()
    fit["pfd_reset_s"] = float("nan")
    with pytest.raises(model.FitError):
        model.write_fit(fit, tmp_path / "d.txt")


def test_read_fit_refuses_garbled_files(tmp_path):
    path = tmp_path / "fit.txt"
    model.write_fit(example_fit(), path)
    lines = path.read_text().splitlines()
    cases = {
        "missing": [line for line in lines if not line.startswith("cp_dn_a 2 ")],
        "unknown": lines + ["cp_mid_a 1e-6"],
        "repeated": lines + ["vdd_v 0.7"],
        "garbled": [line.replace("filter_c1_f 2", "filter_c1_f x2") for line in lines],
        "index": lines + ["cp_up_a 4 1e-6"],
    }
    for name, text in cases.items():
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(model.FitError):
            model.read_fit(path)
    with pytest.raises(model.FitError):
        model.read_fit(tmp_path / "none.txt")


# band table and tuning

POINTS = (0.2, 0.275, 0.35, 0.425, 0.5)


def s_curve(band, v):
    """Band k: (2.6 + 0.1 k) GHz at 0.35 V, 1.75 GHz/V there, flattening on both sides."""
    x = v - 0.35
    return 1e9 * (2.6 + 0.1 * band + 1.75 * x + 1.5 * x * x - 12 * x ** 3)


def test_band_table_order_and_checks():
    sweeps = [{band: 1e9 * (band + 1) * (1 + point) for band in range(32)} for point in range(5)]
    table = model.band_table(POINTS, sweeps)
    assert table.shape == (32, 5)
    assert table[0] == pytest.approx([1e9, 2e9, 3e9, 4e9, 5e9])
    assert table[5, 2] == pytest.approx(18e9)
    with pytest.raises(measure.MeasureError):
        model.band_table(POINTS, sweeps[::-1])
    short = [dict(sweep) for sweep in sweeps]
    del short[1][7]
    with pytest.raises(measure.MeasureError):
        model.band_table(POINTS, short)
    with pytest.raises(measure.MeasureError):
        model.band_table((0.275, 0.2, 0.35, 0.425, 0.5), sweeps)
    with pytest.raises(measure.MeasureError):
        model.band_table(POINTS, sweeps[:4])


def test_split_table_and_ring_points_round_trip():
    table = np.array([[s_curve(band, v) for v in POINTS] for band in range(32)])
    entries = model.split_table(POINTS, table)
    assert entries["ring_vctrl_v"] == [0.2, 0.35, 0.5]
    assert entries["ring_vctrl_inner_v"] == [0.275, 0.425]
    assert entries["ring_f_hz"][3 * 4 + 1] == pytest.approx(s_curve(4, 0.35))
    assert entries["ring_f_inner_hz"][2 * 4 + 1] == pytest.approx(s_curve(4, 0.425))
    points, again = model.ring_points(entries)
    assert points == pytest.approx(POINTS)
    assert again == pytest.approx(table)
    entries["ring_vctrl_inner_v"] = [0.425, 0.275]
    with pytest.raises(measure.MeasureError):
        model.ring_points(entries)


def test_spline_is_exact_on_a_cubic_and_quadratic_outside():
    values = [s_curve(3, v) for v in POINTS]
    for v in (0.21, 0.33, 0.35, 0.4, 0.49):
        hz, slope = model.band_curve(POINTS, values, v)
        x = v - 0.35
        assert hz == pytest.approx(s_curve(3, v), rel=1e-12)
        assert slope == pytest.approx(1e9 * (1.75 + 3 * x - 36 * x * x), rel=1e-9)
    # beyond 0.5 V the end point's quadratic, without the cubic term
    x0 = 0.15
    hz, slope = model.band_curve(POINTS, values, 0.55)
    at_end = s_curve(3, 0.5)
    slope_end = 1e9 * (1.75 + 3 * x0 - 36 * x0 * x0)
    curve_end = 1e9 * (3 - 72 * x0)
    assert hz == pytest.approx(at_end + slope_end * 0.05 + curve_end / 2 * 0.05 ** 2, rel=1e-12)
    assert slope == pytest.approx(slope_end + curve_end * 0.05, rel=1e-9)


def test_tuning_point_finds_band_vctrl_and_slope():
    table = [s_curve(band, v) for band in range(32) for v in POINTS]
    band, vctrl, kvco = model.tuning_point(POINTS, table, 3.2e9)
    assert band == 6
    assert vctrl == pytest.approx(0.35, abs=1e-9)
    assert kvco == pytest.approx(1.75e9, rel=1e-6)
    band, vctrl, kvco = model.tuning_point(POINTS, table, 3.24e9)
    x = vctrl - 0.35
    assert band == 6 and s_curve(6, vctrl) == pytest.approx(3.24e9, rel=1e-9)
    assert kvco == pytest.approx(1e9 * (1.75 + 3 * x - 36 * x * x), rel=1e-6)
    # the outer three points alone, as a parabola, read the slope over 10 % low
    a, b, _ = np.polyfit([0.2, 0.35, 0.5], [s_curve(6, v) for v in (0.2, 0.35, 0.5)], 2)
    assert (2 * a * 0.35 + b) / 1.75e9 < 0.9


def test_tuning_point_refuses_an_unreachable_target():
    table = [1e9 * (1.0 + 0.01 * v) for _ in range(32) for v in POINTS]
    with pytest.raises(measure.MeasureError):
        model.tuning_point(POINTS, table, 3.2e9)


# divider delay

def test_divider_delay_from_the_last_rising_input_edge():
    period = 1 / 3.2e9
    clock = np.arange(60) * period
    outputs = clock[[2, 15, 28, 41]] + 31e-12
    assert model.divider_delay(clock, outputs) == pytest.approx(31e-12, abs=1e-15)
    late = clock[[2, 15, 28, 41]] + period / 2 + 20e-12
    assert model.divider_delay(clock, late) == pytest.approx(period / 2 + 20e-12, abs=1e-15)


def test_divider_delay_refuses_few_or_scattered_edges():
    period = 1 / 3.2e9
    clock = np.arange(60) * period
    with pytest.raises(measure.MeasureError):
        model.divider_delay(clock, clock[[2, 15]] + 31e-12)
    scattered = clock[[2, 15, 28, 41]] + np.array([31e-12, 31e-12, 36e-12, 31e-12])
    with pytest.raises(measure.MeasureError):
        model.divider_delay(clock, scattered)
    with pytest.raises(measure.MeasureError):
        model.divider_delay(clock + 1e-9, clock[[0, 1, 2, 3]])


# filter values

def test_spice_numbers():
    assert model.spice_number("7.5k") == pytest.approx(7500)
    assert model.spice_number("20p") == pytest.approx(20e-12)
    assert model.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert model.spice_number("0.5pF") == pytest.approx(0.5e-12)
    with pytest.raises(measure.MeasureError):
        model.spice_number("k7")


def test_filter_values_follow_the_scales():
    body = model.subckt_text("loop_filter", ["* other\n", FILTER])
    values = model.filter_values(body, 1.0, 1.0)
    assert values["filter_r_ohm"] == pytest.approx(15e3)
    assert values["filter_c1_f"] == pytest.approx(20e-12)
    assert values["filter_c2_f"] == pytest.approx(0.5e-12)
    spread = model.filter_values(body, 1.2, 0.8)
    assert spread["filter_r_ohm"] == pytest.approx(18e3)
    assert spread["filter_c1_f"] == pytest.approx(16e-12)


def test_filter_values_refuse_garbled_netlists():
    body = model.subckt_text("loop_filter", [FILTER])
    with pytest.raises(measure.MeasureError):
        model.filter_values(body.replace("{20p*cap_scale}", "20p"), 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        model.filter_values(body.replace("C2 vctrl", "Cx vctrl"), 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        model.filter_values(body.replace("Rb mid vc1", "Rb mid vc9"), 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        model.subckt_text("loop_filter", ["* nothing here\n"])


# model figures

def test_worst_picks_the_largest_in_either_order():
    runs = {"9.6": {"lock_time_us": 2.1}, "12.8": {"lock_time_us": 3.4}, "16": {"lock_time_us": 1.0}}
    assert model.worst(runs, "lock_time_us") == ("12.8", 3.4)
    assert model.worst(dict(reversed(list(runs.items()))), "lock_time_us") == ("12.8", 3.4)
    spurs = {"a": {"spur_dbc": -50.0}, "b": {"spur_dbc": -38.5}}
    assert model.worst(spurs, "spur_dbc") == ("b", -38.5)
    with pytest.raises(measure.MeasureError):
        model.worst({}, "spur_dbc")


def test_fitted_figures_from_a_fit():
    figures = model.fitted_figures(example_fit())
    # band 17 is 3.2 GHz at 0.35 V, with a slope of 0.5 /V
    assert figures["kvco_ghz_per_v"] == pytest.approx(1.6, rel=1e-6)
    assert figures["icp_ua"] == pytest.approx(20.05)
    assert figures["lsb_ps"] == pytest.approx(1.645)


class FakeTrace:
    def __init__(self, name):
        self.name = name
        self.errors = []


def fake_model(monkeypatch, unlocked):
    """Replace the model runs; the named lock and spur runs, the transfer sweeps named
    transfer_NF and the ripple sweep named supply never lock."""
    def lock_figures(trace):
        if trace.name in unlocked:
            raise measure.MeasureError("lock was never asserted")
        return {"lock_time_us": 3.0, "freq_error_ppm": 1.0, "phase_error_ps": 0.5}

    def spur_run(workdir, fit_path, nf, name, errors):
        if name in unlocked:
            raise measure.MeasureError("lock was never asserted")
        return {"spur_dbc": -50.0, "spur_mhz": 3.9}

    monkeypatch.setattr(model.rnm, "build", lambda workdir: None)
    monkeypatch.setattr(model.rnm, "run", lambda workdir, fit, scenario, check: FakeTrace(scenario.name))
    monkeypatch.setattr(model.rnm, "lock_figures", lock_figures)
    monkeypatch.setattr(model.rnm, "spur_run", spur_run)
    def transfer_sweep(workdir, fit, nf, errors):
        if f"transfer_{nf:g}" in unlocked:
            raise measure.MeasureError("lock was never asserted")
        return np.ones(len(model.rnm.TRANSFER_HZ))

    monkeypatch.setattr(model.rnm, "transfer_sweep", transfer_sweep)
    monkeypatch.setattr(model.rnm, "bandwidth_and_peaking", lambda frequencies, gains: (8e6, 0.8))
    swept = []

    def supply_sweep(workdir, fit, nf, frequencies, errors):
        if "supply" in unlocked:
            raise measure.MeasureError("lock was never asserted")
        swept.extend(frequencies)
        return np.where(np.isin(frequencies, model.rnm.SUPPLY_HZ), 3e-12, 3.5e-12)

    monkeypatch.setattr(model.rnm, "supply_sweep", supply_sweep)
    return swept


def example_fit_file(folder):
    path = folder / "fit.txt"
    model.write_fit(example_fit(), path)
    return path


def test_model_rows_all_locked(monkeypatch, tmp_path):
    swept = fake_model(monkeypatch, set())
    rows, log, failures = model.model_rows(example_fit_file(tmp_path), tmp_path, "tt")
    assert len(swept) == 14
    assert failures == []
    assert rows["lock_time_us"] == 3.0 and rows["spur_dbc"] == -50.0

    # the 13 log-spaced frequencies and the loop's crossover, in order, with the worst named
    path = example_fit_file(tmp_path)
    crossover = budget.loop_from_fit(model.read_fit(path), model.TRANSFER_NF).crossover_hz()
    assert swept == sorted(model.rnm.SUPPLY_HZ + (crossover,))
    assert rows["supply_jitter_pp_ps"] == pytest.approx(3.5)
    assert any(f"loop crossover {crossover / 1e6:.3f} MHz" in line for line in log)
    assert any(f"worst at {crossover / 1e6:.4g} MHz" in line for line in log)


def test_model_rows_leave_out_a_group_with_an_unlocked_run(monkeypatch, tmp_path):
    fake_model(monkeypatch, {"lock_12+1_64", "spur_15+1_64"})
    rows, _, failures = model.model_rows(example_fit_file(tmp_path), tmp_path, "ss")
    assert len(failures) == 2
    assert "N.f = 12+1/64" in failures[0] and "N.f = 15+1/64" in failures[1]
    assert "lock_time_us" not in rows and "spur_dbc" not in rows
    assert rows["bandwidth_mhz"] == pytest.approx(8.0)


def test_model_rows_leave_out_the_rows_of_an_unlocked_transfer_or_ripple_run(monkeypatch, tmp_path):
    fake_model(monkeypatch, {"transfer_9.6", "supply"})
    rows, log, failures = model.model_rows(example_fit_file(tmp_path), tmp_path, "ss")
    assert len(failures) == 2 and "N.f = 9.6" in failures[0] and "supply ripple" in failures[1]
    assert rows["bandwidth_mhz"] == pytest.approx(8.0) and "supply_jitter_pp_ps" not in rows
    assert not any("bandwidth spans" in line for line in log)
    fake_model(monkeypatch, {f"transfer_{model.TRANSFER_NF:g}"})
    rows, _, failures = model.model_rows(example_fit_file(tmp_path), tmp_path, "ss")
    assert len(failures) == 1 and "bandwidth_mhz" not in rows and "peaking_db" not in rows
    assert rows["supply_jitter_pp_ps"] == pytest.approx(3.5) and rows["lock_time_us"] == 3.0


# committed fits and their source stamps

class StampCorner:
    def __init__(self, name="tt", process="tt", vdd=0.7, temp=25.0, res_scale=1.0, cap_scale=1.0):
        self.name, self.process, self.vdd, self.temp = name, process, vdd, temp
        self.res_scale, self.cap_scale = res_scale, cap_scale


CELLS = {
    "ring.sp": ".subckt ring a b\nXs1 a b vdd ring_stage\n+ w=1\nXb a band_cap\n.ends\n",
    "ring_stage.sp": ".subckt ring_stage a b c\nN1 a b c c nmos_rvt nfin=2 ; two fins\n.ends\n",
    "band_cap.sp": ".subckt band_cap a\n* Xold a unused_cell\nC1 a 0 1f\n.ends\n",
    "unused_cell.sp": ".subckt unused_cell a\n.ends\n",
}


def stamp_tree(root):
    (root / "spice").mkdir(parents=True)
    for name, text in CELLS.items():
        (root / "spice" / name).write_text(text)
    for group, (tops, files, _) in model.FIT_GROUPS.items():
        for name in model.COMMON_FILES + files:
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            (root / name).write_text(f"# {name}\n")
        for top in tops:
            if not (root / "spice" / f"{top}.sp").exists():
                (root / "spice" / f"{top}.sp").write_text(f".subckt {top} a\n.ends\n")


def includes(root):
    """Include lines for every cell file of a tree, as a standalone bench writes them."""
    return "".join(f".include {path}\n" for path in sorted((root / "spice").glob("*.sp")))


def stamps(corner, root, groups=tuple(model.FIT_GROUPS)):
    return model.source_stamps(corner, includes(root), groups, root)


def test_cells_follow_the_hierarchy_through_continuations_and_not_comments(tmp_path):
    stamp_tree(tmp_path)
    definitions = model.cell_definitions(model.included_texts(includes(tmp_path)))
    assert model.reached_cells(["ring"], definitions) == ["band_cap", "ring", "ring_stage"]
    with pytest.raises(model.FitError):
        model.reached_cells(["no_such_cell"], definitions)


def test_a_cell_defined_twice_must_read_the_same():
    cell = ".subckt band_cap a\nC1 a 0 1f\n.ends\n"
    assert model.cell_definitions([cell, "* the same\n" + cell]) == {"band_cap": [".subckt band_cap a", "C1 a 0 1f", ".ends"]}
    with pytest.raises(model.FitError):
        model.cell_definitions([cell, cell.replace("1f", "2f")])


def test_stamps_of_one_netlist_equal_those_of_the_cell_files(tmp_path):
    """Under signoff the leaf cells come in one netlist, each file after a comment line and
    with its in-line comments taken off."""
    stamp_tree(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n" + "".join(
        f"* {path.stem}\n{re.sub(r' *;.*', '', path.read_text())}\n"
        for path in sorted((tmp_path / "spice").glob("*.sp"))))
    handed = model.source_stamps(StampCorner(), f".include {netlist}\n", root=tmp_path)
    assert handed == stamps(StampCorner(), tmp_path)
    netlist.write_text(netlist.read_text().replace("nfin=2", "nfin=4"))
    moved = model.source_stamps(StampCorner(), f".include {netlist}\n", root=tmp_path)
    assert {group for group in handed if moved[group] != handed[group]} == {"ring"}


def test_source_stamps_follow_each_group_s_own_sources_and_every_setting(tmp_path, monkeypatch):
    monkeypatch.delenv("NUTIQ_WIRE_SCALE", raising=False)
    stamp_tree(tmp_path)
    first = stamps(StampCorner(), tmp_path)
    assert stamps(StampCorner(), tmp_path) == first
    assert len(set(first.values())) == len(model.FIT_GROUPS)
    assert stamps(StampCorner(), tmp_path, ("dtc",)) == {"dtc": first["dtc"]}

    # a ring cell moves the ring group alone; a comment in it moves nothing
    (tmp_path / "spice" / "ring_stage.sp").write_text(".subckt ring_stage a b c\n* wider\n"
                                                      "N1 a b c c nmos_rvt nfin=2\n.ends\n")
    assert stamps(StampCorner(), tmp_path) == first
    (tmp_path / "spice" / "ring_stage.sp").write_text(".subckt ring_stage a b c\nN1 a b c c nmos_rvt nfin=3\n.ends\n")
    changed = stamps(StampCorner(), tmp_path)
    assert {group for group in first if changed[group] != first[group]} == {"ring"}

    # a cell that nothing reaches moves nothing
    (tmp_path / "spice" / "other_cell.sp").write_text(".subckt other_cell a b\n.ends\n")
    assert stamps(StampCorner(), tmp_path) == changed

    # the pump's module moves the pump and the sampler, a common module every group
    (tmp_path / "nutiq" / "pump.py").write_text("# other\n")
    moved = stamps(StampCorner(), tmp_path)
    assert {group for group in first if moved[group] != changed[group]} == {"pump", "bbpd"}
    (tmp_path / "nutiq" / "model.py").write_text("# other\n")
    common = stamps(StampCorner(), tmp_path)
    assert all(common[group] != moved[group] for group in first)

    # every corner setting and the wire scale
    seen = [common]
    for corner in (StampCorner(vdd=0.665), StampCorner(temp=125), StampCorner(res_scale=1.2),
                   StampCorner(cap_scale=0.8), StampCorner(name="ss", process="ss")):
        seen.append(stamps(corner, tmp_path))
    monkeypatch.setenv("NUTIQ_WIRE_SCALE", "2")
    seen.append(stamps(StampCorner(), tmp_path))
    assert len({entry["dtc"] for entry in seen}) == len(seen)


def test_source_stamps_refuse_a_missing_source(tmp_path):
    stamp_tree(tmp_path)
    (tmp_path / "nutiq" / "dtc.py").unlink()
    with pytest.raises(model.FitError):
        stamps(StampCorner(), tmp_path)
    with pytest.raises(model.FitError):
        model.source_stamps(StampCorner(), "", root=tmp_path)


def project_includes():
    """Include lines for the project's cells, as the model bench writes them outside signoff."""
    return "".join(f".include {model.bench.ROOT / 'spice' / cell}.sp\n"
                   for cell in model.bench.CELLS + model.bench.PARENTS)


def test_fit_header_carries_the_stamps_that_fit_stamps_reads(tmp_path, monkeypatch):
    monkeypatch.delenv("NUTIQ_WIRE_SCALE", raising=False)
    corner, text = StampCorner(), project_includes()
    path = tmp_path / "fit.txt"
    model.write_fit(example_fit(), path, model.fit_header(corner, text, 60.0))
    assert model.fit_stamps(path) == model.source_stamps(corner, text)
    model.write_fit(example_fit(), path, f"no stamp here\n{model.STAMP_PREFIX}{'0' * 64}\n{model.STAMP_PREFIX}nogroup 12")
    assert model.fit_stamps(path) == {}


def test_committed_fit_names_the_stale_groups(tmp_path, monkeypatch):
    monkeypatch.delenv("NUTIQ_WIRE_SCALE", raising=False)
    monkeypatch.setattr(model, "FIT_DIR", tmp_path)
    corner, text = StampCorner(), project_includes()
    assert model.committed_fit(corner, text) == (None, set(model.FIT_GROUPS))
    model.write_fit(example_fit(), tmp_path / "fit_tt.txt", "no stamp here")
    assert model.committed_fit(corner, text) == (tmp_path / "fit_tt.txt", set(model.FIT_GROUPS))
    header = model.fit_header(corner, text, 1.0)
    model.write_fit(example_fit(), tmp_path / "fit_tt.txt", header)
    assert model.committed_fit(corner, text) == (tmp_path / "fit_tt.txt", set())
    stale = header.replace(model.source_stamps(corner, text)["dtc"], "0" * 64)
    model.write_fit(example_fit(), tmp_path / "fit_tt.txt", stale)
    assert model.committed_fit(corner, text)[1] == {"dtc"}
    assert model.committed_fit(corner, text, ("ring",))[1] == set()


def test_corner_fit_measures_only_the_stale_groups(tmp_path, monkeypatch):
    monkeypatch.delenv("NUTIQ_WIRE_SCALE", raising=False)
    monkeypatch.setattr(model, "FIT_DIR", tmp_path / "committed")
    corner, text = StampCorner(), project_includes()
    header = model.fit_header(corner, text, 1.0).replace(model.source_stamps(corner, text)["pump"], "0" * 64)
    model.write_fit(example_fit(), tmp_path / "committed" / "fit_tt.txt", header)
    asked = {}

    def characterise(corner, includes_text, folder, jobs, groups=None, base=None):
        asked.update(groups=groups, base=base)
        return {**base, "cp_up_a": [1e-6, 2e-6, 3e-6, 4e-6], "measured": sorted(groups)}

    monkeypatch.setattr(model, "characterise", characterise)
    path, source = model.corner_fit(corner, text, tmp_path / "run", 1)
    assert asked["groups"] == {"pump"} and asked["base"]["cp_dn_a"] == example_fit()["cp_dn_a"]
    assert path == tmp_path / "run" / "fit_tt.txt" and "pump" in source
    assert model.read_fit(path)["cp_up_a"] == [1e-6, 2e-6, 3e-6, 4e-6]
    assert model.fit_stamps(path) == model.source_stamps(corner, text)


def test_characterise_refuses_a_partial_run_without_a_base():
    with pytest.raises(model.FitError):
        model.characterise(StampCorner(), "", "unused", 1, {"pump"}, None)
    with pytest.raises(model.FitError):
        model.characterise(StampCorner(), "", "unused", 1, {"nogroup"}, example_fit())


def test_fit_groups_cover_every_fit_entry_once():
    entries = [key for _, _, keys in model.FIT_GROUPS.values() for key in keys]
    assert sorted(entries) == sorted(key for key in model.FIT_KEYS if key not in ("corner", "vdd_v"))


def deck_cells(text):
    return {model.instance_cell(line) for line in model.netlist_lines(text) if model.INSTANCE.match(line)}


def test_fit_groups_name_the_top_cells_of_their_decks():
    """Each group's listed top cells are those that its decks instantiate."""
    from nutiq import bench, dtc, pump, ring, window
    corner = bench.Corner()
    decks = {
        "ring": ring.deck("", corner, 0.35, [(0.0, 16)], 1e-9, 4e-12),
        "pump": pump.dc_deck(corner, "") + pump.tran_deck(corner, [0.0], 1e-9, 2e-9, ""),
        "bbpd": pump.bbpd_deck(corner, 0.0, ""),
        "dtc": (bench.ROOT / "benches" / "dtc_load.sp").read_text(),
        "divider": model.divider_deck("", corner, 1e-9),
        "window": (bench.ROOT / "benches" / "loop_window.sp").read_text(),
    }
    for group, text in decks.items():
        assert deck_cells(text) == set(model.FIT_GROUPS[group][0]), group


def test_every_committed_fit_is_that_of_the_present_sources(monkeypatch):
    """The model and loop benches measure the stale groups of a committed fit afresh, which
    can take CI past its time; `make fits` makes the fits anew."""
    monkeypatch.delenv("NUTIQ_WIRE_SCALE", raising=False)
    import tomllib
    limits = tomllib.loads((model.bench.ROOT / "signoff" / "nutiq.limits.toml").read_text())
    for entry in limits["corner"]:
        params = entry.get("params", {})
        corner = StampCorner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                             float(params.get("res_scale", 1.0)), float(params.get("cap_scale", 1.0)))
        path, stale = model.committed_fit(corner, project_includes())
        assert path is not None and not stale, f"{entry['name']}: stale groups {sorted(stale)}"


# lock-point gap and trim in the log

def test_calibration_log_known_answer():
    fit = example_fit()
    lines = model.calibration_log(fit)
    assert lines[0] == ("lock-point gap (pfd_offset_s - bbpd_offset_s): gear off -0.730 ps, gear on -4.730 ps")
    assert lines[1] == ("lock trim: step 0.1600 ps at code 128, smallest 0.1600 ps, largest 0.1600 ps, "
                        "range -20.480 ps at code 0 and +20.320 ps at code 255, monotonic")


def test_calibration_log_names_a_trim_that_steps_back():
    fit = example_fit()
    fit["trim_shift_s"][10] = fit["trim_shift_s"][12]
    assert model.calibration_log(fit)[1].endswith("not monotonic")
