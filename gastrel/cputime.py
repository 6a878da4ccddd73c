"""CPU seconds of a bench run."""
import argparse
import os
import resource
import sys
from pathlib import Path


def own_and_children():
    """CPU seconds of this process and of every child process it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        use = resource.getrusage(who)
        total += use.ru_utime + use.ru_stime
    return total


def _stat(pid):
    """Command name and the fields after it of /proc/PID/stat (the name may hold spaces)."""
    text = Path(f"/proc/{pid}/stat").read_text()
    return text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 1:].split()


def of_process(pid):
    """CPU seconds of a running process and of the children it has waited for."""
    _, fields = _stat(pid)
    # utime, stime, cutime and cstime are the stat file's fields 14 to 17, in clock ticks
    return sum(int(field) for field in fields[11:15]) / os.sysconf("SC_CLK_TCK")


def ancestor(name):
    """The nearest ancestor process whose command name is name, or None."""
    pid = os.getppid()
    while pid > 1:
        comm, fields = _stat(pid)
        if comm == name:
            return pid
        pid = int(fields[1])
    return None


def figure(seconds):
    """The figure line that signoff and CI read."""
    return f"cpu_s = {seconds:.1f}"


def print_cpu():
    """Print the bench's own and its simulators' CPU seconds as figure cpu_s; call it last."""
    print(figure(own_and_children()), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ancestor", help="command name of the process to report (default: the parent)")
    args = parser.parse_args(argv)

    # Report a deck's ngspice or a shell bench from outside it
    try:
        pid = ancestor(args.ancestor) if args.ancestor else os.getppid()
        if pid is None:
            print(f"cpu_s not read: no {args.ancestor} process above this one", flush=True)
            return 0
        print(figure(of_process(pid)), flush=True)
    except (OSError, ValueError, IndexError) as why:
        print(f"cpu_s not read: {why}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
