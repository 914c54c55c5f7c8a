# ==============================================================================
# schedule.py   CPU minutes of every run of a sign-off
# ==============================================================================

# Each run of signoff leaves the command it started (NAME.log.cmd) beside
# that command's log (NAME.log), run.log for a deck and command.log for a
# command bench. The run took the time between the two
# files' last writes, on one thread unless the bench is named in THREADS.
# The table groups the runs by bench and sums them.

import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

THREADS = {"flow": 2}


class ScheduleError(Exception):
    """A sign-off folder whose runs cannot be timed."""


def runs(folder):
    """(group, bench, corner, minutes) of every run folder below folder."""
    found = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        run = command.parent
        log = run / command.name[:-len(".cmd")]
        if not log.exists():
            raise ScheduleError(f"{run} has no {log.name}, so the run did not end")
        parts = run.relative_to(folder).parts
        if parts[:1] == ("faults",) and len(parts) == 2 and command.name == "run.log.cmd":
            continue        # a fault's whole run, whose own runs lie below it
        if command.name == "post.log.cmd":
            group, bench, corner = "spec", "post scripts", "/".join(parts)
        elif command.name not in ("run.log.cmd", "command.log.cmd"):
            group, bench, corner = "/".join(parts), command.name[:-len(".log.cmd")], "-"
        elif len(parts) < 3:
            raise ScheduleError(f"{run} is not GROUP/BENCH/CORNER below {folder}")
        else:
            group, bench, corner = parts[0], parts[-2], parts[-1]
            if group != "spec":
                group = "/".join(parts[:-2])
        seconds = os.path.getmtime(log) - os.path.getmtime(command)
        if seconds < 0:
            raise ScheduleError(f"{log} is older than the command that wrote it")
        found.append((group, bench, corner, THREADS.get(bench, 1) * seconds / 60))
    if not found:
        raise ScheduleError(f"no run folder below {folder}")
    return found


def table(entries):
    """Rows of bench, runs, least and largest minutes a run, and their sum."""
    grouped = defaultdict(list)
    for group, bench, corner, minutes in entries:
        name = bench if group == "spec" else f"{bench} ({group})"
        grouped[name].append(minutes)
    rows = [(name, len(values), min(values), max(values), sum(values)) for name, values in grouped.items()]
    rows.sort(key=lambda row: -row[4])
    return rows, sum(row[4] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/schedule.py",
                                     description="CPU minutes of the runs of sign-off folders")
    parser.add_argument("folders", nargs="+", help="output folders of signoff run, such as build/signoff/ganvar")
    args = parser.parse_args(argv)
    try:
        entries = []
        for folder in args.folders:
            if not Path(folder).is_dir():
                raise ScheduleError(f"{folder} is not a folder")
            entries += [(group, bench, corner, minutes) for group, bench, corner, minutes in runs(folder)]
    except (ScheduleError, OSError) as error:
        print(f"schedule: {error}", file=sys.stderr)
        return 1
    rows, total = table(entries)
    print(f"{'Bench':<40} {'Runs':>5} {'Least':>8} {'Largest':>8} {'Sum':>8}")
    for name, count, least, largest, subtotal in rows:
        print(f"{name:<40} {count:>5} {least:>8.2f} {largest:>8.2f} {subtotal:>8.1f}")
    print(f"{'Sum':<40} {len(entries):>5} {'':>8} {'':>8} {total:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
