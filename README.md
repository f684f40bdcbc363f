<!-- ---------------------------------------------------------------- -->
<!-- README.md  amrhalfrail, a reference-free 2:1 supply halver         -->
<!-- ---------------------------------------------------------------- -->

# amrhalfrail

amrhalfrail is a fully on-chip 2:1 switched-capacitor converter in IHP SG13G2. It makes a near-threshold logic rail of about half its 1.08 to 1.32 V input for a wearable health-monitor chip, with no voltage reference. The output is sampled every clock cycle (V_NOW) and once after every recharge (V_PAST). A clocked comparator with a built-in offset dV of 15 mV fires a burst of the switch matrix when V_PAST - V_NOW exceeds dV, so the pulse density follows the load. A 5-bit periodic-activation counter forces a burst and an update of V_PAST every 32 cycles.

## 1. Block diagram

The analog blocks are hand-written SPICE subcircuits on sg13_lv MOS and cap_cmim in `cells/`, one block a file. The controller is synthesisable SystemVerilog in `rtl/`, simulated inside every whole-converter bench through ngspice's d_cosim with Icarus, and its outputs reach the analog blocks through kit buffers.

```
 VIN ──┬───────────────────────────────────────────────┐
       │                                               │
  CK ──┴─► nonoverlap ──PA,PB──► switch_matrix ───────┴──► VOUT ──► 1 nF decap + cascode sink (bench)
            ▲     ▲               C1, C2 = 100 pF           │
            │EN   └──OFFA,OFFB──  300 pF output             │
            │                         ┌──────── test_mux ◄─┘
       controller ◄─FIRE── comparator ◄─ V_PAST ◄─ sample_hold (UPDATE)
        (expander,         (StrongARM,  V_NOW  ◄─ sample_hold (every cycle)
         PAS counter,       TRIM[4:0])
         update strobe,          PAD_NOW, PAD_PAST ◄─► test_mux
         mode decode) ─UPDATE, TRIMSEL, OBSSEL─►
```

The blocks and their ports are listed in the table below.

| Block | File | Ports |
|---|---|---|
| switch_matrix | cells/switch_matrix.spice | VIN VOUT VSS PA PB OFFA OFFB |
| nonoverlap | cells/nonoverlap.spice | CK EN OFFA OFFB PA PB VIN VSS |
| sample_hold | cells/sample_hold.spice | IN OUT CK SAMPLE VIN VSS |
| comparator | cells/comparator.spice | INP INN CK TRIM4..TRIM0 FIRE VIN VSS |
| test_mux | cells/test_mux.spice | VOUT PAD_NOW PAD_PAST IN_NOW IN_PAST HELD_NOW HELD_PAST TRIMSEL OBSSEL VIN VSS |
| controller | rtl/controller.sv | clk rst_n fire mode[2:0] en update trimsel obssel test_out |
| amrhalfrail (top) | top/amrhalfrail.spice | VIN VOUT VSS CK RST_N TRIM4..TRIM0 MODE2..MODE0 PAD_NOW PAD_PAST TEST_OUT |

OFFA and OFFB report that every switch of a phase is off, sensed at the switch gates, so the non-overlap latch turns a phase on only after the opposing switches have stopped conducting.

The top level ties the supply pins of `amrhalfrail_core` together. The core gives each block group its own supply pin (matrix, non-overlap, sampling clock, samplers with the test mux, comparator, controller buffers), so the no-load bench meters each group. The comparator, both samplers and the test mux are drawn by klayout.db scripts in `layout/`, and all three are simulated from their extraction in every converter bench. The project's own architecture, as built, is in `doc/architecture.rst`, the design notes are in `doc/design_notes.rst`, and the datasheet is `doc/datasheet.md`. The real-number model of the matrix, samplers and comparator, which runs the controller's RTL inside it, is in `model/` and described in `model/README.md`.

## 2. Results

