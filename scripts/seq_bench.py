#!/usr/bin/env python3
"""Compile and run the sequencer's Icarus bench, and print its figures for signoff."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "seq" / "seq_bench_tb.sv", ROOT / "rtl" / "rishold_seq.sv"]
TOP = "seq_bench_tb"
FIGURES = ("failures", "unknown_outputs")
END = "end of seq_bench"
FIGURE = re.compile(r"(?P<name>\w+) = (?P<value>\d+)")
SHORT = re.compile(r"\d+ scenarios ran of \d+")


class BenchError(Exception):
    pass


def read_figures(text):
    """{figure: count} from the bench's output, which must hold each figure once and then its end line."""
    figures = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        words = re.split(r"[\s=:]+", line, maxsplit=1)
        if words[0] in FIGURES:
            match = FIGURE.fullmatch(line)
            if not match or match["name"] != words[0]:
                raise BenchError(f"garbled figure line: {line!r}")
            if words[0] in figures:
                raise BenchError(f"{words[0]} printed twice")
            if ended:
                raise BenchError(f"{words[0]} printed after the end line")
            figures[words[0]] = int(match["value"])
        elif line.startswith(END):
            ended = True
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    if not ended:
        raise BenchError(f"no '{END}' line, so the bench did not finish")
    return figures


def report_lines(text):
    """The scenario, mismatch, figure and end lines, for a reader of the run."""
    starts = ("scenario ", "mismatch ", END, *(f"{name} = " for name in FIGURES))
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if line.startswith(starts) or SHORT.fullmatch(line)]


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error
    log.write_text(done.stdout)
    if done.returncode != 0:
        sys.stdout.write(done.stdout)
        raise BenchError(f"{command[0]} exited with status {done.returncode}, see {log}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, or else build/seq_bench)")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    args = parser.parse_args(argv)

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run([args.iverilog, "-g2012", "-Wall", "-s", TOP, "-o", "seq_bench.vvp", *map(str, SOURCES)],
            folder, folder / "compile.log")
        text = run([args.vvp, "-n", "seq_bench.vvp"], folder, folder / "seq_bench.log")
        read_figures(text)
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    print("\n".join(report_lines(text)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
