import subprocess

from benches import logic

LATCH_FREE = "select -assert-none t:$dlatch t:$_DLATCH_*"


def synthesise(files, top):
    script = f"read_slang {' '.join(map(str, files))} --top {top}; synth -top {top}; check -assert; {LATCH_FREE}"
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)


def test_rtl_synthesises_without_latches():
    result = synthesise(logic.RTL, "lastide_logic")
    assert result.returncode == 0, result.stdout + result.stderr


def test_latch_is_caught(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text("module held(input logic g, d, output logic q);\n"
                      "always_latch if (g) q = d;\nendmodule\n")
    assert synthesise([source], "held").returncode != 0


def test_reset_leaves_no_output_unknown(tmp_path):
    assert logic.reset_test(tmp_path) == 0
