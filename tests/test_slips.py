"""Edge counter and slip detector"""

from pathlib import Path

import numpy as np
import pytest

from incilock.edges import WaveformError, check_coverage, read_wrdata, rising_edges
from incilock.slips import DRIFT_BOUND, judge, judge_partial, judge_record, main

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def square(frequency, start=0.0, stop=16.5e-6, step=1e-9, phase=0.0, edge=2e-9):
    """A clock of 0 to VDD with linear edges, rising at start + phase/frequency + k/frequency."""
    time = np.arange(start, stop, step)
    period = 1 / frequency
    position = np.mod(time - phase * period, period)
    value = np.clip(position / edge, 0, 1) * VDD
    falling = np.clip((position - period / 2) / edge, 0, 1) * VDD
    return time, np.where(position < period / 2, value, VDD - falling)


def test_locked_4mhz_record_has_no_slip():
    time, value = square(2e6)
    lock = judge_record(time, value, 4e6, VDD / 2)
    print(f"4 MHz injection, 2 MHz clock: {lock}")
    assert lock.slips == 0
    assert lock.edges == lock.expected == 16


@pytest.mark.parametrize("phase", [0.0, 0.63])
def test_locked_3p6mhz_records_from_two_start_phases(phase):
    time, value = square(1.8e6, phase=phase)
    lock = judge_record(time, value, 3.6e6, VDD / 2)
    print(f"3.6 MHz injection, start phase {phase}: {lock}")
    assert lock.slips == 0
    assert lock.edges == lock.expected
    assert lock.expected in (14, 15)


def test_one_missing_edge_is_one_slip():
    edges = 8.1e-6 + 0.5e-6 * np.arange(16)
    edges = np.concatenate([edges[:5], edges[6:] + 0.0, [edges[-1] + 0.5e-6]])
    edges = edges[edges <= 16e-6]
    lock = judge(edges, 4e6)
    print(f"one missing edge: {lock}")
    assert lock.slips == 1
    assert lock.missing == 1


def test_one_extra_edge_is_one_slip():
    edges = np.sort(np.append(8.1e-6 + 0.5e-6 * np.arange(16), 8.1e-6 + 5.5 * 0.5e-6))
    lock = judge(edges, 4e6)
    print(f"one extra edge: {lock}")
    assert lock.slips == 1
    assert lock.repeated == 1


def test_whole_cycle_slip_in_a_record_counts_once():
    time, value = square(2e6)
    shifted = (time > 10.3e-6)
    value = np.where(shifted, np.interp(time - 0.5e-6, time, value), value)
    value = np.where((time > 10.3e-6) & (time < 10.8e-6), 0.0, value)
    lock = judge_record(time, value, 4e6, VDD / 2)
    print(f"a clock that drops one cycle at 10.3 us: {lock}")
    assert lock.slips == 1


def test_three_percent_off_slips():
    time, value = square(2e6 * 1.03)
    lock = judge_record(time, value, 4e6, VDD / 2)
    print(f"3 % fast clock: {lock}")
    assert lock.slips > 0


def test_clock_at_the_injection_rate_fails_a_divided_grid():
    time, value = square(4e6)
    lock = judge_record(time, value, 4e6, VDD / 2)
    print(f"undivided clock: {lock}")
    assert lock.slips > 0


def test_edges_in_either_order_give_the_same_result():
    edges = 8.05e-6 + 0.5e-6 * np.arange(16) + np.linspace(0, 30e-9, 16)
    edges = np.append(edges, 9.3e-6)
    forward, backward = judge(edges, 4e6), judge(edges[::-1], 4e6)
    print(f"forward {forward}, backward {backward}")
    assert forward == backward
    assert forward.slips == 1


def test_off_grid_bound_is_a_quarter_period():
    inside = 8.1e-6 + 0.5e-6 * np.arange(16)
    inside[7] += 0.124e-6
    assert judge(inside, 4e6).slips == 0
    inside[7] += 0.002e-6
    assert judge(inside, 4e6).slips == 1


def test_record_cut_at_15p6_us_is_an_error():
    time, value = square(2e6, stop=15.6e-6)
    with pytest.raises(WaveformError, match="not 8 to 16 us"):
        judge_record(time, value, 4e6, VDD / 2)


def test_record_with_a_gap_is_an_error():
    time, value = square(2e6)
    keep = (time < 11e-6) | (time > 11.2e-6)
    with pytest.raises(WaveformError, match="gap"):
        check_coverage(time[keep])


def test_flat_record_is_an_error():
    time = np.arange(0, 16.5e-6, 1e-9)
    with pytest.raises(WaveformError, match="no edge"):
        judge_record(time, np.zeros_like(time), 4e6, VDD / 2)


def test_garbled_and_empty_files_are_errors(capsys):
    for name in ("garbled_record.txt", "empty_record.txt", "no_such_record.txt"):
        with pytest.raises(WaveformError):
            read_wrdata(CASES / name)
        assert main([str(CASES / name), "--frequency", "4e6", "--threshold", "0.9"]) == 1
        assert "slips" not in capsys.readouterr().out


def test_glitch_near_threshold_counts_once():
    time = np.linspace(0, 1e-6, 1001)
    value = np.interp(time, [0, 0.4e-6, 0.41e-6, 0.42e-6, 1e-6], [0, 0.92, 0.88, 0.95, 1.8])
    assert rising_edges(time, value, 0.9).size == 1


