"""Block benches at the corner crossings"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/scola.toml")

# Crossings of the specification's ranges that the five locked corners leave out
CROSSINGS = [
    {"name": "ss_hot_passives_low", "process": "ss", "vdd": 1.71, "temp": 125, "rescap": "low"},
    {"name": "ff_cold_passives_high", "process": "ff", "vdd": 1.89, "temp": -40, "rescap": "high"},
    {"name": "ss_cold_high_supply", "process": "ss", "vdd": 1.89, "temp": -40, "rescap": "high"},
    {"name": "ff_cold_low_supply", "process": "ff", "vdd": 1.71, "temp": -40, "rescap": "low"},
]

# Shortest bench with a row for each block, in the order of the table
BENCHES = [
    ("switch_ron", "bootstrap_switch"),
    ("top_load", "cdac load and parasitic"),
    ("driver_settle", "dac_driver"),
    ("short", "cal_short"),
    ("sampler_stress", "sampler and clock_driver"),
    ("noise", "comparator"),
    ("hold", "cal_pump and the comparators"),
    ("sampler", "sampler"),
]

# Benches started first, because they take most of the time
LONG = ("sampler", "hold")


def toml_value(value):
    """TOML text of a string, number, list or inline table."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def nominal_copies(rows, benches, crossings=CROSSINGS):
    """Rows judged on mismatch samples, copied without samples so that a nominal run is judged too.

    signoff sim with --samples 0 leaves every row that names samples unjudged. Each copy
    keeps the figure, limits, unit and at of its row, and holds at the crossings alone. A
    row judged on a statistic over the samples has no nominal meaning and is left out.
    """
    copies = []
    for row in rows:
        if "samples" not in row or "statistic" in row or row["figure"].split(".")[0] not in benches:
            continue
        copy = {"name": f"{row['name']}_nominal", "figure": row["figure"]}
        for key in ("min", "max", "stretch", "at", "unit"):
            if key in row:
                copy[key] = row[key]
        copy["corners"] = [crossing["name"] for crossing in crossings]
        copy["reason"] = "the corner crossings run once on the nominal devices, without mismatch samples"
        copy["about"] = f"{row.get('about', row['name'])}; nominal devices at the corner crossings"
        copies.append(copy)
    return copies


