"""Wall time of each bench's runs in a signoff run folder"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(command):
    """Seconds from a run's command file to the last file that the run wrote."""
    folder = command.parent
    start = command.stat().st_mtime
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return end - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, help="configuration, whose runs are in build/signoff/NAME")
    parser.add_argument("--runs", type=Path, help="run folder, if not the default one")
    arguments = parser.parse_args(argv)

    runs = arguments.runs or Path("build/signoff") / arguments.config.stem / "spec"
    if not runs.is_dir():
        print(f"bench_times: no run folder {runs}", file=sys.stderr)
        return 1

    # Sum the runs of each bench
    seconds = defaultdict(float)
    counts = defaultdict(int)
    commands = sorted(runs.glob("*/*/run.log.cmd")) + sorted(runs.glob("*/*/command.log.cmd"))
    for command in commands:
        bench = command.parent.parent.name
        seconds[bench] += run_seconds(command)
        counts[bench] += 1

    print(f"bench_times: {runs}, wall seconds of each bench's runs, one thread a run")
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"bench_times: {bench:16s} {counts[bench]:3d} runs {seconds[bench]:9.0f} s")
    print(f"bench_times: {'all':16s} {sum(counts.values()):3d} runs {sum(seconds.values()):9.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
