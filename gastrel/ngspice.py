"""ngspice runs of the command benches"""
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


# What ngspice prints when a transient pauses at a `stop when` breakpoint of the deck's own control script.
_STOP = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b")
_PAUSE = re.compile(r"^\s*(doAnalyses: pause requested|(tran )?simulation interrupted)\s*$")


# An operating point that ngspice found by stepping after a singular matrix.
_SINGULAR = re.compile(r"^\s*Warning: singular matrix", re.IGNORECASE)
_STEPPED = re.compile(r"^\s*Note: .*(gmin|source) stepping completed", re.IGNORECASE)
_OP_NOTE = re.compile(r"^\s*(Note: |Warning: (singular matrix|dynamic gmin stepping failed|true gmin stepping "
                      r"failed|source stepping failed))", re.IGNORECASE)


def _recovered(lines, i):
    """True when the stepping notes after line i end in a completed gmin or source stepping (KLU warns of a
    singular matrix at each of several steps, so the notes may run long)."""
    for ln in lines[i + 1:]:
        if not ln.strip():
            continue
        if _STEPPED.search(ln):
            return True
        if not _OP_NOTE.search(ln):
            return False
    return False


def fatal_lines(log_text, stops=0, expected=None):
    """Lines of an ngspice log that void the run.

    A deck whose control script pauses the transient at `stop` breakpoints and resumes it expects exactly
    `stops` pauses: the pause messages that follow each met stop condition are then not fatal, and a count
    of met conditions other than `stops` is (the run paused where it should not, or missed a pause).
    `expected` is a regular expression for other log lines that the deck causes on purpose; the caller
    must then check that the run went on to its end. A singular matrix met while ngspice looks for an
    operating point is not fatal when a gmin or source stepping completes right after it (the operating
    point was found); any other singular matrix is."""
    lines = log_text.splitlines()
    met = sum(1 for ln in lines if _STOP.search(ln))
    bad = []
    for i, ln in enumerate(lines):
        if stops and _PAUSE.search(ln):
            continue
        if _SINGULAR.search(ln) and _recovered(lines, i):
            continue
        if expected and re.search(expected, ln, re.IGNORECASE):
            continue
        if _FATAL.search(ln):
            bad.append(ln.strip())
    if met != stops:
        bad.append(f"{met} stop conditions met, {stops} expected")
    return bad


def run(deck_text, workdir, name, timeout_s, expected=None, stops=0):
    """Write `name`.sp in workdir, run ngspice in batch mode, return (log text, wall seconds).

    Raises SimulationError on a non-zero exit, a time-out or a fatal line in the log (fatal_lines, with
    its `stops` and `expected`). `stops` may be a tuple of pause counts, any one of which passes.

    ngspice can stop a transient early (time step too small) and still exit 0, and a failed .meas keeps an
    old value, so a run counts only if ngspice exited 0, its log names no error and the waveform it wrote
    reaches the stop time.
    """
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
    counts = stops if isinstance(stops, tuple) else (stops,)
    bads = [fatal_lines(proc.stdout, n, expected) for n in counts]
    bad = bads[0] if all(bads) else []
    if bad:
        raise SimulationError(f"{name}: {bad[0]} (see {log})")
    return proc.stdout, wall


# An operating point that ngspice did not find (its gmin and source stepping failed)
_NO_OP = re.compile(r"stepping failed|operating point failed|op failed|no convergence in dc", re.IGNORECASE)


def no_operating_point(log_text):
    """True when a run's log shows that ngspice found no operating point."""
    return bool(_NO_OP.search(log_text))


def run_klu(make, workdir, name, timeout_s, stops=0, klu=True):
    """Run make(klu), the deck's text for a solver: with KLU first (klu True), and again on the default
    Sparse solver when KLU found no operating point, its log kept as NAME_klu.log. Returns (log text, wall
    seconds, solver). Any other failure raises as run() does."""
    if klu:
        try:
            log, wall = run(make(True), workdir, name, timeout_s, stops=stops)
            return log, wall, "KLU"
        except SimulationError:
            path = Path(workdir) / f"{name}.log"
            if not (path.exists() and no_operating_point(path.read_text())):
                raise
            path.replace(path.with_name(f"{name}_klu.log"))
    log, wall = run(make(False), workdir, name, timeout_s, stops=stops)
    return log, wall, "Sparse"


def check_reached(t_end, tstop, name):
    """Raise SimulationError unless a transient's last time point reaches its stop time (within 0.1 %)."""
    if not t_end >= 0.999 * tstop:
        raise SimulationError(f"{name}: the transient stopped at {t_end:.4g} s of {tstop:.4g} s")


def time_points(log_text):
    """Accepted transient time points, from `rusage everything` in the log."""
    m = re.search(r"Transient timepoints\s*=\s*(\d+)", log_text)
    if not m:
        raise SimulationError("the log has no transient time-point count")
    return int(m.group(1))
