"""Clock duty cycle and ring period alternation"""

from dataclasses import dataclass

import numpy as np

from incilock.edges import WINDOW, WaveformError, check_coverage, rising_edges, window_edges

# Fewest whole clk_out cycles in the window, and twice as many osc periods
MIN_CYCLES = 4

# A locked period lies within this factor of the median, and anything further is a glitch edge
PERIOD_SPREAD = 1.5


@dataclass
class Clock:
    duty_pct: float
    alternation_ns: float
    cycles: int
    periods: int
    odd_ns: float
    even_ns: float


def falling_edges(time, value, threshold, hysteresis=0.1):
    """Times where value falls through threshold, after first rising above threshold + hysteresis."""
    # Mirror the record about the threshold, so the rising-edge search applies unchanged
    return rising_edges(time, 2 * threshold - np.asarray(value, dtype=float), threshold, hysteresis)


def check_periods(periods):
    """Refuse a glitch edge, which would read as a large alternation or a short cycle."""
    median = float(np.median(periods))
    outside = periods[(periods > median * PERIOD_SPREAD) | (periods < median / PERIOD_SPREAD)]
    if outside.size:
        raise WaveformError(f"period of {outside[0] * 1e9:.1f} ns against a median of {median * 1e9:.1f} ns")


def duty_cycle(time, value, threshold, window=WINDOW):
    """Mean high share of the whole cycles in the window, from rising edge to rising edge, in %."""
    check_coverage(time, window)
    rises = window_edges(rising_edges(time, value, threshold), window)
    falls = window_edges(falling_edges(time, value, threshold), window)
    if rises.size < MIN_CYCLES + 1:
        raise WaveformError(f"{rises.size} rising edges in the window, so fewer than {MIN_CYCLES} whole cycles")
    check_periods(np.diff(rises))

    # Take each cycle's single falling edge
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling edges in the cycle from {start * 1e6:.4f} us")
        shares.append((inside[0] - start) / (stop - start))
    return 100 * float(np.mean(shares)), len(shares)


def alternation(time, value, threshold, window=WINDOW):
    """Means of the odd and even periods between rising edges in the window, in s."""
    check_coverage(time, window)
    periods = np.diff(window_edges(rising_edges(time, value, threshold), window))
    if periods.size < 2 * MIN_CYCLES:
        raise WaveformError(f"{periods.size} whole periods in the window, fewer than {2 * MIN_CYCLES}")
    check_periods(periods)
    return float(np.mean(periods[0::2])), float(np.mean(periods[1::2])), int(periods.size)


def measure(time, osc, clock, threshold, window=WINDOW):
    """clk_out's duty cycle and the osc period alternation over the window."""
    duty, cycles = duty_cycle(time, clock, threshold, window)
    odd, even, periods = alternation(time, osc, threshold, window)
    return Clock(duty_pct=duty, alternation_ns=abs(odd - even) * 1e9, cycles=cycles, periods=periods,
                 odd_ns=odd * 1e9, even_ns=even * 1e9)
