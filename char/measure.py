"""One ngspice run for each grid point of an arc, a constraint step, a pin or a leakage state."""

from . import spice
from .spice import CharError, crossing, integral, need, pwl, ramp_time, value_at

# A capture counts only with CLK to Q within this factor of its early-data delay.
PUSHOUT = 1.10
DATA_SLEW = 50e-12
# Time for an output to settle after a clock or data edge, per pF of load and at no load.
SETTLE_FIXED = 1.2e-9
SETTLE_PER_PF = 40e-9
# D of a DET arc moves this long before the CLK ramp starts, well clear of every set-up push-out.
DATA_LEAD = 1.5e-9
# Delay and slew runs step finer than the searches. Against 0.2 ps steps, 2 ps moves an output
# slew by 0.1 ps, where the searches' 10 ps moves it by 2 ps.
ARC_STEP = 2e-12
# Share of the maximum step for the one repeat of a run that ngspice stopped with 'timestep too small'
RETRY_STEP_SHARE = 0.9


class Context:
    """What every run of one cell at one corner shares."""

    def __init__(self, cell_name, cell, corner, kit, netlist, run_dir):
        self.name = cell_name
        self.cell = cell
        self.corner = corner
        self.kit = kit
        self.netlist = netlist
        self.folder = run_dir
        self.vdd = corner["vdd"]

    @property
    def run_dir(self):
        return self.folder

    def log(self, name):
        return self.run_dir / f"{self.name}_{name}.log"

    def instance(self):
        nets = {"VDD": "vdd_cell", "VSS": "0"}
        for port in self.cell["ports"]:
            nets.setdefault(port, port.lower())
        return f"XDUT {' '.join(nets[port] for port in self.cell['ports'])} {self.name}"

    def side_name(self, side):
        return "".join(f"_{pin.lower()}{level}" for pin, level in sorted((side or {}).items()))

    def side_sources(self, side):
        """Sources that hold the side inputs of an arc at their levels."""
        return [f"VSIDE{pin} {pin.lower()} 0 {level * self.vdd}" for pin, level in sorted((side or {}).items())]

    def simulate(self, name, body, stop, vectors, max_step=spice.MAX_STEP):
        run_name = f"{self.name}_{name}"
        title = f"{self.name} {name}, {self.corner['name']}"
        lines = [f"VCELL vdd_cell 0 {self.vdd}", self.instance(), *body]

        def attempt(own_name, step):
            text = spice.deck(title, self.corner, self.kit, self.netlist, lines, stop, vectors, f"{own_name}.txt", step)
            return spice.run(self.run_dir, own_name, text, stop, self.kit)

        try:
            return attempt(run_name, max_step)
        except spice.TimestepError as error:
            # ngspice 45 sometimes stops at a source's breakpoint with a step near 1e-24 s. The same
            # deck with a slightly shorter maximum step runs through.
            print(f"{error}; running it again as {run_name}_again with a maximum step of "
                  f"{RETRY_STEP_SHARE * max_step:.3g} s", flush=True)
        return attempt(f"{run_name}_again", RETRY_STEP_SHARE * max_step)


def settle_time(load, cell=None):
    per_pf = (cell or {}).get("settle_per_pf", SETTLE_PER_PF)
    return SETTLE_FIXED + per_pf * load * 1e12


# Edges

class Wave:
    """A piecewise-linear source that starts at a level and takes straight ramps."""

    def __init__(self, vdd, level):
        self.vdd = vdd
        self.level = level
        self.points = [(0.0, level * vdd)]

    def ramp(self, middle, slew, level):
        """Ramp to level with its 50% point at middle."""
        half = ramp_time(slew) / 2
        if middle - half <= self.points[-1][0]:
            raise CharError(f"ramp at {middle:.4g} s starts before the last point")
        self.points.append((middle - half, self.level * self.vdd))
        self.points.append((middle + half, level * self.vdd))
        self.level = level

    def pulse(self, middle, width, slew, level):
        """Pulse to level and back, its 50% points at middle and middle + width."""
        full = ramp_time(slew)
        back = self.level
        if width >= full:
            self.ramp(middle, slew, level)
            self.ramp(middle + width, slew, back)
            return
        start = middle - full / 2
        if start <= self.points[-1][0]:
            raise CharError(f"pulse at {middle:.4g} s starts before the last point")
        peak = 0.5 + width / (2 * full)
        top = back + (level - back) * peak
        self.points.append((start, back * self.vdd))
        self.points.append((middle + width / 2, top * self.vdd))
        self.points.append((middle + width + full / 2, back * self.vdd))

    def source(self, name, node):
        return f"{name} {node} 0 {pwl(self.points)}"


