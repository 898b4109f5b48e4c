import math

import numpy as np
import pytest

from gersc import measure, post
from gersc.measure import MeasureError

CASES = "tests/cases"


# EDGES

def test_crossings_of_a_ramp_pair():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 2e-6, time / 2e-6, (4e-6 - time) / 2e-6) * 3.0
    rising = measure.crossings(time, value, 1.5, 1)
    falling = measure.crossings(time, value, 1.5, -1)
    assert rising == pytest.approx([1e-6], abs=1e-12)
    assert falling == pytest.approx([3e-6], abs=1e-12)


def test_crossings_rejects_a_bad_direction():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1, 0)


# WINDOWED FIGURES

def test_mean_and_integral_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.integral(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5)
    assert measure.mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 0.5, 1.5)


def test_peak_to_peak_of_a_sawtooth():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.1 + 0.02 * ((time / 1e-6) % 1.0)
    assert measure.peak_to_peak(time, value, 2e-6, 8e-6) == pytest.approx(0.02, rel=2e-3)


def test_burst_window_takes_first_and_last():
    starts = [1e-6, 12e-6, 25e-6, 40e-6, 52e-6, 61e-6]
    assert measure.burst_window(starts, 10e-6, 40e-6) == (12e-6, 61e-6)
    with pytest.raises(MeasureError):
        measure.burst_window(starts, 30e-6, 40e-6)
    with pytest.raises(MeasureError):
        measure.burst_window(starts, 70e-6, 1e-6)


def _converter_case(bursts, ends_differ):
    """Bursty pin current at a stiff 1.1 V, VIN at 3 V drawing half the burst charge plus 1 uA."""
    step = 1e-9
    time = np.arange(0, 60e-6, step)
    period = 1.6e-6
    burst_charge = 16e-12
    pin = np.zeros_like(time)
    supply = np.full_like(time, 1e-6)
    for index in range(bursts):
        begin = 2e-6 + index * period
        during = (time >= begin) & (time < begin + 200e-9)
        pin[during] = burst_charge / 200e-9
        supply[during] += 0.5 * burst_charge / 200e-9
    vout = 1.1 + ends_differ * time / time[-1]
    return {
        "time": time,
        "v(vout)": vout,
        "i(vpin)": pin,
        "v(vin)": np.full_like(time, 3.0),
        "i(vin)": -supply,
        "v(xdut.xpower.ct)": np.full_like(time, 1.1),
        "v(xdut.xpower.cb)": np.zeros_like(time),
    }


def test_efficiency_has_the_known_answer():
    columns = _converter_case(30, 0.0)
    ideal = 16e-12 * 1.1 / (8e-12 * 3.0 + 1e-6 * 1.6e-6 * 3.0)
    start = 2e-6 + 5 * 1.6e-6
    stop = start + 25 * 1.6e-6
    assert measure.efficiency(columns, start, stop, 10e-12) == pytest.approx(100 * ideal, abs=0.05)


def test_efficiency_is_the_same_from_two_windows_with_unequal_ends():
    columns = _converter_case(30, 0.005)
    first = measure.efficiency(columns, 2e-6 + 3 * 1.6e-6, 2e-6 + 28 * 1.6e-6, 10e-12)
    second = measure.efficiency(columns, 2e-6 + 1 * 1.6e-6, 2e-6 + 27 * 1.6e-6, 10e-12)
    assert abs(first - second) < 0.5


def test_efficiency_counts_the_energy_stored_on_cfly():
    columns = _converter_case(30, 0.0)
    columns["v(xdut.xpower.ct)"] = np.linspace(1.0, 1.2, columns["time"].size)
    base = measure.efficiency(_converter_case(30, 0.0), 10e-6, 50e-6, 10e-12)
    assert measure.efficiency(columns, 10e-6, 50e-6, 10e-12) > base


def test_efficiency_without_supply_current_fails():
    columns = _converter_case(30, 0.0)
    del columns["i(vin)"]
    with pytest.raises(MeasureError):
        measure.efficiency(columns, 10e-6, 50e-6, 10e-12)


