#!/usr/bin/env python3
# Layout report of the drawn cells
"""Write doc/layout_report.md from the JSON reports that dalyx writes with --report.

Run times stay in build/report; the committed report holds only figures that a rebuild repeats.
"""

import json
import sys
from pathlib import Path

# Kit cells of the nearest function, with their widths in sites of 0.48 um
NEAREST = {
    "dalyx_clkinv_1": ("sg13g2_inv_1", 3),
    "dalyx_detff_1": ("sg13g2_dfrbp_1", 29),
    "dalyx_detffp_1": ("sg13g2_dfrbp_1", 29),
    "dalyx_detffc_1": ("sg13g2_dfrbp_1", 29),
}

FIELDS = ["cell", "sites", "width_um", "area_um2", "fingers", "slots", "retries", "nets", "terminals", "elements",
          "conflicts", "vias", "metal2_trunks", "place_rlimit", "route_rlimit", "compact_rlimit", "route_pitch_um",
          "route_sites", "compaction_rounds", "wide_gaps", "findings", "z3_calls", "landings", "gate_columns", "crossings",
          "boundaries"]


def read_report(path):
    if not path.is_file():
        sys.exit(f"layout_report: missing report {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        sys.exit(f"layout_report: cannot read {path}: {error}")
    missing = [field for field in FIELDS if field not in report]
    if missing:
        sys.exit(f"layout_report: {path} lacks {', '.join(missing)}")
    print(f"layout_report: read {path}")
    return report


def cell_sections(report):
    name = report["cell"]
    lines = ["", f"## {name}", ""]

    # List the pin landings
    lines += ["| pin | Via1 landings (x, y in um) |", "|---|---|"]
    for pin, spots in sorted(report["landings"].items()):
        where = ", ".join(f"({spot['x_um']:.2f}, {spot['y_um']:.2f})" for spot in spots)
        lines.append(f"| {pin} | {where} |")

    # List what each gate column holds
    lines += ["", "| gate column | x (um) | NMOS / PMOS gates (gate net) |", "|---|---|---|"]
    for column in report["gate_columns"]:
        lines.append(f"| {column['column']} | {column['x_um']:.3f} | {column['gates'] or 'empty'} |")

    # Set the tracks taken at each column beside its bound
    lines += ["", "Tracks that place counted at each column: those that nets, landings and crossing pads take, "
              "those that the strips leave free, those where a gate column's gates can be contacted (which bound "
              "the gate's own net with its landing), and the bound it kept for all nets:", "",
              "| column | tracks taken | free | contactable | bound |", "|---|---|---|---|---|"]
    for crossing in report["crossings"]:
        contactable = crossing["tracks_contactable"]
        lines.append(f"| {crossing['column']} | {crossing['tracks_taken']} | {crossing['tracks_free']} "
                     f"| {contactable if contactable >= 0 else ''} | {crossing['tracks']} |")

    # Set the nets crossing each column boundary beside its lanes
    lines += ["", "Signal nets whose Metal1 or Metal2 crosses each boundary between neighbouring columns, beside the "
              "Metal1 tracks that the strips leave free on both sides and the Metal2 tracks:", "",
              "| boundary | nets crossing | Metal1 lanes | Metal2 lanes |", "|---|---|---|---|"]
    for boundary in report["boundaries"]:
        lines.append(f"| {boundary['left_column']} to {boundary['left_column'] + 1} | {boundary['nets']} "
                     f"| {boundary['metal1_lanes']} | {boundary['metal2_lanes']} |")

    # Set each gap that compaction left wide beside the shapes that hold it
    lines += ["", f"Compaction took the route pitch's {report['route_sites']} sites ({report['route_pitch_um']:.2f} um "
              f"between columns) to {report['sites']} sites in {report['compaction_rounds']} rounds. "
              "Gaps between neighbouring columns that it left wider than the contacted half pitch:", "",
              "| column | gap (um) | held by |", "|---|---|---|"]
    for gap in report["wide_gaps"]:
        lines.append(f"| {gap['column']} | {gap['gap_um']:.3f} | {gap['held_by']} |")
    if report["findings"]:
        lines += ["", "Findings of the program's own rule check:", ""] + [f"- {f}" for f in report["findings"]]

    # List every z3 call
    lines += ["", f"Options: place_rlimit {report['place_rlimit']}, route_rlimit {report['route_rlimit']}, "
              f"compact_rlimit {report['compact_rlimit']}.", "",
              "| question | answer | rlimit count |", "|---|---|---|"]
    for call in report["z3_calls"]:
        lines.append(f"| {call['question']} | {call['answer']} | {call['rlimit']} |")
    largest = max(call["rlimit"] for call in report["z3_calls"])
    lines += ["", f"The largest count of one call is {largest}."]
    return lines


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_report.py OUT.md REPORT.json [REPORT.json ...]")
    out = Path(sys.argv[1])
    reports = [read_report(Path(name)) for name in sys.argv[2:]]

    # Summarise the cells
    lines = [
        "# dalyx layout report",
        "",
        "This file is generated by `scripts/layout_report.py` from the reports that `make` has dalyx write",
        "under build/report. Do not edit it. The run times of each z3 call are in those reports only.",
        "",
        "## Cells",
        "",
        "| cell | sites | width (um) | area (um2) | nearest kit cell | its sites | at the route pitch | fingers "
        "| gate columns | retries | nets | elements | conflict clauses | Via1 | Metal2 trunks |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for report in reports:
        kit_cell, kit_sites = NEAREST.get(report["cell"], ("", ""))
        lines.append(
            f"| {report['cell']} | {report['sites']} | {report['width_um']:.2f} | {report['area_um2']:.2f} "
            f"| {kit_cell} | {kit_sites} | {report['route_sites']} | {report['fingers']} | {report['slots']} "
            f"| {report['retries']} "
            f"| {report['nets']} | {report['elements']} | {report['conflicts']} | {report['vias']} "
            f"| {report['metal2_trunks']} |")
    for report in reports:
        lines += cell_sections(report)

    out.write_text("\n".join(lines) + "\n")
    print(f"layout_report: wrote {out} with {len(reports)} cells")


if __name__ == "__main__":
    main()