def supply_energy(waves, vdd, start, stop, settled_from):
    """Energy from the cell supply over a window, less the leakage read at its end."""
    current = [-value for value in waves["i(vcell)"]]
    total = vdd * integral(waves["time"], current, start, stop)
    leakage = vdd * integral(waves["time"], current, settled_from, stop) / (stop - settled_from)
    return total - leakage * (stop - start)


def source_charge(waves, name, start, stop):
    """Charge that a pin's source pushes into the cell over a window."""
    current = [-value for value in waves[f"i({name})"]]
    return integral(waves["time"], current, start, stop)


def output_edge(waves, vdd, node, start, direction, what):
    time, values = waves["time"], waves[f"v({node})"]
    middle = need(crossing(time, values, vdd / 2, direction, start), f"{what} at 50%")
    if direction > 0:
        first = need(crossing(time, values, spice.SLEW_LOW * vdd, 1, start), f"{what} at 20%")
        second = need(crossing(time, values, spice.SLEW_HIGH * vdd, 1, first), f"{what} at 80%")
    else:
        first = need(crossing(time, values, spice.SLEW_HIGH * vdd, -1, start), f"{what} at 80%")
        second = need(crossing(time, values, spice.SLEW_LOW * vdd, -1, first), f"{what} at 20%")
    return middle, second - first


# Inverter arc

def inverter_arc(context, slew, load, side=None):
    """A rises then falls; Y's delays, slews and energies, and A's charge."""
    vdd = context.vdd
    phase = ramp_time(slew) + settle_time(load)
    first = 0.2e-9 + ramp_time(slew)
    second = first + phase
    stop = second + phase
    wave = Wave(vdd, 0)
    wave.ramp(first, slew, 1)
    wave.ramp(second, slew, 0)
    name = f"arc_{slew * 1e12:.0f}ps_{load * 1e15:.0f}ff{context.side_name(side)}"
    waves = context.simulate(name, [wave.source("VA", "a"), f"CLOAD y 0 {load:.6g}", *context.side_sources(side)],
                             stop, ["v(a)", "v(y)", "i(vcell)", "i(va)"], ARC_STEP)
    half = ramp_time(slew) / 2
    fall, fall_slew = output_edge(waves, vdd, "y", first - half, -1, f"{name} Y fall")
    rise, rise_slew = output_edge(waves, vdd, "y", second - half, 1, f"{name} Y rise")
    tail = 0.8
    return {
        "fall": fall - first, "fall_slew": fall_slew,
        "rise": rise - second, "rise_slew": rise_slew,
        "fall_energy": supply_energy(waves, vdd, first - half, second - half, first - half + tail * phase),
        "rise_energy": supply_energy(waves, vdd, second - half, stop, second - half + tail * phase)
        - load * vdd * vdd,
        "input_rise_charge": source_charge(waves, "va", first - half, second - half),
        "input_fall_charge": source_charge(waves, "va", second - half, stop),
    }


# DET arcs

def det_arc(context, edge, slew, load, side=None):
    """Four CLK edges: Q rises at the second and falls at the fourth, both of the given direction.

    The third edge goes the other way with D equal to Q and must leave Q alone. D moves DATA_LEAD
    before the CLK ramps of the second and fourth edges start, once Q has settled from the edge before.
    """
    vdd = context.vdd
    after = 1 if edge == "rise" else 0
    phase = 2 * ramp_time(slew) + settle_time(load, context.cell) + DATA_LEAD
    clock = Wave(vdd, after)
    data = Wave(vdd, 0)
    times = [0.3e-9 + ramp_time(slew) + index * phase for index in range(4)]
    for middle in times:
        clock.ramp(middle, slew, 1 - clock.level)
    lead = ramp_time(slew) / 2 + DATA_LEAD
    data.ramp(times[1] - lead, DATA_SLEW, 1)
    data.ramp(times[3] - lead, DATA_SLEW, 0)
    stop = times[3] + phase
    name = f"arc_{edge}_{slew * 1e12:.0f}ps_{load * 1e15:.0f}ff{context.side_name(side)}"
    waves = context.simulate(name, [clock.source("VCLK", "clk"), data.source("VD", "d"), f"CLOAD q 0 {load:.6g}",
                                    *context.side_sources(side)],
                             stop, ["v(clk)", "v(d)", "v(q)", "i(vcell)"], ARC_STEP)
    half = ramp_time(slew) / 2
    rise, rise_slew = output_edge(waves, vdd, "q", times[1] - half, 1, f"{name} Q rise")
    fall, fall_slew = output_edge(waves, vdd, "q", times[3] - half, -1, f"{name} Q fall")
    windows = [(times[index] - half, times[index + 1] - half if index < 3 else stop) for index in range(4)]
    time, q = waves["time"], waves["v(q)"]
    for index, level in ((1, 1), (2, 1), (3, 0)):
        start, end = windows[index]
        values = [value for when, value in zip(time, q) if start <= when <= end]
        final = value_at(time, q, end)
        if abs(final - level * vdd) > 0.1 * vdd or (index == 2 and max(values) - min(values) > 0.5 * vdd):
            raise CharError(f"{name}: Q is not {level} after CLK edge {index + 1} (see {context.log(name)})")
    energies = [supply_energy(waves, vdd, start, end, start + 0.8 * (end - start))
                for start, end in (windows[1], windows[3])]
    return {
        "rise": rise - times[1], "rise_slew": rise_slew,
        "fall": fall - times[3], "fall_slew": fall_slew,
        "rise_energy": energies[0] - load * vdd * vdd,
        "fall_energy": energies[1],
    }


