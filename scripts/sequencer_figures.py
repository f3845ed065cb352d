#!/usr/bin/env python3

import argparse
import re
import sys


class FigureError(Exception):
    pass


def read_log(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")


def read_count(path, lines, name):
    """The one count that a simulation prints as 'name = N'."""
    counts = []
    for number, line in enumerate(lines, start=1):
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: unreadable {name} line")
        counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise FigureError(f"{path}: {name} printed {len(counts)} times, expected once")
    return counts[0]


# FIGURES
# Every failed check of the testbench prints one FAIL line, so a count that
# disagrees with those lines means a garbled log.

def bench_failures(path):
    lines = read_log(path)
    failures = read_count(path, lines, "failures")
    failed = [line for line in lines if line.startswith("FAIL ")]
    if len(failed) != failures:
        raise FigureError(f"{path}: {len(failed)} FAIL lines against failures = {failures}")
    return failures, failed


def unknown_outputs(paths):
    return sum(read_count(path, read_log(path), "unknown_outputs") for path in paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer testbench and reset tests.")
    parser.add_argument("--bench", required=True, help="log of the self-checking testbench")
    parser.add_argument("--reset", required=True, nargs="+", help="logs of the reset tests")
    args = parser.parse_args(argv)

    try:
        failures, failed = bench_failures(args.bench)
        unknown = unknown_outputs(args.reset)
    except FigureError as error:
        print(f"sequencer_figures: {error}", file=sys.stderr)
        return 1

    for line in failed:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
