# ----------------------------------------------------------------
# test_model.py  model fit helpers and the model's matrix equations
# ----------------------------------------------------------------
import shutil

import pytest

from tools import model

CAPACITANCE = """* capacitors
.param c_decap  = 1n
.param c_output = 300p
.param c_fly    = 100p
"""

MATRIX = """.subckt switch_matrix VIN VOUT VSS PA PB OFFA OFFB
XC1A   T1    B1    cap_cmim w=129.1u l=129.1u
XBP1A  B1    VSS   cparasitic c=116.7f
XBP1B  B1    VSS   cparasitic c=116.7f
XBP2A  B2    VSS   cparasitic c=50f
.ends switch_matrix
.subckt other A B
XBP9   B1    VSS   cparasitic c=1p
.ends other
"""


# ---------------------------------------------------------------- log figures
def test_figures_keep_the_last_value_of_each_name():
    text = "vout_open_v = 0.601\nnoise line\nenergy_pj = 2.9\nenergy_pj = 3.1\nvc10  =  5.9e-01 at= 3e-7\n"
    assert model.figures_from(text) == {"vout_open_v": 0.601, "energy_pj": 3.1}


def test_missing_or_garbled_figure_fails():
    found = model.figures_from("energy_pj = nan\nclocked_pj = 0.09\n")
    with pytest.raises(model.ModelError, match="energy_pj"):
        model.require(found, ("clocked_pj", "energy_pj"), "the matrix runs")
    with pytest.raises(model.ModelError, match="rout"):
        model.require(found, ("rout",), "the matrix runs")
    assert model.require(found, ("clocked_pj",), "the matrix runs") == [0.09]


# ---------------------------------------------------------------- capacitors
def test_capacitances_from_the_deck(tmp_path):
    deck = tmp_path / "capacitance.sp"
    deck.write_text(CAPACITANCE)
    values = model.capacitances(deck)
    assert values["c_decap"] == pytest.approx(1e-9)
    assert values["c_output"] == pytest.approx(300e-12)
    assert values["c_fly"] == pytest.approx(100e-12)


def test_capacitance_deck_without_a_value_fails(tmp_path):
    deck = tmp_path / "capacitance.sp"
    deck.write_text(CAPACITANCE.replace(".param c_fly    = 100p\n", ""))
    with pytest.raises(model.ModelError, match="c_fly"):
        model.capacitances(deck)
    with pytest.raises(model.ModelError, match="no capacitance deck"):
        model.capacitances(tmp_path / "missing.sp")


def test_plate_capacitance_sums_one_plate_of_the_matrix_only():
    assert model.plate_capacitance(MATRIX, "B1") == pytest.approx(233.4e-15)
    assert model.plate_capacitance(MATRIX, "B2") == pytest.approx(50e-15)


def test_plate_capacitance_needs_the_matrix_and_an_estimate():
    with pytest.raises(model.ModelError, match="no switch_matrix"):
        model.plate_capacitance(".subckt other A B\n.ends other\n")
    with pytest.raises(model.ModelError, match="no bottom-plate"):
        model.plate_capacitance(MATRIX.replace("cparasitic", "cap_cmim"))


# ---------------------------------------------------------------- fits
def test_line_fit_recovers_offset_and_slope():
    offset, slope = model.line_fit([(0.4, 0.7 + 0.9 * 0.4), (0.5, 0.7 + 0.9 * 0.5), (0.6, 0.7 + 0.9 * 0.6)])
    assert offset == pytest.approx(0.7)
    assert slope == pytest.approx(0.9)
    falling = model.line_fit([(0.4, 1.0), (0.6, 0.8)])
    assert falling[1] == pytest.approx(-1.0)


def test_line_fit_needs_two_distinct_points():
    with pytest.raises(model.ModelError):
        model.line_fit([(0.5, 1.0)])
    with pytest.raises(model.ModelError):
        model.line_fit([(0.5, 1.0), (0.5, 1.2)])


def test_bisect_finds_the_crossing_and_clamps_outside():
    assert model.bisect(lambda x: 55.0 + 0.2 * x, 61.0, 0.0, 200.0) == pytest.approx(30.0, abs=1e-6)
    assert model.bisect(lambda x: 55.0 + 0.2 * x, 50.0, 0.0, 200.0) == 0.0
    assert model.bisect(lambda x: 55.0 + 0.2 * x, 500.0, 0.0, 200.0) == 200.0


def test_controller_terms_from_two_windows_in_either_order():
    per_cycle, per_period = 0.24e-12, 0.48e-12
    light = (per_cycle * 256 + per_period * 8, 256, 8)
    heavy = (per_cycle * 66 + per_period * 44, 66, 44)
    for windows in ((light, heavy), (heavy, light)):
        cycle, period = model.controller_terms(windows)
        assert cycle == pytest.approx(per_cycle)
        assert period == pytest.approx(per_period)


def test_controller_terms_need_two_different_densities():
    with pytest.raises(model.ModelError, match="same share"):
        model.controller_terms(((1e-11, 100, 10), (2e-11, 200, 20)))


def test_points_error_is_absolute_in_either_order():
    assert model.points_error(60.07, 59.08) == pytest.approx(0.99)
    assert model.points_error(59.08, 60.07) == pytest.approx(0.99)


