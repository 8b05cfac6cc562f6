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
    """Priority runs waiting for a slot whose process is still alive."""
    alive = []
    for marker in path.glob("waiting.*"):
        pid = int(marker.name.split(".")[1])
        try:
            os.kill(pid, 0)
            alive.append(marker)
        except ProcessLookupError:
            marker.unlink(missing_ok=True)
        except PermissionError:
            alive.append(marker)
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


def priority_default():
    """A bench on the longest chain sets MENFLAT_PRIORITY=1 for itself and its child processes."""
    value = os.environ.get("MENFLAT_PRIORITY", "0")
    if value not in ("0", "1"):
        raise ValueError(f"MENFLAT_PRIORITY must be 0 or 1, not {value!r}")
    return value == "1"


@contextmanager
def slot(priority=None):
    """Hold one core while a simulator runs.

    Each slot is a file locked with flock, so a slot comes free when its holder exits or dies. A priority run
    (the longest chain of sign-off) marks itself as waiting, and ordinary runs leave free slots to it. With
    MENFLAT_WORKERS set, a bench also runs no more simulators at once than that, however many threads wait."""
    if priority is None:
        priority = priority_default()
    limit = bench_limit()
    if limit is None:
        with machine_slot(priority):
            yield
        return
    with limit:
        with machine_slot(priority):
            yield


@contextmanager
def machine_slot(priority=False):
    path = folder()
    total = count()
    marker = path / f"waiting.{os.getpid()}.{time.monotonic_ns()}"
    if priority:
        marker.write_text("")
    handle = None
    try:
        while handle is None:
            if priority or not _waiters(path):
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
