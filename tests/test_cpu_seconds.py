# ------------------------------------------------------------------
# test_cpu_seconds.py   CPU seconds that the benches print
# ------------------------------------------------------------------

import subprocess
import sys

from atiwake.cosim import cpu_seconds


def test_cpu_of_a_waited_child_is_counted():
    before = cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    grown = cpu_seconds() - before
    assert 0.25 < grown < 2.0
