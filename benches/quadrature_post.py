"""Print the quadrature error and the I and Q duty cycles of one quadrature run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lastide import cpu, quadrature  # noqa: E402
from lastide.waveform import read_wrdata  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        t, columns = read_wrdata(Path(folder) / "quadrature.txt")
        signals = [columns[f"v({name})"] for name in ("ip", "in", "qp", "qn")]
        lag = quadrature.lag_deg(t, *signals)
        duty_i = quadrature.duty_pct(t, signals[0], signals[1])
        duty_q = quadrature.duty_pct(t, signals[2], signals[3])
        spent = cpu.report(folder)
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"quadrature run: {error}", file=sys.stderr)
        return 1

    # a reversed pair lags by about -90 and so reads about 180
    print(f"error_deg = {abs(lag - 90.0):.4f}")
    print(f"duty_pct = {duty_i:.4f}")
    print(f"duty_pct = {duty_q:.4f}")
    print(spent)
    return 0


if __name__ == "__main__":
    sys.exit(main())
