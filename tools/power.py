# ----------------------------------------------------------------
# power.py  controller energy from OpenSTA and a run's VCD
# ----------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "flow" / "controller.v"
SPEF = ROOT / "build" / "flow" / "controller.spef"
TOP = "controller"
DUT_SCOPE = ("controller_cosim", "dut")
CLOCK_PERIOD_NS = 50.0
CLOCK_PINS = ("CLK", "GCLK")
REGISTER_OUTPUT_PINS = ("Q", "Q_N")
STA_TIMEOUT_SECONDS = 300

# Single-input cells whose output net repeats or inverts the input net:
# cell pattern, input pin, output pin, inverting
FOLLOWER_CELLS = (
    (r"sg13g2_inv_\d+",          "A", "Y", True),
    (r"sg13g2_buf_\d+",          "A", "X", False),
    (r"sg13g2_dlygate4sd\d_\d+", "A", "X", False),
)
REGISTER_CELL = r"sg13g2_(dfr\w*|sdf\w*|dll\w*|dlh\w*)_\d+"

LIBERTY_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {
    "tt":      "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss_cold": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff_hot":  "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The fast Liberty is characterised at -40 C, the ff_hot corner runs at
# 70 C. Its leakage is multiplied by 22, the supply current ratio of an
# inverter pair, a NAND2, a DFF and a clock gate of the kit's netlists in
# ngspice at ff and 1.32 V, 70 C against -40 C. The slow Liberty at 125 C
# overstates ss_cold leakage, and is kept as it is.
LEAKAGE_SCALE = {
    "tt":      1.0,
    "ss_cold": 1.0,
    "ff_hot":  22.0,
}

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class PowerError(Exception):
    """A controller energy that cannot be computed, with its reason."""


# ---------------------------------------------------------------- VCD reading
@dataclass
class Variable:
    scope: tuple
    name: str
    width: int
    code: str
    msb: int
    lsb: int

    def bit_names(self):
        """Net name of each character of a value, most significant first."""
        path = ".".join(self.scope + (self.name,))
        if self.width == 1 and self.msb == self.lsb == -1:
            return [path]
        step = -1 if self.msb >= self.lsb else 1
        return [f"{path}[{self.msb + step * index}]" for index in range(self.width)]


@dataclass
class Dump:
    header: str
    unit: float
    variables: list
    changes: dict = field(default_factory=dict)
    first_time: int = None
    last_time: int = None


def _parse_timescale(text):
    match = re.fullmatch(r"\s*(1|10|100)\s*([munpf]?s)\s*", text)
    if not match:
        raise PowerError(f"VCD timescale '{text.strip()}' is not understood")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def read_vcd(path):
    """Header, variables and every value change of a VCD file."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"VCD file {path} does not exist")
    text = path.read_text(errors="replace")
    marker = re.search(r"\$enddefinitions\s+\$end", text)
    if not marker:
        raise PowerError(f"{path} has no VCD header ($enddefinitions missing)")
    header, body = text[:marker.end()], text[marker.end():]

    timescale = re.search(r"\$timescale(.*?)\$end", header, re.S)
    if not timescale:
        raise PowerError(f"{path} has no $timescale")
    unit = _parse_timescale(timescale.group(1))

    variables = []
    scope = []
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, words = token.group(1), token.group(2).split()
        if kind == "scope":
            scope.append(words[1])
        elif kind == "upscope":
            scope.pop()
        else:
            width, code, name = int(words[1]), words[2], words[3]
            msb = lsb = -1
            if len(words) > 4:
                bits = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", words[4])
                if bits:
                    msb = int(bits.group(1))
                    lsb = int(bits.group(2) or bits.group(1))
            variables.append(Variable(tuple(scope), name, width, code, msb, lsb))
    if not variables:
        raise PowerError(f"{path} declares no variables")

    dump = Dump(header, unit, variables)
    changes = {variable.code: [] for variable in variables}
    time = None
    tokens = iter(body.split())
    for token in tokens:
        if token.startswith("#"):
            try:
                time = int(token[1:])
            except ValueError:
                raise PowerError(f"{path}: bad time stamp '{token}'") from None
            if dump.last_time is None:
                dump.first_time = time
            dump.last_time = time
        elif token.startswith("$"):
            if token == "$comment":
                for word in tokens:
                    if word == "$end":
                        break
        elif token[0] in "bBrR":
            code = next(tokens, None)
            if code is None:
                raise PowerError(f"{path}: truncated value change '{token}'")
            if code in changes:
                changes[code].append((time or 0, token[1:].lower()))
        elif token[0] in "01xXzZ":
            if token[1:] in changes:
                changes[token[1:]].append((time or 0, token[0].lower()))
        else:
            raise PowerError(f"{path}: unexpected VCD token '{token}'")
    if time is None:
        raise PowerError(f"{path} holds no value changes")
    dump.changes = changes
    return dump


def _expand(value, width):
    """A vector value padded on the left to its declared width."""
    if len(value) >= width:
        return value[-width:]
    pad = value[0] if value[0] in "xz" else "0"
    return pad * (width - len(value)) + value


# ---------------------------------------------------------------- window
@dataclass
class Window:
    """Per-bit signals of a VCD between two times, in the file's ticks."""
    unit: float
    start: int
    stop: int
    initial: dict
    changes: dict

    def toggles(self, name):
        """0/1 transitions of one bit inside the window."""
        count = 0
        previous = self.initial[name]
        for _, value in self.changes[name]:
            if value != previous and value in "01" and previous in "01":
                count += 1
            previous = value
        return count


def cut(dump, t_start, t_stop):
    """The window [t_start, t_stop) in seconds: values at t_start, then every change before t_stop."""
    if not t_stop > t_start:
        raise PowerError(f"empty window: stop {t_stop:g} s is not after start {t_start:g} s")
    start = round(t_start / dump.unit)
    stop = round(t_stop / dump.unit)
    if start < dump.first_time:
        raise PowerError(f"window start {t_start:g} s is before the first VCD time {dump.first_time * dump.unit:g} s")
    # Nothing changes after the last clock edge, so the record ends up to
    # one period after its last time stamp.
    if stop > dump.last_time + round(CLOCK_PERIOD_NS * 1e-9 / dump.unit):
        raise PowerError(f"window stop {t_stop:g} s is after the last VCD time {dump.last_time * dump.unit:g} s")

    initial, changes = {}, {}
    for variable in dump.variables:
        names = variable.bit_names()
        current = ["x"] * len(names)
        inside = [[] for _ in names]
        for time, value in dump.changes[variable.code]:
            if time >= stop:
                break
            bits = _expand(value, len(names))
            for index, bit in enumerate(bits):
                if time <= start:
                    current[index] = bit
                elif bit != (inside[index][-1][1] if inside[index] else current[index]):
                    inside[index].append((time, bit))
        for index, name in enumerate(names):
            if name not in initial:
                initial[name] = current[index]
                changes[name] = inside[index]
    return Window(dump.unit, start, stop, initial, changes)


# ---------------------------------------------------------------- netlist
@dataclass
class Netlist:
    ports: set
    pins: dict
    followers: dict
    register_outputs: set


def _net_name(text):
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def _port_bits(body, ports):
    """Port names with each bit of a bus port named as in the VCD."""
    bits = set(ports)
    for msb, lsb, names in re.findall(r"^\s*(?:input|output|inout)\s*\[(\d+):(\d+)\]\s*([^;]+);", body, re.M):
        low, high = sorted((int(msb), int(lsb)))
        for name in names.split(","):
            name = _net_name(name)
            if name in ports:
                bits.update(f"{name}[{index}]" for index in range(low, high + 1))
    return bits


def read_netlist(path, top=TOP):
    """Ports, the instance pins on every net, the buffer and inverter outputs
    (output net to input net and sense) and the register output pins of a
    flat netlist from Yosys or OpenROAD."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"netlist {path} does not exist (build it with make build first)")
    text = path.read_text()
    module = re.search(rf"module\s+{top}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not module:
        raise PowerError(f"netlist {path} has no module {top}")
    body = module.group(2)
    ports = _port_bits(body, {_net_name(port) for port in module.group(1).split(",")})

    alias = {}
    for left, right in re.findall(r"assign\s+(\\\S+\s|[\w\[\]\.$]+)\s*=\s*(\\\S+\s|[\w\[\]\.$]+)\s*;", body):
        alias[_net_name(left)] = _net_name(right)

    pins = {}
    followers = {}
    register_outputs = set()
    for cell, instance, connections in re.findall(r"^\s*(\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", body, re.S | re.M):
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        instance = _net_name(instance)
        wiring = {pin: _net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^\s()]+)\s*\)", connections)}
        for pin, net in wiring.items():
            pins.setdefault(net, []).append(f"{instance}/{pin}")
        for pattern, source, output, inverting in FOLLOWER_CELLS:
            if re.fullmatch(pattern, cell) and {source, output} <= wiring.keys():
                followers[wiring[output]] = (wiring[source], inverting)
        if re.fullmatch(REGISTER_CELL, cell):
            register_outputs.update(f"{instance}/{pin}" for pin in REGISTER_OUTPUT_PINS if pin in wiring)
    for left, right in alias.items():
        pins.setdefault(right, []).extend(pins.pop(left, []))
        pins.setdefault(left, pins[right])
    if not pins:
        raise PowerError(f"netlist {path} has no cell instances")
    followers = {alias.get(output, output): (alias.get(source, source), inverting)
                 for output, (source, inverting) in followers.items()}
    return Netlist(ports, pins, followers, register_outputs)


# ---------------------------------------------------------------- VCD writing
def follow(window, name, follower_name, inverting):
    """Adds to the window a copy of one of its bits, or its complement."""
    flip = {"0": "1", "1": "0"} if inverting else {}
    window.initial[follower_name] = flip.get(window.initial[name], window.initial[name])
    window.changes[follower_name] = [(time, flip.get(value, value)) for time, value in window.changes[name]]


def pin_vcd(window, netlist, scope=DUT_SCOPE, top=TOP):
    """The window as a VCD whose variables are the netlist's ports and instance pins.

    The output of a buffer or inverter whose input is known is written as a
    copy or the complement of that input, stage after stage, so that the
    clock pins behind the clock tree, the port buffers and the inverters of
    negative-edge registers carry the run's own activity. Cell delays are
    left out, which keeps every toggle count."""
    prefix = ".".join(scope) + "."
    pending = dict(netlist.followers)
    while pending:
        ready = {output: entry for output, entry in pending.items()
                 if prefix + entry[0] in window.initial or prefix + output in window.initial}
        if not ready:
            break
        for output, (source, inverting) in ready.items():
            del pending[output]
            if prefix + output not in window.initial:
                follow(window, prefix + source, prefix + output, inverting)
    signals = []
    for name in window.initial:
        if not name.startswith(prefix):
            continue
        net = name[len(prefix):]
        targets = []
        if net in netlist.ports:
            targets.append(("", net))
        targets += [tuple(pin.split("/", 1)) for pin in netlist.pins.get(net, [])]
        if targets:
            signals.append((name, targets))
    if not signals:
        raise PowerError(f"no VCD variable under scope {'/'.join(scope)} matches a net of the netlist")

    def code(number):
        letters = ""
        number += 1
        while number:
            number, digit = divmod(number - 1, 94)
            letters += chr(33 + digit)
        return letters

    by_instance = {}
    codes = {}
    for number, (name, targets) in enumerate(signals):
        codes[name] = code(number)
        for instance, pin in targets:
            by_instance.setdefault(instance, []).append((pin, codes[name]))

    unit_ps = window.unit / 1e-12
    lines = ["$timescale", f"  {round(unit_ps)}ps" if unit_ps >= 1 else f"  {round(window.unit / 1e-15)}fs", "$end",
             f"$scope module {top} $end"]
    for pin, symbol in by_instance.pop("", []):
        lines.append(f"$var wire 1 {symbol} {pin} $end")
    for instance, members in sorted(by_instance.items()):
        lines.append(f"$scope module {instance} $end")
        lines += [f"$var wire 1 {symbol} {pin} $end" for pin, symbol in members]
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$enddefinitions $end", f"#{window.start}", "$dumpvars"]
    lines += [f"{window.initial[name]}{codes[name]}" for name, _ in signals]
    lines.append("$end")

    events = sorted((time, codes[name], value) for name, _ in signals for time, value in window.changes[name])
    current = None
    for time, symbol, value in events:
        if time != current:
            lines.append(f"#{time}")
            current = time
        lines.append(f"{value}{symbol}")
    lines.append(f"#{window.stop}")
    return "\n".join(lines) + "\n", len(signals)


# ---------------------------------------------------------------- OpenSTA
def parse_report(text):
    """Internal, switching, leakage and total power in W from report_power."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["Total"] and len(words) >= 5:
            try:
                internal, switching, leakage, total = (float(word) for word in words[1:5])
            except ValueError:
                break
            if total < 0 or abs(internal + switching + leakage - total) > 0.02 * max(total, 1e-18):
                break
            return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    raise PowerError("no total power found in the OpenSTA report")


def liberty_for(corner):
    if corner not in LIBERTY:
        raise PowerError(f"corner '{corner}' has no Liberty (known: {', '.join(LIBERTY)})")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY_FOLDER / LIBERTY[corner]
    if not liberty.is_file():
        raise PowerError(f"Liberty {liberty} does not exist")
    return liberty


def sta_report(script, log, error):
    """Output of OpenSTA on a script, kept in log; error is raised on any failure."""
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                capture_output=True, text=True, timeout=STA_TIMEOUT_SECONDS)
    except FileNotFoundError:
        raise error("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"sta did not finish within {STA_TIMEOUT_SECONDS} s") from None
    report = result.stdout + result.stderr
    Path(log).write_text(report)
    if result.returncode != 0 or re.search(r"^Error", report, re.M):
        raise error(f"sta failed on {Path(script).name} (exit {result.returncode}): {report.strip()[-400:]}")
    return report


def run_sta(liberty, netlist, vcd_text, folder, spef=None, connected=()):
    vcd = Path(folder) / "window.vcd"
    vcd.write_text(vcd_text)
    script = Path(folder) / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {TOP}",
        f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]",
    ] + ([f"read_spef {{{spef}}}", "report_parasitic_annotation -report_unannotated"] if spef else []) + [
        f"read_vcd -scope {TOP} {{{vcd}}}",
        "report_power -digits 6",
        "report_activity_annotation -report_unannotated",
        "exit",
    ]) + "\n")
    report = sta_report(script, Path(folder) / "power.log", PowerError)
    if spef:
        check_parasitics(report, connected)
    annotated = re.search(r"Annotated (\d+) pin activities", report)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("sta annotated no pin from the VCD")
    missing = [pin for pin in unannotated_pins(report) if pin.rpartition("/")[2] in CLOCK_PINS]
    if missing:
        raise PowerError(f"clock pins without activity from the run: {' '.join(missing)}")
    return report