def test_garbled_mirror_sweep_fails(tmp_path):
    sweep = tmp_path / "mirror_0.txt"
    sweep.write_text(" 4.0e-01 1.2e-05\n 4.1e-01 bad\n")
    with pytest.raises(model.ModelError):
        model.read_mirror(sweep)
    sweep.write_text(" 4.0e-01 1.2e-05\n 4.1e-01 1.3e-05\n 4.2e-01 1.4e-05\n")
    assert model.read_mirror(sweep)[2] == pytest.approx((0.42, 1.4e-05))


# ---------------------------------------------------------------- model equations
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


@needs_icarus
def test_model_matrix_slow_switching_limit(tmp_path, monkeypatch):
    """With ideal switches, no plates and no returned charge, each swap closes 4 C / (C_node + 2 C) of the deficit.

    Between swaps the load drains C_node + 2 C for half a period, so the mean
    deficit is (T/2) / (C_node + 2 C) x (1 + k) / (2 (1 - k)) per ampere, with
    k = 1 - 4 C / (C_node + 2 C): 54.17 Ohm for 100 pF fly capacitors and 1.3 nF."""
    monkeypatch.setattr(model, "MATRIX_SETTLE", 30)
    runner = model.Runner(tmp_path)
    base = {"C_FLY": 100e-12, "C_OUTPUT": 300e-12, "C_DECAP": 1e-9, "C_PLATE": 0.0, "DELAY_NS": 9.0,
            "R_LOOP": 0.0, "Q_RETURN": 0.0, "E_DRIVE": 0.0}
    k = 1 - 4 * 100e-12 / 1.5e-9
    expected = 25e-9 / 1.5e-9 * (1 + k) / (2 * (1 - k))
    found = model.matrix_parameters(runner, base, 1.2, 0.6 - expected * 200e-6, 200e-6, "slow_limit")
    assert (0.6 - found["vout_mean_v"]) / 200e-6 == pytest.approx(expected, rel=0.002)


@needs_icarus
def test_model_matrix_resistance_plate_and_drive_terms(tmp_path):
    runner = model.Runner(tmp_path)
    base = {"C_FLY": 100e-12, "C_OUTPUT": 300e-12, "C_DECAP": 1e-9, "C_PLATE": 0.0, "DELAY_NS": 9.0,
            "R_LOOP": 0.0, "Q_RETURN": 0.0, "E_DRIVE": 0.0}
    ideal = model.matrix_parameters(runner, base, 1.2, 0.6, 0.0, "ideal")
    assert ideal["vout_mean_v"] == pytest.approx(0.6, abs=1e-6)
    assert ideal["energy_pj"] == pytest.approx(0.0, abs=1e-4)

    slow = model.matrix_parameters(runner, dict(base, R_LOOP=200.0), 1.2, 0.486 * 1.2, 200e-6, "slow")
    fast = model.matrix_parameters(runner, base, 1.2, 0.486 * 1.2, 200e-6, "fast")
    assert slow["vout_mean_v"] < fast["vout_mean_v"] - 2e-3

    driven = model.matrix_parameters(runner, dict(base, E_DRIVE=2e-12), 1.2, 0.6, 0.0, "driven")
    assert driven["energy_pj"] == pytest.approx(2.0, abs=1e-3)

    # Each period two plates of 0.5 pF take 0.3 pC each from VOUT, which the
    # 2:1 stage replaces from VIN at half the charge, 0.36 pJ in all.
    plated = model.matrix_parameters(runner, dict(base, C_PLATE=0.5e-12), 1.2, 0.6, 0.0, "plated")
    assert plated["energy_pj"] == pytest.approx(0.36, rel=0.05)
    assert plated["vout_mean_v"] < 0.6


# ---------------------------------------------------------------- compared window
def square_record(update_times, burst_times, stop=3e-6, step=1e-9):
    import numpy

    time = numpy.arange(0.0, stop, step)
    update = numpy.zeros_like(time)
    en = numpy.zeros_like(time)
    for instant in update_times:
        update[(time >= instant) & (time < instant + 25e-9)] = 1.2
    for instant in burst_times:
        en[(time >= instant) & (time < instant + 50e-9)] = 1.2
    return {"time": time, "vin": numpy.full_like(time, 1.2), "update": update, "en": en}


def test_compared_window_stops_at_the_update_that_closes_the_bursts():
    data = square_record([0.05e-6, 0.55e-6, 1.05e-6, 1.55e-6, 2.05e-6], [0.45e-6, 0.95e-6, 1.45e-6, 1.95e-6])
    start, stop, bursts = model.compared_window(data, 0.3e-6, 2)
    assert start == pytest.approx(0.55e-6, abs=2e-9)
    assert stop == pytest.approx(1.55e-6, abs=2e-9)
    assert bursts == 2


def test_compared_window_in_a_short_run_fails():
    data = square_record([0.05e-6, 0.55e-6, 1.05e-6], [0.45e-6, 0.95e-6])
    with pytest.raises(model.record.RecordError, match="too short"):
        model.compared_window(data, 0.3e-6, 2)
