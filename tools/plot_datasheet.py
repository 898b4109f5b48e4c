"""Start-up and trim curves of the datasheet, from the run folders of a sign-off."""
import json
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from gersc import model
from gersc.measure import MeasureError, load_columns

RUN = re.compile(r"^tt_code_([0-9.]+)_iload_1e-05_vdd_([0-9.]+)$")
MEAN = re.compile(r"^vout_mean = ([0-9.eE+-]+)$", re.M)
SUPPLIES = (2.7, 3.0, 3.3)
COLOURS = dict(zip(SUPPLIES, ("tab:blue", "tab:green", "tab:red")))


def startup(source, target, title):
    columns = load_columns(source, ["v(vout)", "v(xdut.xpower.cb)"])
    time = 1e6 * columns["time"]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(time, columns["v(vout)"], label="VOUT", color="tab:blue")
    axis.plot(time, columns["v(xdut.xpower.cb)"], label="CB, bottom plate", color="tab:orange", linewidth=0.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def code_points(folder):
    """(code, vdd, mean output) of every converter run at tt and 10 uA below a bench's run folder."""
    points = []
    for log in sorted(pathlib.Path(folder).glob("*/post.log")):
        match = RUN.match(log.parent.name)
        if not match:
            continue
        value = MEAN.search(log.read_text())
        if not value:
            raise MeasureError(f"{log} prints no vout_mean")
        points.append((int(float(match.group(1))), float(match.group(2)), float(value.group(1))))
    if not points:
        raise MeasureError(f"no converter run at tt and 10 uA with a code below {folder}")
    return points


def trim(parameters_path, runs, target, title):
    parameters = model.Parameters(**json.loads(pathlib.Path(parameters_path).read_text())).check()
    codes = list(range(16))
    means = [1e3 * model.operating_point(parameters, 10e-6, code)["vout"] for code in codes]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(codes, means, "-", color="grey", label=f"model, {parameters.vin:.1f} V")
    for code, vdd, value in code_points(runs):
        axis.plot(code, 1e3 * value, "o", color=COLOURS.get(vdd, "black"), markerfacecolor="none",
                  label=f"transistors, {vdd:.1f} V")
    handles, labels = axis.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axis.legend(unique.values(), unique.keys(), fontsize=8, loc="upper left")
    axis.axhline(1100, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("mean VOUT (mV)")
    axis.set_xticks(codes)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "startup":
            startup(*argv[1:])
        elif len(argv) == 5 and argv[0] == "trim":
            trim(*argv[1:])
        else:
            print("usage: plot_datasheet.py startup STARTUP_DAT PNG TITLE\n"
                  "       plot_datasheet.py trim MODEL_PARAMETERS_JSON CONVERTER_RUN_FOLDER PNG TITLE", file=sys.stderr)
            return 2
    except (MeasureError, model.ModelError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
