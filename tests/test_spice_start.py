import pytest

from lastide import spice


def test_start_failure_is_told_from_a_late_one():
    early = "doAnalyses: TRAN:  Timestep too small; time = 2.5e-14, timestep = 3.125e-24: trouble with x"
    late = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1e-22: trouble with x"
    assert spice.stopped_at_start("Reference value : 0.0\r" + early)
    assert not spice.stopped_at_start(late)
    assert not spice.stopped_at_start("tuning points done")


def test_only_the_first_step_is_shortened():
    deck = "title\nr1 a 0 1k\n.control\n  tran 2.50e-12 1.600e-09 0 2.50e-12\nTRAN 1e-12 5e-9\n.endc\n"
    again = spice.shorter_first_step(deck)
    lines = again.splitlines()
    assert lines[3] == "  tran 1.0000e-12 1.600e-09 0 2.50e-12"
    assert lines[4] == "TRAN 4.0000e-13 5e-9"
    assert lines[:3] == deck.splitlines()[:3]


def test_deck_without_a_numeric_step_is_not_rerun():
    assert spice.shorter_first_step("title\n.control\ntran $&step 1n\n.endc\n") is None
    assert spice.shorter_first_step("title\n.control\nop\n.endc\n") is None


def test_rerun_after_a_start_failure(tmp_path, monkeypatch):
    seen = []

    def execute(path, folder, timeout):
        seen.append(path.read_text())
        if len(seen) == 1:
            return 1, "doAnalyses: TRAN:  Timestep too small; time = 2.5e-14, timestep = 3e-24"
        return 0, "done"

    monkeypatch.setattr(spice, "execute", execute)
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    log = spice.run("title\n.control\ntran 2.5e-12 1e-9 0 2.5e-12\n.endc\n", tmp_path / "run", header, header)
    assert len(seen) == 2
    assert "tran 2.5000e-12" not in seen[1] and "tran 1.0000e-12 1e-9 0 2.5e-12" in seen[1]
    assert log.startswith("the first run stopped at its start")
    assert (tmp_path / "run" / "stopped_at_start.log").is_file()


def test_a_second_failure_still_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "execute",
                        lambda path, folder, timeout: (1, "Timestep too small; time = 2.5e-14, timestep = 3e-24"))
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        spice.run("title\n.control\ntran 2.5e-12 1e-9\n.endc\n", tmp_path / "run", header, header)


def test_a_late_failure_is_not_rerun(tmp_path, monkeypatch):
    calls = []

    def execute(path, folder, timeout):
        calls.append(1)
        return 1, "Timestep too small; time = 3e-10, timestep = 3e-24"

    monkeypatch.setattr(spice, "execute", execute)
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    with pytest.raises(RuntimeError):
        spice.run("title\n.control\ntran 2.5e-12 1e-9\n.endc\n", tmp_path / "run", header, header)
    assert len(calls) == 1
