#!/usr/bin/env python3
"""Block parameters by corner for the logic bench, from the run folders of a whole signoff run."""

import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
REPORT = ROOT / "build" / "signoff" / "hazel" / "report.json"
LIMITS = ROOT / "signoff" / "hazel.limits.toml"
CORNER_TABLE = ROOT / "tests" / "cases" / "model_corners.txt"
DIVIDER_TABLE = ROOT / "tests" / "cases" / "model_divider.txt"
COMMAND_LOG = "command.log"
COUNTS_PER_GHZ = 128  # div_clk edges in 64 reference cycles at M = 10, for each GHz of free rate
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?$")

# Each column: its name, the bench and figure it comes from, a divisor and its format
CORNER_COLUMNS = (
    ("kvco_ghz_per_v", "vco", "kvco_ghz_per_v", 1, "{:.4f}"),
    ("cover_low_ghz", "vco", "cover_low_ghz", 1, "{:.4f}"),
    ("cover_high_ghz", "vco", "cover_high_ghz", 1, "{:.4f}"),
    ("free_ghz", "ilfd", "free_ghz", 1, "{:.4f}"),
    ("trim_code", "ilfd", "trim_code", 1, "{:.0f}"),
    ("trim_step_ghz", "ilfd", "step_counts", COUNTS_PER_GHZ, "{:.5f}"),
    ("mmd_fmax_ghz", "mmd", "fmax_ghz", 1, "{:.4f}"),
    ("mismatch_pct", "pump", "mismatch_pct", 1, "{:.3f}"),
)
DIVIDER_COLUMNS = (
    ("free_lowest_ghz", "ilfd", "free_lowest_ghz", 1, "{:.4f}"),
    ("free_highest_ghz", "ilfd", "free_highest_ghz", 1, "{:.4f}"),
    ("trim_count", "ilfd", "trim_count", 1, "{:.0f}"),
    ("step_counts", "ilfd", "step_counts", 1, "{:.2f}"),
    ("lock_low_ghz", "ilfd", "lock_low_ghz", 1, "{:.4f}"),
    ("lock_high_ghz", "ilfd", "lock_high_ghz", 1, "{:.4f}"),
)
WHOLE = ("trim_code", "trim_count")


class TableError(RuntimeError):
    pass


# INPUTS

def read_report(path):
    """The report of a signoff run whose spec check ran; its folder holds the runs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise TableError(f"{path}: no checks")
    if "spec" in report.get("not_run", []) or "spec" not in report["checks"]:
        raise TableError(f"{path}: the spec check did not run, so no bench ran")
    return report


def read_corners(path=LIMITS):
    """(name, vdd) of every corner in the locked limits, in their order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    corners = [(corner.get("name"), corner.get("vdd")) for corner in limits.get("corner", [])]
    if not corners or any(not isinstance(name, str) or not isinstance(vdd, (int, float)) for name, vdd in corners):
        raise TableError(f"{path}: no corners with a name and vdd")
    return corners


def read_figures(log):
    """Figures that a bench printed in LOG. A figure printed twice with two values is an error."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise TableError(f"{log}: no run log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if not NUMBER.match(text):
            raise TableError(f"{log}: {name} is not a number: {text!r}")
        value = float(text)
        if name in figures and figures[name] != value:
            raise TableError(f"{log}: {name} printed as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def figure(runs, bench, corner, name):
    """One figure of one bench at one corner, from that run's own log under RUNS."""
    key = (bench, corner)
    if key not in runs:
        runs[key] = read_figures(runs["top"] / "spec" / bench / corner / COMMAND_LOG)
    if name not in runs[key]:
        raise TableError(f"{bench} at {corner}: no figure {name}")
    return runs[key][name]


# TABLES

def rows(report_path, limits_path=LIMITS):
    """Both tables' rows by corner: (corner row, divider row) of formatted values."""
    report_path = pathlib.Path(report_path)
    read_report(report_path)
    runs = {"top": report_path.parent}
    corner_rows, divider_rows = [], []
    for corner, vdd in read_corners(limits_path):
        row = [corner, f"{vdd:.2f}"]
        for columns, out in ((CORNER_COLUMNS, row), (DIVIDER_COLUMNS, [corner])):
            for name, bench, source, divisor, form in columns:
                value = figure(runs, bench, corner, source)
                if name in WHOLE and value != int(value):
                    raise TableError(f"{bench} at {corner}: {source} {value:g} is not a whole number")
                out.append(form.format(value / divisor))
            if out is not row:
                divider_rows.append(out)
        corner_rows.append(row)
    return corner_rows, divider_rows


def header(report_path, report, columns):
    shown = report_path.resolve()
    if shown.is_relative_to(ROOT):
        shown = shown.relative_to(ROOT)
    return ([f"# Written by benches/corner_table.py from {shown} (signoff {report.get('version')},",
             f"# verdict {report.get('verdict')}) and the run logs beside it; regenerate it rather than edit it."] +
            [f"# {name}: {bench}.{figure_name}" + (f" / {divisor}" if divisor != 1 else "")
             for name, bench, figure_name, divisor, _ in columns])


def write(report_path, corner_path=CORNER_TABLE, divider_path=DIVIDER_TABLE, limits_path=LIMITS):
    report_path = pathlib.Path(report_path)
    report = read_report(report_path)
    corner_rows, divider_rows = rows(report_path, limits_path)
    corner_lines = header(report_path, report, CORNER_COLUMNS) + [
        "# vdd_v is the corner's supply in the locked limits, and trim_step_ghz the largest trim step.",
        "# corner vdd_v " + " ".join(column[0] for column in CORNER_COLUMNS)]
    divider_lines = header(report_path, report, DIVIDER_COLUMNS) + [
        "# A lock range end that the ilfd bench printed as a bound is its span end.",
        "# corner " + " ".join(column[0] for column in DIVIDER_COLUMNS)]
    pathlib.Path(corner_path).write_text("\n".join(corner_lines + [" ".join(row) for row in corner_rows]) + "\n")
    pathlib.Path(divider_path).write_text("\n".join(divider_lines + [" ".join(row) for row in divider_rows]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", nargs="?", default=str(REPORT), help="report.json of a whole signoff run")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--corners", default=str(CORNER_TABLE), help="corner table to write")
    parser.add_argument("--divider", default=str(DIVIDER_TABLE), help="divider table to write")
    options = parser.parse_args(argv)
    try:
        write(options.report, options.corners, options.divider, options.limits)
    except TableError as error:
        raise SystemExit(f"corner_table: {error}")


if __name__ == "__main__":
    sys.exit(main())
