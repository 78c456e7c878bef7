#!/usr/bin/env python3
"""Prints the CPU minutes of every bench run of one signoff run folder."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
from foydl import cpu  # noqa: E402


def main(folder):
    lines, _, _ = cpu.table(cpu.collect(folder))
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_report.py FOLDER")
    try:
        main(sys.argv[1])
    except cpu.CpuError as error:
        sys.exit(f"cpu report: {error}")
