# ----------------------------------------------------------------
# startup.py  settling time of a start-up from 0 V
# ----------------------------------------------------------------
from . import record
from .bench import main_guard, report, run_folder

# Band around the final cycle-averaged output
BAND_VOLTS = 0.030


def figures(run):
    data = record.read(run / "converter.dat")
    averages = record.cycle_averages(data)
    settled, final = record.settling_time(averages, BAND_VOLTS)
    return {"settle_us": settled * 1e6, "final_ratio": final / float(data["vin"][-1])}


def main(argv):
    report(figures(run_folder()))


if __name__ == "__main__":
    main_guard(main)
