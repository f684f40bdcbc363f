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

The comparator is a PMOS-input StrongARM with a NAND SR latch behind it. It
resets while CK is high and evaluates after CK falls, through a four-stage
clock delay that lets both samplers finish their hold sequence first. In
plain ngspice runs of the decision deck the delayed clock crossed half
supply 0.70, 0.90 and 0.61 ns after CK at tt, ss_cold and ff_hot, about
0.2 ns after the bottom plates of both samplers were grounded again. FIRE
is high when INP - INN (V_PAST - V_NOW) exceeds the built-in offset dV.

The input stage is built from segments, and each segment holds one PMOS on
INP and one of equal size on INN behind a common source switch. Both held
nodes therefore carry the same gate area and the same drain swing at every
code, so the evaluation kicks V_PAST and V_NOW by the same amount. The first
cut set dV by a width ratio of 1.44 between the INP and INN devices, and the
unequal gate area kicked V_PAST 44 mV and V_NOW 34 mV, so dV was the
difference of the width-ratio offset and a kick that scaled with supply and
corner.

The offset comes from where the segments drain. The main pair (8 um on each
input) drains to p1 and p2 as usual. A trim segment drains both of its
devices to p1, so it adds current to the INP side, and a fixed segment of
four finger pairs drains to p2 and takes from it. Trim bit n switches in
2^n finger pairs of 0.15 um / 0.34 um, so TRIM[4:0] is offset binary and dV
rises with the code. A dummy drain on p2 evens the drain area of the two
nodes. A trim segment that is off floats at its source, and once p1 passes
its gates by a threshold it takes charge from p1. At the operating level
that happens after the decision, but with both inputs near 0 V it happens
inside it, so a segment of eleven finger pairs held off on p2 takes the like
charge from p2 (see 3.3).

The SR latch reads x1 and x2 through inverters that switch near 0.7 V. A
decision near threshold holds both nodes together near 0.4 V for a while,
and a latch that read them directly, as in the first cut, would start to
pull both of its outputs down and could pass a runt to FIRE.

3.1 Offset and trim range
-------------------------

The table gives dV at a few codes from staircases of the trim deck of
tools/trim.py, in ngspice at tt, 1.2 V and 27 C on the typical models
without mismatch, through the test multiplexer and both samplers, on the
schematic, with UPDATE driven every cycle as in trim mode.

==========  ==========
Code        dV (mV)
==========  ==========
00000       -12.75
00001       -10.75
01111       15.75
10000       17.50
11110       41.00
11111       42.50
==========  ==========

``python3 -m tools.trim --nominal`` on the same models finds the nominal
code 01111 at 15.75 mV, with 17.5 mV at 10000. The range of -12.75 to
42.5 mV covers the planned -10 to +40 mV, but its mean step of 1.78 mV and
the 2.0 mV step from 00000 to 00001 exceed the 1.7 mV of the architecture,
section 4. The staircase reads in 0.25 mV steps, so each step is known to
about 0.25 mV. At the low end of the range the pair carries the least trim
current, so one finger pair there moves the ratio most.

3.2 Decision time, drift and energy
-----------------------------------

The decision bench (tools/decision.py) first measures dV at the nominal code
with the staircase of the drift bench and refines it in 0.05 mV steps. One
transient then steps V_PAST 2 mV above and below that dV for five toggling
cycles, which give the decision time and the comparator energy (its own
supply), and then 0.05 mV below and above it. A near-threshold decision
passes if FIRE crosses 0.2 VIN and 0.8 VIN at most once each and ends
outside that band. The table gives the figures of ``signoff sim`` on the
schematic, with dV at the nominal code from the drift bench.

=========  ===========  ==========  ===========  ============  ==============
Corner     t_dec (ns)   dV (mV)     Runts        Energy (pJ)   Planned (mV)
=========  ===========  ==========  ===========  ============  ==============
tt         1.79         16.0        0            0.135         15.0
ss_cold    3.81         16.0        0            0.094         13.6
ff_hot     1.28         19.0        0            0.199         17.2
=========  ===========  ==========  ===========  ============  ==============

The decision bench read dV as 15.53, 15.53 and 18.58 mV at tt, ss_cold
and ff_hot, against 16.0, 16.0 and 19.0 mV from the 0.5 mV staircase of the
drift bench. Every near-threshold decision ended full swing with a single
FIRE edge and no simulator stop. At ss_cold three of the five
near-threshold decisions went the wrong way, as expected 0.05 mV from a
threshold that depends on the previous decision (see 3.4).

The input pair runs in moderate inversion, so dV does not follow kT/q. It
reads the same at ss_cold as at tt, and misses the planned drift by 2.4 mV
at ss_cold and 1.8 mV at ff_hot. The tail is 1.4 um, wider than in the
first cut, so that the later start of the evaluation still leaves a
decision within 4 ns at ss_cold. The energy at tt (0.135 pJ a cycle, against
0.149 pJ in the first cut) is still above the 0.08 pJ of the architecture,
section 4.
Most of it charges p1 and p2 to VIN in every evaluation, and each carries
the drains of the main device and of 62 trim fingers or their dummy.

