# ----------------------------------------------------------------
# test_decision.py  decision-time, runt and energy readers
# ----------------------------------------------------------------
import pytest

from tools import decision, trim

VDD = 1.2
STEP = 0.05e-9


def fire_record(delays, start_high=False):
    """FIRE toggling once per cycle, each edge the given delay after CK falls."""
    times, values = [], []
    level = VDD if start_high else 0.0
    edges = [cycle * trim.PERIOD + trim.FALL + decision.CK_MIDPOINT + delay
             for cycle, delay in enumerate(delays)]
    instant = 0.0
    stop = len(delays) * trim.PERIOD
    while instant < stop:
        flips = sum(1 for edge in edges if edge <= instant)
        high = (flips % 2 == 1) != start_high
        times.append(instant)
        values.append(VDD if high else 0.0)
        instant += STEP
    return times, values


# ---------------------------------------------------------------- decision time
def test_decision_time_is_read_from_the_clock_midpoint():
    times, fire = fire_record([1.5e-9, 1.5e-9, 1.5e-9])
    delays = decision.decision_times(times, fire, 0, 3, VDD)
    assert delays == pytest.approx([1.5e-9] * 3, abs=0.05e-9)


@pytest.mark.parametrize("order", [[1.0e-9, 3.2e-9], [3.2e-9, 1.0e-9]])
def test_slowest_decision_is_found_in_either_order(order):
    times, fire = fire_record(order)
    assert max(decision.decision_times(times, fire, 0, 2, VDD)) == pytest.approx(3.2e-9, abs=0.05e-9)


def test_missing_toggle_fails():
    times, fire = fire_record([1.0e-9])
    with pytest.raises(trim.TrimError):
        decision.decision_times(times, fire, 0, 2, VDD)


# ---------------------------------------------------------------- runts
def test_clean_toggle_and_clean_hold_pass():
    rise = [(k * 0.1e-9, min(VDD, k * 0.2)) for k in range(20)]
    hold = [(k * 0.1e-9, VDD) for k in range(20)]
    assert decision.clean(rise, VDD)
    assert decision.clean(hold, VDD)


def test_runt_fails():
    dip = [(k * 0.1e-9, VDD - (0.7 if 5 <= k <= 8 else 0.0)) for k in range(20)]
    assert not decision.clean(dip, VDD)


def test_edge_left_inside_the_band_fails():
    stuck = [(k * 0.1e-9, 0.5 * VDD) for k in range(20)]
    assert not decision.clean(stuck, VDD)


def test_empty_window_fails():
    with pytest.raises(trim.TrimError):
        decision.clean([], VDD)


# ---------------------------------------------------------------- energy
def test_energy_of_a_known_supply_current():
    # 10 uA drawn for 5 ns in every cycle is 50 fC, or 60 fJ at 1.2 V.
    times, current = [], []
    instant = 0.0
    while instant <= 4 * trim.PERIOD:
        phase = instant % trim.PERIOD
        current.append(-10e-6 if trim.FALL <= phase < trim.FALL + 5e-9 else 0.0)
        times.append(instant)
        instant += 0.1e-9
    energy = decision.energy_per_cycle(times, current, 1, 2, VDD)
    assert energy == pytest.approx(60e-15, rel=0.02)


def test_short_supply_record_fails():
    times = [k * 1e-9 for k in range(30)]
    current = [-1e-6] * 30
    with pytest.raises(trim.TrimError):
        decision.energy_per_cycle(times, current, 1, 2, VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.read_wrdata(tmp_path / "decision.fire")


# ---------------------------------------------------------------- pattern
def test_levels_straddle_dv():
    toggles, near = decision.decision_levels(15.0)
    assert toggles[0] < 15.0 < toggles[1]
    assert [level > 15.0 for level in toggles] == [False, True] * (decision.TOGGLES // 2)
    assert all(abs(level - 15.0) == pytest.approx(decision.NEAR_MV) for level in near)
