"""Sine-law gamma of the gamma testbench's five placed pulses, from the lines its deck prints."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from model import gamma  # noqa: E402

RUN = re.compile(r"^timing_ps (\S+) shift_ps (\S+) ", re.M)
RUNS = 6


def read(log):
    """Pulse timing against the reference tank's crossing and crossing shift (s) of the placed runs, and the period."""
    runs = [(float(a), float(b)) for a, b in RUN.findall(log)]
    if len(runs) != RUNS:
        raise ValueError(f"{len(runs)} timing_ps lines, the deck prints {RUNS}")
    found = re.findall(r"^fosc_ghz = (\S+)$", log, re.M)
    if len(found) != 1:
        raise ValueError("no fosc_ghz line, so the deck stopped before its figures")
    period = 1e-9 / float(found[0])
    # run 0 only finds the latency, runs 1 to 5 are placed
    timing, shift = (1e-12 * np.array(values) for values in zip(*runs[1:]))
    return timing, shift, period


def law(log):
    """gamma, quiet point (cycles) and the constant phase shift (cycles) of the sine law."""
    timing, shift, period = read(log)
    # a later crossing of the injected tank is a phase lag
    return gamma.placed(timing / period, -shift / period)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sine-law gamma from a gamma testbench log")
    parser.add_argument("log", nargs="?", help="deck.log of the run (default: standard input)")
    args = parser.parse_args(argv)
    text = Path(args.log).read_text() if args.log else sys.stdin.read()
    try:
        value, quiet, constant = law(text)
    except ValueError as failure:
        print(f"gamma testbench log: {failure}", file=sys.stderr)
        return 1
    print(f"gamma_sine_law = {value:.4f}")
    print(f"quiet_point_cycles = {quiet:+.4f}")
    print(f"constant_shift_cycles = {constant:+.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
