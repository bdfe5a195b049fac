from pathlib import Path

import pytest

from benches.loopdeck import Run
from model import loop
from model.fit import Oscillator


class Setup:
    vdd = 1.2
    header = netlist = osdi = None

    def __init__(self, folder):
        self.folder = Path(folder)


def methods(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".option method=")]


def card(text):
    return next(line for line in text.splitlines() if line.startswith(".model oscillator_fit"))


@pytest.fixture
def runs(monkeypatch):
    calls = []
    decks = []

    def install(failure=None):
        def run(deck, folder, *args, **kwargs):
            decks.append(deck)
            calls.append(methods(deck)[0])
            if failure and calls[-1] == "method=trap":
                raise RuntimeError(f"ngspice failed in {folder}:\n{failure}")
            return ""

        monkeypatch.setattr(loop.spice, "run", run)
        monkeypatch.setattr(loop, "ModelResult", lambda path, vdd, oscillator: path)
        return calls, decks

    return install


def model_run():
    return Run(stop=40e-9, band=3, delay=20, vctrl=0.55, model=Oscillator(f0=8e9, kv1=4e8))


def test_model_runs_use_trap_with_the_step_limit_as_span(runs, tmp_path):
    calls, decks = runs()
    assert loop.simulate(Setup(tmp_path), model_run(), "settling") == tmp_path / "settling" / "loop.txt"
    assert calls == ["method=trap"]
    assert card(decks[0]).endswith(" span=5e-11")


def test_time_step_failure_under_trap_runs_again_with_gear(runs, tmp_path, capsys):
    calls, _ = runs("doAnalyses: TRAN:  Timestep too small; time = 3.1576e-08, timestep = 6.25e-23")
    loop.simulate(Setup(tmp_path), model_run(), "phase")
    assert calls == ["method=trap", "method=gear"]
    assert "run again with gear" in capsys.readouterr().out


def test_other_failures_are_not_run_again(runs, tmp_path):
    calls, _ = runs("Error: no such vector v(fb)")
    with pytest.raises(RuntimeError, match="no such vector"):
        loop.simulate(Setup(tmp_path), model_run(), "phase")
    assert calls == ["method=trap"]
