"""Where characterisation's jobs left their cost records, for the cost table's sums per corner and
the unmet list's figure char_cpu (the one place that finds them).

flow/char.mk runs one job a cell and corner, `shchar --only-corner CORNER CELL`, recorded as
build/cost/char/<corner>/<cell>.tsv; char/liberty, which then writes the Liberty files from the
cached results, is no job.
"""
import glob
import os

from run_stage import Record


def char_jobs(costdir):
    """{corner: {cell (full name): Record}} of every characterisation job recorded under costdir.
    A malformed record raises ValueError (Record)."""
    jobs = {}
    for path in sorted(glob.glob(os.path.join(costdir, "char", "*", "*.tsv"))):
        corner, cell = os.path.basename(os.path.dirname(path)), os.path.basename(path)[:-len(".tsv")]
        jobs.setdefault(corner, {})[cell] = Record(path)
    return jobs
