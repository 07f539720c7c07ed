"""Run times of a sign-off run, read from its run folders."""

import sys
from pathlib import Path

from measure.config import read_config
from measure.cpu_sampler import read_table
from measure.errors import MeasureError

START_FILES = ("run.log.cmd", "command.log.cmd")
DEFAULT_MINUTES = 30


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
    """Group, bench and folder of every run, the faults' runs under one group each."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise MeasureError(f"{folder}: no spec folder of a sign-off run")
    runs = [(bench.name, bench.name, run) for bench in sorted((folder / "spec").iterdir()) if bench.is_dir()
            for run in sorted(bench.iterdir()) if run.is_dir()]
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(faults.iterdir()):
            for bench in sorted((fault / "run" / "spec").glob("*")):
                runs += [(f"fault {fault.name}", bench.name, run) for run in sorted(bench.iterdir()) if run.is_dir()]
    if not runs:
        raise MeasureError(f"{folder}: no runs")
    return runs


def run_cpu(run, samples):
    """CPU and waiting seconds of the simulators that ran in a run folder or below it, or None."""
    prefix = str(Path(run).resolve())
    found = [(on_cpu, waiting) for folder, on_cpu, waiting in samples
             if folder == prefix or folder.startswith(prefix + "/")]
    if not found:
        return None
    return sum(on_cpu for on_cpu, _ in found), sum(waiting for _, waiting in found)


def timeouts(config):
    """Time-out of each bench in seconds, and the default one, from a configuration."""
    settings = read_config(config)
    patience = settings.get("patience", 1)
    default = DEFAULT_MINUTES * 60 * patience
    benches = {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) * 60 * patience
               for bench in settings.get("bench", [])}
    return benches, default


def group_times(folder, samples=()):
    """Times of each group in seconds: runs, wall, summed run, longest run, bench, CPU and waiting.

    CPU and waiting are summed over the runs whose simulators were sampled,
    and their count is given as runs read.
    """
    groups = {}
    for group, bench, run in run_folders(folder):
        start, end = run_span(run)
        groups.setdefault(group, {"bench": bench, "spans": [], "cpu": []})
        groups[group]["spans"].append((start, end))
        cpu = run_cpu(run, samples)
        if cpu is not None:
            groups[group]["cpu"].append(cpu)
    times = {}
    for group, found in groups.items():
        spans, cpu = found["spans"], found["cpu"]
        times[group] = {
            "runs": len(spans),
            "wall": max(end for _, end in spans) - min(start for start, _ in spans),
            "run": sum(end - start for start, end in spans),
            "longest": max(end - start for start, end in spans),
            "bench": found["bench"],
            "read": len(cpu),
            "cpu": sum(on_cpu for on_cpu, _ in cpu),
            "waited": sum(waiting for _, waiting in cpu),
        }
    return times


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m measure.runtime CONFIG SIGNOFF_RUN_FOLDER [CPU_SAMPLES]", file=sys.stderr)
        return 2
    try:
        limits, default = timeouts(argv[1])
        samples = read_table(argv[3]) if len(argv) == 4 else ()
        times = group_times(argv[2], samples)
    except MeasureError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1

    # List the benches, the costliest first
    print(f"{'bench':32s} {'runs':>5s} {'wall s':>8s} {'run s':>8s} {'longest s':>10s} {'time-out s':>11s}"
          f" {'read':>5s} {'cpu s':>8s} {'waited s':>9s}")
    over = []
    for group, entry in sorted(times.items(), key=lambda item: -item[1]["run"]):
        timeout = limits.get(entry["bench"], default)
        if 3 * entry["longest"] > timeout:
            over.append(group)
        print(f"{group:32s} {entry['runs']:5d} {entry['wall']:8.0f} {entry['run']:8.0f} {entry['longest']:10.0f}"
              f" {timeout:11.0f} {entry['read']:5d} {entry['cpu']:8.0f} {entry['waited']:9.0f}")
    total = {key: sum(entry[key] for entry in times.values()) for key in ("runs", "run", "read", "cpu", "waited")}
    print(f"{'all':32s} {total['runs']:5d} {'':>8s} {total['run']:8.0f} {'':>10s} {'':>11s}"
          f" {total['read']:5d} {total['cpu']:8.0f} {total['waited']:9.0f}")

    # Name the benches whose longest run is above a third of the time-out
    if over:
        print(f"longest run above a third of the time-out: {', '.join(over)}")
    else:
        print("every longest run is within a third of its time-out")
    if len(argv) == 4 and total["read"] < total["runs"]:
        print(f"CPU time not read for {total['runs'] - total['read']} of {total['runs']} runs, "
              f"which ended before they were sampled")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
