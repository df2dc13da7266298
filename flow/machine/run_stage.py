#!/usr/bin/env python3
"""Runs one stage of the build or of the checks and records what it cost.

usage: run_stage.py COSTDIR STAGE -- CMD [ARG...]

Writes COSTDIR/STAGE.tsv (STAGE may hold '/': gen/<cell>, char/<corner>/<cell>, check/<name>):
one line `stage  wall_s  user_s  sys_s  exit  start_epoch  peak_rss_mb`. CPU is the kernel's
account of CMD and every descendant it waited for (getrusage RUSAGE_CHILDREN), so a check that
runs ngspice side by side counts all of them; peak RSS is the largest of any one of them. Exits with CMD's status, stdio untouched; when the
Makefile set SH_RUN_START, a progress line (elapsed, stage, wall, CPU) goes to stderr.
cost_report.py reads the records into build/reports/ci_cost.md.
"""
import os
import resource
import subprocess
import sys
import time


class Record:
    """One stage's record, as main() writes it (the one reader of the format)."""

    def __init__(self, path):
        try:
            with open(path) as f:
                fields = f.readline().rstrip("\n").split("\t")
            self.stage = fields[0]
            self.wall, self.user, self.sys = (float(x) for x in fields[1:4])
            self.exit = int(fields[4])
        except (OSError, IndexError, ValueError):
            raise ValueError(f"{path}: malformed or missing cost record")
        # Peak RSS (MB, largest single process); 0 in a record written before it was kept.
        self.rss = float(fields[6]) if len(fields) > 6 else 0.0
        self.cpu = self.user + self.sys


def main(argv):
    if len(argv) < 4 or argv[2] != "--":
        print("usage: run_stage.py COSTDIR STAGE -- CMD [ARG...]", file=sys.stderr)
        return 2
    costdir, stage, cmd = argv[0], argv[1], argv[3:]
    if not cmd:
        print("run_stage.py: no command given", file=sys.stderr)
        return 2
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start, t0 = time.time(), time.monotonic()
    try:
        rc = subprocess.call(cmd)
    except OSError as e:
        print(f"run_stage.py: {cmd[0]}: cannot run ({e.strerror})", file=sys.stderr)
        rc = 127
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = os.path.join(costdir, stage + ".tsv")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    line = (f"{stage}\t{wall:.2f}\t{after.ru_utime - before.ru_utime:.2f}\t"
            f"{after.ru_stime - before.ru_stime:.2f}\t{rc}\t{start:.2f}\t{after.ru_maxrss / 1024:.0f}\n")
    tmp = f"{path}.{os.getpid()}.part"
    with open(tmp, "w") as f:
        f.write(line)
    os.replace(tmp, path)
    # Progress of a long `make`: the Makefile exports when the run started.
    run_start = os.environ.get("SH_RUN_START")
    if run_start and not stage.startswith("check/"):
        try:
            el = time.time() - float(run_start)
            print(f"[{el:6.0f} s] {stage}: {'done' if rc == 0 else f'exit {rc}'} in {wall:.1f} s, "
                  f"{after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f} CPU-s",
                  file=sys.stderr, flush=True)
        except ValueError:
            pass
    return rc if rc >= 0 else 128 - rc  # killed by a signal: the shell's convention


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
