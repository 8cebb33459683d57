import os
import subprocess
import sys
from pathlib import Path

import pytest

from nutiq import reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STUB = ROOT / "tests" / "logic" / "reset_stub.sv"


# simulator output

def test_parse_known_output():
    run = reset.parse((CASES / "reset_output.txt").read_text())
    assert [release["at_ps"] for release in run.releases] == [34000, 4166000]
    assert run.releases[1]["samples"] == 5912
    assert [(entry.release, entry.signal) for entry in run.after_reset()] == [
        (1, "band[2]"), (2, "reg_rdata[5]"), (2, "gear")]
    assert [(entry.release, entry.signal) for entry in run.in_reset()] == [(1, "cal_fail"), (2, "dtc_code[0]")]
    assert run.after_reset()[1].address == 9
    assert run.after_reset()[1].at_ps == 4448000


def test_parse_garbled_or_truncated_raises():
    with pytest.raises(reset.ResetBenchError, match="not understood"):
        reset.parse((CASES / "reset_output_garbled.txt").read_text())
    with pytest.raises(reset.ResetBenchError, match="no summary"):
        reset.parse((CASES / "reset_output_truncated.txt").read_text())
    with pytest.raises(reset.ResetBenchError, match="no summary"):
        reset.parse("")


def test_parse_rejects_inconsistent_reports():
    text = (CASES / "reset_output.txt").read_text()
    with pytest.raises(reset.ResetBenchError, match="summary says"):
        reset.parse(text.replace("3 unknown,", "2 unknown,"))
    with pytest.raises(reset.ResetBenchError, match="summary says"):
        reset.parse(text.replace("2 unknown in reset", "3 unknown in reset"))
    with pytest.raises(reset.ResetBenchError, match="out of order"):
        reset.parse(text.replace("release 2 at", "release 3 at"))
    with pytest.raises(reset.ResetBenchError, match="not sampled"):
        reset.parse(text.replace("5912 samples", "0 samples"))
    with pytest.raises(reset.ResetBenchError, match="before its report"):
        reset.parse(text.replace("unknown 1 band[2]", "unknown 2 band[2]"))
    with pytest.raises(reset.ResetBenchError, match="after the summary"):
        reset.parse(text + "unknown 2 lock at 5000000 ps, reg_addr 0\n")


def test_cases_cover_both_edges_and_every_clock():
    found = reset.cases()
    names = [case.name for case in found]
    assert len(set(names)) == len(names) == 22
    assert {case.release_clock for case in found if case.fb_period_ps == 0} == {"ref"}
    fast = [case for case in found if case.name.startswith("fast_")]
    assert fast[0].fb_period_ps == pytest.approx(4000 * 9.6 / 16)
    assert sorted(case.release_offset_ps for case in fast if case.release_clock == "fb") == [-1, 0, 1]


# the testbench on a stand-in with known unknowns

@pytest.fixture(scope="module")
def stub_vvp(tmp_path_factory):
    return reset.build(tmp_path_factory.mktemp("reset_stub"), [STUB])


@pytest.mark.parametrize("case", [
    reset.Case("near_fb", release_clock="fb", release_offset_ps=1, **reset.CLOCKS["near"]),
    reset.Case("stopped_ref", release_offset_ps=-1, **reset.CLOCKS["stopped_high"]),
], ids=lambda case: case.name)
def test_testbench_counts_the_stub_unknowns(stub_vvp, tmp_path, case):
    run = reset.run_case(stub_vvp, case, tmp_path)
    assert len(run.releases) == 2
    for release in (1, 2):
        after = {entry.signal for entry in run.after_reset() if entry.release == release}
        in_reset = {entry.signal for entry in run.in_reset() if entry.release == release}
        # lock turns known at edge 60 and gear at edge 70, either side of the check at 64
        assert after == {"band[2]", "cal_fail", "reg_rdata[5]", "div_ratio[4]", "gear"}
        assert in_reset == {"band[2]", "cal_fail", "dtc_code[0]", "lock"}
    assert {entry.address for entry in run.after_reset() if entry.signal == "reg_rdata[5]"} == {9}


def test_build_fails_on_a_missing_source(tmp_path):
    with pytest.raises(reset.ResetBenchError, match="iverilog failed"):
        reset.build(tmp_path, [tmp_path / "missing.sv"])


# the bench on the RTL

def test_bench_on_the_rtl(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "nutiq.reset"], capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "unknown_outputs = 0" in lines
    assert "unknown_in_reset = 0" in lines
    assert "releases = 44" in lines


def test_bench_fails_with_no_case(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "nutiq.reset", "--only", "no_such_case"], capture_output=True,
                            text=True, cwd=ROOT, env=environment)
    assert result.returncode == 1
    assert "unknown_outputs" not in result.stdout
