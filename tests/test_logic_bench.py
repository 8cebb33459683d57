import subprocess
from pathlib import Path

import pytest

from nutiq import logic

CASES = Path(__file__).resolve().parent / "cases"


def small_fit(step=1.05):
    fit = {"corner": "tt", "vdd_v": 0.7}
    fit["ring_f_hz"] = {}
    for band in range(32):
        preset = 1.5e9 * step ** band
        for point, scale in enumerate((0.93, 1.0, 1.07)):
            fit["ring_f_hz"][3 * band + point] = preset * scale
    fit["dtc_lsb_s"] = {0: 1.645e-12, 1: 3.456e-12}
    fit["dtc_inl_s"] = {index: 1e-13 * (index % 7) for index in range(512)}
    fit["bbpd_latency_cycles"] = 1.0
    fit["bbpd_offset_s"] = 0.125e-12
    fit["pfd_offset_s"] = -0.6e-12
    fit["pfd_offset_gear_s"] = -4.6e-12
    fit["trim_shift_s"] = {code: (code - 128) * 0.14e-12 for code in range(256)}
    return fit


def test_fit_round_trip(tmp_path):
    fit = small_fit()
    path = tmp_path / "fit.txt"
    logic.write_fit(fit, path, "test fit")
    again = logic.read_fit(path)
    assert again["corner"] == "tt"
    assert again["vdd_v"] == pytest.approx(0.7)
    assert again["ring_f_hz"][3 * 10 + 1] == pytest.approx(1.5e9 * 1.05 ** 10)
    assert again["dtc_inl_s"][13] == pytest.approx(6e-13)


def test_fit_missing_garbled_or_repeated_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.read_fit(tmp_path / "none.txt")
    with pytest.raises(logic.LogicBenchError, match="cannot read"):
        logic.read_fit(CASES / "fit_garbled.txt")
    path = tmp_path / "fit.txt"
    logic.write_fit(small_fit(), path, "test fit")
    text = path.read_text()
    (tmp_path / "twice.txt").write_text(text + "dtc_lsb_s 0 1e-12\n")
    with pytest.raises(logic.LogicBenchError, match="twice"):
        logic.read_fit(tmp_path / "twice.txt")
    (tmp_path / "short.txt").write_text("\n".join(line for line in text.splitlines()
                                                  if not line.startswith("ring_f_hz 95 ")))
    with pytest.raises(logic.LogicBenchError, match="incomplete"):
        logic.read_fit(tmp_path / "short.txt")


def test_nearest_band_either_side():
    fit = small_fit()
    preset = logic.preset_hz(fit)
    assert logic.nearest_band(fit, preset[12] * 1.01) == 12
    assert logic.nearest_band(fit, preset[12] * 0.99) == 12
    assert logic.nearest_band(fit, preset[12] * 1.04) == 13
    assert logic.nearest_band(fit, preset[12] * 0.96) == 11


def test_needed_gain_and_range():
    fit = small_fit()
    assert logic.needed_gain(fit, 12.8, 0) == pytest.approx(189.97, abs=0.01)
    assert logic.needed_gain(fit, 12.8, 1) == pytest.approx(90.42, abs=0.01)
    assert logic.expected_range(fit, 12.8, 190) == 0
    assert logic.expected_range(fit, 12.8, 260) == 1
    assert logic.expected_range(fit, 9.6, 228) == -1
    fit["dtc_lsb_s"][0] = 0.906e-12
    assert logic.expected_range(fit, 12.8, 190) == 1


def test_dtc_scaled_scales_lsb_and_inl_only():
    fit = small_fit()
    scaled = logic.dtc_scaled(fit, 0.5)
    assert scaled["dtc_lsb_s"][1] == pytest.approx(1.728e-12)
    assert scaled["dtc_inl_s"][6] == pytest.approx(3e-13)
    assert scaled["ring_f_hz"] is fit["ring_f_hz"]
    assert fit["dtc_lsb_s"][1] == pytest.approx(3.456e-12)
    by_range = logic.dtc_scaled(fit, 0.5, 2.0)
    assert by_range["dtc_lsb_s"][0] == pytest.approx(0.8225e-12)
    assert by_range["dtc_lsb_s"][1] == pytest.approx(6.912e-12)
    assert by_range["dtc_inl_s"][255] == pytest.approx(0.5 * 1e-13 * (255 % 7))
    assert by_range["dtc_inl_s"][256] == pytest.approx(2.0 * 1e-13 * (256 % 7))


def test_fast_factors_give_the_fast_lsbs():
    fit = logic.dtc_scaled(small_fit(), *logic.fast_factors(small_fit()))
    assert fit["dtc_lsb_s"][0] == pytest.approx(0.903e-12)
    assert fit["dtc_lsb_s"][1] == pytest.approx(1.907e-12)


