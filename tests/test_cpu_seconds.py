import subprocess
import sys

from turvane.spice import cpu_seconds


def test_cpu_seconds_counts_a_finished_child():
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = cpu_seconds() - before
    assert 0.3 <= spent < 3.0


def test_cpu_seconds_counts_this_process():
    before = cpu_seconds()
    total = 0
    for value in range(2_000_000):
        total += value
    assert cpu_seconds() > before
