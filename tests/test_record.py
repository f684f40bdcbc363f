# ----------------------------------------------------------------
# test_record.py  measurements on synthetic converter records
# ----------------------------------------------------------------
import math

import numpy
import pytest

from tools import record

PERIOD = 50e-9


def synthetic(cycles=200, vin=1.2, burst_every=10, burst_length=4, load_amps=50e-6, step=0.5e-9, nominal_amps=50e-6):
    """A record with bursts every burst_every cycles, fired by the comparator, and an update after each."""
    time = numpy.arange(0, cycles * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    cycle = (time // PERIOD).astype(int)
    ck = numpy.where(phase < 0.5, vin, 0.0)
    in_burst = (cycle % burst_every) < burst_length
    fire = numpy.where((cycle % burst_every == 0) & (phase >= 0.55), vin, 0.0)
    en = numpy.where(in_burst & ~((cycle % burst_every == 0) & (phase < 0.56)), vin, 0.0)
    update = numpy.where(cycle % burst_every == burst_length, vin, 0.0)
    vout = 0.58 + 0.005 * numpy.sin(2 * math.pi * time / (burst_every * PERIOD))
    qin = load_amps / 2 * time
    eload = 0.58 * load_amps * time
    qload = load_amps * time
    columns = {"time": time, "vin": numpy.full_like(time, vin), "vout": vout, "qin": qin, "eload": eload,
               "qload": qload, "inominal": numpy.full_like(time, nominal_amps),
               "ck": ck, "en": en, "fire": fire, "update": update, "trimsel": numpy.zeros_like(time)}
    return columns


def write(path, columns):
    names = record.COLUMNS
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# ---------------------------------------------------------------- reading

def test_read_round_trip(tmp_path):
    write(tmp_path / "converter.dat", synthetic(cycles=20))
    data = record.read(tmp_path / "converter.dat")
    assert data["vin"][0] == pytest.approx(1.2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no record"):
        record.read(tmp_path / "converter.dat")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "converter.dat"
    path.write_text(" ".join(record.COLUMNS) + "\n" + "1 2 3 x\n" * 20)
    with pytest.raises(record.RecordError, match="unreadable"):
        record.read(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "converter.dat"
    path.write_text("time vout\n" + "0 1\n" * 20)
    with pytest.raises(record.RecordError, match="header"):
        record.read(path)


# ---------------------------------------------------------------- edges and means

def test_crossings_direction_and_position():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(record.crossings(time, signal, 0.25)) == pytest.approx([0.25, 2.25])
    assert list(record.crossings(time, signal, 0.25, rising=False)) == pytest.approx([1.75, 3.75])


def test_mean_over_partial_window():
    time = numpy.linspace(0, 1, 101)
    assert record.mean_over(time, time, 0.2, 0.6) == pytest.approx(0.4)


# ---------------------------------------------------------------- loop figures

def test_window_counts_bursts_between_updates():
    data = synthetic(cycles=200)
    start, stop, bursts = record.window(data, 0.3e-6, 8)
    assert start == pytest.approx(14 * PERIOD, abs=1e-9)
    assert stop == pytest.approx(194 * PERIOD, abs=1e-9)
    assert bursts == 18


def test_window_too_few_bursts_fails():
    with pytest.raises(record.RecordError, match="bursts"):
        record.window(synthetic(cycles=60), 0.0, 8)


def test_pulse_density_is_share_of_switching_cycles():
    data = synthetic(cycles=200, burst_every=10, burst_length=4)
    density, cycles = record.pulse_density(data, 0.5e-6, 9.5e-6)
    assert cycles == 180
    assert density == pytest.approx(0.4, abs=0.01)


def test_burst_spread_of_even_and_uneven_intervals():
    even = synthetic(cycles=200, burst_every=10)
    assert record.burst_spread(even, 0, 10e-6) == pytest.approx(0.0, abs=1e-6)
    uneven = synthetic(cycles=200, burst_every=10)
    # Move the fourth fired burst two cycles late.
    time = uneven["time"]
    late = (time >= 30 * PERIOD) & (time < 32 * PERIOD + 0.56 * PERIOD)
    uneven["en"][late] = 0.0
    uneven["fire"][late] = 0.0
    uneven["fire"][(time >= 32 * PERIOD + 0.55 * PERIOD) & (time < 33 * PERIOD)] = 1.2
    uneven["en"][(time >= 32 * PERIOD + 0.56 * PERIOD) & (time < 34 * PERIOD)] = 1.2
    spread = record.burst_spread(uneven, 0, 10e-6)
    # Intervals of 10, 12 and 8 cycles among 10s: (12 - 8) / 10.
    assert spread == pytest.approx(0.4, abs=0.01)


def test_periodic_bursts_are_not_counted_as_fired():
    data = synthetic(cycles=200)
    data["fire"][:] = 0.0
    with pytest.raises(record.RecordError, match="comparator-fired"):
        record.burst_spread(data, 0, 10e-6)


def test_energies_and_stored_energy_sign():
    data = synthetic(cycles=100, load_amps=50e-6)
    supplied, delivered = record.energies(data, 1e-6, 3e-6)
    assert supplied == pytest.approx(1.2 * 25e-6 * 2e-6, rel=1e-6)
    stored = record.stored_energy_change(data, 1e-6, 3e-6)
    assert delivered == pytest.approx(0.58 * 50e-6 * 2e-6 + stored, rel=1e-6)
    rising = dict(data, vout=numpy.linspace(0.5, 0.6, len(data["time"])))
    assert record.stored_energy_change(rising, 1e-6, 3e-6) > 0
    assert record.stored_energy_change(rising, 3e-6, 1e-6) < 0


def test_load_current_against_its_nominal():
    found, error = record.load_current(synthetic(cycles=100, load_amps=51e-6), 1e-6, 3e-6)
    assert found == pytest.approx(51e-6, rel=1e-6)
    assert error == pytest.approx(2.0, abs=1e-4)
    found, error = record.load_current(synthetic(cycles=100, load_amps=69e-6), 1e-6, 3e-6)
    assert error == pytest.approx(38.0, abs=1e-4)
    found, error = record.load_current(synthetic(cycles=100, load_amps=49.5e-6), 1e-6, 3e-6)
    assert error == pytest.approx(-1.0, abs=1e-4)


def test_load_current_without_a_nominal_fails():
    with pytest.raises(record.RecordError, match="nominal"):
        record.load_current(synthetic(cycles=100, nominal_amps=0.0), 1e-6, 3e-6)


def test_settling_time_finds_last_excursion():
    averages = [(index * PERIOD, 0.3 + 0.3 * min(index, 40) / 40) for index in range(1, 201)]
    settled, final = record.settling_time(averages, 0.03)
    assert final == pytest.approx(0.6)
    # Cycle 36 reaches the band's edge, so cycle 35 is the last outside.
    assert settled == pytest.approx(35 * PERIOD)


def test_settling_never_reached_fails():
    averages = [(index * PERIOD, 0.3 + 0.001 * index * (index % 2)) for index in range(1, 81)]
    with pytest.raises(record.RecordError, match="not settled"):
        record.settling_time(averages, 0.03)


# ---------------------------------------------------------------- output capacitance
def test_output_capacitance_from_the_deck():
    assert record.output_farads() == pytest.approx(1.5e-9)


def test_output_capacitance_sums_each_term(tmp_path):
    deck = tmp_path / "capacitance.sp"
    deck.write_text(".param c_decap  = 2n\n.param c_output = 300p\n.param c_fly    = 50p\n")
    assert record.output_farads(deck) == pytest.approx(2.4e-9)
    deck.write_text(".param c_decap  = 1n\n.param c_output = 200p\n.param c_fly    = 150p\n")
    assert record.output_farads(deck) == pytest.approx(1.5e-9)


def test_output_capacitance_with_a_missing_term_fails(tmp_path):
    deck = tmp_path / "capacitance.sp"
    deck.write_text(".param c_decap  = 1n\n.param c_fly    = 100p\n")
    with pytest.raises(record.RecordError, match="c_output"):
        record.output_farads(deck)
    with pytest.raises(record.RecordError, match="no capacitance deck"):
        record.output_farads(tmp_path / "missing.sp")
