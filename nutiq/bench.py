"""Corner, run folder and include lines shared by the command benches."""

import math
import os
import sys
from pathlib import Path

from nutiq import measure, spice

ROOT = Path(__file__).resolve().parent.parent

# leaf cells in the order the decks need them
CELLS = [
    "ring_stage", "band_cap", "ring_bias", "phase_buffer",
    "lock_trim", "pfd", "bbpd", "lock_window", "charge_pump", "loop_filter",
    "dtc", "div23_tspc", "div23", "bias", "logic_driver",
]

PARENTS = ["ring", "mmd", "nutiq"]


class Corner:
    """The corner signoff gives through the environment, tt when run alone."""

    def __init__(self):
        env = os.environ
        self.name = env.get("SIGNOFF_CORNER", "tt")
        self.process = env.get("SIGNOFF_PROCESS", self.name)
        self.vdd = float(env.get("SIGNOFF_VDD", 0.70))
        self.temp = float(env.get("SIGNOFF_TEMP", 25))
        self.res_scale = float(env.get("SIGNOFF_RES_SCALE", 1.0))
        self.cap_scale = float(env.get("SIGNOFF_CAP_SCALE", 1.0))
        self.under_signoff = "SIGNOFF_HEADER" in env

    @property
    def vpreset(self):
        return self.vdd / 2

    def __str__(self):
        return f"{self.name} ({self.process}, {self.vdd} V, {self.temp} C)"


def run_folder(bench, corner):
    """$SIGNOFF_DIR under signoff, else build/BENCH/CORNER."""
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / bench / corner.name
    path.mkdir(parents=True, exist_ok=True)
    return path


def wire_scale():
    """Wire load multiplier on the ring and the DTC, from NUTIQ_WIRE_SCALE (1 when unset)."""
    text = os.environ.get("NUTIQ_WIRE_SCALE", "1")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"NUTIQ_WIRE_SCALE must be a number, not {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"NUTIQ_WIRE_SCALE must be a positive number, not {text!r}")
    return value


def includes(corner, parents=()):
    """Models, corner parameters, leaf cells and the named parent cells."""
    if corner.under_signoff:
        text = spice.signoff_includes()
    else:
        text = spice.standalone_header(
            corner.process, corner.vdd, corner.temp, corner.res_scale, corner.cap_scale)
        text += "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in CELLS
                        if (ROOT / "spice" / f"{cell}.sp").is_file())
    text += "".join(f".include {ROOT / 'spice' / parent}.sp\n" for parent in parents)
    return text + f".param wire_scale={wire_scale():g}\n"


def command(main, name, *errors):
    """Run a bench's main(); a failed simulation or measure ends it with a message and exit 1."""
    try:
        code = main()
    except (spice.SpiceError, measure.MeasureError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        code = 1
    sys.exit(code)
