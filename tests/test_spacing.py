import shutil
from pathlib import Path

import numpy as np
import pytest

from nutiq import spacing, spice
from nutiq.measure import MeasureError

HERE = Path(__file__).parent
PERIOD = 250e-12
KIT_MODEL = spice.KIT / "models" / "ngspice" / "7nm_TT.pm"


def edge_lists(offsets, cycles=6, start=100e-12):
    """Rising edges of the eight phases, phase k late by offsets[k] against the ideal grid."""
    base = start + np.arange(cycles + 1) * PERIOD
    return [base + k * PERIOD / 8 + offsets[k] for k in range(8)]


def table_for(offsets, cycles=6):
    return spacing.cycle_edges(edge_lists(offsets, cycles), 0.0, cycles - 1)


# spacing of known edges

def test_spacing_known_offsets():
    offsets = np.array([0.0, 1.0, -0.5, 0.0, 0.3, 0.0, 0.0, -0.8]) * 1e-12
    pairs, phases, period = spacing.spacing(table_for(offsets))
    expected = np.append(np.diff(offsets), offsets[0] - offsets[7])
    assert pairs == pytest.approx(expected, abs=1e-16)
    assert phases == pytest.approx(offsets - offsets.mean(), abs=1e-16)
    assert period == pytest.approx(PERIOD, rel=1e-12)


def test_spacing_catches_the_wrap_pair():
    # only phase 7 is late, so pair 6 is long and the wrap pair 7 to 0 is short by as much
    offsets = np.zeros(8)
    offsets[7] = 2e-12
    pairs = spacing.spacing(table_for(offsets))[0]
    assert pairs[6] == pytest.approx(2e-12, abs=1e-16)
    assert pairs[7] == pytest.approx(-2e-12, abs=1e-16)
    assert np.count_nonzero(np.abs(pairs) > 1e-15) == 2


def test_spacing_against_the_own_period():
    # a ring 1 % slow with perfect phases reads no error
    base = 100e-12 + np.arange(7) * 1.01 * PERIOD
    edges = [base + k * 1.01 * PERIOD / 8 for k in range(8)]
    pairs, phases, period = spacing.spacing(spacing.cycle_edges(edges, 0.0, 6))
    assert np.max(np.abs(pairs)) < 1e-16
    assert period == pytest.approx(1.01 * PERIOD)


def test_summary_picks_the_largest_magnitude_in_either_order():
    small = table_for(np.array([0, 1.0, 0, 0, 0, 0, 0, 0]) * 1e-12)
    large = table_for(np.array([0, 0, 0, 0, -2.5, 0, 0, 0]) * 1e-12)
    for tables in ({1: small, 2: large}, {2: large, 1: small}):
        figures, rows = spacing.summary(tables)
        assert figures["worst_pair_ps"] == pytest.approx(2.5, abs=1e-6)
        assert figures["worst_seed"] == 2
        assert figures["seeds"] == 2
    # phase errors 0.875, -0.125 x 7 and 2.1875, -0.3125 x 7 ps
    expected = np.sqrt((0.875 ** 2 + 7 * 0.125 ** 2 + (2.5 * 0.875) ** 2 + 7 * (2.5 * 0.125) ** 2) / 16)
    assert figures["sigma_phase_ps"] == pytest.approx(expected, abs=1e-6)


def test_spacing_reads_a_phase_at_twice_its_offset():
    single = spacing.spacing(table_for(np.array([0, 0, 0, 1.0, 0, 0, 0, 0]) * 1e-12))[0]
    double = spacing.spacing(table_for(np.array([0, 0, 0, 2.0, 0, 0, 0, 0]) * 1e-12))[0]
    assert np.max(np.abs(single)) == pytest.approx(1e-12, rel=1e-6)
    assert np.max(np.abs(double)) == pytest.approx(2e-12, rel=1e-6)


def test_drift_sees_a_pair_that_moves():
    offsets = np.zeros(8)
    steady = table_for(offsets, cycles=8)
    moving = steady.copy()
    moving[4:, 3] += 0.4e-12
    assert spacing.drift(steady) < 1e-16
    assert spacing.drift(moving) == pytest.approx(0.4e-12, rel=1e-6)


# edge tables that must fail

