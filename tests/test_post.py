import pytest

from lastide import post


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "ngspice_cpu.txt").write_text("12.5\n")
    return tmp_path


def test_lines_then_cpu(folder, capsys):
    assert post.run("bench", lambda path: [f"name = {path.name}"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [f"name = {folder.name}", "cpu: 12.5 s of ngspice"]


def test_unread_run_fails(folder, capsys):
    def measure(path):
        raise ValueError("no such file")

    assert post.run("bench", measure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench: no such file" in captured.err


def test_partial_run_prints_its_figures_and_fails(folder, capsys):
    def measure(path):
        raise post.Partial(["ok = 0"], "no duty")

    assert post.run("bench", measure) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["ok = 0"]
    assert "bench: no duty" in captured.err


def test_missing_cpu_record_fails(folder, capsys):
    (folder / "ngspice_cpu.txt").unlink()
    assert post.run("bench", lambda path: ["a = 1"]) == 1
    assert "recorded no CPU" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.run("bench", lambda path: ["a = 1"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
