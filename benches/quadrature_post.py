"""Print the quadrature error and the I and Q duty cycles of one quadrature run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lastide import post, quadrature  # noqa: E402
from lastide.waveform import read_wrdata  # noqa: E402


def lines(folder):
    t, columns = read_wrdata(folder / "quadrature.txt")
    signals = [columns[f"v({name})"] for name in ("ip", "in", "qp", "qn")]
    lag = quadrature.lag_deg(t, *signals)
    duty_i = quadrature.duty_pct(t, signals[0], signals[1])
    duty_q = quadrature.duty_pct(t, signals[2], signals[3])

    # a reversed pair lags by about -90 and so reads about 180
    return [f"error_deg = {abs(lag - 90.0):.4f}", f"duty_pct = {duty_i:.4f}", f"duty_pct = {duty_q:.4f}"]


def main():
    return post.run("quadrature run", lines)


if __name__ == "__main__":
    sys.exit(main())
