import os
import re
import subprocess
import sys
import time

import pytest

from lastide import cpu

TICK = os.sysconf("SC_CLK_TCK")


def process(proc, pid, name, parent, user, system):
    folder = proc / str(pid)
    folder.mkdir()
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 10
    (folder / "stat").write_text(f"{pid} ({name}) {' '.join(fields)}\n")


def test_simulator_found_above_the_shell(tmp_path):
    process(tmp_path, 40, "ngspice", 30, 3 * TICK, TICK)
    process(tmp_path, 41, "sh", 40, 0, 0)
    process(tmp_path, 42, "python3", 41, TICK, 0)
    assert cpu.simulator_cpu(42, tmp_path) == pytest.approx(4.0)
    assert cpu.simulator_cpu(40, tmp_path) == pytest.approx(4.0)


def test_name_with_a_bracket_and_spaces(tmp_path):
    process(tmp_path, 40, "ngspice", 1, 2 * TICK, 0)
    process(tmp_path, 41, "my (odd) sh", 40, 0, 0)
    assert cpu.simulator_cpu(41, tmp_path) == pytest.approx(2.0)


def test_no_simulator_fails(tmp_path):
    process(tmp_path, 40, "bash", 1, TICK, 0)
    process(tmp_path, 41, "sh", 40, 0, 0)
    with pytest.raises(RuntimeError):
        cpu.simulator_cpu(41, tmp_path)


def test_report(tmp_path):
    (tmp_path / cpu.RECORD).write_text("12.345\n")
    assert cpu.report(tmp_path) == "cpu: 12.3 s of ngspice"


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cpu.report(tmp_path)
    (tmp_path / cpu.RECORD).write_text("twelve\n")
    with pytest.raises(ValueError):
        cpu.report(tmp_path)


def test_spent_counts_ended_children():
    started = time.process_time()
    burn = "import time\nwhile time.process_time() < 0.4:\n    pass\n"
    subprocess.run([sys.executable, "-c", burn], check=True)
    assert 0.4 <= cpu.spent(started) < 0.8
    assert re.fullmatch(r"cpu: \d+ s with the ngspice runs", cpu.command(started))
