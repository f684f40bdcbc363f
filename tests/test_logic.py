# ----------------------------------------------------------------
# test_logic.py  count parsing of the controller benches
# ----------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from tools import logic

NAMES = ["failures", "checks", "uncovered"]

FINISHED = """\
case mode changes
FAIL update at cycle 536 (26784000 ps): 0, expected 1, mode 000
FAIL en at cycle 540 (26984000 ps): 1, expected 0, mode 010
checks = 41920
uncovered = 0
failures = 2
tests/cases/logic_bench.sv:399: $finish called at 408675000 (1ps)
"""


def test_counts_read_by_name():
    assert logic.parse_counts(FINISHED, NAMES) == {"failures": 2, "checks": 41920, "uncovered": 0}


def test_counts_come_back_in_the_order_asked():
    assert list(logic.parse_counts(FINISHED, ["uncovered", "failures"])) == ["uncovered", "failures"]


def test_other_lines_with_an_equals_sign_are_ignored():
    output = "FAIL unknown output at cycle 3: en update trimsel obssel test_out = 01000\n" + FINISHED
    assert logic.parse_counts(output, NAMES)["failures"] == 2


@pytest.mark.parametrize("name", NAMES)
def test_missing_count_fails(name):
    output = "\n".join(line for line in FINISHED.splitlines() if not line.startswith(name))
    with pytest.raises(logic.LogicError, match=f"no {name}"):
        logic.parse_counts(output, NAMES)


@pytest.mark.parametrize("text", ["", "x", "2.5", "-1", "1x", "nan"])
def test_garbled_count_fails(text):
    output = FINISHED.replace("failures = 2", f"failures = {text}")
    with pytest.raises(logic.LogicError):
        logic.parse_counts(output, NAMES)


def test_count_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse_counts(FINISHED + "failures = 0\n", NAMES)


def test_finished_run_gives_its_counts():
    assert logic.check_output(FINISHED, NAMES)["failures"] == 2


def test_run_without_finish_fails():
    output = FINISHED.replace("$finish called", "stopped")
    with pytest.raises(logic.LogicError, match="finish"):
        logic.check_output(output, NAMES)


@pytest.mark.parametrize("shown, printed", [(1, 2), (3, 2), (2, 0)])
def test_fail_lines_disagreeing_with_the_count_fail(shown, printed):
    lines = [f"FAIL case {n}" for n in range(shown)]
    output = "\n".join(lines) + f"\nchecks = 10\nuncovered = 0\nfailures = {printed}\n$finish called at 1\n"
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.check_output(output, NAMES)


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.LogicError, match="does not compile"):
        logic.run_bench("broken", ["broken.sv"], tmp_path)


def test_tool_prints_every_figure(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tools.logic"], cwd=logic.ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    assert result.returncode == 0, result.stderr
    printed = logic.parse_counts(result.stdout, [name for _, names in logic.BENCHES.values() for name in names])
    assert printed["checks"] > 10000
    assert printed["episodes"] > 100
    assert printed["uncovered"] == 0


def reset_counts(controller, folder):
    sources, names = logic.BENCHES["logic_reset"]
    sources = [str(controller) if source == logic.CONTROLLER else source for source in sources]
    return logic.check_output(logic.run_bench("logic_reset", sources, folder), names)


def test_reset_bench_finds_every_output_known(tmp_path):
    counts = reset_counts(logic.ROOT / logic.CONTROLLER, tmp_path)
    assert counts["unknown_outputs"] == 0
    assert counts["resets_in_burst"] > 100
    assert counts["resets_unclocked"] >= 2


def test_reset_bench_counts_a_register_without_reset(tmp_path):
    text = (logic.ROOT / logic.CONTROLLER).read_text()
    reset = "if (!rst_n) update_masked <= 1'b0;"
    assert reset in text
    controller = tmp_path / "controller.sv"
    controller.write_text(text.replace(reset, "if (1'b0) update_masked <= 1'b0;"))
    assert reset_counts(controller, tmp_path)["unknown_outputs"] > 0
