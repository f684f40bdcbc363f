# ----------------------------------------------------------------
# record.py  reads and measures a recorded converter run
# ----------------------------------------------------------------
"""Measurements on the record that benches/include/converter_record.sp writes."""

import math
import re
from pathlib import Path

import numpy

COLUMNS = ("time", "vin", "vout", "qin", "eload", "qload", "inominal", "ck", "en", "fire", "update", "trimsel")
CAPACITOR_CORNERS = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

CAPACITANCE_DECK = Path(__file__).resolve().parent.parent / "benches" / "include" / "capacitance.sp"
SI_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class RecordError(Exception):
    """The record is missing, garbled, or too short for the measurement asked."""


SUPPLY_COLUMNS = ("time", "q_matrix", "q_phase", "q_clock", "q_sense", "q_compare", "q_control")


def read(path, columns=COLUMNS):
    """The record as a dict of numpy arrays, one for each column."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}: the simulation did not write one")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if tuple(names) != columns:
        raise RecordError(f"{path}: header {' '.join(names[:12]) or '(empty)'} is not {' '.join(columns)}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(columns):
        raise RecordError(f"{path}: {table.shape[0] if table.ndim == 2 else 0} rows of {len(columns)} columns is too short a record")
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path}: the record holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal > level
    index = numpy.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, when):
    return float(numpy.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    """Time-weighted mean of signal between start and stop."""
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, signal)
    return float(numpy.trapezoid(values, points) / (stop - start))


def extremes_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    values = numpy.concatenate((signal[inside], numpy.interp([start, stop], time, signal)))
    return float(values.min()), float(values.max())


def logic_level(record):
    return 0.5 * float(numpy.median(record["vin"]))


def window(record, settle, least_bursts):
    """(start, stop, bursts): from the first update after settle to the last update, with at least least_bursts bursts."""
    level = logic_level(record)
    updates = crossings(record["time"], record["update"], level)
    updates = updates[updates > settle]
    if len(updates) < 2:
        raise RecordError(f"only {len(updates)} V_PAST updates after {settle * 1e6:.3g} us: the loop did not run")
    starts = burst_starts(record)
    bursts = int(numpy.count_nonzero((starts > updates[0]) & (starts < updates[-1])))
    if bursts < least_bursts:
        raise RecordError(f"{bursts} bursts between the first and last update after {settle * 1e6:.3g} us; at least {least_bursts} are needed")
    return float(updates[0]), float(updates[-1]), bursts


def burst_starts(record):
    return crossings(record["time"], record["en"], logic_level(record))


def fired_burst_starts(record, start, stop):
    """Starts of bursts that the comparator fired, as opposed to periodic activation."""
    level, time = logic_level(record), record["time"]
    starts = burst_starts(record)
    starts = starts[(starts >= start) & (starts <= stop)]
    return numpy.array([when for when in starts if value_at(time, record["fire"], when + 0.2e-9) > level])


def burst_spread(record, start, stop):
    """(max - min) / mean of the intervals between comparator-fired bursts."""
    starts = fired_burst_starts(record, start, stop)
    if len(starts) < 3:
        raise RecordError(f"{len(starts)} comparator-fired bursts in the window; a spread needs 3 or more")
    intervals = numpy.diff(starts)
    return float((intervals.max() - intervals.min()) / intervals.mean())


def pulse_density(record, start, stop):
    """Share of clock cycles in the window that switch the matrix.

    EN is read 6.5 ns after the falling clock edge, after the comparator has decided and before the
    enable latch closes at F + D.
    """
    level, time = logic_level(record), record["time"]
    falls = crossings(time, record["ck"], level, rising=False)
    falls = falls[(falls >= start) & (falls < stop)]
    if len(falls) == 0:
        raise RecordError("no falling clock edge in the window")
    switching = [value_at(time, record["en"], when + 6.5e-9) > level for when in falls]
    return sum(switching) / len(falls), len(falls)


def output_farads(path=CAPACITANCE_DECK):
    """Nominal capacitance on the output node: decap, output capacitor and both fly capacitors."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no capacitance deck at {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([0-9.]+(?:e-?\d+)?)([fpnum]?)\s*", line.strip(), re.I)
        if match:
            values[match.group(1)] = float(match.group(2)) * SI_SUFFIX[match.group(3).lower()]
    missing = [name for name in ("c_decap", "c_output", "c_fly") if name not in values]
    if missing:
        raise RecordError(f"{path} does not set {', '.join(missing)}")
    return values["c_decap"] + values["c_output"] + 2 * values["c_fly"]


def stored_energy_change(record, start, stop, capacitor_corner="typ"):
    farads = output_farads() * CAPACITOR_CORNERS[capacitor_corner]
    time, vout = record["time"], record["vout"]
    return 0.5 * farads * (value_at(time, vout, stop) ** 2 - value_at(time, vout, start) ** 2)


def energies(record, start, stop, capacitor_corner="typ"):
    """(input, delivered) joules over the window; delivered includes the change of stored energy."""
    time = record["time"]
    charge = value_at(time, record["qin"], stop) - value_at(time, record["qin"], start)
    supply = mean_over(time, record["vin"], start, stop)
    load = value_at(time, record["eload"], stop) - value_at(time, record["eload"], start)
    return supply * charge, load + stored_energy_change(record, start, stop, capacitor_corner)


def load_current(record, start, stop):
    """(mean sink current in amps, its error against the nominal in percent) over the window."""
    time = record["time"]
    nominal = mean_over(time, record["inominal"], start, stop)
    if not nominal > 0:
        raise RecordError("the record gives no nominal load current")
    current = (value_at(time, record["qload"], stop) - value_at(time, record["qload"], start)) / (stop - start)
    return current, (current / nominal - 1) * 100


def supply_account(record, supplies, start, stop):
    """Joules drawn by each metered supply group over the window."""
    supply = mean_over(record["time"], record["vin"], start, stop)
    time = supplies["time"]
    return {name[2:]: supply * (value_at(time, supplies[name], stop) - value_at(time, supplies[name], start))
            for name in SUPPLY_COLUMNS[1:]}


def cycle_averages(record, period=50e-9):
    """(end time, mean vout) of each whole clock cycle, cycles starting at rising clock edges."""
    time = record["time"]
    rises = crossings(time, record["ck"], 0.5 * float(record["vin"].max()))
    if len(rises) < 3:
        raise RecordError(f"{len(rises)} rising clock edges: the clock did not run")
    return [(float(stop), mean_over(time, record["vout"], float(start), float(stop))) for start, stop in zip(rises[:-1], rises[1:])]


def settling_time(averages, band, final_cycles=20):
    """Time after which every cycle average stays within band of the final value, the mean of the last cycles."""
    if len(averages) < 2 * final_cycles:
        raise RecordError(f"{len(averages)} cycles recorded; settling needs at least {2 * final_cycles}")
    final = sum(value for _, value in averages[-final_cycles:]) / final_cycles
    outside = [index for index, (_, value) in enumerate(averages) if abs(value - final) > band]
    if not outside:
        return 0.0, final
    if outside[-1] >= len(averages) - final_cycles:
        raise RecordError("the cycle average is still outside the band in the final cycles: not settled")
    return averages[outside[-1]][0], final


def finite(name, value):
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    return value
