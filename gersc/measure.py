"""Waveform measurements of the converter benches."""
import math

import numpy as np


class MeasureError(Exception):
    pass


# READING

def load_columns(path, required):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path} has a time column that goes back")

    # ngspice repeats a time point at some breakpoints, and the copy adds nothing to an integral
    table = table[np.concatenate((step > 0, [True]))]
    columns = {name: table[:, index] for index, name in enumerate(header)}
    columns["time"] = columns[header[0]]
    return columns


# EDGES

def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# WINDOWED FIGURES

def _window(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def integral(time, value, start, stop):
    t, v = _window(time, value, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def peak_to_peak(time, value, start, stop):
    _, v = _window(time, value, start, stop)
    return float(v.max() - v.min())


def burst_window(starts, earliest, length):
    """First burst start at or after earliest, and the last one at least length later."""
    starts = np.asarray(starts)
    first = starts[starts >= earliest]
    if first.size == 0:
        raise MeasureError(f"no burst starts after {earliest:.3e} s")
    later = first[first >= first[0] + length]
    if later.size == 0:
        raise MeasureError(f"the bursts after {first[0]:.3e} s span less than {length:.3e} s")
    return float(first[0]), float(later[-1])


def energies(columns, start, stop, cfly):
    """Energy out of the VOUT pin plus the change stored on CFLY, and the energy from VIN, in J."""
    needed = ["v(vout)", "i(vpin)", "v(vin)", "i(vin)", "v(xdut.xpower.ct)", "v(xdut.xpower.cb)"]
    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasureError(f"efficiency needs {', '.join(missing)}")
    time = columns["time"]
    delivered = integral(time, columns["v(vout)"] * columns["i(vpin)"], start, stop)

    # ngspice counts a source's current from its plus node through the source, so a supply reads negative
    drawn = -integral(time, columns["v(vin)"] * columns["i(vin)"], start, stop)
    if drawn <= 0:
        raise MeasureError("no energy was drawn from VIN in the window")
    fly = columns["v(xdut.xpower.ct)"] - columns["v(xdut.xpower.cb)"]
    stored = 0.5 * cfly * (np.interp(stop, time, fly) ** 2 - np.interp(start, time, fly) ** 2)
    return delivered + stored, drawn


def efficiency(columns, start, stop, cfly):
    """Energy out of the VOUT pin, plus the change stored on CFLY, over the energy from VIN."""
    out, drawn = energies(columns, start, stop, cfly)
    return 100.0 * out / drawn


def bursts_per_call(time, comp, g2, threshold, grace=50e-9):
    """Bursts (G2 rising) in each call, from COMP rising to COMP falling plus grace."""
    rises = crossings(time, comp, threshold, 1)
    falls = crossings(time, comp, threshold, -1)
    bursts = crossings(time, g2, threshold, 1)
    counts = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        counts.append(int(np.count_nonzero((bursts > rise) & (bursts <= after[0] + grace))))
    return counts


def request_sampling(time, clk, comp, g2, g1b, threshold, grace=50e-9):
    """Calls that fired no burst, bursts outside every call (COMP rising to COMP falling plus grace), the
    longest delay from the last rising clock edge to a burst's G2, and the shortest phase 1 (G1B low).
    A run without bursts has no delay and no phase 1, which are then None."""
    rises = crossings(time, comp, threshold, 1)
    falls = crossings(time, comp, threshold, -1)
    bursts = crossings(time, g2, threshold, 1)
    edges = crossings(time, clk, threshold, 1)
    if rises.size == 0:
        raise MeasureError("COMP never rose in the run")

    calls = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise MeasureError(f"COMP rose at {rise:.4e} s and never fell")
        calls.append((rise, after[0] + grace))
    counts = [int(np.count_nonzero((bursts > start) & (bursts <= stop))) for start, stop in calls]
    inside = np.zeros(bursts.size, dtype=bool)
    for start, stop in calls:
        inside |= (bursts > start) & (bursts <= stop)

    delays = []
    for burst in bursts:
        before = edges[edges <= burst]
        if before.size == 0:
            raise MeasureError(f"a burst at {burst:.4e} s comes before the first clock edge")
        delays.append(burst - before[-1])

    lows = []
    for fall in crossings(time, g1b, threshold, -1):
        after = crossings(time, g1b, threshold, 1)
        after = after[after > fall]
        if after.size:
            lows.append(after[0] - fall)
    if bursts.size and not lows:
        raise MeasureError("G1B never returned high after a burst")
    return {
        "calls": len(calls),
        "lost_calls": sum(1 for count in counts if count == 0),
        "most_bursts": max(counts),
        "stray_bursts": int(np.count_nonzero(~inside)),
        "edge_delay_max": max(delays) if delays else None,
        "phase1_min": min(lows) if lows else None,
    }


def settle_time(time, value, final, tolerance):
    """Time after which value stays within tolerance (a fraction) of final."""
    outside = np.abs(value - final) > tolerance * abs(final)
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    if last == len(time) - 1:
        raise MeasureError("the output never settles within the run")
    return float(time[last + 1])


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value
