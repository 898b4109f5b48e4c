"""Efficiency against load from the model at each corner and supply, with the transistor points of a sign-off."""
import json
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gersc import model

CORNERS = ("slow", "tt", "fast")
SUPPLIES = (2.7, 3.0, 3.3)
LOADS = np.geomspace(1e-6, 10e-6, 25)
FOLDER = re.compile(r"^(tt|slow|fast)_vdd_([0-9.]+)$")
RUN = re.compile(r"^(tt|slow|fast)_iload_([0-9.e+-]+)_vdd_([0-9.]+)$")
EFFICIENCY = re.compile(r"^eff_pct = ([0-9.eE+-]+)$", re.M)


def curves(root):
    """Model efficiency in percent against LOADS, keyed by (corner, vdd), from the model_blocks run folders."""
    found = {}
    for path in sorted(pathlib.Path(root).glob("*/model_parameters.json")):
        match = FOLDER.match(path.parent.name)
        if not match:
            continue
        parameters = model.Parameters(**json.loads(path.read_text())).check()
        key = (match.group(1), float(match.group(2)))
        found[key] = [model.efficiency(parameters, load) for load in LOADS]
    missing = [(corner, vdd) for corner in CORNERS for vdd in SUPPLIES if (corner, vdd) not in found]
    if missing:
        raise SystemExit(f"plot_model: no model parameters for {missing} below {root}")
    return found


def transistor_points(spec_folder):
    """(corner, vdd, load, efficiency) of every converter run of a sign-off, from its post logs."""
    points = []
    for path in sorted(pathlib.Path(spec_folder).glob("*/*/post.log")):
        if path.parts[-3] not in ("converter", "efficiency_extracted"):
            continue
        match = RUN.match(path.parent.name)
        value = EFFICIENCY.search(path.read_text())
        if not (match and value):
            raise SystemExit(f"plot_model: {path} names no corner, load and supply, or prints no eff_pct")
        points.append((match.group(1), float(match.group(3)), float(match.group(2)), float(value.group(1))))
    if not points:
        raise SystemExit(f"plot_model: no converter runs below {spec_folder}")
    return points


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: plot_model.py OUT.png MODEL_BLOCKS_RUN_FOLDER [SIGNOFF_SPEC_FOLDER]", file=sys.stderr)
        return 2
    found = curves(argv[1])
    points = transistor_points(argv[2]) if len(argv) == 3 else []
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    colours = dict(zip(SUPPLIES, ("tab:blue", "tab:green", "tab:red")))
    for axis, corner in zip(axes, CORNERS):
        for vdd in SUPPLIES:
            axis.plot(1e6 * LOADS, found[(corner, vdd)], color=colours[vdd], label=f"model, {vdd} V")
        for point_corner, vdd, load, value in points:
            if point_corner == corner and vdd in colours:
                axis.plot(1e6 * load, value, "o", color=colours[vdd], markerfacecolor="none")
        axis.axhline(52, color="grey", linewidth=0.8, linestyle="--")
        axis.set_xscale("log")
        axis.set_title(corner)
        axis.set_xlabel("load (uA)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("efficiency (%)")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Model from block decks (lines), transistors with the core extracted (circles)", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[0], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
