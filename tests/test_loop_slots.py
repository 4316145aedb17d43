# ------------------------------------------------------------------------------
# test_loop_slots.py : process slots of the loop bench
# ------------------------------------------------------------------------------

import threading
import time

import loop
from conftest import peak_holders


def hold_then_ask(slots, asks):
    """Hold every slot while the asks queue, then free them; returns the order in which the asks ran."""
    order, started = [], []
    lock = threading.Lock()

    def ask(name, priority):
        started.append(name)
        with slots.held(priority):
            with lock:
                order.append(name)
            time.sleep(0.02)

    holders = [slots.held(0) for _ in range(slots.free)]
    for holder in holders:
        holder.__enter__()
    threads = []
    for name, priority in asks:
        thread = threading.Thread(target=ask, args=(name, priority))
        thread.start()
        threads.append(thread)
        while name not in started or len(slots.waiting) < len(threads):
            time.sleep(0.001)
    for holder in holders:
        holder.__exit__(None, None, None)
    for thread in threads:
        thread.join(5)
    return order


def test_lower_priority_number_goes_first():
    assert hold_then_ask(loop.Slots(1), [("step", 2), ("settle", 1), ("ten", 0)]) == ["ten", "settle", "step"]
    assert hold_then_ask(loop.Slots(1), [("ten", 0), ("step", 2), ("settle", 1)]) == ["ten", "settle", "step"]


def test_equal_priorities_keep_their_order():
    assert hold_then_ask(loop.Slots(1), [("phase", 2), ("frequency", 2)]) == ["phase", "frequency"]


def test_no_more_than_the_count_at_once():
    slots = loop.Slots(3)
    assert peak_holders(slots.held, 1, 3) == 3
    assert slots.free == 3
