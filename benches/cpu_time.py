#!/usr/bin/env python3
"""CPU time of every bench run under a signoff output folder, read from the runs' own logs."""

import pathlib
import re
import sys

COMMAND_LOG = "command.log"
DECK_LOG = "run.log"
COMMAND_TIME = re.compile(r"^cpu_s = ([0-9]+(?:\.[0-9]*)?)$", re.MULTILINE)
DECK_TIME = re.compile(r"^Total elapsed time \(seconds\) = ([0-9]+(?:\.[0-9]*)?)\s*$", re.MULTILINE)


class RecordError(RuntimeError):
    pass


def run_seconds(folder):
    """CPU seconds of the run in FOLDER: a command bench's cpu_s, or a deck's elapsed time.

    A deck runs one single-threaded ngspice process, so its elapsed time stands for its CPU time.
    """
    folder = pathlib.Path(folder)
    for name, pattern in ((COMMAND_LOG, COMMAND_TIME), (DECK_LOG, DECK_TIME)):
        log = folder / name
        if log.is_file():
            found = pattern.findall(log.read_text(errors="replace"))
            if not found:
                raise RecordError(f"{log}: no CPU time line")
            return float(found[-1])
    raise RecordError(f"{folder}: neither {COMMAND_LOG} nor {DECK_LOG}")


def collect(top):
    """(run folder relative to TOP, seconds) for every run under TOP, in path order."""
    top = pathlib.Path(top)
    if not top.is_dir():
        raise RecordError(f"{top} is not a folder")
    # Bench runs lie under a spec folder; a fault's own run.log beside its copy is signoff's log.
    folders = sorted({log.parent for name in (COMMAND_LOG, DECK_LOG) for log in top.rglob(name)
                      if "spec" in log.relative_to(top).parts[:-1]})
    if not folders:
        raise RecordError(f"{top}: no bench runs")
    return [(str(folder.relative_to(top)), run_seconds(folder)) for folder in folders]


def main(top):
    rows = collect(top)
    print("| run | CPU s | CPU min |")
    print("|---|---|---|")
    for run, seconds in rows:
        print(f"| {run} | {seconds:.1f} | {seconds / 60:.2f} |")
    total = sum(seconds for _, seconds in rows)
    print(f"| total, {len(rows)} runs | {total:.1f} | {total / 60:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_time.py FOLDER")
    try:
        main(sys.argv[1])
    except RecordError as error:
        raise SystemExit(f"cpu_time: {error}")
