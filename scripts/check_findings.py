#!/usr/bin/env python3
# Drawn cell findings check
"""Fail when dalyx's report of a cell lists findings of its own rule check or least areas left over.

Draw writes the GDS even when its own check finds something, so that a fault's build still reaches the kit's deck.
This step is what stops the normal build on such a cell.
"""

import json
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: check_findings.py REPORT.json STAMP")
    report_path, stamp = Path(sys.argv[1]), Path(sys.argv[2])
    if not report_path.is_file():
        sys.exit(f"check_findings: missing report {report_path}")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        sys.exit(f"check_findings: cannot read {report_path}: {error}")
    for key in ("cell", "findings", "left_over"):
        if key not in report:
            sys.exit(f"check_findings: {report_path} lacks {key}")
    if not isinstance(report["findings"], list) or not isinstance(report["left_over"], list):
        sys.exit(f"check_findings: findings and left_over in {report_path} are not lists")

    # List what the program's own check found
    problems = report["findings"] + report["left_over"]
    for problem in problems:
        print(f"check_findings: {report['cell']}: {problem}")
    if problems:
        sys.exit(f"check_findings: {report['cell']} has {len(problems)} findings of the program's own check")
    stamp.write_text("clean\n")
    print(f"check_findings: {report['cell']} is clean in the program's own check")


if __name__ == "__main__":
    main()
