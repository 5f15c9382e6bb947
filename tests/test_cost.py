import subprocess
import sys
import time

from norsha.cost import cost_line, cpu_seconds


def test_child_cpu_counts():
    before = cpu_seconds()
    # a child that spins about 0.3 s of CPU
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = cpu_seconds() - before
    assert 0.25 <= spent <= 0.6


def test_a_sleeping_child_costs_wall_not_cpu():
    started = time.monotonic()
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.4)"], check=True)
    assert cpu_seconds() - before < 0.2
    line = cost_line(started)
    assert line.startswith("# wall time ") and ", cpu " in line and line.endswith(" s")
    wall = float(line.split()[3])
    assert wall <= 1
