"""CPU seconds of a deck's ngspice run, recorded from its own shell command and printed by its post."""

import os
import resource
import sys
import time
from pathlib import Path

RECORD = "ngspice_cpu.txt"
SIMULATOR = "ngspice"


def stat(pid, proc=Path("/proc")):
    """Name, parent and CPU seconds (user and system) of one process."""
    text = (Path(proc) / str(pid) / "stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def simulator_cpu(pid, proc=Path("/proc"), depth=8):
    """CPU seconds of the nearest ngspice at or above pid."""
    for _ in range(depth):
        name, parent, seconds = stat(pid, proc)
        if name == SIMULATOR:
            return seconds
        if parent <= 1:
            break
        pid = parent
    raise RuntimeError(f"no {SIMULATOR} process above process {os.getpid()}")


def report(folder):
    path = Path(folder) / RECORD
    if not path.is_file():
        raise RuntimeError(f"{path} is missing, so the deck recorded no CPU time")
    seconds = float(path.read_text())
    return f"cpu: {seconds:.1f} s of ngspice"



def spent(started):
    """CPU seconds of this process since process_time() read started, and of every child that has ended."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() - started + usage.ru_utime + usage.ru_stime


def command(started):
    """The cpu: line that a command testbench prints last."""
    return f"cpu: {spent(started):.0f} s with the ngspice runs"

def main(argv):
    # ngspice's shell runs "python3 $ROOT/lastide/cpu.py record" in the run folder at the end of
    # the control block, because ngspice itself prints no CPU time
    if argv[:1] == ["record"]:
        Path(RECORD).write_text(f"{simulator_cpu(os.getppid()):.3f}\n")
        return 0
    try:
        print(report(os.environ.get("SIGNOFF_DIR", ".")))
    except (RuntimeError, ValueError) as failure:
        print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
