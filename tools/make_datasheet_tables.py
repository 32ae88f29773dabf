#!/usr/bin/env python3
"""Writes the datasheet's results tables from signoff's run folders and the configurations' rows."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# A bench with no cells of its own runs on the configured netlists, which tells nothing of its kind.
NETLIST_KINDS = {"schematic": "schematic", "layout": "extracted", "configured": None}
KINDS = ("model", "schematic", "extracted")

# Benches whose figures come from the real-number model or the logic, whatever netlist signoff names.
# The flow's figures are read on the routed layout.
BENCH_KINDS = {"model": "model", "logic": "model", "noise": "model", "flow": "extracted"}

ITEM_STATUS = {"pass": "met", "fail": "unmet", "error": "not measured"}


class ReportError(ValueError):
    """A run folder or configuration that can't be read into the tables."""


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from error


def rows_of(config_path, root):
    """Corners and rows of a configuration, each row tagged with whether a locked (included) file holds it.

    Included paths are relative to the project's root, as signoff reads them."""
    config = read_toml(config_path)
    corners = []
    rows = []
    for include in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        included_corners, included_rows = rows_of(Path(root) / include, root)
        corners += included_corners
        rows += [dict(row, locked=True) for row in included_rows]
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += [dict(row, locked=False) for row in config.get("spec", [])]
    return corners, rows


def read_report(folder):
    """report.json and spec/values.csv of one signoff run folder."""
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise ReportError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise ReportError(f"{path} names no configuration")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{path} has no spec section: the run did not judge the rows")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or item.get("status") not in ITEM_STATUS or not isinstance(item.get("name"), str):
            raise ReportError(f"{path}: unreadable spec item {item!r}")
        items[item["name"]] = item
    return report, items, read_values(folder / "spec" / "values.csv")