def test_case_writes_restart_last():
    case = logic.Case("x", nf=9.6, gain_preset=16210, latency=2)
    writes = case.writes()
    assert writes[0] == (logic.FIRST_WRITE_EDGE, logic.NF_INT, 9)
    assert writes[1][1:] == (logic.NF_FRAC, 39322)
    assert writes[2][1:] == (logic.LMS, 0x00ba)
    assert writes[3][1:] == (logic.GAIN_PRESET, 16210)
    assert writes[-1][1] == logic.CTRL
    assert writes[-1][2] == logic.RUN | logic.CP_TRIM_NOMINAL | logic.GAIN_MANUAL | logic.RESTART
    assert [edge for edge, _, _ in writes] == list(range(logic.FIRST_WRITE_EDGE, logic.FIRST_WRITE_EDGE + 5))
    # the LMS word for latency 1 is the register's reset value
    assert logic.Case("y").writes()[2][2] == 0x007a


def test_judge():
    assert logic.judge("case a\ncheck lock ok: x\nPASS\n", 0) == ([], False)
    failed, stopped = logic.judge("FAIL band: 3\nFAIL gain: 4\nFAIL 2 checks\n", 0)
    assert failed == ["FAIL band: 3", "FAIL gain: 4"] and not stopped
    failed, stopped = logic.judge("case a\n", 0)
    assert len(failed) == 1 and stopped
    failed, stopped = logic.judge("PASS\n", 1)
    assert len(failed) == 1 and stopped
    failed, stopped = logic.judge("PASS\nFAIL band: 3\n", 0)
    assert len(failed) == 2


def test_either_range_gain():
    fit = small_fit()
    case = logic.Case("x", nf=9.6, fit_data=fit)
    assert logic.either_range_gain("case x: band 3, lock at 3 us, gain 252.9 codes, range 0,", case) == []
    assert logic.either_range_gain("case x: band 3, lock at 3 us, gain 120.5 codes, range 1,", case) == []
    assert len(logic.either_range_gain("case x: band 3, lock at 3 us, gain 240.0 codes, range 0,", case)) == 1
    assert len(logic.either_range_gain("case x: garbled", case)) == 1


# the bench itself, in Icarus around the model on the hand-made tt fit

EXAMPLE_FIT = CASES / "fit_tt_example.txt"


@pytest.fixture(scope="module")
def example_fit(tmp_path_factory):
    """The example fit, with a linear trim of 0.14 ps a code and a gear offset 4 ps below
    pfd_offset_s appended when it has no trim entries of its own."""
    text = EXAMPLE_FIT.read_text()
    if "trim_shift_s" in text:
        return EXAMPLE_FIT.resolve()
    offset = next(float(line.split()[1]) for line in text.splitlines() if line.startswith("pfd_offset_s "))
    path = tmp_path_factory.mktemp("fit") / "fit_tt_trim.txt"
    path.write_text(text.rstrip("\n") + "\n" + "".join(f"trim_shift_s {code} {(code - 128) * 0.14e-12:.6e}\n"
                                                     for code in range(256))
                    + f"pfd_offset_gear_s {offset - 4e-12:.6e}\n")
    return path


@pytest.fixture(scope="module")
def bench_vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_bench")
    vvp = folder / "logic_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", logic.BENCH_TOP, "-o", str(vvp),
                             *map(str, logic.sources())], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return vvp


def run_bench(vvp, fit, folder, *args):
    case = logic.Case("probe", stop=4.6e-6)
    command = ["vvp", "-n", str(vvp), *logic.plusargs(case, fit, folder), *args]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    return logic.judge(result.stdout + result.stderr, result.returncode)


def test_bench_passes_and_catches_a_wrong_band_or_gain(bench_vvp, example_fit, tmp_path):
    fit = logic.read_fit(example_fit)
    band = logic.nearest_band(fit, 3.2e9)
    gain = logic.needed_gain(fit, 12.8, 0)
    assert run_bench(bench_vvp, example_fit, tmp_path, f"+expect_band={band}", f"+gain_codes={gain}",
                     "+expect_cal_fail=0") == ([], False)
    failed, stopped = run_bench(bench_vvp, example_fit, tmp_path, f"+expect_band={band + 1}", f"+gain_codes={gain * 1.1}",
                                "+expect_cal_fail=1")
    assert not stopped
    assert sorted(line.split(":")[0] for line in failed) == ["FAIL band", "FAIL cal_fail", "FAIL gain"]


def test_bench_catches_no_lock(bench_vvp, example_fit, tmp_path):
    failed, _ = run_bench(bench_vvp, example_fit, tmp_path, "+lock_by_s=2e-6")
    assert [line.split(":")[0] for line in failed] == ["FAIL lock"]