def _listed_drivers(report, kind):
    """Driver pins under one 'Found N ... drivers.' heading of report_parasitic_annotation."""
    heading = re.search(rf"^Found (\d+) {kind} drivers\.\s*$", report, re.M)
    if not heading:
        raise PowerError("the OpenSTA report has no parasitic annotation summary")
    drivers = []
    for line in report[heading.end():].splitlines()[1:]:
        if not line.startswith(" "):
            break
        if not line.startswith("  "):
            drivers.append(line.strip())
    if len(drivers) != int(heading.group(1)):
        raise PowerError(f"the OpenSTA list of {kind} drivers does not match its count")
    return drivers


def check_parasitics(report, connected):
    """Fails unless OpenSTA found parasitics for every driver of a connected
    net and for each of its loads.

    A driver whose output is left open, such as a dummy load of the clock
    tree, has no net in the SPEF and is passed over."""
    missing = [pin for pin in _listed_drivers(report, "unannotated") if pin in connected]
    if missing:
        raise PowerError(f"drivers without parasitics from the SPEF: {' '.join(missing)}")
    partial = _listed_drivers(report, "partially unannotated")
    if partial:
        raise PowerError(f"drivers whose loads the SPEF leaves out: {' '.join(partial)}")


def unannotated_pins(report):
    """Pins that the activity report lists as unannotated."""
    heading = re.search(r"^Unannotated pins:\s*$", report, re.M)
    if not heading:
        raise PowerError("the OpenSTA report has no list of unannotated pins")
    found = []
    for line in report[heading.end():].splitlines()[1:]:
        words = line.split()
        if len(words) != 1:
            break
        found.append(words[0])
    return found