def read_values(path):
    """{row: [(where, value, unit, netlist), ...]} from signoff's values.csv."""
    if not path.is_file():
        raise ReportError(f"no values {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise ReportError(f"{path}: header {header} is not {VALUES_HEADER}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise ReportError(f"{path}:{number}: {len(line)} fields")
            row, where, value, unit, netlist = line
            try:
                number_value = float(value)
            except ValueError as error:
                raise ReportError(f"{path}:{number}: value {value!r} is no number") from error
            if netlist not in NETLIST_KINDS:
                raise ReportError(f"{path}:{number}: unknown netlist {netlist!r}")
            values.setdefault(row, []).append((where, number_value, unit, netlist))
    return values


def inside(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    """The value that sits nearest a bound, or beyond it farthest: the least for a lower bound, the greatest for
    an upper one. A row with both bounds gives its least and greatest."""
    if "min" in row and "max" in row:
        return min(values), max(values)
    if "min" in row:
        return (min(values),)
    if "max" in row:
        return (max(values),)
    raise ReportError(f"row {row['name']} has no bound")


def number(value):
    text = f"{value:.4g}"
    return text.replace("e+0", "e").replace("e-0", "e-")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def kind_of(bench, netlists, kinds):
    if bench in kinds:
        return kinds[bench]
    found = {NETLIST_KINDS[netlist] for netlist in netlists}
    if None in found:
        raise ReportError(f"bench {bench} ran on the configured netlists: give its kind with --kind {bench}=KIND")
    if len(found) > 1:
        raise ReportError(f"bench {bench} mixes netlists {sorted(found)}")
    return found.pop() if found else "schematic"


def over_text(row):
    """What a corner's figure is taken over, where a row has more than one run at a corner."""
    parts = []
    for name, levels in row.get("at", {}).items():
        levels = levels if isinstance(levels, list) else [levels]
        parts.append(f"{name} {', '.join(number(level) for level in levels)}")
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    return f"over {' and '.join(parts)}" if parts else ""


def table_rows(corners, rows, items, values, kinds):
    """One entry per row: name, about, limit, source kind, a cell per corner and the row's status."""
    entries = []
    for row in rows:
        name = row["name"]
        if row.get("statistic"):
            raise ReportError(f"row {name} is judged on a statistic, which these tables don't take")
        bench = row["figure"].split(".", 1)[0]
        found = values.get(name, [])
        item = items.get(name)
        if item is None and not row.get("stretch"):
            raise ReportError(f"the report holds no item for row {name}")
        judged = row.get("corners", corners)
        unknown = [where for where, *_ in found if where.split()[0] not in corners]
        if unknown:
            raise ReportError(f"row {name} has values at unknown corners {unknown}")
        pending = item is not None and "pending" in item
        cells = []
        for corner in corners:
            here = [value for where, value, *_ in found if where.split()[0] == corner]
            if corner not in judged:
                cells.append("not judged")
                continue
            if not here:
                if item is not None and item["status"] == "pass":
                    raise ReportError(f"row {name} passed in the report with no value at {corner}")
                cells.append("no figure, " + ("pending" if pending else "unmet"))
                continue
            if all(inside(row, value) for value in here):
                verdict = "met"
            else:
                verdict = "pending" if pending else "unmet"
            if item is not None and item["status"] == "pass" and verdict != "met":
                raise ReportError(f"row {name} passed in the report but {here} at {corner} lies outside its limit")
            cells.append(f"{' to '.join(number(value) for value in worst(row, here))}, {verdict}")
        if item is None:
            status = "stretch, met" if found and all(inside(row, value) for _, value, *_ in found) else "stretch, unmet"
        elif row.get("stretch"):
            status = f"stretch, {ITEM_STATUS[item['status']]}"
        else:
            status = "pending" if item["status"] != "pass" and pending else ITEM_STATUS[item["status"]]
        about = row.get("about", "")
        over = over_text(row)
        netlists = {netlist for other in rows if other["figure"].split(".", 1)[0] == bench
                    for *_, netlist in values.get(other["name"], [])}
        entries.append({"name": name, "about": f"{about} ({over})" if over else about, "limit": limit_text(row),
                        "kind": kind_of(bench, netlists, kinds), "cells": cells,
                        "status": status})
    return entries


def list_table(title, corners, entries):
    corner_width = 36 // len(corners)
    widths = " ".join(str(width) for width in [34, 12, 10, *[corner_width] * len(corners), 8])
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", "",
             "   * - Row", "     - Limit", "     - Source"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - Status"]
    for entry in entries:
        lines += [f"   * - {entry['name']}: {entry['about']}" if entry["about"] else f"   * - {entry['name']}",
                  f"     - {entry['limit']}", f"     - {entry['kind']}"]
        lines += [f"     - {cell}" for cell in entry["cells"]]
        lines += [f"     - {entry['status']}"]
    return lines + [""]


def render(folders, root, configs, revision, date, kinds):
    """The text of the generated file: every configuration's rows in one table of specification rows and one of
    project rows, in the order of the run folders given."""
    groups = {True: [], False: []}
    verdicts = []
    all_corners = None
    for folder in folders:
        report, items, values = read_report(folder)
        name = report["name"]
        corners, rows = rows_of(Path(configs) / f"{name}.toml", root)
        if not corners:
            raise ReportError(f"configuration {name} names no corner")
        if all_corners is not None and corners != all_corners:
            raise ReportError(f"configuration {name} has corners {corners}, not {all_corners}")
        all_corners = corners
        verdicts.append(f"{name} {report.get('verdict', 'unknown')}")
        for locked in groups:
            chosen = [row for row in rows if row["locked"] == locked]
            groups[locked] += table_rows(corners, chosen, items, values, kinds)

    run = f"sign-off run of revision {revision}, CI run of {date}"
    lines = [f".. Generated by tools/make_datasheet_tables.py from the {run}.",
             "   Regenerate it with make datasheet and never edit it by hand.", "",
             f"Verdicts of the {run}: {', '.join(verdicts)}.", ""]
    for locked, title in ((True, "Specification rows"), (False, "Project rows")):
        if groups[locked]:
            lines += list_table(f"{title}, {run}", all_corners, groups[locked])
    return "\n".join(lines)


def parse_kinds(pairs, extracted):
    kinds = dict(BENCH_KINDS)
    for pair in pairs:
        bench, _, kind = pair.partition("=")
        if kind not in KINDS or not bench:
            raise ReportError(f"--kind {pair!r} is not BENCH=KIND with KIND one of {', '.join(KINDS)}")
        kinds[bench] = kind
    for bench in extracted:
        kinds[bench] = "extracted"
    return kinds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff run folders (build/signoff/NAME)")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--date", required=True, help="date of the CI run")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root that include paths start from")
    parser.add_argument("--configs", type=Path, default=Path("signoff"), help="folder of the configurations")
    parser.add_argument("--extracted", action="append", default=[], metavar="BENCH",
                        help="a bench that simulated the drawn banks' extraction")
    parser.add_argument("--kind", action="append", default=[], metavar="BENCH=KIND")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        kinds = parse_kinds(options.kind, options.extracted)
        text = render(options.folders, options.root, options.configs, options.revision, options.date, kinds)
    except ReportError as error:
        print(f"make_datasheet_tables: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
