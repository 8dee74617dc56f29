"""The shared pool of ngspice slots: never more holders than cores, and every waiter gets a core."""

import threading
import time

from assure_lock.spice import CoreSlots


def test_holders_never_exceed_the_count(tmp_path):
    slots = CoreSlots(tmp_path, count=2, poll=0.01)
    lock = threading.Lock()
    held, most, done = [0], [0], []

    def work():
        with slots.core():
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.05)
            with lock:
                held[0] -= 1
        done.append(1)

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=10)
    assert len(done) == 6
    assert most[0] == 2


def test_a_second_pool_on_the_same_folder_shares_the_cores(tmp_path):
    first, second = CoreSlots(tmp_path, count=1, poll=0.01), CoreSlots(tmp_path, count=1, poll=0.01)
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
