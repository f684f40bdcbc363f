# ----------------------------------------------------------------
# benchtable.py  cycles and CPU time of each bench run
# ----------------------------------------------------------------
"""Tables the runs of a signoff output folder: simulated clock cycles and seconds on one core.

The seconds are the time from writing a run's deck to its log's last write. ngspice runs on one
thread, so on an unloaded core this is its CPU time.
"""

import sys
from pathlib import Path

PERIOD_SECONDS = 50e-9


def simulated_cycles(folder):
    record = folder / "converter.dat"
    if not record.is_file():
        return None
    last = record.read_text().rstrip().rsplit("\n", 1)[-1].split()
    return round(float(last[0]) / PERIOD_SECONDS)


def runs(spec_folder):
    for deck in sorted(Path(spec_folder).glob("*/*/run.sp")) + sorted(Path(spec_folder).glob("*/*/header.spice")):
        folder = deck.parent
        log = folder / ("run.log" if deck.name == "run.sp" else "command.log")
        if log.is_file():
            yield folder.parent.name, folder.name, simulated_cycles(folder), log.stat().st_mtime - deck.stat().st_mtime


def table(spec_folder):
    lines = ["| Bench | Point | Cycles | Seconds |", "|---|---|---|---|"]
    for bench, point, cycles, seconds in runs(spec_folder):
        lines.append(f"| {bench} | {point} | {cycles if cycles is not None else ''} | {seconds:.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/amrhalfrail/spec"))
