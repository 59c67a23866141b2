#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time


def timed(command):
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"audit_speed: {' '.join(command)} exited {result.returncode}:\n{result.stderr}")
    return time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description="Time the hd survey of the audit on one core and on all.")
    parser.add_argument("--template", default="templates/sky130_fd_sc_hd.toml")
    parser.add_argument("--out", default="build/audit_speed")
    args = parser.parse_args()
    cores = len(os.sched_getaffinity(0))
    base = [sys.executable, "-m", "subcell_audit", "--template", args.template, "--survey", "--out", args.out]
    for jobs in sorted({1, cores}):
        print(f"jobs {jobs}: {timed(base + ['--jobs', str(jobs)]):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
