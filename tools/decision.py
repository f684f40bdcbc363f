# ----------------------------------------------------------------
# decision.py  comparator decision time and near-threshold decisions
# ----------------------------------------------------------------
"""Comparator decisions at its own threshold, run on the transistor netlist.

dV is measured first at the nominal code by the drift staircase and refined
in 0.05 mV steps. One transient then steps the pads 2 mV above and below dV,
for the decision time and the energy, and then 0.05 mV above and below it.
"""

import argparse
import sys
import time

from tools import trim

COARSE_STEP_MV  = 0.25
FINE_STEP_MV    = 0.05
TOGGLE_MV       = 2.0
NEAR_MV         = 0.05
TOGGLES         = 6
LOW_FRACTION    = 0.2
HIGH_FRACTION   = 0.8
CK_MIDPOINT     = 0.25e-9


# ---------------------------------------------------------------- pattern
def decision_levels(dv_mv):
    toggles = [dv_mv + (TOGGLE_MV if k % 2 else -TOGGLE_MV) for k in range(TOGGLES)]
    near = [dv_mv - NEAR_MV, dv_mv - NEAR_MV, dv_mv + NEAR_MV, dv_mv - NEAR_MV, dv_mv + NEAR_MV]
    return toggles, near


# ---------------------------------------------------------------- waveform reading
def window(times, values, start, stop):
    return [(t, v) for t, v in zip(times, values) if start <= t < stop]


def crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def crossings(points, level):
    return sum(1 for (_, v0), (_, v1) in zip(points, points[1:]) if (v0 - level) * (v1 - level) < 0)


def clean(points, vdd):
    """A decision window is clean if FIRE crosses each band edge at most once and ends outside the band."""
    if not points:
        raise trim.TrimError("a decision window holds no samples")
    low, high = LOW_FRACTION * vdd, HIGH_FRACTION * vdd
    if crossings(points, low) > 1 or crossings(points, high) > 1:
        return False
    return not low < points[-1][1] < high


def decision_times(times, fire, first_cycle, cycles, vdd):
    """Delay from the falling CK edge to FIRE at half supply, in each toggling cycle."""
    delays = []
    for cycle in range(first_cycle, first_cycle + cycles):
        edge = cycle * trim.PERIOD + trim.FALL
        points = window(times, fire, edge, (cycle + 1) * trim.PERIOD)
        instant = crossing(points, vdd / 2)
        if instant is None:
            raise trim.TrimError(f"FIRE did not change in toggle cycle {cycle}")
        delays.append(instant - edge - CK_MIDPOINT)
    return delays


def energy_per_cycle(times, current, first_cycle, cycles, vdd):
    start, stop = first_cycle * trim.PERIOD, (first_cycle + cycles) * trim.PERIOD
    points = window(times, current, start, stop)
    if len(points) < 2 or points[-1][0] < stop - trim.PERIOD / 2:
        raise trim.TrimError("the supply record does not cover the toggle cycles")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    return -charge * vdd / cycles


# ---------------------------------------------------------------- procedure
def measure_dv(bench, code):
    coarse = bench.offset(code, trim.TARGET_MV, COARSE_STEP_MV, 6.0, 10.0)
    levels = trim.staircase_levels(coarse - COARSE_STEP_MV - FINE_STEP_MV, FINE_STEP_MV, coarse)
    return bench.staircase(code, levels) - FINE_STEP_MV / 2


def main(argv=None):
    argparse.ArgumentParser(description="comparator decisions at its threshold").parse_args(argv)
    started = time.process_time()
    try:
        folder, header, netlist, vdd = trim.environment()
        bench = trim.Bench(folder, header, netlist, vdd)
        code = trim.nominal_code()
        dv = measure_dv(bench, code)
        toggles, near = decision_levels(dv)
        deck = folder / "decision.sp"
        trim.write_deck(deck, header, netlist, code, toggles + near, vdd, stop=False)
        bench.run(deck)
        times, fire = trim.read_wrdata(deck.with_suffix(".fire"))
        supply_times, current = trim.read_wrdata(deck.with_suffix(".supply"))
        if times[-1] < (trim.SETTLE_CYCLES + len(toggles) + len(near)) * trim.PERIOD - 1e-9:
            raise trim.TrimError(f"the transient ended at {times[-1]:.4g} s")
        first = trim.SETTLE_CYCLES + 1
        delays = decision_times(times, fire, first, len(toggles) - 1, vdd)
        energy = energy_per_cycle(supply_times, current, first, len(toggles) - 1, vdd)
        runts, wrong = 0, 0
        for index, level in enumerate(near):
            cycle = trim.SETTLE_CYCLES + len(toggles) + index
            edge = cycle * trim.PERIOD + trim.FALL
            points = window(times, fire, edge, (cycle + 1) * trim.PERIOD)
            runts += not clean(points, vdd)
            wrong += (points[-1][1] > vdd / 2) != (level > dv)
    except trim.TrimError as problem:
        print(f"decision: {problem}", file=sys.stderr)
        return 1
    print(f"dv_mv = {dv:.3f}")
    print(f"t_dec_ns = {1e9 * max(delays):.3f}")
    print(f"near_threshold_runts = {runts}")
    print(f"near_threshold_wrong = {wrong}")
    print(f"comparator_energy_pj = {1e12 * energy:.4f}")
    print(f"transients {bench.runs}, own CPU {time.process_time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
