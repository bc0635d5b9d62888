"""Phase-domain injection model"""

import math
import random
from pathlib import Path

import numpy as np
import pytest

from incilock import model_bench
from incilock.model import (ModelError, PhaseResponse, fixed_point, free_phase_noise_dbc, injection_phase_noise_dbc,
                            lock_edges, lock_time, locked_phase_noise_dbc, locks, period_jitter, phase_errors,
                            power_sum_dbc)
from incilock.model_bench import window_figures

CASES = Path(__file__).parent / "cases"
F0 = 3.73e6
TOP, BOTTOM = 0.35, -0.52


def sawtooth(jump=0.3, top=TOP, bottom=BOTTOM, side=0.001):
    """Falls linearly from top just after the jump to bottom just before it, sampled at 16 phases and both sides."""
    phases = sorted({index / 16 for index in range(16)} | {(jump - side) % 1.0, jump % 1.0})
    return PhaseResponse.from_pairs((phase, top - (top - bottom) * ((phase - jump) % 1.0)) for phase in phases)


def within_width(found, expected, low, high, share=0.01):
    return abs(found - expected) <= share * (high - low)


@pytest.mark.parametrize("jump", [0.0, 0.3, 0.98])
def test_sawtooth_edges_match_the_analytic_edges(jump):
    low, high = F0 / (1 - BOTTOM), F0 / (1 - TOP)
    found = lock_edges(F0, sawtooth(jump))
    print(f"jump at {jump}: {found[0] / 1e6:.4f} to {found[1] / 1e6:.4f} MHz, "
          f"analytic {low / 1e6:.4f} to {high / 1e6:.4f} MHz")
    assert within_width(found[0], low, low, high)
    assert within_width(found[1], high, low, high)


def test_stage3_trip_is_read_unwrapped():
    response = PhaseResponse.from_csv(CASES / "model_stage3_trip.csv")
    low, high = lock_edges(F0, response)
    print(f"stage 3 trip, -0.52 to +0.35: {low / F0:.4f} to {high / F0:.4f} f0")
    assert within_width(high, F0 / 0.65, low, high)
    assert within_width(low, F0 / 1.52, low, high)
    assert abs(high - F0 / 0.52) > 0.3 * F0


def test_fixed_point_sits_on_the_falling_branch():
    phase, contraction = fixed_point(F0, 4e6, sawtooth(0.3))
    expected = 0.3 + (TOP - (1 - F0 / 4e6)) / (TOP - BOTTOM)
    print(f"4 MHz: phi* {phase:.4f} cycle, lambda {contraction:.3f}")
    assert phase == pytest.approx(expected, abs=1e-9)
    assert contraction == pytest.approx(1 - (TOP - BOTTOM), abs=1e-9)


@pytest.mark.parametrize("slope, error, tolerance", [(0.5, 0.4, 0.01), (0.5, -0.25, 0.001), (1.5, 0.3, 0.01),
                                                     (1.5, -0.4, 0.01)])
def test_linear_response_locks_in_the_closed_form_count(slope, error, tolerance):
    # Delta = -slope (phi - 0.5), so r = 0.1 holds phi* = 0.5 - 0.1 / slope and the error shrinks by 1 - slope
    response = sawtooth(jump=0.0, top=slope / 2, bottom=-slope / 2)
    f_inj = F0 / 0.9
    locked = 0.5 - 0.1 / slope
    acquisition = lock_time(F0, f_inj, response, locked + error, tolerance=tolerance)
    expected = math.ceil(math.log(tolerance / abs(error)) / math.log(abs(1 - slope)))
    print(f"slope {slope}, start error {error}, tolerance {tolerance}: {acquisition.pulses} pulses, "
          f"closed form {expected}")
    assert acquisition.pulses == expected
    assert acquisition.time == pytest.approx(expected / f_inj)
    assert acquisition.slips == 0
    assert acquisition.phase == pytest.approx(locked)


@pytest.mark.parametrize("start, slips", [(0.25, 1), (0.35, 0)])
def test_start_before_the_jump_slips_a_cycle(start, slips):
    acquisition = lock_time(F0, F0, sawtooth(0.3), start)
    print(f"start {start}: {acquisition.pulses} pulses, {acquisition.slips} slipped")
    assert acquisition.slips == slips
    assert acquisition.pulses == 2


