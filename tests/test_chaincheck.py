"""Chain lock check"""

import numpy as np
import pytest

from incilock.chaincheck import check_pulses, check_switch, main, supply_power
from incilock.edges import WaveformError

VDD = 1.8
TIME = np.arange(0, 16.3e-6, 0.5e-9)


def pulses(frequency=4e6, width=40e-9, height=VDD, skip=None):
    position = np.mod(TIME, 1 / frequency)
    value = np.where(position < width, height, 0.0)
    if skip is not None:
        value[(TIME >= skip) & (TIME < skip + 1 / frequency)] = 0.0
    return value


def test_full_swing_pulses_pass():
    assert check_pulses(TIME, pulses(), VDD) == 32


def test_missing_pulse_fails():
    with pytest.raises(WaveformError, match="slip"):
        check_pulses(TIME, pulses(skip=12e-6), VDD)


def test_pulses_at_the_wrong_rate_fail():
    with pytest.raises(WaveformError, match="slip"):
        check_pulses(TIME, pulses(frequency=4.1e6), VDD)


def alternating(shift=39e-9, skip=None):
    """Pulses 250 ns apart on average, every other one early by shift, as the backscatter switch leaves them."""
    value = np.zeros_like(TIME)
    for index, start in enumerate(np.arange(0.1e-6, 16.3e-6, 250e-9)):
        if skip is not None and abs(start - skip) < 1e-9:
            continue
        start -= shift if index % 2 else 0.0
        value[(TIME >= start) & (TIME < start + 40e-9)] = VDD
    return value


@pytest.mark.parametrize("shift", [39e-9, -39e-9])
def test_alternating_pulses_of_the_backscatter_run_pass(shift):
    count = check_pulses(TIME, alternating(shift), VDD)
    print(f"pulses alternating by {shift * 1e9:g} ns: {count} in the window")
    assert count == 32


def test_alternating_pulses_with_one_missing_fail():
    with pytest.raises(WaveformError, match="slip"):
        check_pulses(TIME, alternating(skip=0.1e-6 + 40 * 250e-9), VDD)


def test_half_swing_pulses_fail():
    with pytest.raises(WaveformError, match="full swing"):
        check_pulses(TIME, pulses(height=0.8 * VDD), VDD)


def test_supply_power_of_a_known_current():
    current = np.where(TIME < 8e-6, -50e-6, -10e-6)
    assert supply_power(TIME, current, VDD) == pytest.approx(18e-6, rel=1e-3)


def clock(frequency=2e6, high=VDD):
    return np.where(np.mod(TIME, 1 / frequency) < 0.5 / frequency, high, 0.0)


def test_switch_running_with_clk_out_passes():
    assert check_switch(TIME, clock(), VDD) == 16


def test_switch_stuck_low_fails():
    with pytest.raises(WaveformError, match="did not run"):
        check_switch(TIME, np.zeros_like(TIME), VDD)


def test_switch_at_the_tone_rate_fails():
    with pytest.raises(WaveformError, match="did not run"):
        check_switch(TIME, clock(4e6), VDD)


def test_switch_gate_at_half_swing_fails():
    with pytest.raises(WaveformError, match="full swing"):
        check_switch(TIME, clock(high=0.6 * VDD), VDD)


def write(path, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (TIME, vector)]))


def test_locked_run_prints_figures(tmp_path, capsys):
    write(tmp_path / "pulse.txt", pulses())
    write(tmp_path / "clk_out.txt", np.where(np.mod(TIME, 0.5e-6) < 0.25e-6, VDD, 0.0))
    write(tmp_path / "supply.txt", np.full_like(TIME, -12e-6))
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "slips = 0" in out and "core_uw = 21.600" in out


def test_run_with_a_dead_amplifier_prints_no_slips(tmp_path, capsys):
    write(tmp_path / "pulse.txt", np.zeros_like(TIME))
    write(tmp_path / "clk_out.txt", np.where(np.mod(TIME, 0.5e-6) < 0.25e-6, VDD, 0.0))
    write(tmp_path / "supply.txt", np.full_like(TIME, -12e-6))
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "slips" not in capsys.readouterr().out


def test_missing_record_prints_no_slips(tmp_path, capsys):
    write(tmp_path / "pulse.txt", pulses())
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "slips" not in capsys.readouterr().out


def test_alternating_pulse_spacing_passes():
    position = np.mod(TIME, 0.5e-6)
    value = np.where((position < 40e-9) | ((position >= 221e-9) & (position < 261e-9)), VDD, 0.0)
    print("pulses 221 and 279 ns apart, as in backscatter cycles")
    assert check_pulses(TIME, value, VDD) == 32


def test_free_running_clk_out_prints_slips(tmp_path, capsys):
    write(tmp_path / "pulse.txt", pulses())
    write(tmp_path / "clk_out.txt", np.where(np.mod(TIME - 8.01e-6, 1 / 2.02e6) < 0.5 / 2.02e6, VDD, 0.0))
    write(tmp_path / "supply.txt", np.full_like(TIME, -12e-6))
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    print(f"2.02 MHz clk_out against the 4 MHz tone difference:\n{out}")
    assert "slips = 2" in out
