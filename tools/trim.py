# ----------------------------------------------------------------
# trim.py  comparator offset trim search on pad staircases
# ----------------------------------------------------------------
"""Tester procedure for the comparator offset, run on the transistor netlist.

In trim mode both samplers take the pad voltages every cycle. PAD_NOW sits at
0.48 VIN and PAD_PAST climbs a staircase above it; the offset is the step at
which FIRE first goes high. The search moves TRIM[4:0] to the code whose
offset is closest to 15 mV.
"""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

TARGET_MV = 15.0
CODES = 32
LSB_MV = 1.6
PERIOD = 50e-9
SETTLE_CYCLES = 2
FINE_STEP_MV = 0.25
COARSE_STEP_MV = 1.0
COARSE_HALF_WINDOW_MV = 24.0
PREDICTED_HALF_WINDOW_MV = 3.0
NOMINAL_FILE = Path(__file__).with_name("nominal_trim.json")


class TrimError(RuntimeError):
    pass


class NoCrossing(TrimError):
    pass


# ---------------------------------------------------------------- staircase
def staircase_levels(low_mv, step_mv, steps):
    return [low_mv + k * step_mv for k in range(steps)]


def sample_times(steps, settle_cycles=SETTLE_CYCLES, period=PERIOD):
    """Instants at which FIRE is read: late in the one cycle of each step."""
    return [(settle_cycles + k + 0.9) * period for k in range(steps)]


def read_wrdata(path):
    """Time and first vector of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"simulation output {path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except (ValueError, IndexError):
            raise TrimError(f"{path}:{number}: unreadable line {line[:60]!r}")
    if len(times) < 2:
        raise TrimError(f"{path} holds no waveform")
    return times, values


def value_at(times, values, instant):
    if instant < times[0] or instant > times[-1]:
        raise TrimError(f"the waveform ends at {times[-1]:.4g} s, before {instant:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (instant - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def threshold_mv(times, fire, low_mv, step_mv, steps, vdd):
    """Differential of the first step whose decision is FIRE high."""
    levels = staircase_levels(low_mv, step_mv, steps)
    decisions = [value_at(times, fire, instant) > vdd / 2 for instant in sample_times(steps)]
    if decisions[0]:
        raise NoCrossing(f"FIRE is already high at {levels[0]:.2f} mV, the bottom of the staircase")
    for level, decision in zip(levels, decisions):
        if decision:
            return level
    raise NoCrossing(f"FIRE stays low up to {levels[-1]:.2f} mV, the top of the staircase")


# ---------------------------------------------------------------- code search
def search_code(measure, nominal, target=TARGET_MV, codes=CODES):
    """Binary search for the code whose offset is closest to target.

    measure(code) returns the offset in mV and must rise with the code. The
    first split is at the nominal code, so its offset is measured first.
    """
    known = {}

    def offset(code):
        if code not in known:
            known[code] = measure(code)
        return known[code]

    low, high = -1, codes
    split = nominal
    while high - low > 1:
        if offset(split) <= target:
            low = split
        else:
            high = split
        split = (low + high) // 2
    candidates = [code for code in (low, high) if 0 <= code < codes]
    best = min(candidates, key=lambda code: (abs(offset(code) - target), code))
    return best, known


# ---------------------------------------------------------------- simulation
def bits(code):
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def write_deck(path, header, netlist, code, low_mv, step_mv, steps, vdd):
    """One transient: two settling cycles, then one cycle per staircase step."""
    vcm = 0.48 * vdd
    points = [f"0 {vcm + low_mv * 1e-3:.7f}"]
    for k in range(1, steps):
        edge = (SETTLE_CYCLES + k) * PERIOD + 2e-9
        points.append(f"{edge:.4e} {vcm + (low_mv + (k - 1) * step_mv) * 1e-3:.7f}")
        points.append(f"{edge + 0.5e-9:.4e} {vcm + (low_mv + k * step_mv) * 1e-3:.7f}")
    stop = (SETTLE_CYCLES + steps) * PERIOD
    trim_sources = "\n".join(
        f"vtrim{4 - index} trim{4 - index} 0 {vdd * bit}" for index, bit in enumerate(bits(code)))
    staircase = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
    path.write_text(f"""* trim staircase, code {code:05b}
.include {header}
.include {netlist}