def test_every_start_locks_inside_the_range():
    response = PhaseResponse.from_csv(CASES / "model_stage3_trip.csv")
    low, high = lock_edges(F0, response)
    longest = 0
    for f_inj in np.linspace(low * 1.02, high * 0.999, 7):
        for start in np.arange(16) / 16:
            longest = max(longest, lock_time(F0, f_inj, response, start).pulses)
    print(f"112 starts locked, the longest in {longest} pulses")
    assert longest < 100


def test_start_near_the_low_edge_can_settle_off_the_1_to_1_lock():
    # Close to the low edge a second orbit crosses the jump on every other pulse and slips a cycle each time
    response = PhaseResponse.from_csv(CASES / "model_stage3_trip.csv")
    f_inj = F0 / (1 - BOTTOM) * 1.001
    print(f"{f_inj / 1e6:.4f} MHz: phase 0.1 locks 1:1, phase 0 slips on and on")
    assert lock_time(F0, f_inj, response, 0.1).pulses < 10
    with pytest.raises(ModelError, match="no 1:1 lock within 1000 pulses"):
        lock_time(F0, f_inj, response, 0.0, limit=1000)


def test_lock_on_the_high_edge_is_held_over_the_run():
    # phi* sits on the top of the jump, so only the run of 1000 pulses shows that the phase stays
    response = PhaseResponse.from_csv(CASES / "model_stage3_trip.csv")
    f_inj = F0 / (1 - TOP)
    acquisition = lock_time(F0, f_inj, response, 0.7, limit=1000)
    print(f"high edge {f_inj / 1e6:.4f} MHz: {acquisition}")
    assert acquisition.pulses == 2
    assert acquisition.phase == pytest.approx(0.655)


@pytest.mark.parametrize("f_inj", [2 * F0, F0 / 2])
def test_no_lock_outside_the_range_is_an_error(f_inj):
    print(f"{f_inj / 1e6:g} MHz lies outside the range")
    response = sawtooth(0.3)
    with pytest.raises(ModelError, match="no 1:1 lock"):
        fixed_point(F0, f_inj, response)
    with pytest.raises(ModelError, match="no 1:1 lock"):
        lock_time(F0, f_inj, response, 0.5)
    with pytest.raises(ModelError, match="no 1:1 lock"):
        locked_phase_noise_dbc(1e3, F0, f_inj, response, lambda f: 1e-13)


def test_order_of_the_phases_does_not_matter():
    response = PhaseResponse.from_csv(CASES / "model_stage3_trip.csv")
    pairs = list(zip(response.phase, response.shift))
    shuffled = pairs[:]
    random.Random(7).shuffle(shuffled)
    edges = [lock_edges(F0, PhaseResponse.from_pairs(order)) for order in (pairs, pairs[::-1], shuffled)]
    print(f"edges from three orders: {edges[0][0] / 1e6:.4f} to {edges[0][1] / 1e6:.4f} MHz")
    assert PhaseResponse.from_pairs(pairs[::-1]) == response
    assert edges[0] == edges[1] == edges[2]


BASE = [(0.0, 0.1), (0.25, -0.05), (0.5, -0.2), (0.75, 0.3)]


@pytest.mark.parametrize("pairs, message", [
    (BASE[:3], "at least 4"),
    (BASE + [(1.0, 0.1)], "outside"),
    (BASE + [(-0.1, 0.1)], "outside"),
    (BASE + [(0.5, -0.1)], "twice"),
    (BASE + [(0.6, float("nan"))], "NaN"),
    (BASE + [(float("inf"), 0.1)], "NaN"),
    (BASE + [(0.6, 1.0)], "cycle or more"),
    (BASE + [(0.6, -1.2)], "cycle or more"),
    (BASE + [(0.6, "x")], "not a number"),
    (BASE + [(0.6, 0.1, 0.2)], "pair"),
])
def test_garbled_samples_are_an_error(pairs, message):
    print(f"expect {message!r}")
    with pytest.raises(ModelError, match=message):
        PhaseResponse.from_pairs(pairs)


@pytest.mark.parametrize("name, message", [
    ("model_garbled.csv", "unreadable"),
    ("model_wrong_header.csv", "header"),
    ("model_empty.csv", "empty"),
    ("model_extra_cell.csv", "3 cells"),
    ("model_missing.csv", "can't be read"),
])
def test_garbled_file_is_an_error(name, message):
    print(f"{name}: expect {message!r}")
    with pytest.raises(ModelError, match=message):
        PhaseResponse.from_csv(CASES / name)


