"""Prints the time of every tool run under signoff report folders, and their total.

A run's time is taken from its command file, written when the run starts, to
its log, written last. Every tool runs on one thread, so the total is in CPU
minutes. A fault's own signoff call is left out, because the tool runs under
it are counted one by one.
"""
import json
import sys
from collections import defaultdict
from pathlib import Path


def group_of(relative):
    parts = relative.parts
    if parts[0] in ("spec", "cells", "faults") and len(parts) > 2:
        return f"{parts[0]}/{parts[1]}"
    return parts[0]


def runs(folder):
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise RuntimeError(f"{command} has no log, so the run did not finish")
        text = command.read_text()
        if "signoff run" in text or "signoff sim" in text:
            continue
        yield command.relative_to(folder), log.stat().st_mtime - command.stat().st_mtime


def main(report_paths):
    total = 0.0
    for report_path in report_paths:
        report_file = Path(report_path)
        report = json.loads(report_file.read_text())
        folder = report_file.parent
        groups = defaultdict(lambda: [0, 0.0])
        for relative, seconds in runs(folder):
            entry = groups[group_of(relative)]
            entry[0] += 1
            entry[1] += seconds
        if not groups:
            print(f"bench_times: no runs under {folder}")
            return 1

        print(f"{report.get('name', folder.name)}: verdict {report.get('verdict')}")
        print(f"  {'runs of':34} {'count':>5} {'minutes':>8}")
        for name, (count, seconds) in sorted(groups.items()):
            print(f"  {name:34} {count:5d} {seconds / 60:8.1f}")
        subtotal = sum(seconds for _, seconds in groups.values())
        print(f"  {'all':34} {sum(count for count, _ in groups.values()):5d} {subtotal / 60:8.1f}")
        for name, value in sorted(report.get("figures", {}).items()):
            if name.endswith(("area_um2", "width_um", "height_um")):
                print(f"  {name} = {value:.1f}")
        total += subtotal
    print(f"CPU minutes of all runs: {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
