<!-- ---------------------------------------------------------------- -->
<!-- README.md  real-number model of the converter                      -->
<!-- ---------------------------------------------------------------- -->

# amrhalfrail real-number model

## 1. Design

The model is a real-number SystemVerilog description of the switch matrix, the non-overlap timing, both samplers, the test mux, the comparator, the load and the decap. It runs the controller's own RTL (`rtl/controller.sv`) unchanged inside the top, `amrhalfrail_model`, clocked at 20 MHz in Icarus (`iverilog -g2012`). One block is one file, and each file holds the equations of its block.

The switch matrix keeps the voltages across both fly capacitors and on the output node as state, and advances them in closed form from one event to the next (a clock edge, a phase edge, a change of load). No time step is involved, so a sweep from 10 uA to 1 mA runs in well under a second.

## 2. Top-level ports

The ports of `amrhalfrail_model` are listed below. The logic ports follow the IP's pins, and the real ports carry volts, amperes and joules.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| ck | input | logic | 20 MHz clock |
| rst_n | input | logic | reset, active low; the controller's resets act on an edge, so a bench starts it with a falling edge |
| mode | input | logic [2:0] | MODE pins, decoded by the controller |
| trim | input | logic [4:0] | TRIM pins, offset binary |
| vin | input | real | supply, V |
| iload | input | real | current of the load sink, A |
| pad_now | input | real | PAD_NOW, V, taken by the V_NOW sampler in trim mode |
| pad_past | input | real | PAD_PAST, V, taken by the V_PAST sampler in trim mode |
| en | output | logic | burst enable from the controller |
| update | output | logic | V_PAST update from the controller |
| fire | output | logic | comparator decision |
| test_out | output | logic | TEST_OUT, the decision in trim mode |
| vout | output | real | output voltage, V |
| vnow | output | real | held V_NOW, V |
| vpast | output | real | held V_PAST, V |
| energy_in | output | real | energy drawn from VIN since time zero, clocked blocks and controller included, J |
| energy_load | output | real | energy delivered into the load since time zero, J |
| energy_stored | output | real | energy on the output, decap and fly capacitors, J |
| vout_integral | output | real | integral of VOUT since time zero, V s |
| cycles | output | int | rising CK edges since time zero |
| periods | output | int | switching periods since time zero |
| updates | output | int | V_PAST updates since time zero |

A testbench compiles `model/amrhalfrail_model.sv`, the block files `model/*_model.sv` and `rtl/controller.sv` with its own top (`iverilog -g2012 -s TOP ...`), as `model/model_bench.sv` does. The parameters of the top hold typical values, so the model runs without any set. `tools/model.py` replaces them with the values extracted at a corner.

## 3. Equations

### 3.1 Switch matrix

In phase A, C1 sits between VIN and VOUT and C2 between VOUT and VSS; phase B swaps them. Each capacitor reaches VOUT through a loop of two switches of total resistance R_LOOP. With v1 and v2 the voltages across the fly capacitors, the loop voltages are x = VIN - v - VOUT for the capacitor in series and x = v - VOUT for the one in parallel. C_node is the output capacitor and the decap, and I is the load current, constant between two events. The sum s and the difference d of the two loop voltages then obey

    ds/dt = -s / tau_s + 2 I / C_node,    1 / tau_s = (1 / C_FLY + 2 / C_node) / R_LOOP
    dd/dt = -d / tau_d,                   tau_d = R_LOOP C_FLY

and both are solved in closed form over each interval. The charge that each loop moves into VOUT follows from their integrals, and the charge of the series loop is drawn from VIN. With ideal switches each swap closes 4 C_FLY / (C_node + 2 C_FLY) of the deficit VIN/2 - VOUT, 27 % with the nominal capacitors. That is the slow switching limit with a finite output capacitor: 54.2 Ohm at 20 MHz and 200 uA, against 1 / (8 C_FLY f) = 62.5 Ohm for a stiff output. A finite R_LOOP adds the fast switching limit, once tau_d approaches half a period.

At each phase edge one bottom plate rises from VSS to VOUT and takes C_PLATE VOUT from the output, and the top-gate drivers return Q_RETURN / 2 to it. E_DRIVE, the energy of the gates, drivers and non-overlap generator for one period, is drawn from VIN at the edge that starts phase B. The matrix stays in phase A between bursts, so both fly capacitors keep following VOUT.

### 3.2 Timing, samplers and comparator

