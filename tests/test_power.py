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
CLOCK_SPEF = CASES / "clock_pins.spef"
ROUTED_NETLIST = CASES / "routed_clock.v"


def write_vcd(path, names, cycles, values):
    """A VCD under controller_cosim.dut with a 50 ns clock named clk rising at 25 ns of each cycle.

    values(name, cycle, edge) gives each other variable after the rising
    ('rise') and falling ('fall') edge of a cycle, or None to keep it."""
    symbols = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$timescale", "  1ns", "$end", "$scope module controller_cosim $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {symbols[name]} {name} $end" for name in names]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{values(name, -1, 'fall') if name != 'clk' else 0}{symbols[name]}" for name in names] + ["$end"]
    for cycle in range(cycles):
        for edge, time in (("rise", cycle * 50 + 25), ("fall", cycle * 50 + 50)):
            lines.append(f"#{time}")
            for name in names:
                value = (1 if edge == "rise" else 0) if name == "clk" else values(name, cycle, edge)
                if value is not None:
                    lines.append(f"{value}{symbols[name]}")
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_vcd(path, with_gated_clock=True, with_outputs=True):
    """Eight clock periods, the gated clock ticking in every other one and
    the data toggling at every falling edge."""
    names = ["clk", "enable", "data"] + (["gated"] if with_gated_clock else [])
    names += ["q_plain", "q_gated", "q_falling"] if with_outputs else []

    def values(name, cycle, edge):
        if cycle < 0:
            return 1 if name == "enable" else 0
        if name == "gated":
            return (1 if cycle % 2 == 0 else None) if edge == "rise" else 0
        if name == "data" and edge == "fall":
            return (cycle + 1) % 2
        if name == "q_plain" and edge == "rise":
            return cycle % 2
        if name == "q_gated" and edge == "rise" and cycle % 2 == 0:
            return cycle // 2 % 2
        if name == "q_falling" and edge == "fall":
            return (cycle + 1) % 2
        return None

    return write_vcd(path, names, 8, values)


def test_inverted_clock_is_annotated_from_its_source(tmp_path):
    terms = power.controller_power(clock_vcd(tmp_path / "clock.vcd"), 10e-9, 390e-9, "tt",
                                   netlist=CLOCK_NETLIST, spef=None)
    assert terms["signals"] == 8
    assert terms["register_outputs"] == 3
    assert terms["total"] > 0


def test_unannotated_gated_clock_fails(tmp_path):
    with pytest.raises(power.PowerError, match="behind_gate/CLK"):
        power.controller_power(clock_vcd(tmp_path / "clock.vcd", with_gated_clock=False), 10e-9, 390e-9, "tt",
                               netlist=CLOCK_NETLIST, spef=None)


def test_unannotated_register_output_fails(tmp_path):
    with pytest.raises(power.PowerError, match="register outputs without activity.*behind_gate/Q"):
        power.controller_power(clock_vcd(tmp_path / "clock.vcd", with_outputs=False), 10e-9, 390e-9, "tt",
                               netlist=CLOCK_NETLIST, spef=None)


def test_activity_report_without_its_list_fails():
    with pytest.raises(power.PowerError, match="unannotated pins"):
        power.unannotated_clock_pins("Annotated 12 pin activities.\n")


# ---------------------------------------------------------------- buffers of the routed netlist
def routed_vcd(path, with_register_output=True):
    names = ["clk", "rst_n", "data"] + (["q", "q_inverted"] if with_register_output else ["q_inverted"])

    def values(name, cycle, edge):
        if cycle < 0:
            return 1 if name == "rst_n" else 0
        if name == "data" and edge == "fall":
            return (cycle + 1) % 2
        if name == "q" and edge == "rise":
            return cycle % 2
        if name == "q_inverted" and edge == "fall":
            return (cycle + 1) % 2
        return None

    return write_vcd(path, names, 8, values)


def test_clock_tree_buffers_and_inverter_follow_the_clock(tmp_path):
    window = power.cut(power.read_vcd(routed_vcd(tmp_path / "routed.vcd")), 10e-9, 390e-9)
    power.pin_vcd(window, power.read_netlist(ROUTED_NETLIST))
    prefix = "controller_cosim.dut."
    assert window.toggles(prefix + "clk") == 15
    assert window.toggles(prefix + "clknet_1_0__leaf_clk") == 15
    assert window.toggles(prefix + "clk_b") == 15
    assert window.changes[prefix + "clknet_1_0__leaf_clk"] == window.changes[prefix + "clk"]
    assert (window.initial[prefix + "clk"], window.initial[prefix + "clk_b"]) == ("0", "1")
    assert [value for _, value in window.changes[prefix + "clk_b"][:2]] == ["0", "1"]
    assert window.toggles(prefix + "data_delayed") == window.toggles(prefix + "data") == 7
    assert window.toggles(prefix + "q_buffered") == window.toggles(prefix + "q") == 7
    assert window.initial[prefix + "net1"] == "1"


