"""Cells that the characteriser knows."""

from pathlib import Path

from .spice import CharError

# Table indices in ns and pF.
# CLK slews of a DET cell run from LEAST_SLEW to its CLK max_transition, read from char/clock_limits.toml.
LEAST_SLEW = 0.02
# Delay tables are 4 by 4, the plan's first cut of the CI time.
INVERTER_SLEWS = [0.02, 0.1, 0.35, 1.0]
LOADS = [0.001, 0.01, 0.04, 0.15]
# The loads of dalyx_detffp_1 stop lower than those of the other flip-flops.
PASS_OUTPUT_LOADS = [0.001, 0.006, 0.02, 0.06]
CONSTRAINT_DATA_SLEWS = [0.05, 0.5]
# The second CLK slew of a constraint table is the cell's CLK max_transition.
CONSTRAINT_CLOCK_SLEW = 0.05

CELLS = {
    "dalyx_clkinv_1": {
        "kind": "inverter",
        "ports": ["Y", "A", "VDD", "VSS"],
        "input": "A",
        "output": "Y",
        "settle": 100e-9,
    },
    "dalyx_detff_1": {
        "kind": "det_ff",
        "ports": ["Q", "CLK", "D", "VDD", "VSS"],
        "clock": "CLK",
        "data": "D",
        "output": "Q",
        "settle": 100e-9,
    },
    "dalyx_detffc_1": {
        "kind": "det_ff",
        "ports": ["Q", "CLK", "D", "VDD", "VSS"],
        "clock": "CLK",
        "data": "D",
        "output": "Q",
        # The stack nodes of the slave that is off float and drift for microseconds. At 100 ns
        # three leakage states were 1.5 to 3 times off the operating point, at 10 us none is.
        "settle": 10e-6,
    },
    "dalyx_detffp_1": {
        "kind": "det_ff",
        "ports": ["Q", "CLK", "D", "VDD", "VSS"],
        "clock": "CLK",
        "data": "D",
        "output": "Q",
        "loads": PASS_OUTPUT_LOADS,
        "settle_per_pf": 80e-9,
        # X of this cell has no steady level with CLK low and Q high (design review, finding 10),
        # so its leakage is taken at the settle time that doc/detffp_leakage.md states.
        "settle": 10e-6,
    },
}


def cell(name):
    if name not in CELLS:
        raise CharError(f"unknown cell {name}, the characteriser knows {', '.join(CELLS)}")
    return CELLS[name]


def read_subcircuit_ports(path, name):
    """Ports of subcircuit name in the netlist at path."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError(f"missing extracted netlist {path}; run signoff extract signoff/dalyx.toml {name}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise CharError(f"no subcircuit {name} in {path}")


def extracted(folder, name):
    """A cell's description and its extracted netlist, whose ports must be the cell's."""
    description = cell(name)
    netlist = Path(folder) / f"{name}.spice"
    ports = read_subcircuit_ports(netlist, name)
    if ports != description["ports"]:
        raise CharError(f"{netlist} has ports {' '.join(ports)}, expected {' '.join(description['ports'])}")
    return description, netlist
