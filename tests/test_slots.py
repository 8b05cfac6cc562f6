import os
import subprocess
import sys
import threading
import time

import pytest

from menflat import slots, timing


@pytest.fixture
def one_core(tmp_path, monkeypatch):
    monkeypatch.setenv("MENFLAT_SLOTS", str(tmp_path))
    monkeypatch.setenv("MENFLAT_CORES", "1")
    monkeypatch.delenv("MENFLAT_WORKERS", raising=False)
    monkeypatch.delenv("MENFLAT_PRIORITY", raising=False)
    return tmp_path


def test_second_run_waits_for_the_slot(one_core):
    order = []
    held = threading.Event()

    def first():
        with slots.slot():
            held.set()
            time.sleep(0.5)
            order.append("first done")

    def second():
        held.wait()
        with slots.slot():
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert order == ["first done", "second in"]


def test_two_cores_run_side_by_side(one_core, monkeypatch):
    monkeypatch.setenv("MENFLAT_CORES", "2")
    inside = []
    with slots.slot():
        with slots.slot():
            inside.append(True)
    assert inside == [True]


def waits_behind(marker, priority):
    """True when a run of this level waits while the marked run waits, and goes once the marker is gone."""
    marker.write_text("")
    got = threading.Event()

    def take():
        with slots.slot(priority=priority):
            got.set()

    thread = threading.Thread(target=take, daemon=True)
    thread.start()
    time.sleep(0.6)
    held = not got.is_set()
    marker.unlink()
    thread.join(2)
    return held and got.is_set()


def test_ordinary_run_leaves_a_free_slot_to_a_waiting_priority_run(one_core):
    assert waits_behind(one_core / f"waiting.1.{os.getpid()}.1", 0)


def test_marker_of_a_dead_process_is_cleared(one_core):
    child = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    marker = one_core / f"waiting.1.{int(child.stdout)}.1"
    marker.write_text("")
    with slots.slot():
        pass
    assert not marker.exists()


def test_priority_run_takes_a_slot_past_other_waiters(one_core):
    (one_core / f"waiting.1.{os.getpid()}.1").write_text("")
    with slots.slot(priority=True):
        pass


def test_a_higher_level_goes_first(one_core):
    print("a level-1 run waits while a level-2 run waits, and goes once it has gone")
    assert waits_behind(one_core / f"waiting.2.{os.getpid()}.1", 1)
    # A level-1 waiter does not hold back a level-2 run
    (one_core / f"waiting.1.{os.getpid()}.2").write_text("")
    with slots.slot(priority=2):
        pass


def test_priority_level_from_the_environment(monkeypatch):
    monkeypatch.setenv("MENFLAT_PRIORITY", "2")
    assert slots.priority_level() == 2 and slots.priority_level(True) == 1 and slots.priority_level(0) == 0
    for garbled in ("high", "-1", "10", ""):
        monkeypatch.setenv("MENFLAT_PRIORITY", garbled)
        with pytest.raises(ValueError):
            slots.priority_level()


def test_garbled_core_count_fails(monkeypatch):
    monkeypatch.setenv("MENFLAT_CORES", "two")
    with pytest.raises(ValueError):
        slots.count()
    monkeypatch.setenv("MENFLAT_CORES", "0")
    with pytest.raises(ValueError):
        slots.count()


def test_child_cpu_time_is_counted():
    before = timing.cpu_seconds()
    busy = "import time\nwhile time.process_time() < 0.4: pass\n"
    subprocess.run([sys.executable, "-c", busy], check=True)
    used = timing.cpu_seconds() - before
    assert 0.35 < used < 0.7


def test_timing_lines_in_minutes():
    text = timing.lines("loop", 120.0, 30.0)
    assert text[1] == "bench_wall_minutes = 2"
    assert text[2] == "bench_cpu_minutes = 0.5"
    assert "wall 2.00 min" in text[0] and "CPU of its simulator runs 0.50 min" in text[0]


def test_workers_cap_the_bench_below_the_machine_slots(one_core, monkeypatch):
    print("with four machine slots and MENFLAT_WORKERS=2, a third run waits for one of the first two")
    monkeypatch.setenv("MENFLAT_CORES", "4")
    monkeypatch.setenv("MENFLAT_WORKERS", "2")
    inside, most, lock = [0], [0], threading.Lock()

    def run():
        with slots.slot():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.3)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert most[0] == 2


def test_garbled_workers_fail(one_core, monkeypatch):
    monkeypatch.setenv("MENFLAT_WORKERS", "two")
    with pytest.raises(ValueError):
        with slots.slot():
            pass


def test_priority_from_the_environment(one_core, monkeypatch):
    monkeypatch.setenv("MENFLAT_PRIORITY", "1")
    (one_core / f"waiting.1.{os.getpid()}.1").write_text("")
    with slots.slot():
        pass
    monkeypatch.setenv("MENFLAT_PRIORITY", "0")
    assert slots.priority_level() == 0
