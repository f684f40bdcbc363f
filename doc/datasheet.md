<!-- ---------------------------------------------------------------- -->
<!-- datasheet.md  amrhalfrail 2:1 supply halver datasheet              -->
<!-- ---------------------------------------------------------------- -->

# amrhalfrail: reference-free 2:1 supply halver, IHP SG13G2

## 1. Description

amrhalfrail is a fully on-chip 2:1 switched-capacitor converter that makes a near-threshold logic rail of about VIN/2 from a 1.08 to 1.32 V input. It needs no voltage reference and no bias current. The output is sampled every clock cycle (V_NOW) and once after every recharge (V_PAST), and a clocked comparator with a built-in, trimmed offset dV of 15 mV fires a burst of the switch matrix when V_PAST - V_NOW exceeds dV. The pulse density of the matrix therefore follows the load, and the clocked circuits are the only standing consumers. A 5-bit periodic-activation counter forces a burst and a V_PAST update every 32 cycles, which bounds the droop of the held value and starts the converter from 0 V.

The IP is meant for light loads from a few uA to 200 uA, such as the always-on domain of a wearable health monitor. It runs from a 20 MHz clock and needs a 1 nF decoupling capacitor on VOUT, which the integrator places next to the load.

## 2. Block diagram

The converter consists of five analog blocks and one placed and routed controller.

```
 VIN ──┬───────────────────────────────────────────────┐
       │                                               │
  CK ──┴─► nonoverlap ──PA,PB──► switch_matrix ───────┴──► VOUT ──► 1 nF decap and load
            ▲     ▲               C1, C2 = 100 pF           │
            │EN   └──OFFA,OFFB──  300 pF output             │
            │                         ┌──────── test_mux ◄─┘
       controller ◄─FIRE── comparator ◄─ V_PAST ◄─ sample_hold (UPDATE)
        (burst expander,   (StrongARM,  V_NOW  ◄─ sample_hold (every cycle)
         PAS counter,       TRIM[4:0])
         update strobe,          PAD_NOW, PAD_PAST ◄─► test_mux
         mode decode) ─UPDATE, TRIMSEL, OBSSEL─►
```

| Block | Function |
|---|---|
| switch_matrix | series-parallel 2:1 stage with two 100 pF fly capacitors, a 300 pF output capacitor, eight switches with two-step gate drive and gate sensing |
| nonoverlap | delay D after the falling clock edge, enable latch, NOR-latch non-overlap gated by the sensed switch gates |
| sample_hold | bottom-plate sampler on a MIM hold capacitor, one for V_NOW and one for V_PAST |
| comparator | PMOS-input StrongARM with SR latch and a 5-bit width trim of its built-in offset |
| test_mux | routes the pads to the sampler inputs in trim mode and the held nodes to the pads in observe mode |
| controller | burst expander, PAS counter, update strobe and mode decode on sg13g2_stdcell, placed and routed |

## 3. Pins

The pins of the top cell `amrhalfrail` are listed below. Digital inputs swing from VSS to VIN.

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VIN | supply | input | 1.08 to 1.32 V | input supply, also the supply of every internal block |
| VOUT | power | output | 0.45 to 0.48 VIN, see sections 6 and 9 | regulated rail; 1 nF external decoupling required |
| VSS | supply | input | 0 V | ground |
| CK | digital | input | 20 MHz, 50 % duty | converter clock; decisions at the falling edge |
| RST_N | digital | input | 0 or VIN | reset, active low, asynchronous assertion; the matrix switches at constant density while it is low |
| TRIM[4:0] | digital | input | static | comparator trim code, offset binary; the nominal code is 01101 |
| MODE[2:0] | digital | input | static or slow | operating mode (section 5), synchronised inside |
| PAD_NOW | analog | bidirectional | 0 to 0.6 VIN | V_NOW sampler input in trim mode, held V_NOW in observe mode |
| PAD_PAST | analog | bidirectional | 0 to 0.6 VIN | V_PAST sampler input in trim mode, held V_PAST in observe mode |
| TEST_OUT | digital | output | 0 or VIN | comparator decision in trim mode, low otherwise |

## 4. Operating conditions