def unannotated_clock_pins(report):
    """Register clock and gated-clock pins that the activity report lists as unannotated."""
    return [pin for pin in unannotated_pins(report) if pin.rpartition("/")[2] in CLOCK_PINS]


def controller_power(vcd_path, t_start, t_stop, corner, netlist=NETLIST, spef=SPEF, scope=DUT_SCOPE):
    """Power terms in W of the controller over a window of a run, with the annotation counts.

    A register output that the run does not annotate fails, since OpenSTA
    would then guess its activity."""
    window = cut(read_vcd(vcd_path), t_start, t_stop)
    cells = read_netlist(netlist)
    if spef is not None and not Path(spef).is_file():
        raise PowerError(f"parasitics {spef} do not exist (build them with make build first)")
    vcd_text, annotated = pin_vcd(window, cells, scope)
    liberty = liberty_for(corner)
    with tempfile.TemporaryDirectory(prefix="controller_power_") as folder:
        connected = {pin for members in cells.pins.values() for pin in members}
        report = run_sta(liberty, netlist, vcd_text, folder, spef, connected)
    missing = sorted(set(unannotated_pins(report)) & cells.register_outputs)
    if missing:
        raise PowerError(f"register outputs without activity from the run: {' '.join(missing)}")
    terms = parse_report(report)
    terms["leakage_scaled"] = terms["leakage"] * LEAKAGE_SCALE[corner]
    terms["total_scaled"] = terms["total"] - terms["leakage"] + terms["leakage_scaled"]
    terms["signals"] = annotated
    terms["register_outputs"] = len(cells.register_outputs)
    return terms


