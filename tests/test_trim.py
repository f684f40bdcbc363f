# ----------------------------------------------------------------
# test_trim.py  staircase reader and trim code search
# ----------------------------------------------------------------
import re

import pytest

from tools import trim

VDD = 1.2


def fire_record(first_high_step, steps, settle_high=False):
    """FIRE as the deck writes it, sampled every 1 ns.

    FIRE goes high 2 ns after CK falls in the cycle of the given step and
    the record ends there, as the transient stops at that decision.
    """
    times, values = [], []
    stop = (trim.SETTLE_CYCLES + steps) * trim.PERIOD
    instant = 0.0
    while instant <= stop + 1e-12:
        cycle = int(instant // trim.PERIOD)
        phase = instant - cycle * trim.PERIOD
        step = cycle - trim.SETTLE_CYCLES
        decided = phase >= trim.FALL + 2e-9
        high = step > first_high_step or (step == first_high_step and decided)
        if step < 0:
            high = settle_high and decided
        elif step == 0 and settle_high and not decided:
            high = True
        times.append(instant)
        values.append(VDD if high else 0.0)
        read = instant > trim.SETTLE_CYCLES * trim.PERIOD + trim.FALL + trim.DECIDED
        if high and read:
            break
        instant += 1e-9
    return times, values


# ---------------------------------------------------------------- staircase reader
def test_threshold_is_first_high_step():
    levels = trim.staircase_levels(10.0, 0.25, 24.75)
    times, fire = fire_record(first_high_step=37, steps=len(levels))
    assert trim.threshold_mv(times, fire, levels, VDD) == pytest.approx(19.25)


def test_threshold_follows_negative_start():
    levels = trim.staircase_levels(-3.0, 0.5, 6.5)
    times, fire = fire_record(first_high_step=8, steps=len(levels))
    assert trim.threshold_mv(times, fire, levels, VDD) == pytest.approx(1.0)


def test_settling_decision_is_not_read():
    levels = trim.staircase_levels(0.0, 1.0, 9.0)
    times, fire = fire_record(first_high_step=4, steps=len(levels), settle_high=True)
    assert trim.threshold_mv(times, fire, levels, VDD) == pytest.approx(4.0)


def test_staircase_without_crossing_fails():
    levels = trim.staircase_levels(0.0, 0.25, 4.75)
    times, fire = fire_record(first_high_step=99, steps=len(levels))
    with pytest.raises(trim.NoCrossing, match="stays low"):
        trim.threshold_mv(times, fire, levels, VDD)
    times, fire = fire_record(first_high_step=0, steps=len(levels))
    with pytest.raises(trim.NoCrossing, match="already high"):
        trim.threshold_mv(times, fire, levels, VDD)


def test_rise_while_clock_high_fails():
    levels = trim.staircase_levels(0.0, 1.0, 9.0)
    times, fire = fire_record(first_high_step=5, steps=len(levels))
    shifted = [instant - trim.FALL for instant in times]
    with pytest.raises(trim.TrimError, match="CK was high"):
        trim.threshold_mv(shifted, fire, levels, VDD)


# ---------------------------------------------------------------- code search
TABLE = [-9.0 + 1.45 * code + 0.005 * code * code for code in range(32)]


def closest(table):
    return min(range(32), key=lambda code: abs(table[code] - 15.0))


def test_search_picks_closest_from_below():
    table = list(TABLE)
    table[15], table[16] = 14.3, 15.9
    code, known = trim.search_code(lambda c: table[c], first=16)
    assert code == 15
    assert len(known) <= 4


def test_search_picks_closest_from_above():
    table = list(TABLE)
    table[15], table[16] = 13.7, 15.5
    code, _ = trim.search_code(lambda c: table[c], first=15)
    assert code == 16


def test_search_stops_at_a_close_prediction():
    table = list(TABLE)
    table[16] = 15.2
    code, known = trim.search_code(lambda c: table[c], first=16)
    assert code == 16
    assert len(known) == 1


def test_search_from_far_predictions():
    for first in (0, 3, 21, 31):
        code, _ = trim.search_code(lambda c: TABLE[c], first=first)
        assert code == closest(TABLE)


def test_search_at_range_ends():
    assert trim.search_code(lambda c: 40.0 + c, first=16)[0] == 0
    assert trim.search_code(lambda c: -20.0 + c, first=16)[0] == 31


def test_prediction_moves_toward_target():
    assert trim.predicted_code(16, 13.0, lsb_mv=1.2) == 18
    assert trim.predicted_code(16, 17.5, lsb_mv=1.2) == 14
    assert trim.predicted_code(16, -40.0, lsb_mv=1.2) == 31
    assert trim.predicted_code(16, 80.0, lsb_mv=1.2) == 0


# ---------------------------------------------------------------- deck
def test_deck_settles_below_and_climbs(tmp_path):
    levels = [12.0, 12.5, 13.0]
    deck = tmp_path / "stair.sp"
    trim.write_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", 18, levels, VDD)
    text = deck.read_text()
    body = re.search(r"vpadpast past_src 0 pwl\((.*?)\)", text, re.S).group(1)
    values = [float(v) for v in body.replace("+", " ").split()[1::2]]
    vcm = 0.48 * VDD
    assert values[0] == pytest.approx(vcm + 2.0e-3)
    assert values[-1] == pytest.approx(vcm + 13.0e-3)
    assert values == sorted(values)
    assert "vtrim4 trim4 0 1.2" in text and "vtrim1 trim1 0 1.2" in text
    assert "vtrim3 trim3 0 0" in text and "vtrim0 trim0 0 0" in text


# ---------------------------------------------------------------- simulation output
def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_wrdata(tmp_path / "absent.fire")


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "garbled.fire"
    path.write_text("0.0 0.0\n1e-9 nan?x\n")
    with pytest.raises(trim.TrimError, match="unreadable"):
        trim.read_wrdata(path)


def test_short_wrdata_fails(tmp_path):
    path = tmp_path / "short.fire"
    path.write_text("0.0 0.0\n1e-9 0.0\n")
    times, fire = trim.read_wrdata(path)
    with pytest.raises(trim.TrimError, match="ends at"):
        trim.threshold_mv(times, fire, [0.0, 0.25, 0.5], VDD)


# ---------------------------------------------------------------- staircase widening
class FakeBench(trim.Bench):
    """Staircases decided against a fixed threshold, with no simulation."""

    def __init__(self, threshold_mv):
        super().__init__(None, None, None, 1.2)
        self.threshold_mv = threshold_mv
        self.levels = []

    def staircase(self, code, levels):
        self.runs += 1
        self.levels.append(levels)
        if levels[0] >= self.threshold_mv:
            raise trim.NoCrossing(f"FIRE is already high at {levels[0]:.2f} mV, the bottom of the staircase")
        for level in levels:
            if level >= self.threshold_mv:
                self.cycles += trim.SETTLE_CYCLES + levels.index(level) + 1
                return level
        self.cycles += trim.SETTLE_CYCLES + len(levels)
        raise trim.NoCrossing(f"FIRE stays low up to {levels[-1]:.2f} mV, the top of the staircase")


def test_offset_within_the_first_staircase():
    bench = FakeBench(15.1)
    assert bench.offset(13, 15.0, 0.25, 1.25, 6.0) == pytest.approx(15.25)
    assert bench.runs == 1


def test_offset_above_the_staircase_climbs_on():
    bench = FakeBench(30.3)
    found = bench.offset(13, 15.0, 0.25, 1.25, 6.0)
    assert 30.3 <= found < 30.3 + trim.FINE_STEP_MV
    assert bench.runs == 3


def test_offset_below_the_staircase_reaches_down():
    bench = FakeBench(-3.4)
    found = bench.offset(13, 15.0, 0.25, 1.25, 6.0)
    assert -3.4 <= found < -3.4 + trim.FINE_STEP_MV
    assert bench.levels[1][0] == pytest.approx(15.0 - 1.25 - trim.REACH_MV)


def test_offset_outside_the_trim_range_fails():
    with pytest.raises(trim.TrimError, match="no threshold"):
        FakeBench(60.0).offset(13, 15.0, 0.25, 1.25, 6.0)


def test_expected_offset_follows_the_measured_slope():
    assert trim.expected_offset({13: 10.0}, 15, lsb_mv=2.0) == pytest.approx(14.0)
    assert trim.expected_offset({13: 10.0, 14: 12.5}, 16) == pytest.approx(17.5)
    assert trim.expected_offset({10: 4.0, 13: 10.0, 14: 12.5}, 11) == pytest.approx(6.0)