def test_routed_netlist_is_annotated_through_its_buffers(tmp_path):
    terms = power.controller_power(routed_vcd(tmp_path / "routed.vcd"), 10e-9, 390e-9, "tt",
                                   netlist=ROUTED_NETLIST, spef=None)
    assert terms["register_outputs"] == 2
    assert terms["signals"] == 11


def test_routed_register_output_missing_fails(tmp_path):
    with pytest.raises(power.PowerError, match="register outputs without activity.*rising/Q"):
        power.controller_power(routed_vcd(tmp_path / "routed.vcd", with_register_output=False), 10e-9, 390e-9,
                               "tt", netlist=ROUTED_NETLIST, spef=None)


# ---------------------------------------------------------------- parasitics
def test_wire_capacitance_from_the_spef_adds_its_switching_power(tmp_path):
    vcd = clock_vcd(tmp_path / "clock.vcd")
    bare = power.controller_power(vcd, 10e-9, 390e-9, "tt", netlist=CLOCK_NETLIST, spef=None)
    wired = power.controller_power(vcd, 10e-9, 390e-9, "tt", netlist=CLOCK_NETLIST, spef=CLOCK_SPEF)
    # 10 fF more on clk_b, 15 toggles in 380 ns at 1.2 V
    expected = 0.5 * 10e-15 * 1.2 ** 2 * 15 / 380e-9
    assert wired["switching"] - bare["switching"] == pytest.approx(expected, rel=0.05)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(power.PowerError, match="parasitics .* do not exist"):
        power.controller_power(clock_vcd(tmp_path / "clock.vcd"), 10e-9, 390e-9, "tt",
                               netlist=CLOCK_NETLIST, spef=tmp_path / "controller.spef")


def test_garbled_spef_fails(tmp_path):
    garbled = tmp_path / "controller.spef"
    garbled.write_text(CLOCK_SPEF.read_text().replace("*D_NET clk_b", "*D_NET"))
    with pytest.raises(power.PowerError, match="sta failed.*syntax error"):
        power.controller_power(clock_vcd(tmp_path / "clock.vcd"), 10e-9, 390e-9, "tt",
                               netlist=CLOCK_NETLIST, spef=garbled)


def test_spef_without_a_connected_net_fails(tmp_path):
    partial = tmp_path / "controller.spef"
    text = CLOCK_SPEF.read_text()
    start = text.index("*D_NET clk_b")
    partial.write_text(text[:start] + text[text.index("*END", start) + len("*END"):])
    with pytest.raises(power.PowerError, match="clock_inverter/Y"):
        power.controller_power(clock_vcd(tmp_path / "clock.vcd"), 10e-9, 390e-9, "tt",
                               netlist=CLOCK_NETLIST, spef=partial)


def test_open_driver_without_parasitics_passes_and_garbled_count_fails():
    report = "Found 2 unannotated drivers.\n clkload0/X\n clock_inverter/Y\nFound 0 partially unannotated drivers.\n"
    power.check_parasitics(report, {"clock_inverter/A"})
    with pytest.raises(power.PowerError, match="clock_inverter/Y"):
        power.check_parasitics(report, {"clock_inverter/Y"})
    with pytest.raises(power.PowerError, match="does not match its count"):
        power.check_parasitics(report.replace("Found 2", "Found 3"), set())
    with pytest.raises(power.PowerError, match="no parasitic annotation summary"):
        power.check_parasitics("Annotated 12 pin activities.\n", set())


def test_driver_with_loads_left_out_of_the_spef_fails():
    report = ("Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n"
              " clock_inverter/Y\n  falling/CLK\n")
    with pytest.raises(power.PowerError, match="loads the SPEF leaves out: clock_inverter/Y"):
        power.check_parasitics(report, {"clock_inverter/Y"})


def test_bus_port_bits_are_ports(tmp_path):
    netlist = tmp_path / "controller.v"
    netlist.write_text("module controller (clk,\n    mode);\n input clk;\n input [2:0] mode;\n\n"
                       " sg13g2_buf_1 input1 (.A(mode[2]),\n    .X(net1));\nendmodule\n")
    cells = power.read_netlist(netlist)
    assert {"clk", "mode[0]", "mode[1]", "mode[2]"} <= cells.ports
    assert "mode[3]" not in cells.ports
    assert cells.followers["net1"] == ("mode[2]", False)
