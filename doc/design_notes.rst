============
Design notes
============

1. Switch matrix
================

1.1 Structure
-------------

The matrix is a series-parallel 2:1 stage with two 100 pF fly capacitors
(C1, C2, each four cap_cmim of 129.1 um x 129.1 um) and a 300 pF output
capacitor (twelve such instances). In phase A C1 sits between VIN and VOUT
and C2 between VOUT and VSS, and phase B swaps them. Each capacitor has a
full-drive PMOS from VIN (96 um), a half-drive NMOS from the top plate to
VOUT (480 um) whose gate swings between VOUT and VIN, an NMOS from the bottom
plate to VOUT (320 um) with a full-swing gate, and a full-drive NMOS to VSS
(48 um). Bottom-plate parasitics of 7 aF/um2 (117 fF per instance) and
estimated wire loads are placed on the plate and gate nets.

The bottom-to-VOUT switch was a 960 um PMOS driven between VSS and VOUT in
the first cut. An NMOS with a full-swing gate has about the same product of
Ron and gate energy (table in 1.2), a third of the width on the bottom plate
and no lower-domain driver, and it conducts from VOUT = 0, so it also
carries start-up. The top NMOS keeps the split-rail gate. Its driver is a
pair of PMOS with full-swing gates, one from VIN and one to VOUT, so the
turn-off keeps at least VOUT of gate drive at ss_cold.

OFFA and OFFB are read at the switch gates. Full-swing gates go straight into
the sense logic, whose NOR has 2 um NMOS on those gates, so that they read
off closer to VSS. The top NMOS gate is read by a 2 um PMOS whose source and
well sit on the gate and whose gate sits on VOUT. It passes the gate level
to a node ON while the gate is more than one threshold above VOUT, so the
reading follows the switch threshold at every VOUT, from start-up to the
operating level. A 0.3 um / 2 um NMOS enabled by the off command pulls ON
low once that PMOS has nearly stopped, and a minimum inverter turns ON into
OU, which is high when the switch is off. Each of these two read PMOS needs
an n-well of its own on its gate net.

The drivers taper by 4 to 10 a stage from PA and PB. The first stages are
0.5 um to 2 um NMOS, so each phase input carries about 25 fF of gates.

1.2 Device figures at ss_cold
-----------------------------

The table gives one device of W = 10 um, L = 0.13 um, ng = 2 at ss, 0 C,
VIN = 1.08 V and VOUT = 0.46 x VIN, from ngspice operating-point (Ron at
10 mV drain-source) and AC (gate capacitance at 1 MHz) runs of the schematic
with benches/include/rout_device_sweep.sp.

==========================================  =========  ===========  ==========
Switch                                      Ron x W    Cg / W       Ron x Cg
                                            (Ohm um)   (fF/um)      (ps)
==========================================  =========  ===========  ==========
NMOS to VOUT, gate at VIN, body at VSS      20 200     1.40         28
PMOS to VOUT, gate at 0, well at VOUT       98 900     1.17         116
NMOS to VSS, gate at VIN                    752        1.73         1.3
PMOS from VIN, gate at 0                    2 670      1.51         4.0
==========================================  =========  ===========  ==========

The same deck at tt (1.2 V, 27 C) gives 4 660, 13 500, 626 and 2 030 Ohm um.
A half-drive gate costs about a quarter of a full swing, so the PMOS to VOUT
and the full-swing NMOS to VOUT cost about the same energy for one Ron.

1.3 Figures of merit
--------------------

R_out is (VIN/2 - mean Vout) / Iload over ten whole clock periods after six
periods of settling from initial conditions near the loaded level, with EN
held high, a 200 uA sink and a 1 nF decap (benches/rout.sp). Twenty settling
periods changed R_out by less than 0.2 Ohm at tt and ss_cold in plain
ngspice runs. The switching energy per period is the energy drawn from VIN
in a second transient with no output current, over the same window, less
the change of energy stored on the output and fly capacitors (nominal
values), divided by the number of periods. It includes the non-overlap
generator, the gate sense, the bottom plates and leakage.

The following figures come from signoff sim on the schematic (rout bench).

=========  ===========  ===========
Corner     R_out (Ohm)  Energy (pJ)
=========  ===========  ===========
tt         51.9         4.66
ss_cold    76.4         3.61
ff_hot     54.0         5.89
=========  ===========  ===========