Every figure below comes from one `signoff run signoff/amrhalfrail.toml` of these sources, made by `.ci/run` on a clean clone, with the test mux, both samplers and the comparator simulated from their extraction, the switch matrix and the non-overlap generator from their schematics, and the controller in co-simulation. signoff marks a converter figure "on the schematic" because part of its netlist is a schematic. The worst value over the corners is given, with where it occurred. Rows that are not met are listed in `signoff/pending` with their best figure and the attempts made.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulates by pulse density at 50 uA, typical corner (Vout/Vin) | at least 0.46, at most 0.5 | 0.47202 |  | tt iload=5e-05 | 0.47202 | 0.47202 | met on the schematic |
| Regulates by pulse density at 50 uA, every corner (Vout/Vin) | at least 0.46, at most 0.5 | 0.45818 |  | ss_cold iload=5e-05 | 0.45818 | 0.47696 | missed on the schematic |
| Mean Vout from 20 to 200 uA (Vout/Vin) | at least 0.46, at most 0.5 | 0.46284 |  | ss_cold iload=0.0002 | 0.46284 | 0.47747 | met on the schematic |
| Output ripple at 200 uA, peak to peak | at most 30 | 25.278 | mV | ff_hot iload=0.0002 | 22.108 | 25.278 | met on the schematic |
| Spread of comparator-fired burst intervals at 50 uA, (max - min) / mean | at most 0.5 | 0.059436 |  | ss_cold iload=5e-05 | 1.5249e-08 | 0.059436 | met on the schematic |
| Start-up from 0 V with a 200 uA sink, cycle-averaged Vout within 30 mV of final | at most 10 | 1.7051 | us | ss_cold | 1.3051 | 1.7051 | met on the schematic |
| Efficiency at 50 uA, controller included | at least 55 | 51.54 | % | ff_hot iload=5e-05 | 51.54 | 57.206 | missed on the schematic |
| Efficiency at 200 uA, controller included | at least 70 | 67.424 | % | ff_hot iload=0.0002 | 67.424 | 72.299 | missed on the schematic |
| No-load input power, controller included | at most 24 | 16.457 | uW | tt | 16.457 | 16.457 | met on the schematic |
| Comparator \|dV - 15 mV\| after trim, mismatch samples at typical | at most 3 | 1.5 | mV | tt sample 18 | 0 | 1.5 | met |
| Comparator dV before trim, standard deviation over mismatch samples | no limit | 3.0701 | mV | tt, sigma of 30 samples | 3.0701 | 3.0701 | measured (stretch) |
| Comparator dV at the nominal trim code, at each corner | no limit | 16 | mV | tt | 15 | 16 | measured (stretch) |
| Model efficiency at 50 uA against transistors, absolute difference | at most 3 | 0.4587 | points | tt | 0.2414 | 0.4587 | met on the schematic |
| Model efficiency at 10 uA | at least 40 | 21.976 | % | ff_hot | 21.976 | 28.471 | missed on the schematic (stretch) |
| Controller self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller routed by the kit's stock flow, routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst setup and hold slack, slow corner, 5% derate | at least 0 | 0.37 | ns | tt | 0.37 | 0.37 | met |
| Controller worst setup and hold slack, fast corner, 5% derate | at least 0 | 0.16 | ns | tt | 0.16 | 0.16 | met |
| Switch matrix output resistance in continuous switching | at most 90 | 86.019 | Ohm | ss_cold | 54.26 | 86.019 | met on the schematic |
| Switch matrix and drivers, energy per switching period | at most 0.8 | 2.9651 | pJ | tt | 2.9651 | 2.9651 | missed on the schematic |
| Dead time between opposing switches, at the switch gates | at least 0.3 | 0.32049 | ns | ff_hot | 0.32049 | 0.4595 | met on the schematic |
| Longest dead time between opposing switches | at most 2 | 1.9411 | ns | ss_cold | 0.98568 | 1.9411 | met on the schematic |
| Non-overlap delay D from CK to the phase edge | at least 7, at most 15 | 7.8248 | ns | ff_hot | 7.8248 | 11.025 | met on the schematic |
| Comparator decision time after the falling clock edge | at most 4 | 4.474 | ns | ss_cold | 1.062 | 4.474 | missed |
| Comparator decisions 0.05 mV from dV with a runt or an unfinished FIRE edge | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wrong comparator decisions, common mode from 0 V to 0.6 VIN | at most 0 | 2 |  | ss_cold | 1 | 2 | missed |
| Held V_PAST less held V_NOW after one update, same input | at most 0.3 | 0.21481 | mV | ss_cold | 0.033677 | 0.21481 | met on the schematic |
| Held V_PAST droop over 32 cycles | at most 1 | 0.15613 | mV | ff_hot | 0.01539 | 0.15613 | met on the schematic |
| Comparator dV at the nominal trim code, typical corner | at least 12.6, at most 18.2 | 16 | mV | tt | 16 | 16 | met |
| Cycles from trim back to normal until the first V_PAST update | at most 33 | 4.4275 | cycles | tt | 4.4275 | 4.4275 | met on the schematic |
| Clocked energy per cycle at no load, all blocks and the controller | at most 0.35 | 0.7434 | pJ | tt | 0.7434 | 0.7434 | missed on the schematic |
| Clocked energy per cycle at no load, at each corner | no limit | 0.7434 | pJ | tt | 0.58068 | 1.0056 | measured on the schematic (stretch) |
| Matrix energy per switching period in the loop at no load | no limit | 3.8677 | pJ | tt | 3.2385 | 5.4121 | measured on the schematic (stretch) |
| Mean Vout in observe mode at 200 uA, entry included (Vout/Vin) | at least 0.46, at most 0.5 | 0.46179 |  | ss_cold | 0.46179 | 0.4775 | met on the schematic |
| Worst pad less held node at the sampling instants, 0.5 us after entry into observe mode | at most 20 | 20.158 | mV | ff_hot | 15.559 | 20.158 | missed on the schematic |
| Steady runs, mean sink current over the window against the nominal | at least -1, at most 1 | 0.63017 | % | ff_hot iload=0.0002 | 0.055014 | 0.63017 | met on the schematic |
| Start-up run, mean sink current over the final cycles against the nominal | at least -1, at most 1 | 0.63065 | % | ff_hot | 0.10499 | 0.63065 | met on the schematic |
| Observe-mode run, mean sink current over the window against the nominal | at least -1, at most 1 | 0.63099 | % | ff_hot | 0.10399 | 0.63099 | met on the schematic |
| Model comparison run on transistors, mean sink current over the window against the nominal | at least -1, at most 1 | 0.4528 | % | ff_hot | 0.0556 | 0.4528 | met on the schematic |