def test_cycle_edges_rejects_a_missing_edge():
    edges = edge_lists(np.zeros(8))
    edges[5] = np.delete(edges[5], 2)
    with pytest.raises(MeasureError, match="phase 5"):
        spacing.cycle_edges(edges, 0.0, 5)


def test_cycle_edges_rejects_swapped_phases():
    edges = edge_lists(np.zeros(8))
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(MeasureError, match="order"):
        spacing.cycle_edges(edges, 0.0, 5)


def test_cycle_edges_needs_every_cycle():
    with pytest.raises(MeasureError):
        spacing.cycle_edges(edge_lists(np.zeros(8), cycles=3), 0.0, 5)
    with pytest.raises(MeasureError):
        spacing.cycle_edges(edge_lists(np.zeros(8))[:7], 0.0, 5)


# waveform files of one seed

def write_waves(path, offsets, stuck=None, cycles=8, step=0.5e-12):
    """Trapezoidal 0 to 0.7 V outputs with 20 ps edges, written as wrdata writes them."""
    t = np.arange(0, cycles * PERIOD, step)
    columns = [t]
    for k in range(8):
        phase = np.mod(t - 50e-12 - k * PERIOD / 8 - offsets[k], PERIOD)
        v = np.clip(np.minimum(phase / 20e-12, (PERIOD / 2 - phase) / 20e-12 + 1), 0, 1)
        columns.append(np.full_like(t, 0.1) if k == stuck else 0.7 * v)
    names = ["time"] + [f"v(out{k})" for k in range(8)]
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "wave.txt", np.column_stack(columns), header=" ".join(names), comments="")


def test_read_seed_known_offsets(tmp_path):
    offsets = np.array([0, 0.6, 0, -1.4, 0, 0, 0.2, 0]) * 1e-12
    write_waves(tmp_path, offsets)
    pairs, phases, period = spacing.spacing(spacing.read_seed(tmp_path, 0.7, 0.2e-9, 5))
    expected = np.append(np.diff(offsets), offsets[0] - offsets[7])
    assert pairs == pytest.approx(expected, abs=2e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)


def test_read_seed_fails_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spacing.read_seed(tmp_path / "seed07", 0.7, 0.2e-9, 5)


def test_read_seed_fails_on_a_garbled_file(tmp_path):
    shutil.copy(HERE / "cases" / "wrdata_garbled.txt", tmp_path / "wave.txt")
    with pytest.raises(spice.SpiceError):
        spacing.read_seed(tmp_path, 0.7, 0.2e-9, 5)


def test_read_seed_fails_on_a_missing_output(tmp_path):
    write_waves(tmp_path, np.zeros(8))
    text = (tmp_path / "wave.txt").read_text().replace("v(out6)", "v(out9)", 1)
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(spice.SpiceError, match="out6"):
        spacing.read_seed(tmp_path, 0.7, 0.2e-9, 5)


def test_read_seed_fails_on_a_stuck_output(tmp_path):
    write_waves(tmp_path, np.zeros(8), stuck=4)
    with pytest.raises(MeasureError, match="phase 4"):
        spacing.read_seed(tmp_path, 0.7, 0.2e-9, 5)


def test_a_failed_seed_fails_the_bench(tmp_path, monkeypatch, capsys):
    good = table_for(np.zeros(8))
    ran = []

    def run_seed(corner, seed, *args):
        ran.append(seed)
        if seed == 3:
            raise spice.SpiceError("ngspice reported 'timestep too small'")
        return good, 400, {}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spacing, "run_seed", run_seed)
    with pytest.raises(MeasureError, match="1 of 4 seeds failed"):
        spacing.main(["--jobs", "1", "--seeds", "1", "2", "3", "4", "--vctrl", "26", "0.30"])
    assert sorted(set(ran)) == [1, 2, 3, 4]
    assert "worst_pair_ps" not in capsys.readouterr().out
    assert len((tmp_path / "seeds.txt").read_text().splitlines()) == 4


# threshold offsets drawn by ngspice

