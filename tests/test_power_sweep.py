"""Lowest locking reader power"""

from pathlib import Path

import pytest

from incilock.power_sweep import (Noise, Result, Run, SweepError, assess, dbm, judge, main, read_noise, sweep,
                                  tone, verdict, write_summary, write_table)

CASES = Path(__file__).parent / "cases"
PREFIX = "chain_equal tt p404=21.138u p408=21.138u: "
BACKSCATTER_PREFIX = "chain_backscatter tt p404=21.138u p408=21.138u: "


def case(name):
    return (CASES / name).read_text()


def test_dbm_and_tone_of_known_powers():
    assert dbm(1000) == pytest.approx(0)
    assert dbm(37.7) == pytest.approx(-14.237, abs=1e-3)
    assert tone(0) == 75
    assert 2 * tone(-3) == pytest.approx(75.18, rel=1e-3)


def test_locked_equal_run_reads_bp_mv():
    run = judge("chain_equal", verdict(case("min_power_lock.txt"), PREFIX), -5.5, 42.276, 331)
    print(f"equal tones: {run.detail}")
    assert run.locked and run.amplitude_mv == 2.779


def test_locked_backscatter_run_reads_the_smallest_cycle():
    text = BACKSCATTER_PREFIX + "pulses=32, edges=16, slips=0, core_uw=31.2, bp_mv=6.25, bp_mean_mv=24.1"
    run = judge("chain_backscatter", verdict(text, BACKSCATTER_PREFIX), -6.0, 37.706, 250)
    print(f"switch running: {run.detail}")
    assert run.locked and run.amplitude_mv == 6.25


def test_run_with_slips_is_a_miss():
    run = judge("chain_equal", "pulses=32, edges=16, slips=3, core_uw=30.1, bp_mv=1.2, bp_mean_mv=1.4", -7.5, 26.7, 250)
    assert not run.locked and run.detail == "16 edges, 3 slips"


@pytest.mark.parametrize("bench, name", [("chain_equal", "min_power_pulse_miss.txt"),
                                         ("chain_backscatter", "min_power_switch_miss.txt")])
def test_chain_that_did_not_lock_is_a_miss(bench, name):
    prefix = f"{bench} tt p404=14.964u p408=14.964u: "
    run = judge(bench, verdict(case(name), prefix), -7.0, 29.928, 274)
    print(f"{name}: {run.detail}")
    assert not run.locked


@pytest.mark.parametrize("text", [
    "pulses=32, edges=16, slips=0, core_uw=31.2",
    "pulses=32, edges=16, slips=0, core_uw=31.2, bp_mv=nan, bp_mean_mv=1.0",
    "pulses=32, edges=16, slips=?, core_uw=31.2, bp_mv=10.0",
    "the post of bench chain_equal exited with 1: error: /tmp/bp.txt: no such file; see post.log",
    "the run failed: ngspice exited with 1",
])
def test_run_that_cannot_be_judged_is_an_error(text):
    with pytest.raises(SweepError):
        judge("chain_equal", text, -6.0, 37.706, 250)


def test_run_without_a_bandpass_record_is_an_error():
    text = verdict(case("min_power_no_record.txt"), "chain_equal tt p404=14.964u p408=14.964u: ")
    with pytest.raises(SweepError, match="bp.txt: no such file"):
        judge("chain_equal", text, -7.0, 29.928, 274)


def test_backscatter_lock_without_its_bandpass_figure_is_an_error():
    with pytest.raises(SweepError, match="bp_mv"):
        judge("chain_backscatter", "pulses=32, edges=16, slips=0, core_uw=31.2, bp_mean_mv=20.5", -6.0, 37.706, 250)


@pytest.mark.parametrize("stdout", ["", PREFIX + "slips=0\n" + PREFIX + "slips=0\n", "SIGNOFF ERROR: no such corner\n"])
def test_missing_or_doubled_verdict_is_an_error(stdout):
    with pytest.raises(SweepError):
        verdict(stdout, PREFIX)


def test_noise_figure_is_read():
    assert read_noise("amp_noise tt: noise_uv=712.5\nrow x, met\n", "tt") == (712.5, "")
    assert read_noise("amp_noise ff_hot: noise_uv=712.5\n", "tt")[0] is None


@pytest.mark.parametrize("name", ["min_power_no_noise_bench.txt", "empty_record.txt"])
def test_missing_noise_bench_is_an_error(name):
    value, error = read_noise(case(name), "tt")
    print(f"{name}: {error}")
    assert value is None and error.startswith("no amp_noise figure")


@pytest.mark.parametrize("line", ["amp_noise tt: noise_uv=abc", "amp_noise tt: noise_uv=0", "amp_noise tt: noise_uv=nan",
                                  "amp_noise tt: noise_mv=0.7"])
def test_garbled_noise_figure_is_an_error(line):
    value, error = read_noise(line + "\n", "tt")
    assert value is None and error


def locked(amplitude_mv, bench="chain_equal", corner="tt"):
    return Result(corner, bench, lock=Run(-6.0, 37.7, True, "", 250, amplitude_mv),
                  miss=Run(-6.375, 34.6, False, "", 250), runs=4, cpu=1000)


@pytest.mark.parametrize("amplitude_mv, limit", [(5.0, "noise-limited"), (6.0, "above noise floor")])
def test_lock_is_held_against_eight_times_the_noise(amplitude_mv, limit):
    row = assess(locked(amplitude_mv), Noise("tt", 700.0))
    print(f"{amplitude_mv} mV against a {row.values['floor_mv']} mV floor: {row.limit}")
    assert row.values["floor_mv"] == "5.600" and row.limit == limit


