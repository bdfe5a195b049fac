"""Plot the bank tuning table (code, vctrl, frequency) written by benches/bank.py."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
BAND = (7.84, 8.16)


def read_table(path):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header[:3] != ["code", "vctrl_v", "freq_ghz"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
            code, vctrl, freq = int(fields[0]), float(fields[1]), float(fields[2])
            if freq <= 0:
                raise ValueError(f"{path}:{number}: code {code} has no frequency")
            rows.append((code, vctrl, freq))
    if not rows:
        raise ValueError(f"{path}: empty table")
    return rows


def plot(tables, output):
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for label, rows in tables:
        codes = sorted({code for code, _, _ in rows})
        low = [min(f for c, _, f in rows if c == code) for code in codes]
        high = [max(f for c, _, f in rows if c == code) for code in codes]
        # the bank testbench runs only the end codes and the codes near the range
        line = axis.plot(codes, low, linewidth=1, marker=".", label=label)[0]
        axis.plot(codes, high, linewidth=1, marker=".", color=line.get_color())
        axis.fill_between(codes, low, high, color=line.get_color(), alpha=0.25)
    axis.axhspan(*BAND, color="0.85", zorder=0)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("bank tuning over vctrl 0.3 V to vdd - 0.3 V")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="tuning.txt files, given as LABEL=PATH or PATH")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "tuning.png"))
    args = parser.parse_args()
    tables = []
    try:
        for item in args.tables:
            label, _, path = item.rpartition("=")
            path = Path(path)
            tables.append((label or path.parent.name, read_table(path)))
        plot(tables, Path(args.out))
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