A run of benches/rout.sp took 21 to 29 CPU-seconds in plain ngspice.

1.4 Energy
----------

The earlier figure of 4.54 pJ at tt was read while the enable latch lost EN
in one period out of five, so it counted too few switching periods. With
the latch corrected, the former drivers and gate sense read 4.94 pJ at tt
(plain ngspice, schematic). A scratch copy with nonoverlap on a separate
VIN source (tt, no load, ten periods, before the last trim of the phase
buffers and the top-gate pull-downs) put 4.19 pJ in the matrix and 0.46 pJ
in nonoverlap. Estimates of C V^2 from the gate capacitance in 1.2 put
about 1.9 pJ of the matrix share in the full-swing switch gates, about
0.5 pJ in the top NMOS gates and about 0.9 pJ in the pre-drivers, and an
earlier split of the same kind put 0.43 pJ in the plate parasitics.

At 50 uA the loop runs about 6.7 M periods per second (the architecture,
section 4), so each pJ costs about 6.7 uW against 29.5 uW delivered. The
period count is set by dV and the output capacitance, not by R_out, so the
best balance for efficiency at 50 uA is the smallest switches that hold
R_out below 90 Ohm at ss_cold. Widening the bottom switch from 240 um to
320 um lowered R_out at ss_cold from 87.7 to 78.6 Ohm for about 0.2 pJ,
twice the effect of widening the top NMOS by the same energy.

The 0.8 pJ ceiling is not met. With the products of Ron and energy in 1.2,
the switch gates alone need about 1.4 pJ at tt for a fast switching limit
of 65 Ohm. Reaching 0.8 pJ would take charging each full-swing gate in two
steps through VOUT (about half of 1.9 pJ), larger fly capacitors so that the
slow switching limit leaves more room for switch resistance, and fewer
pre-driver stages. R_out at ss_cold (76.4 Ohm) leaves about 13 Ohm that the
switch widths could still give back for energy.

2. Non-overlap generator
========================

CK is buffered and delayed by six long-channel inverters of minimum width
(0.15 um / 2 um NMOS, 0.3 um / 2 um PMOS) to give CKD. The delay of such a
self-loaded chain depends on the channel length, not on the width, so the
narrow devices keep D and cut the energy of the chain. The first square-up
inverter is also minimum size, because the slow D6 edge drives a through
current in it. The delay D is defined from CK falling at the pin to CKD
falling, the instant at which the enable latch closes, as in the
architecture, section 3. An enable latch, transparent while CKD is high,
holds EN, and the gating reads LATQ, an inverter behind the latch, so that
no gate load sits on the storage node. Phase B is requested while the latch
holds EN high and CKD is low, so a switching period is phase B from F + D
to R + D, and with EN low the matrix stays in phase A. PA is REQA AND OFFB
and PB is the request AND OFFA, so a phase starts only after every switch
of the other phase reads off at its gate. The phase buffers (3 um / 6 um)
drive the four driver inputs of each phase and 20 fF of wiring.

The deck benches/deadtime.sp runs two bursts with EN toggling while CKD is
high, and then a start-up case with VOUT at 0.1 V. It prints delay_ns (CK to
CKD), phase_delay_ns (CK to PB rising) and the dead time at the gates. A
switch counts as conducting while its gate drive exceeds 0.25 V against the
lower of its channel terminals, and for each plate node and swap the dead
time is the opposing switch's entry less the leaving switch's exit. Each
crossing is searched from 4 ns after the CK edge that starts its swap.

The following figures come from signoff sim on the schematic (deadtime
bench). Every corner is inside the 0.3 to 2 ns window and D is inside 7 to
15 ns.

=========  ========  ===============  ==============  ==============
Corner     D (ns)    CK to PB (ns)    Dead min (ns)   Dead max (ns)
=========  ========  ===============  ==============  ==============
tt         9.54      10.38            0.49            0.63
ss_cold    11.50     12.79            0.75            0.94
ff_hot     8.91      9.44             0.33            0.50
=========  ========  ===============  ==============  ==============