@pytest.mark.parametrize("call", [
    lambda response: lock_edges(0.0, response),
    lambda response: lock_edges(-F0, response),
    lambda response: lock_edges(float("nan"), response),
    lambda response: fixed_point(F0, 0.0, response),
    lambda response: lock_time(F0, -4e6, response, 0.5),
    lambda response: free_phase_noise_dbc(1e3, 0.0, lambda f: 1e-13),
    lambda response: period_jitter(1e-13, -F0),
])
def test_non_positive_frequency_is_an_error(call):
    print("a frequency of zero, below zero or NaN")
    with pytest.raises(ModelError, match="positive"):
        call(sawtooth(0.3))


def test_period_two_orbit_across_a_steep_fall_counts_as_lock():
    # The fall from 0.2 to -0.2 has slope -8, so no fixed point there holds, but the phase can
    # alternate between the flatter pieces on each side with no slip
    response = PhaseResponse.from_pairs([(0.0, 0.4), (0.25, 0.3), (0.5, 0.2), (0.55, -0.2), (0.75, -0.3)])
    print("r = 0 lies on the steep fall and still locks in a period-two orbit")
    assert locks(F0, F0, response)
    errors = phase_errors(F0, F0, response, 0.1, 200)[100:]
    assert np.ptp(errors) < 0.5
    assert abs(errors[-1] - errors[-2]) > 0.05
    with pytest.raises(ModelError, match="no 1:1 lock"):
        fixed_point(F0, F0, response)
    assert fixed_point(F0, F0 / 0.7, response)[0] == pytest.approx(0.25)


def test_locked_noise_approaches_the_closed_form():
    level = 1e-13
    response = sawtooth(0.3)
    _, contraction = fixed_point(F0, 4e6, response)
    for offset in (1e3, 1e2):
        closed = 10 * math.log10((F0 / offset) ** 2 * level * (2 * math.pi * offset / 4e6) ** 2
                                 / (1 - contraction) ** 2 / 2 / 4)
        found = locked_phase_noise_dbc(offset, F0, 4e6, response, lambda f: level)
        print(f"{offset:g} Hz: {found:.4f} dBc/Hz, closed form {closed:.4f} dBc/Hz")
        assert found == pytest.approx(closed, abs=1e-3)


def test_locked_noise_lies_under_the_free_running_noise():
    offsets = np.logspace(2, 5, 13)
    locked = locked_phase_noise_dbc(offsets, F0, 4e6, sawtooth(0.3), [(1.0, 1e-13), (1e7, 1e-13)])
    free = free_phase_noise_dbc(offsets, F0, lambda f: 1e-13)
    print(f"at 100 kHz: locked {locked[-1]:.1f}, free {free[-1]:.1f} dBc/Hz")
    assert np.all(locked < free)
    assert free[0] == pytest.approx(10 * math.log10((F0 / 1e2) ** 2 * 1e-13 / 8))


def test_table_is_interpolated_log_log():
    table = [(1e3, 1e-10), (1e5, 1e-14)]
    found = free_phase_noise_dbc(1e4, F0, table)
    print(f"1/f^2 table at 10 kHz: {found:.2f} dBc/Hz")
    assert found == pytest.approx(10 * math.log10((F0 / 1e4) ** 2 * 1e-12 / 8))
    with pytest.raises(ModelError, match="outside"):
        free_phase_noise_dbc(1e6, F0, table)


@pytest.mark.parametrize("call, message", [
    (lambda response: locked_phase_noise_dbc(2.5e6, F0, 4e6, response, lambda f: 1e-13), "f_inj / 2"),
    (lambda response: free_phase_noise_dbc(1e3, F0, lambda f: -1e-13), "S_y"),
    (lambda response: free_phase_noise_dbc(-1e3, F0, lambda f: 1e-13), "offsets"),
    (lambda response: free_phase_noise_dbc(1e3, F0, [(1e3, 1e-13)]), "table"),
    (lambda response: period_jitter(0.0, F0), "S_y"),
])
def test_bad_noise_input_is_an_error(call, message):
    print(f"expect {message!r}")
    with pytest.raises(ModelError, match=message):
        call(sawtooth(0.3))


def test_period_jitter_of_white_frequency_noise():
    sigma = period_jitter(1e-13, F0)
    print(f"S_y 1e-13 /Hz at {F0 / 1e6:g} MHz: {sigma * 1e12:.2f} ps a ring cycle")
    assert sigma == pytest.approx(math.sqrt(1e-13 / F0 / 2))


