# ----------------------------------------------------------------
# test_controller.py  controller testbench under Icarus
# ----------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_testbench(tmp_path):
    image = tmp_path / "controller_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "tests/cases/controller_tb.sv"), str(ROOT / "rtl/controller.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    count = re.search(r"checks = (\d+) failures = (\d+)", output)
    assert count, f"no count line from the testbench:\n{output}"
    assert int(count.group(1)) > 1000, output
    assert int(count.group(2)) == 0, "\n".join(line for line in output.splitlines() if line.startswith("FAIL"))