The ff_hot minimum is the start-up case, at the swap that turns the top
NMOS of C2 off and the PMOS from VIN on. It is set by the last 0.1 V of the
top gate's fall to VOUT, which the 12 um NMOS of the driver carries, and
its margin is 0.03 ns. A run of benches/deadtime.sp took 14 to 17
CPU-seconds in plain ngspice.

3. Comparator
=============

The comparator is a PMOS-input StrongARM with a NOR SR latch behind it. It
resets while CK is high and evaluates after CK falls, through a four-stage
clock delay that lets both samplers finish their hold sequence first. FIRE
is high when INP - INN (V_PAST - V_NOW) exceeds the built-in offset dV.

The offset is a width ratio. Each side is built from fingers of one width,
2 um in the main devices and 0.34 um (INP) or 0.25 um (INN) in the trim
segments, and bit n of the trim has 2^n fingers, so the trim weights follow
the finger count. At the nominal code 10010 the INP side is 1.44 times the
INN side. A dummy PMOS on the INN drain node evens the two drain
capacitances. Without it the wider side also charges more capacitance and
the offset collapses. TRIM[4:0] is offset binary. Each bit moves its segment
from the INN side to the INP side through source switches, so dV rises with
the code. The cross-coupled PMOS sit in n-wells tied to their sources to
shorten the decision.

3.1 Offset and trim range
-------------------------

The table gives dV at a few codes from single staircases of the trim deck
of tools/trim.py in 0.25 mV steps, run in ngspice at tt, 1.2 V and 27 C on
the typical models without mismatch, through the test multiplexer and both
samplers, on the schematic.

==========  ==========
Code        dV (mV)
==========  ==========
00000       -9.10
00111       0.60
01000       1.95
01111       11.15
10000       12.75
10001       13.85
10010       15.20
11110       31.00
11111       32.50
==========  ==========

``python3 -m tools.trim --nominal`` on the same models finds the nominal
code 10010 at 15.20 mV, and gives the 10001 and 10010 rows of the table.
The other rows come from earlier forms of the deck with a single settling
cycle, which at code 10000 agreed with the present deck to its 0.5 mV
step. The measured steps lie between about 0.9 and 1.6 mV, inside the
1.7 mV of the architecture, section 4, but the range of -9.1 to 32.5 mV
falls short of the -10 to +40 mV planned there. Thirty-one steps of at most
1.7 mV span 50 mV only if every step is at least 1.61 mV, and the steps are
not that even.

3.2 Decision time and drift
---------------------------

The table gives the decision time of benches/decision.sp and dV at the
nominal code from the drift bench (``python3 -m tools.trim --drift``, in
0.5 mV steps, or 0.25 mV at ss_cold, where the first staircase started above
the threshold), both from ``signoff sim`` on the schematic, beside the dV
that a pair in weak inversion would give.

=========  ===========  ==========  ==============
Corner     t_dec (ns)   dV (mV)     Planned (mV)
=========  ===========  ==========  ==============
tt         1.53         15.5        15.0
ss_cold    3.69         11.0        13.6
ff_hot     0.94         18.5        17.2
=========  ===========  ==========  ==============

The decision bench steps the differential 2 mV above and below the dV of
its corner at the nominal code, so FIRE toggles every cycle at every
corner. At ss_cold the decision leaves 0.31 ns to the 4 ns limit, and the
wider trim segments added about 0.15 ns there. A plain ngspice run of the
decision deck at tt with the comparator on its own supply gave 0.149 pJ a
cycle (0.141 pJ for the first cut), above the 0.08 pJ of the architecture,
section 4.

The input pair is not in weak inversion at every corner. A tail that keeps
it there cannot charge the StrongARM drain nodes within 4 ns at ss_cold, so
the tail is a 1 um switch and the pair runs in moderate inversion at tt. dV
therefore follows the overdrive as well as the temperature and misses the
planned values by 2.6 mV at ss_cold and 1.3 mV at ff_hot. The row on dV at
the nominal code is held at tt only.

3.3 Trim procedure
------------------

``python3 -m tools.trim`` runs the tester procedure of the architecture,
section 3, on the transistor netlist, one transient per staircase. The
first staircase, at the nominal code, climbs from 12 mV in 0.5 mV steps and
gives the untrimmed dV. The code is then predicted from a mean step of
1.35 mV, and a staircase in 0.25 mV steps at that code, starting 1.25 mV
below its expected dV, measures it. If that dV lies more than 0.4 mV from
15 mV, the search strides away from the code, doubling the stride until
15 mV is bracketed, and then bisects. A staircase that misses the
threshold is repeated from -12 to 42 mV in 1 mV steps and refined.

