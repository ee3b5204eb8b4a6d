"""Tests of the model's PHOK"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.edges import PhaseWindow  # noqa: E402

NS = 1e-9
RESET = 0.25 * NS
TRIP = 1.0 * NS


def window():
    return PhaseWindow(RESET, TRIP)


def test_reference_leading_known_answer():
    phok = window()
    # UP 0.5 + 0.25 ns: high, as it was
    assert phok.feed([10 * NS], [10.5 * NS], 11 * NS) == []
    # UP 0.9 + 0.25 ns: low once the reset ends
    assert phok.feed([20 * NS], [20.9 * NS], 22 * NS) == [(pytest.approx(21.15 * NS), False)]
    assert phok.level is False


def test_divided_leading_known_answer():
    phok = window()
    # DN 0.9 + 0.25 ns: low; then DN 0.2 + 0.25 ns: high again
    assert phok.feed([10.9 * NS], [10 * NS], 12 * NS) == [(pytest.approx(11.15 * NS), False)]
    assert phok.feed([20.2 * NS], [20 * NS], 21 * NS) == [(pytest.approx(20.45 * NS), True)]


@pytest.mark.parametrize("lead", [0.7, 0.8])
def test_the_longer_of_up_and_down_counts_in_both_orders(lead):
    # 0.7 + 0.25 ns stays high, 0.8 + 0.25 ns falls, whichever edge leads
    for ref, div in ((10 * NS, 10 * NS + lead * NS), (10 * NS + lead * NS, 10 * NS)):
        phok = window()
        changes = phok.feed([ref], [div], 12 * NS)
        assert phok.level is (lead < 0.75), (ref, div, changes)


def test_level_held_until_the_next_reset_ends():
    phok = window()
    phok.feed([10 * NS], [11 * NS], 12 * NS)
    assert phok.level is False
    # a reference edge alone keeps it low, however long
    assert phok.feed([20 * NS], [], 29 * NS) == []
    assert phok.level is False
    # the next reference edge finds UP high already, and the divided edge ends a 10.55 ns UP
    assert phok.feed([30 * NS], [30.3 * NS], 31 * NS) == []
    assert phok.level is False


def test_a_reset_past_the_chunk_ends_in_the_next():
    phok = window()
    assert phok.feed([10 * NS], [10.9 * NS], 11.0 * NS) == []
    assert phok.feed([], [], 11.2 * NS) == [(pytest.approx(11.15 * NS), False)]


def test_an_edge_during_the_reset_is_lost():
    phok = window()
    # the second divided edge lands inside the reset; kept, it would make the next UP 10 ns long
    phok.feed([10 * NS], [10.1 * NS, 10.2 * NS], 11 * NS)
    assert phok.feed([20 * NS], [20.1 * NS], 21 * NS) == []
    assert phok.level is True


@pytest.mark.parametrize("references, divided, end", [
    ([float("nan")], [], 11 * NS),
    (["10e-9"], [], 11 * NS),
    ([True], [], 11 * NS),
    ([12 * NS], [], 11 * NS),
    ([5 * NS], [], 11 * NS),
])
def test_garbled_or_misplaced_edges_fail(references, divided, end):
    phok = window()
    phok.feed([6 * NS], [6.1 * NS], 10 * NS)
    with pytest.raises(ValueError):
        phok.feed(references, divided, end)


@pytest.mark.parametrize("reset, trip", [(0.0, TRIP), (-RESET, TRIP), (RESET, math.inf), (True, TRIP),
                                         ("0.25e-9", TRIP), (RESET, None)])
def test_bad_times_fail(reset, trip):
    with pytest.raises(ValueError):
        PhaseWindow(reset, trip)
