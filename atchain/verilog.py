"""Verilog models of the flip-flops: the function from the cell table, the specify block from the typical Liberty."""

import argparse
import re
import sys
from pathlib import Path

from . import cells
from .characterise import corners, liberty, state

SPECIFY_LOAD = 0.006       # pF; the table's nearest load is taken


def expression(function, names):
    """A cell table function in Verilog. It may use the names given, IQ for the stored value, ! & | ^ and brackets."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|^()]|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ""

    def take(expected=None):
        nonlocal position
        token = peek()
        if not token or expected and token != expected:
            raise ValueError(f"cannot read function '{function}'")
        position += 1
        return token

    def binary(operators, inner):
        text = inner()
        while peek() and peek() in operators:
            text += f" {take()} {inner()}"
        return text

    def whole():
        return binary("|", lambda: binary("^", lambda: binary("&", unary)))

    def unary():
        token = take()
        if token == "!":
            return "!" + unary()
        if token == "(":
            text = whole()
            take(")")
            return f"({text})"
        if token == "IQ":
            return "iq"
        if token in names:
            return token
        raise ValueError(f"cannot read function '{function}': '{token}' is no input")

    text = whole()
    if position != len(tokens):
        raise ValueError(f"cannot read function '{function}'")
    return text


def asserted(condition):
    """(edge, pin) of an asynchronous control such as !RESET_B."""
    match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", condition)
    if not match:
        raise ValueError(f"cannot read control '{condition}'")
    return ("negedge" if match[1] else "posedge"), match[2]


def nearest(indices, wanted):
    return min(range(len(indices)), key=lambda index: (abs(indices[index] - wanted), index))


def indices(library, table):
    """(index_1, index_2) of a table, its own or else its template's; a scalar or 1-D axis is [0]."""
    name = table.arguments[0] if table.arguments else "scalar"
    if name == "scalar":
        return [0.0], [0.0]
    templates = [group for group in library.groups if group.kind in ("lu_table_template", "power_lut_template")
                 and group.arguments[:1] == [name]]
    found = []
    for axis in ("index_1", "index_2"):
        text = table.attributes.get(axis) or (templates[0].attributes.get(axis) if templates else None)
        found.append([float(value) for value in text[0].split(",")] if text else [0.0])
    if found[0] == [0.0] and not templates:
        raise liberty.LibertyError(f"{table.kind}: no indices and no template {name}")
    return found


def table_value(library, group, kind, slew=corners.SLEWS[0], load=SPECIFY_LOAD):
    """A table's value at the index nearest the given slew and the load nearest the given one."""
    found = group.find(kind)
    if not found:
        raise liberty.LibertyError(f"no {kind} table")
    first, second = indices(library, found[0])
    rows = liberty.values(found[0])
    if second == [0.0] and len(rows) == 1:
        rows = [[value] for value in rows[0]]    # a table over index_1 alone is written as one row
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise liberty.LibertyError(f"{kind}: {len(rows)} rows for {len(first)} indices")
    return rows[nearest(first, slew)][nearest(second, load)]


def timing(library, entry):
    """{name: ns} of the specify block, at the table point of the fastest slews."""
    group = liberty.cell(library, entry.name)
    control = state.control(entry)[0]

    def arcs(pin, related, timing_type):
        pins = group.find("pin", pin)
        for timing_group in pins[0].groups if pins else []:
            if timing_group.kind == "timing" and timing_group.attributes.get("related_pin") == related \
                    and timing_group.attributes.get("timing_type") == timing_type:
                return timing_group
        raise liberty.LibertyError(f"{entry.name}: no {timing_type} timing of {pin} on {related}")

    clock_q = arcs(entry.output, entry.clock, "rising_edge")
    control_q = arcs(entry.output, control, "clear" if entry.clear else "preset")
    setup = arcs("D", entry.clock, "setup_rising")
    hold = arcs("D", entry.clock, "hold_rising")
    recovery = arcs(control, entry.clock, "recovery_rising")
    removal = arcs(control, entry.clock, "removal_rising")
    clock_width = arcs(entry.clock, entry.clock, "min_pulse_width")
    control_width = arcs(control, control, "min_pulse_width")
    forced = "fall" if entry.clear else "rise"
    release = "rise" if control_q.attributes.get("timing_sense") == "positive_unate" else "fall"
    return {
        "clock_rise": table_value(library, clock_q, "cell_rise"),
        "clock_fall": table_value(library, clock_q, "cell_fall"),
        "control": table_value(library, control_q, f"cell_{forced}"),
        "setup_rise": table_value(library, setup, "rise_constraint"),
        "setup_fall": table_value(library, setup, "fall_constraint"),
        "hold_rise": table_value(library, hold, "rise_constraint"),
        "hold_fall": table_value(library, hold, "fall_constraint"),
        "recovery": table_value(library, recovery, f"{release}_constraint"),
        "removal": table_value(library, removal, f"{release}_constraint"),
        "high": table_value(library, clock_width, "rise_constraint"),
        "low": table_value(library, clock_width, "fall_constraint"),
        "control_width": table_value(library, control_width, f"{'fall' if release == 'rise' else 'rise'}_constraint"),
        "control_pin": control,
        "release": "posedge" if release == "rise" else "negedge",
    }


