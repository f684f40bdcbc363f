# ----------------------------------------------------------------
# logic.py  controller sequence and reset benches in Icarus
# ----------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
CONTROLLER = "rtl/controller.sv"
MODEL      = [f"model/{name}.sv" for name in ("amrhalfrail_model", "switch_matrix_model", "nonoverlap_model",
                                                 "sample_hold_model", "comparator_model", "test_mux_model",
                                                 "load_model", "decap_model")]
TIMEOUT    = 600
SHOWN      = 40

# Sources and printed counts of each bench. The first count must equal the
# number of FAIL lines in its output.
BENCHES = {
    "logic_bench": (["tests/cases/logic_bench.sv", *MODEL, CONTROLLER],
                    ["failures", "checks", "uncovered", "cycles", "mode_changes"]),
    "logic_reset": (["tests/cases/logic_reset.sv", CONTROLLER],
                    ["unknown_outputs", "episodes", "resets_in_burst", "resets_unclocked", "samples"]),
}

COUNT_LINE  = re.compile(r"^(\w+) = (\S*)\s*$")
FINISH_LINE = re.compile(r"\$finish called at")


class LogicError(RuntimeError):
    pass


# ---------------------------------------------------------------- parsing
def parse_counts(output, names):
    """The counts named in a bench's output, each printed exactly once as a whole number."""
    found = {}
    for line in output.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", text):
            raise LogicError(f"{name} is not a count: {text!r}")
        found[name] = int(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the bench's output")
    return {name: found[name] for name in names}


def failure_lines(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


def check_output(output, names):
    """Counts of a finished run whose FAIL lines agree with its first count."""
    if not FINISH_LINE.search(output):
        raise LogicError("the bench did not reach $finish")
    counts = parse_counts(output, names)
    failed = len(failure_lines(output))
    if failed != counts[names[0]]:
        raise LogicError(f"{names[0]} = {counts[names[0]]} but {failed} FAIL lines")
    return counts


# ---------------------------------------------------------------- runs
def run_bench(name, sources, folder):
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"{name} does not compile:\n{compiled.stderr}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{name} ran past {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise LogicError(f"{name} stopped with exit status {result.returncode}:\n{output[-2000:]}")
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        run_all(Path(folder))
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
            run_all(Path(scratch))


def run_all(folder):
    figures = {}
    for name, (sources, names) in BENCHES.items():
        output = run_bench(name, sources, folder)
        counts = check_output(output, names)
        for line in failure_lines(output)[:SHOWN]:
            print(f"{name}: {line}", file=sys.stderr)
        figures.update(counts)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
