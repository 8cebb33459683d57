"""Running ngspice in a work folder and reading what it writes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = KIT / "models" / "osdi" / "bsimcmg.osdi"

# ngspice can end an aborted transient with exit code 0, so the log is read too
FATAL = re.compile(
    r"(^\s*error\b|fatal|timestep too small|simulation\(s\) aborted|"
    r"no such vector|could not find|unknown subckt|"
    r"measure .* failed|unable to find definition)",
    re.IGNORECASE | re.MULTILINE,
)


# A fixed-step transient can reach a point a few zeptoseconds short of a stop that lies on
# the lattice of its source corners (0.1 ps) and whole steps, and the forced last step then
# fails with a timestep too small. Stops are moved off that lattice by half a step and an odd
# femtosecond remainder.
STOP_OFFSET = 1.23457e-15


class SpiceError(RuntimeError):
    pass


def stop_time(stop, step):
    """A transient's stop at or after stop, off the lattice of 0.1 ps corners and whole steps."""
    if stop <= 0 or step <= 0:
        raise SpiceError("stop and step must be positive")
    step = float(f"{step:.3e}")
    return (np.ceil(stop / step - 1e-6) + 0.5) * step + STOP_OFFSET


def standalone_header(corner="tt", vdd=0.7, temp=25, res_scale=1.0, cap_scale=1.0):
    """A header like the one signoff writes, for runs outside signoff."""
    model = KIT / "models" / "ngspice" / f"7nm_{corner.upper()}.pm"
    return (
        f"* {corner}\n.include {model}\n.option seed=1\n.temp {temp}\n"
        f".param vdd={vdd}\n.param res_scale={res_scale}\n.param cap_scale={cap_scale}\n"
    )


def signoff_includes():
    """Include lines for the header and cells that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SpiceError(f"missing {path}")
    return f".include {header}\n.include {netlist}\n"


def write_spiceinit(workdir):
    Path(workdir, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {OSDI}\n"
    )


def run(deck, workdir, name="run"):
    """Run one ngspice deck in batch mode and return its log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log:
        proc = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
        )
    text = log_path.read_text(errors="replace")
    bad = FATAL.search(text)
    if bad:
        line = text[bad.start():].split("\n", 1)[0].strip()[:200]
        raise SpiceError(f"ngspice reported '{line}', see {log_path}")
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exit {proc.returncode}, see {log_path}")
    return text


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SpiceError(f"empty waveform file {path}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise SpiceError(f"garbled waveform file {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SpiceError(f"garbled waveform file {path}: {data.shape} against {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_values(text, names):
    """Values printed as 'name = number' (meas or print); each must be present once at least."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({_NUMBER})", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SpiceError(f"value {name} not found")
        values[name] = float(found[-1])
    return values
