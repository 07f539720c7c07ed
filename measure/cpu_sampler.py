"""CPU and run-queue time of the simulator runs, sampled from /proc."""

import os
import signal
import sys
import time
from pathlib import Path

from measure.errors import MeasureError

SIMULATORS = ("ngspice",)
PERIOD_S = 1.0


def process_times(entry):
    """Working folder, start tick, CPU seconds and waiting seconds of one process.

    /proc/PID/schedstat gives the time spent on a CPU and the time spent
    runnable in a run queue, both in nanoseconds. A process that ended while
    it was read gives None.
    """
    try:
        stat = (entry / "stat").read_text()
        on_cpu, waiting = (entry / "schedstat").read_text().split()[:2]
        folder = os.readlink(entry / "cwd")
    except (OSError, ValueError):
        return None
    start = stat.rsplit(")", 1)[1].split()[19]
    return folder, int(start), int(on_cpu) / 1e9, int(waiting) / 1e9


def sample(proc=Path("/proc"), names=SIMULATORS):
    """(pid, start tick) -> (folder, CPU s, waiting s) of every running simulator."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
        except OSError:
            continue
        if name not in names:
            continue
        times = process_times(entry)
        if times is not None:
            folder, start, on_cpu, waiting = times
            found[(int(entry.name), start)] = (folder, on_cpu, waiting)
    return found


def write_table(path, processes):
    """Write the latest sample of every process, replacing the file whole."""
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    lines = ["folder\tpid\tcpu_s\twait_s\n"]
    for (pid, _), (folder, on_cpu, waiting) in sorted(processes.items()):
        lines.append(f"{folder}\t{pid}\t{on_cpu:.2f}\t{waiting:.2f}\n")
    temporary.write_text("".join(lines))
    temporary.replace(path)


def read_table(path):
    """Rows of a sample table as (folder, CPU s, waiting s)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no CPU sample table")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != ["folder", "pid", "cpu_s", "wait_s"]:
        raise MeasureError(f"{path}: not a CPU sample table")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        try:
            if len(fields) != 4:
                raise ValueError
            rows.append((fields[0], float(fields[2]), float(fields[3])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled row {line!r}") from None
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.cpu_sampler TABLE", file=sys.stderr)
        return 2
    processes = {}
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    print(f"cpu_sampler: sampling {', '.join(SIMULATORS)} every {PERIOD_S:g} s into {argv[1]}", flush=True)

    # Keep the last sample of each process, since a run's times only grow
    while not stopped:
        processes.update(sample())
        write_table(argv[1], processes)
        time.sleep(PERIOD_S)
    processes.update(sample())
    write_table(argv[1], processes)
    print(f"cpu_sampler: {len(processes)} runs sampled", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