Each transient stops at the first decision that sets FIRE high, so a
staircase costs only the cycles up to its threshold. Two settling cycles
precede it. The first, 10 mV below the first step, leaves FIRE low, since
at ss_cold a step entered with FIRE high read high up to 1 mV below the
threshold. The second, 1 mV below the first step, takes up the jump, since
at ss_cold a hold capacitor keeps about 8 % of a jump into the next cycle.
Breakpoints hold the time step to 0.1 ns for 4.5 ns after each falling
clock edge, and elsewhere it may grow to 2 ns, with the trapezoidal method
at reltol 1e-3. A longer step in the decision window moved the threshold by
several mV.

``signoff sim signoff/amrhalfrail.toml trim --corner tt --samples 2`` took
two transients a sample, 20 and 18 clock cycles, and 15.2 and 15.7 s of
ngspice CPU time on a shared machine. Both samples trimmed to code 10001
with errors of 0.15 and 0.35 mV from an untrimmed dV of 16.5 mV. The first
staircase reads dV in 0.5 mV steps, so the untrimmed figures of these two
samples coincide and offset_spread is not read from them.

4. Sample-and-hold
==================

Each sampler tracks IN onto a 400 fF cap_cmim while CK and SAMPLE are both
high. On a sampling edge the bottom-plate NMOS opens one gate after CK
falls, the input transmission gate opens two gates later, and the bottom
plate returns to VSS after the long-channel stages of the clock chain, so
OUT carries the held voltage with a pedestal that does not depend on the
signal. A bottom-plate parasitic of 7 aF/um2 is included.

The controller raises UPDATE, the SAMPLE of the V_PAST sampler, just after a
rising CK edge and drops it about 1 ns after the next falling edge, so
SAMPLE stays high across one whole CK-high phase and is low before CK rises
again. SAMPLE then falls after the input switch has opened, and at the
latest returns the bottom plate to VSS itself, so the held value is the
bottom-plate sample of that falling edge. SAMPLE must not fall much
sooner. In short plain ngspice runs of the droop deck, a SAMPLE falling
1 ns or 10 ns after CK held the same V_PAST, while one falling 0.3 ns after
CK held it 0.5 mV higher at tt and 0.17 mV higher at ss_cold, which points
to the bottom plate being grounded again before the input switch had fully
opened. A SAMPLE
that fell just after a rising CK edge would briefly reopen the input switch
and end the sample without the bottom-plate sequence.

The table gives the droop of the held V_PAST over 32 cycles from
benches/droop.sp (``signoff sim``, schematic), with the strobe timed as
above, the pads at 0 V and the comparator deciding every cycle.

=========  ============
Corner     Droop (mV)
=========  ============
tt         0.040
ss_cold    0.012
ff_hot     0.332
=========  ============

The comparator kickback moves the held node by about 60 mV in each
evaluation and returns the charge in reset, so it adds nothing to the
droop. The droop of the first cut (9.5 mV at ff_hot) was leakage through
the held-node T-switch of the test multiplexer, described in section 5.

At ss_cold the hold capacitor settles through the input switch and the test
multiplexer with a time constant of about 9 ns, so one CK-high phase leaves
about 8 % of a jump, from a plain ngspice run of the trim deck at ss, 1.08 V
and 0 C. The trim deck allows for it. In operation V_NOW moves by the droop
of one cycle, about 6 mV at ss_cold, so V_NOW lags by about 0.5 mV there.

5. Test multiplexer
===================

Transmission gates of equal size feed IN_NOW and IN_PAST from VOUT when
TRIMSEL is low and from PAD_NOW and PAD_PAST when it is high, so a trim
made from the pads includes the pedestal of the path used in operation.
TRIMSEL and OBSSEL are inverted inside.

The held nodes reach the pads through T-switches whose middle node is tied
to VOUT by a transmission gate when OBSSEL is low. The held-side devices
then see only the few tens of mV between the held node and VOUT, with their
gates outside both terminals. With the middle node at VSS, as in the first
cut, the held-side NMOS stood at zero gate voltage with 0.6 V across it,
and a plain ngspice run of the droop deck at ff_hot lost 1.19 mV of V_PAST
in four cycles. The held-side gates use 0.5 um channels to limit leakage.


