"""Prints the wall time of every bench run under a signoff report folder.

A run's time is taken from its command file, written when the run starts,
to its log, written last.
"""
import json
import sys
from pathlib import Path


def main(report_path):
    report_file = Path(report_path)
    report = json.loads(report_file.read_text())
    spec_folder = report_file.parent / "spec"
    if not spec_folder.is_dir():
        print(f"bench_times: no run folders under {spec_folder}")
        return 1

    rows = []
    for bench in sorted(p for p in spec_folder.iterdir() if p.is_dir()):
        seconds = 0.0
        runs = 0
        for command in bench.glob("*/*.log.cmd"):
            log = command.with_suffix("")
            if log.exists():
                seconds += log.stat().st_mtime - command.stat().st_mtime
                runs += 1
        rows.append((bench.name, runs, seconds))

    print(f"{'bench':16} {'runs':>5} {'minutes':>8}")
    for name, runs, seconds in rows:
        print(f"{name:16} {runs:5d} {seconds / 60:8.1f}")
    total = sum(seconds for _, _, seconds in rows)
    spec = report.get("checks", {}).get("spec", {}).get("seconds")
    print(f"{'all runs':16} {sum(r for _, r, _ in rows):5d} {total / 60:8.1f}")
    if spec is not None:
        print(f"spec check wall time {spec / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
