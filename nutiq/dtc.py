"""DTC bench: span, LSB, INL and whole delay in both ranges."""

import resource
import sys
from pathlib import Path

import numpy as np

from nutiq import bench, measure, spice

# codes per range: zero, every single bit, full scale and a few mid-scale words
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 127, 85, 170, 192, 224, 240)

PERIOD = 4e-9            # room for the long range at ss, rising and falling
START = 0.2e-9
EDGE = 20e-12
CODE_AT = 0.8            # share of the period where the next code is written
MAX_STEP = 1e-12          # with 2 ps the timestep collapsed at tt and ff

SPAN_MIN = 417e-12       # 2.4 GHz period, the largest gain the loop asks for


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


def deck(include_text, codes, range_bit, vdd, period=PERIOD):
    body = (bench.ROOT / "benches" / "dtc_load.sp").read_text()
    stop = START + len(codes) * period
    return (
        "* dtc bench\n" + include_text + body + sources(codes, range_bit, vdd, period)
        + ".option method=gear rshunt=1e9\n"
        + f".tran {MAX_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}\n"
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


def measure_range(include_text, codes, range_bit, corner, workdir, name, period=PERIOD):
    """Rising delay for each code, in one transient with one edge per code."""
    text = deck(include_text, codes, range_bit, corner.vdd, period)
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


def main():
    corner = bench.Corner()
    workdir = bench.run_folder("dtc", corner)
    include_text = bench.includes(corner)

    results = {}
    for range_bit in (0, 1):
        delays = measure_range(include_text, CODES, range_bit, corner, workdir, f"range{range_bit}")
        offset, lsb, inl = linearity(CODES, delays)
        results[range_bit] = (offset, lsb, inl)

    # the logic stays in the short range unless it cannot span the slowest period
    used = 0 if 255 * results[0][1] >= SPAN_MIN else 1
    offset, lsb, inl = results[used]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"span_ps = {255 * lsb * 1e12:.2f}")
    print(f"lsb_ps = {results[0][1] * 1e12:.3f}")
    print(f"span_long_ps = {255 * results[1][1] * 1e12:.2f}")
    print(f"lsb_long_ps = {results[1][1] * 1e12:.3f}")
    print(f"delay_max_ps = {(offset + 255 * lsb) * 1e12:.2f}")
    print(f"inl_ps = {abs(inl) * 1e12:.2f}")
    print(f"range_used = {used}")
    print(f"dtc corner {corner}, short range offset {results[0][0] * 1e12:.1f} ps, "
          f"INL {results[0][2] * 1e12:+.2f} ps short, {results[1][2] * 1e12:+.2f} ps long, "
          f"ngspice CPU {cpu:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    bench.command(main, "dtc", DtcError)
