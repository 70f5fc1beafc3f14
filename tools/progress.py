#!/usr/bin/env python3
"""Progress of a running transient bench: the code sequencer's entry lines, read from its logs as they grow.

Command line: python3 tools/progress.py 'GLOB' PID prints each new line 'duidac_stim: entry ...' of the
files that GLOB matches, prefixed with the file's name, until process PID ends; then the last lines once more.
"""

import glob
import os
import sys
import time

MARK = "duidac_stim: entry "
POLL_S = 5.0


def alive(pid):
    """Whether process pid still runs (a zombie counts as ended)."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            return f.read().rsplit(")", 1)[1].split()[0] != "Z"
    except (OSError, IndexError):
        return False


def new_lines(pattern, offsets):
    """Entry lines added to the matching files since the last call, as (name, line).

    Offsets are kept by inode: a log that a bench renames (a half rerun) is not read again from its start,
    and the new log under the old name is read from its own start."""
    found = []
    for path in sorted(glob.glob(pattern)):
        try:
            with open(path, errors="replace") as f:
                inode = os.fstat(f.fileno()).st_ino
                f.seek(offsets.get(inode, 0))
                text = f.read()
                offsets[inode] = f.tell()
        except OSError:
            continue
        name = os.path.splitext(os.path.basename(path))[0]
        found += [(name, line) for line in text.splitlines() if line.startswith(MARK)]
    return found


def main(argv):
    if len(argv) != 3 or not argv[2].isdigit():
        print("usage: progress.py 'GLOB' PID", file=sys.stderr)
        return 2
    pattern, pid = argv[1], int(argv[2])
    offsets = {}
    while True:
        running = alive(pid)
        for name, line in new_lines(pattern, offsets):
            print(f"{name}: {line[len('duidac_stim: '):]}", flush=True)
        if not running:
            return 0
        time.sleep(POLL_S)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
