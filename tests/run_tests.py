"""lisca test runner

    python3 tests/run_tests.py [-j N] [NAME ...]

Every tests/cases/NAME.case is one case, a TOML file:

    deck = "hold_fall.sp"        # optional: run by ngspice -b first
    command = "python3 $REPO/benches/hold_measure.py ."
    status = 0                   # the command's expected exit status
    output = ['^hold_ns = 700\\.000\\d*$']

The command runs in bash. Each regex in output must match in its stdout and
stderr together, with ^ and $ at line ends. Each case runs in a fresh
temporary folder, with REPO and CASES set to the project's root and to
tests/cases; the folder is removed when the case passes and kept when it
fails. A case named in tests/cases/known_misses.txt counts as failed but
leaves the exit status at 0.

Cases run side by side on N workers (-j, default: the cores that this
process may use). Each case's lines are printed in the cases' order once
it and every case before it have finished, so the log reads as a run on
one core would.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
KEYS = {"deck": str, "command": str, "status": int, "output": list}
REQUIRED = ("command", "status")


def load_case(name):
    """The case's declaration, checked."""
    with open(CASES / f"{name}.case", "rb") as stream:
        case = tomllib.load(stream)
    for key, value in case.items():
        if key not in KEYS:
            raise ValueError(f"unknown key {key}")
        if not isinstance(value, KEYS[key]):
            raise ValueError(f"{key} must be of type {KEYS[key].__name__}")
    for key in REQUIRED:
        if key not in case:
            raise ValueError(f"no {key}")
    return case


def known_misses():
    """Case names and reasons from known_misses.txt."""
    path = CASES / "known_misses.txt"
    misses = {}
    if path.exists():
        for line in path.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("#"):
                name, _, reason = line.strip().partition(" ")
                misses[name] = reason.strip() or "no reason given"
    return misses


def run_case(case, folder):
    """Runs one case in folder; returns its problems, none if it passed."""
    environment = dict(os.environ, REPO=str(REPO), CASES=str(CASES))
    if "deck" in case:
        shutil.copy(CASES / case["deck"], folder)
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", case["deck"]], cwd=folder,
                                    env=environment, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            return [f"ngspice exited with {result.returncode}, see ngspice.log"]
    result = subprocess.run(["bash", "-c", case["command"]], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "command.log").write_text(text)
    problems = []
    if result.returncode != case["status"]:
        problems.append(f"exit status {result.returncode}, expected {case['status']}")
    for pattern in case.get("output", []):
        if not re.search(pattern, text, re.MULTILINE):
            problems.append(f"no line matches {pattern}")
    if problems:
        problems += ["output:"] + ["  " + line for line in text.splitlines()[-15:]]
    return problems


def check_case(name):
    """Loads and runs one case; returns its problems and its kept folder."""
    folder = None
    try:
        case = load_case(name)
        folder = Path(tempfile.mkdtemp(prefix=f"lisca_{name}_"))
        problems = run_case(case, folder)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        problems = [f"cannot run: {error}"]
    if not problems:
        shutil.rmtree(folder)
    return problems, folder


def workers(text):
    """A -j value: a whole number of at least 1."""
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError(f"-j must be at least 1, not {count}")
    return count


def main():
    parser = argparse.ArgumentParser(description="Runs the lisca test cases.")
    parser.add_argument("-j", "--jobs", type=workers, default=len(os.sched_getaffinity(0)),
                        help="cases run side by side (default: the cores this process may use)")
    parser.add_argument("names", nargs="*", metavar="NAME", help="cases to run (default: all)")
    arguments = parser.parse_args()
    names = arguments.names or sorted(path.stem for path in CASES.glob("*.case"))
    misses = known_misses()
    passed, failed, unexpected = 0, 0, 0
    pool = ThreadPoolExecutor(max_workers=arguments.jobs)
    results = [pool.submit(check_case, name) for name in names]
    try:
        for number, (name, result) in enumerate(zip(names, results), start=1):
            print(f"[{number}/{len(names)}] {name} ... ", end="", flush=True)
            problems, folder = result.result()
            if not problems:
                passed += 1
                note = " (listed in known_misses.txt)" if name in misses else ""
                print(f"ok{note}", flush=True)
                continue
            failed += 1
            if name in misses:
                print(f"FAILED, known miss: {misses[name]}")
            else:
                unexpected += 1
                print("FAILED")
            for problem in problems:
                print(f"    {problem}")
            if folder:
                print(f"    kept {folder}")
    finally:
        # on an interrupt or a crash, cases not yet started never start
        pool.shutdown(wait=True, cancel_futures=True)
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if unexpected else 0)


if __name__ == "__main__":
    main()
