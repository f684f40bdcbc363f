# ----------------------------------------------------------------
# startup.py  settling time of a start-up from 0 V
# ----------------------------------------------------------------
from . import record
from .bench import main_guard, report, run_folder

# Band around the final cycle-averaged output
BAND_VOLTS = 0.030

# Cycles whose mean is the final value
FINAL_CYCLES = 20


def figures(run):
    data = record.read(run / "converter.dat")
    averages = record.cycle_averages(data)
    settled, final = record.settling_time(averages, BAND_VOLTS, FINAL_CYCLES)
    current, error = record.load_current(data, averages[-FINAL_CYCLES - 1][0], averages[-1][0])
    return {"settle_us": settled * 1e6, "final_ratio": final / float(data["vin"][-1]),
            "load_ua": current * 1e6, "load_error_pct": error}


def main(argv):
    report(figures(run_folder()))


if __name__ == "__main__":
    main_guard(main)
