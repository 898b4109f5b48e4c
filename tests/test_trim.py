import numpy as np
import pytest

from gersc import trim
from gersc.measure import MeasureError


class FakeTester:
    """A converter whose mean output at 10 uA moves by step_mv a code, from offset_mv at mid-code.

    At 1 uA the output sits load_step_mv higher.
    """

    def __init__(self, offset_mv, step_mv=5.0, load_step_mv=0.0):
        self.offset, self.step, self.load_step = offset_mv * 1e-3, step_mv * 1e-3, load_step_mv * 1e-3
        self.runs = 0

    def measure(self, vdd, temp, iload, code):
        self.runs += 1
        light = self.load_step if iload < 5e-6 else 0.0
        return trim.TARGET + self.offset + (code - trim.MID_CODE) * self.step + light


def test_code_moves_against_the_error():
    assert trim.code_for(1.120, 8) == 4
    assert trim.code_for(1.080, 8) == 12
    assert trim.code_for(1.100, 8) == 8


def test_code_stays_within_reach():
    assert trim.code_for(1.300, 8) == 0
    assert trim.code_for(0.900, 8) == 15


def test_one_insertion_for_a_known_offset():
    tester = FakeTester(offset_mv=17)
    code, insertions = trim.production_trim(tester)
    assert (code, insertions) == (4, 1)
    assert tester.runs == 2


def test_code_aims_below_target_by_half_the_load_step():
    assert trim.code_for(1.100, 8, aim=trim.AIM) == 7
    assert trim.code_for(1.0965, 8, aim=trim.AIM) == 8


def test_trimmed_loads_sit_either_side_of_target():
    tester = FakeTester(offset_mv=-3.5, load_step_mv=7.0)
    code, _ = trim.production_trim(tester)
    errors = [tester.measure(3.0, 27, iload, code) - trim.TARGET for iload in trim.CHECK_LOADS]
    assert code == 8
    assert errors == pytest.approx([-3.5e-3, 3.5e-3])


def test_mid_code_is_not_measured_twice():
    tester = FakeTester(offset_mv=-3.5)
    assert trim.production_trim(tester) == (8, 1)
    assert tester.runs == 1


def test_second_insertion_when_the_step_is_twice_as_large():
    code, insertions = trim.production_trim(FakeTester(offset_mv=20, step_mv=10))
    assert insertions == 2
    assert code == 6


class ScatteredTester(FakeTester):
    """The converter of FakeTester, with one mean read low by scatter_mv at one code."""

    def __init__(self, offset_mv, scatter_code, scatter_mv):
        super().__init__(offset_mv)
        self.scatter_code, self.scatter = scatter_code, scatter_mv * 1e-3

    def measure(self, vdd, temp, iload, code):
        low = self.scatter if code == self.scatter_code else 0.0
        return super().measure(vdd, temp, iload, code) - low


def test_neighbouring_codes_give_no_step():
    # Mid-code reads 10.9 mV low and code 9 a further 2.3 mV low, so the measured step would be 2.7 mV.
    tester = ScatteredTester(offset_mv=-10.9, scatter_code=9, scatter_mv=2.3)
    code, insertions = trim.production_trim(tester)
    assert (code, insertions) == (10, 2)


def test_out_of_reach_reports_three_insertions():
    assert trim.production_trim(FakeTester(offset_mv=80))[1] == 3


def test_worst_keeps_sign_in_either_order():
    assert trim.worst([3e-3, -7e-3, 5e-3]) == -7e-3
    assert trim.worst([-7e-3, 3e-3, 5e-3]) == -7e-3
    assert trim.worst([7e-3, -3e-3]) == 7e-3
    assert trim.worst([-3e-3, 7e-3]) == 7e-3
    with pytest.raises(MeasureError):
        trim.worst([])


def test_call_starts_groups_neighbouring_edges():
    starts = [1.1e-6, 1.6e-6, 2.1e-6, 5.1e-6, 9.6e-6, 10.1e-6]
    assert trim.call_starts(starts) == [1.1e-6, 5.1e-6, 9.6e-6]


def test_burst_period_known_answer():
    assert trim.burst_period(3.0, 10e-6) == pytest.approx(1.6e-6)
    assert trim.burst_period(3.3, 1e-6) == pytest.approx(22e-6)


def test_main_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 2


def test_log_of_a_clean_run_passes(tmp_path):
    log = tmp_path / "trim01.log"
    log.write_text("Circuit: Gersc trim run\nTotal analysis time (seconds) = 81.2\n")
    trim.check_log(str(log))


def test_log_with_a_transient_operating_point_is_refused(tmp_path):
    log = tmp_path / "trim02.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nTotal analysis time (seconds) = 90\n")
    with pytest.raises(MeasureError, match="Transient op"):
        trim.check_log(str(log))


