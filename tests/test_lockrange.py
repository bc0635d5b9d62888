"""Lock-range search"""

from pathlib import Path

import pytest

from incilock.lockrange import COARSE_MARGIN, HIGH_FROM_LOW, PREDICTED_LOW, STRETCH, SearchError, search
from incilock.lockrange_bench import EDGE_RESOLUTION

CASES = Path(__file__).parent / "cases"
FREE_RUNNING = 4.35e6

# Stretch steps of 2 % from 3.6 down to 3.2 MHz and from 4.4 up to 4.8 MHz
STRETCH_STEPS = 6 + 5


def quiet(line):
    pass


def lock_map(path):
    """Read a lock map of (low MHz, high MHz, locked) bands."""
    bands = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            low, high, locked = line.split(",")
            bands.append((round(float(low) * 1e6), round(float(high) * 1e6), locked.strip() == "1"))
    return lambda frequency, late=False: any(low <= frequency < high and locked for low, high, locked in bands)


def window(low, high, late_low=None, late_high=None):
    """A core that locks from low to high, and from late_low to late_high when the drive starts late."""
    def locks(frequency, late=False):
        bottom = late_low if late and late_low else low
        top = late_high if late and late_high else high
        return bottom <= frequency <= top
    return locks


def test_plain_window_edges_within_resolution():
    edges = search(window(3.333e6, 4.777e6), FREE_RUNNING, report=quiet)
    print(f"found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz in {len(edges.runs)} runs")
    assert 3.333e6 <= edges.low <= 3.343e6
    assert 4.767e6 <= edges.high <= 4.777e6


def test_hole_inside_the_specification_is_reported():
    edges = search(lock_map(CASES / "lock_map_hole.csv"), FREE_RUNNING, report=quiet)
    print(f"hole at 4.15 to 4.19 MHz: found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz")
    assert 4.14e6 <= edges.high < 4.15e6
    assert 3.42e6 <= edges.low <= 3.43e6


@pytest.mark.parametrize("free_running, low, high", [(3.6e6, 2.7e6, 5.41e6), (4.35e6, 3.05e6, 6.61e6),
                                                     (5.6e6, 3.9e6, 8.5e6)])
def test_edge_beyond_5_mhz_is_found(free_running, low, high):
    edges = search(window(low, high), free_running, report=quiet)
    print(f"f0 {free_running / 1e6:g} MHz, window {low / 1e6:g} to {high / 1e6:g} MHz: "
          f"found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz")
    assert high - 10e3 <= edges.high <= high
    assert low <= edges.low <= low + 10e3


def test_late_start_moves_the_edge_inwards():
    early_only = search(window(3.30e6, 4.6e6), FREE_RUNNING, report=quiet)
    both = search(window(3.30e6, 4.6e6, late_low=3.45e6), FREE_RUNNING, report=quiet)
    print(f"low edge {early_only.low / 1e6:.4f} MHz, with a worse late start {both.low / 1e6:.4f} MHz")
    assert 3.30e6 <= early_only.low <= 3.31e6
    assert 3.45e6 <= both.low <= 3.46e6


def test_late_start_moves_a_bracketed_edge_inwards():
    edges = search(window(3.0e6, 6.6e6, late_high=6.1e6), FREE_RUNNING, report=quiet)
    print(f"high edge 6.6 MHz early, 6.1 MHz late: found {edges.high / 1e6:.4f} MHz")
    assert 6.09e6 <= edges.high <= 6.1e6


@pytest.mark.parametrize("inside", [3e3, 8e3, 18e3])
def test_late_start_failing_just_inside_takes_few_runs(inside):
    high = 5.866e6
    edges = search(window(2.706e6, high, late_high=high - inside), 3.7311e6, report=quiet,
                   coarse=window(2.706e6, high))
    beyond = [run for run in edges.runs if run[0] > 4.4e6]
    print(f"late start's edge {inside / 1e3:g} kHz inside the early one: found {edges.high / 1e6:.4f} MHz "
          f"with {len(beyond)} fine runs beyond 4.4 MHz")
    assert high - inside - 10e3 <= edges.high <= high - inside
    assert len(beyond) <= 7


