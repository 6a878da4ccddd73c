"""CPU seconds tests"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from gastrel import cputime

ROOT = Path(__file__).resolve().parent.parent
# signoff's reading of a figure line, and the start of a line that it takes for an ngspice error
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)")
BUSY = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3:\n    pass\n"


def test_children_counted_once_waited():
    before = cputime.own_and_children()
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    assert cputime.own_and_children() - before >= 0.25


def test_running_process_read_from_proc():
    child = subprocess.Popen([sys.executable, "-c", BUSY + "import sys\nsys.stdin.read()\n"],
                             stdin=subprocess.PIPE)
    try:
        time.sleep(1.0)
        assert cputime.of_process(child.pid) >= 0.25
    finally:
        child.communicate(b"")


def test_figure_reads_as_a_number():
    name, value = FIGURE.match(cputime.figure(12.345)).groups()
    assert (name, float(value)) == ("cpu_s", 12.3)


def test_parent_from_a_shell():
    env = dict(os.environ, PY=sys.executable, BUSY=BUSY)
    out = subprocess.run(["bash", "-c", '"$PY" -c "$BUSY"; "$PY" -m gastrel.cputime'], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=True).stdout
    assert float(FIGURE.match(out.splitlines()[-1]).group(2)) >= 0.25


def test_missing_ancestor_said_plainly():
    out = subprocess.run([sys.executable, str(ROOT / "gastrel" / "cputime.py"), "--ancestor", "no-such-name"],
                         capture_output=True, text=True, check=True).stdout.strip()
    assert out.startswith("cpu_s not read")
    assert not FIGURE.match(out) and not ERROR.match(out)


def test_ancestor_found_by_name():
    assert cputime.ancestor(Path(f"/proc/{os.getppid()}/comm").read_text().strip()) == os.getppid()
    assert cputime.ancestor("no-such-name") is None