def test_gap_moved_and_trim_error():
    fit = small_fit()
    moved = logic.gap_moved(fit, 6e-12)
    assert moved["pfd_offset_s"] == pytest.approx(5.4e-12)
    assert moved["pfd_offset_gear_s"] == pytest.approx(1.4e-12)
    assert logic.trim_error(fit, 128) == pytest.approx(-0.725e-12)
    assert logic.trim_error(fit, 133) == pytest.approx(-0.025e-12)


def test_dtc_lsbs_keep_the_ratio_when_one_is_missing():
    fit = small_fit()
    crossing = logic.dtc_lsbs(fit, 1.2e-12)
    assert crossing["dtc_lsb_s"][0] == pytest.approx(1.2e-12)
    assert crossing["dtc_lsb_s"][1] == pytest.approx(1.2e-12 * 3.456 / 1.645)
    both = logic.dtc_lsbs(fit, 1.2e-12, 2.5e-12)
    assert both["dtc_lsb_s"][1] == pytest.approx(2.5e-12)


LINE = ("case x: band 22, lock at 3.5 us, gain {gain} codes, range 0, cal_fail 0, lock_lost 1, acquire_timeout 0\n"
        "calibration: preset {preset} range 0, measured 3300 failed 0, measures {measures}, fine gain 190.1 range 0 "
        "at 4.2 us, lms_converged at 5.0 us, trim 133 converged 1 rail 0, kept gain 190.0, restart gain {restart}\n")


def trim_trace(path, middle_s, other_s, gain=190.0, cycles=2000):
    """Bench trace at 12.8 whose middle-band fb_clk edges lie middle_s after their reference
    edges and the others other_s."""
    lines = []
    for index in range(cycles):
        ref = 1e-9 + index * 4e-9
        residue = (index * 0.8) % 1
        code = round(gain * residue)
        offset = middle_s if abs(residue - 0.5) < 0.125 else other_s
        lines += [f"ref {index} {ref:.12e} 0 0.3\n", f"fb {index} {ref + offset:.12e} 12 {code} 0\n"]
    path.write_text("".join(lines))
    return path


def test_calibration_checks_pass_and_miss(tmp_path):
    fit = small_fit()
    case = logic.Case("x", nf=12.8, expect={"preset": 1, "fine": 1, "final": 1, "trim": 1, "kept": 1.0})
    case.fit_data = fit
    # the middle-band edges on the sampler's zero, the others 0.8 ps early as the DTC's INL leaves them
    trimmed = trim_trace(tmp_path / "trimmed.txt", 0.2e-12, -0.7e-12)
    good = LINE.format(gain=190.0, preset=round(180 * 64), measures=1, restart=190.05)
    assert logic.calibration_checks(good, case, trimmed) == []
    untrimmed = trim_trace(tmp_path / "untrimmed.txt", -0.3e-12, -0.3e-12)
    bad = LINE.format(gain=190.0, preset=round(150 * 64), measures=2, restart=185.0)
    names = {line.split(":")[0] for line in logic.calibration_checks(bad, case, untrimmed)}
    assert names == {"FAIL preset", "FAIL measured_once", "FAIL kept_gain", "FAIL trim_point"}
    missing = {line.split(":")[0] for line in logic.calibration_checks(good, case, tmp_path / "none.txt")}
    assert missing == {"FAIL trim_point"}
    assert logic.calibration_checks("no line", case, trimmed) == ["FAIL calibration: no calibration or summary line"]


def test_calibration_checks_fail_on_a_gain_run_to_zero(tmp_path):
    # an LMS of the wrong sign drives the gain to zero, which must fail the case, not stop the bench
    fit = small_fit()
    case = logic.Case("x", nf=12.8, expect={"preset": 1, "final": 1})
    case.fit_data = fit
    trace = trim_trace(tmp_path / "trace.txt", 0.0, 0.0)
    zero = LINE.format(gain=0.0, preset=round(180 * 64), measures=1, restart=0.0)
    names = {line.split(":")[0] for line in logic.calibration_checks(zero, case, trace)}
    assert names == {"FAIL preset", "FAIL gain"}


def test_a_known_miss_is_printed_but_not_counted():
    known = {"listed": "a reason"}
    assert logic.outcome("listed", ["FAIL a", "FAIL b"], False, known) == ("MISS", 0, "\n      known miss: a reason")
    assert logic.outcome("other", ["FAIL a", "FAIL b"], False, known) == ("FAIL", 2, "")
    # a run that stops counts whatever its listing
    assert logic.outcome("listed", ["simulation stopped with code 1"], True, known)[:2] == ("FAIL", 1)
    assert logic.outcome("listed", [], False, known)[:2] == ("ok", 0)
    assert all(reason and "\n" not in reason for reason in logic.KNOWN_MISSES.values())