@pytest.mark.parametrize("side", ["low", "high"])
def test_worse_of_two_orders_counts(side):
    if side == "low":
        worse_late = search(window(3.30e6, 4.6e6, late_low=3.45e6), FREE_RUNNING, report=quiet)
        worse_early = search(window(3.45e6, 4.6e6, late_low=3.30e6), FREE_RUNNING, report=quiet)
        found = worse_late.low, worse_early.low
        print(f"low edge with the late start worse {found[0] / 1e6:.4f} MHz, early worse {found[1] / 1e6:.4f} MHz")
        assert all(3.45e6 <= edge <= 3.46e6 for edge in found)
    else:
        worse_late = search(window(3.30e6, 6.2e6, late_high=5.9e6), FREE_RUNNING, report=quiet)
        worse_early = search(window(3.30e6, 5.9e6, late_high=6.2e6), FREE_RUNNING, report=quiet)
        found = worse_late.high, worse_early.high
        print(f"high edge with the late start worse {found[0] / 1e6:.4f} MHz, early worse {found[1] / 1e6:.4f} MHz")
        assert all(5.89e6 <= edge <= 5.9e6 for edge in found)


def test_no_lock_at_the_centre_is_an_error():
    print("a core that locks from 4.1 MHz only must stop the search")
    with pytest.raises(SearchError, match="does not lock"):
        search(window(4.1e6, 4.5e6), FREE_RUNNING, report=quiet)


def test_window_past_the_guard_is_an_error():
    print("a core still locked at twice f0 has no edge")
    with pytest.raises(SearchError, match="guard"):
        search(window(1e6, 20e6), FREE_RUNNING, report=quiet)


def test_guard_follows_the_free_running_frequency():
    with pytest.raises(SearchError, match="guard, 6 MHz"):
        search(window(2.0e6, 6.5e6), 3.0e6, report=quiet)
    edges = search(window(2.0e6, 6.5e6), 3.6e6, report=quiet)
    print(f"window to 6.5 MHz: an error with f0 3 MHz, found {edges.high / 1e6:.4f} MHz with f0 3.6 MHz")
    assert 6.49e6 <= edges.high <= 6.5e6


def test_core_that_never_fails_is_an_error():
    print("a core that locks everywhere has no edge")
    with pytest.raises(SearchError, match="not found"):
        search(lambda frequency, late=False: True, FREE_RUNNING, report=quiet)


def test_missing_free_running_frequency_is_an_error():
    print("a ring that did not run gives no probes or guards")
    with pytest.raises(SearchError, match="not positive"):
        search(window(3.0e6, 6.0e6), 0.0, report=quiet)


@pytest.mark.parametrize("stretch", [STRETCH, None])
@pytest.mark.parametrize("free_running", [3.55e6, 3.85e6, 4.35e6, 5.0e6])
@pytest.mark.parametrize("skew", [0.9, 1.0, 1.1])
def test_run_count_of_a_plain_window_is_bounded(free_running, skew, stretch):
    low, high = 0.70 * free_running * skew + 3e3, 1.52 * free_running * skew - 7e3
    edges = search(window(low, high), free_running, report=quiet, stretch=stretch)
    full = sum(locked for _, _, locked in edges.runs)
    extra = STRETCH_STEPS if stretch else 0
    print(f"f0 {free_running / 1e6:g} MHz, window {skew:g} times the prediction, stretch {stretch}: "
          f"{len(edges.runs)} runs, {full} of them locked")
    assert len(edges.runs) <= 48 + extra
    assert full <= 36 + extra


@pytest.mark.parametrize("stretch", [STRETCH, None])
@pytest.mark.parametrize("free_running, low_offset, high_offset", [(3.56e6, 60e3, 40e3), (3.73e6, 20e3, -10e3),
                                                                   (3.86e6, -50e3, 50e3), (4.53e6, 10e3, -50e3)])
def test_edges_near_the_prediction_take_few_runs(free_running, low_offset, high_offset, stretch):
    low = round(free_running * PREDICTED_LOW + low_offset, -3)
    offset, slope = HIGH_FROM_LOW
    high = round(free_running * offset + slope * low + high_offset, -3)
    edges = search(window(low, high), free_running, report=quiet, coarse=window(low, high), stretch=stretch)
    beyond = [run for run in edges.runs if not 3.6e6 <= run[0] <= 4.4e6]
    print(f"f0 {free_running / 1e6:g} MHz, edges {low_offset / 1e3:+g} and {high_offset / 1e3:+g} kHz off the "
          f"prediction, stretch {stretch}: {len(beyond)} fine runs beyond the specification")
    assert low <= edges.low <= low + 10e3 and high - 10e3 <= edges.high <= high

    # An edge inside a stretch span reruns the stretch steps within the margin at the fine step
    assert len(beyond) <= (15 if stretch else 12)


