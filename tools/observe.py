# ----------------------------------------------------------------
# observe.py  output and pad error in observe mode
# ----------------------------------------------------------------
import numpy

from . import record
from .bench import main_guard, report, run_folder

COLUMNS = ("time", "vin", "vout", "qload", "inominal", "ck", "en", "fire", "update", "obssel", "padnow", "padpast", "vnow", "vpast")

# Whole bursts needed in observe mode
LEAST_BURSTS = 3

# The pads start from wherever the tester left them and slew at about
# 2 V/us, so they are read from this long after OBSSEL rises.
PAD_SETTLE_SECONDS = 0.5e-6


def entry_time(data):
    """Time at which OBSSEL rises, the mode taking effect."""
    rises = record.crossings(data["time"], data["obssel"], record.logic_level(data))
    if len(rises) == 0:
        raise record.RecordError("OBSSEL never rose: the converter did not enter observe mode")
    return float(rises[0])


def pad_errors(data, start, stop):
    """Worst pad errors in volts at the falling clock edges, where both samplers hold.

    Each pad against its held node, and the pad difference PAD_PAST - PAD_NOW against
    V_PAST - V_NOW."""
    time = data["time"]
    falls = record.crossings(time, data["ck"], record.logic_level(data), rising=False)
    falls = falls[(falls >= start) & (falls <= stop)]
    if len(falls) == 0:
        raise record.RecordError("no falling clock edge in observe mode after the pads settle")
    error = {pad: numpy.interp(falls, time, data[pad]) - numpy.interp(falls, time, data[held])
             for pad, held in (("padnow", "vnow"), ("padpast", "vpast"))}
    worst = {pad: float(numpy.abs(values).max()) for pad, values in error.items()}
    worst["difference"] = float(numpy.abs(error["padpast"] - error["padnow"]).max())
    return worst


def figures(data):
    entry = entry_time(data)
    start, stop, bursts = record.window(data, entry, LEAST_BURSTS)
    time = data["time"]
    errors = pad_errors(data, max(start, entry + PAD_SETTLE_SECONDS), stop)
    current, error = record.load_current(data, start, stop)
    return {
        "vout_ratio": record.mean_over(time, data["vout"], start, stop) / record.mean_over(time, data["vin"], start, stop),
        "fired_bursts": len(record.fired_burst_starts(data, start, stop)),
        "window_bursts": bursts,
        "entry_us": entry * 1e6,
        "pad_now_error_mv": errors["padnow"] * 1e3,
        "pad_past_error_mv": errors["padpast"] * 1e3,
        "pad_error_mv": max(errors["padnow"], errors["padpast"]) * 1e3,
        "pad_difference_error_mv": errors["difference"] * 1e3,
        "load_ua": current * 1e6,
        "load_error_pct": error,
    }


def main(argv):
    report(figures(record.read(run_folder() / "observe.dat", COLUMNS)))


if __name__ == "__main__":
    main_guard(main)
