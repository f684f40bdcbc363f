# ----------------------------------------------------------------
# test_trim.py  staircase reader and trim code search
# ----------------------------------------------------------------
import pytest

from tools import trim

VDD = 1.2


def fire_record(first_high_step, steps):
    """FIRE low before the given step and high from it on, sampled every 1 ns."""
    times, values = [], []
    stop = (trim.SETTLE_CYCLES + steps) * trim.PERIOD
    instant = 0.0
    while instant <= stop:
        cycle = int(instant / trim.PERIOD) - trim.SETTLE_CYCLES
        late = (instant / trim.PERIOD) % 1 > 0.6
        high = cycle > first_high_step or (cycle == first_high_step and late)
        times.append(instant)
        values.append(VDD if high else 0.0)
        instant += 1e-9
    return times, values


# ---------------------------------------------------------------- staircase reader
def test_threshold_is_first_high_step():
    times, fire = fire_record(first_high_step=37, steps=60)
    assert trim.threshold_mv(times, fire, 10.0, 0.25, 60, VDD) == pytest.approx(19.25)


def test_threshold_follows_negative_start():
    times, fire = fire_record(first_high_step=8, steps=20)
    assert trim.threshold_mv(times, fire, -3.0, 0.5, 20, VDD) == pytest.approx(1.0)


def test_staircase_without_crossing_fails():
    times, fire = fire_record(first_high_step=99, steps=20)
    with pytest.raises(trim.NoCrossing, match="stays low"):
        trim.threshold_mv(times, fire, 0.0, 0.25, 20, VDD)
    times, fire = fire_record(first_high_step=-5, steps=20)
    with pytest.raises(trim.NoCrossing, match="already high"):
        trim.threshold_mv(times, fire, 0.0, 0.25, 20, VDD)


# ---------------------------------------------------------------- code search
TABLE = [-9.0 + 1.45 * code + 0.005 * code * code for code in range(32)]


def test_search_picks_closest_from_below():
    table = list(TABLE)
    table[15], table[16] = 14.6, 15.9
    code, known = trim.search_code(lambda c: table[c], nominal=16)
    assert code == 15
    assert len(known) <= 6


def test_search_picks_closest_from_above():
    table = list(TABLE)
    table[15], table[16] = 13.7, 15.2
    code, _ = trim.search_code(lambda c: table[c], nominal=16)
    assert code == 16


def test_search_from_off_centre_nominal():
    code, _ = trim.search_code(lambda c: TABLE[c], nominal=21)
    assert code == min(range(32), key=lambda c: abs(TABLE[c] - 15.0))


def test_search_at_range_ends():
    assert trim.search_code(lambda c: 40.0 + c, nominal=16)[0] == 0
    assert trim.search_code(lambda c: -20.0 + c, nominal=16)[0] == 31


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
        trim.threshold_mv(times, fire, 0.0, 0.25, 10, VDD)