The non-overlap model delays CK by D: the matrix goes to phase B at F + D if EN is high then, and returns to phase A at R + D. Both samplers take VOUT through the test mux (or the pads in trim mode) at the falling edge of the sampling clock, V_NOW at every edge and V_PAST when UPDATE is high, and add their pedestal. V_PAST droops at DROOP between updates. The comparator sets FIRE DECISION_NS after the falling edge when V_PAST - V_NOW exceeds dV, with dV = DV_NOMINAL + DV_STEP (TRIM - NOMINAL_CODE), and holds it until the next decision. The sampling clock lags CK by 0.1 ns and the controller's clock by 0.3 ns, as the clock buffer and the co-simulation bridges do, so that UPDATE falls after V_PAST has been held.

### 3.3 Load and energy

The load is the testbenches' cascode mirror sink: iload is its nominal current, and above 0.1 V it draws iload (SINK_OFFSET + SINK_SLOPE VOUT). Below 0.1 V it falls linearly to zero. The decap model reports its capacitance to the matrix, which owns the output node.

The energy drawn from VIN is the charge of the series loops times VIN, plus E_DRIVE for each period, E_CLOCKED and E_CONTROL_CYCLE for each cycle, E_CONTROL_PERIOD for each period and E_UPDATE for each V_PAST update. The delivered energy is the integral of I VOUT plus the change of energy stored on the output, the decap and the fly capacitors. Efficiency is taken from one update to a later one, as on the transistors.

## 4. Parameters

`python3 -m tools.model` extracts every parameter at its corner from short transistor runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The table gives each parameter and its source.

| Parameter | Meaning | Source |
|---|---|---|
| C_FLY, C_OUTPUT, C_DECAP | fly, output and decap capacitance | `benches/include/capacitance.sp`, scaled by the corner's capacitor factor |
| C_PLATE | bottom plate of one fly capacitor | the cparasitic estimates on B1 in the switch matrix netlist |
| DELAY_NS | CK falling to PB rising | matrix run, 200 uA, EN high |
| R_LOOP | resistance of one capacitor loop | bisection of the model's matrix bench until the slope of mean VOUT from no load to 200 uA matches the matrix run's |
| Q_RETURN | charge returned to VOUT a period | the matrix run's no-load VOUT above VIN/2, against the model's at the fitted R_LOOP |
| E_DRIVE | drive energy a period | the matrix run's no-load energy a period, less the model's own at the fitted R_LOOP and Q_RETURN |
| DV_NOMINAL, NOMINAL_CODE | dV at the nominal code | trim staircase of `tools/trim.py` at 0.5 mV, then 0.1 mV below the first step that fires, minus half a step |
| DECISION_NS | decision time, 14 mV beyond dV | front-end run |
| E_CLOCKED | energy of every cycle: sampling clock buffer, samplers, test mux, comparator, non-overlap generator with EN low | front-end run (cycles without update or decision) and matrix run with EN low |
| E_UPDATE | extra energy of a V_PAST update | front-end run |
| E_CONTROL_CYCLE, E_CONTROL_PERIOD | controller energy a cycle and a switching period | OpenSTA through `tools/power.py` on the model's own controller activity in two windows, at 10 uA and 1 mA |
| SINK_OFFSET, SINK_SLOPE | the sink's current against VOUT | DC sweep of the testbenches' sink (`benches/include/load_sink.sp`) from 0.4 to 0.7 V at each nominal current, fitted by a line |
| PEDESTAL_NOW, PEDESTAL_PAST, DROOP | sampler pedestals and V_PAST droop | left at zero: the trim staircase takes both samplers through their hold sequence, so the pedestal difference is part of dV, and the droop bench reads at most 0.21 mV over 32 cycles |

The matrix run is a short form of the rout bench (four periods of settling and eight measured, at 200 uA and at no load, and four with EN low). The front-end run holds the test mux, both samplers, the sampling clock buffer and the comparator at 0.475 VIN for eight cycles, with one update and a 30 mV step that fires the comparator.

## 5. Bench and results

The bench `model` in `signoff/amrhalfrail.toml` runs `python3 -m tools.model` once a corner. It extracts the parameters of section 4, sweeps the model from 10 uA to 1 mA of nominal load current (13 points, each from the first update after 300 cycles over at least eight bursts and 200 cycles), and runs the transistor converter at 50 uA for the comparison. It prints `eff50_error_pts` (|model - transistors| at 50 uA), `eff10_pct`, the efficiency and pulse density of every sweep point, and the extracted parameters, and writes `model_sweep.json` in its run folder for `tools/plot_model.py`. Any failed simulation or measurement ends it with a non-zero exit.

