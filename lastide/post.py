"""The frame of a deck testbench's post script: read the run folder that signoff names and print figures."""

import os
import sys
from pathlib import Path

from lastide import cpu


class Partial(ValueError):
    """A run that gave some figures and cannot give the rest."""

    def __init__(self, lines, message):
        super().__init__(message)
        self.lines = lines


def run(label, measure):
    """Print the lines that measure(folder) returns and the deck's cpu line; 1 where the run can't be read."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = measure(Path(folder))
        spent = cpu.report(folder)
    except Partial as partial:
        print("\n".join(partial.lines))
        print(f"{label}: {partial}", file=sys.stderr)
        return 1
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(spent)
    return 0