def test_log_of_a_stopped_run_is_refused(tmp_path):
    log = tmp_path / "trim03.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n")
    with pytest.raises(MeasureError):
        trim.check_log(str(log))
    log.write_text("")
    with pytest.raises(MeasureError, match="no finished analysis"):
        trim.check_log(str(log))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        trim.check_log(str(tmp_path / "absent.log"))


class FinishedRun:
    """A stand-in for ngspice that has already exited."""

    returncode = 0


def test_short_run_is_repeated_longer_once(monkeypatch):
    tried = []

    def fake_start(self, vdd, temp, code, loads, spares):
        tried.append(spares)
        return FinishedRun(), "folder", f"trim{len(tried):02d}", vdd, loads

    def fake_finish(self, process, folder, name, vdd, loads):
        if name == "trim01":
            raise trim.ShortRun("the calls span less than the window")
        return [1.1 for _ in loads]

    monkeypatch.setattr(trim.Tester, "_start", fake_start)
    monkeypatch.setattr(trim.Tester, "_finish", fake_finish)
    tester = trim.Tester("folder", "header", "netlist", "root")
    assert tester.measure(3.0, 27, 1e-6, 8) == 1.1
    assert tried == list(trim.SPARES)


def test_run_still_short_after_the_longer_one_fails(monkeypatch):
    def fake_start(self, vdd, temp, code, loads, spares):
        return FinishedRun(), "folder", "trim01", vdd, loads

    def always_short(self, *arguments):
        raise trim.ShortRun("no call starts after the settling time")

    monkeypatch.setattr(trim.Tester, "_start", fake_start)
    monkeypatch.setattr(trim.Tester, "_finish", always_short)
    with pytest.raises(MeasureError):
        trim.Tester("folder", "header", "netlist", "root").measure_loads(2.7, 0, 8, trim.CHECK_LOADS)


def test_nominal_ratio_known_answer():
    assert trim.nominal_ratio(8) == pytest.approx(0.6 / 1.10)
    assert trim.nominal_ratio(10) == pytest.approx(0.6 / 1.11)
    assert trim.nominal_ratio(0) > trim.nominal_ratio(15)


def test_bound_known_answer():
    # 3.0 V: a call every 1.6 us at 10 uA and every 16 us at 1 uA
    heavy = trim.SETTLE + 5.875e-6 + 2.0 * 2e-6 + 1e-6
    assert trim.bound(3.0, (10e-6,), (2.0, 1.4)) == pytest.approx(heavy)
    assert trim.bound(3.0, (10e-6, 1e-6), (2.0, 1.4)) == pytest.approx(heavy + 12.675e-6 + 22.4e-6 + 1e-6)


def test_call_period_has_a_floor_at_heavy_load():
    assert trim.call_period(2.7, 10e-6) == pytest.approx(2e-6)
    assert trim.call_period(3.3, 10e-6) == pytest.approx(2.2e-6)
    assert trim.call_period(3.3, 1e-6) == pytest.approx(22e-6)


def write_calls(path, step, heavy, light, calls, end, stepped=None):
    """A run with a burst at each of calls, whose output is heavy before the step and light after it.
    The bench's step latch rises at stepped, by default at the step."""
    stepped = step if stepped is None else stepped
    time = np.arange(0, end, 10e-9)
    g2 = np.zeros_like(time)
    for call in calls:
        g2[(time >= call) & (time < call + 100e-9)] = 3.0
    vout = np.where(time < step, heavy, light)
    done = np.where(time < stepped, 0.0, 1.0)
    with open(path, "w") as handle:
        handle.write("time v(vout) v(vin) v(xdut.g2) v(stepped)\n")
        for row in zip(time, vout, np.full_like(time, 3.0), g2, done):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


HEAVY_CALLS = list(np.arange(0.7e-6, 13e-6, 1.5e-6))


def test_burst_means_in_the_order_of_the_loads(tmp_path):
    # 3.0 V: calls from 6.7 us close the 5.875 us window at 12.7 us; the load steps at 13.9 us
    path = tmp_path / "pair.dat"
    write_calls(path, 13.9e-6, 1.095, 1.102, HEAVY_CALLS + [16.2e-6, 32.2e-6, 48.2e-6], 49e-6)
    assert trim.burst_means(str(path), 3.0, (10e-6, 1e-6)) == pytest.approx([1.095, 1.102])


def test_single_load_window_closes_at_the_first_call_one_length_on(tmp_path):
    # the output is 1.095 V until 12.7 us and 1.2 V after, which a window to the last call would see
    path = tmp_path / "single.dat"
    write_calls(path, 12.7e-6 + 5e-9, 1.095, 1.2, list(np.arange(0.7e-6, 20e-6, 1.5e-6)), 20e-6)
    assert trim.burst_means(str(path), 3.0, (10e-6,)) == pytest.approx([1.095])


