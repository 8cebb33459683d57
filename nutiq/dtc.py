"""DTC bench: span, LSB, INL and whole delay in both ranges, and supply sensitivity."""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nutiq import bench, measure, spice

# INL table codes: 33 evenly spread, the single bits below 8 and the major carry
TABLE_CODES = tuple(sorted({round(k * 255 / 32) for k in range(33)} | {1, 2, 4, 127}))

PERIOD = 4e-9            # room for the long range at ss, rising and falling
START = 0.2e-9
EDGE = 20e-12
CODE_AT = 0.8            # share of the period where the next code is written
MAX_STEP = 1e-12          # with 2 ps the timestep collapsed at tt and ff

SPAN_MIN = 417e-12       # 2.4 GHz period, the largest gain the loop asks for

TABLE_RUNS = 4           # fixed, so the figures do not depend on the jobs setting
MID_CODE = 128
SUPPLY_STEP = 5e-3


class DtcError(RuntimeError):
    pass


def sources(codes, range_bit, vdd, period=PERIOD):
    """Input edge and code sources for one edge per code."""
    lines = [f"Vedge edge 0 pulse(0 {vdd} {START:.4e} {EDGE:.1e} {EDGE:.1e} "
             f"{period / 2 - EDGE:.4e} {period:.4e})"]
    for bit in range(8):
        points = []
        for index, code in enumerate(codes):
            level = vdd if (code >> bit) & 1 else 0.0
            if index == 0:
                points.append((0.0, level))
            else:
                at = START + (index - 1 + CODE_AT) * period
                points += [(at, points[-1][1]), (at + EDGE, level)]
        text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
        lines.append(f"Vs{bit} s{bit} 0 pwl({text})")
    lines.append(f"Vsrange srange 0 {vdd if range_bit else 0.0}")
    return "\n".join(lines) + "\n"


def deck(include_text, codes, range_bit, vdd, period=PERIOD, supply_step=0.0):
    body = (bench.ROOT / "benches" / "dtc_load.sp").read_text()
    stop = START + len(codes) * period
    return (
        "* dtc bench\n" + include_text + f".param supply_step={supply_step:g}\n"
        + body + sources(codes, range_bit, vdd, period)
        + ".option method=gear rshunt=1e9\n"
        + f".tran {MAX_STEP:.1e} {spice.stop_time(stop, MAX_STEP):.10e} 0 {MAX_STEP:.1e}\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        + "wrdata wave.txt v(din) v(dout)\n.endc\n.end\n"
    )


def edge_delays(in_rise, in_fall, out_rise, out_fall, count):
    """Rising delay of each of count input cycles; each cycle must pass exactly one rising and one falling edge."""
    in_rise = np.asarray(in_rise, dtype=float)
    in_fall = np.asarray(in_fall, dtype=float)
    out_rise = np.asarray(out_rise, dtype=float)
    out_fall = np.asarray(out_fall, dtype=float)
    if in_rise.size != count or in_fall.size < count:
        raise DtcError(f"expected {count} input cycles, found {in_rise.size} rising edges")
    bounds = np.append(in_rise, np.inf)
    delays = []
    for k in range(count):
        rises = out_rise[(out_rise > bounds[k]) & (out_rise < bounds[k + 1])]
        falls = out_fall[(out_fall > in_fall[k]) & (out_fall < bounds[k + 1])]
        if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
            raise DtcError(f"cycle {k}: {rises.size} rising and {falls.size} falling output edges")
        delays.append(rises[0] - in_rise[k])
    return np.array(delays)


