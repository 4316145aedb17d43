# ------------------------------------------------------------------------------
# test_spice.py : run accounting of the ngspice helper
# ------------------------------------------------------------------------------

import concurrent.futures
import sys

import pytest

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
