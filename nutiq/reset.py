"""Reset test: nutiq_ctrl in Icarus, every output known after an asynchronous reset release."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nutiq import bench

ROOT = bench.ROOT
TOP = "reset_tb"
TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"

REF_PERIOD_PS = 4000

# fb_clk settings: a little above 3.2 GHz / 12.8 so that its phase drifts through the lock
# window, the fastest ratio 16 / 9.6 of ref_clk, and stopped at either level
CLOCKS = {
    "near": {"fb_period_ps": 3980, "fb_high_ps": 1791, "fb_first_ps": 1370},
    "fast": {"fb_period_ps": 2400, "fb_high_ps": 1320, "fb_first_ps": 530},
    "stopped_low": {"fb_level": 0},
    "stopped_high": {"fb_level": 1},
}

# release offsets from a rising ref_clk edge and from a falling fb_clk edge, the edges that
# the two reset synchronisers use
REF_OFFSETS_PS = (-1, 0, 1, REF_PERIOD_PS // 2)
FB_OFFSETS_PS = (-1, 0, 1)

RELEASE = re.compile(r"release (\d+) at (\d+) ps: (\d+) samples in reset, (\d+) samples from (\d+) to (\d+) ps")
UNKNOWN = re.compile(r"(unknown|unknown_in_reset) (\d+) ([a-z_]+(?:\[\d+\])?) at (\d+) ps, reg_addr (\d+)")
DONE = re.compile(r"done: (\d+) releases, (\d+) unknown, (\d+) unknown in reset")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")


class ResetBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    fb_period_ps: int = 0
    fb_high_ps: int = 0
    fb_first_ps: int = 0
    fb_level: int = 0
    release_clock: str = "ref"
    release_offset_ps: int = 0

    def plusargs(self):
        return [f"+fb_period_ps={self.fb_period_ps}", f"+fb_high_ps={self.fb_high_ps}",
                f"+fb_first_ps={self.fb_first_ps}", f"+fb_level={self.fb_level}",
                f"+release_clock={self.release_clock}", f"+release_offset_ps={self.release_offset_ps}"]


def cases():
    found = []
    for label, clock in CLOCKS.items():
        edges = [("ref", offset) for offset in REF_OFFSETS_PS]
        if clock.get("fb_period_ps"):
            edges += [("fb", offset) for offset in FB_OFFSETS_PS]
        for edge, offset in edges:
            found.append(Case(f"{label}_{edge}{offset:+d}", release_clock=edge, release_offset_ps=offset, **clock))
    return found


# simulator output

@dataclass
class Unknown:
    release: int
    signal: str
    at_ps: int
    address: int
    in_reset: bool


@dataclass
class Run:
    releases: list = field(default_factory=list)
    unknown: list = field(default_factory=list)

    def after_reset(self):
        return [entry for entry in self.unknown if not entry.in_reset]

    def in_reset(self):
        return [entry for entry in self.unknown if entry.in_reset]


def parse(text):
    """The testbench's report as a Run; any line it cannot read, or a missing summary, raises."""
    run = Run()
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if done is not None:
            raise ResetBenchError(f"line {number} after the summary: {line!r}")
        if match := RELEASE.fullmatch(line):
            release, at, reset_samples, samples, start, end = map(int, match.groups())
            if release != len(run.releases) + 1:
                raise ResetBenchError(f"line {number}: release {release} out of order")
            if reset_samples == 0 or samples == 0 or end <= start:
                raise ResetBenchError(f"line {number}: release {release} was not sampled: {line!r}")
            run.releases.append({"at_ps": at, "reset_samples": reset_samples, "samples": samples,
                                 "start_ps": start, "end_ps": end})
        elif match := UNKNOWN.fullmatch(line):
            kind, release, signal, at, address = match.groups()
            if int(release) != len(run.releases):
                raise ResetBenchError(f"line {number}: unknown bit of release {release} before its report")
            run.unknown.append(Unknown(int(release), signal, int(at), int(address), kind == "unknown_in_reset"))
        elif match := DONE.fullmatch(line):
            done = tuple(map(int, match.groups()))
        else:
            raise ResetBenchError(f"line {number} not understood: {line!r}")
    if done is None:
        raise ResetBenchError("the testbench gave no summary line")
    counted = (len(run.releases), len(run.after_reset()), len(run.in_reset()))
    if done != counted or not run.releases:
        raise ResetBenchError(f"summary says {done} releases, unknown and unknown in reset, the lines {counted}")
    return run


# build and run

def design_sources():
    return sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))


def build(folder, design=None):
    """The testbench compiled around the design (the RTL of nutiq_ctrl unless given)."""
    vvp = folder / f"{TOP}.vvp"
    vvp.unlink(missing_ok=True)
    sources = list(design_sources() if design is None else design) + [TESTBENCH]
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "build.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    # Icarus says "sorry" for a construct it does not simulate, and still builds
    if result.returncode != 0 or not vvp.is_file() or "sorry" in result.stderr:
        raise ResetBenchError(f"iverilog failed, see {folder / 'build.log'}:\n{result.stderr[-2000:]}")
    return vvp


def run_case(vvp, case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(vvp), *case.plusargs()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        raise ResetBenchError(f"{case.name}: vvp stopped with code {result.returncode}, see {folder / 'run.log'}")
    try:
        return parse(output)
    except ResetBenchError as error:
        raise ResetBenchError(f"{case.name}: {error}, see {folder / 'run.log'}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="run the cases whose name contains this")
    options = parser.parse_args(argv)

    folder = bench.run_folder("reset", bench.Corner())
    found = [case for case in cases() if not options.only or options.only in case.name]
    if not found:
        raise ResetBenchError(f"no case matches {options.only!r}")

    vvp = build(folder)
    after = in_reset = releases = 0
    for case in found:
        run = run_case(vvp, case, folder / case.name)
        releases += len(run.releases)
        after += len(run.after_reset())
        in_reset += len(run.in_reset())
        for entry in run.unknown:
            where = "in reset" if entry.in_reset else "after the check point"
            print(f"{case.name} release {entry.release}: {entry.signal} unknown {where} from {entry.at_ps} ps "
                  f"(reg_addr {entry.address})", file=sys.stderr)

    usage = os.times()
    print(f"cpu {usage.children_user + usage.children_system:.1f} s for the build and {len(found)} runs (Icarus)",
          file=sys.stderr)
    print(f"unknown_outputs = {after}")
    print(f"unknown_in_reset = {in_reset}")
    print(f"releases = {releases}")
    return 0


if __name__ == "__main__":
    bench.command(main, "reset", ResetBenchError, OSError)