SMALL_DECK = """.subckt quad d g vdd vss
Na d g vss vss nmos_lvt l=20n nfin=1
Nb d g vss vss nmos_lvt l=20n nfin=1
Nc d g vdd vdd pmos_lvt l=20n nfin=1
Nd d g vdd vdd pmos_lvt l=20n nfin=1
.ends quad
Vdd vdd 0 0.7
Vd d 0 0.35
Vg g 0 0.35
Vgup gup 0 0.36
{instances}
Nfixed vdd g 0 0 nmos_lvt l=20n nfin=1 delvtrand=10m
Nraised vdd gup 0 0 nmos_lvt l=20n nfin=1
.control
op
{prints}
print @nfixed[ids] @nraised[ids]
.endc
.end
"""

INSTANCES = 25
DEVICES = [f"n.x{i}.n{letter}" for i in range(INSTANCES) for letter in "abcd"]


def drawn_offsets(folder, seed):
    header = f".include {KIT_MODEL}\n.option seed=1\n"
    text = SMALL_DECK.format(
        instances="\n".join(f"X{i} d g vdd 0 quad" for i in range(INSTANCES)),
        prints="\n".join(f"print @{name}[delvtrand]" for name in DEVICES))
    text, count = spacing.with_mismatch(text, 0.01, group=("quad", "N"))
    assert count == 4
    log = spice.run("* delvtrand draw\n" + spacing.with_seed(header, seed) + text, folder, "draw")
    names = [f"@{name}[delvtrand]" for name in DEVICES] + ["@nfixed[ids]", "@nraised[ids]"]
    found = spice.read_values(log, names)
    return np.array([found[name] for name in names[:-2]]), found["@nfixed[ids]"], found["@nraised[ids]"]


def test_every_device_draws_its_own_offset(tmp_path):
    first, fixed, raised = drawn_offsets(tmp_path / "first", 5)
    again = drawn_offsets(tmp_path / "again", 5)[0]
    other = drawn_offsets(tmp_path / "other", 6)[0]

    # one value for every expanded device, at the stated sigma
    assert np.unique(first).size == len(DEVICES)
    assert np.std(first) == pytest.approx(0.01, rel=0.2)
    assert abs(np.mean(first)) < 3 * 0.01 / np.sqrt(len(DEVICES))

    # the same seed repeats, another does not
    assert np.array_equal(first, again)
    assert np.count_nonzero(first == other) == 0

    # the model reads delvtrand in volts at the gate
    assert fixed == pytest.approx(raised, rel=1e-6)


def test_with_seed_replaces_the_one_seed():
    assert spacing.with_seed(".include m.pm\n.option seed=1 reltol=1e-4\n", 17) == \
        ".include m.pm\n.option seed=17 reltol=1e-4\n"
    with pytest.raises(MeasureError):
        spacing.with_seed(".include m.pm\n", 3)
    with pytest.raises(MeasureError):
        spacing.with_seed(".option seed=1\n.option seed=2\n", 3)


def test_with_mismatch_rewrites_devices_only():
    text = (".subckt cell a b vss\nNone a b vss vss nmos_lvt nfin=2 ; reason\nR1 a b 1k\n.ends cell\n"
            "Ntop a b 0 0 nmos_lvt nfin=1\n.control\nnoise v(a) v1 dec 10 1 1g\n.endc\n")
    found, count = spacing.with_mismatch(text, 0.01)
    assert count == 2
    assert "nfin=2 delvtrand={agauss(0,0.01,1)} ; reason" in found
    assert "nfin=1 delvtrand={agauss(0,0.01,1)}" in found
    assert "noise v(a) v1 dec 10 1 1g\n" in found
    only, count = spacing.with_mismatch(text, 0.01, group=("cell", "N"))
    assert count == 1 and "Ntop a b 0 0 nmos_lvt nfin=1\n" in only
    with pytest.raises(MeasureError):
        spacing.with_mismatch(text + ".include other.sp\n", 0.01)


def test_the_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    tables = {1: table_for(np.array([0, 0.5, 0, 0, 0, 0, 0, 0]) * 1e-12),
              2: table_for(np.array([0, 0, 0, 0, 0, 0, -1.5, 0]) * 1e-12)}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spacing, "run_seed", lambda corner, seed, *args: (tables[seed], 400, {}))
    assert spacing.main(["--jobs", "2", "--seeds", "1", "2", "--vctrl", "26", "0.30"]) == 0
    printed = spice.read_values(capsys.readouterr().out, ["worst_pair_ps", "sigma_phase_ps", "seeds"])
    assert printed["worst_pair_ps"] == pytest.approx(1.5, abs=1e-5)
    assert printed["seeds"] == 2


