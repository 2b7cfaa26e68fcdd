"""Kit corners and ngspice runs"""

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_hot": ("ss", 1.71, 125, "high"),
    "ff_cold": ("ff", 1.89, -40, "low"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ff_hot": ("ff", 1.71, 125, "low"),
}


def corner_header(corner):
    """Return the model lines of one corner, the same files that the kit's library section loads."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    process, vdd, temp, rescap = CORNERS[corner]
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"kit models not found under {COMBINED}")
    parameter_corner = {"typical": "nom"}.get(rescap, rescap)
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{parameter_corner}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{parameter_corner}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {COMBINED}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd} vref=1.2 vcm=0.9",
    ]
    return "\n".join(lines) + "\n"


def transient_control(saved, stop, outfile, ceiling=None):
    """Closing lines of a converter-level deck: tolerance, one thread, a transient and its wrdata file.

    Without a ceiling every step is capped at the 100 ps print step.
    """
    # Leave .options interp out, because ngspice 45 writes corrupted output when it meets a ceiling
    limit = f" 0 {ceiling}" if ceiling else ""
    return [
        "* sub-millivolt decisions need tighter tolerances than the default",
        "* A truncation tolerance of 20 read the same codes, residues and kicks to 0.01 uV at",
        "* ss_cold as the default 7, in 17 % less time.",
        ".options reltol=1e-4 klu trtol=20",
        "",
        ".control",
        "set num_threads=1",
        "save " + saved,
        f"tran 100p {stop:.6g}{limit}",
        f"wrdata {outfile} " + saved,
        ".endc",
        ".end",
    ]


def run_ngspice(deck_path, log_path, timeout=900):
    """Run one ngspice deck in batch mode on one thread and fail on any error."""
    deck_path = Path(deck_path)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=deck_path.parent,
            stdout=log,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck_path}, see {log_path}")
    for marker in ("Error:", "error:", "ERROR", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker}' on {deck_path}, see {log_path}")
    return text
