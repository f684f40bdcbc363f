# ----------------------------------------------------------------
# steady.py  steady-state figures of a converter run
# ----------------------------------------------------------------
import argparse

from . import record
from .bench import main_guard, report, run_folder, setting

# Settling allowed before the window opens
SETTLE_SECONDS = 0.6e-6


def figures(run, corner, capacitor_corner, noload=False):
    """The steady-state figures of one run, the controller's energy included."""
    from .power import controller_energy

    data = record.read(run / "converter.dat")
    start, stop, bursts = record.window(data, SETTLE_SECONDS, 3 if noload else 5)
    supplied, delivered = record.energies(data, start, stop, capacitor_corner)
    controller = controller_energy(run / "controller.vcd", start, stop, corner)
    density, cycles = record.pulse_density(data, start, stop)
    low, high = record.extremes_over(data["time"], data["vout"], start, stop)
    found = {
        "vout_ratio": record.mean_over(data["time"], data["vout"], start, stop) / record.mean_over(data["time"], data["vin"], start, stop),
        "ripple_mv": (high - low) * 1e3,
        "pulse_density": density,
        "window_cycles": cycles,
        "window_bursts": bursts,
        "controller_pj_per_cycle": controller / cycles * 1e12,
    }
    if noload:
        found["pin_uw"] = (supplied + controller - delivered) / (stop - start) * 1e6
        found.update(account(run, data, start, stop, cycles, density, controller))
    else:
        current, error = record.load_current(data, start, stop)
        found["load_ua"] = current * 1e6
        found["load_error_pct"] = error
        found["efficiency_pct"] = record.finite("efficiency", delivered / (supplied + controller) * 100)
        # At 20 uA and ss_cold most bursts are the forced ones, and a spread
        # needs three fired bursts. The stability row reads it at 50 uA, where
        # a missing figure fails the row.
        found["fired_bursts"] = len(record.fired_burst_starts(data, start, stop))
        if found["fired_bursts"] >= 3:
            found["burst_spread"] = record.burst_spread(data, start, stop)
    return found


def account(run, data, start, stop, cycles, density, controller):
    """Energy per cycle of each clocked group and per switching period of the matrix.

    The phase group includes its buffers' share of the switching periods."""
    drawn = record.supply_account(data, record.read(run / "supplies.dat", record.SUPPLY_COLUMNS), start, stop)
    periods = density * cycles
    if periods < 1:
        raise record.RecordError("no switching period in the window")
    found = {"matrix_pj_per_period": drawn.pop("matrix") / periods * 1e12}
    found.update({f"{name}_pj_per_cycle": joules / cycles * 1e12 for name, joules in drawn.items()})
    found["clocked_pj_per_cycle"] = (sum(drawn.values()) + controller) / cycles * 1e12
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m tools.steady")
    parser.add_argument("--noload", action="store_true", help="report input power in place of efficiency")
    args = parser.parse_args(argv)
    report(figures(run_folder(), setting("CORNER"), setting("CAP"), args.noload))


if __name__ == "__main__":
    main_guard(main)
