# ----------------------------------------------------------------
# flow.py  routing violations and slack of the routed controller
# ----------------------------------------------------------------
import os
import re
import sys
import tempfile
from pathlib import Path

from .power import LIBERTY_FOLDER, TOP, PowerError, check_parasitics, read_netlist, sta_report

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
NETLIST = FLOW / "controller.v"
SPEF = FLOW / "controller.spef"
ROUTE_LOG = FLOW / "logs" / "5_2_route.log"
ROUTE_REPORT = FLOW / "route_drc.rpt"
SDC = ROOT / "flow" / "controller.sdc"
SOURCES = [ROOT / "rtl" / "controller.sv", ROOT / "flow" / "config.mk", SDC, *sorted((ROOT / "flow").glob("*.tcl"))]

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class FlowError(Exception):
    """A flow figure that cannot be read, with its reason."""


# ---------------------------------------------------------------- routed result
def routed_files():
    """The routed netlist, its parasitics and the router's log and report, newer than every source."""
    files = [NETLIST, SPEF, ROUTE_LOG, ROUTE_REPORT]
    for path in files:
        if not path.is_file():
            raise FlowError(f"{path.relative_to(ROOT)} does not exist (build the flow with make build)")
    built = min(path.stat().st_mtime for path in files)
    stale = [source for source in SOURCES if source.is_file() and source.stat().st_mtime > built]
    if stale:
        names = " ".join(str(source.relative_to(ROOT)) for source in stale)
        raise FlowError(f"the routed controller is older than {names} (rebuild with make build)")
    return files


def route_violations(log_text, report_text):
    """Violations left by the detailed router: the last count in its log, which its report must list."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if listed != count:
        raise FlowError(f"the router's log counts {count} violations and its report lists {listed}")
    return count


# ---------------------------------------------------------------- timing
def liberty_for(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY_FOLDER / CORNERS[corner]
    if not liberty.is_file():
        raise FlowError(f"Liberty {liberty} does not exist")
    return liberty


def timing_script(liberty, netlist=NETLIST, spef=SPEF, sdc=SDC):
    # The SPEF is read after the constraints, since a load set after it
    # is timed wrongly until the SPEF is read again.
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {TOP}",
        "set ::clock_tree_built 1",
        f"source {{{sdc}}}",
        f"read_spef {{{spef}}}",
        "report_parasitic_annotation -report_unannotated",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        "puts \"---- check_setup\"",
        "check_setup -verbose",
        "puts \"---- end check_setup\"",
        "report_checks -path_delay max -group_path_count 3 -fields {slew cap}",
        "report_checks -path_delay min -group_path_count 3 -fields {slew cap}",
        "report_worst_slack -max",
        "report_worst_slack -min",
        "exit",
    ]) + "\n"


def parse_slack(report):
    """Worst setup and hold slack in ns from report_worst_slack."""
    slack = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (\S+)\s*$", report, re.M)
        if not match:
            raise FlowError(f"the timing report has no worst {kind} slack")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"worst {kind} slack '{match.group(1)}' is not a number") from None
        if value != value or abs(value) == float("inf"):
            raise FlowError(f"worst {kind} slack is {match.group(1)}, so no path was timed")
        slack[kind] = value
    return slack


def worst_slack(report):
    """The worse of the setup and the hold slack in ns."""
    slack = parse_slack(report)
    return min(slack["max"], slack["min"])


def check_constraints(report):
    """Fails on any warning of check_setup, such as an unclocked register or an unconstrained endpoint."""
    section = re.search(r"^---- check_setup\n(.*?)^---- end check_setup$", report, re.S | re.M)
    if not section:
        raise FlowError("the timing report has no check_setup section")
    warnings = [line for line in section.group(1).splitlines() if line.startswith("Warning")]
    if warnings:
        raise FlowError(f"the constraints leave paths untimed: {' / '.join(warnings)}")


def corner_slack(corner, folder, netlist=NETLIST, spef=SPEF, sdc=SDC):
    """Worst of setup and hold slack in ns at one Liberty corner, loaded alone."""
    script = Path(folder) / f"timing_{corner}.tcl"
    script.write_text(timing_script(liberty_for(corner), netlist, spef, sdc))
    report = sta_report(script, Path(folder) / f"timing_{corner}.log", FlowError)
    connected = {pin for members in read_netlist(netlist).pins.values() for pin in members}
    check_parasitics(report, connected)
    check_constraints(report)
    return worst_slack(report)


# ---------------------------------------------------------------- figures
def figures(folder):
    routed_files()
    found = {"route_violations": route_violations(ROUTE_LOG.read_text(), ROUTE_REPORT.read_text())}
    for corner in CORNERS:
        found[f"slack_{corner}_ns"] = corner_slack(corner, folder)
    return found


def main():
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if work and Path(work).is_dir():
            found = figures(work)
        else:
            with tempfile.TemporaryDirectory(prefix="controller_flow_") as folder:
                found = figures(folder)
    except (FlowError, PowerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {found[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
