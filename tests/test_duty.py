"""Duty cycle and period alternation"""

from pathlib import Path

import numpy as np
import pytest

from incilock.duty import Clock, alternation, duty_cycle, falling_edges, measure
from incilock.edges import WaveformError, read_wrdata
from incilock.lockrange_bench import clock_figures, deciding

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 0.2e-9
EDGE = 2e-9


def pulses(highs, lows, start=0.05e-6, stop=16.5e-6):
    """A 0 to VDD clock with linear edges, high and low for the repeated durations given, rising first at start."""
    time = np.arange(0, stop, STEP)
    corners_time, corners_value = [0.0], [0.0]
    moment, index = start, 0
    while moment < stop:
        high, low = highs[index % len(highs)], lows[index % len(lows)]
        corners_time += [moment, moment + EDGE, moment + high, moment + high + EDGE]
        corners_value += [0.0, VDD, VDD, 0.0]
        moment += high + low
        index += 1
    return time, np.interp(time, corners_time, corners_value)


def ring(first, second, start=0.03e-6):
    """osc with rising edges alternately first and second apart, at a 50 % duty."""
    return pulses([first / 2, second / 2], [first / 2, second / 2], start=start)


def test_47_percent_clock_and_its_mirror():
    period = 454.5e-9
    for share in (0.47, 0.53):
        time, value = pulses([share * period], [(1 - share) * period])
        duty, cycles = duty_cycle(time, value, VDD / 2)
        print(f"{share * 100:g} % clock: {duty:.3f} % over {cycles} cycles")
        assert duty == pytest.approx(share * 100, abs=0.05)
        assert cycles in (16, 17)


def test_inverted_clock_reads_the_other_share():
    time, value = pulses([213e-9], [242e-9])
    duty, _ = duty_cycle(time, VDD - value, VDD / 2)
    print(f"inverted 46.8 % clock: {duty:.3f} %")
    assert duty == pytest.approx(100 * 242 / 455, abs=0.05)


def test_falling_edges_sit_half_an_edge_after_the_high_time():
    time, value = pulses([200e-9], [300e-9], start=1e-6, stop=3e-6)
    falls = falling_edges(time, value, VDD / 2)
    print(f"falling edges {falls[:3] * 1e9} ns")
    assert falls[:3] == pytest.approx(1e-6 + 200e-9 + EDGE / 2 + np.arange(3) * 500e-9, abs=1e-12)


@pytest.mark.parametrize("first, second", [(212.6e-9, 242.0e-9), (242.0e-9, 212.6e-9)])
def test_alternating_periods_in_either_order(first, second):
    time, osc = ring(first, second)
    odd, even, periods = alternation(time, osc, VDD / 2)
    print(f"periods {first * 1e9:.1f} then {second * 1e9:.1f} ns: odd {odd * 1e9:.2f}, even {even * 1e9:.2f} ns")
    assert {round(odd * 1e9, 2), round(even * 1e9, 2)} == {212.6, 242.0}
    assert periods >= 34

    _, clock = pulses([first], [second], start=0.03e-6)
    figures = measure(time, osc, clock, VDD / 2)
    print(f"divided clock: {figures}")
    assert figures.alternation_ns == pytest.approx(29.4, abs=0.02)
    assert figures.duty_pct == pytest.approx(100 * first / (first + second), abs=0.05)


def test_even_periods_give_no_alternation():
    time, osc = ring(250e-9, 250e-9)
    clock_time, clock = pulses([250e-9], [250e-9])
    figures = measure(time, osc, clock, VDD / 2)
    print(f"4 MHz ring: {figures}")
    assert figures.alternation_ns == pytest.approx(0, abs=0.01)
    assert figures.duty_pct == pytest.approx(50, abs=0.05)


def test_truncated_record_is_an_error():
    time, value = pulses([227e-9], [227e-9], stop=15.6e-6)
    with pytest.raises(WaveformError, match="not 8 to 16 us"):
        duty_cycle(time, value, VDD / 2)
    with pytest.raises(WaveformError, match="not 8 to 16 us"):
        alternation(time, value, VDD / 2)


