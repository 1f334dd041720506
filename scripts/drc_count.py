#!/usr/bin/env python3
# ==============================================================================
# drc_count.py  Count markers in KLayout DRC reports
# ==============================================================================
"""Usage: drc_count.py --cell NAME REPORT.lyrdb [REPORT.lyrdb ...]

Prints the markers of each rule and their total over the reports, which
must all be of cell NAME. Exits 1 if there is any marker and 2 if a report
is missing, unreadable, of another cell or holds no rule."""

import argparse
import collections
import pathlib
import sys
import xml.etree.ElementTree as ElementTree


class ReportError(Exception):
    pass


def rule_name(text):
    return (text or "").strip().strip("'")


def count(path, cell):
    """Markers per rule in one report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: unreadable ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report")

    top = root.findtext("top-cell")
    if (top or "").strip() != cell:
        raise ReportError(f"{path}: report of cell {top!r}, not {cell!r}")
    rules = [rule_name(name.text) for name in root.iterfind("categories/category/name")]
    if not rules:
        raise ReportError(f"{path}: no rules, so the deck did not run")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")

    markers = collections.Counter()
    for item in items.iterfind("item"):
        rule = rule_name(item.findtext("category"))
        if not rule:
            raise ReportError(f"{path}: marker without a rule")
        markers[rule] += 1
    return markers


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count DRC markers by rule.")
    parser.add_argument("--cell", required=True, help="top cell the reports must be of")
    parser.add_argument("reports", nargs="+")
    args = parser.parse_args(argv)

    total = collections.Counter()
    try:
        for report in args.reports:
            total.update(count(report, args.cell))
    except ReportError as error:
        print(f"drc_count: {error}", file=sys.stderr)
        return 2

    for rule in sorted(total):
        print(f"{args.cell} {rule} {total[rule]}")
    print(f"{args.cell} total {sum(total.values())}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