3.3 Input range
---------------

Start-up begins with both held nodes at 0 V, so the comparator must decide
from there upward. benches/inputrange.sp steps the common mode from 0 V to
0.6 VIN in steps of 0.1 VIN, with V_PAST 15 mV below V_NOW, where FIRE must
stay low, and 45 mV above it, where FIRE must go high, at the nominal code.
It found no wrong decision at tt, ss_cold or ff_hot (``signoff sim``,
schematic). Without the segment held off on p2, the offset at 0 V lay
between -20 and -15 mV at ss_cold, and with fifteen finger pairs there in
place of eleven FIRE stayed low at 45 mV at ff_hot.

3.4 Trim procedure
------------------

``python3 -m tools.trim`` runs the tester procedure of the architecture,
section 3, on the transistor netlist, one transient per staircase. The
first staircase, at the nominal code, climbs from 12 mV in 0.5 mV steps and
gives the untrimmed dV. The code is then predicted from a mean step of
1.5 mV, and a staircase in 0.25 mV steps at that code, starting 1.25 mV
below its expected dV, measures it. If that dV lies more than 0.4 mV from
15 mV, the search strides away from the code, doubling the stride until
15 mV is bracketed, and then bisects. A staircase that misses the
threshold is repeated from -12 to 42 mV in 1 mV steps and refined.

The update strobe of the V_PAST sampler is driven as the controller drives
it in trim mode: it rises at each rising CK edge and falls 0.3 ns after the
falling edge, through a sg13g2_buf_2.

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

``signoff sim signoff/amrhalfrail.toml trim --corner tt`` ran the 30
fixed-seed mismatch samples on the schematic. Every sample trimmed to
within 1.5 mV of 15 mV (offset_trimmed), with codes from 00111 to 10010.
The untrimmed dV spread from 9.25 to 29.25 mV with a standard deviation of
4.45 mV (offset_spread), inside the 5 mV of the architecture, section 4.

4. Sample-and-hold
==================

Each sampler tracks IN onto a 400 fF cap_cmim while its gated clock is
high. The gate is NOT(CK AND (SAMPLE OR sd2)) at the head of the clock
chain, where sd2 is SAMPLE delayed by two long-channel inverters. SAMPLE
therefore starts a track phase as soon as it rises, while its fall, which
the controller makes 0.3 ns after the falling CK edge, reaches the gate
2.4 ns (ff_hot) to 3.1 ns (ss_cold) after that edge, when CK has already
closed it. The hold sequence is the same on both samplers and does not
depend on SAMPLE: the bottom-plate NMOS opens one gate after CK falls, the
input transmission gate opens two gates later, and the bottom plate returns
to VSS after the long-channel stages of the chain. The V_NOW sampler has
SAMPLE tied high. Without an update the V_PAST chain stays still, with the
input switch open and the bottom plate grounded.

The following table gives the sequence after the falling CK edge (at half
supply) from a plain ngspice run of one sampler with the strobe driven
through a sg13g2_buf_2, on the schematic.

=========  ================  ==============  ===============  ================
Corner     Plate open (ns)   Switch (ns)     Plate back (ns)  Strobe hold (ns)
=========  ================  ==============  ===============  ================
tt         0.14              0.28            0.41             2.62
ss_cold    0.21              0.42            0.59             3.09
ff_hot     0.11              0.20            0.32             2.42
=========  ================  ==============  ===============  ================

In the first cut SAMPLE also sat in the bottom-plate gate, so the strobe
falling 0.3 ns after CK re-grounded the plate tens of ps after the input
switch opened. The input switches are 1.4 um / 0.2 um (NMOS) and
2.8 um / 0.2 um (PMOS), which give the resistance of the former
0.3 um channels with less than half the gate area.

The droop bench samples V_PAST once, with the strobe timed as above, and
holds it for 32 cycles with the pads at 0 V while the comparator decides
every cycle at the nominal code. The pedestal is the held V_PAST less the
held V_NOW of the same input, read during the next evaluation, so the
kickback of both inputs is included. The table gives the figures of
``signoff sim`` on the schematic.

=========  ============  ===============
Corner     Droop (mV)    Pedestal (mV)
=========  ============  ===============
tt         0.022         0.007
ss_cold    0.020         0.214
ff_hot     0.199         0.011
=========  ============  ===============

Both held nodes start at the output level. Started from the operating
point, the V_PAST sampler at ss_cold kept 13 mV of its first jump after its
single track phase, which is a settling residue and not a pedestal.

A plain ngspice run at tt of the sampling clock buffer (sg13g2_buf_1 with
15 fF of wire) and both samplers, on their own supply, took 0.080 pJ a
cycle with UPDATE low, where the V_PAST chain stays still, and 0.143 pJ with
an update in every cycle. The first cut took about 0.14 pJ in every cycle
(0.08 pJ in the samplers and 0.06 pJ in a sg13g2_buf_4). The 0.080 pJ is
above the 0.06 pJ planned. Estimates of C V^2 put most of it in the input
switch gates of the V_NOW sampler and the wire of the sampling clock.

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
