"""CPU and wall time of each bench in a signoff run, from the run folders and ngspice's analysis times."""
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_folders(root):
    """Run folders of each bench below root: one for each corner, sample and parameter set."""
    folders = {}
    for folder in sorted(pathlib.Path(root).glob("*/spec/*/*/")):
        if folder.is_dir():
            folders.setdefault(folder.parts[-2], []).append(folder)
    return folders


def folder_time(folder):
    """Seconds of analysis over every ngspice log in a run folder and the folders of its own runs, and how
    many analyses printed one."""
    seconds = []
    for log in sorted(folder.rglob("*.log")):
        seconds += [float(value) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    return sum(seconds), len(seconds)


def bench_times(root):
    """Seconds of analysis and count of run folders for each bench below root."""
    times = {}
    for bench, folders in run_folders(root).items():
        times[bench] = (sum(folder_time(folder)[0] for folder in folders), len(folders))
    return times


def silent_runs(root):
    """Run folders in which no ngspice log printed an analysis time, as BENCH/FOLDER."""
    return [f"{bench}/{folder.name}" for bench, folders in run_folders(root).items()
            for folder in folders if folder_time(folder)[1] == 0]


def folder_span(folder):
    """Seconds from the first file written in a run folder, or in the folders of its own runs, to the last."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(stamps) - min(stamps) if stamps else 0.0


def bench_walls(root):
    """Longest run folder of each bench, in seconds of wall time."""
    walls = {}
    for folder in sorted(pathlib.Path(root).glob("*/spec/*/*/")):
        bench = folder.parts[-2]
        walls[bench] = max(walls.get(bench, 0.0), folder_span(folder))
    return walls


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m gersc.cputime BUILD_SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    times = bench_times(argv[0])
    if not any(total for total, _ in times.values()):
        print(f"cputime: no ngspice analysis time found below {argv[0]}", file=sys.stderr)
        return 1
    walls = bench_walls(argv[0])
    print(f"{'bench':24s} {'runs':>5s} {'CPU s':>9s} {'longest run s':>14s}")
    for bench, (total, runs) in sorted(times.items()):
        print(f"{bench:24s} {runs:5d} {total:9.1f} {walls.get(bench, 0.0):14.1f}")
    print(f"{'all':24s} {sum(r for _, r in times.values()):5d} {sum(t for t, _ in times.values()):9.1f}")
    silent = silent_runs(argv[0])
    if silent:
        print("runs that printed no analysis time (DC analyses print none), counted at 0 CPU s:")
        for run in silent:
            print(f"  {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
