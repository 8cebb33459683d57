"""Early and late edges of the lock window cell on transistors at one corner."""

import argparse
from pathlib import Path

import numpy as np

from nutiq import bench, measure, spice

PROBE = bench.ROOT / "benches" / "loop_window.sp"
START = 0.6e-9
READ_AT = START + 2e-9        # falling edge of ref, where the logic reads in_window
STOP = READ_AT + 50e-12
MAX_STEP = 1e-12
OUTSIDE = 400e-12             # a skew well outside the window on either side
RESOLUTION = 1e-12


def probe_deck(includes_text, skews):
    """One window probe for each fb - ref skew, all in one deck."""
    probes = "".join(f"Xprobe{index} ref{index} fb{index} win{index} vdd window_probe skew={skew:.4e}\n"
                     for index, skew in enumerate(skews))
    vectors = " ".join(f"v(ref{index}) v(fb{index}) v(win{index})" for index in range(len(skews)))
    return (
        "* lock window probes\n" + includes_text + f".include {PROBE}\n"
        + "Vdd vdd 0 {vdd}\n"
        + probes
        + "\n* the flip-flops' dynamic nodes need a DC path for the operating point\n"
        + ".option method=trap rshunt=1e10\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\n"
        + f"tran 0.5p {spice.stop_time(STOP, MAX_STEP):.10e} 0 {MAX_STEP:g}\n"
        + f"wrdata window.txt {vectors}\n"
        + ".endc\n.end\n"
    )


def probe_states(wave, count, vdd):
    """For each probe: in_window at the ref falling edge (True, False, or None while the flops
    are still resolving), and the skew at the cell's pins."""
    time = wave["time"]
    results = []
    for index in range(count):
        level = float(np.interp(READ_AT, time, wave[f"v(win{index})"]))
        ref = measure.crossings(time, wave[f"v(ref{index})"], vdd / 2, "rise")
        fb = measure.crossings(time, wave[f"v(fb{index})"], vdd / 2, "rise")
        if ref.size != 1 or fb.size != 1:
            raise measure.MeasureError(f"probe {index}: {ref.size} ref and {fb.size} fb edges, expected one each")
        state = None if vdd * 0.1 < level < vdd * 0.9 else level > vdd / 2
        results.append((state, float(fb[0] - ref[0])))
    return results


def read_probes(wave, count, vdd):
    """Like probe_states, but a probe that reads neither high nor low fails."""
    results = probe_states(wave, count, vdd)
    for index, (state, _) in enumerate(results):
        if state is None:
            level = float(np.interp(READ_AT, wave["time"], wave[f"v(win{index})"]))
            raise measure.MeasureError(f"probe {index}: in_window at {level:.3f} V, neither high nor low")
    return results


def bisect_edges(probe, outside=OUTSIDE, resolution=RESOLUTION):
    """Largest early and late skews that read in the window, both positive.

    probe(skews) returns (inside, pin_skew) for each skew, inside being None where the
    window's flops have not resolved by the read. Both edges are bisected together between
    zero, which must read inside, and +-outside, which must read outside.
    """
    checks = probe([-outside, 0.0, outside])
    if [inside for inside, _ in checks] != [False, True, False]:
        raise measure.MeasureError(f"window probes at -{outside * 1e12:.0f}, 0 and +{outside * 1e12:.0f} ps "
                                   f"read {[inside for inside, _ in checks]}, expected out, in, out")
    # each edge as [inside bound, outside bound] with its pin skew at the inside bound
    early = [0.0, -outside, checks[1][1]]
    late = [0.0, outside, checks[1][1]]
    while abs(early[1] - early[0]) > resolution or abs(late[1] - late[0]) > resolution:
        middle = [(early[0] + early[1]) / 2, (late[0] + late[1]) / 2]
        for edge, (inside, pin) in zip((early, late), probe(middle)):
            middle_skew = (edge[0] + edge[1]) / 2
            # A flop still undecided at the read sits on the edge itself, where the decision
            # flips, so that skew closes the edge.
            if inside is None:
                edge[:] = [middle_skew, middle_skew, pin]
            elif inside:
                edge[0], edge[2] = middle_skew, pin
            else:
                edge[1] = middle_skew
    if early[2] > 0 or late[2] < 0:
        raise measure.MeasureError("window edges on the wrong side of zero skew")
    return {"window_early_s": -early[2], "window_late_s": late[2]}


def window_edges(includes_text, corner, folder):
    """window_early_s and window_late_s of the lock window cell at this corner, to 1 ps."""
    folder = Path(folder)
    runs = []

    def probe(skews):
        name = f"window{len(runs)}"
        spice.run(probe_deck(includes_text, skews), folder, name)
        path = folder / "window.txt"
        wave = spice.read_wrdata(path)
        path.rename(folder / f"{name}.txt")
        runs.append(skews)
        return probe_states(wave, len(skews), corner.vdd)

    return bisect_edges(probe)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    corner = bench.Corner()
    folder = bench.run_folder("window", corner)
    edges = window_edges(bench.includes(corner), corner, folder)
    runs = len(list(folder.glob("window*.sp")))
    print(f"window bench at {corner}, {runs} runs in {folder}")
    print(f"window_early_ps = {edges['window_early_s'] * 1e12:.1f}")
    print(f"window_late_ps = {edges['window_late_s'] * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    bench.command(main, "window")
