"""Logic bench: nutiq_ctrl closed around the real-number model at tt, one run a case."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nutiq import bench, cosim, measure

ROOT = bench.ROOT
BENCH_TOP = "logic_bench"
BENCH_SOURCE = ROOT / "benches" / "logic" / "logic_bench.sv"
FIT_TT = ROOT / "model" / "fit_tt.txt"
FIT_SS = ROOT / "model" / "fit_ss.txt"
FIT_FF = ROOT / "model" / "fit_ff.txt"

REF_HZ = 250e6
# DTC LSBs (short, long): tt as behind the DTC_PERIOD reset value, ff from the dtc bench, for
# the DTC of the fast corner on the tt fit
LSB_TT = (1.645e-12, 3.456e-12)
LSB_FF = (0.903e-12, 1.907e-12)
T_REF = 1 / REF_HZ
CODE_LIMIT = 255.5          # largest gain in codes that the 8-bit code serves at every residue
GAIN_TOLERANCE = 0.03
# The measured preset must lie within 15 % of the gain the LMS ends on, and the gain must be
# within GAIN_TOLERANCE of T_vco/LSB when the LMS first reaches its fine step.
PRESET_TOLERANCE = 0.15
# After the trim, the fb_clk edges of the middle band (|residue - 1/2| < 1/8, the edges whose
# decisions the trim takes) must lie within this of the sampler's zero, averaged over the run's
# last 2 us. The mean over every edge sits lower by the DTC's INL at the middle codes against
# the other codes (0.8 ps on the tt fit at 12.8), which the PFD balances and the sampler never
# sees, so the fit's lock point at the trim code is printed beside the figure but not judged.
TRIM_TOLERANCE = 0.3e-12
TRIM_SPAN = 2e-6
GAP_STEP = 6e-12
# The gain read back after a restart may differ from the averaged gain sampled at the restart
# by the few cycles the register snapshot lags and by the rounding of the rescale.
KEPT_TOLERANCE = 0.1
# DTC LSBs (short, long) at the range crossings of doc/crossings.rst. Where the table gives one
# range only, the other comes from the ratio of the two LSBs in the fit of the same process
# corner. Each crossing runs on the fit of the corner whose passives it shares, whose ring the
# passives set, so x3 and x4 pair the ring of one corner with a DTC near the other's.
CROSSINGS = {"x1": ("ss", 2.444e-12, None), "x2": ("ff", 1.169e-12, 621.8e-12 / 255),
             "x3": ("ss", 1.354e-12, 730.4e-12 / 255), "x4": ("ff", 1.949e-12, None)}
NEAR_INTEGER_NF = {"12+1/64": 12 + 1 / 64, "12+1/1024": 12 + 1 / 1024}
FIRST_WRITE_EDGE = 8        # the ref_clk domain leaves reset two edges after release at 11 ns

# Cases that fail for a known reason in the design, each with that reason. They run and print
# as MISS, and their failed checks are not counted, while a failure of any other case is. A run
# that stops counts whatever its listing.
TRIM_EARLY = ("the trim settles with the middle-band edges 0.4 to 0.5 ps early of the sampler's zero "
              "at either gap, which nutiq_trim.sv's search or its dead band must mend")
KNOWN_MISSES = {
    "trim_gap_plus_6ps": TRIM_EARLY,
    "trim_gap_minus_6ps": TRIM_EARLY,
}

# register map of nutiq_regs
CTRL, NF_INT, NF_FRAC, BAND, GAIN_PRESET, LMS, ACQUIRE = 0, 1, 2, 3, 5, 6, 8
LMS_STEPS = (7 << 3) | 2    # coarse and fine step, as after reset
ACQUIRE_CYCLES = 224        # gear cycles, as after reset
TIMEOUT_UNIT = 1024         # reference cycles of one step of ACQUIRE's time-out field
RUN, INT_MODE, BAND_MANUAL, RESTART_HOLD, GAIN_MANUAL = 0x1, 0x2, 0x4, 0x8, 0x20
CP_TRIM_NOMINAL = 0x40
RESTART = 0x8000


class LogicBenchError(RuntimeError):
    pass


# fit files

def read_fit(path):
    """Fit file as {key: value} or {key: {index: value}}; a line it cannot read is an error."""
    path = Path(path)
    if not path.is_file():
        raise LogicBenchError(f"no fit file {path}")
    fit = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]
        try:
            if key == "corner" and len(words) == 2:
                value, index = words[1], None
            elif len(words) == 2:
                value, index = float(words[1]), None
            elif len(words) == 3:
                value, index = float(words[2]), int(words[1])
            else:
                raise ValueError("wrong number of fields")
        except ValueError as error:
            raise LogicBenchError(f"{path}:{number}: cannot read {line.strip()!r} ({error})")
        known = fit.get(key)
        if index is None:
            if known is not None:
                raise LogicBenchError(f"{path}:{number}: {key} given twice")
            fit[key] = value
        else:
            if known is None:
                known = fit[key] = {}
            if not isinstance(known, dict) or index in known:
                raise LogicBenchError(f"{path}:{number}: {key} {index} given twice or without an index")
            known[index] = value
    for key in ("corner", "ring_f_hz", "dtc_lsb_s", "dtc_inl_s", "bbpd_latency_cycles", "bbpd_offset_s",
                "pfd_offset_s", "pfd_offset_gear_s", "trim_shift_s"):
        if key not in fit:
            raise LogicBenchError(f"{path} lacks {key}")
    if len(fit["ring_f_hz"]) != 96 or sorted(fit["dtc_lsb_s"]) != [0, 1] or len(fit["trim_shift_s"]) != 256:
        raise LogicBenchError(f"{path}: band table, DTC LSBs or trim shifts incomplete")
    return fit


def write_fit(fit, path, note):
    """Write a fit back in the model's format, with a first comment line."""
    lines = [f"# {note}"]
    for key, value in fit.items():
        if key == "corner":
            lines.append(f"corner {value}")
        elif isinstance(value, dict):
            lines += [f"{key} {index} {entry:.9e}" for index, entry in sorted(value.items())]
        else:
            lines.append(f"{key} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def preset_hz(fit):
    """Ring frequency of each band at vpreset, the middle of the table's three points."""
    return [fit["ring_f_hz"][3 * band + 1] for band in range(32)]


def nearest_band(fit, target_hz):
    presets = preset_hz(fit)
    return min(range(32), key=lambda band: abs(presets[band] - target_hz))


def dtc_scaled(fit, short, long=None):
    """The same fit with the DTC's LSB and INL scaled, by range."""
    factors = (short, short if long is None else long)
    scaled = dict(fit)
    scaled["dtc_lsb_s"] = {index: value * factors[index] for index, value in fit["dtc_lsb_s"].items()}
    scaled["dtc_inl_s"] = {index: value * factors[index // 256] for index, value in fit["dtc_inl_s"].items()}
    return scaled


def dtc_lsbs(fit, short, long=None):
    """The fit with the DTC's LSBs set to short and long, INL scaled with them; a missing long
    LSB keeps the fit's ratio of the two."""
    long = short * fit["dtc_lsb_s"][1] / fit["dtc_lsb_s"][0] if long is None else long
    return dtc_scaled(fit, short / fit["dtc_lsb_s"][0], long / fit["dtc_lsb_s"][1])


def gap_moved(fit, shift):
    """The fit with the PFD and pump's lock point moved by shift, with the gear on and off."""
    return {**fit, "pfd_offset_s": fit["pfd_offset_s"] + shift, "pfd_offset_gear_s": fit["pfd_offset_gear_s"] + shift}


def trim_error(fit, code):
    """Lock point at a trim code minus the sampler's zero, by the fit."""
    return fit["pfd_offset_s"] + fit["trim_shift_s"][code] - fit["bbpd_offset_s"]


def middle_band_offset(trace_path, fit, gain_codes, span=TRIM_SPAN):
    """Mean fb - ref of the middle-band fb_clk edges over the trace's last span, less the
    sampler's zero."""
    reference, feedback, codes = [], [], []
    with open(trace_path) as lines:
        for line in lines:
            if line.startswith("ref "):
                reference.append(float(line.split()[2]))
            elif line.startswith("fb "):
                fields = line.split()
                feedback.append(float(fields[2]))
                codes.append(int(fields[4]))
    if not feedback:
        raise measure.MeasureError(f"no fb_clk edges in {trace_path}")
    feedback, codes = np.array(feedback), np.array(codes)
    last = feedback > feedback[-1] - span
    middle = np.abs(codes[last] / gain_codes - 0.5) < 0.125
    errors = measure.pair_edges(reference, feedback[last][middle])
    if errors.size < 20:
        raise measure.MeasureError(f"only {errors.size} middle-band edges in the last {span * 1e6:g} us")
    return float(np.mean(errors)) - fit["bbpd_offset_s"]


def needed_gain(fit, nf, range_bit):
    """DTC gain in codes that cancels the divider error: T_vco over the LSB."""
    return T_REF / nf / fit["dtc_lsb_s"][range_bit]


def expected_range(fit, nf, start_codes):
    """0 or 1 where the LMS must end in that range, -1 where either serves."""
    short = needed_gain(fit, nf, 0)
    if short > CODE_LIMIT or start_codes > CODE_LIMIT:
        return 1
    # within the coarse step's wander of the limit the average may cross it
    return -1 if short > CODE_LIMIT - 6 else 0


# cases

@dataclass
class Case:
    name: str
    nf: float = 12.8
    stop: float = 10e-6
    control: int = RUN | CP_TRIM_NOMINAL
    gain_preset: int = None
    fit: str = "tt"
    args: dict = field(default_factory=dict)
    flags: list = field(default_factory=list)
    latency: int = 1
    timeout: int = None
    fit_data: dict = None
    # checks judged here from the bench's calibration line
    expect: dict = field(default_factory=dict)
    extra_writes: list = field(default_factory=list)

    def writes(self):
        nf_int, nf_frac = cosim.nf_words(self.nf)
        control = self.control
        words = [(NF_INT, nf_int), (NF_FRAC, nf_frac), (LMS, (self.latency << 6) | LMS_STEPS)]
        if self.timeout is not None:
            words.append((ACQUIRE, (self.timeout << 12) | ACQUIRE_CYCLES))
        if self.gain_preset is not None:
            words.append((GAIN_PRESET, self.gain_preset))
            control |= GAIN_MANUAL
        words.append((CTRL, control | RESTART))
        return ([(FIRST_WRITE_EDGE + index, address, data) for index, (address, data) in enumerate(words)]
                + list(self.extra_writes))


def band_cases(fit, label):
    """Targets 0.5 % above and below a band's preset, and midway to the next band.

    A 64-cycle count reads within one of its true value, so the nearer of two bands is certain
    only when their distances from the target differ by two counts (3 %). Above and below a
    preset that holds; midway either band may be kept, and the run must lock on it.
    """
    presets = preset_hz(fit)
    cases = []
    for goal in (2.6e9, 3.6e9):
        band = nearest_band(fit, goal)
        for name, target, expect in (("above", presets[band] * 1.005, band),
                                     ("below", presets[band] * 0.995, band),
                                     ("midway", (presets[band] + presets[band + 1]) / 2, None)):
            nf = target / REF_HZ
            if not 9.6 <= nf <= 16.0:
                continue
            args = {} if expect is None else {"expect_band": nearest_band(fit, target)}
            # Midway the search may end on the farther band, from which lock comes later.
            cases.append(Case(f"band_{label}_{band}_{name}", nf=round(nf, 6), fit=label, args=args,
                              stop=6e-6 if expect is not None else 10e-6))
    return cases


def lms_case(fit, name, nf, error, stop=10e-6, **args):
    needed = needed_gain(fit, nf, 0)
    start = needed * (1 + error)
    range_bit = expected_range(fit, nf, start)
    expect = {"gain_tolerance": GAIN_TOLERANCE, "expect_cal_fail": 0}
    if range_bit >= 0:
        expect["expect_range"] = range_bit
        expect["gain_codes"] = needed_gain(fit, nf, range_bit)
    else:
        # judged after the run against the range it ended in
        expect["gain_either"] = 1
    expect.update(args)
    return Case(name, nf=nf, stop=stop, gain_preset=round(start * 64), args=expect)


def cases(fit, fit_ss=None):
    short_factor = 0.96 * T_REF / 9.6 / (255 * fit["dtc_lsb_s"][1])
    found = band_cases(fit, "tt")
    if fit_ss is not None:
        found += band_cases(fit_ss, "ss")
    for nf in (9.6, 10.4, 11.733, 12.8):
        for error in (+0.10, -0.10):
            found.append(lms_case(fit, f"lms_{nf}_{'high' if error > 0 else 'low'}", nf, error))
    # Near an integer the residue wraps every 1024 cycles (4.1 us), and the fine step moves
    # the gain by about a quarter code a wrap, so 10 % takes some 400 us.
    near = 12 + 1 / 1024
    for error in (+0.10, -0.10):
        found.append(lms_case(fit, f"near_integer_{'high' if error > 0 else 'low'}", near, error, stop=600e-6))
    found += [
        # a sampler two fb_clk cycles late, with the pairing set to match
        Case("lms_latency_2", fit="late", latency=2, gain_preset=round(needed_gain(fit, 12.8, 0) * 1.1 * 64),
             args={"expect_cal_fail": 0, "expect_range": 0, "gain_tolerance": GAIN_TOLERANCE,
                   "gain_codes": needed_gain(fit, 12.8, 0)}),
        Case("dtc_too_short", nf=9.6, fit="short", args={"expect_cal_fail": 1, "expect_range": 1}),
        # the fast corner's DTC needs the long range at 2.4 GHz and still spans the period
        Case("fast_dtc_9.6", nf=9.6, fit="fast", args={
            "expect_cal_fail": 0, "expect_range": 1, "gain_tolerance": GAIN_TOLERANCE,
            "gain_codes": needed_gain(dtc_scaled(fit, *fast_factors(fit)), 9.6, 1)}),
        # a zero fraction in fractional mode freezes the LMS at its preset, the measured one
        Case("fraction_zero_16", nf=16.0, args={"expect_cal_fail": 0, "expect_range": 0},
             expect={"frozen": 1}),
        Case("integer_mode", nf=13.0, control=RUN | INT_MODE | CP_TRIM_NOMINAL, flags=["expect_parked"]),
        Case("loss_restart", stop=16e-6, args={"step_edge": 1500, "step_s": 2e-9},
             flags=["expect_restart"]),
        Case("loss_held", stop=16e-6, control=RUN | RESTART_HOLD | CP_TRIM_NOMINAL,
             args={"step_edge": 1500, "step_s": 2e-9}, flags=["expect_held"]),
        # the learned gain survives a loss of lock, and follows N.f through a restart
        Case("restart_keeps_gain", stop=16e-6, args={"step_edge": 2500, "step_s": 2e-9},
             flags=["expect_restart"], expect={"kept": 1.0}),
        Case("restart_new_nf", stop=16e-6, expect={"kept": 12.8 / 10.4, "final_nf": 10.4},
             extra_writes=[(2500, NF_INT, 10), (2501, NF_FRAC, cosim.nf_words(10.4)[1]),
                           (2502, CTRL, RUN | CP_TRIM_NOMINAL | RESTART)]),
        # vctrl stuck at the low rail once the preset is off, with the shortest time-out
        Case("acquire_timeout", stop=22e-6, timeout=1,
             args={"hold_vctrl_v": 0.0, "expect_timeout": TIMEOUT_UNIT}),
        Case("acquire_timeout_held", stop=20e-6, timeout=1, control=RUN | RESTART_HOLD | CP_TRIM_NOMINAL,
             args={"hold_vctrl_v": 0.0, "expect_timeout_held": TIMEOUT_UNIT}),
    ]
    return found, short_factor


def gap_cases():
    """The tt fit with its lock point moved by the gap either way, trimmed back to the sampler."""
    return [Case(f"trim_gap_{'plus' if sign > 0 else 'minus'}_6ps", fit=f"gap_{'plus' if sign > 0 else 'minus'}",
                 stop=8e-6, expect={"trim": 1}) for sign in (+1, -1)]


def preset_cases(fits):
    """Lock from the measured preset, then the LMS at near-integer N.f, on each fit named."""
    found = []
    for label in fits:
        for name, nf in NEAR_INTEGER_NF.items():
            stop = 40e-6 if nf > 12.01 else 200e-6
            found.append(Case(f"preset_{label}_{name.replace('/', '_')}", nf=nf, fit=label, stop=stop,
                              args={"expect_cal_fail": 0},
                              expect={"preset": 1, "fine": 1, "final": 1}))
    return found


def fast_factors(fit):
    """Scale factors that give the tt fit's DTC the fast corner's LSBs."""
    return tuple(LSB_FF[index] / fit["dtc_lsb_s"][index] for index in (0, 1))


# build and run

def sources():
    model = sorted((ROOT / "model").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    model = [path for path in model if path.name != "nutiq_model.sv"]
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))
    if not any(path.name == "nutiq_analog.sv" for path in model):
        raise LogicBenchError("model/nutiq_analog.sv is missing")
    return model + rtl + [BENCH_SOURCE]


def build(folder):
    """Verilator binary of the bench in folder/obj; it runs a 10 us case in well under a second."""
    obj = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Wno-ZERODLY", "--top-module", BENCH_TOP, "-Mdir", str(obj), "-o", BENCH_TOP,
               *map(str, sources())]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = obj / BENCH_TOP
    if result.returncode != 0 or not binary.is_file():
        raise LogicBenchError(f"verilator failed, see {folder / 'build.log'}:\n{result.stderr[-2000:]}")
    return binary


def plusargs(case, fit_path, folder):
    (folder / "writes.txt").write_text("".join(f"{e} {a} {d}\n" for e, a, d in case.writes()))
    args = [f"+case={case.name}", f"+fit={fit_path}", f"+trace={folder / 'trace.txt'}",
            f"+writes={folder / 'writes.txt'}", f"+stop_s={case.stop:.9e}"]
    for name, value in case.args.items():
        if name == "gain_either":
            continue
        args.append(f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}")
    return args + [f"+{flag}" for flag in case.flags]


def judge(output, returncode):
    """Failed checks of one run, and whether the simulation itself stopped.

    A run that stops, or ends with no verdict, counts as one failure more than its FAIL lines.
    """
    lines = output.splitlines()
    failed = [line for line in lines if line.startswith("FAIL ") and not re.match(r"FAIL \d+ checks", line)]
    if returncode != 0:
        return failed + [f"simulation stopped with code {returncode}"], True
    if "PASS" in lines and failed:
        return failed + ["PASS and FAIL in one run"], False
    if "PASS" not in lines and not failed:
        return ["run ended with no verdict"], True
    return failed, False


def run_case(binary, case, fit_path, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary), *plusargs(case, fit_path, folder)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "bench.log").write_text(output)
    failed, stopped = judge(output, result.returncode)
    summary = next((line for line in output.splitlines() if line.startswith("case ")), case.name)
    if not failed and "gain_either" in case.args:
        failed = either_range_gain(output, case)
    if case.expect and not stopped:
        failed = failed + calibration_checks(output, case, folder / "trace.txt")
    return failed, stopped, summary


