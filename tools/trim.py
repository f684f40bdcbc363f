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

TARGET_MV        = 15.0
CODES            = 32
LSB_MV           = 2.4
ACCEPT_MV        = 0.4
PERIOD           = 50e-9
FALL             = 25e-9
SETTLE_BELOW_MV  = (10.0, 1.0)
SETTLE_CYCLES    = len(SETTLE_BELOW_MV)
MAX_STEP         = 2e-9
FINE_STEP        = 0.1e-9
FINE_WINDOW      = (-0.1e-9, 4.5e-9)
DECIDED          = 5e-9
FIRST_STEP_MV    = 0.5
FIRST_BELOW_MV   = 3.0
FIRST_ABOVE_MV   = 10.0
FINE_STEP_MV     = 0.25
FINE_BELOW_MV    = 1.25
FINE_ABOVE_MV    = 6.0
WIDE_LOW_MV      = -12.0
WIDE_HIGH_MV     = 42.0
WIDE_STEP_MV     = 1.0
REACH_MV         = 8.0
NOMINAL_FILE     = Path(__file__).with_name("nominal_trim.json")
STDCELLS         = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class TrimError(RuntimeError):
    pass


class NoCrossing(TrimError):
    pass


# ---------------------------------------------------------------- staircase
def staircase_levels(low_mv, step_mv, high_mv):
    steps = int(round((high_mv - low_mv) / step_mv)) + 1
    return [low_mv + k * step_mv for k in range(steps)]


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