def narrow(low, high, by):
    """A coarse core whose window is `by` narrower at each end."""
    return window(low + by, high - by)


def assert_fine_edges(edges):
    """Both starts lock at each edge, and a failure lies 10 kHz or less beyond it, all from fine runs."""
    for edge, sign in ((edges.low, -1), (edges.high, +1)):
        assert (edge, False, True) in edges.runs and (edge, True, True) in edges.runs
        assert any(not locked and 0 < sign * (frequency - edge) <= 10e3 for frequency, _, locked in edges.runs)


@pytest.mark.parametrize("stretch, span, count", [(None, (3.6e6, 4.4e6), 22), (STRETCH, STRETCH, 22 + STRETCH_STEPS)])
@pytest.mark.parametrize("by", [-30e3, 0.0, 50e3])
def test_coarse_runs_serve_only_the_steps(by, stretch, span, count):
    fine = search(window(2.71e6, 5.86e6), 3.73e6, report=quiet, stretch=stretch)
    edges = search(window(2.71e6, 5.86e6), 3.73e6, report=quiet, coarse=narrow(2.71e6, 5.86e6, by), stretch=stretch)
    coarse = sorted({frequency for frequency, _, _ in edges.coarse_runs})
    print(f"coarse window {by / 1e3:+g} kHz narrower, stretch {stretch}: {len(edges.coarse_runs)} coarse runs from "
          f"{coarse[0] / 1e6:g} to {coarse[-1] / 1e6:g} MHz, {len(edges.runs)} fine runs, "
          f"edges {edges.low / 1e6:.4f} and {edges.high / 1e6:.4f} MHz")
    assert (edges.low, edges.high) == (fine.low, fine.high)
    assert all(span[0] <= frequency <= span[1] for frequency in coarse)
    assert coarse[0] == pytest.approx(span[0]) and coarse[-1] == pytest.approx(span[1])
    assert len(edges.coarse_runs) == count and all(locked for _, _, locked in edges.coarse_runs)
    assert all(not span[0] <= frequency <= span[1] for frequency, _, _ in edges.runs)
    assert_fine_edges(edges)


def test_coarse_failure_inside_is_rerun_at_the_fine_step():
    def coarse(frequency, late=False):
        return 2.71e6 <= frequency <= 5.86e6 and frequency not in (3.8e6, 4.2e6)

    edges = search(window(2.71e6, 5.86e6), 3.73e6, report=quiet, coarse=coarse)
    print(f"coarse runs fail at 3.8 and 4.2 MHz: fine reruns {[run for run in edges.runs if 3.6e6 <= run[0] <= 4.4e6]}")
    assert (3.8e6, False, True) in edges.runs and (4.2e6, False, True) in edges.runs
    assert 2.71e6 <= edges.low <= 2.72e6 and 5.85e6 <= edges.high <= 5.86e6


@pytest.mark.parametrize("low, high", [(3.655e6, 5.86e6), (2.71e6, 4.333e6), (3.803e6, 4.217e6)])
def test_coarse_pass_near_an_edge_is_rerun_at_the_fine_step(low, high):
    fine = search(window(low, high), 3.73e6, report=quiet)
    edges = search(window(low, high), 3.73e6, report=quiet, coarse=window(3.3e6, 5.0e6))
    print(f"fine window {low / 1e6:g} to {high / 1e6:g} MHz, coarse 3.3 to 5 MHz: found {edges.low / 1e6:.4f} to "
          f"{edges.high / 1e6:.4f} MHz with {len(edges.runs)} fine runs, {fine.low / 1e6:.4f} to "
          f"{fine.high / 1e6:.4f} MHz without coarse runs")
    assert (edges.low, edges.high) == (fine.low, fine.high)
    assert low <= edges.low <= low + 10e3 and high - 10e3 <= edges.high <= high
    assert len({(frequency, late) for frequency, late, _ in edges.runs}) == len(edges.runs)
    assert_fine_edges(edges)


