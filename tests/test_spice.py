# ------------------------------------------------------------------------------
# test_spice.py : run accounting of the ngspice helper
# ------------------------------------------------------------------------------

import concurrent.futures
import sys
from pathlib import Path

import pytest

from conftest import peak_holders
from pllbench import spice

BUSY = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end:\n    pass\nprint('busy done')"
IDLE = "import sys, time\ntime.sleep(0.6)\nprint('idle done', file=sys.stderr)\nsys.exit(3)"


def test_cpu_of_a_busy_child(tmp_path):
    code, log, cpu = spice.execute([sys.executable, "-c", BUSY], tmp_path)
    assert code == 0
    assert log == "busy done\n"
    assert 0.5 < cpu < 1.2


def test_cpu_is_not_wall_time_and_exit_code_is_kept(tmp_path):
    code, log, cpu = spice.execute([sys.executable, "-c", IDLE], tmp_path)
    assert code == 3
    assert log == "idle done\n"
    assert cpu < 0.3


def test_cpu_of_concurrent_children_is_their_own(tmp_path):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        busy = pool.submit(spice.execute, [sys.executable, "-c", BUSY], tmp_path)
        idle = pool.submit(spice.execute, [sys.executable, "-c", IDLE], tmp_path)
        busy_cpu, idle_cpu = busy.result()[2], idle.result()[2]
    assert 0.5 < busy_cpu < 1.2
    assert idle_cpu < 0.3


def test_stdout_comes_before_stderr(tmp_path):
    script = "import sys\nprint('late', file=sys.stderr, flush=True)\nprint('early', flush=True)"
    _, log, _ = spice.execute([sys.executable, "-c", script], tmp_path)
    assert log == "early\nlate\n"


def test_missing_program_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.execute([str(tmp_path / "no_such_program")], tmp_path)


def test_echo_carries_the_cpu_time(capsys):
    spice.echo("osc_00_0", "Initial Transient Solution\n", 9.4, cpu=8.26)
    first = capsys.readouterr().out.splitlines()[0]
    assert first == "# ngspice osc_00_0: ok in 9 s, cpu 8.3 s"


# ------------------------------------------------------------------------------
# Machine slots
# ------------------------------------------------------------------------------

def _order_of_grants(tmp_path, levels):
    """Waiters of these levels queue behind one held slot; the order they get it in."""
    import threading
    import time

    slots = spice.Slots(tmp_path / "slots", 1)
    granted, lock = [], threading.Lock()

    def wait(level, index):
        with slots.held(level):
            with lock:
                granted.append((level, index))
            time.sleep(0.05)

    with slots.held(0):
        threads = []
        for index, level in enumerate(levels):
            thread = threading.Thread(target=wait, args=(level, index))
            thread.start()
            threads.append(thread)
            while len(list(slots.waiting.iterdir())) < len(threads):
                time.sleep(0.001)
    for thread in threads:
        thread.join()
    return granted


def test_slots_go_by_priority_in_both_orders(tmp_path):
    assert _order_of_grants(tmp_path / "a", [3, 1]) == [(1, 1), (3, 0)]
    assert _order_of_grants(tmp_path / "b", [1, 3]) == [(1, 0), (3, 1)]


def test_a_better_ticket_that_arrives_while_the_slots_are_tried_keeps_its_turn(tmp_path, monkeypatch):
    import os

    slots = spice.Slots(tmp_path, 1)
    worse = slots.waiting / f"03-{5:020d}-{os.getpid()}-1"
    better = slots.waiting / f"01-{9:020d}-{os.getpid()}-2"
    worse.touch()
    real_try = slots._try

    def arriving(path):
        better.touch()
        return real_try(path)

    monkeypatch.setattr(slots, "_try", arriving)
    assert slots.attempt(worse) == (None, 1)
    monkeypatch.setattr(slots, "_try", real_try)
    handle, ahead = slots.attempt(better)
    assert handle is not None and ahead == 0
    handle.close()


def test_slots_keep_asking_order_within_a_priority(tmp_path):
    assert _order_of_grants(tmp_path, [2, 2, 1]) == [(1, 2), (2, 0), (2, 1)]


def test_slots_never_exceed_their_count(tmp_path):
    slots = spice.Slots(tmp_path, 2)
    assert peak_holders(slots.held, spice.LOWEST, 2) == 2


def _dead_pid():
    import subprocess

    finished = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    return int(finished.stdout)


def test_a_dead_owners_ticket_is_dropped(tmp_path):
    pid = _dead_pid()
    slots = spice.Slots(tmp_path, 1)
    stale = slots.waiting / f"00-{0:020d}-{pid}-1"
    stale.touch()
    with slots.held(spice.LOWEST):
        pass
    assert not stale.exists()


