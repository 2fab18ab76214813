#!/usr/bin/env python3
"""Calibration figures of every run folder of an ilfd sweep, as a markdown table by corner."""

import pathlib
import re
import sys

import spice

FOLDER = re.compile(r"^(tt|ss|ff)_sample_(\d+)$")
TRIALS = re.compile(r"^trials: (.*)$", re.MULTILINE)
NEEDED = ("trim_code", "trim_count", "trim_ok", "free_ghz")


class SweepError(RuntimeError):
    pass


def read_run(text):
    """Figures and trials of one run's log. A run without its figures or trials fails."""
    found = spice.figures(text)
    missing = [name for name in NEEDED if name not in found]
    trials = TRIALS.search(text)
    if missing or trials is None:
        raise SweepError("no " + " ".join(missing + ([] if trials else ["trials"])))
    pairs = re.findall(r"(\d+) \((\d+)\)", trials.group(1))
    if not pairs:
        raise SweepError(f"unreadable trials {trials.group(1)!r}")
    found["trials"] = [(int(code), int(count)) for code, count in pairs]
    return found


def cause(run):
    """Why a run did not calibrate, from its trials and figures."""
    dead = sorted({code for code, count in run["trials"] if count == 0})
    if dead:
        return f"ring stopped at code {', '.join(str(code) for code in dead)}"
    if run["trim_count"] > 65:
        return "count over the window at the lowest code it reached"
    top = (1 << (len(run["trials"]) - 1)) - 1
    if run["trim_code"] == top:
        return "highest code too slow"
    return "trim step over the verify window"


def collect(root):
    """{corner: [(sample, run or error text)]} from the run folders under ROOT."""
    corners = {}
    for folder in sorted(pathlib.Path(root).iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "command.log"
        try:
            run = read_run(log.read_text(errors="replace"))
        except (OSError, SweepError) as error:
            run = f"unread: {error}"
        corners.setdefault(match.group(1), []).append((int(match.group(2)), run))
    if not corners:
        raise SweepError(f"no sample folders under {root}")
    return corners


def table(corners):
    lines = ["| corner | samples | calibrated | failing samples (trials as code (count)) |", "|---|---|---|---|"]
    for corner in ("tt", "ss", "ff"):
        runs = sorted(corners.get(corner, []))
        good = [sample for sample, run in runs if isinstance(run, dict) and run["trim_ok"] == 1]
        failing = []
        for sample, run in runs:
            if isinstance(run, str):
                failing.append(f"{sample}: {run}")
            elif run["trim_ok"] != 1:
                trials = ", ".join(f"{code} ({count})" for code, count in run["trials"])
                failing.append(f"{sample}: {trials}; {cause(run)}")
        lines.append(f"| {corner} | {len(runs)} | {len(good)} | {'<br>'.join(failing) or 'none'} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ilfd_sweep.py RUN_FOLDER")
    try:
        print(table(collect(sys.argv[1])))
    except SweepError as error:
        sys.exit(f"ilfd sweep: {error}")


if __name__ == "__main__":
    main()