def test_extracted_response_gives_the_transistor_edges():
    # Phase response measured by the model bench at tt on the extracted core (f0 3.7228 MHz), whose
    # lock-range search found 2.706 and 5.858 MHz. The fall right after the jump is steeper than
    # -2, so the high edge comes from period-two orbits beyond the last stable fixed point.
    response = PhaseResponse.from_csv(CASES / "model_extracted_tt.csv")
    f0, low, high = 3.7228e6, 2.706e6, 5.858e6
    found = lock_edges(f0, response)
    print(f"extracted tt response: {found[0] / 1e6:.4f} to {found[1] / 1e6:.4f} MHz, transistors "
          f"{low / 1e6:.3f} to {high / 1e6:.3f} MHz")
    assert within_width(found[0], low, low, high, share=0.1)
    assert within_width(found[1], high, low, high, share=0.1)
    stable = max(first for start, stop, first, last in response.pieces() if -2 < (last - first) / (stop - start) < 0
                 and first < 0.5)
    assert found[1] > f0 / (1 - stable)


def test_window_figures_scale_and_order():
    figures = window_figures(1 / 3.7228e6, 2.706e6, 5.858e6)
    print(f"window figures: {figures}")
    assert figures == {"f0_mhz": "3.7228", "t0_ns": "44.769", "model_low_mhz": "2.7060", "model_high_mhz": "5.8580"}


@pytest.mark.parametrize("period, low, high", [(0.0, 2.7e6, 5.9e6), (2.7e-7, 5.9e6, 2.7e6), (2.7e-7, 0.0, 5.9e6),
                                               (2.7e-7, float("nan"), 5.9e6)])
def test_window_without_width_is_an_error(period, low, high):
    print(f"period {period:g} s, edges {low:g} and {high:g} Hz")
    with pytest.raises(ModelError, match="no window"):
        window_figures(period, low, high)


@pytest.mark.parametrize("argv", [[], ["--window-only"]])
def test_bench_outside_signoff_is_an_error(argv, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    print(f"model bench {argv} with no signoff environment")
    with pytest.raises(SystemExit, match="SIGNOFF_"):
        model_bench.main(argv)


def test_injection_jitter_passes_at_low_offsets():
    response = sawtooth(0.3)
    sigma = 100e-12
    closed = 10 * math.log10(2 * (2 * math.pi * 4e6 * sigma) ** 2 / 4e6 / 2 / 4)
    found = injection_phase_noise_dbc(10.0, F0, 4e6, response, sigma)
    doubled = injection_phase_noise_dbc(10.0, F0, 4e6, response, 2 * sigma)
    print(f"100 ps a pulse: {found:.3f} dBc/Hz at 10 Hz, closed form {closed:.3f}, 200 ps {doubled:.3f}")
    assert found == pytest.approx(closed, abs=1e-3)
    assert doubled - found == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_injection_jitter_is_filtered_near_half_the_tone():
    response = sawtooth(0.3)
    _, contraction = fixed_point(F0, 4e6, response)
    low, high = injection_phase_noise_dbc(np.array([1e3, 2e6]), F0, 4e6, response, 100e-12)
    expected = 10 * math.log10((1 - contraction) ** 2 / ((1 - contraction) ** 2 + 4 * contraction))
    print(f"lambda {contraction:.3f}: {low:.2f} dBc/Hz at 1 kHz, {high:.2f} at 2 MHz")
    assert high - low == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("jitter, message", [(0.0, "edge jitter"), (float("nan"), "edge jitter"),
                                             ("fast", "edge jitter")])
def test_bad_injection_jitter_is_an_error(jitter, message):
    with pytest.raises(ModelError, match=message):
        injection_phase_noise_dbc(1e4, F0, 4e6, sawtooth(0.3), jitter)
    with pytest.raises(ModelError, match="f_inj / 2"):
        injection_phase_noise_dbc(2.5e6, F0, 4e6, sawtooth(0.3), 1e-10)


def test_power_sum_of_levels():
    assert power_sum_dbc(-100.0, -100.0) == pytest.approx(-100 + 10 * math.log10(2))
    assert power_sum_dbc(-120.0, -100.0) == pytest.approx(power_sum_dbc(-100.0, -120.0))
    assert -100.0 < power_sum_dbc(-120.0, -100.0) < -99.9
    with pytest.raises(ModelError):
        power_sum_dbc()