The transistor run uses the steady deck's rig, record and measurement code, but starts at the model's output level at an update, with the fly capacitors at their phase-A levels and the enable latch empty, and runs one burst of settling and two bursts of window, plus two bursts of margin. Before the steady deck itself started near the operating point with the latch empty, its window at tt and 50 uA opened while the output was still settling, and its single-burst windows rose from 56.4 % to 59.8 % over the run; the short run matched the settled loop within 0.2 points.

The figures below come from the last full sign-off run (`.ci/run` on a clean clone, commit 20aba4a), with the test mux, both samplers and the comparator extracted, the switch matrix and non-overlap generator as schematics, and the routed controller. Both the model and the transistor run load VOUT with the benches' cascode sink at its nominal current.

| Corner | Model at 50 uA (%) | Transistors at 50 uA (%) | Difference (points) | Model at 10 uA (%) | Density, model / transistors | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 56.25 | 55.79 | 0.46 | 25.95 | 0.091 / 0.083 | 430 |
| ss_cold | 58.60 | 58.84 | 0.24 | 28.47 | 0.071 / 0.059 | 517 |
| ff_hot | 51.25 | 50.99 | 0.26 | 21.98 | 0.100 / 0.100 | 443 |

The specification's model row (within 3 points at 50 uA) is met at every corner. Its stretch row (40 % at 10 uA) is not: at tt the clocked energy of 0.46 pJ and the controller's 0.26 pJ a cycle draw about 14 uW, against the 5.7 uW that 10 uA takes at 0.57 V. At ss_cold the model settles at 0.4573 VIN at 50 uA and the transistors at 0.4548, below the 0.46 floor of the function row (doc/failures/converter_steady_settling.md).

The parameters that the same run extracted are listed below.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| R_out of the matrix run (Ohm) | 54.98 | 86.56 | 56.46 |
| R_LOOP (Ohm) | 47.6 | 163.6 | 28.6 |
| Q_RETURN (pC) | 1.59 | 1.48 | 1.86 |
| E_DRIVE (pJ) | 3.55 | 2.87 | 4.49 |
| dV (mV) | 15.55 | 14.65 | 15.15 |
| DECISION_NS (ns) | 1.64 | 3.49 | 1.03 |
| E_CLOCKED (pJ) | 0.457 | 0.346 | 0.646 |
| E_UPDATE (pJ) | 0.134 | 0.102 | 0.163 |
| E_CONTROL_CYCLE, E_CONTROL_PERIOD (pJ) | 0.258, 0.460 | 0.210, 0.363 | 0.357, 0.450 |
| Controller on the transistors at 50 uA (pJ a cycle) | 0.303 | 0.231 | 0.422 |

The model also lands near the transistors at 200 uA, which no row compares: 70.6, 71.9 and 67.9 % at tt, ss_cold and ff_hot against 70.4, 72.3 and 67.4 % in the steady runs of the same sign-off run (design notes, section 8.3).

The bench runs the model about 70 times, for the fits and the sweep, in about 3 s. The CPU time above is nearly all ngspice, most of it in the transistor converter run, and was taken with eight runs at a time on an eight-core machine.

## 6. What the model leaves out

- dV is the trim staircase's. In the loop the comparator fires one to three samples later than in the model at 50 uA, so the model's pulse density is 11 to 25 % higher there. A front-end run on a fixed copy of the loop's waveform could not give the loop's threshold, since the decision near threshold depends on the cycles before it (failure note "model: dV taken from the loop's own waveform disagreed with itself").
- Both loops of the matrix share one R_LOOP, and the dead time is not modelled. The phase edges are the fixed delay from CK to PB.
- The sampler pedestals, the V_PAST droop, the sampler tracking residue and the comparator kickback are left at zero.
- Leakage of the matrix and the charge that the sense path takes from VOUT between periods are not modelled. The no-load account puts them at about 0.5 pJ a period at tt.
- The sink's line is fitted from 0.4 to 0.7 V. Below it, the sink is only roughly right, so start-up from 0 V is qualitative.
- The controller's energy is a line in cycles and switching periods, from two windows of the model's own activity on the routed netlist with its parasitics (`tools/power.py`).
