"""Terminal stress of 1.8 V devices"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# Classify kit models by oxide
THIN = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
THICK = re.compile(r"^sky130_fd_pr__([np]fet_g5v0d10v5|[np]fet_g5v0d16v0|nfet_05v0_nvt|nfet_03v3_nvt)$")
PASSIVE = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)$")

GROUND = {"0", "gnd"}
KINDS = ("vgs", "vgd", "vds")


def logical_lines(path, root=None, seen=None):
    """Yield lowercase SPICE lines with continuations joined, comments dropped and includes read."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no netlist")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()

    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip().lower()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with no line before it")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)

    inside_control = False
    for line in lines:
        keyword = line.split()[0]
        if keyword == ".control":
            inside_control = True
        elif keyword == ".endc":
            inside_control = False
        elif inside_control:
            continue
        elif keyword in (".include", ".inc", ".lib"):
            # Skip the kit's model files, whose devices are classified by name
            target = Path(line.split(None, 1)[1].split()[0].strip("'\""))
            if target.is_absolute() and target.resolve().is_relative_to(pdk):
                continue
            candidates = [target] if target.is_absolute() else [path.parent / target]
            if root is not None and not target.is_absolute():
                candidates.append(Path(root) / target)
            found = next((candidate for candidate in candidates if candidate.is_file()), None)
            if found is None:
                raise FileNotFoundError(f"{path}: include {target} not found")
            yield from logical_lines(found, root, seen)
        else:
            yield line


def node_tokens(line):
    """Tokens of an element line before its first name=value parameter."""
    tokens = []
    for token in line.split():
        if "=" in token or token == "params:":
            break
        tokens.append(token)
    return tokens


def read_netlist(path, root=None):
    """Split a deck into its subcircuits and its top-level elements."""
    subcircuits = {}
    top = []
    global_nets = set(GROUND)
    current = None
    for line in logical_lines(path, root):
        tokens = node_tokens(line)
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: nested .subckt {tokens[1]}")
            current = tokens[1]
            subcircuits[current] = {"ports": tokens[2:], "elements": []}
        elif keyword.startswith(".ends"):
            if current is None:
                raise ValueError(f"{path}: .ends with no .subckt")
            current = None
        elif keyword == ".global":
            global_nets.update(tokens[1:])
        elif keyword.startswith("."):
            continue
        elif current is None:
            top.append(tokens)
        else:
            subcircuits[current]["elements"].append(tokens)
    if current is not None:
        raise ValueError(f"{path}: .subckt {current} has no .ends")
    return subcircuits, top, global_nets


def classify(model, where):
    """Return 'thin', 'thick' or 'passive' for a kit device, and fail on any other."""
    if THIN.match(model):
        return "thin"
    if THICK.match(model):
        return "thick"
    if PASSIVE.match(model):
        return "passive"
    raise ValueError(f"{where}: device model {model} is not known as 1.8 V or thick oxide")


def thin_devices(subcircuits, top, global_nets):
    """Flatten the deck and list every 1.8 V MOSFET as (name, drain, gate, source) in ngspice net names."""
    devices = []
    counts = {"thin": 0, "thick": 0, "passive": 0}

    # Expand one list of elements under a hierarchical prefix
    def expand(elements, prefix, mapping, stack):
        def net(name):
            if name in global_nets:
                return "0" if name in GROUND else name
            return mapping.get(name, f"{prefix}{name}")

        for tokens in elements:
            name = tokens[0]
            where = f"{prefix}{name}"
            if name[0] == "x":
                if len(tokens) < 2:
                    raise ValueError(f"{where}: instance without a subcircuit")
                cell = tokens[-1]
                nets = tokens[1:-1]
                if cell in subcircuits:
                    if cell in stack:
                        raise ValueError(f"{where}: {cell} instantiates itself")
                    ports = subcircuits[cell]["ports"]
                    if len(nets) != len(ports):
                        raise ValueError(f"{where}: {len(nets)} nets for the {len(ports)} ports of {cell}")
                    inner = {port: net(outer) for port, outer in zip(ports, nets)}
                    expand(subcircuits[cell]["elements"], f"{where}.", inner, stack + [cell])
                    continue
                kind = classify(cell, where)
            elif name[0] == "m":
                if len(tokens) < 6:
                    raise ValueError(f"{where}: MOSFET line too short")
                cell = tokens[5]
                nets = tokens[1:5]
                kind = classify(cell, where)
            else:
                continue
            counts[kind] += 1
            if kind == "thin":
                if len(nets) != 4:
                    raise ValueError(f"{where}: a MOSFET needs four nets, found {len(nets)}")
                drain, gate, source, _bulk = (net(item) for item in nets)
                devices.append((where, drain, gate, source))

    expand(top, "", {}, [])
    if not devices:
        raise ValueError("no 1.8 V device found in the netlist")
    return devices, counts


def read_raw(path):
    """Read a real-valued binary ngspice raw file into a dict of vectors by lowercase name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = content[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    reading_names = False
    for line in header:
        if reading_names:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            reading_names = False
        if line.startswith("Variables:"):
            reading_names = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: raw header has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data, expected a transient")
    if len(names) != count or points < 2:
        raise ValueError(f"{path}: {len(names)} names for {count} variables, {points} points")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} data bytes, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return {normal_name(name): data[:, index] for index, name in enumerate(names)}


def normal_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def device_stress(devices, waves):
    """Largest |Vgs|, |Vgd| and |Vds| over time of each device."""
    length = len(next(iter(waves.values())))

    # Look up one net
    def voltage(net):
        if net == "0":
            return np.zeros(length)
        if net not in waves:
            raise KeyError(f"net {net} is not in the waveform file")
        return waves[net]

    stress = {}
    for name, drain, gate, source in devices:
        vd, vg, vs = voltage(drain), voltage(gate), voltage(source)
        stress[name] = {
            "vgs": float(np.max(np.abs(vg - vs))),
            "vgd": float(np.max(np.abs(vg - vd))),
            "vds": float(np.max(np.abs(vd - vs))),
        }
    return stress


def worst(stress, kind):
    """Device with the largest value of one kind, and that value."""
    device = max(stress, key=lambda name: stress[name][kind])
    return device, stress[device][kind]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="run.sp", help="deck as simulated, relative to $SIGNOFF_DIR")
    parser.add_argument("--root", default=".", help="folder that relative includes fall back to")
    parser.add_argument("waves", nargs="?", default="sampler_stress.raw",
                        help="binary raw file, relative to $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    # Resolve paths in the run folder
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = Path(arguments.deck) if Path(arguments.deck).is_absolute() else folder / arguments.deck
    waves = Path(arguments.waves) if Path(arguments.waves).is_absolute() else folder / arguments.waves

    try:
        print(f"stress: reading netlist {deck}", file=sys.stderr)
        devices, counts = thin_devices(*read_netlist(deck, arguments.root))
        print(f"stress: {counts['thin']} thin-oxide, {counts['thick']} thick-oxide devices, "
              f"{counts['passive']} passives", file=sys.stderr)
        print(f"stress: reading waveforms {waves}", file=sys.stderr)
        stress = device_stress(devices, read_raw(waves))
    except (OSError, ValueError, KeyError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    # Report the worst of each kind
    largest = 0.0
    for kind in KINDS:
        device, value = worst(stress, kind)
        largest = max(largest, value)
        print(f"stress: largest {kind} {value:.4f} V on {device}", file=sys.stderr)
        print(f"stress_{kind}_v = {value:.4f}")
    print(f"stress_max_v = {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
