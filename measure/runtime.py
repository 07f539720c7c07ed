"""Run times of a sign-off run, read from its run folders."""

import sys
from pathlib import Path

from measure.errors import MeasureError

START_FILES = ("run.log.cmd", "command.log.cmd")


def run_span(folder):
    """Start and end of one run, from the times its files were written.

    A deck's run starts with run.log.cmd and a command bench's with
    command.log.cmd, each written as the simulator or command is launched.
    """
    folder = Path(folder)
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [folder / name for name in START_FILES if (folder / name).is_file()]
    if not starts:
        raise MeasureError(f"{folder}: no {' or '.join(START_FILES)}, so the run's start is unknown")
    if not any(path.name not in START_FILES for path in files):
        raise MeasureError(f"{folder}: the run wrote nothing")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in files)
    return start, end


def run_folders(folder):
    """Group and folder of every run, the faults' runs under one group each."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise MeasureError(f"{folder}: no spec folder of a sign-off run")
    runs = [(bench.name, run) for bench in sorted((folder / "spec").iterdir()) if bench.is_dir()
            for run in sorted(bench.iterdir()) if run.is_dir()]
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(faults.iterdir()):
            for bench in sorted((fault / "run" / "spec").glob("*")):
                runs += [(f"fault {fault.name}", run) for run in sorted(bench.iterdir()) if run.is_dir()]
    if not runs:
        raise MeasureError(f"{folder}: no runs")
    return runs


def group_times(folder):
    """Runs, wall time and summed run time of each group, in seconds."""
    spans = {}
    for group, run in run_folders(folder):
        spans.setdefault(group, []).append(run_span(run))
    times = {}
    for group, pairs in spans.items():
        wall = max(end for _, end in pairs) - min(start for start, _ in pairs)
        total = sum(end - start for start, end in pairs)
        times[group] = (len(pairs), wall, total)
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.runtime SIGNOFF_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        times = group_times(argv[1])
    except MeasureError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':32s} {'runs':>5s} {'wall s':>8s} {'run s':>8s}")
    for group, (count, wall, total) in sorted(times.items(), key=lambda item: -item[1][2]):
        print(f"{group:32s} {count:5d} {wall:8.0f} {total:8.0f}")
    print(f"{'all':32s} {sum(t[0] for t in times.values()):5d} {'':>8s} {sum(t[2] for t in times.values()):8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
