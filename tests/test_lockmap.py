"""Lock map"""

import random
from pathlib import Path

import pytest

from incilock.lockmap import FIELDS, MapError, Point, grid, holes, read_record, write_record

CASES = Path(__file__).parent / "cases"


def points(*results):
    """Points 1 MHz apart from 2 MHz, each a coarse lock (1) or a failure at both steps (0)."""
    return [Point(2e6 + 1e6 * index, bool(locked), None if locked else False) for index, locked in enumerate(results)]


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_holes_between_locking_points_are_found_in_any_order(order):
    listed = points(0, 1, 1, 0, 0, 1, 0, 1, 0, 0)
    if order == "falling":
        listed.reverse()
    elif order == "shuffled":
        random.Random(7).shuffle(listed)
    found = holes(listed)
    print(f"{order}: holes {found}")
    assert found == [(5e6, 6e6), (8e6, 8e6)]


def test_failures_at_the_ends_are_not_holes():
    found = holes(points(0, 0, 1, 1, 1, 0, 0))
    print(f"failures only outside the locking span: holes {found}")
    assert found == []
    assert holes(points(0, 0, 0)) == []


def test_coarse_failure_that_locks_at_the_fine_step_is_no_hole():
    listed = [Point(2e6, True), Point(3e6, False, True), Point(4e6, True), Point(5e6, False, False)]
    print(f"coarse failure at 3 MHz, fine lock: holes {holes(listed)}")
    assert holes(listed) == []
    assert holes([Point(2e6, True), Point(3e6, True, False), Point(4e6, True)]) == [(3e6, 3e6)]


def test_record_with_a_hole_is_read():
    listed = read_record(CASES / "lockmap_hole.csv")
    found = holes(listed)
    print(f"{len(listed)} points, holes {[(round(first / 1e6, 6), round(last / 1e6, 6)) for first, last in found]}")
    assert len(listed) == 11
    assert found == [(pytest.approx(2.814324e6), pytest.approx(2.870610e6))]
    assert Point(pytest.approx(2.986583e6), False, True) in listed


def test_record_survives_writing_and_reading(tmp_path):
    listed = read_record(CASES / "lockmap_hole.csv")
    random.Random(3).shuffle(listed)
    write_record(tmp_path / "lockmap.csv", listed)
    again = read_record(tmp_path / "lockmap.csv")
    print(f"rewritten record: {len(again)} points, holes {holes(again)}")
    assert holes(again) == holes(listed)
    assert [point.frequency for point in again] == sorted(point.frequency for point in again)


@pytest.mark.parametrize("name", ["empty_record.txt", "garbled_record.txt", "lockmap_garbled.csv",
                                  "lockmap_no_rerun.csv", "no_such_record.csv"])
def test_empty_or_garbled_record_is_an_error(name):
    print(f"{name} must not give a map")
    with pytest.raises(MapError):
        read_record(CASES / name)


@pytest.mark.parametrize("row", ["2.7,1,,0", "2.7,0,1,0", "nan,1,,1", "2.7,1,1", "2.6,1,,1"])
def test_inconsistent_row_is_an_error(tmp_path, row):
    path = tmp_path / "lockmap.csv"
    path.write_text(",".join(FIELDS) + "\n2.6,1,,1\n2.65,1,,1\n" + row + "\n")
    print(f"row {row!r} must not be read")
    with pytest.raises(MapError):
        read_record(path)


@pytest.mark.parametrize("free_running", [3.1e6, 3.7317e6, 4.53e6])
def test_grid_steps_2_percent_across_the_span(free_running):
    frequencies = grid(free_running)
    shares = [high / low - 1 for low, high in zip(frequencies, frequencies[1:])]
    print(f"f0 {free_running / 1e6:g} MHz: {len(frequencies)} points from {frequencies[0] / 1e6:.4f} to "
          f"{frequencies[-1] / 1e6:.4f} MHz")
    assert frequencies[0] <= 0.65 * free_running < frequencies[1]
    assert frequencies[-2] < 1.7 * free_running <= frequencies[-1]
    assert all(0.0199 < share <= 0.02 + 1e-6 for share in shares)
    assert 4e6 in frequencies


def test_grid_without_a_free_running_frequency_is_an_error():
    print("a ring that did not run gives no grid")
    with pytest.raises(MapError, match="not positive"):
        grid(0.0)
