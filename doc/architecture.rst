.. ----------------------------------------------------------------
.. architecture.rst  blocks, ports, timing and budgets as built
.. ----------------------------------------------------------------

============
Architecture
============

1. Design
=========

amrhalfrail is a series-parallel 2:1 switched-capacitor converter that makes
a rail of about VIN/2 from a 1.08 to 1.32 V input with no voltage reference.
The output is sampled every clock cycle (V_NOW) and once after every
recharge (V_PAST). A clocked comparator with a built-in offset dV of 15 mV
fires a burst of the switch matrix when V_PAST - V_NOW exceeds dV, so the
pulse density follows the load. A 5-bit periodic-activation (PAS) counter
forces a one-period burst and an update of V_PAST every 32 cycles, which
bounds the droop of V_PAST and starts the converter from 0 V.

.. code-block:: text

    VIN ──┬───────────────────────────────────────────────┐
          │                                               │
     CK ──┴─► nonoverlap ──PA,PB──► switch_matrix ───────┴──► VOUT
               ▲     ▲               C1, C2 = 100 pF           │
               │EN   └──OFFA,OFFB──  300 pF output             │
               │                         ┌──────── test_mux ◄─┘
          controller ◄─FIRE── comparator ◄─ V_PAST ◄─ sample_hold (UPDATE)
                                         ◄─ V_NOW  ◄─ sample_hold (every cycle)

2. Blocks and ports
===================

Every analog block is a hand-written SPICE subcircuit in ``cells/`` on
sg13_lv MOS and cap_cmim. The controller is SystemVerilog on sg13g2_stdcell
and runs in the loop through d_cosim. The top level ``amrhalfrail`` ties the
supply pins of ``amrhalfrail_core`` together, and the core gives each block
group a supply pin of its own so that a testbench can meter it. The blocks
are listed in the table below.

==============  ==============================================================  ==================================================
Block           Ports                                                           Content
==============  ==============================================================  ==================================================
switch_matrix   VIN VOUT VSS PA PB OFFA OFFB                                    fly and output capacitors, eight switches and
                                                                                their drivers, gate sensing for OFFA and OFFB
nonoverlap      CK EN OFFA OFFB PA PB VIN VSS                                   clock buffer, delay D, enable latch, NOR-latch
                                                                                non-overlap gated by OFFA and OFFB
sample_hold     IN OUT CK SAMPLE VIN VSS                                        bottom-plate sampler on a cap_cmim, placed twice
comparator      INP INN CK TRIM4..TRIM0 FIRE VIN VSS                            PMOS-input StrongARM, SR latch, 5-bit width trim
test_mux        VOUT PAD_NOW PAD_PAST IN_NOW IN_PAST HELD_NOW HELD_PAST         sampler input select and held-node followers
                TRIMSEL OBSSEL VIN VSS
controller      clk rst_n fire mode[2:0] en update trimsel obssel test_out      burst expander, PAS counter, update strobe,
                                                                                mode decode
==============  ==============================================================  ==================================================

The IP's pins are given in the next table.

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
VIN         supply     1.08 to 1.32 V input
VOUT        output     regulated rail, about VIN/2
VSS         supply     ground
CK          input      20 MHz clock
RST_N       input      reset, active low
TRIM[4:0]   input      comparator trim code, offset binary, static
MODE[2:0]   input      operating mode, see section 4
PAD_NOW     analog     V_NOW sampler input in trim mode, held V_NOW in observe mode
PAD_PAST    analog     V_PAST sampler input in trim mode, held V_PAST in observe mode
TEST_OUT    output     comparator decision in trim mode
==========  =========  ==========================================================

