import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

PROC = Path("/proc")


class CpuError(RuntimeError):
    """CPU time that can't be read."""


# CHILDREN OF A COMMAND
def children_seconds():
    """User and system seconds of every child process waited for so far, with their own children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command):
    """Exit status of the command, and the CPU seconds that it and its children used."""
    before = children_seconds()
    try:
        status = subprocess.run(command).returncode
    except OSError as error:
        raise CpuError(f"{command[0]}: {error}") from None
    return status, children_seconds() - before


# A RUNNING ANCESTOR
def _stat(pid, proc):
    """(command name, parent id, CPU ticks) from /proc/PID/stat."""
    try:
        text = (proc / str(pid) / "stat").read_text()
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        return name, int(fields[1]), int(fields[11]) + int(fields[12])  # ppid, utime + stime
    except (OSError, ValueError, IndexError) as error:
        raise CpuError(f"{proc / str(pid) / 'stat'} can't be read: {error}") from None


def ancestor_seconds(name, start=None, proc=PROC, ticks_per_second=None):
    """CPU seconds so far of the nearest process above start (default: this one's parent) named name.

    ngspice calls this from its control block, through a shell, to print its own CPU time.
    """
    pid = os.getppid() if start is None else start
    ticks_per_second = ticks_per_second or os.sysconf("SC_CLK_TCK")
    seen = set()
    while pid > 0 and pid not in seen:
        seen.add(pid)
        command, parent, ticks = _stat(pid, proc)
        if command == name:
            return ticks / ticks_per_second
        pid = parent
    raise CpuError(f"no process named {name} above process {start or os.getppid()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of a bench command, or of a running ngspice")
    parser.add_argument("--ancestor", metavar="NAME", help="print the CPU seconds of the nearest process above "
                        "this one named NAME, and nothing else")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="command to run; its CPU seconds follow its output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.ancestor:
            if arguments.command:
                parser.error("--ancestor takes no command")
            print(f"{ancestor_seconds(arguments.ancestor):.2f}")
            return 0
        if not arguments.command:
            parser.error("no command given")
        status, seconds = run(arguments.command)
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_seconds = {seconds:.1f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
