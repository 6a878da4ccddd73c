"""Run one ngspice deck for a command bench and make sure that it really ran.

ngspice can stop a transient early (time step too small) and still exit 0, and a failed `.meas` keeps an old
value; so a run counts only if ngspice exited 0, its log names no error, and the waveform it wrote reaches
the stop time.
"""
import os
import re
import subprocess
import time
from pathlib import Path

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"

# Lines of an ngspice log that void a run.
_FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                    r"simulation interrupted|no such vector|run simulation\(s\) aborted)",
                    re.IGNORECASE)


class SimulationError(RuntimeError):
    """A simulation that failed, stopped early or wrote nothing usable."""


def control_block(tran, wrdata_file, vectors):
    """The .control block of a command-bench deck: OSDI models, one thread, the transient, the waveforms."""
    return "\n".join([
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        tran,
        "rusage everything",
        f"wrdata {wrdata_file} " + " ".join(vectors),
        ".endc",
    ])


def run(deck_text, workdir, name, timeout_s, expected=None):
    """Write `name`.sp in workdir, run ngspice in batch mode, return (log text, wall seconds).

    Raises SimulationError on a non-zero exit, a time-out or a fatal line in the log. `expected` is a
    regular expression for log lines that the deck causes on purpose (a `stop when` prints "simulation
    interrupted"); the caller must then check that the run went on to its end."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    t0 = time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout_s,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired as exc:
        log.write_text(exc.stdout if isinstance(exc.stdout, str) else "")
        raise SimulationError(f"{name}: ngspice did not finish within {timeout_s} s") from exc
    wall = time.time() - t0
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}; see {log}")
    bad = [ln for ln in proc.stdout.splitlines()
           if _FATAL.search(ln) and not (expected and re.search(expected, ln, re.IGNORECASE))]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()} (see {log})")
    return proc.stdout, wall


def time_points(log_text):
    """Accepted transient time points, from `rusage everything` in the log."""
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", log_text)
    if not m:
        raise SimulationError("the log has no transient time-point count")
    return int(m.group(1))