The core's supply groups are VIN_MATRIX (switch matrix), VIN_PHASE
(nonoverlap), VIN_CLOCK (sampling clock buffer), VIN_SENSE (both samplers
and the test multiplexer), VIN_COMPARE (comparator) and VIN_CONTROL (the
controller's output buffers).

3. Timing
=========

One comparison is made per clock cycle, and a burst lasts at least two
switching periods. The table gives the sequence of one burst, with F the
falling and R the rising edge of CK.

==============  ===================================================================
Instant         Event
==============  ===================================================================
F               V_NOW is held, and V_PAST too if UPDATE is high
F + 0.3 ns      the controller drops UPDATE, which the V_PAST sampler stretches
                past its own hold sequence
F + t_dec       FIRE is latched, EN = FIRE or burst or PAS start
F + D           the enable latch closes, and if EN is held the matrix goes to
                phase B once OFFA reports phase A off
R               the controller registers FIRE and counts the burst and the PAS
                counter; after the last burst cycle it raises UPDATE
R + D           the matrix returns to phase A once OFFB reports phase B off
==============  ===================================================================

D is the inverter delay inside nonoverlap, 7 to 15 ns, at least t_dec + 3 ns
at every corner. It keeps every matrix edge away from a sampling instant.
UPDATE is raised at the rising edge that ends the last burst cycle, so
V_PAST is held at the first sampling instant after the last matrix edge,
where V_NOW is held too. The PAS counter counts cycles since the last
update. It starts a forced burst of one period so that the next update falls
32 cycles after the last one, and if FIRE keeps a burst going it forces the
update at 32 cycles in mid-burst. An update is also forced at reset release
and after every mode change.

4. Modes
========

MODE passes through a two-stage synchroniser, and the spare codes decode as
normal. The modes are listed below.

=====  =================  ========  ============  =================================
MODE   Name               EN        UPDATE        test_mux
=====  =================  ========  ============  =================================
000    normal             loop      loop          open
001    constant density   1         0             open
010    freeze V_PAST      loop      0             open
011    observe            loop      loop          held nodes to pads
100    trim               0         every cycle   pads to sampler inputs, FIRE to
                                                  TEST_OUT
=====  =================  ========  ============  =================================

In trim mode both samplers take the pad voltages through the same switches
as in operation, so a trim covers the samplers' pedestal mismatch as well as
the comparator's offset. The tester holds PAD_NOW at 0.48 VIN, sets PAD_PAST
above it in steps, and searches TRIM for the code at which FIRE changes at
15 mV, at tt, 1.2 V and 27 C. The other corners use that code.

5. Budgets
==========

Each budget is a design target inside a row of the specification or of the
project. The table gives the target and the figure reached, with the bench
that made it. Figures are at tt unless a corner is named, and come from the
converter with the test mux, both samplers and the comparator extracted and
the other blocks as schematics.

==================================  ====================  ==========================  ===============
Quantity                            Target                Reached                     Bench
==================================  ====================  ==========================  ===============
R_out in continuous switching       90 Ohm at ss_cold     86.0 Ohm at ss_cold         rout
Switching energy a period           0.8 pJ                2.97 pJ                     rout
Dead time at the switch gates       0.3 to 2 ns           0.32 to 1.94 ns             deadtime
Delay D                             7 to 15 ns            7.8 to 11.0 ns              deadtime
Clocked energy a cycle, all blocks  0.35 pJ               0.74 pJ                     noload
Controller energy a cycle           0.4 pJ                0.28 pJ (0.59 at ff_hot)    noload, steady
Comparator energy a cycle           0.08 pJ               0.21 pJ                     noload
No-load input power                 16 uW                 16.5 uW                     noload
Decision time                       4 ns at ss_cold       4.47 ns at ss_cold          decision
dV at the nominal code              15 mV                 16.0 mV (code 01101)        drift
dV over corners                     13.6 to 17.2 mV       15.0 to 16.0 mV             drift
Trim range and step                 -10 to +40 mV, 1.7    -12 to 42 mV or more, 2.75  trim staircases
dV before trim, sigma               5 mV                  3.07 mV                     trim
V_PAST droop over 32 cycles         1 mV at ff_hot        0.16 mV at ff_hot           droop
==================================  ====================  ==========================  ===============

The clocked energy is the sum of the controller (0.28 pJ, routed netlist
with its parasitics), the comparator (0.21 pJ), both samplers with the test
mux (0.10 pJ), the non-overlap generator (0.10 pJ) and the sampling clock
buffer (0.06 pJ). A flip-flop on every clock costs about 100 fJ in the
kit's Liberty, where the budget assumed 36 fJ, so the controller alone uses
most of the 0.35 pJ. The switching energy is set by the switch gates and
plates (about 1.75 pJ net at the R_out that the rows need) and by their
drive logic. The design notes give the split of each.
