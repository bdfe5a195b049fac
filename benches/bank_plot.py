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
    figure, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 4.0), dpi=100, sharey=True,
                                squeeze=False)
    for axis, (label, rows) in zip(axes[0], tables):
        # one curve a code over the vctrl points that the bank testbench ran
        codes = sorted({code for code, _, _ in rows})
        for code in codes:
            points = sorted((vctrl, freq) for c, vctrl, freq in rows if c == code)
            axis.plot(*zip(*points), linewidth=0.8, marker=".", markersize=3, color="C0")
            # codes labelled at the ends of each run of neighbours
            if code - 1 not in codes or code + 1 not in codes:
                axis.annotate(str(code), points[-1], fontsize=7, xytext=(2, -2), textcoords="offset points")
        axis.axhspan(*BAND, color="0.85", zorder=0)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle("loaded tank tuning by band code", fontsize=10)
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