6. Controller
=============

6.1 Sequencing
--------------

The controller (rtl/controller.sv) makes one decision per clock. ``en`` is
combinational in ``fire``, because the enable latch of the non-overlap
generator takes it at the falling edge plus D, before any register could. A
decision opens a burst of four enabled cycles, and each further decision
restarts the count. ``update`` rises at the rising edge that ends the last
burst cycle and stays high for one cycle, so V_PAST is held at the next
falling edge together with V_NOW.

The PAS counter counts the rising edges since the last update. At a count of
28 with no burst running it enables the next cycle and starts a burst, so
the forced update falls exactly 32 cycles after the last one. At a count of
31 the update is forced even in mid-burst. An update is also forced at reset
release (the strobe is set during reset) and whenever the synchronised mode
changes, where freeze and constant density mask it at the output.

6.2 Registers and clocks
------------------------

Only bit 0 of the PAS counter sees every clock. The other registers sit
behind the kit's integrated clock gate (sg13g2_lgcp_1, taken by synthesis
from a latch-and-AND model in the RTL) or ripple, as the table shows.

=======================  ====  ===============================================
Register                 Bits  Clock
=======================  ====  ===============================================
pas_count[0]             1     clk
pas_count[4:1]           4     falling edge of the bit below, cleared by the
                               update strobe for one cycle
mode_meta                3     quarter_clock, when pas_count[1:0] is 3 or on
                               an update
mode_sync                3     quarter_clock gated by a mode change
burst_left               2     sequence_clock, while a burst, a trigger or an
                               update is pending
update_strobe            1     sequence_clock
=======================  ====  ===============================================

Updates are at least four cycles apart, so quarter_clock ticks at least
every fourth cycle and a mode change takes effect within eight cycles.

6.3 Co-simulation
-----------------

The wrapper top/controller_cosim.spice passes CK, RST_N, FIRE and MODE2..0
through adc_bridge inputs (0.35 V and 0.75 V thresholds, 100 ps delays) to
d_cosim running build/controller.vvp in Icarus, and returns EN, UPDATE,
TRIMSEL, OBSSEL and TEST_OUT through dac_bridge outputs (100 ps edges) and
sg13g2_buf_2 buffers supplied from VIN. rtl/controller_cosim.sv holds each
input at its last 0 or 1 while the bridge reports X between the thresholds,
and writes controller.vcd in the run folder.

benches/include/cosim_check.sp clocks the wrapper at 20 MHz with FIRE low.
It was run in ngspice from a scratch copy that adds the typical MOS models
and the kit's standard-cell netlists (1.2 V, 27 C, schematic buffers), and
printed the figures below. The 5.2 us transient took about 19 s.

==========================  ======  ============================================
Figure                      Value   Meaning
==========================  ======  ============================================
pas_cycles                  32      cycles between PAS updates
update_cycles               1.00    width of an update pulse
burst_cycles                4.00    width of the forced burst on EN
burst_to_update_cycles      4.00    burst start to update rise
==========================  ======  ============================================

6.4 Energy
----------

tools/power.py cuts the run's VCD to the window, maps every register and
named net of the RTL to the pins of build/controller.syn.v, and runs
OpenSTA report_power with that activity at the Liberty of the corner. The
fast Liberty is characterised at -40 C, so its leakage is multiplied by 22
for ff_hot. That ratio is the supply current of a few kit cells in ngspice
at ff and 1.32 V, 70 C against -40 C, from a scratch operating-point run.
The slow Liberty at 125 C overstates the ss_cold leakage and is used as it is.

The table gives the synthesised controller's energy per cycle. The PAS-only
row is one PAS period (1.655 to 3.255 us) of the cosim_check run above. The
burst row is an Icarus run of the wrapper alone, with one decision every ten
cycles (a four-cycle burst and an update in every ten), over 90 cycles. No
whole-converter run has been measured yet.

======================  =========  =========  =========
Activity                tt         ss_cold    ff_hot
                        (pJ)       (pJ)       (pJ)
======================  =========  =========  =========
PAS only, FIRE low      0.390      0.316      0.510
Burst every 10 cycles   0.516      0.417      0.665
======================  =========  =========  =========