def det_quiet(context, level, slew):
    """Four CLK edges with D held at level; energy and CLK charge of the third (rising) and fourth (falling).

    The first two edges capture level, and each phase is long enough for a keeper to restore its node,
    so the last two edges leave every node of the cell where it was.
    """
    vdd = context.vdd
    phase = 2 * ramp_time(slew) + 3e-9
    clock = Wave(vdd, 0)
    times = [0.3e-9 + ramp_time(slew) + index * phase for index in range(4)]
    for middle in times:
        clock.ramp(middle, slew, 1 - clock.level)
    stop = times[3] + phase
    name = f"quiet_d{level}_{slew * 1e12:.0f}ps"
    waves = context.simulate(name, [clock.source("VCLK", "clk"), f"VD d 0 {level * vdd}", "CLOAD q 0 1f"],
                             stop, ["v(clk)", "v(q)", "i(vcell)", "i(vclk)"])
    half = ramp_time(slew) / 2
    time, q = waves["time"], waves["v(q)"]
    for index in (2, 3):
        end = times[index + 1] - half if index < 3 else stop
        values = [value for when, value in zip(time, q) if times[index] - half <= when <= end]
        if max(abs(value - level * vdd) for value in values) > 0.5 * vdd:
            raise CharError(f"{name}: Q leaves {level} at CLK edge {index + 1} (see {context.log(name)})")
    windows = [(times[2] - half, times[3] - half), (times[3] - half, stop)]
    return {
        "rise_energy": supply_energy(waves, vdd, *windows[0], windows[0][0] + 0.8 * phase),
        "fall_energy": supply_energy(waves, vdd, *windows[1], windows[1][0] + 0.8 * phase),
        "rise_charge": source_charge(waves, "vclk", *windows[0]),
        "fall_charge": source_charge(waves, "vclk", *windows[1]),
    }


def det_data_toggle(context, clock_level, slew):
    """D rises and falls with CLK held; energy and charge of each D edge."""
    vdd = context.vdd
    phase = 2 * ramp_time(slew) + settle_time(0)
    first = 0.3e-9 + ramp_time(slew)
    second = first + phase
    stop = second + phase
    data = Wave(vdd, 0)
    data.ramp(first, slew, 1)
    data.ramp(second, slew, 0)
    name = f"data_clk{clock_level}_{slew * 1e12:.0f}ps"
    waves = context.simulate(name, [f"VCLK clk 0 {clock_level * vdd}", data.source("VD", "d"), "CLOAD q 0 1f"],
                             stop, ["v(d)", "v(q)", "i(vcell)", "i(vd)"])
    half = ramp_time(slew) / 2
    return {
        "rise_energy": supply_energy(waves, vdd, first - half, second - half, first - half + 0.8 * phase),
        "fall_energy": supply_energy(waves, vdd, second - half, stop, second - half + 0.8 * phase),
        "rise_charge": source_charge(waves, "vd", first - half, second - half),
        "fall_charge": source_charge(waves, "vd", second - half, stop),
    }


# DET constraints

def level_after(edge):
    return 1 if edge == "rise" else 0


def det_capture(context, edge, kind, value, tau, data_slew, clock_slew, reference=None):
    """One set-up or hold trial: the edge captures value, and D moves tau from the clock edge.

    For set-up, D takes value tau before the edge. For hold, D leaves value tau after it.
    Returns (captured, delay): a capture counts when Q ends at value, crosses mid-rail once after
    the edge and, given a reference, within PUSHOUT of it.
    """
    vdd = context.vdd
    load = 1e-15
    clock_ramp = ramp_time(clock_slew)
    first = 0.3e-9 + clock_ramp
    edge_time = first + clock_ramp + 3.0e-9
    stop = edge_time + clock_ramp + 2.5e-9
    clock = Wave(vdd, level_after(edge))
    clock.ramp(first, clock_slew, 1 - level_after(edge))
    clock.ramp(edge_time, clock_slew, level_after(edge))
    data = Wave(vdd, 1 - value)
    if kind == "setup":
        data.ramp(edge_time - tau, data_slew, value)
    elif kind == "hold":
        data.ramp(first + clock_ramp + 0.3e-9, DATA_SLEW, value)
        data.ramp(edge_time + tau, data_slew, 1 - value)
    else:
        raise CharError(f"unknown constraint kind {kind}")
    name = f"{kind}_{edge}_{value}_{data_slew * 1e12:.0f}ps_{clock_slew * 1e12:.0f}ps_{tau * 1e12:+.1f}ps"
    waves = context.simulate(name, [clock.source("VCLK", "clk"), data.source("VD", "d"), f"CLOAD q 0 {load:.6g}"],
                             stop, ["v(clk)", "v(d)", "v(q)"])
    return judge_capture(waves, vdd, value, edge_time - clock_ramp / 2, stop, reference, edge_time)


