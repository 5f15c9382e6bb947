#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run folder, from its command files: a run starts
when signoff writes command.log.cmd and ends at the last write of command.log."""
import sys
from pathlib import Path


def bench_times(folder):
    """[(bench, corner or sample path, seconds)] for every command run under FOLDER/spec."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no run folder {spec}")
    runs = []
    for command in sorted(spec.rglob("command.log.cmd")):
        log = command.with_name("command.log")
        if not log.is_file():
            raise SystemExit(f"bench_times: {command} has no command.log")
        parts = command.parent.relative_to(spec).parts
        seconds = log.stat().st_mtime - command.stat().st_mtime
        runs.append((parts[0], "/".join(parts[1:]), seconds))
    if not runs:
        raise SystemExit(f"bench_times: no bench runs under {spec}")
    return runs


def main(folders):
    for folder in folders:
        for bench, where, seconds in bench_times(folder):
            print(f"bench {Path(folder).name}:{bench} {where}: {seconds:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
