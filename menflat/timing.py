"""Wall and CPU time of a bench"""

import atexit
import os
import time


def cpu_seconds():
    """CPU time of every child process that has ended and been waited for: ngspice, Icarus, OpenROAD."""
    times = os.times()
    return times.children_user + times.children_system


def lines(name, wall, cpu):
    return [f"{name}: wall {wall / 60:.2f} min, CPU of its simulator runs {cpu / 60:.2f} min",
            f"bench_wall_minutes = {wall / 60:.4g}",
            f"bench_cpu_minutes = {cpu / 60:.4g}"]


def report(name):
    """Print the bench's wall time and its simulators' CPU time when it exits, on failure too."""
    started, cpu_before = time.monotonic(), cpu_seconds()

    def done():
        for line in lines(name, time.monotonic() - started, cpu_seconds() - cpu_before):
            print(line, flush=True)

    atexit.register(done)
