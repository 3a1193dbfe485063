"""Verilog models of the flip-flops, with the function taken from the cell table."""

import argparse
import re
import sys
from pathlib import Path

from . import cells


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


def model(entry):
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
    return (f"// {entry.name}: {entry.function}. Written by python -m atchain.verilog from the cell table.\n"
            "`timescale 1ns / 1ps\n"
            "`celldefine\n"
            f"module {entry.name} ({', '.join(entry.pins)});\n"
            f"  input {inputs};\n"
            f"  output {entry.output};\n"
            "  reg iq;\n\n"
            f"  always @({' or '.join(edges)})\n"
            f"{body}\n\n"
            f"  assign {entry.output} = iq;\n"
            "endmodule\n"
            "`endcelldefine\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atchain.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", nargs="+", required=True, help="folders to write CELL.v into")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.cells:
            text = model(cells.cell(name))
            for folder in arguments.out:
                Path(folder).mkdir(parents=True, exist_ok=True)
                (Path(folder) / f"{name}.v").write_text(text)
    except (KeyError, ValueError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