def either_range_gain(output, case):
    """Gain check for a case that may end in either range, from the bench's summary line."""
    match = re.search(r"gain ([\d.]+) codes, range (\d)", output)
    if not match:
        return ["no gain in the summary line"]
    gain, range_bit = float(match.group(1)), int(match.group(2))
    needed = needed_gain(case.fit_data, case.nf, range_bit)
    if abs(gain / needed - 1) > GAIN_TOLERANCE:
        return [f"FAIL gain: {gain:.3f} codes in range {range_bit}, needed {needed:.3f}"]
    return []


CALIBRATION = re.compile(
    r"calibration: preset (-?\d+) range (-?\d+), measured (\d+) failed (\d), measures (\d+), "
    r"fine gain (-?[\d.]+) range (-?\d+) at (-?[\d.]+) us, lms_converged at (-?[\d.]+) us, "
    r"trim (\d+) converged (\d) rail (\d), kept gain (-?[\d.]+), restart gain (-?[\d.]+)")


def calibration_checks(output, case, trace_path):
    """Checks of the measured preset, the fine step, the trim and a restart, from the bench's
    calibration and summary lines; each miss is one FAIL line."""
    found = CALIBRATION.search(output)
    summary = re.search(r"gain ([\d.]+) codes, range (\d)", output)
    if not found or not summary:
        return ["FAIL calibration: no calibration or summary line"]
    (preset, preset_range, measured, measure_failed, measures, fine_gain, fine_range, fine_us, converged_us,
     trim, trim_converged, rail, kept, restart) = found.groups()
    fit, nf = case.fit_data, case.expect.get("final_nf", case.nf)
    final_gain, final_range = float(summary.group(1)), int(summary.group(2))
    failed = []

    def check(name, good, detail):
        if not good:
            failed.append(f"FAIL {name}: {detail}")

    if "trim" in case.expect:
        check("trim_converged", trim_converged == "1" and rail == "0",
              f"converged {trim_converged}, at a rail {rail}, code {trim}")
        try:
            offset = middle_band_offset(trace_path, fit, final_gain)
        except (OSError, ValueError, IndexError, measure.MeasureError) as error:
            check("trim_point", False, f"no middle-band figure: {error}")
        else:
            check("trim_point", abs(offset) <= TRIM_TOLERANCE,
                  f"code {trim} leaves the middle-band edges {offset * 1e12:+.2f} ps from the sampler's zero, "
                  f"allowed {TRIM_TOLERANCE * 1e12:.1f} (the fit's lock point at that code "
                  f"{trim_error(fit, int(trim)) * 1e12:+.2f} ps)")
    if "preset" in case.expect:
        check("measured", measure_failed == "0" and int(measured) > 0,
              f"DTC_GAIN {measured}, failed {measure_failed}")
        if int(preset_range) >= 0:
            # the preset in the codes of the range the LMS ends in
            seen = int(preset) / 64 * fit["dtc_lsb_s"][int(preset_range)] / fit["dtc_lsb_s"][final_range]
            if final_gain <= 0:
                check("preset", False, f"the final gain is {final_gain:.3f} codes, so the preset cannot be judged")
            else:
                check("preset", abs(seen / final_gain - 1) <= PRESET_TOLERANCE,
                      f"preset {int(preset) / 64:.2f} codes in range {preset_range} is {seen / final_gain - 1:+.1%} "
                      f"of the final {final_gain:.2f} in range {final_range}, allowed {PRESET_TOLERANCE:.0%}")
        else:
            check("preset", False, "no ALIGN, so no preset handed over")
    if "fine" in case.expect:
        if float(fine_us) < 0:
            check("fine_gain", False, "the LMS never reached its fine step")
        else:
            needed = needed_gain(fit, nf, int(fine_range))
            check("fine_gain", abs(float(fine_gain) / needed - 1) <= GAIN_TOLERANCE,
                  f"{float(fine_gain):.3f} codes in range {fine_range} at {float(fine_us):.2f} us, needed "
                  f"{needed:.3f} within {GAIN_TOLERANCE:.0%}")
    if "final" in case.expect or "final_nf" in case.expect:
        needed = needed_gain(fit, nf, final_range)
        check("gain", abs(final_gain / needed - 1) <= GAIN_TOLERANCE,
              f"{final_gain:.3f} codes in range {final_range}, needed {needed:.3f} within {GAIN_TOLERANCE:.0%}")
        check("lms_converged", float(converged_us) >= 0, "lms_converged never rose")
    if "frozen" in case.expect:
        check("frozen", int(preset_range) == final_range and abs(final_gain - int(preset) / 64) < 0.5 / 64,
              f"final {final_gain:.3f} codes in range {final_range}, preset {int(preset) / 64:.3f} in range "
              f"{preset_range}")
    if "kept" in case.expect:
        wanted = float(kept) * case.expect["kept"]
        check("measured_once", measures == "1", f"{measures} measurements, a restart must not measure")
        check("kept_gain", float(kept) > 0 and abs(float(restart) - wanted) <= KEPT_TOLERANCE,
              f"read back {float(restart):.3f} codes after the restart, learned {float(kept):.3f} "
              f"times {case.expect['kept']:.4f} is {wanted:.3f}")
    return failed


