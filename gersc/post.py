"""Figures of the converter benches, from the data that each deck writes in its run folder."""
import os
import sys

import numpy as np

from gersc.measure import (MeasureError, burst_window, bursts_per_call, crossings, energies, finite,
                           load_columns, mean, peak_to_peak, request_sampling, settle_time)

CFLY = 10e-12            # nominal; at window ends on burst starts its stored energy changes by under 0.01%
SETTLE = 10e-6           # first part of a converter run, left out of every figure
WINDOW = 40e-6           # shortest efficiency window
TOLERANCE = 0.02         # start-up band around the final output


def _threshold(columns):
    return 0.5 * float(np.median(columns["v(vin)"]))


def converter(folder):
    names = ["v(vout)", "i(vpin)", "v(vin)", "i(vin)", "v(xdut.xpower.ct)", "v(xdut.xpower.cb)",
             "v(xdut.g2)", "v(xdut.comp)"]
    columns = load_columns(os.path.join(folder, "converter.dat"), names)
    time = columns["time"]
    threshold = _threshold(columns)
    starts = crossings(time, columns["v(xdut.g2)"], threshold, 1)
    start, stop = burst_window(starts, SETTLE, WINDOW)
    counts = bursts_per_call(time, columns["v(xdut.comp)"], columns["v(xdut.g2)"], threshold)
    counts = [count for count, rise in zip(counts, crossings(time, columns["v(xdut.comp)"], threshold, 1))
              if start <= rise < stop]
    if not counts:
        raise MeasureError("no whole call of the comparator lies in the window")
    out, drawn = energies(columns, start, stop, CFLY)
    return {
        "eff_pct": 100.0 * out / drawn,
        "p_in_uw": 1e6 * drawn / (stop - start),
        "p_out_uw": 1e6 * out / (stop - start),
        "vout_mean": mean(time, columns["v(vout)"], start, stop),
        "ripple_mv": 1e3 * peak_to_peak(time, columns["v(vout)"], start, stop),
        "bursts_max": max(counts),
        "bursts_mean": sum(counts) / len(counts),
        "window_us": 1e6 * (stop - start),
    }


def noload(folder):
    names = ["v(vin)", "i(vin)", "v(xdut.g2)"]
    columns = load_columns(os.path.join(folder, "noload.dat"), names)
    time = columns["time"]
    starts = crossings(time, columns["v(xdut.g2)"], _threshold(columns), 1)
    if starts.size < 3:
        raise MeasureError(f"{starts.size} bursts in the run, and two whole burst periods need three")
    start, stop = float(starts[0]), float(starts[-1])
    return {
        "iin_ua": -1e6 * mean(time, columns["i(vin)"], start, stop),
        "burst_period_us": 1e6 * (stop - start) / (starts.size - 1),
    }


def startup(folder):
    names = ["v(vout)", "v(xdut.xpower.cb)"]
    columns = load_columns(os.path.join(folder, "startup.dat"), names)
    time = columns["time"]
    vout = columns["v(vout)"]
    final = mean(time, vout, time[-1] - 10e-6, time[-1])
    settled = settle_time(time, vout, final, TOLERANCE)
    if settled > time[-1] - 10e-6:
        raise MeasureError("the output settles only in the last 10 us of the run")
    return {
        "t_settle_us": 1e6 * settled,
        "vout_final": final,
        "cb_min_v": float(columns["v(xdut.xpower.cb)"].min()),
    }


def sampling(folder):
    names = ["v(clk)", "v(comp)", "v(g2)", "v(g1b)"]
    columns = load_columns(os.path.join(folder, "sampling.dat"), names)
    threshold = 0.5 * float(columns["v(clk)"].max())
    found = request_sampling(columns["time"], columns["v(clk)"], columns["v(comp)"], columns["v(g2)"],
                             columns["v(g1b)"], threshold)
    figures = {name: found[name] for name in ("calls", "lost_calls", "most_bursts", "stray_bursts")}

    # Without a burst there is no delay and no phase 1 to print, and their rows fail for want of a figure
    if found["edge_delay_max"] is not None:
        figures["edge_delay_max_ns"] = 1e9 * found["edge_delay_max"]
        figures["phase1_min_ns"] = 1e9 * found["phase1_min"]
    return figures


BENCHES = {"converter": converter, "noload": noload, "startup": startup, "sampling": sampling}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gersc.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](folder)
        for name, value in figures.items():
            print(f"{name} = {finite(float(value), name):.6g}")
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