def linearity(codes, delays):
    """Offset, LSB and worst INL from the straight line through codes 0 and 255.

    The INL is signed, the value of largest magnitude.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.ndim != 1:
        raise DtcError("codes and delays must be equal 1-D arrays")
    if not np.all(np.isfinite(delays)):
        raise DtcError("delay list holds a non-finite value")
    if np.any((codes < 0) | (codes > 255)):
        raise DtcError("codes must lie in 0..255")
    zero = np.nonzero(codes == 0)[0]
    full = np.nonzero(codes == 255)[0]
    if zero.size != 1 or full.size != 1:
        raise DtcError("codes 0 and 255 must each appear once")
    offset = delays[zero[0]]
    lsb = (delays[full[0]] - offset) / 255
    if lsb <= 0:
        raise DtcError("delay does not rise with the code")
    error = delays - offset - codes * lsb
    return offset, lsb, float(error[np.argmax(np.abs(error))])


def measure_range(include_text, codes, range_bit, corner, workdir, name, period=PERIOD,
                  supply_step=0.0):
    """Rising delay for each code, in one transient with one edge per code.

    supply_step moves the DTC's own supply; the input and output edges are still
    timed at half the corner's supply, where the neighbouring stages switch.
    """
    text = deck(include_text, codes, range_bit, corner.vdd, period, supply_step)
    spice.run(text, workdir, name)
    wave = spice.read_wrdata(workdir / "wave.txt")
    t = wave["time"]
    level = corner.vdd / 2
    return edge_delays(
        measure.crossings(t, wave["v(din)"], level, "rise"),
        measure.crossings(t, wave["v(din)"], level, "fall"),
        measure.crossings(t, wave["v(dout)"], level, "rise"),
        measure.crossings(t, wave["v(dout)"], level, "fall"),
        len(codes),
    )


def interpolate_inl(codes, delays):
    """Offset, LSB and the INL of every code 0..255 against the end-point line.

    Codes between measured ones are interpolated linearly.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    offset, lsb, _ = linearity(codes, delays)
    if np.unique(codes).size != codes.size:
        raise DtcError("each code may be measured once only")
    order = np.argsort(codes)
    error = delays[order] - offset - codes[order] * lsb
    return offset, lsb, np.interp(np.arange(256), codes[order], error)


def inl_fundamental(inl):
    """Amplitude of the first harmonic of an INL over the whole code range."""
    inl = np.asarray(inl, dtype=float)
    if inl.ndim != 1 or inl.size < 4 or not np.all(np.isfinite(inl)):
        raise DtcError("INL must be a finite 1-D array of four codes or more")
    phase = np.exp(-2j * np.pi * np.arange(inl.size) / inl.size)
    return float(2 * abs(np.sum(inl * phase)) / inl.size)


def split(items, parts):
    """items in at most parts interleaved groups, so each group spans the whole range."""
    parts = max(1, min(parts, len(items)))
    return [tuple(items[k::parts]) for k in range(parts)]


def run_all(tasks, jobs):
    """Call each task (a function and its arguments) with at most jobs at once."""
    if jobs < 1:
        raise DtcError("jobs must be 1 or more")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in tasks]
        return [future.result() for future in futures]


def inl_table(includes_text, corner, folder, range_bit, jobs=1, codes=TABLE_CODES):
    """Delays of the table codes in one range, and the INL of every code.

    Returns a dict with codes, delays_s, offset_s, lsb_s, inl_s (256 codes, end-point
    line, interpolated between measured codes), inl_worst_s (signed, over the measured
    codes) and inl_fund_s.
    """
    folder = Path(folder)
    groups = split(list(codes), TABLE_RUNS)
    tasks = [(measure_range, includes_text, group, range_bit, corner,
              folder / f"range{range_bit}_{index}", "table")
             for index, group in enumerate(groups)]
    delays = np.concatenate(run_all(tasks, jobs))
    measured = np.concatenate(groups)
    order = np.argsort(measured)
    measured, delays = measured[order], delays[order]
    offset, lsb, worst = linearity(measured, delays)
    _, _, inl = interpolate_inl(measured, delays)
    return {
        "codes": measured, "delays_s": delays, "offset_s": offset, "lsb_s": lsb,
        "inl_s": inl, "inl_worst_s": worst, "inl_fund_s": inl_fundamental(inl),
    }


