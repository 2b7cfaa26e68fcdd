#!/usr/bin/env python3
"""Kit cells with junction areas"""

import argparse
import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")
RESISTOR = "sky130_fd_pr__res_generic_po"
DIFFUSION_UM = 0.29
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


# Read the kit's cell library

def parse_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_library(path):
    cells = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    current = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = {"pins": fields[2:], "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and not line.startswith("*"):
            cells[current]["body"].append(line)
    if not cells:
        raise NetlistError(f"no subcircuits in {path}")
    return cells


def with_junctions(line, cell):
    """Add drain and source areas and perimeters to a kit MOSFET line that has none.

    The poly resistors of the tie cell pass unchanged.
    """
    fields = line.split()
    if not fields[0].upper().startswith("X"):
        raise NetlistError(f"cell {cell} holds a device that is not a subcircuit: {line}")
    positional = [field for field in fields if "=" not in field]
    model = positional[-1]
    if model == RESISTOR:
        return line
    if not MOSFET.match(model):
        raise NetlistError(f"cell {cell} holds {model}, which is not a MOSFET")
    params = {field.split("=", 1)[0].lower(): field.split("=", 1)[1] for field in fields if "=" in field}
    if "w" not in params:
        raise NetlistError(f"MOSFET without a width in cell {cell}: {line}")
    if {"ad", "as", "pd", "ps"} & params.keys():
        return line

    # Widths are in the kit's scaled unit (1 means 1 um), so the areas come out in um2 and the perimeters in um.
    width = parse_number(params["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


# Copy the used cells

def used_cells(gates_path):
    """Kit cell types instantiated in a write_spice subcircuit, with their counts."""
    used = {}
    with open(gates_path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].upper().startswith("X"):
                used[fields[-1]] = used.get(fields[-1], 0) + 1
    if not used:
        raise NetlistError(f"no cells in {gates_path}")
    return used


def write_cells(gates_path, library_path, cells_path):
    used = used_cells(gates_path)
    library = read_library(library_path)
    missing = sorted(set(used) - set(library))
    if missing:
        raise NetlistError(f"cell {missing[0]} is not in {library_path}")
    devices = 0
    with open(cells_path, "w") as handle:
        handle.write("* kit cells used by the controller, with junction areas added\n")
        for cell in sorted(used):
            handle.write(f"\n.subckt {cell} {' '.join(library[cell]['pins'])}\n")
            for line in library[cell]["body"]:
                handle.write(with_junctions(line, cell) + "\n")
                devices += 1
            handle.write(f".ends {cell}\n")
    print(f"wrote {cells_path} with {len(used)} cell types, {sum(used.values())} cells and {devices} devices")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gates", help="controller subcircuit from Yosys write_spice")
    parser.add_argument("--library", required=True, help="kit cell SPICE")
    parser.add_argument("--cells", required=True, help="cell subcircuits to write")
    args = parser.parse_args()
    try:
        write_cells(args.gates, args.library, args.cells)
    except (NetlistError, OSError) as error:
        print(f"cell_junctions: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