The converter is specified over the conditions below. The three corners of the sign-off runs are tt (typical process, 1.2 V, 27 C), ss_cold (slow process, 1.08 V, 0 C, worst-case MIM and wire capacitance) and ff_hot (fast process, 1.32 V, 70 C, best-case capacitance).

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input supply VIN | 1.08 | 1.2 | 1.32 | V |
| Ambient temperature | 0 | 27 | 70 | C |
| Clock frequency | | 20 | | MHz |
| Load current | 0 | | 200 | uA |
| Output decoupling capacitor | | 1 | | nF |

## 5. Modes and trim

### 5.1 Modes

MODE passes through a two-stage synchroniser, and a mode change forces a V_PAST update. The modes are decoded as follows.

| MODE | Name | Matrix | V_PAST update | Test mux |
|---|---|---|---|---|
| 000 | normal | switched by the loop | after every burst and every 32 cycles | open |
| 001 | constant density | switched every cycle | none | open |
| 010 | freeze V_PAST | switched by the loop | none | open |
| 011 | observe | switched by the loop | as in normal | held nodes to the pads |
| 100 | trim | stopped | every cycle | pads to the sampler inputs, decision to TEST_OUT |
| 101, 110, 111 | spare | as normal | as normal | open |

In observe mode each held node drives its pad through a follower of its own, so the loop keeps regulating under load (0.461 to 0.478 VIN at 200 uA, observe bench, front end extracted). Read the pads 0.5 us after entry. Each pad shows the mean of its held node over the cycle, including the comparator's kick, which puts it 8 to 21 mV above the sampled value, and the difference between the two pads is within 8.4 mV of V_PAST - V_NOW. The followers draw 5 to 11 uA from VIN in observe mode and only leakage otherwise. Observe mode shows levels, not timing.

While RST_N is low the matrix switches every cycle, as in constant density, so a reset in operation holds VOUT near VIN/2 instead of letting the load drain it. This costs about 60 uW at tt with no load for as long as reset is held. A mode change and the release of reset each force a V_PAST update.

### 5.2 Trim procedure

The built-in offset dV is set once per die by a tester at 27 C, 1.2 V. In trim mode both samplers take the pad voltages every cycle through the same switches as in operation, so the trim covers the samplers' pedestal mismatch as well as the comparator's offset.

1. Set MODE to 100 and hold PAD_NOW at 0.48 VIN, the operating level.
2. At a trim code, step PAD_PAST upwards in 0.25 mV steps from just below the expected offset above PAD_NOW, one level a clock cycle. The offset is the step at which TEST_OUT first goes high.
3. Start at the nominal code 01101, predict the code for 15 mV from a mean step of about 2.4 mV, and search until 15 mV is bracketed. Keep the code whose offset lies nearest to 15 mV.
4. Program that code on TRIM[4:0] and return MODE to 000. The first V_PAST update follows within 33 cycles.

The procedure is `python3 -m tools.trim`, run by the sign-off bench trim on the extracted front end.

## 6. Electrical characteristics

The figures below come from one full sign-off run of the converter (`.ci/run` on a clean clone, commit 20aba4a, `signoff run signoff/amrhalfrail.toml`). Min and max are the extremes over the three corners of section 4, and typ is the tt corner. Each load is the mean current of the bench's cascode mirror sink over the measured window, within 1 % of the nominal at every point. The column Source names the bench and the netlist: "front end extracted" means the test mux, both samplers and the comparator from their extracted layouts with the switch matrix and non-overlap generator as schematics and the routed controller in co-simulation, "extracted" a block bench on the extracted cells alone, "schematic" a block bench on schematics, and "model" the real-number model. A figure in bold misses its limit, and section 9 lists it.

