"""Controller bench: sequence test in Verilator and reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

VERDICT = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def failures(text):
    """Failed checks from the sequence test's verdict line."""
    verdicts = VERDICT.findall(text)
    if len(verdicts) != 1:
        raise ValueError(f"expected one verdict line from the sequence test, found {len(verdicts)}")
    passed, failed = (int(value) for value in verdicts[0])
    if passed + failed == 0:
        raise ValueError("the sequence test ran no checks")
    return failed


def unknown_outputs(text):
    """Output bits that the reset test found unknown after release."""
    counts = UNKNOWN.findall(text)
    if len(counts) != 1:
        raise ValueError(f"expected one unknown_outputs line from the reset test, found {len(counts)}")
    return int(counts[0])


def run_target(target, log_path):
    """Run one make target, keep its output in a log and return its exit code and text."""
    result = subprocess.run(["make", "--no-print-directory", target], capture_output=True, text=True)
    text = result.stdout + result.stderr
    log_path.write_text(text)
    return result.returncode, text


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/rtl"))
    run_dir.mkdir(parents=True, exist_ok=True)

    # Run the sequence test
    # A non-zero exit with every check passed means the test could not run.
    print("logic: building and running the Verilator sequence test", flush=True)
    code, text = run_target("logic-test", run_dir / "logic_test.log")
    failed = failures(text)
    if code != 0 and failed == 0:
        raise RuntimeError(f"logic-test exited with {code}, see {run_dir / 'logic_test.log'}")

    # Run the reset test
    print("logic: building and running the Icarus reset test", flush=True)
    code, text = run_target("logic-reset", run_dir / "logic_reset.log")
    unknown = unknown_outputs(text)
    if code != 0 and unknown == 0:
        raise RuntimeError(f"logic-reset exited with {code}, see {run_dir / 'logic_reset.log'}")

    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
