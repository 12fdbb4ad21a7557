#!/usr/bin/env python3
"""CPU time of each command bench in signoff run folders, from the cpu_s lines that the benches print."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s = (\S+)$", re.MULTILINE)


class CpuError(RuntimeError):
    """A run folder or a bench log that gives no CPU figure."""


def bench_seconds(run_folders):
    """``{bench: (runs, seconds)}`` over every command.log below the given folders.

    A run folder holds spec/BENCH/WHERE/command.log for each run of a command bench, and a fault's
    reruns the same below faults/FAULT/, counted apart. A log without exactly one readable cpu_s line
    fails.
    """
    totals = defaultdict(lambda: [0, 0.0])
    for folder in run_folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise CpuError(f"{folder}: no such run folder")
        logs = sorted(folder.rglob("command.log"))
        if not logs:
            raise CpuError(f"{folder}: no command bench ran here")
        for log in logs:
            values = CPU_LINE.findall(log.read_text(errors="replace"))
            if len(values) != 1:
                raise CpuError(f"{log}: {len(values)} cpu_s lines, expected one")
            try:
                seconds = float(values[0])
            except ValueError:
                raise CpuError(f"{log}: cpu_s = {values[0]!r} is no number") from None
            if not seconds >= 0.0:
                raise CpuError(f"{log}: cpu_s = {values[0]} is negative")
            bench = log.parent.parent.name
            parts = log.relative_to(folder).parts
            if "faults" in parts[:-1]:
                bench += f" (fault {parts[parts.index('faults') + 1]})"
            totals[bench][0] += 1
            totals[bench][1] += seconds
    return {bench: (runs, seconds) for bench, (runs, seconds) in totals.items()}


def table(benches, total_seconds=None):
    """A reStructuredText table of the benches, largest first, with their share of ``total_seconds``."""
    rows = sorted(benches.items(), key=lambda item: (-item[1][1], item[0]))
    benches_seconds = sum(seconds for _, seconds in benches.values())
    lines = ["================================  ======  ============  =======",
             "Bench                             Runs    CPU minutes   Share",
             "================================  ======  ============  ======="]

    def share(seconds):
        return f"{100 * seconds / total_seconds:.0f} %" if total_seconds else "-"

    for bench, (runs, seconds) in rows:
        lines.append(f"{bench:<32}  {runs:>6}  {seconds / 60:>12.1f}  {share(seconds):>7}")
    lines.append(f"{'all command benches':<32}  {sum(r for r, _ in benches.values()):>6}  "
                 f"{benches_seconds / 60:>12.1f}  {share(benches_seconds):>7}")
    if total_seconds:
        rest = total_seconds - benches_seconds
        if rest < 0:
            raise CpuError(f"the benches took {benches_seconds:.0f} s, more than the whole run's {total_seconds:.0f} s")
        lines.append(f"{'everything else':<32}  {'':>6}  {rest / 60:>12.1f}  {share(rest):>7}")
        lines.append(f"{'whole run':<32}  {'':>6}  {total_seconds / 60:>12.1f}  {'100 %':>7}")
    lines.append(lines[0])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run folders, such as build/signoff/resonator")
    parser.add_argument("--total-seconds", type=float, help="user plus system time of the whole run")
    args = parser.parse_args(argv)
    try:
        print(table(bench_seconds(args.folders), args.total_seconds), end="")
    except CpuError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
