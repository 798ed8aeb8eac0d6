#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# icarus_bench.py    Compile, run and read an Icarus testbench
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RESULT = re.compile(r"^RESULT (\w+) = (\d+)$")
NAME = re.compile(r"^\w+$")

COMPILE_SECONDS = 120
RUN_SECONDS     = 300


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Output of the bench
# ---------------------------------------------------------------------------

def read_results(text, top, figures, nonzero=()):
    """Figures of a finished run, in the order asked for.

    The bench prints "RESULT name = count" for each figure and then
    "END top" as its last step, so a run that stops early has no END line
    and fails here rather than reading as zero failures.
    """
    values = {}
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("RESULT"):
            if ended:
                raise BenchError(f"line {number}: result after the END line")
            match = RESULT.match(line)
            if not match:
                raise BenchError(f"line {number}: cannot read '{line}'")
            name, value = match.group(1), int(match.group(2))
            if name in values:
                raise BenchError(f"line {number}: {name} printed twice")
            values[name] = value
        elif line.startswith("END"):
            if line != f"END {top}":
                raise BenchError(f"line {number}: '{line}' ends another bench")
            if ended:
                raise BenchError(f"line {number}: second END line")
            ended = True
        elif line.startswith(("FATAL", "ERROR", "fatal")):
            raise BenchError(f"line {number}: {line}")

    if not ended:
        raise BenchError(f"no 'END {top}' line: the bench stopped before its end")
    missing = [name for name in figures if name not in values]
    if missing:
        raise BenchError(f"figures not printed: {', '.join(missing)}")
    extra = sorted(set(values) - set(figures))
    if extra:
        raise BenchError(f"figures not asked for: {', '.join(extra)}")
    empty = [name for name in nonzero if values.get(name) == 0]
    if empty:
        raise BenchError(f"no checks ran: {', '.join(empty)} is 0")
    return [(name, values[name]) for name in figures]


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def run(command, seconds, log, step):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise BenchError(f"{step}: {error.filename} not found") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{step}: no end after {seconds} s") from error
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    if result.returncode != 0:
        raise BenchError(f"{step} exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    return result.stdout


def simulate(bench, top, sources, folder, defines, includes=()):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source}: not a file")
    for include in includes:
        if not include.is_dir():
            raise BenchError(f"{include}: not a folder")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    if image.exists():
        image.unlink()

    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [f"-I{include}" for include in includes]
    compile_command += [str(source) for source in sources]

    with open(folder / f"{bench}.log", "w") as log:
        run(compile_command, COMPILE_SECONDS, log, "iverilog")
        output = run(["vvp", "-n", str(image)], RUN_SECONDS, log, "vvp")
    if not output.strip():
        raise BenchError("vvp printed nothing")
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("sources", nargs="+", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--figure", action="append", required=True)
    parser.add_argument("--nonzero", action="append", default=[])
    parser.add_argument("--define", action="append", default=[])
    parser.add_argument("--include", action="append", default=[], type=Path)
    arguments = parser.parse_args()

    for name in [arguments.bench] + arguments.figure:
        if not NAME.match(name):
            parser.error(f"'{name}' is not a plain name")

    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/icarus/{arguments.bench}"))
    try:
        output = simulate(arguments.bench, arguments.top, arguments.sources, folder, arguments.define,
                          arguments.include)
        results = read_results(output, arguments.top, arguments.figure, arguments.nonzero)
    except BenchError as error:
        print(f"icarus_bench: {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if not line.startswith(("RESULT", "END")):
            print(line, file=sys.stderr)
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
