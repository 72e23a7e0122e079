#!/usr/bin/env python3
"""Time of the simulations under signoff output folders, per bench and in total.

ngspice's rusage prints wall times on this build, so the sum of each run's elapsed time is the
simulations' run time, which bounds their CPU time from above while no core runs two of them.
The CPU time of the whole check comes from GNU time's report of user and system seconds.
"""

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *(\S+)")
BANNER = re.compile(r"^(Circuit: |Doing analysis at TEMP)")


class LogError(Exception):
    """A simulation log that gives no run time."""


def run_seconds(path, text=None):
    """Seconds of one ngspice process, from the last elapsed-time line of its log (text, where
    the caller has read it already)."""
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise LogError(f"{path}: no such log")
        text = path.read_text(errors="replace")
    seconds = None
    for line in text.splitlines():
        match = ELAPSED.match(line.strip())
        if match:
            try:
                seconds = float(match.group(1))
            except ValueError:
                raise LogError(f"{path}: unreadable elapsed time {match.group(1)!r}") from None
    if seconds is None:
        raise LogError(f"{path}: no elapsed-time line, so the run did not finish or its deck lacks rusage")
    return seconds


def cpu_seconds(path):
    """User plus system seconds, and elapsed seconds, from the last line of a GNU time report
    written with -f "%U %S %e" (a failed command adds a line about its status before it)."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such time report")
    lines = path.read_text(errors="replace").strip().splitlines()
    words = lines[-1].split() if lines else []
    try:
        user, system, elapsed = map(float, words)
    except ValueError:
        raise LogError(f"{path}: not a report of user, system and elapsed seconds: {' '.join(words)!r}") from None
    return user + system, elapsed


def simulation_logs(folder):
    """(path, text) of the logs written by ngspice under folder: every .log whose text carries
    ngspice's banner."""
    logs = []
    for path in sorted(Path(folder).rglob("*.log")):
        text = path.read_text(errors="replace")
        if any(BANNER.match(line) for line in text.splitlines()):
            logs.append((path, text))
    return logs


def bench_of(path, folder):
    """The bench folder of a log: the first part of its path below spec/."""
    parts = path.relative_to(folder).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        return "/".join(parts[:parts.index("spec") + 2])
    return "/".join(parts[:-1]) or "."


def totals(folders):
    """{bench folder: (runs, seconds)} over every simulation log, and the sum of seconds."""
    benches = {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise LogError(f"{folder}: no such folder")
        logs = simulation_logs(folder)
        if not logs:
            raise LogError(f"{folder}: no ngspice log")
        for log, text in logs:
            key = f"{folder.name}/{bench_of(log, folder)}"
            runs, seconds = benches.get(key, (0, 0.0))
            benches[key] = (runs + 1, seconds + run_seconds(log, text))
    return benches, sum(seconds for _, seconds in benches.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/vitra")
    parser.add_argument("--time", help="GNU time report of the signoff runs, written with -f \"%%U %%S %%e\"")
    args = parser.parse_args(argv)
    try:
        benches, total = totals(args.folders)
        cpu = cpu_seconds(args.time) if args.time else None
    except LogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, (runs, seconds) in sorted(benches.items(), key=lambda item: -item[1][1]):
        print(f"{key:48s} {runs:4d} runs {seconds / 60:8.2f} min")
    print(f"simulation_runs = {sum(runs for runs, _ in benches.values())}")
    print(f"simulation_minutes = {total / 60:.2f}")
    if cpu:
        print(f"signoff_cpu_minutes = {cpu[0] / 60:.2f}")
        print(f"signoff_wall_minutes = {cpu[1] / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
