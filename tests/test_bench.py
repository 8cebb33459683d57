import importlib.util

import pytest

from nutiq import behav, bench


@pytest.fixture
def corner(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "NUTIQ_WIRE_SCALE"):
        monkeypatch.delenv(name, raising=False)
    return bench.Corner()


def wire_lines(text):
    return [line for line in text.splitlines() if line.startswith(".param wire_scale")]


def test_wire_scale_default(corner):
    assert bench.wire_scale() == 1
    assert wire_lines(bench.includes(corner, ("ring",))) == [".param wire_scale=1"]


@pytest.mark.parametrize("text, line", [("2", ".param wire_scale=2"), ("1.5", ".param wire_scale=1.5")])
def test_wire_scale_from_environment(corner, monkeypatch, text, line):
    monkeypatch.setenv("NUTIQ_WIRE_SCALE", text)
    assert wire_lines(bench.includes(corner)) == [line]


def test_wire_scale_reaches_behavioural_deck(corner, monkeypatch, tmp_path):
    monkeypatch.setenv("NUTIQ_WIRE_SCALE", "2")
    assert wire_lines(behav.deck(behav.CASES[0], corner, tmp_path)) == [".param wire_scale=2"]


@pytest.mark.parametrize("text", ["", "two", "2x", "nan", "inf", "0", "-2"])
def test_wire_scale_garbled_fails(corner, monkeypatch, text):
    monkeypatch.setenv("NUTIQ_WIRE_SCALE", text)
    with pytest.raises(ValueError, match="NUTIQ_WIRE_SCALE"):
        bench.includes(corner)


# wire study driver

def study():
    path = bench.ROOT / "scripts" / "wire_study.py"
    spec = importlib.util.spec_from_file_location("wire_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_study_reads_figures():
    figures = study().parse_figures("span_ps = 419.60\n\nlsb_ps = 1.646\nrange_used = 0\nx = -2e-3\n")
    assert figures == {"span_ps": 419.6, "lsb_ps": 1.646, "range_used": 0.0, "x": -0.002}


@pytest.mark.parametrize("text", ["", "span_ps = 419.6\nspan ok\n", "span_ps = nan\n", "span_ps = \n",
                                  "span_ps = 1.2 ps\n"])
def test_study_garbled_figures_fail(text):
    module = study()
    with pytest.raises(module.StudyError):
        module.parse_figures(text)


def test_study_reads_mixed_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lock_time_us = 3.25 from the model at tt\nlock_time_us = 3.25\nkvco_ghz_per_v = 1.625\n")
    module = study()
    assert module.log_figures(log) == {"lock_time_us": 3.25, "kvco_ghz_per_v": 1.625}
    with pytest.raises(module.StudyError):
        module.log_figures(tmp_path / "missing.log")


def test_study_margin_sides():
    module = study()
    assert module.margin(419.6, {"min": 417}) == pytest.approx(2.6)
    assert module.margin(2.22, {"max": 2.4}) == pytest.approx(0.18)
    assert module.margin(2.6, {"max": 2.4}) == pytest.approx(-0.2)
    assert module.margin(7.0, {"min": 6, "max": 15}) == pytest.approx(1.0)
    assert module.margin(14.0, {"min": 6, "max": 15}) == pytest.approx(1.0)


def test_study_corners_from_limits():
    table = study().corners()
    assert table["ss"]["SIGNOFF_VDD"] == "0.665"
    assert table["ss"]["SIGNOFF_CAP_SCALE"] == "1.2"
    assert table["ff"]["SIGNOFF_TEMP"] == "-40"
