# ------------------------------------------------------------------------------
# conftest.py : import path of the bench helpers
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))


def peak_holders(held, level, tasks=12, seconds=0.02):
    """Most tasks inside held(level) at once, with tasks threads each holding it for a moment."""
    import threading
    import time

    busy, peak, lock = [0], [0], threading.Lock()

    def work():
        with held(level):
            with lock:
                busy[0] += 1
                peak[0] = max(peak[0], busy[0])
            time.sleep(seconds)
            with lock:
                busy[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(tasks)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    return peak[0]
