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
  CK ──┴─► nonoverlap ──PA,PB──► switch_matrix ───────┴──► VOUT ──► 1 nF decap + mirror sink (bench)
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

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh machine of this kind and run the work. Both install the Python packages of `requirements.txt` from PyPI first.

| Command | What it does |
|---|---|
| `make sim` | Builds the controller, then runs the whole converter at the typical corner and 50 uA and prints Vout/Vin, ripple, efficiency and pulse density |
| `make check` | Builds everything from source, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` calls `make check`. The tools that the machine image carries are used where they lie: ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, OpenSTA (`sta`) and the IHP SG13G2 kit under `$PDK_ROOT`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges what the project builds and builds nothing itself. Only the verdict SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that every failed item is listed in `signoff/pending`, which CI prints, with the best figure reached so far.

The configuration `signoff/amrhalfrail.toml` includes the locked limits `signoff/amrhalfrail.limits.toml` and adds the benches and the project's own block rows. Every row runs at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 70 C, bcs passives) unless it names its corners. Every figure is from the schematic: no block is drawn yet.

## 5. Benches

Each bench is listed below with the clock cycles it simulates and its measured CPU time per run on one core of this machine.

BENCH_TABLE

## 6. Measurements

Efficiency is taken over whole burst periods, from one V_PAST update to a later one, as the output energy (load energy plus the change of energy stored on 1.5 nF) over the input energy from VIN plus the controller's energy. The controller's energy is OpenSTA's power of its synthesised (not yet routed) netlist at the Liberty corner of the same supply, with the activity that the co-simulation recorded over the same window. Stability is the spread of the intervals between comparator-fired bursts. The measurement code is in `tools/` and its tests are in `tests/`.