def controller_energy(vcd_path, t_start, t_stop, corner):
    """Energy in J of the routed controller between t_start and t_stop (s) of a run."""
    terms = controller_power(vcd_path, t_start, t_stop, corner)
    return terms["total_scaled"] * (t_stop - t_start)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.power",
                                     description="Controller energy from OpenSTA over a window of a run's VCD.")
    parser.add_argument("vcd", help="controller.vcd of the run")
    parser.add_argument("start", type=float, help="window start in s")
    parser.add_argument("stop", type=float, help="window stop in s")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(LIBERTY))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--spef", default=str(SPEF), help="parasitics of the netlist, or none")
    args = parser.parse_args(argv)
    spef = None if args.spef == "none" else Path(args.spef)
    try:
        terms = controller_power(args.vcd, args.start, args.stop, args.corner, Path(args.netlist), spef)
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    duration = args.stop - args.start
    cycles = duration / (CLOCK_PERIOD_NS * 1e-9)
    print(f"controller_power_uw = {terms['total_scaled'] * 1e6:.6g}")
    print(f"controller_leakage_nw = {terms['leakage_scaled'] * 1e9:.6g}")
    print(f"controller_energy_pj = {terms['total_scaled'] * duration * 1e12:.6g}")
    print(f"controller_pj_per_cycle = {terms['total_scaled'] * duration / cycles * 1e12:.6g}")
    print(f"register_outputs_annotated = {terms['register_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
