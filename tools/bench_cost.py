# ==============================================================================
# bench_cost.py : core-minutes of each bench in sign-off runs
# ==============================================================================

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


def run_folders(out):
    """Each simulator run under a sign-off's output folder, as (bench, seconds).

    A run's folder holds its command line, written as it starts, and its log,
    last written as it ends. Every run is single-threaded, so the time between
    the two stands for its core time.
    """
    out = Path(out)
    if not out.is_dir():
        raise CostError(f"{out} is not a folder")
    runs = []
    for command in sorted(out.rglob("run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise CostError(f"{command.parent} has a command line but no log")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise CostError(f"{command.parent}: the log is older than the command line")
        parts = command.parent.relative_to(out).parts
        if len(parts) < 2:
            raise CostError(f"{command.parent} is not a bench's run folder")
        bench = parts[-2]
        if any("fault" in part for part in parts[:-2]):
            bench = f"{bench} (planted faults)"
        runs.append((bench, seconds))
    if not runs:
        raise CostError(f"{out} holds no run")
    return runs


def table(runs):
    by_bench = defaultdict(list)
    for bench, seconds in runs:
        by_bench[bench].append(seconds)
    rows = sorted(by_bench.items(), key=lambda item: -sum(item[1]))
    lines = ["| Bench | Runs | Core-minutes | Longest run, minutes |", "|---|---|---|---|"]
    for bench, times in rows:
        lines.append(f"| {bench} | {len(times)} | {sum(times) / 60:.1f} | {max(times) / 60:.1f} |")
    total = sum(seconds for _, seconds in runs)
    lines.append(f"| all | {len(runs)} | {total / 60:.1f} | {max(s for _, s in runs) / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="core-minutes of each bench in sign-off runs")
    parser.add_argument("out", nargs="+", help="a sign-off's output folder, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        for out in args.out:
            print(f"### {Path(out).name}\n")
            print(table(run_folders(out)))
            print()
    except CostError as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