def configuration_text(include=CONFIG, crossings=CROSSINGS, copies=()):
    """Configuration that includes the project's own and adds the crossings as corners."""
    lines = [
        "# Corner crossings, written by tools/crossings.py",
        "",
        f'include = "{include}"',
        'name = "crossings"',
    ]
    for copy in copies:
        lines += ["", "[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in copy.items()]
    for crossing in crossings:
        lines += [
            "",
            "[[corner]]",
            f'name = "{crossing["name"]}"',
            f'process = "{crossing["process"]}"',
            f"vdd = {crossing['vdd']}",
            f"temp = {crossing['temp']}",
            f'res = "{crossing["rescap"]}"',
            f'cap = "{crossing["rescap"]}"',
            "params = {vref = 1.2, vcm = 0.9}",
        ]
    return "\n".join(lines) + "\n"


def spec_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes."""
    config = Path(config)
    if not config.is_file():
        raise FileNotFoundError(f"{config}: no configuration")
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        path = Path(include)
        rows += spec_rows(path if path.is_absolute() else ROOT / path)
    return rows


def read_table(spec_dir):
    """Rows of signoff's spec/table.md as dicts keyed by its header."""
    path = Path(spec_dir) / "table.md"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise ValueError(f"{path}: no table header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for required in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if required not in header:
            raise ValueError(f"{path}: the header has no {required} column")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise ValueError(f"{path}:{number}: unreadable table line")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(spec_dir):
    """Rows of signoff's spec/values.csv."""
    path = Path(spec_dir) / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for number, row in enumerate(rows, start=2):
        if None in row or any(row.get(key) in (None, "") for key in ("row", "where", "value")):
            raise ValueError(f"{path}:{number}: unreadable values line")
    return rows


def results(bench, crossing, spec_dir, rows, message):
    """One result per row of the bench: signoff's figure, limit and status, or why there is none."""
    expected = [row for row in rows if row["figure"].split(".")[0] == bench]
    if not expected:
        raise ValueError(f"bench {bench} has no row")
    try:
        table = read_table(spec_dir)
        values = read_values(spec_dir)
    except (OSError, ValueError) as error:
        table, values, message = [], [], f"{message}; {error}" if message else str(error)

    found = []
    for row in expected:
        judged = [line for line in table if line["Row"] == row.get("about", row["name"])]
        figures = [line for line in values if line["row"] == row["name"]]
        if not judged or not figures:
            found.append({"bench": bench, "crossing": crossing, "row": row["name"], "figure": "none",
                          "limit": "", "status": f"not met, the run gave no figure ({message or 'no reason given'})"})
            continue
        for line in judged:
            found.append({"bench": bench, "crossing": crossing, "row": row["name"],
                          "figure": f"{line['Worst']} {line['Unit']}".strip(),
                          "limit": line["Limit"], "status": line["Status"]})
    return found


def run_bench(config, bench, crossing, out_dir, threads, rows):
    """Run one bench at one crossing through signoff and return its results."""
    folder = out_dir / f"{bench}_{crossing}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--samples", "0",
               "-j", str(threads), "--out", str(folder)]
    log = out_dir / f"{bench}_{crossing}.log"
    with open(log, "w") as handle:
        completed = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    first = text.splitlines()[0] if text.strip() else f"signoff exited {completed.returncode} and printed nothing"
    message = first.split(": ", 1)[1] if first.startswith(f"{bench} {crossing}: ") else first
    return results(bench, crossing, folder / "spec", rows, message)


def revision():
    """Short commit, marked when the working tree holds changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    return f"{commit} with uncommitted changes" if git("status", "--porcelain").strip() else commit


def document(found, when, commit, crossings=CROSSINGS, benches=BENCHES):
    """Text of doc/crossings.rst."""
    lines = [
        ".. Generated by make crossings (tools/crossings.py). Do not edit: run make crossings again.",
        "",
        "Corner crossings",
        "================",
        "",
        "The shortest bench of each block was run once, outside CI, at the four crossings of the",
        "specification's supply, temperature, process and passive ranges that the five locked corners",
        "leave out. Every run uses the extracted comparator core, the other blocks' schematics and no",
        "mismatch samples, and every verdict below is signoff's own against the project's rows.",
        f"The runs were made on {when} at commit {commit}.",
        "You can repeat them with ``make crossings``.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for crossing in crossings:
        lines += [f"   * - {crossing['name']}", f"     - {crossing['process']}", f"     - {crossing['vdd']}",
                  f"     - {crossing['temp']}", f"     - {crossing['rescap']}"]
    lines += [
        "",
        ".. list-table:: Results",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Row",
        "     - Figure",
        "     - Limit",
        "     - Status",
    ]
    order = {bench: index for index, (bench, _) in enumerate(benches)}
    places = {crossing["name"]: index for index, crossing in enumerate(crossings)}
    for item in sorted(found, key=lambda item: (order[item["bench"]], places[item["crossing"]])):
        lines += [f"   * - {item['bench']}", f"     - {item['crossing']}", f"     - {item['row']}",
                  f"     - {item['figure']}", f"     - {item['limit']}", f"     - {item['status']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"), help="run folder")
    parser.add_argument("--doc", type=Path, default=Path("doc/crossings.rst"), help="document to write")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once, two threads in all")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    arguments = parser.parse_args(argv)

    # Write and check the configuration
    out_dir = ROOT / arguments.out
    out_dir.mkdir(parents=True, exist_ok=True)
    config = out_dir / "crossings.toml"
    project_rows = spec_rows(ROOT / CONFIG)
    copies = nominal_copies(project_rows, [bench for bench, _ in BENCHES])
    config.write_text(configuration_text(copies=copies))
    rows = [row for row in project_rows if "samples" not in row] + copies
    print(f"crossings: checking {config}", flush=True)
    subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, check=True)

    # Run every bench at every crossing, the long ones first
    benches = [bench for bench, _ in BENCHES if not arguments.bench or bench in arguments.bench]
    jobs = [(bench, crossing["name"]) for bench in benches for crossing in CROSSINGS]
    jobs.sort(key=lambda job: job[0] not in LONG)
    threads = max(1, 2 // arguments.jobs)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    found = []

    def one(job):
        bench, crossing = job
        print(f"crossings: running {bench} at {crossing}", flush=True)
        items = run_bench(config, bench, crossing, out_dir, threads, rows)
        for item in items:
            print(f"crossings: {bench} at {crossing}: {item['row']} {item['figure']} "
                  f"({item['limit'] or 'no limit'}) {item['status']}", flush=True)
        return items

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for items in pool.map(one, jobs):
            found += items

    # Write the table
    doc = ROOT / arguments.doc
    doc.write_text(document(found, when, revision()))
    print(f"crossings: wrote {doc}", flush=True)
    missed = [item for item in found if not item["status"].startswith("met")]
    print(f"crossings: {len(found)} results, {len(missed)} that signoff did not mark met", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