def judge_capture(waves, vdd, value, start, stop, reference, edge_time):
    time, q = waves["time"], waves["v(q)"]
    final = value_at(time, q, stop * 0.9999)
    if abs(final - value * vdd) > 0.1 * vdd:
        return False, None
    direction = 1 if value else -1
    first = crossing(time, q, vdd / 2, direction, start, stop)
    if first is None:
        return False, None
    if crossing(time, q, vdd / 2, -direction, first, stop) is not None:
        return False, None
    delay = first - edge_time
    if reference is not None and delay > PUSHOUT * reference:
        return False, delay
    return True, delay


def det_pulse(context, level, width, slew):
    """Two CLK pulses to level of the given width; Q must take and keep the new D at each.

    A pulse high on a DET cell captures at its rising edge and again at its falling edge, so the
    latch that opens during the pulse must be written within it.
    """
    vdd = context.vdd
    clock_ramp = ramp_time(slew)
    phase = 2 * clock_ramp + 2.0e-9
    clock = Wave(vdd, level)
    data = Wave(vdd, 0)
    first = 0.3e-9 + clock_ramp
    clock.ramp(first, slew, 1 - level)
    pulses = [first + phase, first + 3 * phase]
    data.ramp(first + phase / 2, DATA_SLEW, 1)
    clock.pulse(pulses[0], width, slew, level)
    data.ramp(pulses[0] + width + phase / 2, DATA_SLEW, 0)
    clock.pulse(pulses[1], width, slew, level)
    stop = pulses[1] + width + phase
    name = f"pulse_{'high' if level else 'low'}_{slew * 1e12:.0f}ps_{width * 1e12:.1f}ps"
    waves = context.simulate(name, [clock.source("VCLK", "clk"), data.source("VD", "d"), "CLOAD q 0 1f"],
                             stop, ["v(clk)", "v(d)", "v(q)"])
    for pulse, value, end in ((pulses[0], 1, pulses[0] + width + phase / 2), (pulses[1], 0, stop)):
        captured, _ = judge_capture({"time": waves["time"], "v(q)": waves["v(q)"]}, vdd, value,
                                    pulse - clock_ramp / 2, end, None, pulse)
        if not captured:
            return False
    return True


# Leakage

def det_leakage(context, clock_level, data_level, q_level):
    """Reach the state by a capture that changes Q, then read the supply at the settle time."""
    vdd = context.vdd
    settle = context.cell["settle"]
    clock = Wave(vdd, clock_level)
    data = Wave(vdd, 1 - q_level)
    clock.ramp(0.5e-9, DATA_SLEW, 1 - clock_level)
    data.ramp(1.5e-9, DATA_SLEW, q_level)
    clock.ramp(2.5e-9, DATA_SLEW, clock_level)
    last = 2.5e-9
    if data_level != q_level:
        data.ramp(3.5e-9, DATA_SLEW, data_level)
        last = 3.5e-9
    return leakage_run(context, f"leakage_clk{clock_level}_d{data_level}_q{q_level}",
                       [clock.source("VCLK", "clk"), data.source("VD", "d"), "CLOAD q 0 1f"],
                       last, settle, ["v(q)", "i(vcell)"], ("q", q_level))


def inverter_leakage(context, level):
    settle = context.cell["settle"]
    return leakage_run(context, f"leakage_a{level}", [f"VA a 0 {level * context.vdd}", "CLOAD y 0 1f"],
                       0.0, settle, ["v(y)", "i(vcell)"], ("y", 1 - level))


def leakage_run(context, name, body, last, settle, vectors, expect):
    vdd = context.vdd
    start = last + settle
    stop = start + settle / 10
    max_step = settle / 1000
    waves = context.simulate(name, body, stop, vectors, max_step=max_step)
    node, level = expect
    final = value_at(waves["time"], waves[f"v({node})"], stop * 0.9999)
    if abs(final - level * vdd) > 0.1 * vdd:
        raise CharError(f"{name}: {node.upper()} is {final:.3f} V, not {level}")
    current = [-value for value in waves["i(vcell)"]]
    average = integral(waves["time"], current, start, stop) / (stop - start)
    return vdd * average