The run was made at commit 20aba4a; the commits after it change documents, plots and pending text only. The model, logic and flow rows come from command benches (real-number model, Icarus and OpenROAD). Each load is the mean current of the bench's cascode sink over the measured window, within 1 % of the nominal load at every point (the four load rows). The datasheet, `doc/datasheet.md`, gives the same figures with minimum, typical and maximum over the corners.

The row "Mean Vout from 20 to 200 uA" is read at 20 and 200 uA only. At ss_cold the output is below 0.46 VIN between those points, from 50 to 120 uA: 0.4582 VIN at 50 uA in this run and 0.4508 VIN at 120 uA in a steady run at ss_cold with the sink at 120 uA (signoff sim, front end extracted). Both are listed in `signoff/pending` (function, vout_band_midload).

The three drawn cells are judged in configurations of their own, and `signoff run` of `signoff/comparator.toml`, `signoff/sample_hold.toml` and `signoff/test_mux.toml` each ends SIGNOFF PASS. The drawn comparator decides 20 mV outside its trim range in 1.54, 3.75 and 0.96 ns at tt, ss_cold and ff_hot against its 4 ns row.

The steady runs at the typical corner are plotted below (test mux, samplers and comparator extracted, run steady of the same signoff run, made by `make plots`).

![Steady state at tt and 50 uA](doc/plots/steady_tt_50ua.png)

![Steady state at tt and 200 uA](doc/plots/steady_tt_200ua.png)

## 3. Use

Two commands do all the set-up on a fresh machine of this kind and run the work. Both install the Python packages of `requirements.txt` from PyPI first.

| Command | What it does |
|---|---|
| `make sim` | Builds the controller and the layouts, then runs the whole converter at the typical corner and 50 uA and prints Vout/Vin, ripple, efficiency and pulse density |
| `make check` | Builds everything from source, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` calls `make check`. The tools that the machine image carries are used where they lie: ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`), OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout and its Python module, and the IHP SG13G2 kit under `$PDK_ROOT`. `make setup` stops with a message if one of them is missing. Other targets are listed below.

| Target | What it does |
|---|---|
| `make layout` | Draws the comparator, the sample-and-hold and the test mux into `build/layout/` |
| `make layout-plots` | Writes the layout pictures in `doc/plots/` |
| `make flow` | Places and routes the controller with the kit's OpenROAD flow into `build/flow/` (part of `make build`) |
| `make flow-plot` | Writes the picture of the routed controller in `doc/plots/` |
| `make model` | Runs the model bench at the three corners into `build/model/` |
| `make model-plot` | Plots the model sweep of a model bench run |
| `make plots` | Plots the steady, start-up, trim and model runs of the last sign-off run, the datasheet's curves |
| `make cosim-check` | Clocks the controller's co-simulation wrapper alone and prints its PAS and burst timing |
| `make crossings` | Runs the block benches at the crossed corners of `benches/crossings/crossings.toml`, outside CI |