# per-seed retune on known frequency tables

TABLE = {code: 6.2e9 / (1 + 0.1 * (31 - code)) for code in range(32)}


def part(scale, slope=0.5, log=None):
    """A part that runs scale times the table, with a Kvco/f of slope about vctrl 0.35 V."""
    def run(band, vctrl, full, expect_hz):
        hz = scale * TABLE[band] * (1 + slope * (vctrl - 0.35) + 0.3 * (vctrl - 0.35) ** 2)
        if log is not None:
            log.append((band, vctrl, full))
        return hz, (band, vctrl, full)
    return run


def exact_vctrl(scale, band, slope=0.5):
    """vctrl at which the part of scale runs at 4.0 GHz on band, by bisection."""
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        hz = part(scale, slope)(band, middle, True, 0)[0]
        low, high = (middle, high) if hz < 4e9 else (low, middle)
    return low


@pytest.mark.parametrize("scale, band", [(1.0, 26), (1.03, 26), (0.9, 27), (0.8, 28), (1.15, 24)])
def test_retune_reaches_the_target_on_the_right_band(scale, band):
    log = []
    found_band, vctrl, hz, result, runs = spacing.retune(part(scale, log=log), TABLE, 26, 0.3019)
    assert found_band == band
    assert hz == pytest.approx(4e9, rel=2e-3)
    assert vctrl == pytest.approx(exact_vctrl(scale, band), abs=0.008)
    assert result == log[-1] and log[-1][2] is True
    assert all(not full for _, _, full in log[:-1])
    assert runs == len(log) <= spacing.TUNE_RUNS


def test_retune_steps_the_band_either_way_and_in_either_table_order():
    backwards = dict(sorted(TABLE.items(), reverse=True))
    for scale, band in ((0.9, 27), (1.15, 24)):
        for table in (TABLE, backwards):
            assert spacing.retune(part(scale), table, 26, 0.3019)[0] == band


def test_retune_uses_the_part_slope():
    # a part with twice the nominal Kvco/f still ends within tolerance
    found = spacing.retune(part(1.03, slope=1.0), TABLE, 26, 0.3019)
    assert found[2] == pytest.approx(4e9, rel=2e-3)
    assert found[1] == pytest.approx(exact_vctrl(1.03, 26, slope=1.0), abs=0.004)


def test_retune_fails_a_part_that_cannot_reach():
    log = []
    with pytest.raises(MeasureError, match="band 31 and vctrl 0.500 V"):
        spacing.retune(part(0.55, log=log), TABLE, 26, 0.3019)
    assert log[-1][:2] == (31, 0.5)
    with pytest.raises(MeasureError, match="band 0 and vctrl 0.200 V .* above"):
        spacing.retune(part(20.0), TABLE, 26, 0.3019)


def test_retune_rejects_garbled_input():
    missing = dict(TABLE)
    del missing[12]
    falling = dict(TABLE)
    falling[20], falling[21] = TABLE[21], TABLE[20]
    broken = dict(TABLE)
    broken[5] = float("nan")
    for table in (missing, falling, broken, {}):
        with pytest.raises(MeasureError, match="band table"):
            spacing.retune(part(1.0), table, 26, 0.3019)
    with pytest.raises(MeasureError, match="outside"):
        spacing.retune(part(1.0), TABLE, 26, 0.6)
    with pytest.raises(MeasureError, match="frequency of nan"):
        spacing.retune(lambda *args: (float("nan"), None), TABLE, 26, 0.3019)
    with pytest.raises(MeasureError, match="does not tune upwards"):
        spacing.retune(part(1.03, slope=-0.5), TABLE, 26, 0.3019)


def test_retune_gives_up_after_its_runs():
    with pytest.raises(MeasureError, match="in 2 runs"):
        spacing.retune(part(1.03), TABLE, 26, 0.3019, runs=2)