The 0.4 pJ budget of the architecture, section 4, is met at tt with FIRE low
only. OpenSTA adds the unconditional internal-power group of the
sg13g2_dfrbpq_1 clock pin to its conditional groups, so each clocked
flip-flop counts about 54 fJ per cycle at tt where the unconditional group
alone gives about 32 fJ. The figures are kept as OpenSTA reports them.

6.5 Verification
----------------

tests/cases/controller_tb.sv (run by tests/test_controller.py) checks the
burst length and its extension, the update edge, the PAS interval with and
without a continuous burst, a fired burst over the PAS start, the update at
reset release and after every mode change, every mode's outputs, and known
outputs after reset. It passed 1961 checks with no failure.

7. Layout
=========

7.1 Drawing
-----------

The test multiplexer, the sample-and-hold and the comparator are drawn by
klayout.db scripts in layout/, one a cell, run by ``make layout`` into
build/layout/CELL.gds. Each script holds its devices in a table at the top,
with the nets of drain, gate and source, and places the kit's nmos, pmos and
cmim PCells from it. layout/draw.py holds the drawing steps that the three
scripts share.

The transistors stand in one row, NMOS on the left beside a substrate tie and
PMOS on the right in one n-well with its tie, 0.6 um apart. Drain and source
nets run on horizontal Metal2 tracks above the row and gate nets on tracks
below it, at a pitch of 0.6 um. Each Metal1 stripe of a device rises to its
track and lands on it through one via, and the gate fingers of a device are
joined in poly below the active area and contacted once. A net that is both
a drain and a gate crosses the row in a Metal1 column between two devices.
One pSD box covers the PMOS group, since the PCells' own implants stand
closer than their 0.31 um spacing. Every port is labelled on its Metal2
track at the left edge of the cell. ``make layout-plots`` writes a picture
of each cell to doc/plots/.

7.2 Test multiplexer
--------------------

The order of the tracks puts a VSS track between the held nodes and the
other nets, so the long held-node tracks couple to ground rather than to
the pads or the supply. The table gives the checks of
signoff/test_mux.toml.

======================  ==============================================
Check                   Result
======================  ==============================================
DRC                     no violation
LVS                     24 devices and 11 ports match
Area                    557.9 um2 (42.3 um x 13.2 um)
Wiring capacitance      104.8 fF in all
======================  ==============================================

The bench benches/mux_ron.sp sinks 1 uA from each sampler input with the
source at 0.48 VIN and reads the resistance of the four paths between the
pins. The row takes the worst path and holds it at 20 kOhm, so that with the
400 fF hold capacitor three time constants fit in the 25 ns tracking phase.
The figures below come from signoff run on the extraction.

=========  ==============
Corner     R_on (kOhm)
=========  ==============
tt         2.25
ss_cold    16.0
ff_hot     0.84
=========  ==============

At ss_cold both devices of each transmission gate see about 0.5 V of gate
drive at the operating level, so the resistance there is seven times that
at tt. The schematic gives the same 16.0 kOhm at ss_cold, so the wiring adds
nothing measurable.

7.3 Sample-and-hold
-------------------

Both samplers are instances of one drawn cell. The 400 fF cap_cmim stands
beside the row. Its bottom plate reaches the track of ``bot`` through a
Metal2 to Metal5 via stack and a Metal5 strap, and its top plate reaches
the track of OUT through a Metal2 to TopMetal1 stack and a TopMetal1 strap.
The two plate tracks run on top of the upper channel with a spare track
between them, so no other track crosses the stacks. The estimated bottom-plate
load of the schematic is left out of cells/sample_hold.spice, since the
extraction now gives it (6.1 fF from ``bot`` to VSS). The table gives the
checks of signoff/sample_hold.toml.

======================  ==============================================
Check                   Result
======================  ==============================================
DRC                     no violation
LVS                     28 devices and 6 ports match
Area                    1 760 um2 (82.8 um x 21.3 um)
Wiring capacitance      178.7 fF in all, about 15 fF of it on OUT
======================  ==============================================

