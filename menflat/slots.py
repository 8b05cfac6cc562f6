"""Core slots shared by every simulator process of the project"""

import fcntl
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POLL_SECONDS = 0.2
_limits = {}
_limits_lock = threading.Lock()


def count():
    """Slots: MENFLAT_CORES if set, else the machine's cores."""
    value = os.environ.get("MENFLAT_CORES")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise ValueError(f"MENFLAT_CORES must be a whole number of 1 or more, not {value!r}")
        return int(value)
    return os.cpu_count() or 1


def folder():
    """One folder for every bench of both configurations, so that their processes share one count."""
    path = Path(os.environ.get("MENFLAT_SLOTS") or ROOT / "build" / "slots")
    path.mkdir(parents=True, exist_ok=True)
    return path


def _waiters(path):
    """Levels of the priority runs waiting for a slot whose process is still alive."""
    alive = []
    for marker in path.glob("waiting.*"):
        _, level, pid, _ = marker.name.split(".")
        try:
            os.kill(int(pid), 0)
            alive.append(int(level))
        except ProcessLookupError:
            marker.unlink(missing_ok=True)
        except PermissionError:
            alive.append(int(level))
    return alive


def bench_limit():
    """This process's own cap on simulators at once: a semaphore of MENFLAT_WORKERS if set, else None."""
    value = os.environ.get("MENFLAT_WORKERS")
    if not value:
        return None
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"MENFLAT_WORKERS must be a whole number of 1 or more, not {value!r}")
    with _limits_lock:
        return _limits.setdefault(int(value), threading.BoundedSemaphore(int(value)))


# Each bench's level in the slots, for its runs and its child processes; any other bench is 0. The loop bench holds
# the longest chains of sign-off (its whole run at typical goes higher still, menflat.loop.WHOLE_PRIORITY). The
# model bench's tank table and ISF runs form a serial chain of about 8 minutes a corner, and the flow is one process
# of about 7 minutes. The pump samples and the logic cases are short runs that would otherwise wait behind everything
# and run into their time-outs.
BENCH_LEVELS = {"loop": 2, "model": 1, "flow": 1, "pump": 1, "logic": 1}


def bench_level(bench):
    """Set MENFLAT_PRIORITY for a bench and its child processes, unless it is set already."""
    os.environ.setdefault("MENFLAT_PRIORITY", str(BENCH_LEVELS.get(bench, 0)))
    return priority_level()


def priority_level(priority=None):
    """A run's level: an explicit level (True is 1, False 0), else MENFLAT_PRIORITY, else 0.

    The benches on the longest chains of sign-off set MENFLAT_PRIORITY for themselves and their child processes."""
    if priority is None:
        value = os.environ.get("MENFLAT_PRIORITY", "0")
        if not value.isdigit() or len(value) != 1:
            raise ValueError(f"MENFLAT_PRIORITY must be a level from 0 to 9, not {value!r}")
        return int(value)
    return int(priority)


@contextmanager
def slot(priority=None):
    """Hold one core while a simulator runs.

    Each slot is a file locked with flock, so a slot comes free when its holder exits or dies. A run of level 1 or
    more marks itself as waiting, and runs of a lower level leave free slots to it. With MENFLAT_WORKERS set, a
    bench also runs no more simulators at once than that, however many threads wait."""
    priority = priority_level(priority)
    limit = bench_limit()
    if limit is None:
        with machine_slot(priority):
            yield
        return
    with limit:
        with machine_slot(priority):
            yield


@contextmanager
def machine_slot(priority=0):
    path = folder()
    total = count()
    level = priority_level(priority)
    marker = path / f"waiting.{level}.{os.getpid()}.{time.monotonic_ns()}"
    if level:
        marker.write_text("")
    handle = None
    try:
        while handle is None:
            if all(other <= level for other in _waiters(path)):
                for index in range(total):
                    candidate = open(path / f"slot{index}.lock", "a")
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        handle = candidate
                        break
                    except BlockingIOError:
                        candidate.close()
            if handle is None:
                time.sleep(POLL_SECONDS)
        marker.unlink(missing_ok=True)
        yield
    finally:
        marker.unlink(missing_ok=True)
        if handle is not None:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()
