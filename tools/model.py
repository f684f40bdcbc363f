# ----------------------------------------------------------------
# model.py  model parameters from block runs, sweep, comparison
# ----------------------------------------------------------------
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import record, trim
from .power import PowerError, controller_energy, controller_power

ROOT       = Path(__file__).resolve().parent.parent
MODEL      = ROOT / "model"
INCLUDES   = ROOT / "benches" / "include"
TOP        = ROOT / "top"
CONTROLLER = ROOT / "rtl" / "controller.sv"
COSIM_VVP  = ROOT / "build" / "controller.vvp"

BLOCKS = ("switch_matrix", "nonoverlap", "sample_hold", "comparator", "test_mux", "load", "decap")
MODEL_SOURCES = [MODEL / "amrhalfrail_model.sv"] + [MODEL / f"{block}_model.sv" for block in BLOCKS]
MODEL_SCOPE   = ("model_bench", "model", "control")

PERIOD          = 50e-9
SWEEP_LOADS     = (10e-6, 15e-6, 20e-6, 30e-6, 50e-6, 70e-6, 100e-6, 150e-6, 200e-6, 300e-6, 500e-6, 700e-6, 1e-3)
COMPARED_LOAD   = 50e-6
LIGHT_LOAD      = 10e-6
ROUT_LOAD       = 200e-6
MATRIX_SETTLE   = 4
MATRIX_WINDOW   = 8
MATRIX_IDLE     = 4
MIRROR_LEVELS   = (0.40, 0.70, 0.01)
FRONT_END_STEP  = 30e-3
DV_COARSE_MV    = 0.5
DV_FINE_MV      = 0.1
R_LOOP_MOST     = 2000.0
MODEL_TIMEOUT_S = 120

# The transistor run starts at the model's operating point, with the fly
# capacitors at their phase-A levels, and measures from the first update
# after one burst over COMPARED_BURSTS bursts. From the operating point two
# bursts read within 0.2 points of the last bursts of a full steady run at
# tt; the full run's own window reads 0.7 points lower, as it starts above
# the operating point and is still settling (model README, section 5).
SETTLE_BURSTS   = 1
COMPARED_BURSTS = 2
SPARE_BURSTS    = 2.0


class ModelError(RuntimeError):
    """A block run, a model run or a measurement that failed, with its reason."""


# ---------------------------------------------------------------- reading
def figures_from(text):
    """Every 'name = number' line of a log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def capacitances(path=record.CAPACITANCE_DECK):
    """c_decap, c_output and c_fly in F from the capacitance deck."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no capacitance deck at {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([0-9.]+(?:e-?\d+)?)([fpnum]?)\s*", line.strip(), re.I)
        if match:
            values[match.group(1)] = float(match.group(2)) * record.SI_SUFFIX[match.group(3).lower()]
    missing = [name for name in ("c_decap", "c_output", "c_fly") if name not in values]
    if missing:
        raise ModelError(f"{path} does not set {', '.join(missing)}")
    return {name: values[name] for name in ("c_decap", "c_output", "c_fly")}


