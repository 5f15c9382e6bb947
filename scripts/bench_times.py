#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run folder, from its command files: a run starts
when signoff writes command.log.cmd and ends at the last write of command.log. A run whose
command.log is empty wrote nothing before it ended (stopped at its time-out, as the TDC bench's
runs are, or killed): it has no end to time, and is printed as not finished."""
import sys
from pathlib import Path


def bench_times(folder):
    """[(bench, corner or sample path, seconds, or None for a run that wrote nothing)] for every
    command run under FOLDER/spec."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no run folder {spec}")
    runs = []
    for command in sorted(spec.rglob("command.log.cmd")):
        log = command.with_name("command.log")
        if not log.is_file():
            raise SystemExit(f"bench_times: {command} has no command.log")
        parts = command.parent.relative_to(spec).parts
        seconds = log.stat().st_mtime - command.stat().st_mtime if log.stat().st_size else None
        runs.append((parts[0], "/".join(parts[1:]), seconds))
    if not runs:
        raise SystemExit(f"bench_times: no bench runs under {spec}")
    return runs


def main(folders):
    total = 0.0
    unfinished = 0
    for folder in folders:
        for bench, where, seconds in bench_times(folder):
            if seconds is None:
                unfinished += 1
                print(f"bench {Path(folder).name}:{bench} {where}: not finished (its command.log is "
                      f"empty: stopped at its time-out or killed)")
            else:
                total += seconds
                print(f"bench {Path(folder).name}:{bench} {where}: {seconds:.0f} s")
    note = f" ({unfinished} runs not finished, not counted)" if unfinished else ""
    print(f"sum of the bench wall times: {total:.0f} s{note}")


if __name__ == "__main__":
    main(sys.argv[1:])
