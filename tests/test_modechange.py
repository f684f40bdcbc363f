# ----------------------------------------------------------------
# test_modechange.py  update latency after trim mode
# ----------------------------------------------------------------
import numpy
import pytest

from tools import modechange, record
from tests.test_record import synthetic, write

PERIOD = modechange.PERIOD_SECONDS


def trim_then_normal(exit_cycle, hold_cycle):
    data = synthetic(cycles=80)
    time = data["time"]
    data["trimsel"] = numpy.where(time < exit_cycle * PERIOD, 1.2, 0.0)
    data["update"] = numpy.where(time < hold_cycle * PERIOD, 1.2, 0.0)
    data["update"][time > 60 * PERIOD] = 0.0
    return data


def test_update_found_by_its_falling_edge(tmp_path):
    write(tmp_path / "converter.dat", trim_then_normal(exit_cycle=27.1, hold_cycle=27.6))
    found = modechange.figures(tmp_path)
    assert found["exit_cycles"] == pytest.approx(27.1 - 20.2, abs=0.01)
    assert found["update_cycles"] == pytest.approx(27.6 - 20.2, abs=0.01)


def test_no_exit_from_trim_fails(tmp_path):
    data = trim_then_normal(exit_cycle=90, hold_cycle=90)
    write(tmp_path / "converter.dat", data)
    with pytest.raises(record.RecordError, match="TRIMSEL"):
        modechange.figures(tmp_path)
