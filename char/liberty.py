"""Liberty text from the characteriser's figures."""

from .spice import CharError

# Units: ns, pF, pJ for internal energy and pW for leakage, as in the kit's Liberty.
NS = 1e9
PF = 1e12
PJ = 1e12
PW = 1e12


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table(name, template, index_1, values, index_2=None, indent="        "):
    lines = [f"{indent}{name} ({template}) {{", f'{indent}  index_1 ("{row(index_1)}");']
    if index_2 is not None:
        lines.append(f'{indent}  index_2 ("{row(index_2)}");')
        body = [f'"{row(line)}"' for line in values]
    else:
        body = [f'"{row(values)}"']
    lines.append(f"{indent}  values ( \\")
    lines.append(",\\\n".join(f"{indent}    {line}" for line in body) + " \\")
    lines.append(f"{indent}  );")
    lines.append(f"{indent}}}")
    return lines


def placeholder(count):
    return '"' + ", ".join(str(step + 1) for step in range(count)) + '"'


def header(corner, size):
    name = corner["library"]
    return [
        f"library ({name}) {{",
        '  comment : "dalyx cells, written by python3 -m char from the netlists of signoff extract";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner['temp']};",
        f"  nom_voltage : {corner['vdd']};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner['temp']};",
        f"    voltage : {corner['vdd']};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({placeholder(size)});",
        f"    index_2 ({placeholder(size)});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({placeholder(size)});",
        f"    index_2 ({placeholder(size)});",
        "  }",
        "  power_lut_template (pin_energy_template) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({placeholder(size)});",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        '    index_1 ("1, 2");',
        '    index_2 ("1, 2");',
        "  }",
        "  lu_table_template (pulse_template) {",
        "    variable_1 : constrained_pin_transition;",
        '    index_1 ("1, 2");',
        "  }",
    ]


def grid(results, prefix, slews, loads, field, scale, combine=None):
    values = []
    for slew in slews:
        line = []
        for load in loads:
            if combine:
                figures = [results[f"{part}/{slew}/{load}"][field] for part in combine]
                line.append(sum(figures) / len(figures) * scale)
            else:
                line.append(results[f"{prefix}/{slew}/{load}"][field] * scale)
        values.append(line)
    return values


def leakage_groups(states):
    lines = []
    for when, value in states:
        lines += ["    leakage_power () {", f"      value : {number(value * PW)};", f'      when : "{when}";', "    }"]
    average = sum(value for _, value in states) / len(states)
    return [f"    cell_leakage_power : {number(average * PW)};"] + lines


def capacitance_lines(rise, fall, indent="      "):
    return [f"{indent}capacitance : {number((rise + fall) / 2 * PF)};",
            f"{indent}rise_capacitance : {number(rise * PF)};",
            f"{indent}fall_capacitance : {number(fall * PF)};"]


def inverter(cell, vdd):
    results, index = cell["results"], cell["index"]
    slews, loads = index["slews"], index["loads"]
    # Pin capacitance from the second slew at the least load.
    pin = results[f"arc/{slews[1]}/{loads[0]}"]
    lines = [f"  cell ({cell['name']}) {{", f"    area : {number(cell['area'])};"]
    lines += leakage_groups([("!A", results["leakage/0"]), ("A", results["leakage/1"])])
    lines += ["    pin (A) {", '      direction : "input";', f"      max_transition : {number(slews[-1])};"]
    lines += capacitance_lines(pin["input_rise_charge"] / vdd, -pin["input_fall_charge"] / vdd)
    lines += ["    }", "    pin (Y) {", '      direction : "output";', '      function : "!A";',
              f"      max_capacitance : {number(loads[-1])};",
              "      timing () {", '        related_pin : "A";', "        timing_sense : negative_unate;",
              "        timing_type : combinational;"]
    for name, field, scale in (("cell_rise", "rise", NS), ("rise_transition", "rise_slew", NS),
                               ("cell_fall", "fall", NS), ("fall_transition", "fall_slew", NS)):
        lines += table(name, "delay_template", slews, grid(results, "arc", slews, loads, field, scale), loads)
    lines += ["      }", "      internal_power () {", '        related_pin : "A";']
    for name, field in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
        lines += table(name, "energy_template", slews, grid(results, "arc", slews, loads, field, PJ), loads)
    lines += ["      }", "    }", "  }"]
    return lines


def constraint_values(results, kind, edge, value, index):
    return [[results[f"{kind}/{edge}/{value}/{data}/{clock}"]["value"] * NS
             for clock in index["constraint_clock_slews"]] for data in index["constraint_data_slews"]]