def specify(entry, values):
    """The specify block; the control's path carries its one delay both ways, as only one of them occurs."""
    clock, output, control = entry.clock, entry.output, values["control_pin"]
    assertion = "negedge" if values["release"] == "posedge" else "posedge"
    level = "1'b0" if entry.clear else "1'b1"

    def ns(name):
        return f"{values[name]:.4g}"

    return ("  specify\n"
            f"    (posedge {clock} => ({output} : D)) = ({ns('clock_rise')}, {ns('clock_fall')});\n"
            f"    ({assertion} {control} => ({output} : {level})) = ({ns('control')}, {ns('control')});\n"
            f"    $setuphold(posedge {clock}, posedge D, {ns('setup_rise')}, {ns('hold_rise')});\n"
            f"    $setuphold(posedge {clock}, negedge D, {ns('setup_fall')}, {ns('hold_fall')});\n"
            f"    $recrem({values['release']} {control}, posedge {clock}, {ns('recovery')}, {ns('removal')});\n"
            f"    $width(posedge {clock}, {ns('high')});\n"
            f"    $width(negedge {clock}, {ns('low')});\n"
            f"    $width({assertion} {control}, {ns('control_width')});\n"
            "  endspecify\n\n")


def model(entry, values=None):
    inputs = ", ".join(entry.inputs)
    edges = [f"posedge {entry.clock}"]
    branches = []
    for condition, value in ((entry.clear, "1'b0"), (entry.preset, "1'b1")):
        if condition:
            edge, pin = asserted(condition)
            edges.append(f"{edge} {pin}")
            test = f"!{pin}" if edge == "negedge" else pin
            branches.append(f"if ({test}) iq <= {value};")
    branches.append(f"iq <= {expression(entry.next_state, entry.inputs)};")
    body = "    " + "\n    else ".join(branches)
    source = "the cell table and the typical Liberty" if values else "the cell table"
    return (f"// {entry.name}: {entry.function}. Written by python -m atchain.verilog from {source}.\n"
            "`timescale 1ns / 1ps\n"
            "`celldefine\n"
            f"module {entry.name} ({', '.join(entry.pins)});\n"
            f"  input {inputs};\n"
            f"  output {entry.output};\n"
            "  reg iq;\n\n"
            f"  always @({' or '.join(edges)})\n"
            f"{body}\n\n"
            f"  assign {entry.output} = iq;\n\n"
            f"{specify(entry, values) if values else ''}"
            "endmodule\n"
            "`endcelldefine\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", nargs="+", required=True, help="folders to write CELL.v into")
    parser.add_argument("--liberty", help="the typical Liberty, for the specify block")
    arguments = parser.parse_args(argv)
    try:
        library = liberty.parse(Path(arguments.liberty).read_text()) if arguments.liberty else None
        for name in arguments.cells:
            entry = cells.cell(name)
            text = model(entry, timing(library, entry) if library else None)
            for folder in arguments.out:
                Path(folder).mkdir(parents=True, exist_ok=True)
                (Path(folder) / f"{name}.v").write_text(text)
    except (KeyError, ValueError, OSError, liberty.LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
