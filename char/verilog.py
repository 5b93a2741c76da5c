"""Verilog models of the cells from the typical Liberty."""

import argparse
import sys
from pathlib import Path

from .reader import parse, values
from .spice import CharError


# Model

def centre(table):
    grid = values(table)
    line = grid[len(grid) // 2]
    return line[len(line) // 2]


def largest(table):
    return max(max(line) for line in values(table))


def delay(number):
    return f"{number:.4f}"


def timing(pin, related, timing_type):
    for group in pin.find("timing"):
        if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == timing_type:
            return group
    raise CharError(f"pin {pin.names[0]} has no {timing_type} timing from {related}")


def inverter_model(cell):
    output = cell.one("pin", "Y")
    arc = timing(output, "A", "combinational")
    rise, fall = centre(arc.one("cell_rise")), centre(arc.one("cell_fall"))
    name = cell.names[0]
    return [
        f"module {name} (Y, A);",
        "\toutput Y;",
        "\tinput A;",
        "",
        "\tnot (Y, A);",
        "",
        "\tspecify",
        f"\t\t(A => Y) = ({delay(rise)}, {delay(fall)});",
        "\tendspecify",
        "endmodule",
    ]


def det_model(cell):
    name = cell.names[0]
    output, clock, data = cell.one("pin", "Q"), cell.one("pin", "CLK"), cell.one("pin", "D")
    lines = [
        f"module {name} (Q, CLK, D);",
        "\toutput Q;",
        "\tinput CLK, D;",
        "\treg notifier;",
        "\treg state;",
        "",
        "\t// Take D on both clock edges",
        "\talways @(posedge CLK or negedge CLK)",
        "\t\tstate <= D;",
        "",
        "\t// Lose the state on a timing violation",
        "\talways @(notifier)",
        "\t\tstate <= 1'bx;",
        "",
        "\tbuf (Q, state);",
        "",
        "\tspecify",
    ]
    for edge, timing_type in (("posedge", "rising_edge"), ("negedge", "falling_edge")):
        arc = timing(output, "CLK", timing_type)
        lines.append(f"\t\t({edge} CLK => (Q : D)) = ({delay(centre(arc.one('cell_rise')))}, "
                     f"{delay(centre(arc.one('cell_fall')))});")
    for edge, kind in (("posedge", "rising"), ("negedge", "falling")):
        setup, hold = timing(data, "CLK", f"setup_{kind}"), timing(data, "CLK", f"hold_{kind}")
        for data_edge, constraint in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            lines.append(f"\t\t$setuphold ({edge} CLK, {data_edge} D, {delay(largest(setup.one(constraint)))}, "
                         f"{delay(largest(hold.one(constraint)))}, notifier);")
    pulse = timing(clock, "CLK", "min_pulse_width")
    lines.append(f"\t\t$width (posedge CLK, {delay(largest(pulse.one('rise_constraint')))}, 0, notifier);")
    lines.append(f"\t\t$width (negedge CLK, {delay(largest(pulse.one('fall_constraint')))}, 0, notifier);")
    lines += ["\tendspecify", "endmodule"]
    return lines


def model(library, name, source):
    cells = library.find("cell", name)
    if len(cells) != 1:
        raise CharError(f"{source} has no cell {name}")
    cell = cells[0]
    kind = "det" if cell.find("ff") else "inverter"
    body = det_model(cell) if kind == "det" else inverter_model(cell)
    head = [
        f"// {name}",
        f"// Written by python3 -m char.verilog from {source}: delays are each table's centre entry,",
        "// set-up, hold and pulse widths each table's largest.",
        "`timescale 1ns/1ps",
        "`celldefine",
    ]
    return "\n".join(head + body + ["`endcelldefine", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.verilog", description=__doc__)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--out", required=True, help="folder for NAME.v")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        try:
            text = Path(arguments.liberty).read_text()
        except FileNotFoundError:
            raise CharError(f"missing Liberty {arguments.liberty}") from None
        library = parse(text)
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        for name in arguments.cells:
            path = Path(arguments.out) / f"{name}.v"
            path.write_text(model(library, name, arguments.liberty))
            print(f"== wrote {path}", flush=True)
    except CharError as error:
        print(f"char.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
