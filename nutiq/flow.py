"""Flow bench: nutiq_ctrl through OpenROAD on asap7, then the worst slack and the route violations."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from nutiq import bench

ROOT = bench.ROOT
SCRIPT = ROOT / "flow" / "run.sh"
STAGES = Path("asap7") / "nutiq_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives an unconstrained check a slack of about 1e30, never a real one
LARGEST_SLACK_NS = 1e3

# left by flow/run.sh, with the slack in ps, when a setup failure after CTS ends the flow
STOPPED_MARK = "stopped_after_cts"

SLACK_LINE = re.compile(r"(setup|hold) (\S+) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def read_slack(path):
    """{(check, corner): slack in ns} from the flow's own slack report, with every check at every corner."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no slack report {path}")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = SLACK_LINE.fullmatch(text)
        if not match:
            raise FlowError(f"{path}:{number}: cannot read {text!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{path}:{number}: {check} slack at {corner} is {value:g} ns, so nothing was timed")
        if (check, corner) in slack:
            raise FlowError(f"{path}:{number}: {check} slack at {corner} given twice")
        slack[(check, corner)] = value
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise FlowError(f"{path} lacks " + ", ".join(missing))
    return slack


def worst(slack, check):
    return min(value for (kind, _), value in slack.items() if kind == check)


def read_violations(path):
    """Violations left by the detailed router's last pass, from its log."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no detailed-route log {path}")
    counts = VIOLATIONS_LINE.findall(path.read_text())
    if not counts:
        raise FlowError(f"{path} gives no violation count, so the router did not finish")
    return int(counts[-1])


def read_stopped_slack(path):
    """Worst setup slack in ns after CTS, from the mark that flow/run.sh leaves when it stops there."""
    text = Path(path).read_text().strip()
    try:
        value = float(text) * 1e-3
    except ValueError:
        raise FlowError(f"{path}: cannot read the slack after CTS from {text!r}") from None
    if not math.isfinite(value) or value >= 0:
        raise FlowError(f"{path}: the flow stops after CTS only on a negative slack, not {text!r}")
    return value


def run_flow(folder):
    """flow/run.sh into the run folder, its output in flow.log there."""
    log = folder / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(SCRIPT), str(folder)], cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"flow stopped with exit code {done.returncode}, see {log}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of a flow already run in the run folder")
    options = parser.parse_args(argv)

    folder = bench.run_folder("flow", bench.Corner())
    if not options.reports_only:
        run_flow(folder)

    # no routing after a deep setup failure at CTS, so no hold or route figure either
    stopped = folder / STOPPED_MARK
    if stopped.exists():
        setup = read_stopped_slack(stopped)
        print(f"the flow stopped after CTS with a worst setup slack of {setup:.4f} ns, "
              "so hold and route violations are not measured", file=sys.stderr)
        print(f"setup_slack_ns = {setup:.4f}")
        return 0

    slack = read_slack(folder / "reports" / STAGES / "nutiq_slack.rpt")
    violations = read_violations(folder / "logs" / STAGES / "5_2_route.log")

    for (check, corner), value in sorted(slack.items()):
        print(f"{check} slack at {corner}: {value:.4f} ns", file=sys.stderr)
    usage = os.times()
    print(f"cpu {usage.children_user + usage.children_system:.1f} s for the flow", file=sys.stderr)
    print(f"setup_slack_ns = {worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slack, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    bench.command(main, "flow", FlowError, OSError)
