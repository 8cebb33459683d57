import importlib.util
import json
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

PUMP_TEXT = """icp_up_ua = 19.8
bbpd_offset_ps = 0.125
bbpd_delay_ps = 40.1
static_offset_ps = -2.606
window bench at tt, 12 runs in build/window/tt
"""


def test_read_figures_known_lines():
    figures = crossings.read_figures(PUMP_TEXT)
    assert figures == {"icp_up_ua": 19.8, "bbpd_offset_ps": 0.125, "bbpd_delay_ps": 40.1,
                       "static_offset_ps": -2.606}


def test_read_figures_rejects_garbled_and_repeated_values():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("span_ps = 41x7\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("span_ps = 417\nspan_ps = 418\n")


def test_pump_offset_to_sampler_sign_and_latency():
    figures = crossings.read_figures(PUMP_TEXT)
    derived = crossings.derived_figures("pump", figures)
    assert derived["offset_to_sampler_ps"] == pytest.approx(-2.731)
    assert derived["sampler_latency_cycles"] == 1
    slow = dict(figures, bbpd_delay_ps=4000.0)
    assert crossings.derived_figures("pump", slow)["sampler_latency_cycles"] == 2


def test_pump_without_its_offsets_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.derived_figures("pump", {"static_offset_ps": -2.6})


def test_judge_limits_and_magnitude():
    row = {"max": 2, "magnitude": True}
    assert not crossings.judge(-2.731, row)
    assert crossings.judge(1.5, row)
    assert not crossings.judge(2.5, row)
    assert crossings.judge(417.5, {"min": 417})
    assert not crossings.judge(416.9, {"min": 417})
    assert not crossings.judge(-5.0, {"min": 1, "max": 1})
    with pytest.raises(crossings.CrossingError):
        crossings.judge(float("nan"), {"max": 0})


def test_rows_from_the_limits_files_leave_stretch_rows_out():
    rows = crossings.load_rows()
    assert rows["ring.f_low_ghz"]["max"] == 2.4
    assert rows["ring.f_high_ghz"]["min"] == 4.0
    assert rows["dtc.span_ps"]["min"] == 417
    assert rows["buffer.tap_high_pct"]["max"] == 10
    assert rows["model.spur_dbc"]["max"] == -35


def test_outcome_pass_miss_and_failure():
    rows = {"dtc.span_ps": {"min": 417}, "dtc.delay_max_ps": {"max": 800}}
    good = {"exit": 0, "figures": {"span_ps": 486.2, "delay_max_ps": 620.0}}
    assert crossings.outcome("dtc", good, rows)[0] == "pass"
    short = {"exit": 0, "figures": {"span_ps": 380.0, "delay_max_ps": 620.0}}
    assert crossings.outcome("dtc", short, rows)[::2] == ("miss", ["span_ps"])
    crashed = {"exit": 1, "figures": {"span_ps": 486.2, "delay_max_ps": 620.0}}
    assert crossings.outcome("dtc", crashed, rows)[0] == "failed"
    silent = {"exit": 0, "figures": {"span_ps": 486.2}}
    assert crossings.outcome("dtc", silent, rows)[0] == "failed"
    nothing = {"exit": 0, "figures": {}}
    assert crossings.outcome("window", nothing, rows)[0] == "failed"
    garbled = {"exit": 0, "figures": {"span_ps": float("nan"), "delay_max_ps": 620.0}}
    assert crossings.outcome("dtc", garbled, rows)[0] == "failed"
    assert crossings.outcome("window", nothing, rows)[0] == "failed"


def test_environment_of_a_crossing():
    env = crossings.environment("x2", {"SIGNOFF_HEADER": "h.sp", "PATH": "/bin"})
    assert env["SIGNOFF_PROCESS"] == "ff"
    assert env["SIGNOFF_VDD"] == "0.665"
    assert env["SIGNOFF_TEMP"] == "125"
    assert env["SIGNOFF_RES_SCALE"] == env["SIGNOFF_CAP_SCALE"] == "0.8"
    assert env["SIGNOFF_CORNER"] == "x2"
    assert "SIGNOFF_HEADER" not in env


def test_schedule_keeps_within_the_cores():
    lock = threading.Lock()
    busy = {"now": 0, "most": 0}
    weights = {"ring": 2, "pump": 2, "dtc": 1, "window": 1, "buffer": 1}

    def start(key):
        with lock:
            busy["now"] += weights[key]
            busy["most"] = max(busy["most"], busy["now"])
        time.sleep(0.05)
        with lock:
            busy["now"] -= weights[key]
        return key

    results = crossings.schedule(list(weights.items()), 3, start)
    assert results == {key: key for key in weights}
    assert busy["most"] == 3


def test_schedule_runs_a_heavy_job_alone():
    order = []

    def start(key):
        order.append(key)
        time.sleep(0.02)
        return key

    assert set(crossings.schedule([("pump", 2), ("window", 1)], 1, start)) == {"pump", "window"}
    assert order == ["pump", "window"]


def geometric(first_hz, ratio):
    return {code: first_hz * ratio ** code for code in range(32)}


def write_bands(path, presets):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("band preset_ghz low_ghz high_ghz\n" + "".join(
        f"{code} {hz / 1e9:.4f} nan nan\n" for code, hz in presets.items()))


def test_search_trials_follow_the_successive_approximation():
    presets = geometric(1.0e9, 1.06)
    target = (presets[20] + presets[21]) / 2
    assert crossings.search_trials(presets, target) == [16, 24, 20, 22, 21, 20]
    assert crossings.search_trials(presets, 20e9) == [16, 24, 28, 30, 31]
    assert crossings.search_trials(presets, 0.5e9) == [16, 8, 4, 2, 1, 0]


def test_search_fastest_from_the_first_trial_or_a_later_one():
    # band 16 runs above the range, so the first trial is the fastest
    fast = geometric(2.0e9, 1.06)
    assert crossings.search_fastest_hz(fast) == pytest.approx(fast[16])
    # band 16 runs inside it, and for a 4.0 GHz target band 24 is tried
    slow = geometric(1.0e9, 1.06)
    assert slow[24] > 4.0e9 > slow[23]
    assert crossings.search_fastest_hz(slow) == pytest.approx(slow[24])


def test_read_presets_round_trip_and_garbled_tables(tmp_path):
    presets = geometric(1.0e9, 1.06)
    path = tmp_path / "bands.txt"
    write_bands(path, presets)
    assert crossings.read_presets(path)[31] == pytest.approx(presets[31], rel=1e-4)
    text = path.read_text()
    path.write_text(text.replace("\n5 ", "\nfive "))
    with pytest.raises(crossings.CrossingError):
        crossings.read_presets(path)
    path.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_presets(path)
    path.write_text(text.replace("\n7 ", "\n7 nan ", 1))
    with pytest.raises(crossings.CrossingError):
        crossings.read_presets(path)
    with pytest.raises(crossings.CrossingError):
        crossings.read_presets(tmp_path / "none.txt")


def test_collect_judges_the_divider_against_the_search(tmp_path):
    rows = crossings.load_rows()
    for crossing, figures, exit_code in (
            ("x1", {"count_errors": 1, "input_ghz": 5.5}, 0),
            ("x2", {"count_errors": 0, "input_ghz": 5.5}, 0),
            ("x3", {}, 2),
            ("x4", {"count_errors": 0, "input_ghz": 5.5}, 0)):
        folder = tmp_path / crossing / "divider"
        folder.mkdir(parents=True)
        (folder / "run.json").write_text(json.dumps({"exit": exit_code, "cpu_s": 60, "figures": figures}))
    write_bands(tmp_path / "x1" / "ring" / "bands.txt", geometric(1.0e9, 1.06))
    write_bands(tmp_path / "x2" / "ring" / "bands.txt", geometric(2.0e9, 1.06))
    table = crossings.collect(tmp_path, rows)
    assert table[("x1", "divider")]["status"] == "miss"
    assert table[("x1", "divider")]["misses"] == ["count_errors"]
    assert table[("x2", "divider")]["status"] == "pass"
    assert table[("x2", "divider")]["figures"]["search_fastest_ghz"] == pytest.approx(5.08, abs=0.01)
    assert table[("x3", "divider")]["status"] == "failed"
    # no ring table, so the input cannot be judged
    assert table[("x4", "divider")]["status"] == "failed"
    assert ("x1", "ring") not in table