def test_rank_checks_only_the_tickets_that_could_take_a_slot(tmp_path):
    import os

    slots = spice.Slots(tmp_path, 2)
    dead, live = _dead_pid(), os.getpid()
    first_dead = slots.waiting / f"00-{1:020d}-{dead}-1"
    last_dead = slots.waiting / f"00-{5:020d}-{dead}-1"
    for path in (first_dead, last_dead):
        path.touch()
    for order in (2, 3, 4):
        (slots.waiting / f"00-{order:020d}-{live}-1").touch()
    mine = slots.waiting / f"09-{0:020d}-{live}-2"
    # the first dead ticket is checked and dropped, the last lies past two live ones
    assert slots.rank(mine) == 4
    assert not first_dead.exists() and last_dead.exists()


def test_poll_seconds_grow_with_the_square_of_the_place():
    assert spice.poll_seconds(0, 8) == pytest.approx(0.1)
    assert spice.poll_seconds(8, 8) == pytest.approx(0.4)
    assert spice.poll_seconds(16, 8) == pytest.approx(0.9)
    assert spice.poll_seconds(1000, 8) == spice.POLL_LONGEST


def test_a_garbled_ticket_fails(tmp_path):
    slots = spice.Slots(tmp_path, 1)
    (slots.waiting / "not-a-ticket").touch()
    with pytest.raises(spice.SimulationError):
        with slots.held(spice.LOWEST):
            pass


def test_slots_come_from_the_environment(tmp_path):
    assert spice.machine_slots({}) is None
    slots = spice.machine_slots({"PLLBENCH_SLOTS_DIR": str(tmp_path), "PLLBENCH_SLOTS": "3"})
    assert slots.count == 3 and len(list(tmp_path.glob("slot*"))) == 3
    for count in ("", "x", "-1"):
        with pytest.raises(spice.SimulationError):
            spice.machine_slots({"PLLBENCH_SLOTS_DIR": str(tmp_path), "PLLBENCH_SLOTS": count})
    with pytest.raises(ValueError):
        spice.machine_slots({"PLLBENCH_SLOTS_DIR": str(tmp_path), "PLLBENCH_SLOTS": "0"})


def test_a_priority_is_a_digit():
    assert spice._level("0") == 0 and spice._level("9") == 9
    for text in ("", "10", "-1", "high"):
        with pytest.raises(spice.SimulationError):
            spice._level(text)


# ------------------------------------------------------------------------------
# Operating point retries
# ------------------------------------------------------------------------------

DECK = "* deck\n.option method=trap trtol=1 noopiter gminfactor=3\nv1 a 0 1\n.end\n"


def test_the_stepping_factor_goes_down_its_list_and_then_stops():
    second = spice.next_gmin(DECK)
    assert ".option method=trap trtol=1 noopiter gminfactor=10\n" in second
    third = spice.next_gmin(second)
    assert "gminfactor=2\n" in third
    assert spice.next_gmin(third) is None
    assert spice.next_gmin(DECK.replace("gminfactor=3", "gminfactor=7")) is None
    assert spice.next_gmin(DECK.replace(" gminfactor=3", "")) is None


def test_only_the_varactor_overflow_is_retried():
    assert spice.varactor_overflow("Note: Starting dynamic gmin stepping\nError: 1091.31 out of range for cosh\n")
    assert spice.varactor_overflow("Note: Starting dynamic gmin stepping\nError: -2.99889e+307, -8 out of range for *\n")
    assert not spice.varactor_overflow("Error: 12 out of range for sqrt\n")
    assert not spice.varactor_overflow("Error: Timestep too small\n")
    assert not spice.varactor_overflow("")


def test_a_deck_that_overflows_runs_again_and_counts_both_runs(tmp_path, monkeypatch):
    logs = iter([(1, "Error: 1091.31 out of range for cosh\n", 2.0), (0, "done\n", 5.0)])
    seen = []

    def fake(command, folder):
        seen.append((Path(folder) / command[-1]).read_text())
        return next(logs)

    monkeypatch.setattr(spice, "execute", fake)
    log, cpu = spice.run_timed(DECK, tmp_path, "twin")
    assert log == "done\n" and cpu == 7.0
    assert "gminfactor=3" in seen[0] and "gminfactor=10" in seen[1]


def test_a_deck_that_overflows_on_every_factor_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "execute", lambda command, folder: (1, "Error: 1091.31 out of range for cosh\n", 1.0))
    with pytest.raises(spice.SimulationError):
        spice.run(DECK, tmp_path, "twin")
