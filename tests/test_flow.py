import os
import subprocess
from pathlib import Path

import pytest

from nutiq import flow

CASES = Path(__file__).resolve().parent / "cases"


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_slack_report_read():
    slack = flow.read_slack(CASES / "flow_slack_example.rpt")
    assert slack[("setup", "slow")] == pytest.approx(0.1045)
    assert slack[("hold", "fast")] == pytest.approx(0.0190)
    assert flow.worst(slack, "setup") == pytest.approx(0.1045)
    assert flow.worst(slack, "hold") == pytest.approx(0.0190)


def test_worst_slack_either_corner_and_sign(tmp_path):
    # the worse corner first, then second, and a negative slack beside a positive one
    first = flow.read_slack(write(tmp_path / "first.rpt", [
        "setup slow -0.2500", "hold slow 0.0300", "setup fast 0.1000", "hold fast 0.0600"]))
    second = flow.read_slack(write(tmp_path / "second.rpt", [
        "setup slow 0.1000", "hold slow 0.0600", "setup fast -0.2500", "hold fast 0.0300"]))
    for slack in (first, second):
        assert flow.worst(slack, "setup") == pytest.approx(-0.25)
        assert flow.worst(slack, "hold") == pytest.approx(0.03)


def test_slack_report_missing_garbled_or_incomplete_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no slack report"):
        flow.read_slack(tmp_path / "none.rpt")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_slack(CASES / "flow_slack_garbled.rpt")
    with pytest.raises(flow.FlowError, match="lacks hold at fast"):
        flow.read_slack(write(tmp_path / "short.rpt", ["setup slow 0.1", "hold slow 0.1", "setup fast 0.1"]))
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_slack(write(tmp_path / "twice.rpt", [
            "setup slow 0.1", "setup slow 0.2", "hold slow 0.1", "setup fast 0.1", "hold fast 0.1"]))
    with pytest.raises(flow.FlowError, match="nothing was timed"):
        flow.read_slack(write(tmp_path / "untimed.rpt", [
            "setup slow 1e27", "hold slow 0.1", "setup fast 0.1", "hold fast 0.1"]))
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.read_slack(write(tmp_path / "empty.rpt", ["# worst slack after routing"]))


def test_route_violations_from_last_pass(tmp_path):
    assert flow.read_violations(CASES / "flow_route_example.log") == 0
    # a second router call, as after antenna repair, leaves the count that stands
    text = (CASES / "flow_route_example.log").read_text()
    again = tmp_path / "again.log"
    again.write_text(text + "[INFO DRT-0195] Start 0th optimization iteration.\n"
                     "    Completing 100% with 2 violations.\n"
                     "[INFO DRT-0199]   Number of violations = 7.\n")
    assert flow.read_violations(again) == 7


def test_route_log_missing_or_unfinished_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no detailed-route log"):
        flow.read_violations(tmp_path / "none.log")
    cut = tmp_path / "cut.log"
    cut.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n"
                   "    Completing 100% with 821 violations.\n")
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.read_violations(cut)


CTS_REPORT = """==========================================================================
cts final report_tns
--------------------------------------------------------------------------
tns max {tns}

==========================================================================
cts final report_worst_slack
--------------------------------------------------------------------------
worst slack max {slack}
"""


def run_script(tmp_path, *targets, cts_slack="62.94", check=True):
    """flow/run.sh with a make that logs its arguments, one call a line, and writes the CTS report."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    calls = tmp_path / "calls.txt"
    reports = tmp_path / "work" / "reports" / "asap7" / "nutiq_ctrl" / "base"
    (tmp_path / "report.txt").write_text(CTS_REPORT.format(tns="-1.00", slack=cts_slack))
    make = bin_folder / "make"
    make.write_text(f'#!/usr/bin/env bash\necho "$*" >> {calls}\necho "flags=$MAKEFLAGS" >> {tmp_path / "flags.txt"}\n'
                    f'if [[ "${{@: -1}}" == cts ]]; then mkdir -p {reports}; '
                    f'cp {tmp_path / "report.txt"} {reports / "4_cts_final.rpt"}; fi\n')
    make.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FLOW_HOME=str(tmp_path),
                       MAKEFLAGS=" -j2 --jobserver-auth=fifo:/tmp/none --output-sync=target", MAKELEVEL="1")
    done = subprocess.run(["bash", str(flow.SCRIPT), str(tmp_path / "work"), *targets], env=environment,
                          check=check, capture_output=True, text=True)
    lines = [line.split() for line in calls.read_text().splitlines()] if calls.exists() else []
    return (lines, done) if not check else lines


def test_placement_on_four_threads_routing_on_eight(tmp_path):
    place, cts, finish = run_script(tmp_path)
    assert "NUM_CORES=4" in place and place[-1] == "place"
    assert "NUM_CORES=8" in cts and cts[-1] == "cts"
    assert "NUM_CORES=8" in finish and finish[-1] == "finish"
    assert not (tmp_path / "work" / flow.STOPPED_MARK).exists()


def test_named_targets_run_alone_on_eight_threads(tmp_path):
    (only,) = run_script(tmp_path, "5_route")
    assert "NUM_CORES=8" in only and only[-1] == "5_route"


def test_deep_setup_failure_after_cts_stops_before_routing(tmp_path):
    calls = run_script(tmp_path, cts_slack="-645.10")
    assert [call[-1] for call in calls] == ["place", "cts"]
    assert (tmp_path / "work" / flow.STOPPED_MARK).read_text().strip() == "-645.10"


def test_shallow_setup_failure_after_cts_still_routes(tmp_path):
    calls = run_script(tmp_path, cts_slack="-99.5")
    assert [call[-1] for call in calls] == ["place", "cts", "finish"]


def test_unread_cts_slack_stops_the_flow(tmp_path):
    calls, done = run_script(tmp_path, cts_slack="nan", check=False)
    assert done.returncode != 0 and "no worst setup slack" in done.stderr
    assert [call[-1] for call in calls] == ["place", "cts"]


def test_stopped_slack_read_in_ns(tmp_path):
    assert flow.read_stopped_slack(write(tmp_path / "mark", ["-645.10"])) == pytest.approx(-0.6451)
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_stopped_slack(write(tmp_path / "garbled", ["slack"]))
    with pytest.raises(flow.FlowError, match="negative"):
        flow.read_stopped_slack(write(tmp_path / "positive", ["12.5"]))


def test_stopped_flow_prints_setup_alone(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow.bench, "run_folder", lambda name, corner: tmp_path)
    monkeypatch.setattr(flow, "run_flow", lambda folder: write(folder / flow.STOPPED_MARK, ["-645.10"]))
    assert flow.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = -0.6451"]


def test_calling_make_flags_do_not_reach_the_flow(tmp_path):
    run_script(tmp_path)
    assert set((tmp_path / "flags.txt").read_text().split("\n")) == {"flags=", ""}