def test_coarse_passes_within_the_margin_are_rerun():
    edges = search(window(3.42e6, 5.86e6), 3.73e6, report=quiet, coarse=window(3.0e6, 6.0e6))
    rerun = sorted(frequency for frequency, _, _ in edges.runs if 3.6e6 <= frequency <= 4.4e6)
    print(f"edges {edges.low / 1e6:.4f} and {edges.high / 1e6:.4f} MHz, fine reruns inside at {rerun}")
    assert 3.42e6 <= edges.low <= 3.43e6 and 5.85e6 <= edges.high <= 5.86e6
    steps = [3.6e6 + 40e3 * count for count in range(10)]
    assert rerun == [frequency for frequency in steps if frequency - edges.low < COARSE_MARGIN]
    assert len(rerun) < len(steps)


def test_coarse_hole_inside_the_specification_is_reported():
    locks = lock_map(CASES / "lock_map_hole.csv")
    edges = search(locks, FREE_RUNNING, report=quiet, coarse=locks)
    print(f"hole at 4.15 to 4.19 MHz in both: found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz")
    assert 4.14e6 <= edges.high < 4.15e6
    assert 3.42e6 <= edges.low <= 3.43e6


@pytest.mark.parametrize("late_low", [None, 4.01e6])
def test_fine_failure_at_the_centre_is_an_error(late_low):
    low = 3.0e6 if late_low else 4.01e6
    print(f"a core that locks at 4 MHz only with the coarse step ({'late start' if late_low else 'both starts'}) "
          "must stop the search")
    with pytest.raises(SearchError, match="does not lock at 4 MHz"):
        search(window(low, 4.5e6, late_low=late_low), FREE_RUNNING, report=quiet, coarse=window(3.0e6, 5.0e6))


def test_steps_never_exceed_40_khz_inside_the_specification():
    tried = []

    def locks(frequency, late=False):
        tried.append(frequency)
        return 3.0e6 <= frequency <= 5.0e6

    search(locks, FREE_RUNNING, report=quiet)
    inside = sorted({frequency for frequency in tried if 3.6e6 <= frequency <= 4.4e6})
    gaps = [high - low for low, high in zip(inside, inside[1:])]
    print(f"{len(inside)} frequencies inside the specification, widest step {max(gaps) / 1e3:.0f} kHz")
    assert max(gaps) <= 40e3 + 1
    assert inside[0] == pytest.approx(3.6e6) and inside[-1] == pytest.approx(4.4e6)


def test_steps_inside_the_specification_run_coarse_and_locked():
    tried = []

    def coarse(frequency, late=False):
        tried.append(frequency)
        return 3.0e6 <= frequency <= 5.0e6

    edges = search(window(3.0e6, 5.0e6), FREE_RUNNING, report=quiet, coarse=coarse)
    inside = sorted({frequency for frequency in tried if 3.6e6 <= frequency <= 4.4e6})
    gaps = [high - low for low, high in zip(inside, inside[1:])]
    print(f"{len(inside)} coarse frequencies, widest step {max(gaps) / 1e3:.0f} kHz")
    assert max(gaps) <= 40e3 + 1
    assert inside[0] == pytest.approx(3.6e6) and inside[-1] == pytest.approx(4.4e6)
    assert all(locked for _, _, locked in edges.coarse_runs)
    assert (4.0e6, True, True) in edges.coarse_runs


@pytest.mark.parametrize("coarse", [False, True])
@pytest.mark.parametrize("side", ["low", "high"])
def test_hole_in_a_stretch_span_is_found(side, coarse):
    locks = lock_map(CASES / f"lock_map_stretch_hole_{side}.csv")
    edges = search(locks, FREE_RUNNING, report=quiet, coarse=locks if coarse else None)
    print(f"hole {'3.35 to 3.45' if side == 'low' else '4.55 to 4.65'} MHz, {'coarse and fine' if coarse else 'fine'} "
          f"runs: found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz")
    if side == "low":
        assert 3.45e6 <= edges.low <= 3.46e6
        assert 5.59e6 <= edges.high < 5.6e6
    else:
        assert 2.9e6 <= edges.low <= 2.91e6
        assert 4.54e6 <= edges.high < 4.55e6
    assert_fine_edges(edges)