vsup     vin      0 {vdd}
vck      ck_src   0 pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck      ck_src   ck 1k
vout     vout_src 0 {vcm}
rout     vout_src vout 1k
vpadnow  now_src  0 {vcm}
rpadnow  now_src  pad_now 1k
vpadpast past_src 0 pwl({staircase})
rpadpast past_src pad_past 1k
{trim_sources}

xmux   vout pad_now pad_past in_now in_past held_now held_past vin 0 vin 0 test_mux
xsnow  in_now  held_now  ck vin vin 0 sample_hold
xspast in_past held_past ck vin vin 0 sample_hold
xcmp   held_past held_now ck trim4 trim3 trim2 trim1 trim0 fire vin 0 comparator
cfire  fire 0 10f

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.options method=gear reltol=1e-3
.control
set num_threads=1
tran 0.1n {stop:.4e}
wrdata {path.with_suffix('.fire')} v(fire)
.endc
.end
""")


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.runs = 0

    def staircase(self, code, low_mv, step_mv, steps):
        self.runs += 1
        deck = self.folder / f"trim_{self.runs:02d}_{code:02d}.sp"
        write_deck(deck, self.header, self.netlist, code, low_mv, step_mv, steps, self.vdd)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        deck.with_suffix(".log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "simulation interrupted" in result.stdout.lower():
            raise TrimError(f"ngspice failed on {deck.name}; see {deck.with_suffix('.log').name}")
        times, fire = read_wrdata(deck.with_suffix(".fire"))
        return threshold_mv(times, fire, low_mv, step_mv, steps, self.vdd)

    def offset(self, code, expected_mv, half_window_mv):
        """Fine staircase around an expected offset, widened once if it misses."""
        steps = int(round(2 * half_window_mv / FINE_STEP_MV)) + 1
        try:
            return self.staircase(code, expected_mv - half_window_mv, FINE_STEP_MV, steps)
        except NoCrossing:
            return self.wide_offset(code)

    def wide_offset(self, code):
        steps = int(round(2 * COARSE_HALF_WINDOW_MV / COARSE_STEP_MV)) + 1
        coarse = self.staircase(code, TARGET_MV - COARSE_HALF_WINDOW_MV, COARSE_STEP_MV, steps)
        steps = int(round(COARSE_STEP_MV / FINE_STEP_MV)) + 3
        return self.staircase(code, coarse - COARSE_STEP_MV - FINE_STEP_MV, FINE_STEP_MV, steps)


# ---------------------------------------------------------------- procedure
def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise TrimError(f"{missing.args[0]} is not set; run through signoff or set it by hand")
    for path in (header, netlist):
        if not path.is_file():
            raise TrimError(f"{path} does not exist")
        path.read_text()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return folder, header.resolve(), netlist.resolve(), vdd


def nominal_code():
    try:
        return int(json.loads(NOMINAL_FILE.read_text())["code"])
    except (OSError, ValueError, KeyError) as problem:
        raise TrimError(f"cannot read the nominal code from {NOMINAL_FILE.name}: {problem}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator offset trim search")
    parser.add_argument("--drift", action="store_true", help="offset at the nominal code only")
    parser.add_argument("--nominal", action="store_true", help="search the nominal die and store its code")
    options = parser.parse_args(argv)
    started = time.process_time()
    try:
        folder, header, netlist, vdd = environment()
        bench = Bench(folder, header, netlist, vdd)
        start = 16 if options.nominal else nominal_code()
        untrimmed = bench.wide_offset(start)
        if options.drift:
            print(f"dv_mv = {untrimmed:.3f}")
            return 0

        def measure(code):
            if code == start:
                return untrimmed
            expected = untrimmed + (code - start) * LSB_MV
            return bench.offset(code, expected, PREDICTED_HALF_WINDOW_MV)

        code, known = search_code(measure, start)
    except TrimError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1
    children = os.times().children_user + os.times().children_system
    for measured in sorted(known):
        print(f"offset at code {measured:05b}: {known[measured]:.3f} mV")
    print(f"dv_error_mv = {abs(known[code] - TARGET_MV):.3f}")
    print(f"dv_untrimmed_mv = {untrimmed:.3f}")
    print(f"trim_code = {code}")
    print(f"transients {bench.runs}, ngspice CPU {children:.1f} s, own CPU {time.process_time() - started:.1f} s")
    if options.nominal:
        NOMINAL_FILE.write_text(json.dumps({
            "code": code,
            "offset_mv": round(known[code], 3),
            "generator": "python3 -m tools.trim --nominal, on the nominal die at tt, 1.2 V, 27 C",
        }, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
