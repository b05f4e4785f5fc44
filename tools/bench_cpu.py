#!/usr/bin/env python3
"""CPU seconds of the ngspice run that calls this script with its shell command.

The deck's last control line runs it, so the figure bench_cpu_s in the run's
log holds the whole simulation: the ngspice process found up the chain of
parents, with the children it has waited for (the second-pass scripts).
"""

import os
import resource
import sys
from pathlib import Path

SIMULATOR = "ngspice"


class CpuError(Exception):
    pass


def stat_fields(pid, proc="/proc"):
    """Name, parent and CPU ticks (own and waited-for children's) of one process."""
    try:
        text = Path(proc, str(pid), "stat").read_text()
    except OSError as error:
        raise CpuError(f"cannot read the stat of process {pid}: {error.strerror}")
    # The name sits in parentheses and may itself hold spaces or parentheses
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        parent = int(fields[1])
        ticks = sum(int(fields[index]) for index in (11, 12, 13, 14))
    except (ValueError, IndexError):
        raise CpuError(f"garbled stat of process {pid}")
    return name, parent, ticks


def simulator_seconds(pid, proc="/proc", ticks_per_second=None):
    """CPU seconds of the nearest process named ngspice at or above pid."""
    ticks_per_second = ticks_per_second or os.sysconf("SC_CLK_TCK")
    seen = set()
    while pid > 1 and pid not in seen:
        seen.add(pid)
        name, parent, ticks = stat_fields(pid, proc)
        if name == SIMULATOR:
            return ticks / ticks_per_second
        pid = parent
    raise CpuError(f"no {SIMULATOR} process above this one")


def own_seconds():
    """CPU seconds of this process and its waited-for children, for command benches."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def main():
    try:
        seconds = simulator_seconds(os.getppid())
    except CpuError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    print(f"bench_cpu_s = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