def threshold_mv(times, fire, levels, vdd):
    """Level of the first step whose decision sets FIRE high.

    The transient stops at that decision, so the waveform may end there. The
    decisions of the settling cycles are not read. A rise outside the evaluation half of a cycle is not a decision
    and fails.
    """
    stop = (SETTLE_CYCLES + len(levels)) * PERIOD
    first_read = SETTLE_CYCLES * PERIOD + FALL + DECIDED
    for instant, value in zip(times, fire):
        if instant < first_read or value <= vdd / 2:
            continue
        cycle = int(instant // PERIOD)
        if instant - cycle * PERIOD < FALL:
            raise TrimError(f"FIRE rose at {instant:.4g} s, while CK was high")
        step = cycle - SETTLE_CYCLES
        if step == 0:
            raise NoCrossing(f"FIRE is already high at {levels[0]:.2f} mV, the bottom of the staircase")
        return levels[step]
    if times[-1] < stop - PERIOD + FALL:
        raise TrimError(f"the waveform ends at {times[-1]:.4g} s with FIRE low, before the last step")
    raise NoCrossing(f"FIRE stays low up to {levels[-1]:.2f} mV, the top of the staircase")


# ---------------------------------------------------------------- code search
def search_code(measure, first, target=TARGET_MV, codes=CODES, accept=ACCEPT_MV):
    """Binary search for the code whose offset is closest to target.

    measure(code) returns the offset in mV and must rise with the code. The
    search starts at the predicted code and ends there if its offset is
    within accept of the target; otherwise it strides away from it, doubling
    the stride, until the target is bracketed, and then bisects.
    """
    known = {}

    def offset(code):
        if code not in known:
            known[code] = measure(code)
        return known[code]

    first = min(max(first, 0), codes - 1)
    if abs(offset(first) - target) <= accept:
        return first, known

    low, high = -1, codes
    upward = offset(first) <= target
    if upward:
        low = first
    else:
        high = first
    stride = 1
    while True:
        probe = first + stride if upward else first - stride
        if not 0 <= probe < codes:
            break
        if offset(probe) <= target:
            low = max(low, probe)
        else:
            high = min(high, probe)
        if (offset(probe) > target) == upward:
            break
        stride *= 2

    while high - low > 1:
        split = (low + high) // 2
        if offset(split) <= target:
            low = split
        else:
            high = split
    candidates = [code for code in (low, high) if 0 <= code < codes]
    best = min(candidates, key=lambda code: (abs(offset(code) - target), code))
    return best, known


# ---------------------------------------------------------------- simulation
def bits(code):
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def pwl(points):
    return "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))


def write_deck(path, header, netlist, code, levels, vdd, stop=True):
    """One transient: two settling cycles, then one cycle per staircase level.

    The first settling cycle sits well below the staircase, so its decision
    from the operating point leaves FIRE low, and every step is met with
    FIRE low. At ss_cold a step entered with FIRE high read high up to 1 mV
    below the threshold seen from below. The second sits just below the
    first step, since at ss_cold a hold capacitor keeps about 8 % of a jump
    from the cycle before.
    """
    vcm = 0.48 * vdd
    held = [levels[0] - below for below in SETTLE_BELOW_MV] + list(levels)
    points = [f"0 {vcm + held[0] * 1e-3:.7f}"]
    for k in range(1, len(held)):
        edge = k * PERIOD + 2e-9
        points.append(f"{edge:.4e} {vcm + held[k - 1] * 1e-3:.7f}")
        points.append(f"{edge + 0.5e-9:.4e} {vcm + held[k] * 1e-3:.7f}")
    cycles = SETTLE_CYCLES + len(levels)
    grid = []
    for cycle in range(cycles):
        instant = cycle * PERIOD + FALL + FINE_WINDOW[0]
        for k in range(int(round((FINE_WINDOW[1] - FINE_WINDOW[0]) / FINE_STEP)) + 1):
            grid.append(f"{instant + k * FINE_STEP:.5e} {1e-3 * (k % 2):g}")
    stop_line = (f"stop when time > {SETTLE_CYCLES * PERIOD + FALL + DECIDED:.4e} "
                 f"when v(fire) > {vdd / 2:.4f}")
    trim_sources = "\n".join(
        f"vtrim{4 - index} trim{4 - index} 0 {vdd * bit}" for index, bit in enumerate(bits(code)))
    path.write_text(f"""* trim staircase, code {code:05b}
.include {header}
.include {netlist}
.include {STDCELLS}

vsup     vin      0 {vdd}
vck      ck_src   0 pulse({vdd} 0 25n 0.5n 0.5n 24.5n 50n)
rck      ck_src   ck 1k
vout     vout_src 0 {vcm}
rout     vout_src vout 1k
vpadnow  now_src  0 {vcm}
rpadnow  now_src  pad_now 1k
vpadpast past_src 0 pwl({pwl(points)})
rpadpast past_src pad_past 1k
{trim_sources}

* In trim mode the update strobe comes every cycle, with the operating timing
* through the controller's kit buffer: it rises at the rising CK edge and
* falls 0.3 ns after the falling edge.
vupd     upd_src  0 pulse({vdd} 0 25.5n 0.1n 0.1n 24.6n 50n)
xbupd    update   upd_src vin 0 sg13g2_buf_2
xwupd    update   0 cparasitic c=10f

xmux   vout pad_now pad_past in_now in_past held_now held_past vin 0 vin 0 test_mux
xsnow  in_now  held_now  ck vin    vin 0 sample_hold
xspast in_past held_past ck update vin 0 sample_hold
vcomp    vcomp    0 {vdd}
xcmp   held_past held_now ck trim4 trim3 trim2 trim1 trim0 fire vcomp 0 comparator
cfire  fire 0 10f

* Breakpoints every 0.1 ns for 4.5 ns after the falling edge hold the step
* there, where the decision needs it; elsewhere 2 ns steps suffice. A coarser
* step in the decision window moved the offset by several mV.
vgrid  grid 0 pwl({pwl(grid)})
rgrid  grid 0 1meg

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.options reltol=1e-3
.control
set num_threads=1
{stop_line if stop else ''}
tran {MAX_STEP:.3g} {cycles * PERIOD:.4e}
wrdata {path.with_suffix('.fire')} v(fire)
wrdata {path.with_suffix('.supply')} i(vcomp)
.endc
.end
""")


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.runs = 0
        self.cycles = 0

    def staircase(self, code, levels):
        self.runs += 1
        deck = self.folder / f"trim_{self.runs:02d}_{code:02d}.sp"
        write_deck(deck, self.header, self.netlist, code, levels, self.vdd)
        self.run(deck)
        times, fire = read_wrdata(deck.with_suffix(".fire"))
        self.cycles += int(times[-1] // PERIOD) + 1
        return threshold_mv(times, fire, levels, self.vdd)

    def run(self, deck):
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        deck.with_suffix(".log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "simulation interrupted" in result.stdout.lower():
            raise TrimError(f"ngspice failed on {deck.name}; see {deck.with_suffix('.log').name}")

    def offset(self, code, expected_mv, step_mv, below_mv, above_mv):
        """Staircase from below an expected offset, widened on the side it missed.

        A transient stops at the decision, so a high top costs nothing until
        it is reached. A miss below extends the search downwards by REACH_MV
        at a time, a miss above climbs on from the top to WIDE_HIGH_MV, both
        in coarse steps that a fine staircase then splits.
        """
        low, high = expected_mv - below_mv, expected_mv + above_mv
        try:
            return self.staircase(code, staircase_levels(low, step_mv, high))
        except NoCrossing as miss:
            below = "already high" in str(miss)
        while True:
            if below:
                low, high = max(low - REACH_MV, WIDE_LOW_MV), low
            else:
                low, high = high, WIDE_HIGH_MV
            if high <= low:
                raise TrimError(f"no threshold of code {code:05b} between {WIDE_LOW_MV} and {WIDE_HIGH_MV} mV")
            try:
                coarse = self.staircase(code, staircase_levels(low, WIDE_STEP_MV, high))
                break
            except NoCrossing as miss:
                if ("already high" in str(miss)) != below:
                    raise TrimError(f"code {code:05b} decides high below {high:.2f} mV and low above {low:.2f} mV")
        return self.staircase(code, staircase_levels(
            coarse - WIDE_STEP_MV - FINE_STEP_MV, FINE_STEP_MV, coarse))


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


def expected_offset(measured, code, lsb_mv=LSB_MV):
    """Offset of code from the two measured codes nearest to it, or from one and lsb_mv."""
    nearest = sorted(measured, key=lambda known: (abs(known - code), known))[:2]
    if len(nearest) == 2 and nearest[0] != nearest[1]:
        first, second = nearest
        slope = (measured[second] - measured[first]) / (second - first)
        if slope > 0:
            return measured[first] + (code - first) * slope
    first = nearest[0]
    return measured[first] + (code - first) * lsb_mv


def predicted_code(start, offset_mv, lsb_mv=LSB_MV, target=TARGET_MV, codes=CODES):
    return min(max(start + round((target - offset_mv) / lsb_mv), 0), codes - 1)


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
        untrimmed = bench.offset(start, TARGET_MV, FIRST_STEP_MV, FIRST_BELOW_MV, FIRST_ABOVE_MV)
        if options.drift:
            print(f"dv_mv = {untrimmed:.3f}")
            return 0

        measured = {start: untrimmed}

        def measure(code):
            if code not in measured:
                expected = expected_offset(measured, code)
                measured[code] = bench.offset(code, expected, FINE_STEP_MV, FINE_BELOW_MV, FINE_ABOVE_MV)
            return measured[code]

        code, known = search_code(measure, predicted_code(start, untrimmed))
        known.setdefault(start, untrimmed)
    except TrimError as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1
    children = os.times().children_user + os.times().children_system
    for measured in sorted(known):
        print(f"offset at code {measured:05b}: {known[measured]:.3f} mV")
    print(f"dv_error_mv = {abs(known[code] - TARGET_MV):.3f}")
    print(f"dv_untrimmed_mv = {untrimmed:.3f}")
    print(f"trim_code = {code}")
    print(f"transients {bench.runs}, clock cycles {bench.cycles}, "
          f"ngspice CPU {children:.1f} s, own CPU {time.process_time() - started:.1f} s")
    if options.nominal:
        NOMINAL_FILE.write_text(json.dumps({
            "code": code,
            "offset_mv": round(known[code], 3),
            "generator": "python3 -m tools.trim --nominal at tt, 1.2 V, 27 C, on the typical models without mismatch",
        }, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