One bench at one corner runs with `signoff sim signoff/amrhalfrail.toml BENCH --corner tt`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges what the project builds and builds nothing itself. Only the verdict SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`, which CI prints, with the best figure reached so far.

The configuration `signoff/amrhalfrail.toml` includes the locked limits `signoff/amrhalfrail.limits.toml` and adds the benches and the project's own block rows. Every row runs at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 70 C, bcs passives) unless it names its corners. `signoff/comparator.toml`, `signoff/sample_hold.toml` and `signoff/test_mux.toml` are of kind analog: DRC, LVS and extraction of each drawn cell, with one row on that cell alone at the same three corners. In the converter the test mux, both samplers and the comparator are simulated from their extraction, and the switch matrix and the non-overlap generator from their schematics; signoff marks each figure accordingly.

## 5. Benches

The benches are plain ngspice decks in `benches/`, except those that must be commands (the trim search, the decision bench, the model, the logic benches and the flow). The converter decks share `benches/include/converter_rig.sp` (supply, 20 MHz clock through 50 Ohm, reset, trim pins, pads, 1 nF decap, analysis options) and its load, `benches/include/load_sink.sp`, a cascode mirror sink that takes the nominal load current at any output level from about 0.3 V up. `benches/include/capacitance.sp` holds the output and fly capacitance for every stored-energy correction. The table says what each bench measures.

| Bench | Configuration | Measures |
|---|---|---|
| steady | amrhalfrail | Vout/Vin, ripple, efficiency with the controller, pulse density, burst spread and the sink's mean current against the nominal, whole converter at 20, 50 and 200 uA |
| startup | amrhalfrail | settling of the cycle-averaged Vout from 0 V with a 200 uA sink, and the sink's mean current over the final cycles |
| noload | amrhalfrail | no-load input power, and the energy account: each supply group metered, energy a cycle of every clocked group and a switching period of the matrix |
| modechange | amrhalfrail | cycles from trim mode back to normal until the first V_PAST update |
| observe | amrhalfrail | Vout/Vin in observe mode at 200 uA, the pad error against the held nodes, and the sink's mean current |
| trim | amrhalfrail | the tester's trim search over 30 fixed-seed mismatch samples at tt: dV before trim and the trimmed error |
| drift | amrhalfrail | dV at the nominal code at each corner |
| decision | amrhalfrail | dV at its corner, decision time, comparator energy and near-threshold decisions |
| inputrange | amrhalfrail | wrong comparator decisions for a common mode from 0 V to 0.6 VIN |
| droop | amrhalfrail | V_PAST droop over 32 cycles and the pedestal of the two samplers with the operating strobe |
| model | amrhalfrail | the real-number model (`model/`) with its parameters from short block runs at the corner, swept from 10 uA to 1 mA, against a short transistor run at 50 uA |
| logic | amrhalfrail | the controller's self-checking bench around the model and its reset bench, in Icarus |
| flow | amrhalfrail | routing violations and the worst setup and hold slack of the routed controller at the slow and fast Liberty, with a 5 % derate |
| rout | amrhalfrail | switch matrix output resistance, energy a switching period, clocked energy with EN low |
| deadtime | amrhalfrail | delay D and the dead time at the switch gates, with a start-up case |
| mux_ron | test_mux | on-resistance of the four sampler input paths, drawn cell |
| sh_track | sample_hold | tracking error after one phase, drawn cell |
| cmp_decision | comparator | decision time 20 mV outside the trim range, drawn cell |

The bench times of the last full run are given below, from the writing of each deck to the last line of its log (`python3 -m tools.benchtable`).

| Bench | Point | Cycles | Seconds |
|---|---|---|---|
| deadtime | ff_hot |  | 21 |
| deadtime | ss_cold |  | 25 |
| deadtime | tt |  | 21 |
| droop | ff_hot |  | 126 |
| droop | ss_cold |  | 116 |
| droop | tt |  | 110 |
| inputrange | ff_hot |  | 61 |
| inputrange | ss_cold |  | 44 |
| inputrange | tt |  | 51 |
| modechange | tt | 70 | 388 |
| noload | ff_hot | 132 | 571 |
| noload | ss_cold | 132 | 554 |
| noload | tt | 132 | 588 |
| observe | ff_hot |  | 482 |
| observe | ss_cold |  | 498 |
| observe | tt |  | 532 |
| rout | ff_hot |  | 66 |
| rout | ss_cold |  | 58 |
| rout | tt |  | 53 |
| startup | ff_hot | 56 | 467 |
| startup | ss_cold | 56 | 387 |
| startup | tt | 56 | 433 |
| steady | ff_hot_iload_0.0002 | 55 | 485 |
| steady | ff_hot_iload_2e-05 | 226 | 1312 |
| steady | ff_hot_iload_5e-05 | 100 | 654 |
| steady | ss_cold_iload_0.0002 | 55 | 467 |
| steady | ss_cold_iload_2e-05 | 226 | 1233 |
| steady | ss_cold_iload_5e-05 | 100 | 564 |
| steady | tt_iload_0.0002 | 55 | 513 |
| steady | tt_iload_2e-05 | 226 | 1251 |
| steady | tt_iload_5e-05 | 100 | 636 |
| decision | ff_hot |  | 80 |
| decision | ss_cold |  | 80 |
| decision | tt |  | 79 |
| drift | ff_hot |  | 13 |
| drift | ss_cold |  | 12 |
| drift | tt |  | 14 |
| flow | tt |  | 1 |
| logic | tt |  | 9 |
| model | ff_hot | 50 | 443 |
| model | ss_cold | 70 | 517 |
| model | tt | 55 | 430 |
| trim | tt, 30 samples |  | 1208 in all, 18 to 77 a sample |

The runs add up to 261 minutes of run time, eight at a time on this machine. The whole `.ci/run` of that commit, on a clean clone with an empty HOME, took 267 CPU-minutes (user and system time of `/usr/bin/time`, 41 minutes of wall time on eight cores), over the project's budget of 150 CPU-minutes, which `signoff/pending` lists (ci_time). The steady and start-up decks run at reltol 2.5e-4 with the step capped at 1 ns, and each steady run lasts five bursts at the slowest corner (design notes, section 8.2).

## 6. Layout

The comparator, the sample-and-hold and the test mux are drawn by one klayout.db script each (`layout/CELL.py`, with the row and track steps they share in `layout/draw.py`), built by `make layout` into `build/layout/`. Each has a configuration of kind analog in `signoff/` with DRC, LVS, extraction and one row of its own. The pictures below are made by `make layout-plots`.

![Comparator layout](doc/plots/layout_comparator.png)

![Sample-and-hold layout](doc/plots/layout_sample_hold.png)

![Test mux layout](doc/plots/layout_test_mux.png)

The comparator's input row is common-centroid with dummies at both ends, each larger segment split into two halves with its own source switch beside it, and the two samplers are one cell placed twice. The planted layout fault `held_switch_short_channel` draws the input PMOS of the V_PAST follower in the test mux with a 0.13 um channel instead of 1 um, and LVS catches it. The planted fault `trim_weights_swapped` swaps trim bits 3 and 4 in the comparator's schematic and layout, and the dv_nominal row catches it on the rebuilt extraction.

The controller is placed and routed by the kit's stock OpenROAD flow from `flow/config.mk` and `flow/controller.sdc` (`make flow`, part of `make build`), with the ripple clocks of the PAS counter declared as generated clocks. The routed netlist and its SPEF give the controller's energy in every converter figure, and the flow bench times the routed result. The picture is made by `make flow-plot`.

![Controller, placed and routed](doc/plots/layout_controller.png)

The planted logic fault `periodic_update_waits_for_burst` makes the update forced at a PAS count of 31 wait until no burst runs, so a burst that FIRE holds past it leaves V_PAST older than 32 cycles, and the logic bench catches it.

## 7. Measurements

Efficiency is taken over whole burst periods, from one V_PAST update to a later one, as the output energy (load energy plus the change of energy stored on 1.5 nF) over the input energy from VIN plus the controller's energy. The controller's energy is OpenSTA's power of its routed netlist with the parasitics of the flow (SPEF), at the Liberty corner of the same supply, with the activity that the co-simulation recorded over the same window; a run in which a register output, a register clock or a gated clock pin gets no activity from the record fails. Stability is the spread of the intervals between comparator-fired bursts. The measurement code is in `tools/` and its tests are in `tests/`.
