# ----------------------------------------------------------------
# modechange.py  update latency after leaving trim mode
# ----------------------------------------------------------------
"""Cycles from the mode pins leaving trim mode to the first V_PAST hold in normal mode.

UPDATE is high all through trim mode, and the forced update on leaving it can follow with no
low cycle between, so the update is found by its falling edge, just after V_PAST is held.
"""
import numpy

from . import record
from .bench import main_guard, report, run_folder

# Mode pins leave trim mode here; benches/modechange.sp sets the same
CHANGE_SECONDS = 1.01e-6
PERIOD_SECONDS = 50e-9


def figures(run):
    data = record.read(run / "converter.dat")
    level, time = record.logic_level(data), data["time"]
    left = record.crossings(time, data["trimsel"], level, rising=False)
    left = left[left > CHANGE_SECONDS]
    if len(left) == 0:
        raise record.RecordError("TRIMSEL never fell after the mode pins left trim mode")
    updates = record.crossings(time, data["update"], level, rising=False)
    updates = updates[updates > left[0]]
    if len(updates) == 0:
        raise record.RecordError("no V_PAST update after the converter left trim mode")
    tail = time[-1] - 1e-6
    return {
        "update_cycles": (updates[0] - CHANGE_SECONDS) / PERIOD_SECONDS,
        "exit_cycles": (left[0] - CHANGE_SECONDS) / PERIOD_SECONDS,
        "vout_ratio_after": record.mean_over(time, data["vout"], tail, time[-1]) / float(numpy.median(data["vin"])),
    }


def main(argv):
    report(figures(run_folder()))


if __name__ == "__main__":
    main_guard(main)
