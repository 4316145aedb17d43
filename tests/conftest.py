# ------------------------------------------------------------------------------
# conftest.py : import path of the bench helpers
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))


def peak_holders(held, level, count, guard=10.0):
    """Most tasks inside held(level) at once, with count + 1 tasks asking together.

    Those inside stay until count of them are in (or guard seconds pass), and
    then a moment longer, so that the last task has its chance to get in
    beside them; a pool that keeps its count lets it in only after one leaves.
    """
    import threading
    import time

    busy, peak, lock = [0], [0], threading.Lock()
    release = threading.Event()

    def work():
        with held(level):
            with lock:
                busy[0] += 1
                peak[0] = max(peak[0], busy[0])
            release.wait(guard)
            with lock:
                busy[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(count + 1)]
    for thread in threads:
        thread.start()
    end = time.monotonic() + guard
    while busy[0] < count and time.monotonic() < end:
        time.sleep(0.01)
    time.sleep(0.3)  # longer than the slot pool's poll
    release.set()
    for thread in threads:
        thread.join(guard)
    return peak[0]
