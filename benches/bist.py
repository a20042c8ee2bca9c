#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["model/bittle.sv", "rtl/bittle_bist.sv"]
FAULT_BENCH = ("bittle_bist_tb", "benches/bist/bittle_bist_tb.sv")
RESET_BENCH = ("bittle_bist_reset_tb", "benches/bist/bittle_bist_reset_tb.sv")

CASE = re.compile(r"case (\w+): (.+); verdict (.+); (ok|failure|listed miss)")
RUN = re.compile(r"run: (.+); (ok|failure)")
CHECK = re.compile(r"check (.+): (\d+) unknown output bits; (ok|failure, not idle)")
FAULT_END = re.compile(r"end: (\d+) cases, (\d+) failures, (\d+) listed misses")
RESET_END = re.compile(r"end: unknown_outputs = (\d+), failures = (\d+)")


class BenchError(Exception):
    pass


def execute(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what} can't run: {error}")
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}\n{result.stdout}{result.stderr}".rstrip())
    return result


def simulate(bench, folder):
    top, path = bench
    sources = [ROOT / name for name in DESIGN + [path]]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    image = folder / f"{top}.vvp"
    compiled = execute(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], folder,
                       f"iverilog for {top}")
    # icarus says sorry where it simulates something other than the source, and still exits with 0
    if "sorry" in compiled.stdout + compiled.stderr:
        raise BenchError(f"iverilog for {top} does not support the source as written\n{compiled.stderr}".rstrip())
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"bist: iverilog for {top}: {line}", file=sys.stderr)

    result = execute(["vvp", "-n", str(image)], folder, f"vvp for {top}")
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.stderr.strip():
        raise BenchError(f"vvp for {top} wrote to stderr\n{result.stderr}".rstrip())
    return result.stdout.splitlines()


def end_line(top, lines, pattern):
    if not lines:
        raise BenchError(f"{top} printed nothing")
    if lines[-1].startswith("timeout:"):
        raise BenchError(f"{top}: {lines[-1]}")
    end = pattern.fullmatch(lines[-1])
    if not end:
        raise BenchError(f"{top} stopped before its end line, at: {lines[-1]}")
    return end


def fault_failures(lines):
    top = FAULT_BENCH[0]
    end = end_line(top, lines, FAULT_END)
    cases = failures = misses = 0
    names, runs = set(), 0
    for line in lines[:-1]:
        case, run = CASE.fullmatch(line), RUN.fullmatch(line)
        if case:
            cases += 1
            names.add(case.group(1))
            outcome = case.group(4)
        elif run:
            runs += 1
            outcome = run.group(2)
        else:
            raise BenchError(f"{top} printed a line that is not parsed: {line}")
        if outcome == "failure":
            failures += 1
        if outcome == "listed miss":
            misses += 1
        if outcome != "ok":
            print(f"bist: {line}", file=sys.stderr)

    if "fault_free" not in names or len(names) < 2 or runs != 1:
        raise BenchError(f"{top} needs a fault-free case, an injected case and one run line, "
                         f"but printed {cases} cases and {runs} run lines")
    if (cases, failures, misses) != tuple(int(group) for group in end.groups()):
        raise BenchError(f"{top} counts {end.group(0)!r}, but its lines give {cases} cases, "
                         f"{failures} failures, {misses} listed misses")
    return failures


def reset_figures(lines):
    top = RESET_BENCH[0]
    end = end_line(top, lines, RESET_END)
    checks = runs = failures = 0
    for line in lines[:-1]:
        check, run = CHECK.fullmatch(line), RUN.fullmatch(line)
        if check:
            checks += 1
            outcome = check.group(3)
        elif run:
            runs += 1
            outcome = run.group(2)
        else:
            raise BenchError(f"{top} printed a line that is not parsed: {line}")
        if outcome != "ok":
            failures += 1
            print(f"bist: {line}", file=sys.stderr)

    unknown, counted = (int(group) for group in end.groups())
    if checks == 0 or runs != 1:
        raise BenchError(f"{top} needs its checks and one run line, but printed {checks} checks and {runs} run lines")
    if counted != failures:
        raise BenchError(f"{top} counts {counted} failures, but its lines give {failures}")
    return unknown, failures


def run_benches(folder):
    failures = fault_failures(simulate(FAULT_BENCH, folder))
    unknown, reset_failures = reset_figures(simulate(RESET_BENCH, folder))
    return failures + reset_failures, unknown


def main():
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            failures, unknown = run_benches(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="bist_") as scratch:
                failures, unknown = run_benches(Path(scratch))
    except (BenchError, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
