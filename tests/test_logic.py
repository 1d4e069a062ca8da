# ------------------------------------------------------------------------------
# test_logic.py    Output parsing of the register logic bench
# ------------------------------------------------------------------------------

import pytest

from karto import logic
from karto.bench import BenchError

RESET_NAMES = ("checks", "failures", "x_outputs")

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

PRINTED = """\
UNKNOWN after release: mode 10, outputs xxxxxxxxxx
checks = 8
failures = 0
x_outputs = 20
karto_ctrl_reset_tb.sv:93: $finish called at 411000 (1ps)
"""


def test_counts_are_read():
    assert logic.parse(PRINTED, RESET_NAMES) == {"checks": 8, "failures": 0, "x_outputs": 20}


@pytest.mark.parametrize("text", [
    "",
    "checks = 8\nfailures = 0\n",
    PRINTED.replace("x_outputs = 20", "x_outputs = x"),
    PRINTED.replace("x_outputs = 20", "x_outputs = -1"),
    PRINTED + "failures = 0\n",
    PRINTED.replace("checks = 8", "checks = 0"),
])
def test_missing_or_odd_counts_give_no_figure(text):
    with pytest.raises(BenchError):
        logic.parse(text, RESET_NAMES)


def test_failure_lines_are_not_counts():
    text = "FAIL random load: failures = 3 so far\nchecks = 5\nfailures = 1\n"
    assert logic.parse(text, ("checks", "failures"))["failures"] == 1

# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def test_bench_fails_outside_the_signoff_tool(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_bench_fails_without_icarus(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_on_a_compile_error(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module karto_ctrl (; endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RTL", broken)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""
