"""Chain lock check"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from incilock.chaincheck import bandpass_amplitude, check_pulses, check_switch, main, supply_power
from incilock.edges import WaveformError

CASES = Path(__file__).parent / "cases"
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


def ripple(first, second, offset=0.6):
    """4 MHz band-pass output about offset, peaking at k x 250 ns, of amplitude first in the IM2 cycles centred
    before 12 us and second after. A cycle runs from one envelope null to the next."""
    centre = np.round(TIME * 4e6) / 4e6
    return offset + np.where(centre < 12e-6, first, second) * np.cos(2 * np.pi * 4e6 * TIME)


@pytest.mark.parametrize("first, second", [(20e-3, 10e-3), (10e-3, 20e-3)])
def test_bandpass_amplitude_of_a_known_ripple(first, second):
    swings = bandpass_amplitude(TIME, ripple(first, second))
    print(f"ripple of {first * 1e3:g} then {second * 1e3:g} mV: smallest {swings.min() * 1e3:.3f} mV, "
          f"mean {swings.mean() * 1e3:.3f} mV over {swings.size} cycles")
    assert swings.size == 31
    assert swings.min() == pytest.approx(10e-3, rel=1e-3)
    assert swings.mean() == pytest.approx((15 * first + 16 * second) / 31, rel=1e-3)


def test_bandpass_amplitude_refuses_a_non_finite_value():
    value = ripple(10e-3, 10e-3)
    value[20000] = np.nan
    with pytest.raises(WaveformError, match="non-finite"):
        bandpass_amplitude(TIME, value)


def test_bandpass_amplitude_refuses_a_short_record():
    inside = TIME < 12e-6
    with pytest.raises(WaveformError, match="covers"):
        bandpass_amplitude(TIME[inside], ripple(10e-3, 10e-3)[inside])


def gate(delay=-100e-9):
    """Switch gate at 2 MHz, high for 250 ns from delay after each k x 500 ns."""
    return np.where(np.mod(TIME - delay, 0.5e-6) < 0.25e-6, VDD, 0.0)


def switched_ripple(first, second, open_amplitude=20e-3, offset=0.6):
    """4 MHz band-pass output peaking at k x 250 ns, of open_amplitude in the cycles centred on odd k and, in
    those centred on even k, where gate() is high, of amplitude first before 12 us and second after."""
    centre = np.round(TIME * 4e6) / 4e6
    closed = np.mod(np.round(TIME * 4e6), 2) == 0
    amplitude = np.where(closed, np.where(centre < 12e-6, first, second), open_amplitude)
    return offset + amplitude * np.cos(2 * np.pi * 4e6 * TIME)


def locked_records(folder, bp=None):
    write(folder / "pulse.txt", pulses())
    write(folder / "clk_out.txt", clock())
    write(folder / "supply.txt", np.full_like(TIME, -12e-6))
    if bp is not None:
        write(folder / "bp.txt", bp)


def test_locked_run_prints_figures(tmp_path, capsys):
    locked_records(tmp_path, ripple(20e-3, 10e-3))
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "slips = 0" in out and "core_uw = 21.600" in out
    assert "bp_mv = 10.000" in out and "bp_mean_mv = 14.839" in out
    assert "bp_min_mv_bs" not in out


def test_backscatter_run_prints_the_smallest_cycle(tmp_path, capsys):
    locked_records(tmp_path, switched_ripple(9e-3, 6e-3))
    write(tmp_path / "switch.txt", gate())
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD), "--backscatter"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "slips = 0" in out and "bp_mv = 6.000" in out


def test_run_without_a_bandpass_record_fails(tmp_path, capsys):
    locked_records(tmp_path)
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    captured = capsys.readouterr()
    assert "bp.txt: no such file" in captured.err and "slips" not in captured.out


@pytest.mark.parametrize("name", ["bp_truncated_line.txt", "garbled_record.txt", "empty_record.txt"])
def test_run_with_a_garbled_bandpass_record_fails(tmp_path, capsys, name):
    locked_records(tmp_path)
    shutil.copy(CASES / name, tmp_path / "bp.txt")
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    captured = capsys.readouterr()
    print(f"{name}: {captured.err.strip()}")
    assert "bp.txt" in captured.err and "slips" not in captured.out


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
    write(tmp_path / "bp.txt", ripple(10e-3, 10e-3))
    assert main(["--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    print(f"2.02 MHz clk_out against the 4 MHz tone difference:\n{out}")
    assert "slips = 2" in out