def supply_sensitivity(includes_text, corner, folder, jobs=1, range_bit=0, step=SUPPLY_STEP,
                       code=MID_CODE):
    """Delay at one code, and its change per volt of the DTC's supply.

    Three runs at the corner's supply and step above and below it, two edges each;
    the second edge is taken. Returns a dict with delay_s and s_per_v (signed).
    """
    folder = Path(folder)
    steps = (0.0, -step, step)
    tasks = [(measure_range, includes_text, (code, code), range_bit, corner, folder / f"supply{index}",
              "supply", PERIOD, value) for index, value in enumerate(steps)]
    nominal, low, high = (delays[-1] for delays in run_all(tasks, jobs))
    return {"delay_s": float(nominal), "s_per_v": float((high - low) / (2 * step))}


def dtc_gain(period_s, includes, workdir, corner=None):
    """Code-0 delay, short-range LSB and the gain period_s / LSB the loop needs.

    includes is the include text of a bench (models, corner and cells); returns a dict
    with offset_s, lsb_s and gain.
    """
    corner = corner or bench.Corner()
    workdir = Path(workdir)
    delays = measure_range(includes, (0, 255), 0, corner, workdir, "dtc_gain")
    lsb = (delays[1] - delays[0]) / 255
    if lsb <= 0:
        raise DtcError("delay does not rise with the code")
    return {"offset_s": float(delays[0]), "lsb_s": float(lsb), "gain": float(period_s / lsb)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nutiq.dtc")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("NUTIQ_JOBS", 4)),
                        help="ngspice runs at once (NUTIQ_JOBS)")
    args = parser.parse_args(argv)

    corner = bench.Corner()
    workdir = bench.run_folder("dtc", corner)
    include_text = bench.includes(corner)
    wall = time.monotonic()

    tables = {range_bit: inl_table(include_text, corner, workdir, range_bit, args.jobs)
              for range_bit in (0, 1)}

    # the logic stays in the short range unless it cannot span the slowest period
    short, long = tables[0], tables[1]
    used = 0 if 255 * short["lsb_s"] >= SPAN_MIN else 1
    table = tables[used]
    supply = supply_sensitivity(include_text, corner, workdir, args.jobs, used)
    print(f"span_ps = {255 * table['lsb_s'] * 1e12:.2f}")
    print(f"lsb_ps = {short['lsb_s'] * 1e12:.3f}")
    print(f"span_long_ps = {255 * long['lsb_s'] * 1e12:.2f}")
    print(f"lsb_long_ps = {long['lsb_s'] * 1e12:.3f}")
    print(f"delay_max_ps = {(table['offset_s'] + 255 * table['lsb_s']) * 1e12:.2f}")
    print(f"inl_ps = {abs(table['inl_worst_s']) * 1e12:.2f}")
    print(f"inl_fund_ps = {table['inl_fund_s'] * 1e12:.2f}")
    print(f"range_used = {used}")
    print(f"delay_mid_ps = {supply['delay_s'] * 1e12:.2f}")
    print(f"supply_ps_per_mv = {abs(supply['s_per_v']) * 1e9:.4f}")

    for range_bit, entry in tables.items():
        error = entry["delays_s"] - entry["offset_s"] - entry["codes"] * entry["lsb_s"]
        points = " ".join(f"{code}:{value * 1e12:+.2f}" for code, value in zip(entry["codes"], error))
        print(f"dtc range {range_bit} INL in ps at the measured codes: {points}", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"dtc corner {corner}, short range offset {short['offset_s'] * 1e12:.1f} ps, "
          f"INL {short['inl_worst_s'] * 1e12:+.2f} ps short ({short['inl_fund_s'] * 1e12:.2f} ps "
          f"fundamental), {long['inl_worst_s'] * 1e12:+.2f} ps long ({long['inl_fund_s'] * 1e12:.2f} ps), "
          f"supply {supply['s_per_v'] * 1e9:+.4f} ps/mV at code {MID_CODE} of range {used}, "
          f"wall {time.monotonic() - wall:.0f} s, ngspice CPU {cpu:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "dtc", DtcError)