The bench benches/sh_track.sp clocks one sampler with SAMPLE high, as the
V_NOW sampler runs, and steps its input by 20 mV through 2 kOhm (about the
test multiplexer at tt) as the second tracking phase opens, with 30 fF on
OUT for one comparator input. The row holds the share of the step missing
from the held node at 5 %. The figures below come from signoff run on the
extraction.

=========  ===================
Corner     Tracking error (%)
=========  ===================
tt         0.72
ss_cold    2.54
ff_hot     0.88
=========  ===================

Through the test multiplexer at ss_cold (16 kOhm) the time constant is
about 7 ns and one phase leaves a few percent of a step, which the trim
deck allows for (section 4).

7.4 Comparator
--------------

The comparator is drawn in two rows. The lower row holds the clock delay,
the trim decode, the SR latch with the output inverters, and the latch core.
The core is mirrored about its middle: x1, p1 and their devices on the
left, x2, p2 and theirs on the right, with the right half drawn flipped.
x1 and x2 share one track in the upper channel, each on its own half, and
so do p1 and p2. The crossing of the cross-coupled gates lies in the lower
channel, under a ckd track that both gate tracks pass at the same distance.

The upper row holds the tail device among the source switches and the input
pair. The pair is one array, mirrored about its middle: each device is
split into two halves that stand at equal distances from the middle, so
every INP and INN device has its centroid there. A device with an odd
finger count leaves one finger to a middle group (bit 0 and the held-off
segment). Shorted dummies end the array, and the p2 drain dummy stands in
two halves at its ends. The middle of the array lies over the middle of
the latch core, and p1 and p2 rise between them in a free slot, so the two
nets mirror each other from the latch to the pair. The rows share VIN,
VSS, ckd and the trim lines through columns at the left edge. Devices stand
0.3 um apart in this cell, the least that their Metal1 landings allow.

The table gives the checks of signoff/comparator.toml.

======================  ==============================================
Check                   Result
======================  ==============================================
DRC                     no violation
LVS                     69 devices and 11 ports match
Area                    7 811 um2 (185.3 um x 42.2 um)
Wiring capacitance      707 fF in all
======================  ==============================================

The table gives the wiring capacitance of the nodes that set the offset
and the decision, from the extraction at tt.

=========  ===========  =========  ===========
Node       Wiring (fF)  Node       Wiring (fF)
=========  ===========  =========  ===========
x1         6.8          x2         6.8
p1         46.1         p2         50.5
sp         20.4         sn         21.9
tail       33.5         ckd        26.4
=========  ===========  =========  ===========

About 21 fF of the p1 and p2 figures is the coupling between the two, which
their common rise does not charge.

The bench benches/cmp_decision.sp drives the comparator alone at code 10010
from two 400 fF held nodes behind 10 kOhm, with the differential 20 mV
outside the trim range (+60 mV and -30 mV), and reads the decision time from
CK falling to FIRE. The row holds it at 4 ns, the project's decision time.
The figures below come from signoff sim of the schematic and signoff run on
the extraction.

=========  =================  =================
Corner     Schematic (ns)     Extraction (ns)
=========  =================  =================
tt         1.66               5.33
ss_cold    3.35               10.41
ff_hot     1.20               3.78
=========  =================  =================

The drawn comparator decides three times slower than its schematic and misses
the row at tt and ss_cold. The extraction with the wiring of one group of
nodes removed at a time (plain ngspice, ss_cold, an earlier form of the
cell) put about 2 ns on p1 and p2, 2 ns on the latch and SR latch nodes,
1 ns on ckd and 1 ns on the source nodes. The tail and the latch are sized
for the loads of the schematic, so they have to be sized again for about
50 fF on each of p1 and p2, or the pair has to shrink.

The offset moves too. A staircase of the same deck in 2 mV steps at code
10010 (plain ngspice, one run a corner) gives the first level of INP - INN
at which FIRE is high, as the table shows.

=========  =================  =================
Corner     Schematic (mV)     Extraction (mV)
=========  =================  =================
tt         22                 32
ss_cold    22                 26
ff_hot     26                 38
=========  =================  =================

The drawn cell adds 4 to 12 mV to dV at this code. On an earlier form of
the cell, making the wiring of x1 and x2, p1 and p2, sp and sn, and INP and
INN exactly equal in the extracted netlist moved dV by only 2 mV, so the
shift comes from the added capacitance rather than from its imbalance. The
trim search has not been run on the extraction.
