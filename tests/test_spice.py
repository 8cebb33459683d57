import pytest

from nutiq import spice

HERE = __import__("pathlib").Path(__file__).parent


def test_read_values_finds_each_name():
    text = "foo = 1.5e-3\nbar =  -2\nfoo = 2.5e-3\n"
    assert spice.read_values(text, ["foo", "bar"]) == {"foo": 2.5e-3, "bar": -2.0}
    with pytest.raises(spice.SpiceError):
        spice.read_values(text, ["baz"])


def test_read_wrdata_good_and_garbled(tmp_path):
    good = HERE / "cases" / "wrdata_two_vectors.txt"
    data = spice.read_wrdata(good)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(0.35)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(HERE / "cases" / "wrdata_garbled.txt")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "missing.txt")


def test_run_fails_on_a_broken_deck(tmp_path):
    deck = (
        "* divider that cannot converge\n"
        "v1 a 0 pulse(0 1 0 1p 1p 1n 2n)\n"
        "b1 b 0 v = 1/(v(a)-0.5)\n"
        "r1 b 0 1k\n"
        ".tran 1p 5n\n.end\n"
    )
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "bad")


def test_run_passes_a_clean_deck(tmp_path):
    deck = (
        "* resistor divider\n"
        "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
        ".control\nop\nprint v(b)\n.endc\n.end\n"
    )
    text = spice.run(deck, tmp_path, "good")
    assert spice.read_values(text, ["v(b)"])["v(b)"] == pytest.approx(0.75)


def test_run_reads_the_log_when_ngspice_exits_zero(tmp_path):
    deck = (
        "* run that reports an error and still exits 0\n"
        "v1 a 0 1\nr1 a 0 1k\n"
        ".control\nop\necho Error: timestep too small\n.endc\n.end\n"
    )
    with pytest.raises(spice.SpiceError, match="timestep too small"):
        spice.run(deck, tmp_path, "quiet")


def test_stop_time_lies_off_the_lattice():
    for stop, step in ((1.6026e-8, 2e-12), (1.7301e-8, 2e-12), (4.3252e-8, 4e-12), (2e-9, 1e-12)):
        moved = spice.stop_time(stop, step)
        assert stop < moved < stop + 1.5 * step
        assert min(moved % 1e-13, 1e-13 - moved % 1e-13) > 1e-15
    with pytest.raises(spice.SpiceError):
        spice.stop_time(0.0, 1e-12)