def test_lock_without_a_noise_figure_is_not_passed():
    row = assess(locked(50.0), Noise("tt", None, "no amp_noise figure"))
    assert row.limit == "noise floor missing" and row.values["floor_mv"] == ""
    assert "no amp_noise figure" in row.values["note"]


def test_unfinished_sweep_reports_neither_lock_nor_miss():
    result = locked(50.0)
    result.error, result.note = True, "error: chain_equal tt at 30.0 uW: the run failed"
    row = assess(result, Noise("tt", 700.0))
    assert row.limit == "error" and row.values["lock_uw"] == "" and row.values["miss_uw"] == ""


def edge(threshold_db, failing_db=None):
    """A chain that locks at and above threshold_db, and a run that can't be judged at failing_db."""
    def simulate(corner, bench, level_db, folder):
        if failing_db is not None and abs(level_db - failing_db) < 1e-9:
            raise SweepError("the run failed")
        total = 2 * tone(level_db)
        return Run(level_db, total, level_db >= threshold_db, "", 10.0, 8.0 if level_db >= threshold_db else None)
    return simulate


def test_sweep_steps_down_then_bisects(tmp_path):
    result = sweep("tt", "chain_equal", tmp_path, 24, simulate=edge(-6.2))
    print(f"lock at {result.lock.level_db} dB, miss at {result.miss.level_db} dB in {result.runs} runs")
    assert result.lock.level_db == -6.0 and result.miss.level_db == -6.75
    assert result.runs == 5 and not result.error


def test_sweep_stops_at_a_noise_limited_lock(tmp_path):
    def simulate(corner, bench, level_db, folder):
        return Run(level_db, 2 * tone(level_db), True, "", 10.0, 10 ** ((level_db + 3) / 10) * 8.0)
    result = sweep("tt", "chain_equal", tmp_path, 24, simulate=simulate, floor_mv=3.0)
    print(f"{result.runs} runs, {result.note}")
    assert result.lock.level_db == -9.0 and result.miss is None and result.runs == 3
    assert result.note.startswith("stopped at a noise-limited lock")
    assert assess(result, Noise("tt", 3000 / 8)).limit == "noise-limited"


def test_sweep_with_a_failed_run_is_an_error(tmp_path):
    result = sweep("tt", "chain_equal", tmp_path, 24, simulate=edge(-6.2, failing_db=-6.75))
    row = assess(result, Noise("tt", 700.0))
    print(result.note)
    assert result.error and row.limit == "error" and row.values["lock_uw"] == ""


def test_sweep_that_never_locks_or_never_misses(tmp_path):
    result = sweep("tt", "chain_equal", tmp_path, 24, simulate=edge(1.0))
    assert result.lock is None and result.runs == 1 and result.note.startswith("no lock")
    result = sweep("tt", "chain_equal", tmp_path, 2, simulate=edge(-20.0))
    assert result.miss is None and result.runs == 3 and result.note == "no miss in 2 steps down"


def test_summary_and_table(tmp_path):
    rows = [assess(locked(5.0), Noise("tt", 700.0)),
            assess(locked(7.5, "chain_backscatter"), Noise("tt", None, "no amp_noise figure"))]
    write_summary(rows, tmp_path / "summary.csv")
    write_table(rows, tmp_path / "table.rst")
    summary = (tmp_path / "summary.csv").read_text().splitlines()
    table = (tmp_path / "table.rst").read_text()
    print(table)
    assert summary[0].startswith("corner,bench,lock_uw,lock_dbm,miss_uw,miss_dbm")
    assert summary[1].startswith("tt,chain_equal,37.700,-14.24,34.600,-14.61,bp_mv,5.000,700,5.600,noise-limited")
    assert "bp_mv,7.500,,,noise floor missing" in summary[2]
    assert table.startswith(".. list-table::")
    assert "     - -14.2 dBm\n     - -14.6 dBm\n     - 5.00 mV\n     - 5.60 mV\n     - noise-limited" in table
    assert "     - switch running" in table and "     - missing\n     - noise floor missing" in table


@pytest.mark.parametrize("option", [["--corners", "tt_hot"], ["--benches", "chain_unequal"], ["--corners", ""]])
def test_unknown_selection_is_refused(option, tmp_path):
    with pytest.raises(SystemExit):
        main(option + ["--folder", str(tmp_path)])


def fake_sweep(corner, bench, folder, steps, start_db, floor_mv=None):
    return locked(12.0, bench, corner)


def fake_noise(corner, folder):
    return Noise(corner, 700.0)


def fake_noise_missing(corner, folder):
    return Noise(corner, None, "no amp_noise figure")


@pytest.mark.parametrize("noise, status, limit", [(fake_noise, 0, "above noise floor"),
                                                  (fake_noise_missing, 1, "noise floor missing")])
def test_exit_status_follows_the_noise_floor(monkeypatch, tmp_path, capsys, noise, status, limit):
    monkeypatch.setattr("incilock.power_sweep.sweep", fake_sweep)
    monkeypatch.setattr("incilock.power_sweep.noise_floor", noise)
    assert main(["--corners", "tt,ff_hot_lv", "--jobs", "2", "--folder", str(tmp_path)]) == status
    out = capsys.readouterr().out
    print(out)
    summary = (tmp_path / "summary.csv").read_text().splitlines()
    assert len(summary) == 5 and all(f",{limit}," in line for line in summary[1:])
    assert [line.split(",")[:2] for line in summary[1:]] == [["tt", "chain_equal"], ["tt", "chain_backscatter"],
                                                              ["ff_hot_lv", "chain_equal"],
                                                              ["ff_hot_lv", "chain_backscatter"]]
