"""The shared pool of ngspice slots: never more holders than cores less the foreign runs, and every waiter
gets a core."""

import os
import shutil
import subprocess
import threading
import time

from assure_lock.spice import MARK, CoreSlots, foreign_pids


class Holders:
    """Threads that each hold a core of the pool for a while, counting the most that hold one at once."""

    def __init__(self, slots, count, hold):
        self.slots, self.hold = slots, hold
        self.lock = threading.Lock()
        self.held = self.most = self.done = 0
        self.threads = [threading.Thread(target=self.work) for _ in range(count)]
        for thread in self.threads:
            thread.start()

    def work(self):
        with self.slots.core():
            with self.lock:
                self.held += 1
                self.most = max(self.most, self.held)
            time.sleep(self.hold)
            with self.lock:
                self.held -= 1
        with self.lock:
            self.done += 1

    def join(self):
        for thread in self.threads:
            thread.join(timeout=10)


def test_holders_never_exceed_the_count(tmp_path):
    holders = Holders(CoreSlots(tmp_path, count=2, poll=0.01, foreign=lambda: 0), 6, 0.05)
    holders.join()
    assert holders.done == 6
    assert holders.most == 2


def test_a_second_pool_on_the_same_folder_shares_the_cores(tmp_path):
    first = CoreSlots(tmp_path, count=1, poll=0.01, foreign=lambda: 0)
    second = CoreSlots(tmp_path, count=1, poll=0.01, foreign=lambda: 0)
    order = []

    def late():
        with second.core():
            order.append("second")

    with first.core():
        thread = threading.Thread(target=late)
        thread.start()
        time.sleep(0.1)
        order.append("first")
    thread.join(timeout=10)
    assert order == ["first", "second"]


def test_foreign_runs_take_cores_of_the_pool(tmp_path):
    foreign = [2]
    holders = Holders(CoreSlots(tmp_path, count=3, poll=0.01, foreign=lambda: foreign[0]), 4, 0.3)
    time.sleep(0.15)
    assert holders.most == 1
    foreign[0] = 0
    holders.join()
    assert holders.done == 4
    assert holders.most == 3


def test_no_core_while_foreign_runs_fill_the_machine(tmp_path):
    foreign = [2]
    slots = CoreSlots(tmp_path, count=2, poll=0.01, foreign=lambda: foreign[0])
    started = []

    def work():
        with slots.core():
            started.append(1)

    thread = threading.Thread(target=work)
    thread.start()
    time.sleep(0.2)
    assert not started
    foreign[0] = 1
    thread.join(timeout=10)
    assert started


def test_foreign_pids_leave_out_the_pools_own_runs(tmp_path):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on this machine")
    deck = tmp_path / "wait.spice"
    deck.write_text("wait\nv1 a 0 1\nr1 a 0 1k\n.control\nshell sleep 3\n.endc\n.end\n")
    ours = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                            env={**os.environ, MARK: "1"})
    theirs = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    time.sleep(1)
    seen = foreign_pids()
    ours.wait(timeout=30)
    theirs.wait(timeout=30)
    assert theirs.pid in seen
    assert ours.pid not in seen
