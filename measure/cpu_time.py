#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_time.py    CPU time of the calling ngspice run
# ----------------------------------------------------------------------------

import os
import sys

SIMULATOR = "ngspice"
MAX_DEPTH = 8


def stat_fields(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def main():
    # ngspice's shell command starts a shell that starts this script, so the
    # run is found by climbing the parents, never by a fixed depth.
    pid = os.getppid()
    ticks = os.sysconf("SC_CLK_TCK")
    for _ in range(MAX_DEPTH):
        name, fields = stat_fields(pid)
        if name == SIMULATOR:
            user, system = int(fields[11]), int(fields[12])
            # the simulator's progress line may lack its newline
            print(f"\ncpu_s = {(user + system) / ticks:.1f}")
            return 0
        pid = int(fields[1])
        if pid <= 1:
            break
    print(f"cpu_time: no {SIMULATOR} among the parents", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
