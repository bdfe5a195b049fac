"""Run ngspice decks on the kit, by hand or inside a signoff command bench."""

import argparse
import contextlib
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lastide.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name, seed=1):
    corner = corners()[name]
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    lines.append(f'.include "{STDCELL}"')
    return "\n".join(lines) + "\n"


def cells(names=None, behavioural=()):
    """Cell netlists from circuits/, with the named ones taken from model/behavioural/ instead."""
    if names:
        paths = [ROOT / "circuits" / f"{name}.sp" for name in names]
    else:
        paths = sorted((ROOT / "circuits").glob("*.sp"))
    paths = [ROOT / "model" / "behavioural" / path.name if path.stem in behavioural else path
             for path in paths]
    return "".join(path.read_text() for path in paths)


def spiceinit(folder, osdi=()):
    text = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"]
    text += [f"osdi {KIT}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    text += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(text) + "\n")


def compose(deck, header_path, netlist_path):
    """Put the corner header and the cells under the deck's title line."""
    title, _, body = deck.replace("$ROOT", str(ROOT)).partition("\n")
    return f"{title}\n.include \"{header_path}\"\n.include \"{netlist_path}\"\n{body}"


def running(proc=Path("/proc")):
    """ngspice processes on this machine now."""
    count = 0
    for entry in proc.iterdir():
        if entry.name.isdigit():
            try:
                count += (entry / "comm").read_text().strip() == "ngspice"
            except OSError:
                continue
    return count


class Share:
    """A bench's own ngspice runs: the first always starts, and each further one only while a core is free.

    A bench whose runs share the machine with other benches sets this, so that its parallel runs
    do not starve the others of cores, and still spreads out when the machine is idle.
    """

    def __init__(self, cores=None, busy=running):
        self.cores = cores or os.cpu_count() or 1
        self.busy = busy
        self.own = 0
        self.ready = threading.Condition()

    def __enter__(self):
        with self.ready:
            while self.own and self.busy() >= self.cores:
                self.ready.wait(2.0)
            self.own += 1
        return self

    def __exit__(self, *_):
        with self.ready:
            self.own -= 1
            self.ready.notify_all()


# set by a bench that yields cores to the others
share = None


# a loaded tank's transient can stop right after its first point with a time step too small (tt at
# 125 C with a 25 fs first step), where a shorter first step starts it; such a run is run again once
STARTED = 1e-12
SHORTER_FIRST_STEP = 0.4
STOPPED = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(.*)$", re.I)


def stopped_at_start(log):
    """True where a transient stopped on a time step too small before STARTED."""
    return any(float(time) < STARTED for time in STOPPED.findall(log))


def shorter_first_step(deck, factor=SHORTER_FIRST_STEP):
    """The deck with each transient's first step (tstep) scaled by factor, or None where no tran line has a number there."""
    lines, changed = [], False
    for line in deck.splitlines():
        match = TRAN.match(line)
        if match:
            try:
                step = float(match.group(2))
            except ValueError:
                step = None
            if step is not None:
                line = f"{match.group(1)}{step * factor:.4e}{match.group(3)}"
                changed = True
        lines.append(line)
    return "\n".join(lines) + "\n" if changed else None


def failed(code, log):
    return code != 0 or any(marker in log for marker in ("Error", "error:", "Timestep too small", "doAnalyses"))


def run(deck, folder, header_path=None, netlist_path=None, corner="tt", names=None,
        behavioural=(), timeout=3600, osdi=()):
    """Run one deck in folder and return its log; raise when ngspice fails.

    A run that stops at its first points is run again once with a shorter first step, and its log
    then begins with a line that says so.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if header_path is None:
        header_path = folder / "header.spice"
        header_path.write_text(header(corner))
    if netlist_path is None:
        netlist_path = folder / "cells.spice"
        netlist_path.write_text(cells(names, behavioural))
    spiceinit(folder, osdi)
    path = folder / "deck.sp"
    path.write_text(compose(deck, header_path, netlist_path))
    code, log = execute(path, folder, timeout)
    if failed(code, log) and stopped_at_start(log):
        again = shorter_first_step(deck)
        if again is not None:
            (folder / "stopped_at_start.log").write_text(log)
            path.write_text(compose(again, header_path, netlist_path))
            code, log = execute(path, folder, timeout)
            log = (f"the first run stopped at its start (stopped_at_start.log), so it ran again with the first "
                   f"step times {SHORTER_FIRST_STEP}\n") + log
    (folder / "deck.log").write_text(log)
    if failed(code, log):
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-3000:]}")
    return log


def execute(path, folder, timeout):
    """Exit code and log of ngspice on one deck, while a core is free where the bench shares them."""
    gate = share or contextlib.nullcontext()
    with gate:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    return result.returncode, result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--out", help="run folder (default build/blocks/DECK/CORNER)")
    parser.add_argument("--cells", help="comma-separated cells to include (default: all of circuits/)")
    parser.add_argument("--behavioural", default="", help="comma-separated cells taken from model/behavioural/")
    args = parser.parse_args()
    deck = Path(args.deck)
    folder = Path(args.out) if args.out else ROOT / "build" / "blocks" / deck.stem / args.corner
    try:
        names = args.cells.split(",") if args.cells else None
        behavioural = [name for name in args.behavioural.split(",") if name]
        log = run(deck.read_text(), folder, corner=args.corner, names=names, behavioural=behavioural)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