def test_command_line_prints_figures(tmp_path, capsys):
    time, value = square(2e6)
    record = tmp_path / "clk_out.txt"
    np.savetxt(record, np.column_stack([time, value]))
    assert main([str(record), "--frequency", "4e6", "--threshold", "0.9"]) == 0
    assert "slips = 0" in capsys.readouterr().out


def free_running_edges(frequency, first=8.01e-6, stop=16e-6):
    return first + np.arange(int((stop - first) * frequency) + 1) / frequency


def test_free_running_2p02_mhz_clock_fails_against_4_mhz():
    lock = judge(free_running_edges(2.02e6), 4e6)
    print(f"2.02 MHz clock from 8.01 us: {lock}")
    assert lock.edges == 17 and lock.expected == 16
    assert lock.extra == 1
    assert lock.drift > 2 * DRIFT_BOUND
    assert lock.slips == 2


def test_free_running_2p02_mhz_record_fails_against_4_mhz():
    time, value = square(2.02e6, phase=8.01e-6 * 2.02e6)
    lock = judge_record(time, value, 4e6, VDD / 2)
    print(f"2.02 MHz record: {lock}")
    assert lock.slips > 0


def test_edge_past_the_expected_count_is_a_slip():
    edges = np.append(8.1e-6 + 0.5e-6 * np.arange(16), 15.99e-6)
    lock = judge(edges, 4e6)
    print(f"an edge at 15.99 us past the 16 expected: {lock}")
    assert lock.extra == 1 and lock.slips == 1


@pytest.mark.parametrize("reference", [0.0, 125e-9])
@pytest.mark.parametrize("phase", [0.0, 0.63])
def test_locked_clock_with_a_constant_offset_passes(phase, reference):
    time, value = square(2e6, phase=phase + 0.37)
    lock = judge_record(time, value, 4e6, VDD / 2, reference=reference)
    print(f"start phase {phase}, reference edge at {reference * 1e9:g} ns: {lock}")
    assert lock.slips == 0
    assert lock.drift < 0.01
    assert lock.phase == pytest.approx(np.mod(phase + 0.37 - reference * 2e6, 1.0), abs=0.01)


@pytest.mark.parametrize("frequency", [1.99e6, 2.01e6])
def test_slow_and_fast_clocks_drift_alike(frequency):
    lock = judge(free_running_edges(frequency), 4e6)
    print(f"{frequency / 1e6:g} MHz clock: drift {lock.drift:.4f} of a period, {lock.slips} slips")
    assert lock.drift > DRIFT_BOUND
    assert lock.slips >= 1


@pytest.mark.parametrize("first, second", [(40e-9, -70e-9), (-70e-9, 40e-9), (70e-9, -40e-9), (-40e-9, 70e-9)])
def test_worst_error_and_drift_in_either_order(first, second):
    edges = 8.1e-6 + 0.5e-6 * np.arange(16)
    edges[4] += first
    edges[11] += second
    lock = judge(edges, 4e6)
    print(f"edges off by {first * 1e9:g} and {second * 1e9:g} ns: worst {lock.worst_error * 1e9:.1f} ns, "
          f"drift {lock.drift:.3f}")
    assert lock.worst_error == pytest.approx(70e-9)
    assert lock.drift == pytest.approx(0.0, abs=1e-9)
    assert lock.slips == 0


@pytest.mark.parametrize("step", [-40e-9, 40e-9])
def test_phase_step_against_the_reference_is_drift(step):
    edges = 8.1e-6 + 0.5e-6 * np.arange(16)
    edges[8:] += step
    lock = judge(edges, 4e6)
    print(f"phase step of {step * 1e9:g} ns half way: drift {lock.drift:.3f}, {lock.slips} slips")
    assert lock.drift == pytest.approx(0.08)
    assert lock.slips == 1


def test_clock_that_starts_late_in_the_window_is_charged():
    lock = judge(9.2e-6 + 0.5e-6 * np.arange(14), 4e6)
    print(f"clock from 9.2 us: {lock}")
    assert lock.missing == 2 and lock.slips == 2


def test_partial_judgement_of_a_locked_record_charges_nothing():
    edges = 8.3e-6 + 0.5e-6 * np.arange(16) + 2e-9 * np.sin(np.arange(16))
    for now in np.arange(8.0e-6, 16.01e-6, 0.25e-6):
        so_far = judge_partial(edges, 4e6, now)
        assert so_far is None or so_far.slips == 0
    print(f"locked record judged every 0.25 us: no slip, final {judge_partial(edges, 4e6, 16.2e-6)}")


@pytest.mark.parametrize("frequency", [2.02e6, 1.95e6, 2.3e6])
def test_partial_judgement_never_exceeds_the_whole(frequency):
    edges = free_running_edges(frequency, stop=16.2e-6)
    whole = judge(edges, 4e6)
    ended = None
    for now in np.arange(8.0e-6, 16.01e-6, 0.5e-6):
        so_far = judge_partial(edges, 4e6, now)
        if so_far is not None:
            assert so_far.slips <= whole.slips
            if so_far.slips and ended is None:
                ended = now
    print(f"{frequency / 1e6:g} MHz clock: {whole.slips} slips, first certain at {ended * 1e6:.1f} us")
    assert ended is not None and ended < 16e-6


def test_dead_clock_is_charged_one_period_into_the_window():
    assert judge_partial([], 4e6, 8.4e-6) is None
    so_far = judge_partial([], 4e6, 8.5e-6)
    print(f"no edge by 8.5 us: {so_far}")
    assert so_far.slips == 1
