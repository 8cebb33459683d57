"""Behavioural loop: ring, divider, DTC, PFD and pump models around the modulator RTL."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nutiq import bench, cosim, measure, spice

ROOT = Path(__file__).resolve().parent.parent
BEHAV = ROOT / "benches" / "behav"
CELLS = ["ring_behav", "mmd_behav", "dtc_behav", "pfd_behav", "charge_pump_behav"]

REF_PERIOD = 4e-9
F0 = 3.2e9
KVCO = 1.44e9
V0 = 0.35
T0 = 60e-12
LSB = 1.7e-12
ICP = 20e-6

# ph0 rises at phase n + 0.75, and the divider's first output comes on the rising edge
# that ends its first count, so it lands at phase nf_int - 0.25.
FIRST_EDGE_PHASE = -0.25
# Reference source to ref_clk through the two inverters, at tt.
REF_DRIVER_DELAY = 11.5e-12

MEAN_CYCLES = 16
WINDOW_CYCLES = 32


@dataclass
class Case:
    name: str
    nf: float
    frac_en: bool = True
    dtc_on: bool = True
    step: float = 60e-12
    stop: float = 300e-9
    max_step: float = 2e-12


CASES = [
    Case("fractional", 12.8),
    Case("parked", 12.8, dtc_on=False),
    Case("integer", 13.0, frac_en=False),
]


def vctrl_for(frequency):
    return V0 + (frequency - F0) / KVCO


def first_fb_edge(nf_int, frequency):
    """Time of the first fb_clk edge, with the ring starting at frequency and the code at 0."""
    return (nf_int + FIRST_EDGE_PHASE) / frequency + T0


def deck(case, corner, workdir):
    nf_int, _ = cosim.nf_words(case.nf)
    frequency = case.nf / REF_PERIOD
    gain = cosim.gain_word(1 / frequency, LSB) if case.dtc_on else 0
    fragment = cosim.write_fragment(workdir, case.nf, gain, case.frac_en, in_lock=True)
    ref_edge = first_fb_edge(nf_int, frequency) + case.step - REF_DRIVER_DELAY

    cells = "".join(f".include {BEHAV / (cell + '.sp')}\n" for cell in CELLS)
    if corner.under_signoff:
        includes = spice.signoff_includes()
    else:
        includes = spice.standalone_header(
            corner.process, corner.vdd, corner.temp, corner.res_scale, corner.cap_scale)
        includes += f".include {ROOT / 'spice' / 'logic_driver.sp'}\n"

    return (
        f"* nutiq behavioural loop, {case.name}\n"
        f"{includes}"
        f"{cells}"
        f".param wire_scale={bench.wire_scale():g}\n"
        f".param f0={F0:g} kvco={KVCO:g} v0={V0:g} t0={T0:g} lsb={LSB:g} icp={ICP:g}\n"
        f".param vctrl0={vctrl_for(frequency):.6f} ref_edge={ref_edge:.6e}\n"
        f".include {BEHAV / 'loop.sp'}\n"
        f".include {fragment}\n"
        ".option method=trap\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"tran 1p {case.stop:g} 0 {case.max_step:g}\n"
        "wrdata loop.txt v(ref_clk) v(fb_clk) v(vctrl)\n"
        ".endc\n"
        ".end\n"
    )


def figures(waves, vdd, ref_period=REF_PERIOD):
    """Phase and frequency figures of fb_clk against ref_clk from one run."""
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    feedback = measure.crossings(time, waves["v(fb_clk)"], vdd / 2, "rise")
    errors = measure.pair_edges(reference, feedback)
    return {
        "step_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": abs(measure.phase_error(reference, feedback, MEAN_CYCLES)) * 1e12,
        "freq_error_ppm": abs(measure.freq_error_ppm(feedback, ref_period, WINDOW_CYCLES)),
        "phase_pp_ps": measure.phase_error_pp(reference, feedback, WINDOW_CYCLES) * 1e12,
    }


def simulate(case, corner, folder):
    workdir = folder / case.name
    workdir.mkdir(parents=True, exist_ok=True)
    spice.run(deck(case, corner, workdir), workdir, "loop")
    return spice.read_wrdata(workdir / "loop.txt")


def main():
    corner = bench.Corner()
    folder = bench.run_folder("behav", corner)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {case.name: pool.submit(simulate, case, corner, folder) for case in CASES}
            waves = {name: job.result() for name, job in jobs.items()}
        results = {name: figures(wave, corner.vdd) for name, wave in waves.items()}
    except (spice.SpiceError, cosim.CosimError, measure.MeasureError) as error:
        print(f"behav: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime

    fractional, parked, integer = results["fractional"], results["parked"], results["integer"]
    lines = {
        "step_ps": fractional["step_ps"],
        "phase_error_ps": fractional["phase_error_ps"],
        "freq_error_ppm": fractional["freq_error_ppm"],
        "phase_pp_ps": fractional["phase_pp_ps"],
        "phase_pp_parked_ps": parked["phase_pp_ps"],
        "int_phase_error_ps": integer["phase_error_ps"],
        "int_freq_error_ppm": integer["freq_error_ppm"],
        "int_phase_pp_ps": integer["phase_pp_ps"],
    }
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")
    print(f"ngspice and iverilog CPU time {cpu:.0f} s in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
