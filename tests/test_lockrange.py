"""Lock-range search"""

from pathlib import Path

import pytest

from incilock.lockrange import SearchError, search

CASES = Path(__file__).parent / "cases"


def lock_map(path):
    """Read a lock map of (low MHz, high MHz, locked) bands."""
    bands = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            low, high, locked = line.split(",")
            bands.append((round(float(low) * 1e6), round(float(high) * 1e6), locked.strip() == "1"))
    return lambda frequency, late=False: any(low <= frequency < high and locked for low, high, locked in bands)


def window(low, high, late_low=None):
    """A core that locks from low to high, and from late_low upwards when the drive starts late."""
    def locks(frequency, late=False):
        bottom = late_low if late and late_low else low
        return bottom <= frequency <= high
    return locks


def test_plain_window_edges_within_resolution():
    edges = search(window(3.333e6, 4.777e6), report=lambda line: None)
    print(f"found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz in {len(edges.runs)} runs")
    assert 3.333e6 <= edges.low <= 3.343e6
    assert 4.767e6 <= edges.high <= 4.777e6


def test_hole_inside_the_specification_is_reported():
    edges = search(lock_map(CASES / "lock_map_hole.csv"), report=lambda line: None)
    print(f"found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz")
    assert 4.14e6 <= edges.high < 4.15e6
    assert 3.42e6 <= edges.low <= 3.43e6


def test_edge_beyond_the_coarse_range_is_still_found():
    edges = search(window(2.7e6, 5.41e6), report=lambda line: None)
    assert 5.40e6 <= edges.high <= 5.41e6
    assert 2.70e6 <= edges.low <= 2.71e6


def test_late_start_moves_the_edge_inwards():
    early_only = search(window(3.30e6, 4.6e6), report=lambda line: None)
    both = search(window(3.30e6, 4.6e6, late_low=3.45e6), report=lambda line: None)
    print(f"low edge {early_only.low / 1e6:.4f} MHz, with a worse late start {both.low / 1e6:.4f} MHz")
    assert 3.30e6 <= early_only.low <= 3.31e6
    assert 3.45e6 <= both.low <= 3.46e6


def test_worse_of_two_orders_counts():
    worse_late = search(window(3.30e6, 4.6e6, late_low=3.45e6), report=lambda line: None)
    worse_early = search(window(3.45e6, 4.6e6, late_low=3.30e6), report=lambda line: None)
    assert abs(worse_late.low - worse_early.low) <= 10e3
    assert worse_early.low >= 3.45e6


def test_no_lock_at_the_centre_is_an_error():
    with pytest.raises(SearchError, match="does not lock"):
        search(window(4.1e6, 4.5e6), report=lambda line: None)


def test_window_past_the_guard_is_an_error():
    with pytest.raises(SearchError, match="guard"):
        search(window(1e6, 20e6), report=lambda line: None)


def test_steps_never_exceed_40_khz_inside_the_specification():
    tried = []

    def locks(frequency, late=False):
        tried.append(frequency)
        return 3.0e6 <= frequency <= 5.0e6

    search(locks, report=lambda line: None)
    inside = sorted({frequency for frequency in tried if 3.6e6 <= frequency <= 4.4e6})
    gaps = [high - low for low, high in zip(inside, inside[1:])]
    assert max(gaps) <= 40e3 + 1
    assert inside[0] == pytest.approx(3.6e6) and inside[-1] == pytest.approx(4.4e6)