### 6.1 Output and efficiency

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| VOUT / VIN | 20 uA | 0.4648 | 0.4737 | 0.4775 | 0.46 to 0.50 | | steady, front end extracted |
| VOUT / VIN | 50 uA | **0.4582** | 0.4720 | 0.4770 | 0.46 to 0.50 | | steady, front end extracted |
| VOUT / VIN | 200 uA | 0.4628 | 0.4764 | 0.4768 | 0.46 to 0.50 | | steady, front end extracted |
| Output ripple, peak to peak | 200 uA | 22.1 | 22.1 | 25.3 | at most 30 | mV | steady, front end extracted |
| Efficiency, controller included | 10 uA | 22.0 | 25.9 | 28.5 | at least 40 (stretch) | % | model |
| Efficiency, controller included | 20 uA | 35.8 | 40.3 | 41.9 | | % | steady, front end extracted |
| Efficiency, controller included | 50 uA | **51.5** | 56.9 | 57.2 | at least 55 | % | steady, front end extracted |
| Efficiency, controller included | 200 uA | **67.4** | 70.4 | 72.3 | at least 70 | % | steady, front end extracted |
| Model against transistors, efficiency | 50 uA | 0.24 | 0.46 | 0.46 | at most 3 | points | model |
| Pulse density | 50 uA | 0.060 | 0.083 | 0.100 | | | steady, front end extracted |
| Burst interval spread, (max - min) / mean | 50 uA | 0.0000 | 0.0000 | 0.0594 | at most 0.5 | | steady, front end extracted |
| Start-up to within 30 mV of final | 0 V, 200 uA | 1.31 | 1.46 | 1.71 | at most 10 | us | startup, front end extracted |
| No-load input power | no load | 12.89 | 16.46 | 22.57 | at most 24 at tt | uW | noload, front end extracted |
| Clocked energy, all blocks and controller | no load | 0.581 | **0.743** | 1.006 | at most 0.35 at tt | pJ a cycle | noload, front end extracted |
| Controller energy | no load | 0.226 | 0.278 | 0.378 | | pJ a cycle | noload, routed netlist |
| Cycles from trim mode to the first update | 50 uA | | 4.4 | | at most 33 | cycles | modechange, front end extracted |

The VOUT row at 20 to 200 uA is read at 20 and 200 uA. Between those points the output at ss_cold is below 0.46 VIN from 50 to 120 uA (section 9).

### 6.2 Comparator and samplers

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| dV at the nominal code 01101 | | 15.0 | 16.0 | 16.0 | 12.6 to 18.2 at tt | mV | drift, extracted |
| dV before trim, standard deviation | 30 mismatch samples | | 3.07 | | | mV | trim, extracted |
| dV - 15 mV after trim | 30 mismatch samples | | | 1.5 | at most 3 | mV | trim, extracted |
| Trim range | codes 00000 to 11110 | -12 or less | | 42 or more | | mV | trim staircases, extracted |
| Decision time, 2 mV from threshold | | 1.06 | 1.72 | **4.47** | at most 4 | ns | decision, extracted |
| Wrong decisions, 0 V to 0.6 VIN | | **1** | **1** | **2** | 0 | | inputrange, extracted |
| Held V_PAST droop over 32 cycles | | 0.02 | 0.02 | 0.16 | at most 1 | mV | droop, extracted samplers |
| Pedestal, V_PAST less V_NOW | same input | 0.03 | 0.04 | 0.21 | at most 0.3 | mV | droop, extracted samplers |

### 6.3 Power stage

| Parameter | Condition | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Output resistance | continuous switching | 54.3 | 54.3 | 86.0 | at most 90 | Ohm | rout, schematic |
| Energy a switching period, matrix and drivers | continuous switching | | **2.97** | | at most 0.8 at tt | pJ | rout, schematic |
| Dead time at the switch gates | | 0.32 | 0.45 | 1.94 | 0.3 to 2 | ns | deadtime, schematic |
| Delay D, CK to the phase edge | | 7.8 | 8.7 | 11.0 | 7 to 15 | ns | deadtime, schematic |

### 6.4 Controller

| Parameter | Value | Limit | Source |
|---|---|---|---|
| Failed checks of the logic bench around the model | 0 of 49441 | 0 | logic, RTL in Icarus |
| Outputs unknown after reset | 0 | 0 | logic, RTL in Icarus |
| Routing violations | 0 | 0 | flow, routed |
| Worst setup and hold slack, slow corner, 5 % derate | 0.37 ns | at least 0 | flow, routed |
| Worst setup and hold slack, fast corner, 5 % derate | 0.16 ns | at least 0 | flow, routed |

The controller's Liberty corners are at 25, 125 and -40 C, so only its leakage depends on the difference from the converter's corners. At ff_hot it is scaled by 22 from the -40 C Liberty, the ratio of the kit's cells simulated in ngspice at 70 and -40 C.

## 7. Typical curves

The curves below come from the same sign-off run as section 6 and are made by `make plots` (tools/plot_datasheet.py, tools/plot_steady.py and tools/plot_model.py) from its run folders. The converter curves have the front end extracted and the switch matrix and non-overlap generator as schematics.

