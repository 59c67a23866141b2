#!/usr/bin/env python3
import argparse
import cProfile
import os
import pstats
import subprocess
import sys
import time
from pathlib import Path

# Each line of the profile is the cumulative time of one function, so a check's time includes the reading and
# flattening of the layers that it is the first to ask for.
PROFILED = (("reading the GDS and LEF", "library.py", "__init__"),
            ("each cell's LEF geometry", "library.py", "cell"),
            ("flattening layers", "library.py", "region"),
            ("grid", "grid.py", "run"),
            ("rails", "rails.py", "run"),
            ("lefgds", "lefgds.py", "run"),
            ("wells", "wells.py", "run"),
            ("implants", "implants.py", "run"),
            ("taps", "taps.py", "run"),
            ("abutment profiles", "abutment.py", "profiles"),
            ("abutment pairs", "audit.py", "abut"),
            ("access", "access.py", "cell_access"),
            ("whole survey", "cli.py", "main"))


def timed(command):
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"audit_speed: {' '.join(command)} exited {result.returncode}:\n{result.stderr}")
    return time.monotonic() - started


def profile(template, out):
    from subcell_audit.cli import main as audit

    profiler = cProfile.Profile()
    code = profiler.runcall(audit, ["--template", template, "--survey", "--jobs", "1", "--out", out])
    if code != 0:
        sys.exit(f"audit_speed: the survey of {template} exited {code}")
    stats = pstats.Stats(profiler).stats
    for label, file_name, function in PROFILED:
        found = [row for (path, _, name), row in stats.items()
                 if Path(path).name == file_name and name == function and "subcell_audit" in path]
        if len(found) != 1:
            sys.exit(f"audit_speed: {file_name} {function} found {len(found)} times in the profile")
        print(f"{label:<26} {found[0][3]:6.1f} s")


def main():
    parser = argparse.ArgumentParser(description="Time the hd survey of the audit on one core and on all.")
    parser.add_argument("--template", default="templates/sky130_fd_sc_hd.toml")
    parser.add_argument("--out", default="build/audit_speed")
    parser.add_argument("--profile", action="store_true",
                        help="one survey on one core under cProfile, with the time of each part")
    args = parser.parse_args()
    if args.profile:
        profile(args.template, args.out)
        return 0
    cores = len(os.sched_getaffinity(0))
    base = [sys.executable, "-m", "subcell_audit", "--template", args.template, "--survey", "--out", args.out]
    for jobs in sorted({1, cores}):
        print(f"jobs {jobs}: {timed(base + ['--jobs', str(jobs)]):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
