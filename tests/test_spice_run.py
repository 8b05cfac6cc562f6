"""The simulator runner's exit code, output, CPU time and time-out"""

import os
import sys

from menflat import spice

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass\nprint('done')"


def test_cpu_time_of_a_busy_child(tmp_path):
    code, output, cpu = spice.timed_run([sys.executable, "-c", BUSY.format(seconds=0.4)], tmp_path, dict(os.environ), 30)
    assert code == 0 and output.strip() == "done"
    # A factor of 2 either way fails: the child's own CPU, not the wall time or the parent's
    assert 0.35 < cpu < 0.8


def test_a_sleeping_child_uses_no_cpu(tmp_path):
    code, _, cpu = spice.timed_run([sys.executable, "-c", "import time; time.sleep(0.5)"], tmp_path, dict(os.environ), 30)
    assert code == 0 and cpu < 0.2


def test_exit_code_and_stderr(tmp_path):
    code, output, _ = spice.timed_run([sys.executable, "-c", "import sys; sys.stderr.write('bad'); sys.exit(3)"],
                                      tmp_path, dict(os.environ), 30)
    assert code == 3 and "bad" in output


def test_time_out_kills(tmp_path):
    code, output, _ = spice.timed_run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, dict(os.environ), 0.3)
    assert code is None and output == ""