def plate_capacitance(netlist_text, plate="B1"):
    """Sum of the cparasitic estimates on one fly capacitor's bottom plate in the switch matrix."""
    body = re.search(r"^\.subckt\s+switch_matrix\b.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not body:
        raise ModelError("the netlist holds no switch_matrix")
    total = 0.0
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[1] == plate and "cparasitic" in words:
            match = re.search(r"\bc=([0-9.]+(?:e-?\d+)?)([fpnum]?)", line, re.I)
            if match:
                total += float(match.group(1)) * record.SI_SUFFIX[match.group(2).lower()]
    if total <= 0:
        raise ModelError(f"no bottom-plate estimate on {plate} in the switch_matrix")
    return total


def line_fit(points):
    """(offset, slope) of the least-squares line through (x, y) points."""
    if len(points) < 2:
        raise ModelError("a line needs two points or more")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ModelError("the points of a line fit share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def bisect(function, target, low, high, steps=40):
    """x in [low, high] where the rising function meets target; the nearer end if it lies outside."""
    if function(low) >= target:
        return low
    if function(high) <= target:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def controller_terms(windows):
    """(energy per cycle, energy per period) in J from two windows of (energy, cycles, periods)."""
    (e1, c1, p1), (e2, c2, p2) = windows
    determinant = c1 * p2 - c2 * p1
    if abs(determinant) < 1e-9 * max(c1 * p2, c2 * p1, 1):
        raise ModelError("the two controller windows switch in the same share of cycles")
    per_cycle = (e1 * p2 - e2 * p1) / determinant
    per_period = (c1 * e2 - c2 * e1) / determinant
    return per_cycle, per_period


def points_error(model_pct, transistor_pct):
    return abs(model_pct - transistor_pct)


# ---------------------------------------------------------------- simulation
class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.spice_runs = 0
        self.model_runs = 0

    def spice(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        self.spice_runs += 1
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        deck.with_suffix(".log").write_text(log)
        if result.returncode != 0 or "simulation interrupted" in log.lower() or "timestep too small" in log.lower():
            raise ModelError(f"ngspice failed on {deck.name}; see {deck.with_suffix('.log').name}")
        return log

    def compile(self, name, top, sources, parameters):
        binary = self.folder / f"{name}.vvp"
        command = ["iverilog", "-g2012", "-o", str(binary), "-s", top]
        command += [f"-P{top}.{key}={value!r}" if isinstance(value, float) else f"-P{top}.{key}={value}"
                    for key, value in parameters.items()]
        command += [str(source) for source in sources]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed on {name}: {result.stderr.strip()[-400:]}")
        return binary

    def model(self, binary, arguments=()):
        self.model_runs += 1
        try:
            result = subprocess.run(["vvp", "-n", str(binary)] + list(arguments), cwd=self.folder,
                                    capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ModelError(f"the model run {binary.name} {' '.join(arguments)} did not end") from None
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise ModelError(f"the model run {binary.name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
        return figures_from(result.stdout)


# ---------------------------------------------------------------- transistor block runs
def matrix_deck(header, netlist, vdd):
    settle_to = 35e-9 + MATRIX_SETTLE * PERIOD
    stop = settle_to + MATRIX_WINDOW * PERIOD
    idle_stop = settle_to + MATRIX_IDLE * PERIOD
    return f"""* model matrix runs
.include {header}
.include {netlist}
.include {INCLUDES / 'capacitance.sp'}

.param iload  = {ROUT_LOAD}
.param vstart = {{0.486*vdd}}
.param enable = {{vdd}}

* ---------------------------------------------------------------- supplies and clock
VIN    vin    0      {{vdd}}
VCK    cksrc  0      PULSE({{vdd}} 0 35n 200p 200p 24.8n 50n)
RCK    cksrc  ck     50
VEN    ensrc  0      {{enable}}
REN    ensrc  en     50
XWEN   en     0      cparasitic c=20f
XWCK   ck     0      cparasitic c=20f

* ---------------------------------------------------------------- converter stage
Xmatrix vin vout 0 pa pb offa offb switch_matrix
Xphase  ck en offa offb pa pb vin 0 nonoverlap
Iload  vout   0      {{iload}}
Xdecap vout   0      cap_cmim w=816.5u l=816.5u

.ic v(vout)={{vstart}} v(xmatrix.t1)={{vdd}} v(xmatrix.b1)={{vstart}}
+   v(xmatrix.t2)={{vstart}} v(xmatrix.b2)=0
.ic v(pa)={{vdd}} v(pb)=0 v(offa)=0 v(offb)={{vdd}} v(xphase.lat)={{vdd}}
.options reltol=1e-3
.save v(vin) v(vout) v(pb) i(VIN) v(xmatrix.t1) v(xmatrix.b1) v(xmatrix.t2) v(xmatrix.b2)

.control
set num_threads=1
let tstart = {settle_to:.4e}
let tstop  = {stop:.4e}
let tidle  = {idle_stop:.4e}

* ---------------------------------------------------------------- loaded
tran 0.1n {stop + 1e-9:.4e} 0 0.5n
meas tran vin_mean avg v(vin) from=$&tstart to=$&tstop
meas tran vout_loaded avg v(vout) from=$&tstart to=$&tstop
let half = vin_mean/2
meas tran pb_rise when v(pb)=$&half rise=2
let phase_delay_ns = (pb_rise - 85.1e-9)*1e9
echo "vout_loaded_v = $&vout_loaded"
echo "vin_mean_v = $&vin_mean"
echo "phase_delay_ns = $&phase_delay_ns"
set vin_level = "$&vin_mean"

* ---------------------------------------------------------------- no load
alterparam iload  = 0
alterparam vstart = {{0.499*vdd}}
reset
tran 0.1n {stop + 1e-9:.4e} 0 0.5n
meas tran vout_open avg v(vout) from=$&tstart to=$&tstop
meas tran qin integ i(VIN) from=$&tstart to=$&tstop
meas tran vo0 find v(vout) at=$&tstart
meas tran vo1 find v(vout) at=$&tstop
let vc1 = v(xmatrix.t1)-v(xmatrix.b1)
let vc2 = v(xmatrix.t2)-v(xmatrix.b2)
meas tran vc10 find vc1 at=$&tstart
meas tran vc11 find vc1 at=$&tstop
meas tran vc20 find vc2 at=$&tstart
meas tran vc21 find vc2 at=$&tstop
let ein       = -qin*$vin_level
let estored   = 0.5*c_store*(vo1^2 - vo0^2) + 0.5*c_flying*(vc11^2 - vc10^2 + vc21^2 - vc20^2)
let energy_pj = (ein - estored)/{MATRIX_WINDOW}*1e12
echo "vout_open_v = $&vout_open"
echo "energy_pj = $&energy_pj"

* ---------------------------------------------------------------- enable low
alterparam enable = 0
reset
tran 0.1n {idle_stop + 1e-9:.4e} 0 0.5n
meas tran qidle integ i(VIN) from=$&tstart to=$&tidle
meas tran vi0 find v(vout) at=$&tstart
meas tran vi1 find v(vout) at=$&tidle
let clocked_pj = (-qidle*$vin_level - 0.5*c_store*(vi1^2 - vi0^2))/{MATRIX_IDLE}*1e12
echo "clocked_pj = $&clocked_pj"
.endc
.end
"""


def front_end_deck(header, netlist, vdd, code):
    """Samplers, test mux, sampling clock buffer and comparator at the output level.

    Cycle 1 updates V_PAST with the operating strobe and cycles 2 to 5 hold.
    In cycle 6 the output steps down by FRONT_END_STEP, so the comparator
    fires there, and it clears in cycle 7, when the output returns."""
    level = 0.475 * vdd
    low = level - FRONT_END_STEP
    trim_sources = "\n".join(f"VT{4 - index} t{4 - index} 0 {vdd * bit}" for index, bit in enumerate(trim.bits(code)))
    return f"""* model front-end runs
.include {header}
.include {netlist}
.include {trim.STDCELLS}

* ---------------------------------------------------------------- supplies, clock and trim
VCLOCK vclock 0 {vdd}
VSENSE vsense 0 {vdd}
VCOMP  vcomp  0 {vdd}
VLOGIC vlogic 0 {vdd}
VCK    ckpad  0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
RCK    ckpad  ck 50
{trim_sources}
VSEL   sel    0 0

* ---------------------------------------------------------------- output and pads
VOUT   outsrc 0 pwl(0 {level:.6f} 310n {level:.6f} 311n {low:.6f} 360n {low:.6f} 361n {level:.6f})
ROUT   outsrc vout 10
CPADN  padnow  0 1p
CPADP  padpast 0 1p
RPADN  padnow  0 100meg
RPADP  padpast 0 100meg

* ---------------------------------------------------------------- update strobe
VUPD   updsrc 0 pwl(0 0 55.4n 0 55.5n {vdd} 80.2n {vdd} 80.3n 0)
XBUPD  update updsrc vlogic 0 sg13g2_buf_2

* ---------------------------------------------------------------- front end
XCKBUF cks ck vclock 0 sg13g2_buf_1
XMUX   vout padnow padpast in_now in_past vnow vpast sel sel vsense 0 test_mux
XNOW   in_now  vnow  cks vsense vsense 0 sample_hold
XPAST  in_past vpast cks update vsense 0 sample_hold
XCMP   vpast vnow cks t4 t3 t2 t1 t0 fire vcomp 0 comparator
XWSEN  vout   0 cparasitic c=20f
XWCKS  cks    0 cparasitic c=15f
XWUPD  update 0 cparasitic c=10f
XWFIRE fire   0 cparasitic c=8f
CFIRE  fire   0 10f

.ic v(xcmp.q)=0 v(xcmp.qb)={vdd} v(vnow)={level:.6f} v(vpast)={level:.6f}
.options reltol=1e-3
.save v(fire) i(VCLOCK) i(VSENSE) i(VCOMP)

.control
set num_threads=1
tran 0.1n 405n 0 0.5n
let supply = -(i(VCLOCK) + i(VSENSE) + i(VCOMP))
meas tran q_update integ supply from=55n to=105n
meas tran q_idle   integ supply from=105n to=305n
meas tran fire_up   when v(fire)={vdd / 2} rise=1 from=330n
meas tran fire_down when v(fire)={vdd / 2} fall=1 from=380n
let clocked_pj      = q_idle*{vdd}/4*1e12
let update_extra_pj = q_update*{vdd}*1e12 - clocked_pj
let decision_up_ns  = (fire_up - 330.1e-9)*1e9
let decision_dn_ns  = (fire_down - 380.1e-9)*1e9
echo "front_end_pj = $&clocked_pj"
echo "update_extra_pj = $&update_extra_pj"
echo "decision_rise_ns = $&decision_up_ns"
echo "decision_fall_ns = $&decision_dn_ns"
.endc
.end
"""


def mirror_deck(header, loads):
    """DC sweep of the rig's sink over the output level, at each nominal current."""
    low, high, step = MIRROR_LEVELS
    sweeps = "\n".join(f"""alterparam iload = {load:.6e}
reset
dc VSINK {low} {high} {step}
wrdata mirror_{index}.txt i(VSENSE)""" for index, load in enumerate(loads))
    return f"""* model load sink
.include {header}
.param iload = 10u
VSINK  vout 0 0.5
VSENSE vout sink 0
.include {INCLUDES / 'load_sink.sp'}
.control
set num_threads=1
{sweeps}
.endc
.end
"""


def read_mirror(path):
    """(vout, sink current) points of one DC sweep written by ngspice."""
    try:
        levels, currents = trim.read_wrdata(path)
    except trim.TrimError as problem:
        raise ModelError(str(problem)) from None
    if len(levels) < 3:
        raise ModelError(f"{path} holds fewer than three points of the mirror sweep")
    return list(zip(levels, currents))


def dv_threshold(bench, code):
    """dV at the code: 0.5 mV staircase about 15 mV, then 0.1 mV below the first step that fires."""
    coarse = bench.offset(code, trim.TARGET_MV, DV_COARSE_MV, 3.0, 10.0)
    levels = trim.staircase_levels(coarse - DV_COARSE_MV - DV_FINE_MV, DV_FINE_MV, coarse)
    return bench.staircase(code, levels) - DV_FINE_MV / 2


# ---------------------------------------------------------------- model fit
def matrix_parameters(runner, base, vin, start, load, name):
    parameters = dict(base, VIN=vin, V_START=start, ILOAD=load, SETTLE=MATRIX_SETTLE, WINDOW=MATRIX_WINDOW)
    binary = runner.compile(name, "matrix_bench", [MODEL / "matrix_bench.sv", MODEL / "switch_matrix_model.sv",
                                                   MODEL / "nonoverlap_model.sv", MODEL / "decap_model.sv"], parameters)
    return runner.model(binary)


def fit_matrix(runner, measured, base, vdd):
    """R_LOOP, Q_RETURN and E_DRIVE that give the model the transistor matrix's figures.

    The slope of VOUT against load sets R_LOOP, the no-load offset from VIN/2
    sets the charge returned to VOUT, and the no-load energy less the model's
    own conduction and plate losses is the drive energy."""
    vin = measured["vin_mean_v"]
    loaded_start, open_start = 0.486 * vdd, 0.499 * vdd
    slope = (measured["vout_open_v"] - measured["vout_loaded_v"]) / ROUT_LOAD

    def model_slope(r_loop):
        trial = dict(base, R_LOOP=r_loop, Q_RETURN=0.0, E_DRIVE=0.0)
        loaded = matrix_parameters(runner, trial, vin, loaded_start, ROUT_LOAD, "fit_loaded")
        open_ = matrix_parameters(runner, trial, vin, open_start, 0.0, "fit_open")
        return (open_["vout_mean_v"] - loaded["vout_mean_v"]) / ROUT_LOAD

    r_loop = bisect(model_slope, slope, 0.0, R_LOOP_MOST, steps=24)
    plain = matrix_parameters(runner, dict(base, R_LOOP=r_loop, Q_RETURN=0.0, E_DRIVE=0.0), vin, open_start, 0.0, "fit_plain")
    probe = 1e-12
    pushed = matrix_parameters(runner, dict(base, R_LOOP=r_loop, Q_RETURN=probe, E_DRIVE=0.0), vin, open_start, 0.0, "fit_pushed")
    gain = (pushed["vout_mean_v"] - plain["vout_mean_v"]) / probe
    q_return = (measured["vout_open_v"] - plain["vout_mean_v"]) / gain
    losses = matrix_parameters(runner, dict(base, R_LOOP=r_loop, Q_RETURN=q_return, E_DRIVE=0.0), vin, open_start, 0.0, "fit_losses")
    e_drive = (measured["energy_pj"] - losses["energy_pj"]) * 1e-12
    check = matrix_parameters(runner, dict(base, R_LOOP=r_loop, Q_RETURN=q_return, E_DRIVE=0.0), vin, loaded_start, ROUT_LOAD, "fit_check")
    return {
        "R_LOOP": r_loop,
        "Q_RETURN": q_return,
        "E_DRIVE": e_drive,
        "rout_transistor_ohm": (vin / 2 - measured["vout_loaded_v"]) / ROUT_LOAD,
        "rout_model_ohm": (vin / 2 - check["vout_mean_v"]) / ROUT_LOAD,
        "slope_transistor_ohm": slope,
        "slope_model_floor_ohm": model_slope(0.0),
    }


# ---------------------------------------------------------------- model sweep
def sweep_binary(runner, parameters, mirror, load, name):
    offset, slope = mirror[load]
    return runner.compile(name, "model_bench", [MODEL / "model_bench.sv"] + MODEL_SOURCES + [CONTROLLER],
                          dict(parameters, SINK_OFFSET=offset, SINK_SLOPE=slope))


def model_point(runner, parameters, mirror, load, arguments=()):
    binary = sweep_binary(runner, parameters, mirror, load, f"model_{load * 1e6:g}ua")
    found = runner.model(binary, [f"+iload={load:.6e}"] + list(arguments))
    require(found, ("efficiency_pct", "pulse_density", "vout_ratio", "window_s", "window_bursts", "current_a",
                    "vout_update_v"), f"the model at {load * 1e6:g} uA")
    return found


def controller_fit(runner, parameters, mirror, corner):
    """Controller energy per cycle and per period from OpenSTA on two windows of the model's own activity."""
    windows = []
    for load in (LIGHT_LOAD, max(SWEEP_LOADS)):
        vcd = runner.folder / f"controller_{load * 1e6:g}ua.vcd"
        found = model_point(runner, parameters, mirror, load, [f"+vcd={vcd.name}", "+bursts=4", "+cycles=64"])
        start, stop = found["window_start_s"], found["window_stop_s"]
        terms = controller_power(vcd, start, stop, corner, scope=MODEL_SCOPE)
        cycles = found["window_cycles"]
        windows.append((terms["total_scaled"] * (stop - start), cycles, found["pulse_density"] * cycles))
    return controller_terms(windows)


# ---------------------------------------------------------------- transistor converter
def converter_deck(header, netlist, vdd, start, stop, vvp):
    """The steady deck's rig and record, started at the model's operating point."""
    top = "\n".join(line for line in (TOP / "amrhalfrail.spice").read_text().splitlines()
                    if not line.lower().startswith(".include"))
    cosim = (TOP / "controller_cosim.spice").read_text().replace("$ROOT/build/controller.vvp", str(vvp))
    return f"""* model comparison on transistors at {COMPARED_LOAD * 1e6:g} uA
.include {header}
.include {netlist}
.include {trim.STDCELLS}
{cosim}
{top}
.include {INCLUDES / 'trim_nominal.sp'}
.include {INCLUDES / 'converter_rig.sp'}
.include {INCLUDES / 'converter_dut.sp'}
.include {INCLUDES / 'converter_normal_mode.sp'}
.options reltol=2.5e-4

.param iload  = {COMPARED_LOAD}
.param vin0   = {{vdd}}
.param trst   = 22n
.param tstop  = {stop:.4e}
.param vstart = {start:.6f}
.ic v(vout)={{vstart}}

* Phase A at rest, as converter_phase_a.sp sets it, but with the enable
* latch holding EN low: the rig's CK starts low, so a latch holding EN high
* requests phase B at once and swaps the matrix for the first 14 ns.
.ic v(xdut.xcore.xmatrix.t1)={{vdd}} v(xdut.xcore.xmatrix.b1)={{vstart}}
+   v(xdut.xcore.xmatrix.t2)={{vstart}} v(xdut.xcore.xmatrix.b2)=0
.ic v(xdut.xcore.pa)={{vdd}} v(xdut.xcore.pb)=0 v(xdut.xcore.offa)=0 v(xdut.xcore.offb)={{vdd}}
+   v(xdut.xcore.xphase.lat)=0
.ic v(xdut.xcore.vnow)={{vstart}} v(xdut.xcore.vpast)={{vstart}}
.include {INCLUDES / 'converter_record.sp'}
.end
"""


def compared_window(data, settle, least_bursts):
    """(start, stop, bursts): from the first update after settle to the first later update that closes least_bursts bursts.

    The run is made longer than the model expects, so that a slower loop
    still closes the window; the window itself does not grow with it."""
    level = record.logic_level(data)
    updates = record.crossings(data["time"], data["update"], level)
    updates = updates[updates > settle]
    starts = record.burst_starts(data)
    for stop in updates[1:]:
        bursts = int(((starts > updates[0]) & (starts < stop)).sum())
        if bursts >= least_bursts:
            return float(updates[0]), float(stop), bursts
    raise record.RecordError(f"fewer than {least_bursts} bursts between updates after {settle * 1e6:.3g} us: the run is too short")


def converter_point(runner, header, netlist, vdd, corner, capacitor_corner, model_50):
    interval = model_50["window_s"] / model_50["window_bursts"]
    settle = 22e-9 + SETTLE_BURSTS * interval
    stop = settle + (COMPARED_BURSTS + SPARE_BURSTS) * interval
    vvp = runner.folder / "controller.vvp"
    if not COSIM_VVP.is_file():
        raise ModelError(f"{COSIM_VVP} is missing; build the controller first")
    shutil.copyfile(COSIM_VVP, vvp)
    runner.spice("converter", converter_deck(header, netlist, vdd, model_50["vout_update_v"], stop, vvp))
    data = record.read(runner.folder / "converter.dat")
    start, end, bursts = compared_window(data, settle - interval / 2, COMPARED_BURSTS)
    supplied, delivered = record.energies(data, start, end, capacitor_corner)
    controller = controller_energy(runner.folder / "controller.vcd", start, end, corner)
    density, cycles = record.pulse_density(data, start, end)
    time_points = data["time"]
    mean_vout = record.mean_over(time_points, data["vout"], start, end)
    current, error = record.load_current(data, start, end)
    return {
        "efficiency_pct": record.finite("efficiency", delivered / (supplied + controller) * 100),
        "pulse_density": density,
        "vout_ratio": mean_vout / record.mean_over(time_points, data["vin"], start, end),
        "current_a": current,
        "load_error_pct": error,
        "window_cycles": cycles,
        "window_bursts": bursts,
        "controller_pj_per_cycle": controller / cycles * 1e12,
    }


# ---------------------------------------------------------------- procedure
def environment():
    folder, header, netlist, vdd = trim.environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ModelError("SIGNOFF_CORNER is not set")
    capacitor_corner = os.environ.get("SIGNOFF_CAP", "typ")
    if capacitor_corner not in record.CAPACITOR_CORNERS:
        raise ModelError(f"capacitor corner '{capacitor_corner}' is not one of {', '.join(record.CAPACITOR_CORNERS)}")
    return folder, header, netlist, vdd, corner, capacitor_corner


def extract(runner, header, netlist, vdd, capacitor_corner):
    """Every model parameter at the corner, from the block runs."""
    scale = record.CAPACITOR_CORNERS[capacitor_corner]
    values = capacitances()
    base = {
        "C_FLY": values["c_fly"] * scale,
        "C_OUTPUT": values["c_output"] * scale,
        "C_DECAP": values["c_decap"] * scale,
        "C_PLATE": plate_capacitance(netlist.read_text()),
    }

    matrix = figures_from(runner.spice("matrix", matrix_deck(header, netlist, vdd)))
    require(matrix, ("vin_mean_v", "vout_loaded_v", "vout_open_v", "energy_pj", "clocked_pj", "phase_delay_ns"), "the matrix runs")
    base["DELAY_NS"] = matrix["phase_delay_ns"]
    fitted = fit_matrix(runner, matrix, base, vdd)

    code = trim.nominal_code()
    front = figures_from(runner.spice("front_end", front_end_deck(header, netlist, vdd, code)))
    require(front, ("front_end_pj", "update_extra_pj", "decision_rise_ns", "decision_fall_ns"), "the front-end run")
    bench = trim.Bench(runner.folder, header, netlist, vdd)
    dv = dv_threshold(bench, code)
    runner.spice_runs += bench.runs

    parameters = dict(base, R_LOOP=fitted["R_LOOP"], Q_RETURN=fitted["Q_RETURN"], E_DRIVE=fitted["E_DRIVE"],
                      DV_NOMINAL=dv * 1e-3, NOMINAL_CODE=code,
                      DECISION_NS=max(front["decision_rise_ns"], front["decision_fall_ns"]),
                      E_CLOCKED=(front["front_end_pj"] + matrix["clocked_pj"]) * 1e-12,
                      E_UPDATE=front["update_extra_pj"] * 1e-12, VIN=vdd, V_START=0.47 * vdd)
    notes = dict(fitted, rout_bench_energy_pj=matrix["energy_pj"], nonoverlap_pj=matrix["clocked_pj"],
                 front_end_pj=front["front_end_pj"])
    return parameters, notes


def mirror_fits(runner, header):
    runner.spice("mirror", mirror_deck(header, SWEEP_LOADS))
    fits = {}
    for index, load in enumerate(SWEEP_LOADS):
        points = read_mirror(runner.folder / f"mirror_{index}.txt")
        offset, slope = line_fit([(vout, current / load) for vout, current in points])
        fits[load] = (offset, slope)
    return fits


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m tools.model",
                            description="model parameters from block runs, the model's sweep and the transistor comparison").parse_args(argv)
    started = time.process_time()
    try:
        folder, header, netlist, vdd, corner, capacitor_corner = environment()
        runner = Runner(folder)
        mirror = mirror_fits(runner, header)
        parameters, notes = extract(runner, header, netlist, vdd, capacitor_corner)
        per_cycle, per_period = controller_fit(runner, parameters, mirror, corner)
        parameters.update(E_CONTROL_CYCLE=per_cycle, E_CONTROL_PERIOD=per_period)

        sweep = {load: model_point(runner, parameters, mirror, load) for load in SWEEP_LOADS}
        transistors = converter_point(runner, header, netlist, vdd, corner, capacitor_corner, sweep[COMPARED_LOAD])
    except (ModelError, trim.TrimError, record.RecordError, PowerError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    model_50 = sweep[COMPARED_LOAD]
    (folder / "model_sweep.json").write_text(json.dumps({
        "corner": corner,
        "parameters": parameters,
        "notes": notes,
        "model": [dict(sweep[load], iload_a=load) for load in SWEEP_LOADS],
        "transistors": [dict(transistors, iload_a=COMPARED_LOAD)],
    }, indent=1) + "\n")

    print(f"eff50_error_pts = {points_error(model_50['efficiency_pct'], transistors['efficiency_pct']):.4f}")
    print(f"eff10_pct = {sweep[LIGHT_LOAD]['efficiency_pct']:.4f}")
    print(f"eff50_model_pct = {model_50['efficiency_pct']:.4f}")
    print(f"eff50_transistor_pct = {transistors['efficiency_pct']:.4f}")
    print(f"density50_model = {model_50['pulse_density']:.4f}")
    print(f"density50_transistor = {transistors['pulse_density']:.4f}")
    print(f"ratio50_model = {model_50['vout_ratio']:.5f}")
    print(f"ratio50_transistor = {transistors['vout_ratio']:.5f}")
    print(f"sink50_model_ua = {model_50['current_a'] * 1e6:.3f}")
    print(f"sink50_transistor_ua = {transistors['current_a'] * 1e6:.3f}")
    print(f"load50_transistor_error_pct = {transistors['load_error_pct']:.4f}")
    for load in SWEEP_LOADS:
        print(f"eff_{load * 1e6:g}ua_pct = {sweep[load]['efficiency_pct']:.4f}")
        print(f"density_{load * 1e6:g}ua = {sweep[load]['pulse_density']:.4f}")
    print(f"r_loop_ohm = {parameters['R_LOOP']:.3f}")
    print(f"rout_transistor_ohm = {notes['rout_transistor_ohm']:.3f}")
    print(f"rout_model_ohm = {notes['rout_model_ohm']:.3f}")
    print(f"q_return_pc = {parameters['Q_RETURN'] * 1e12:.4f}")
    print(f"e_drive_pj = {parameters['E_DRIVE'] * 1e12:.4f}")
    print(f"dv_mv = {parameters['DV_NOMINAL'] * 1e3:.3f}")
    print(f"decision_ns = {parameters['DECISION_NS']:.3f}")
    print(f"e_clocked_pj = {parameters['E_CLOCKED'] * 1e12:.4f}")
    print(f"e_update_pj = {parameters['E_UPDATE'] * 1e12:.4f}")
    print(f"e_control_cycle_pj = {parameters['E_CONTROL_CYCLE'] * 1e12:.4f}")
    print(f"e_control_period_pj = {parameters['E_CONTROL_PERIOD'] * 1e12:.4f}")
    print(f"controller50_transistor_pj = {transistors['controller_pj_per_cycle']:.4f}")
    children = os.times().children_user + os.times().children_system
    print(f"spice runs {runner.spice_runs}, model runs {runner.model_runs}, "
          f"child CPU {children:.1f} s, own CPU {time.process_time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
