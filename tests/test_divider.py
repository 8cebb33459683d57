import numpy as np
import pytest

from nutiq import divider

PERIOD = 1 / 5.5e9


def edges_for(counts, start=2e-9, period=PERIOD):
    return start + period * np.cumsum([0] + list(counts))


def test_count_errors_known_answer():
    counts = divider.expected_intervals((31, 8, 15, 16))
    assert counts == [8, 31, 8, 15, 16]
    assert divider.count_errors(edges_for(counts), PERIOD, counts) == (0, 5)


def test_count_errors_finds_one_wrong_count_and_a_double_period():
    counts = [8, 31, 8, 15, 16]
    wrong = [8, 31, 8, 16, 15]
    assert divider.count_errors(edges_for(wrong), PERIOD, counts) == (2, 5)
    assert divider.count_errors(edges_for(counts, period=2 * PERIOD), PERIOD, counts) == (5, 5)


def test_count_errors_swapped_order():
    counts = [8, 31, 9, 24]
    assert divider.count_errors(edges_for(counts[::-1]), PERIOD, counts) == (4, 4)


def test_count_errors_counts_missing_edges():
    counts = [8, 31, 8, 15, 16]
    assert divider.count_errors(edges_for(counts)[:3], PERIOD, counts) == (3, 5)
    assert divider.count_errors([], PERIOD, counts) == (5, 5)


def test_count_errors_rejects_garbled_input():
    counts = [8, 31, 8]
    edges = edges_for(counts)
    with pytest.raises(divider.DividerError):
        divider.count_errors(edges[::-1], PERIOD, counts)
    garbled = edges.copy()
    garbled[1] = np.nan
    with pytest.raises(divider.DividerError):
        divider.count_errors(garbled, PERIOD, counts)
    with pytest.raises(divider.DividerError):
        divider.count_errors(edges, PERIOD, [])


def test_write_times_follow_expected_edges():
    times = divider.write_times(1e-9, (31, 8), PERIOD, delay=0.95e-9)
    assert times == pytest.approx([1.95e-9, 1.95e-9 + 8 * PERIOD])
    assert len(divider.write_times(1e-9, (31, 8, 9), PERIOD)) == 3


def changes(sequence):
    counts = divider.expected_intervals(sequence)
    return set(zip(counts[:-1], counts[1:]))


def test_decks_cover_every_modulus_and_boundary():
    moduli = set().union(*(set(divider.expected_intervals(deck)) for deck in divider.DECKS))
    assert moduli == set(range(8, 32))
    made = set().union(*(changes(deck) for deck in divider.DECKS))
    assert {(15, 16), (16, 15), (8, 31), (31, 8)} <= made


def test_decks_make_every_change_of_the_whole_sequence():
    whole = [modulus for index, deck in enumerate(divider.DECKS) for modulus in deck[(index > 0):]]
    assert set(zip(whole[:-1], whole[1:])) <= set().union(*(changes(deck) for deck in divider.DECKS))
    assert set(whole) == set(range(8, 32))


def test_main_refuses_no_jobs():
    with pytest.raises(divider.DividerError):
        divider.main(["--jobs", "0"])
