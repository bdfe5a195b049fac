import numpy as np
import pytest

from lastide.edges import crossings
from lastide.waveform import read_wrdata

HEADER = " time            v(a)            v(b)\n"


def write(path, text):
    path.write_text(text)
    return path


def test_real_ngspice_file(cases):
    t, columns = read_wrdata(cases / "rc_wrdata.txt")
    assert list(columns) == ["v(in)", "v(out)"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(16e-9)
    assert columns["v(in)"].max() == pytest.approx(1.0)

    # 1 ns rc behind a 100 ps ramp that starts at 1 ns
    expected = 1e-9 + 1e-9 * np.log(2 * 10 * np.expm1(0.1))
    first = crossings(t, columns["v(out)"], 0.5, "rise")[0]
    assert first == pytest.approx(expected, abs=5e-12)


def test_truncated_real_file(cases, tmp_path):
    text = (cases / "rc_wrdata.txt").read_text()
    cut = write(tmp_path / "cut.txt", text[: len(text) // 2 - 20])
    with pytest.raises(ValueError):
        read_wrdata(cut)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (HEADER, "no data rows"),
        (HEADER + " 0 1 2\n 1e-9 1 x\n", "non-numeric"),
        (HEADER + " 0 1 2\n 1e-9 nan 2\n", "non-finite"),
        (HEADER + " 0 1 2\n 1e-9 1\n", "fields"),
        (HEADER + " 0 1 2\n 1e-9 1 2 3\n", "fields"),
        (HEADER + " 0 1 2\n 1e-9 1 2\n 1e-9 1 2\n", "strictly increasing"),
        (HEADER + " 0 1 2\n 2e-9 1 2\n 1e-9 1 2\n", "strictly increasing"),
        (" time v(a) v(a)\n 0 1 2\n", "duplicate"),
        (" time v(a) time v(b)\n 0 1 0 2\n", "wr_singlescale"),
        (" 0 1 2\n 1e-9 1 2\n", "wr_vecnames"),
        (" time\n 0\n", "header"),
    ],
)
def test_garbled_file(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path / "bad.txt", text))