def test_burst_means_refuses_a_step_before_the_closing_call(tmp_path):
    path = tmp_path / "early.dat"
    write_calls(path, 11.5e-6, 1.095, 1.102, HEAVY_CALLS + [16.2e-6, 32.2e-6, 48.2e-6], 49e-6)
    with pytest.raises(MeasureError, match="before the call that closes"):
        trim.burst_means(str(path), 3.0, (10e-6, 1e-6))


def test_burst_means_refuses_a_run_whose_load_never_stepped(tmp_path):
    path = tmp_path / "never.dat"
    write_calls(path, 50e-6, 1.095, 1.102, list(np.arange(0.7e-6, 46e-6, 1.5e-6)), 46e-6)
    with pytest.raises(trim.ShortRun, match="never stepped"):
        trim.burst_means(str(path), 3.0, (10e-6, 1e-6))


def test_burst_means_refuses_a_light_window_cut_short(tmp_path):
    path = tmp_path / "short.dat"
    write_calls(path, 13.9e-6, 1.095, 1.102, HEAVY_CALLS + [16.2e-6, 28.2e-6], 29e-6)
    with pytest.raises(trim.ShortRun):
        trim.burst_means(str(path), 3.0, (10e-6, 1e-6))


def test_a_burst_just_after_the_step_does_not_open_the_light_window(tmp_path):
    # 2.7 V: a call 0.2 us after the step; the light window runs 20 to 30 us, and the output is lower
    # before 20 us, which a window from 14.2 us would take in
    path = tmp_path / "grid.dat"
    calls = [6.3e-6, 8.3e-6, 10.29e-6, 14.2e-6, 20e-6, 30e-6]
    write_calls(path, 20e-6 - 5e-9, 1.095, 1.102, calls, 31e-6, stepped=14.0e-6)
    assert trim.burst_means(str(path), 2.7, (10e-6, 1e-6)) == pytest.approx([1.095, 1.102])


def test_burst_means_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(vout) v(vin) v(xdut.g2)\n0 1.1 3.0 oops\n")
    with pytest.raises(MeasureError):
        trim.burst_means(str(path), 3.0, (10e-6,))


def written_deck(tmp_path, monkeypatch, loads, spares):
    """The deck that one run writes, with ngspice replaced by a stand-in that starts nothing."""
    monkeypatch.setattr(trim.subprocess, "Popen", lambda *arguments, **keywords: FinishedRun())
    trim.Tester(str(tmp_path), "header.spice", "cells.spice", "root")._start(3.3, 27, 8, loads, spares)
    return (tmp_path / "trim01" / "trim01.sp").read_text()


def test_pair_run_ends_at_the_call_that_closes_the_light_window(tmp_path, monkeypatch):
    deck = written_deck(tmp_path, monkeypatch, trim.CHECK_LOADS, trim.SPARES[0])
    assert "stop when v(lightdone) > 0.5" in deck
    assert "save v(vout) v(vin) v(xdut.g2) v(firstdone) v(stepped) v(lightdone)" in deck
    assert "(time > 6.000e-06)" in deck
    # 3.3 V: the 10 uA window is 6 us less a quarter clock period; at 1 uA a call comes every 22 us,
    # so that window is 0.8 of it less a quarter clock period
    assert "(v(firstramp) > 5.875)" in deck
    assert "(v(lightramp) > 17.475)" in deck
    assert "(v(stepramp) > 0.300)" in deck
    assert "(v(vout) < v(trip) + 0.0040)" in deck
    assert "bfirst vout 0 i=9.000e-06*" in deck
    assert "v(xdut.g2) > 1.650" in deck
    assert "v(xdut.comp) > 1.650" in deck
    assert f".tran 5n {trim.bound(3.3, trim.CHECK_LOADS, trim.SPARES[0]):.3e}" in deck


def test_single_load_run_ends_at_the_call_that_closes_its_window(tmp_path, monkeypatch):
    deck = written_deck(tmp_path, monkeypatch, (10e-6,), trim.SPARES[1])
    assert "stop when v(firstdone) > 0.5" in deck
    assert "save v(vout) v(vin) v(xdut.g2) v(firstdone)\n" in deck
    assert "lightdone" not in deck and "stepped" not in deck


def test_log_with_an_error_line_is_refused(tmp_path):
    log = tmp_path / "trim04.log"
    log.write_text("Error: v(endnow): no such node\nTotal analysis time (seconds) = 90\n")
    with pytest.raises(MeasureError, match="Error"):
        trim.check_log(str(log))


def test_a_named_marker_may_pass_but_the_others_still_refuse(tmp_path):
    log = tmp_path / "noise.log"
    log.write_text("Note: Transient op started\nTotal analysis time (seconds) = 1\n")
    trim.check_log(str(log), allowed=("Transient op started",))
    with pytest.raises(MeasureError):
        trim.check_log(str(log))
    log.write_text("Note: Transient op started\nError: no such vector\nTotal analysis time (seconds) = 1\n")
    with pytest.raises(MeasureError):
        trim.check_log(str(log), allowed=("Transient op started",))