def test_flat_record_is_an_error():
    time = np.arange(0, 16.5e-6, STEP)
    for level in (0.0, VDD):
        with pytest.raises(WaveformError, match="rising edges"):
            duty_cycle(time, np.full_like(time, level), VDD / 2)
        with pytest.raises(WaveformError, match="whole periods"):
            alternation(time, np.full_like(time, level), VDD / 2)


def test_clock_that_stops_inside_the_window_is_an_error():
    time, value = pulses([227e-9], [227e-9])
    value = np.where(time > 9.5e-6, 0.0, value)
    with pytest.raises(WaveformError, match="fewer than 4 whole cycles"):
        duty_cycle(time, value, VDD / 2)


def test_glitch_in_a_clock_cycle_is_an_error():
    time, value = pulses([227e-9], [227e-9], start=0.05e-6)
    high = 0.05e-6 + 26 * 454e-9 + 100e-9
    value = np.where((time > high) & (time < high + 10e-9), 0.0, value)
    with pytest.raises(WaveformError, match="against a median"):
        duty_cycle(time, value, VDD / 2)


def test_glitch_on_osc_is_an_error():
    time, osc = ring(227e-9, 227e-9)
    glitch = (time > 12.0e-6) & (time < 12.02e-6)
    osc = np.where(glitch, VDD - osc, osc)
    with pytest.raises(WaveformError, match="against a median"):
        alternation(time, osc, VDD / 2)


def test_garbled_record_is_an_error():
    time, value = pulses([227e-9], [227e-9])
    value[len(value) // 2] = np.nan
    with pytest.raises(WaveformError, match="non-finite"):
        duty_cycle(time, value, VDD / 2)
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "garbled_record.txt")


def test_fine_run_overrides_the_coarse_one_and_the_early_start_counts():
    coarse = [(3.6e6, False, True), (4.4e6, False, True)]
    fine = [(3.6e6, True, False), (4.4e6, False, False)]
    print(f"3.6 MHz: {deciding(3.6e6, fine, coarse)}, 4.4 MHz: {deciding(4.4e6, fine, coarse)}")
    assert deciding(3.6e6, fine, coarse) == ("coarse", True)
    assert deciding(4.4e6, fine, coarse) == ("fine", False)
    assert deciding(4.0e6, fine, coarse) == (None, False)
    assert deciding(4.4e6, [], coarse) == ("coarse", True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_in_either_order(order):
    low = Clock(duty_pct=46.8, alternation_ns=29.4, cycles=17, periods=35, odd_ns=212.6, even_ns=242.0)
    high = Clock(duty_pct=50.6, alternation_ns=3.1, cycles=14, periods=28, odd_ns=276.4, even_ns=279.5)
    clocks = dict(list({3.6e6: high, 4.4e6: low}.items())[::order])
    figures = clock_figures(clocks)
    print(figures)
    assert figures["duty_low_pct"] == "46.80"
    assert figures["duty_high_pct"] == "50.60"
    assert figures["osc_alternation_ns"] == "29.40"
    assert figures["duty_3p6_pct"] == "50.60"
    assert figures["osc_alternation_4p4_ns"] == "29.40"

    swapped = clock_figures({3.6e6: low, 4.4e6: high})
    assert (swapped["duty_low_pct"], swapped["duty_high_pct"]) == ("46.80", "50.60")


def test_one_drive_alone_gives_no_worst_figure():
    clock = Clock(duty_pct=47.0, alternation_ns=27.0, cycles=17, periods=35, odd_ns=213.0, even_ns=240.0)
    figures = clock_figures({4.4e6: clock})
    print(figures)
    assert "duty_low_pct" not in figures
    assert "osc_alternation_ns" not in figures
    assert figures["duty_4p4_pct"] == "47.00"