def _calls(counts):
    """COMP high for each call, with the given number of G2 pulses inside."""
    time = np.arange(0, 20e-6, 1e-9)
    comp = np.zeros_like(time)
    g2 = np.zeros_like(time)
    begin = 1e-6
    for count in counts:
        comp[(time >= begin) & (time < begin + 0.4e-6 + 0.5e-6 * (count - 1) + 0.1e-6)] = 3.0
        for pulse in range(count):
            edge = begin + 0.3e-6 + 0.5e-6 * pulse
            g2[(time >= edge) & (time < edge + 0.1e-6)] = 3.0
        begin += 3e-6
    return time, comp, g2


@pytest.mark.parametrize("counts", [[1, 2, 1], [2, 1, 1], [1, 1, 3]])
def test_bursts_per_call_in_either_order(counts):
    time, comp, g2 = _calls(counts)
    assert measure.bursts_per_call(time, comp, g2, 1.5) == counts


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    value = 1.1 * (1 - np.exp(-time / 10e-6))
    assert measure.settle_time(time, value, 1.1, 0.02) == pytest.approx(10e-6 * math.log(50), rel=1e-3)


def test_settle_time_of_an_undershoot_from_above():
    time = np.linspace(0, 100e-6, 100001)
    value = 1.1 * (1 + np.exp(-time / 5e-6))
    assert measure.settle_time(time, value, 1.1, 0.02) == pytest.approx(5e-6 * math.log(50), rel=1e-3)


def test_settle_time_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 2.0, 0.02)