Efficiency and VOUT/VIN at the three loads of the steady bench, per corner, are plotted first. The dotted lines mark the limits of section 6.

![Efficiency and VOUT against load](plots/load_curves.png)

The real-number model sweeps the load from 10 uA to 1 mA at each corner, with its parameters taken from block runs at that corner, and the short transistor run at 50 uA of the same bench is marked on each curve.

![Model efficiency and pulse density against load](plots/model_sweep.png)

Start-up from 0 V with the 200 uA sink, at each corner, is shown next.

![Start-up](plots/startup.png)

The comparator's dV over the 30 fixed-seed mismatch samples of the trim bench, at the nominal code and after the trim search, is shown below. The band marks 15 +/- 3 mV.

![dV over mismatch samples](plots/trim_samples.png)

Steady state at tt, 50 uA and 200 uA, with the burst enable and the comparator decision, is plotted last.

![Steady state at tt and 50 uA](plots/steady_tt_50ua.png)

![Steady state at tt and 200 uA](plots/steady_tt_200ua.png)

## 8. Layout

The areas below are those of the drawn cells' bounding boxes (sign-off configurations of the cells) and of the routed controller. The comparator, the sample-and-hold (placed twice) and the test mux are drawn by klayout.db scripts in layout/, and each passes DRC and LVS in its own sign-off configuration. The controller is placed and routed by the kit's OpenROAD flow (flow/), in a die that the platform's power straps hold at about 100 um wide. The switch matrix with its capacitors and the non-overlap generator are not drawn yet; their wire loads are estimates in the schematics.

| Cell | Area | Source |
|---|---|---|
| comparator | 3003 um2 | layout/comparator.py |
| sample_hold | 1445 um2 each | layout/sample_hold.py |
| test_mux | 558 um2 | layout/test_mux.py |
| controller | 1375 um2 of cells in a 102 um square die | flow/config.mk, routed |

![Comparator layout](plots/layout_comparator.png)

![Sample-and-hold layout](plots/layout_sample_hold.png)

![Test mux layout](plots/layout_test_mux.png)

![Controller, placed and routed](plots/layout_controller.png)

## 9. Open rows

The rows below are not met in the run of section 6. Each is listed with its best figure and the attempts made in signoff/pending, and the design notes give the analysis.

| Row | Best figure | Limit | Cause |
|---|---|---|---|
| VOUT / VIN at 50 uA, every corner | 0.4582 at ss_cold | at least 0.46 | one-period bursts at light load sag at ss_cold, where the top switch to VOUT has only VIN - VOUT of gate drive |
| VOUT / VIN from 50 to 120 uA, every corner | 0.4508 at ss_cold and 120 uA | at least 0.46 | as at 50 uA; the vout_band row reads 20 and 200 uA only (steady at ss_cold and 120 uA, signoff sim, front end extracted) |
| Efficiency at 50 uA | 51.5 % at ff_hot | at least 55 % | the clocked energy spent every cycle, 22 uW of the 31 uW of losses at ff_hot, mostly in the controller and the drawn comparator |
| Efficiency at 200 uA | 67.4 % at ff_hot | at least 70 % | the drawn comparator's wire and the loop firing on the second sample after each update at ff_hot |
| Clocked energy a cycle | 0.743 pJ at tt | at most 0.35 pJ | controller 0.28, comparator 0.21, samplers and mux 0.10, non-overlap 0.10, clock buffer 0.06 pJ |
| Switching energy a period | 2.97 pJ at tt | at most 0.8 pJ | the gates and plates of switches sized for R_out at ss_cold |
| Decision time | 4.47 ns at ss_cold | at most 4 ns | regeneration 2 mV from threshold through the drawn latch wire |
| Input range | 2 wrong decisions at ss_cold and ff_hot | 0 | near 0 V the floating sources of unused trim segments pass charge to p1 or p2 |
| Model efficiency at 10 uA (stretch) | 22.0 % at ff_hot | at least 40 % | the clocked energy spent every cycle |

One finding of the design review is open as well. The dead time reaches 0.298 ns at ff_hot with VOUT at 0 V and 2.05 ns at ss_cold with VOUT precharged to 0.65 VIN, just outside the 0.3 to 2 ns of its rows. The pad error in observe mode is 20.2 mV at ff_hot against the 20 mV of its row.

The 3:2 ratio and the fail-safe brown-out detector of the specification are not designed yet.