@pytest.mark.parametrize("side", ["low", "high"])
def test_hole_in_a_stretch_span_is_passed_over_without_stretch_steps(side):
    locks = lock_map(CASES / f"lock_map_stretch_hole_{side}.csv")
    edges = search(locks, FREE_RUNNING, report=quiet, coarse=locks, stretch=None)
    beyond = sorted({frequency for frequency, _, _ in edges.runs + edges.coarse_runs
                     if not 3.6e6 <= frequency <= 4.4e6})
    print(f"stretch steps off, hole on the {side} side: found {edges.low / 1e6:.4f} to {edges.high / 1e6:.4f} MHz, "
          f"runs beyond the specification at {[round(frequency / 1e6, 3) for frequency in beyond]}")
    if side == "low":
        assert 2.6e6 <= edges.low <= 2.61e6
    else:
        assert 6.19e6 <= edges.high < 6.2e6
    assert len(edges.coarse_runs) == 22


@pytest.mark.parametrize("coarse", [False, True])
def test_steps_never_exceed_2_percent_in_the_stretch_spans(coarse):
    tried = []

    def locks(frequency, late=False):
        tried.append(frequency)
        return 2.5e6 <= frequency <= 6.5e6

    def fine(frequency, late=False):
        return 2.5e6 <= frequency <= 6.5e6

    if coarse:
        search(fine, FREE_RUNNING, report=quiet, coarse=locks)
    else:
        search(locks, FREE_RUNNING, report=quiet)
    for low_end, high_end in ((STRETCH[0], 3.6e6), (4.4e6, STRETCH[1])):
        span = sorted({frequency for frequency in tried if low_end <= frequency <= high_end})
        shares = [(high - low) / low for low, high in zip(span, span[1:])]
        print(f"{len(span)} frequencies from {low_end / 1e6:g} to {high_end / 1e6:g} MHz, widest step "
              f"{max(shares) * 100:.2f} %")
        assert span[0] == pytest.approx(low_end) and span[-1] == pytest.approx(high_end)
        assert max(shares) <= 0.02 + 1e-9
        assert len(span) >= 5


@pytest.mark.parametrize("settings", [{"stretch": (3.7e6, 4.8e6)}, {"stretch": (3.2e6, 4.2e6)},
                                      {"stretch_share": 0.03}, {"stretch_share": 0.0}])
def test_stretch_settings_out_of_bounds_are_refused(settings):
    print(f"settings {settings} must be refused")
    with pytest.raises(ValueError):
        search(window(3.0e6, 6.0e6), FREE_RUNNING, report=quiet, **settings)


@pytest.mark.parametrize("free_running, low_offset, high_offset", [(3.56e6, 60e3, 40e3), (3.73e6, 20e3, -10e3),
                                                                   (3.86e6, -50e3, 50e3), (4.53e6, 10e3, -50e3)])
def test_edges_at_the_bench_resolution(free_running, low_offset, high_offset):
    low = round(free_running * PREDICTED_LOW + low_offset, -3)
    offset, slope = HIGH_FROM_LOW
    high = round(free_running * offset + slope * low + high_offset, -3)
    settings = dict(report=quiet, coarse=window(low, high), stretch=None)
    fine = search(window(low, high), free_running, **settings)
    edges = search(window(low, high), free_running, resolution=EDGE_RESOLUTION, bracket_step=EDGE_RESOLUTION,
                   **settings)
    print(f"f0 {free_running / 1e6:g} MHz: {len(edges.runs)} fine runs at {EDGE_RESOLUTION / 1e3:g} kHz, "
          f"{len(fine.runs)} at 10 kHz, edges {edges.low / 1e6:.4f} and {edges.high / 1e6:.4f} MHz")
    assert low <= edges.low <= low + EDGE_RESOLUTION and high - EDGE_RESOLUTION <= edges.high <= high
    for edge, sign in ((edges.low, -1), (edges.high, +1)):
        assert (edge, False, True) in edges.runs and (edge, True, True) in edges.runs
        assert any(not locked and 0 < sign * (frequency - edge) <= EDGE_RESOLUTION
                   for frequency, _, locked in edges.runs)
    assert len(edges.runs) < len(fine.runs)
