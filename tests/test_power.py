# ----------------------------------------------------------------
# test_power.py  VCD window, report parser and input checks
# ----------------------------------------------------------------
from pathlib import Path

import pytest

from tools import power

CASES = Path(__file__).parent / "cases"
WINDOW_VCD = CASES / "controller_window.vcd"
REPORT = CASES / "controller_sta_report.txt"
CLOCK = "controller_cosim.dut.clk"
LOW_BIT = "controller_cosim.dut.count[0]"
HIGH_BIT = "controller_cosim.dut.count[1]"


# ---------------------------------------------------------------- VCD window
def test_window_keeps_values_at_start_and_drops_the_stop_edge():
    window = power.cut(power.read_vcd(WINDOW_VCD), 20e-9, 60e-9)
    assert (window.initial[CLOCK], window.initial[LOW_BIT], window.initial[HIGH_BIT]) == ("0", "1", "0")
    assert window.toggles(CLOCK) == 3
    assert window.toggles(LOW_BIT) == 1
    assert window.toggles(HIGH_BIT) == 1


def test_window_shifted_by_half_a_period():
    window = power.cut(power.read_vcd(WINDOW_VCD), 25e-9, 65e-9)
    assert window.initial[CLOCK] == "0"
    assert window.toggles(CLOCK) == 4
    assert window.toggles(LOW_BIT) == 2
    assert window.toggles(HIGH_BIT) == 1


def test_swapped_or_empty_window_fails():
    dump = power.read_vcd(WINDOW_VCD)
    with pytest.raises(power.PowerError, match="empty window"):
        power.cut(dump, 60e-9, 20e-9)
    with pytest.raises(power.PowerError, match="empty window"):
        power.cut(dump, 40e-9, 40e-9)


def test_window_outside_the_record_fails():
    with pytest.raises(power.PowerError, match="after the last VCD time"):
        power.cut(power.read_vcd(WINDOW_VCD), 20e-9, 1e-6)


# ---------------------------------------------------------------- report parser
def test_report_total_and_terms():
    terms = power.parse_report(REPORT.read_text())
    assert terms["total"] == pytest.approx(7.807387e-06)
    assert terms["leakage"] == pytest.approx(1.292924e-08)
    assert terms["internal"] + terms["switching"] + terms["leakage"] == pytest.approx(terms["total"], rel=1e-3)


def test_report_without_total_fails():
    text = "\n".join(line for line in REPORT.read_text().splitlines() if not line.startswith("Total"))
    with pytest.raises(power.PowerError, match="no total power"):
        power.parse_report(text)


def test_report_with_garbled_total_fails():
    text = REPORT.read_text().replace("7.807387e-06", "7.8O7387e-06")
    with pytest.raises(power.PowerError, match="no total power"):
        power.parse_report(text)
    text = REPORT.read_text().replace("7.807387e-06", "1.561477e-05")
    with pytest.raises(power.PowerError, match="no total power"):
        power.parse_report(text)


# ---------------------------------------------------------------- missing and garbled inputs
def test_missing_vcd_fails(tmp_path):
    with pytest.raises(power.PowerError, match="does not exist"):
        power.controller_energy(tmp_path / "controller.vcd", 0.0, 1e-6, "tt")


def test_vcd_without_header_fails(tmp_path):
    garbled = tmp_path / "controller.vcd"
    garbled.write_text("#0\n0!\n#10\n1!\n")
    with pytest.raises(power.PowerError, match="no VCD header"):
        power.read_vcd(garbled)


def test_vcd_with_a_bad_token_fails(tmp_path):
    garbled = tmp_path / "controller.vcd"
    garbled.write_text(WINDOW_VCD.read_text().replace("#30\n", "#30\nq!\n"))
    with pytest.raises(power.PowerError, match="unexpected VCD token"):
        power.read_vcd(garbled)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(power.PowerError, match="netlist"):
        power.read_netlist(tmp_path / "controller.syn.v")


def test_unknown_corner_fails():
    with pytest.raises(power.PowerError, match="corner 'nokit'"):
        power.liberty_for("nokit")


# ---------------------------------------------------------------- clock pin annotation
CLOCK_NETLIST = CASES / "clock_pins.v"


def clock_vcd(path, with_gated_clock=True):
    """Eight 50 ns clock periods, the gated clock ticking in every other one."""
    names = ["clk", "enable", "data"] + (["gated"] if with_gated_clock else [])
    symbols = dict(zip(names, "!\"#$"))
    lines = ["$timescale", "  1ns", "$end", "$scope module controller_cosim $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {symbols[name]} {name} $end" for name in names]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{1 if name == 'enable' else 0}{symbols[name]}" for name in names] + ["$end"]
    for cycle in range(8):
        rise = [f"#{cycle * 50 + 25}", f"1{symbols['clk']}"]
        if with_gated_clock and cycle % 2 == 0:
            rise.append(f"1{symbols['gated']}")
        fall = [f"#{cycle * 50 + 50}", f"0{symbols['clk']}", f"{cycle % 2}{symbols['data']}"]
        if with_gated_clock:
            fall.append(f"0{symbols['gated']}")
        lines += rise + fall
    path.write_text("\n".join(lines) + "\n")
    return path


def test_inverted_clock_is_annotated_from_its_source(tmp_path):
    terms = power.controller_power(clock_vcd(tmp_path / "clock.vcd"), 10e-9, 390e-9, "tt",
                                   netlist=CLOCK_NETLIST)
    assert terms["signals"] == 5
    assert terms["total"] > 0


def test_unannotated_gated_clock_fails(tmp_path):
    with pytest.raises(power.PowerError, match="behind_gate/CLK"):
        power.controller_power(clock_vcd(tmp_path / "clock.vcd", with_gated_clock=False), 10e-9, 390e-9, "tt",
                               netlist=CLOCK_NETLIST)


def test_activity_report_without_its_list_fails():
    with pytest.raises(power.PowerError, match="unannotated pins"):
        power.unannotated_clock_pins("Annotated 12 pin activities.\n")
