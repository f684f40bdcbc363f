# ----------------------------------------------------------------
# test_observe.py  observe-mode figures of a converter run
# ----------------------------------------------------------------
import numpy
import pytest

from tools import observe, record
from tests.test_record import PERIOD, synthetic

ENTRY_CYCLE = 50


def observed(now_offset=0.002, past_offset=-0.001, entry_cycle=ENTRY_CYCLE):
    """A synthetic run entering observe mode, pads offset from their held nodes."""
    data = synthetic(cycles=200)
    time = data["time"]
    data["obssel"] = numpy.where(time >= entry_cycle * PERIOD, 1.2, 0.0)
    data["vnow"] = data["vout"].copy()
    data["vpast"] = numpy.full_like(time, 0.595)
    data["padnow"] = data["vnow"] + now_offset
    data["padpast"] = data["vpast"] + past_offset
    # Before entry the pads are far off, and in the tracking half of each
    # cycle the V_NOW pad lags, which the sampling instants must not see.
    before = time < entry_cycle * PERIOD
    data["padnow"][before] = data["padpast"][before] = 0.0
    tracking = (time % PERIOD) < 0.4 * PERIOD
    data["padnow"][tracking] -= 0.05
    return data


def write(path, data):
    rows = numpy.column_stack([data[name] for name in observe.COLUMNS])
    path.write_text(" ".join(observe.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def spike(data, pad, cycle, volts):
    """Offset a pad around the falling clock edge of one cycle."""
    time = data["time"]
    near = numpy.abs(time - (cycle + 0.5) * PERIOD) < 2e-9
    data[pad][near] += volts


def test_known_run(tmp_path):
    data = observed()
    write(tmp_path / "observe.dat", data)
    found = observe.figures(record.read(tmp_path / "observe.dat", observe.COLUMNS))
    assert found["entry_us"] == pytest.approx(ENTRY_CYCLE * PERIOD * 1e6, abs=1e-3)
    assert found["vout_ratio"] == pytest.approx(0.58 / 1.2, abs=2e-4)
    assert found["window_bursts"] == 14
    assert found["fired_bursts"] == 14
    assert found["pad_now_error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["pad_past_error_mv"] == pytest.approx(1.0, abs=1e-3)
    assert found["pad_error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["pad_difference_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["load_ua"] == pytest.approx(50.0, rel=1e-6)
    assert found["load_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_common_offset_leaves_the_difference():
    found = observe.figures(observed(now_offset=0.012, past_offset=0.010))
    assert found["pad_error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert found["pad_difference_error_mv"] == pytest.approx(2.0, abs=1e-3)


def test_pads_settling_after_entry_are_left_out():
    data = observed()
    settle_cycles = observe.PAD_SETTLE_SECONDS / PERIOD
    spike(data, "padnow", ENTRY_CYCLE + settle_cycles - 2, 0.2)
    assert observe.figures(data)["pad_now_error_mv"] == pytest.approx(2.0, abs=1e-3)
    spike(data, "padnow", ENTRY_CYCLE + settle_cycles + 2, 0.2)
    assert observe.figures(data)["pad_now_error_mv"] == pytest.approx(202.0, abs=1e-3)


@pytest.mark.parametrize("pad, other", [("padnow", "pad_past_error_mv"), ("padpast", "pad_now_error_mv")])
def test_worst_pad_in_both_orders(pad, other):
    data = observed(now_offset=0.001, past_offset=0.001)
    spike(data, pad, 120, -0.006)
    found = observe.figures(data)
    assert found["pad_error_mv"] == pytest.approx(5.0, abs=1e-3)
    assert found[other] == pytest.approx(1.0, abs=1e-3)


def test_errors_before_entry_are_left_out():
    data = observed()
    spike(data, "padpast", ENTRY_CYCLE - 5, 0.3)
    assert observe.figures(data)["pad_past_error_mv"] == pytest.approx(1.0, abs=1e-3)


def test_output_counts_only_observe_mode():
    data = observed()
    data["vout"][data["time"] < ENTRY_CYCLE * PERIOD] = 0.3
    assert observe.figures(data)["vout_ratio"] == pytest.approx(0.58 / 1.2, abs=2e-4)


def test_no_entry_fails():
    with pytest.raises(record.RecordError, match="OBSSEL"):
        observe.figures(observed(entry_cycle=300))


def test_loop_stopped_in_observe_mode_fails():
    data = observed()
    late = data["time"] > 60 * PERIOD
    data["en"][late] = data["fire"][late] = data["update"][late] = 0.0
    with pytest.raises(record.RecordError, match="updates|bursts"):
        observe.figures(data)


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no record"):
        record.read(tmp_path / "observe.dat", observe.COLUMNS)


def test_converter_record_is_refused(tmp_path):
    data = observed()
    path = tmp_path / "observe.dat"
    rows = numpy.column_stack([data[name] for name in record.COLUMNS])
    path.write_text(" ".join(record.COLUMNS) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    with pytest.raises(record.RecordError, match="header"):
        record.read(path, observe.COLUMNS)