def test_retune_makes_its_full_run_only_near_the_target():
    for scale in (1.0, 1.03, 0.9, 0.8, 1.15, 1.001):
        log = []
        found = spacing.retune(part(scale, log=log), TABLE, 26, 0.3019)
        assert [full for _, _, full in log].count(True) == 1
        band, vctrl, _ = log[-2]
        before = part(scale)(band, vctrl, False, 0)[0] / 4e9 - 1
        assert abs(before) <= spacing.FULL_AFTER_SECANT
        assert found[2] == pytest.approx(4e9, rel=5e-4)


def test_retune_aims_the_full_run_off_a_close_short_run():
    # the first run lies within tolerance, and the full run still follows the slope
    start = exact_vctrl(1.0, 26) - 0.003
    log = []
    found = spacing.retune(part(1.0, log=log), TABLE, 26, start)
    assert [full for _, _, full in log] == [False, True]
    assert log[1][1] > start
    assert found[2] == pytest.approx(4e9, rel=2e-4)


def test_retune_steps_on_after_a_full_run_reads_slow():
    # full runs read 0.3 % below short ones, so the first full run misses beside its short run
    def offset(band, vctrl, full, expect_hz):
        hz, result = part(1.03, log=log)(band, vctrl, full, expect_hz)
        return hz * (0.997 if full else 1.0), result
    log = []
    found = spacing.retune(offset, TABLE, 26, 0.3019)
    assert found[2] == pytest.approx(4e9, rel=2e-3)
    assert [full for _, _, full in log][-2:] == [True, True]


# operating point handed from run to run

OP_LOG = """Note: Dynamic gmin stepping completed
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vring                                      0.7
vset                                   0.44387
vctrl                                  0.44387
xbuffer0.gatep                         0.33559
ph0                                   0.616299
vring#branch                       -0.00179562

 Reference value :  1.75200e-09
"""


def test_operating_point_reads_the_nodes_and_drops_sources_and_branches():
    assert spacing.operating_point(OP_LOG) == {"vring": 0.7, "xbuffer0.gatep": 0.33559, "ph0": 0.616299}
    with pytest.raises(MeasureError, match="no initial transient solution"):
        spacing.operating_point("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasureError, match="garbled"):
        spacing.operating_point(OP_LOG.replace("0.33559", "0.33x59"))


def test_nodesets_carry_every_node_eight_a_line():
    guess = {f"n{k}": 0.1 * k for k in range(19)}
    lines = spacing.nodesets(guess).split("\n")
    assert len(lines) == 3 and lines[0].startswith(".nodeset v(n0)=0 v(n1)=0.1 ")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert " v(n18)=1.8" in lines[2] and sum(line.count("v(") for line in lines) == 19


def test_the_deck_takes_the_guess_in_place_of_its_own_nodesets(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner = spacing.bench.Corner()
    plain = spacing.deck(corner, 3, 26, 0.30, 1e-12, 1e-9)[0]
    given = spacing.deck(corner, 3, 26, 0.30, 1e-12, 1e-9, guess={"ph0": 0.6, "xring.xbias.refa": 0.27})[0]
    assert plain.count(".nodeset") == 1 and "xring.xbias.refb" in plain
    assert ".nodeset v(ph0)=0.6 v(xring.xbias.refa)=0.27\n" in given
    assert given.count(".nodeset") == 1 and "xring.xbias.refb" not in given


def test_tune_seed_hands_the_operating_point_on_within_a_band(tmp_path, monkeypatch):
    # band 26 runs 20 % slow and every other band at the target, so the seed steps once
    given = []

    def run_seed(corner, seed, band, vctrl, folder, step, settle, count, group, slowest, guess):
        given.append((band, guess))
        stretch = 1.2 if band == 26 else 1.0
        edges = [phase * stretch for phase in edge_lists(np.zeros(8), cycles=count + 1)]
        return spacing.cycle_edges(edges, 0.0, count), 400, {"ph0": 0.6 + len(given)}

    monkeypatch.setattr(spacing, "run_seed", run_seed)
    found = spacing.tune_seed(spacing.bench.Corner(), 5, TABLE, 26, 0.3019, tmp_path, guess={"ph0": 0.5})
    assert found[2] != 26 and found[4] == 3
    assert given == [(26, {"ph0": 0.5}), (found[2], None), (found[2], {"ph0": 2.6})]