def det_ff(cell, vdd):
    results, index = cell["results"], cell["index"]
    slews, loads, data_slews = index["slews"], index["loads"], index["data_slews"]
    lines = [f"  cell ({cell['name']}) {{", f"    area : {number(cell['area'])};",
             # A DET cell must never stand in for a single-edge register in synthesis.
             "    dont_use : true;"]
    states = []
    for clock in (0, 1):
        for data in (0, 1):
            for q in (0, 1):
                when = "&".join(("" if level else "!") + pin for pin, level in (("CLK", clock), ("D", data), ("Q", q)))
                states.append((when, results[f"leakage/{clock}/{data}/{q}"]))
    lines += leakage_groups(states)
    lines += ["    ff (IQ,IQN) {", '      clocked_on : "CLK";', '      clocked_on_also : "!CLK";',
              '      next_state : "D";', "    }"]

    # Clock pin
    quiet = [results[f"quiet/{level}/{slews[1]}"] for level in (0, 1)]
    lines += ["    pin (CLK) {", '      direction : "input";', "      clock : true;",
              f"      max_transition : {number(index['max_transition'])};"]
    lines += capacitance_lines(sum(item["rise_charge"] for item in quiet) / 2 / vdd,
                               -sum(item["fall_charge"] for item in quiet) / 2 / vdd)
    lines += ["      timing () {", '        related_pin : "CLK";', "        timing_type : min_pulse_width;"]
    for name, level in (("rise_constraint", 1), ("fall_constraint", 0)):
        lines += table(name, "pulse_template", index["constraint_clock_slews"],
                       [results[f"pulse/{level}/{slew}"]["value"] * NS for slew in index["constraint_clock_slews"]])
    lines += ["      }"]
    for level, when in ((1, "D&Q"), (0, "!D&!Q")):
        lines += ["      internal_power () {", f'        when : "{when}";']
        for name, field in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
            lines += table(name, "pin_energy_template", slews,
                           [results[f"quiet/{level}/{slew}"][field] * PJ for slew in slews])
        lines += ["      }"]
    lines += ["    }"]

    # Data pin
    toggles = [results[f"data/{level}/{data_slews[1]}"] for level in (0, 1)]
    lines += ["    pin (D) {", '      direction : "input";', '      nextstate_type : "data";',
              f"      max_transition : {number(data_slews[-1])};"]
    lines += capacitance_lines(sum(item["rise_charge"] for item in toggles) / 2 / vdd,
                               -sum(item["fall_charge"] for item in toggles) / 2 / vdd)
    for kind in ("setup", "hold"):
        for edge, timing_type in (("rise", "rising"), ("fall", "falling")):
            lines += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_{timing_type};"]
            # A set-up rise_constraint is D rising into the edge; a hold rise_constraint is D rising after it,
            # so the edge captured a 0.
            for name, value in (("rise_constraint", 1 if kind == "setup" else 0),
                                ("fall_constraint", 0 if kind == "setup" else 1)):
                lines += table(name, "constraint_template", index["constraint_data_slews"],
                               constraint_values(results, kind, edge, value, index), index["constraint_clock_slews"])
            lines += ["      }"]
    for level, when in ((1, "CLK"), (0, "!CLK")):
        lines += ["      internal_power () {", f'        when : "{when}";']
        for name, field in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
            lines += table(name, "pin_energy_template", data_slews,
                           [results[f"data/{level}/{slew}"][field] * PJ for slew in data_slews])
        lines += ["      }"]
    lines += ["    }"]

    # Output pin
    lines += ["    pin (Q) {", '      direction : "output";', '      function : "IQ";',
              f"      max_capacitance : {number(loads[-1])};"]
    for edge, timing_type in (("rise", "rising_edge"), ("fall", "falling_edge")):
        lines += ["      timing () {", '        related_pin : "CLK";', "        timing_sense : non_unate;",
                  f"        timing_type : {timing_type};"]
        for name, field in (("cell_rise", "rise"), ("rise_transition", "rise_slew"),
                            ("cell_fall", "fall"), ("fall_transition", "fall_slew")):
            lines += table(name, "delay_template", slews, grid(results, f"arc/{edge}", slews, loads, field, NS), loads)
        lines += ["      }"]
    # Both clock edges share one energy table, the mean of the two.
    lines += ["      internal_power () {", '        related_pin : "CLK";']
    for name, field in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
        lines += table(name, "energy_template", slews,
                       grid(results, None, slews, loads, field, PJ, combine=["arc/rise", "arc/fall"]), loads)
    lines += ["      }", "    }", "  }"]
    return lines


def library(data):
    corner = data["corner"]

    # Size the templates from the tables
    # ABC refuses a table whose index length differs from its template's.
    sizes = set()
    for cell in data["cells"]:
        index = cell["index"]
        sizes |= {len(index["slews"]), len(index["loads"]), len(index.get("data_slews", index["slews"]))}
    if len(sizes) != 1:
        raise CharError(f"delay, energy and pin tables must share one size, found {sorted(sizes)}")
    lines = header(corner, sizes.pop())
    for cell in data["cells"]:
        if cell["kind"] == "inverter":
            lines += inverter(cell, corner["vdd"])
        else:
            lines += det_ff(cell, corner["vdd"])
    lines.append("}")
    return "\n".join(lines) + "\n"