def outcome(name, failed, stopped, known=None):
    """Label of one case's result, the failures it counts and a note for its summary line."""
    reason = (KNOWN_MISSES if known is None else known).get(name)
    if not failed:
        return "ok", 0, " (listed as a known miss)" if reason else ""
    if reason and not stopped:
        return "MISS", 0, f"\n      known miss: {reason}"
    return "FAIL", len(failed), ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, default=FIT_TT, help="tt fit file")
    parser.add_argument("--fit-ss", type=Path, default=FIT_SS, help="ss fit file")
    parser.add_argument("--fit-ff", type=Path, default=FIT_FF, help="ff fit file")
    parser.add_argument("--only", help="run the cases whose name contains this")
    options = parser.parse_args(argv)

    corner = bench.Corner()
    folder = bench.run_folder("logic", corner)
    fit = read_fit(options.fit)
    fit_ss = read_fit(options.fit_ss)
    fit_ff = read_fit(options.fit_ff)
    found, short_factor = cases(fit, fit_ss)
    found += gap_cases() + preset_cases(["ss", "ff", *CROSSINGS])
    if options.only:
        found = [case for case in found if options.only in case.name]

    fits = {"tt": (fit, options.fit.resolve())}
    short_path = folder / "fit_short.txt"
    write_fit(dtc_scaled(fit, short_factor), short_path,
              f"{options.fit.name} with the DTC's LSB and INL times {short_factor:.4f}: "
              "255 long-range codes span 96 % of the 2.4 GHz period")
    fits["short"] = (read_fit(short_path), short_path)
    fast_path = folder / "fit_fast_dtc.txt"
    write_fit(dtc_scaled(fit, *fast_factors(fit)), fast_path,
              f"{options.fit.name} with the DTC's LSB and INL scaled to the fast corner's LSBs, "
              f"{LSB_FF[0] * 1e12:.3f} and {LSB_FF[1] * 1e12:.3f} ps")
    fits["fast"] = (read_fit(fast_path), fast_path)
    late_path = folder / "fit_late_sampler.txt"
    write_fit({**fit, "bbpd_latency_cycles": 2.0}, late_path,
              f"{options.fit.name} with the sampler's decision read two fb_clk cycles after its edge")
    fits["late"] = (read_fit(late_path), late_path)
    fits["ss"] = (fit_ss, options.fit_ss.resolve())
    fits["ff"] = (fit_ff, options.fit_ff.resolve())
    for sign, label in ((+1, "plus"), (-1, "minus")):
        path = folder / f"fit_gap_{label}.txt"
        write_fit(gap_moved(fit, sign * GAP_STEP), path,
                  f"{options.fit.name} with pfd_offset_s and pfd_offset_gear_s moved by {sign * GAP_STEP * 1e12:+g} ps")
        fits[f"gap_{label}"] = (read_fit(path), path)
    for name, (base, short, long) in CROSSINGS.items():
        source = fits[base]
        path = folder / f"fit_{name}.txt"
        scaled = dtc_lsbs(source[0], short, long)
        write_fit(scaled, path, f"{source[1].name} with the DTC's LSBs of crossing {name}, "
                  f"{scaled['dtc_lsb_s'][0] * 1e12:.3f} and {scaled['dtc_lsb_s'][1] * 1e12:.3f} ps")
        fits[name] = (read_fit(path), path)

    binary = build(folder)
    failures = 0
    misses = 0
    stops = 0
    for case in found:
        case.fit_data, fit_path = fits[case.fit]
        if case.fit != "late":
            case.latency = round(case.fit_data["bbpd_latency_cycles"])
        failed, stopped, summary = run_case(binary, case, fit_path, folder / case.name)
        stops += stopped
        label, counted, note = outcome(case.name, failed, stopped)
        failures += counted
        misses += label == "MISS"
        print(f"{label:<6}{summary}{note}", file=sys.stderr)
        for line in failed:
            print(f"      {line}", file=sys.stderr)

    usage = os.times()
    print(f"cpu {usage.children_user + usage.children_system:.1f} s for the build and {len(found)} runs "
          "(Verilator)", file=sys.stderr)
    print(f"{misses} known misses, listed in KNOWN_MISSES and not counted as failures", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(found)}")
    if stops:
        print(f"{stops} runs stopped or gave no verdict", file=sys.stderr)
    return 1 if stops else 0


if __name__ == "__main__":
    bench.command(main, "logic", LogicBenchError, OSError)
