"""Yield of the production trim over the mismatch samples of a trim sweep, as a Markdown page."""
import pathlib
import re
import sys

LIMIT_MV = 20.0          # mean output error after trim, each way
MOST_INSERTIONS = 2
FIGURE = re.compile(r"^(code|insertions|error_mv) = (\S+)$", re.M)


class SweepError(Exception):
    pass


def read_sample(log):
    """Code, insertions and error of one sample from its command log, or the reason it has none."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"cannot read {log}: {error}") from error
    found = dict(FIGURE.findall(text))
    if not found:
        lines = [line for line in text.splitlines() if line.startswith("trim:")]
        return {"reason": lines[-1] if lines else "no figures and no reason in the log"}
    if set(found) != {"code", "insertions", "error_mv"}:
        raise SweepError(f"{log}: only {', '.join(sorted(found))} printed")
    try:
        return {"code": int(found["code"]), "insertions": int(found["insertions"]),
                "error_mv": float(found["error_mv"])}
    except ValueError as error:
        raise SweepError(f"{log}: {error}") from error


def passes(sample):
    return ("error_mv" in sample and abs(sample["error_mv"]) <= LIMIT_MV
            and sample["insertions"] <= MOST_INSERTIONS)


def read_corner(folder):
    """Every sample's result under one corner's copy of the trim run folders, by folder name."""
    logs = sorted(pathlib.Path(folder).glob("*/command.log"))
    if not logs:
        raise SweepError(f"no trim run below {folder}")
    return {log.parent.name: read_sample(log) for log in logs}


SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([^;]+);", re.M)


def netlists(output):
    """The cells that a corner's run simulated as schematics, from the last line of signoff sim."""
    try:
        text = pathlib.Path(output).read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"cannot read {output}: {error}") from error
    found = SCHEMATIC.findall(text)
    if len(found) != 1:
        raise SweepError(f"{output} does not say which cells ran as schematics")
    return f"{found[0]} schematic, the rest extracted"


def worst(samples):
    """The error of largest magnitude among the samples that have one, keeping its sign."""
    errors = [sample["error_mv"] for sample in samples.values() if "error_mv" in sample]
    return max(errors, key=abs) if errors else None


def page(results, heading, netlist):
    lines = [heading, "", "| Corner | Netlist | Samples | Within 20 mV in 2 insertions | Two insertions | Worst error mV | Codes |",
             "|---|---|---|---|---|---|---|"]
    for corner, samples in results.items():
        good = sum(passes(sample) for sample in samples.values())
        second = sum(sample.get("insertions") == 2 for sample in samples.values())
        codes = sorted(sample["code"] for sample in samples.values() if "code" in sample)
        span = f"{codes[0]} to {codes[-1]}" if codes else "none"
        extreme = worst(samples)
        lines.append(f"| {corner} | {netlist[corner]} | {len(samples)} | {good} | {second} | "
                     f"{'none' if extreme is None else f'{extreme:+.1f}'} | {span} |")
    misses = [(corner, name, sample) for corner, samples in results.items()
              for name, sample in samples.items() if not passes(sample)]
    lines += ["", "## Misses", ""]
    if not misses:
        lines.append("Every sample of this run is within 20 mV in at most two insertions.")
    for corner, name, sample in misses:
        if "reason" in sample:
            lines.append(f"- {corner}, {name}: no result, {sample['reason']}")
        else:
            lines.append(f"- {corner}, {name}: code {sample['code']}, {sample['insertions']} insertions, "
                         f"{sample['error_mv']:+.1f} mV")
    lines += ["", "## Every sample", "", "| Corner | Run | Code | Insertions | Error mV |", "|---|---|---|---|---|"]
    for corner, samples in results.items():
        for name, sample in samples.items():
            if "reason" in sample:
                lines.append(f"| {corner} | {name} | | | no result |")
            else:
                lines.append(f"| {corner} | {name} | {sample['code']} | {sample['insertions']} | "
                             f"{sample['error_mv']:+.1f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m gersc.sweep SWEEP_FOLDER OUTPUT.md HEADING_LINE...", file=sys.stderr)
        return 2
    root = pathlib.Path(argv[0])
    corners = [corner for corner in ("tt", "slow", "fast") if (root / corner).is_dir()]
    try:
        if not corners:
            raise SweepError(f"no corner folder below {root}")
        results = {corner: read_corner(root / corner) for corner in corners}
        netlist = {corner: netlists(root / f"{corner}.txt") for corner in corners}
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    pathlib.Path(argv[1]).write_text(page(results, "\n".join(argv[2:]), netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