# READING

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_columns(str(tmp_path / "none.dat"), ["v(vout)"])


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.load_columns(f"{CASES}/garbled.dat", ["v(vout)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        measure.load_columns(f"{CASES}/short_columns.dat", ["v(vout)", "i(vpin)"])


def test_post_converter_end_to_end(tmp_path, monkeypatch, capsys):
    columns = _converter_case(35, 0.0)
    columns["v(xdut.g2)"] = np.zeros_like(columns["time"])
    columns["v(xdut.comp)"] = np.zeros_like(columns["time"])
    for index in range(35):
        begin = 2e-6 + index * 1.6e-6
        columns["v(xdut.g2)"][(columns["time"] >= begin) & (columns["time"] < begin + 1e-7)] = 3.0
        columns["v(xdut.comp)"][(columns["time"] >= begin - 3e-7) & (columns["time"] < begin + 2e-7)] = 3.0
    names = ["v(vout)", "i(vpin)", "v(vin)", "i(vin)", "v(xdut.xpower.ct)", "v(xdut.xpower.cb)",
             "v(xdut.g2)", "v(xdut.comp)"]
    table = np.column_stack([columns["time"]] + [columns[name] for name in names])
    with open(tmp_path / "converter.dat", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["converter"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bursts_max"]) == 1
    assert float(printed["window_us"]) >= 40
    assert float(printed["vout_mean"]) == pytest.approx(1.1, abs=0.01)


def test_post_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["converter"]) == 1
    assert post.main(["nonsense"]) == 2


def test_time_that_goes_back_fails():
    with pytest.raises(MeasureError):
        measure.load_columns(f"{CASES}/time_goes_back.dat", ["v(vout)"])


def test_repeated_time_point_is_dropped(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text("time v(vout)\n0 1.0\n1e-6 1.0\n1e-6 2.0\n2e-6 2.0\n")
    columns = measure.load_columns(str(path), ["v(vout)"])
    assert list(columns["time"]) == [0, 1e-6, 2e-6]
    assert measure.integral(columns["time"], columns["v(vout)"], 0, 2e-6) == pytest.approx(3.5e-6)


# REQUEST SAMPLING

def sampling_run(calls, bursts, phase1=120e-9, end=8e-6, step=1e-9):
    """Clock edges every 0.5 us from 0.1 us; COMP high over each call; a burst is G2 high for 100 ns and
    G1B low for phase1 (a number, or one per burst) from each burst time."""
    time = np.arange(0, end, step)
    clk = np.where(((time - 0.1e-6) % 0.5e-6 < 0.25e-6) & (time >= 0.1e-6), 3.0, 0.0)
    comp = np.zeros_like(time)
    for start, stop in calls:
        comp[(time >= start) & (time < stop)] = 3.0
    g2 = np.zeros_like(time)
    g1b = np.full_like(time, 3.0)
    lengths = phase1 if isinstance(phase1, list) else [phase1] * len(bursts)
    for burst, length in zip(bursts, lengths):
        g2[(time >= burst) & (time < burst + 100e-9)] = 3.0
        g1b[(time >= burst + 5e-9) & (time < burst + 5e-9 + length)] = 0.0
    return time, clk, comp, g2, g1b


def test_request_sampling_known_answer():
    # two calls of two edges each, every burst 10 ns after its edge
    calls = [(0.59e-6, 1.59e-6), (3.09e-6, 4.09e-6)]
    bursts = [0.61e-6, 1.11e-6, 3.11e-6, 3.61e-6]
    found = measure.request_sampling(*sampling_run(calls, bursts), 1.5)
    assert found["calls"] == 2
    assert found["lost_calls"] == 0
    assert found["stray_bursts"] == 0
    assert found["most_bursts"] == 2
    assert found["edge_delay_max"] == pytest.approx(10e-9, abs=2e-9)
    assert found["phase1_min"] == pytest.approx(120e-9, abs=2e-9)


def test_request_sampling_counts_a_lost_call_and_a_stray_burst():
    calls = [(0.59e-6, 1.59e-6), (3.09e-6, 4.09e-6)]
    bursts = [0.61e-6, 1.11e-6, 5.11e-6]
    found = measure.request_sampling(*sampling_run(calls, bursts), 1.5)
    assert found["lost_calls"] == 1
    assert found["stray_bursts"] == 1
    assert found["most_bursts"] == 2


@pytest.mark.parametrize("late_first", [True, False])
def test_request_sampling_takes_the_worst_in_either_order(late_first):
    calls = [(0.59e-6, 1.59e-6), (3.09e-6, 4.09e-6)]
    bursts = [0.81e-6, 3.11e-6] if late_first else [0.61e-6, 3.31e-6]
    phase1 = [50e-9, 120e-9] if late_first else [120e-9, 50e-9]
    found = measure.request_sampling(*sampling_run(calls, bursts, phase1), 1.5)
    assert found["edge_delay_max"] == pytest.approx(210e-9, abs=2e-9)
    assert found["phase1_min"] == pytest.approx(50e-9, abs=2e-9)


def test_request_sampling_refuses_a_call_that_never_ends():
    time, clk, comp, g2, g1b = sampling_run([(0.59e-6, 1.59e-6)], [0.61e-6])
    comp[time > 7e-6] = 3.0
    with pytest.raises(measure.MeasureError, match="never fell"):
        measure.request_sampling(time, clk, comp, g2, g1b, 1.5)


def test_request_sampling_without_bursts_loses_every_call_and_has_no_delay():
    found = measure.request_sampling(*sampling_run([(0.59e-6, 1.59e-6), (3.09e-6, 4.09e-6)], []), 1.5)
    assert found["lost_calls"] == 2
    assert found["stray_bursts"] == 0
    assert found["edge_delay_max"] is None and found["phase1_min"] is None


def test_request_sampling_refuses_a_run_without_calls():
    with pytest.raises(measure.MeasureError, match="never rose"):
        measure.request_sampling(*sampling_run([], [0.61e-6]), 1.5)


def test_sampling_post_fails_without_its_columns(tmp_path, monkeypatch):
    (tmp_path / "sampling.dat").write_text("time v(clk) v(comp) v(g2)\n0 0 0 0\n1e-9 3 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sampling"]) == 1


def test_sampling_post_without_bursts_prints_no_delay(tmp_path):
    time, clk, comp, g2, g1b = sampling_run([(0.59e-6, 1.59e-6)], [], end=3e-6)
    with open(tmp_path / "sampling.dat", "w") as handle:
        handle.write("time v(clk) v(comp) v(g2) v(g1b)\n")
        for row in zip(time, clk, comp, g2, g1b):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    figures = post.sampling(str(tmp_path))
    assert figures["lost_calls"] == 1
    assert "edge_delay_max_ns" not in figures and "phase1_min_ns" not in figures
