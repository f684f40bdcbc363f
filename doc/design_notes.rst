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
full-drive PMOS from VIN (80 um), a half-drive NMOS from the top plate to
VOUT (400 um) whose gate swings between VOUT and VIN, an NMOS from the bottom
plate to VOUT (280 um) with a full-swing gate, and a full-drive NMOS to VSS
(44 um). Bottom-plate parasitics of 7 aF/um2 (117 fF per instance) and
estimated wire loads are placed on the plate and gate nets.

The bottom-to-VOUT switch was a 960 um PMOS driven between VSS and VOUT in
the first cut. An NMOS with a full-swing gate has about the same product of
Ron and gate energy (table in 1.2), a third of the width on the bottom plate
and no lower-domain driver, and it conducts from VOUT = 0, so it also
carries start-up.

The three full-swing gates of each capacitor (the PMOS from VIN, the bottom
NMOS to VOUT and the NMOS to VSS) are charged in two steps. On each edge of
its phase a gate is first connected to VOUT, through an NMOS on the way up
and through a PMOS on the way down, and about 1 ns later to its rail. The
first step takes its charge from VOUT on the way up and returns it to VOUT
on the way down, so VIN supplies only the upper half of the swing and the
net energy of these gates is about half of C VIN^2. The delay comes from a
copy of the phase passed through two 0.15 um / 0.4 um inverters (PAD, PBD).
Eight two-input gates per phase turn the phase and its delayed copy into
the step commands, and these drive the step devices (1 um to 6 um)
directly, so each driver has two stages. The top NMOS gate keeps its swing
between VOUT and VIN. Its pull-down to VOUT waits for the delayed phase
like the full-swing gates. Turned off at once, the top switch left its
node a whole first step longer in the dead time than the others.

OFFA and OFFB are read at the switch gates. A full-swing gate rests near
VOUT during its first step, where the PMOS from VIN and the NMOS to VSS
still conduct, so the sense reads off only after the second step. The
1 um NMOS of the NOR on the bottom and lower gates hold OFF low at VOUT, and
the NAND that reads the PMOS gate has a 2 um PMOS against a 0.5 um NMOS.
The top NMOS gate is read by a 2 um PMOS whose source and well sit on the
gate and whose gate sits on VOUT. It passes the gate level to a node ON
while the gate is more than one threshold above VOUT, so the reading
follows the switch threshold at every VOUT, from start-up to the operating
level. A 0.3 um / 2 um NMOS enabled by the off command pulls ON low once
that PMOS has nearly stopped, and a minimum inverter turns ON into OU,
which is high when the switch is off. Each of these two read PMOS needs an
n-well of its own on its gate net.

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
With two-step charging a full-swing gate costs about C VIN^2 / 2 net, while
the top gate costs C (VIN - VOUT)^2, about a quarter. For the same width the
bottom NMOS therefore costs about twice the energy of the top NMOS, and the
least energy for a given R_out puts about 1.4 times more width in the top
switch than in the bottom one.

1.3 Figures of merit
--------------------

R_out is (VIN/2 - mean Vout) / Iload over ten whole clock periods after six
periods of settling from initial conditions near the loaded level, with EN
held high, a 200 uA sink and a 1 nF decap (benches/rout.sp). The switching
energy per period is the energy drawn from VIN in a second transient with
no output current, over the same window, less the change of energy stored
on the output and fly capacitors (nominal values), divided by the number of
periods. It includes the non-overlap generator, the gate sense, the bottom
plates and leakage. A third transient holds EN low, so the matrix rests in
phase A, and gives the energy drawn per clock cycle (clocked_pj), which is
that of the non-overlap generator and the leakage of the matrix.

The following figures come from signoff sim on the schematic (rout bench).

=========  ===========  ===========  ============
Corner     R_out (Ohm)  Energy (pJ)  Clocked (pJ)
=========  ===========  ===========  ============
tt         54.3         2.97         0.092
ss_cold    86.0         2.36         0.065
ff_hot     55.8         3.71         0.163
=========  ===========  ===========  ============

The first cut read 51.9, 76.4 and 54.0 Ohm and 4.66, 3.61 and 5.89 pJ. An
earlier revision, with larger step devices, sense stacks and phase
buffers, read 54.0, 85.8 and 55.3 Ohm and 3.12, 2.46 and 4.06 pJ. The cell
before the square-up keepers of section 2 read R_out within 0.1 Ohm of
these, 2.96, 2.36 and 3.83 pJ, and 0.086, 0.063 and 0.164 pJ a cycle.

1.4 Energy
----------

The supply of a scratch copy of the rout deck was split by device group
(tt, no load, ten periods, schematic, plain ngspice). The switch-side
figure is the energy drawn through the switches less the change of stored
energy, so it holds the bottom plates and is lowered by the charge that the
top gates and the first steps return to VOUT. The table gives the earlier
revision of 1.3 and the present cell.

=====================================================  ==========  =========
Group                                                  Earlier     Present
                                                       (pJ)        (pJ)
=====================================================  ==========  =========
Full-swing gates, step and rail devices                0.93        0.92
Top gates and their drivers                            0.89        0.89
Phase inverters and delayed phases                     0.17        0.18
Step-command gates                                     0.29        0.24
Gate sense                                             0.18        0.13
Non-overlap generator                                  0.33        0.27
Through the switches, less stored energy               0.34        0.34
Total                                                  3.12        2.97
=====================================================  ==========  =========

A 0 V source in series with the VOUT terminals of each group shows that the
top-gate drivers return 0.71 pC a period to VOUT. At the 2:1 ratio that is
worth about 0.43 pJ, so the top gates cost about 0.46 pJ net, and the
full-swing gates about 0.96 pJ.

At 50 uA the first cut, with bursts of four periods, ran about 6.7 M periods
per second, so each pJ cost about 6.7 uW against 29.5 uW delivered. The
period count is set by dV and the output capacitance, not by R_out, so the
switches are the smallest that hold R_out below 90 Ohm at ss_cold with a
few Ohm to spare.

The 0.8 pJ ceiling is not met, and the 1.9 pJ that the efficiency rows need
is not met either. The gates of the switches themselves take about 1.3 pJ
at tt at this R_out (estimated from the gate capacitance in 1.2), the
bottom plates about 0.3 pJ, and the drive logic, sense and non-overlap
generator the rest. Larger fly capacitors do not pay
for themselves here. A scratch copy with every switch 1.5 times wider read
64.8 Ohm and 3.05 pJ at ss_cold against 84.6 Ohm and 2.46 pJ, so the
switches, not the 100 pF capacitors, set most of R_out, and a capacitor
large enough to free a useful share of the switch width would add more
plate energy than it saves.

The present cell has 4 um and 6 um step devices on the bottom gates, where
the previous revision had 6 um and 8 um, an 8 um PMOS and a 3 um NMOS
pulling each top gate to VOUT in place of 12 um and 6 um, 4 um PMOS and 1
um gate-input NMOS in the sense NOR, and 1 um gates and 1 um / 2 um phase
buffers in the non-overlap generator. The rout and deadtime rows were run
at every corner after each step. Halving every step-command gate instead
raised the energy at tt to 3.25 pJ. Trimming every switch by 2 % saved 0.03
pJ at tt and raised R_out at ss_cold to 88.3 Ohm, so the widths were kept.
A 4 um top-gate pull-up saved about 0.01 pJ more at tt. Together with the
smaller sense NMOS and non-overlap gates, the first transient of the rout
deck at ff_hot stopped with "timestep too small" at 742.69 ns, as PA began
to fall with every gate still at its rail. No node was out of range before
the stop, and the same deck ran through that instant when the transient was
shortened, which points to a numerical stop. The pull-up was still left at
5 um, since the bench must give a value at every corner. Taking the inverse
step commands from an inverter on PAD instead of the slow PAEN saved 0.05
pJ in the drive logic and added 0.27 pJ through the switches. Its cause was
not traced, and the change was dropped.

Charge sharing between the two top gates was not built. After PA falls,
GNO1 may rise only once XPI1 and XNB1 are off, and XPI1 turns off in the
second step, when GNO2 is already being pulled to VOUT, so a share needs a
further delay stage. That stage adds to the longest dead time at ss_cold,
which has 0.06 ns left. After a share both top gates sit at the same level
in either swap, and PA, PB and their delayed copies are also alike in the
two dead times, so the rising gate could only be kept floating with a latch
that holds the direction of the swap. A complete share saves a quarter of
C (VIN - VOUT) VIN per edge, about 0.22 pJ a period with C = 0.61 pF,
before the share devices, the latch and a single-step PMOS gate (about
0.1 pJ) are paid for. A switch between the bottom plates, enabled while
every switch reads off and neither phase is requested, cut the energy
through the switches from 0.32 to 0.14 pJ in a scratch copy, but the window
between OFFA and the next phase is about 0.2 ns at tt and the total rose to
3.12 pJ, so it was dropped as well.

Two earlier changes were tried in the same scratch deck and dropped. Ending
the first step two gate delays before the rail devices start raised the
energy at tt from 3.13 to 3.35 pJ, because the gates then leave VOUT
sooner. Complementary step devices, which make each first step a full
transmission gate, raised it to 3.18 pJ, since their gates cost more than
the better settling saves.

1.5 Leakage
-----------

The table gives the leakage of the four power switches that are off in
phase A at ff_hot (ff, 1.32 V, 70 C), from a short plain ngspice transient
of a scratch copy of the schematic with a 0 V source in series with each of
them, PA high, PB low and VOUT held at VIN/2.

=========================  ============
Switch (off in phase A)    Leakage (nA)
=========================  ============
XPI2, PMOS from VIN        94.1
XNO1, top NMOS to VOUT     61.7
XNB2, bottom NMOS to VOUT  282.7
XNS1, NMOS to VSS          41.0
=========================  ============

The whole matrix drew 324 nA from VIN in that run, about 0.4 uW, which is
also the leakage term in the clocked energy at ff_hot (about 0.02 pJ a
cycle).

1.6 Converter checks
--------------------

The whole converter was run on the schematic at three points.
``signoff sim signoff/amrhalfrail.toml startup --corner ss_cold`` started
from 0 V with 200 uA and settled in 1.56 us with the present cells, with a
final Vout/Vin of 0.461. A plain ngspice rerun of the same deck with the
non-overlap generator from before the square-up keepers gave the same
1.56 us and 0.461. These notes gave 1.16 us and 0.467 for that generator
with the start-up bench as it was then, and the bench has changed since
(8.2). Earlier revisions read 1.26 us, 1.41 us and 1.01 us.
``signoff sim signoff/amrhalfrail.toml steady --corner ff_hot --at
iload=200e-6`` read 70.13 % with the present cells, against 70.07 % before
the keepers (8.3), with a Vout/Vin of 0.4729 and 29.1 mV of ripple.
The steady run below was made with an earlier revision and has not been
repeated. ``signoff sim signoff/amrhalfrail.toml steady --corner tt
--at iload=50e-6`` stopped with "timestep too small" at 5.331 us, 0.95 ns
after a falling CK edge. A rerun of that deck saved the front end up to the
stop and found the comparator regenerating from a near-threshold input (x1
0.43 V, x2 0.36 V), the same signature as the stop described for the first
cut. The data written up to the stop give 45.0 % over 83 cycles and nine
bursts (tools.steady, trapezoidal). The same deck with Gear integration and
reltol 1e-4 ran to the end and gave 49.1 % over 96 cycles and eight
bursts, with 0.55 pJ a cycle in the controller. Gear has read several
points high before, so the trapezoidal figure is the one to quote. The
controller still runs bursts of four periods, and the first cut read
38.2 % at this point.

1.7 Energy at ff_hot
--------------------

The rout bench read 3.83 pJ a period at ff_hot against 2.96 pJ at tt, 29 %
more where the square of VIN explains 21 %. The supply of a scratch copy of
the rout deck was split by device group at both corners, as in 1.4, with a
0 V meter on every device that touches VIN. The next table gives the
present cell at tt and ff_hot, and ff_hot before the square-up keepers of
section 2.

=====================================================  =======  =========  =========
Group                                                  tt       ff_hot     ff_hot
                                                       (pJ)     before     present
                                                                (pJ)       (pJ)
=====================================================  =======  =========  =========
Full-swing gates, step and rail devices                0.92     1.17       1.16
Top gates and their drivers                            0.89     1.15       1.14
Phase inverters and delayed phases                     0.18     0.22       0.23
Step-command gates                                     0.24     0.32       0.34
Gate sense                                             0.13     0.20       0.20
Non-overlap generator                                  0.27     0.47       0.36
Through the switches, less stored energy               0.34     0.29       0.28
Total                                                  2.97     3.83       3.71
=====================================================  =======  =========  =========

The gates draw 27 to 29 % more at ff_hot, a little more than the supply
explains, because the fast devices hold more gate charge between VOUT and
VIN. Current probes on the drivers of one top gate and one bottom gate
found no overlap of note. The top-gate pull-up and the pull-downs to VOUT
pass 3 fC a period together at tt and 8 fC at ff_hot, and the rail and
step devices of the bottom gate never conduct together. No switch conducts
with its opposite, and the energy through the switches is lower at
ff_hot than at tt. The non-overlap generator drew 78 % more, because its
square-up output drifted off its rail at every CK edge, and the keepers
took 0.12 pJ of that away. The step-command gates, the phase inverters and
the gate sense keep 30 to 50 % more than at tt, spread over many small
gates with slow inputs, and together hold about 0.05 pJ beyond what the
supply and the gate charge explain.

A scratch copy of the steady deck at ff_hot and 200 uA with the supply
groups of the no-load bench on their own meters (plain ngspice, schematic)
shows what this is worth under load. The matrix drew 3.42 pJ a period more
than the ideal 2:1 draw for the charge delivered, against 3.36 pJ for the
matrix alone in the rout deck, so the rout figure holds under load. Over
the 45-cycle window the losses were 61.6 pJ in switching, 59.1 pJ clocked
(29.5 pJ of it in the controller) and 18.8 pJ in R_out, so 0.1 pJ a period
is worth about 0.28 points of efficiency there. The keepers saved only
0.009 pJ a cycle in the non-overlap group of that run (0.242 against
0.232 pJ) and moved the efficiency from 70.07 % to 70.13 %, far less than
the 0.12 pJ a period of the rout bench, where EN stays high. That run's
sink was the plain mirror of the benches at the time, which drew 234 uA
(doc/failures/converter_load_sink.md).

The no-load account of 8.3 read 4.93 pJ a period at ff_hot before and after
the keepers (noload bench, signoff sim, schematic). It divides the whole
supply of the matrix by the number of periods, one in 32 cycles at no load,
and leaves the non-overlap generator to its own meter. A scratch copy of
the rout deck that switches one period in 32 cycles, with no load and no
other block, read 4.09 pJ a period for the matrix after the change of
stored energy, against 3.36 pJ in continuous switching. The difference is
the leakage of the matrix over 31 idle cycles, 0.021 pJ a cycle from VIN
and 95 nA from VOUT at ff_hot against 0.0006 pJ and 3 nA at tt (1.5). The
remaining 0.8 pJ at ff_hot, and about 0.5 pJ at tt by the same arithmetic,
is the charge that the rest of the converter and the bench's idle sink take
from VOUT between periods, which the matrix supplies. It was not split
further. Both terms are spread over more periods as the load rises, and at
200 uA they add only the 0.06 pJ above.

2. Non-overlap generator
========================

CK is buffered and delayed by two long-channel inverters (0.15 um / 4 um
NMOS and PMOS) to give CKD. The delay of such a self-loaded chain depends
on the channel length, not on the width, and for a given D two long stages
switch less gate area than more short ones. The second stage and both
square-up inverters see slow inputs, so each is a clocked inverter whose
pull-up is enabled only while CK is at one level and whose pull-down only
while it is at the other. A stage is clocked so that the edge it makes after
a CK edge is the enabled one. No stage then carries a through current on
a slow edge, and the clocked energy is 0.092 pJ a cycle at tt with EN low
(rout bench), against 0.154 pJ for the first cut in a scratch copy of the
rout deck. The same scratch deck puts 0.028 pJ in the clock buffer,
0.032 pJ in the two delay stages and 0.031 pJ in the square-up and its
loads, so the 0.05 pJ aimed at is not reached. Most of what is left is the
gate area of the long stages and the load of the enable latch. D2 floats at
its last level for up to D after each CK edge, which is short against the
leakage of that node.

Each CK edge kicks D1 about 0.7 V beyond the rails through the long gates
of the first stage, and D1 kicks the floating D2 by about 0.5 V through the
long gates of the second. At ff_hot the half of the square-up that the new
clock level enables then pulled CKDB 0.35 V off its rail for the 6 to 7 ns
until the real edge. The CKD inverter, the request NAND and the gates behind
it drew a through current, and the PMOS of the enable latch, gated by CKDB,
sat 0.35 V from off while the latch was closed. A weak keeper beside each
clock device of the square-up (0.15 um / 0.5 um, gated by CKD) lets the D2
device that holds the present level keep holding it and turns off once CKD
follows the new level, so CKDB now dips for less than 1 ns. The keepers cut
0.12 pJ a period at ff_hot in the rout bench, where EN stays high. Their
own gate and fight cost a little on every cycle, and in the no-load bench
the non-overlap group read 0.098, 0.071 and 0.144 pJ a cycle at tt,
ss_cold and ff_hot against 0.093, 0.070 and 0.142 pJ before. Moving the clock devices of the second stage next to D2 removed the
kick itself and brought the clocked energy at ff_hot to 0.135 pJ a cycle,
but the inner nodes of that stage then shared their charge with D2 at each
CK edge. D fell to 6.87 ns at ff_hot, phase B lost 2.5 ns at ss_cold and
R_out there rose to 88.2 Ohm, and the longer stages that restored D took
back the saving, so that order was not kept.

The delay D is defined from CK falling
at the pin to CKD falling, the instant at which the enable latch closes, as
in the architecture, section 3. An enable latch, transparent while CKD is
high, holds EN, and the gating reads LATQ, an inverter behind the latch, so
that no gate load sits on the storage node. Phase B is requested while the
latch holds EN high and CKD is low, so a switching period is phase B from
F + D to R + D, and with EN low the matrix stays in phase A. PA is REQA AND
OFFB and PB is NOT REQA AND OFFA, so a phase starts only after every switch
of the other phase reads off at its gate. The phase buffers (1 um / 2 um)
drive the step-command gates of each phase and 20 fF of wiring.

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
tt         8.65      10.22            0.45            1.29
ss_cold    11.03     13.32            0.46            1.94
ff_hot     7.82      9.06             0.32            0.99
=========  ========  ===============  ==============  ==============

The longest dead times are at the bottom node. The bottom NMOS counts as
off once its gate is within 0.25 V of VOUT, early in its first step, while
the opposing NMOS to VSS waits for OFFA or OFFB after the second step. The
first step is kept near 1 ns at ss_cold for this reason. In the start-up
case, with VOUT at 0.1 V, the first step turns the NMOS to VSS off early as
well, and the longest of all is in that case at ss_cold. The shortest is
the start-up case at ff_hot, at the top node when phase B starts. The top
NMOS gate must fall from VIN to within 0.25 V of VOUT = 0.1 V before the
bench counts it off, while its sense reads off about one PMOS threshold
above VOUT, and the PMOS from VIN conducts early in its first step. A run
of benches/deadtime.sp took about 15 CPU-seconds in plain ngspice.

At the crossing of fast devices and hot with the low supply (ff, 1.08 V,
70 C, bcs capacitors), signoff sim runs of the schematic at ff_hot with vdd
set to 1.08 gave D = 9.91 ns and 0.53 to 1.42 ns of dead time (deadtime
bench), and 59.4 Ohm, 2.41 pJ and 0.098 pJ a cycle with EN low (rout
bench). Before the square-up keepers the same runs read 9.77 ns, 0.55 to
1.42 ns, 2.39 pJ and 0.094 pJ.

3. Comparator
=============

The comparator is a PMOS-input StrongARM with a NAND SR latch behind it. It
resets while CK is high and evaluates after CK falls, through a two-stage
clock delay that lets both samplers finish their hold sequence first. In
the decision decks on the extraction the delayed clock crossed half supply
35, 52 and 40 ps after the bottom plates of the V_PAST sampler were grounded
again at tt, ss_cold and ff_hot (plain ngspice, an earlier form of the
drawn cell with the same delay). FIRE is high when INP - INN
(V_PAST - V_NOW) exceeds the built-in offset dV.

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
1.2 um a side drains to p2 and takes from it. Bits 2 to 4 switch in 1, 2
and 4 fingers of 0.6 um / 0.34 um, bits 1 and 0 single fingers of 0.3 and
0.15 um, so TRIM[4:0] is offset binary and dV rises with the code. A
drain dummy on p2 makes the capacitance of p1 and p2 equal, so that dV
follows the width ratio alone and holds over the corners. A trim segment
that is off floats at its source, and once p1 passes its gates by a
threshold it takes charge from p1. At the operating level that happens
after the decision, but with both inputs near 0 V it happens inside it, so
a segment of 1.8 um a side held off on p2 takes the like charge from p2
(see 3.3). The larger segments and the main pair are drawn in two halves,
each with its own source switch beside it, so the floating source nodes
carry no wire.

The SR latch reads x1 and x2 through inverters that switch near 0.6 V. A
decision near threshold holds both nodes together near 0.4 V for a while,
and a latch that read them directly, as in the first cut, would start to
pull both of its outputs down and could pass a runt to FIRE.

3.1 Offset and trim range
-------------------------

The table gives dV at a few codes from staircases of the trim deck of
tools/trim.py (0.25 mV steps after a 1 mV search), in ngspice at tt, 1.2 V
and 27 C on the typical models without mismatch, through the test
multiplexer and both samplers, all three extracted, with UPDATE driven
every cycle as in trim mode.

==========  ==========
Code        dV (mV)
==========  ==========
00000       below -12
00001       -11.75
01100       14.00
01101       16.75
01110       18.75
01111       21.25
10000       23.00
11110       above 42
==========  ==========

``python3 -m tools.trim --nominal`` on the same netlist finds the nominal
code 01101. The range reaches from below -12 mV to above 42 mV, the limits
of the staircase, and covers the planned -10 to +40 mV. The steps near the nominal code are 2.0 to 2.75 mV, above the
1.7 mV of the architecture, section 5, since the drawn p1 and p2 carry more
capacitance for the same segment current.

3.2 Decision time, drift and energy
-----------------------------------

The decision bench (tools/decision.py) first measures dV at the nominal code
with the staircase of the drift bench and refines it in 0.05 mV steps. One
transient then steps V_PAST 2 mV above and below that dV for five toggling
cycles, which give the decision time and the comparator energy (its own
supply), and then 0.05 mV below and above it. A near-threshold decision
passes if FIRE crosses 0.2 VIN and 0.8 VIN at most once each and ends
outside that band. The table gives the figures of ``signoff sim`` on the
extracted comparator at code 01101, with the decision time of
benches/cmp_decision.sp (20 mV outside the trim range, ``signoff run`` of
signoff/comparator.toml) beside it.

=========  ============  ============  ==========  =====  ============
Corner     t_dec at      t_dec 20 mV   dV (mV)     Runts  Energy (pJ)
           2 mV (ns)     outside (ns)
=========  ============  ============  ==========  =====  ============
tt         1.72          1.54          15.5        0      0.282
ss_cold    4.45          3.75          14.6        0      0.211
ff_hot     1.06          0.96          15.0        0      0.377
=========  ============  ============  ==========  =====  ============

dV now holds within 1 mV over the corners (the drift staircase of the same
run reads 16.0, 15.0 and 15.5 mV), inside the 13.6 to 17.2 mV that the
architecture plans from kT/q. The decision 2 mV from threshold misses
the 4 ns row at ss_cold by 0.45 ns, while the decision 20 mV outside the
range meets its row. At ss_cold three of the five decisions 0.05 mV from
threshold went the wrong way, as expected from a threshold that depends on
the previous decision (see 3.4). The energy in this bench includes the SR
latch and FIRE switching every cycle. It is about twice that of the
schematic, since p1, p2, ckd, x1 and x2 charge their drawn wire every
cycle (section 7.4).

3.3 Input range
---------------

Start-up begins with both held nodes at 0 V, so the comparator must decide
from there upward. benches/inputrange.sp steps the common mode from 0 V to
0.6 VIN in steps of 0.1 VIN, with V_PAST 15 mV below V_NOW, where FIRE must
stay low, and 45 mV above it, where FIRE must go high, at the nominal code.
On the extraction (the last full sign-off) it finds one wrong decision at
tt and two at ss_cold and ff_hot. At 0 V with V_PAST 15 mV below V_NOW the
comparator fires at all three corners, and at ff_hot the decision at
0.1 VIN with V_PAST 15 mV below V_NOW fires as well. At the nominal code
01101 the 0 V decision fires in every cycle, not only after power-up (the
tt extraction with its first cycle repeated five times), while at 11111 and
11101 it does not. The floating source nodes of an unused segment couple
0.9 fF each to the drain track beside them, p1 for segment 4 and p2 for the
x segment, through the side-by-side straps of the fingers, and with gates
near 0 V they pass that charge to the drain. With those couplings moved to
VSS in the netlist, the repeated 0 V decisions are right. The x segment
therefore balances one set of codes only (failure note "layout: floating
source nodes of unused trim segments at 0 V common mode").

Switching each trim segment on its drain side instead, with every branch
sourced from tail, leaves no floating node beside p1 or p2, but it removes
the trim. The drain node of an enabled segment follows p1 up to the
decision and loads it in proportion to the segment current, so the code
hardly moves the slope of p1. Trim staircases on that extraction at tt
read -9.75 mV at 00000, -8.75 mV at 01101 and -1.75 mV at 11111 (failure
note "comparator: trim segments switched on the drain side"). The source
switches are therefore kept. A second trial sourced only the main pair
and the fixed segment from tail without a switch. The decision 2 mV from
dV at ss_cold fell from 4.45 to 4.15 ns, still over the 4 ns row, while dV
at the new nominal code spread from 12.5 to 18.0 mV over the corners and
the decision at 0.1 VIN with V_PAST 15 mV below V_NOW fired at tt as well.
A wider p2 drain dummy restored the spread but took back the faster
decision, so that trial was not taken either (failure note "comparator:
main pair and fixed segment without source switches"). At ss_cold and 0.6 VIN
the decision with V_PAST 45 mV above V_NOW is not made within 20 ns. Both
misses are listed in ``signoff/pending``. By reasoning, not by a separate
run, the first can only keep the matrix switching while the output is near
0 V in start-up, where a burst is wanted anyway. The second
lies above the operating level of 0.46 to 0.48 VIN.

3.4 Trim procedure
------------------

``python3 -m tools.trim`` runs the tester procedure of the architecture,
section 3, on the transistor netlist, one transient per staircase. The
first staircase, at the nominal code, climbs from 12 mV in 0.5 mV steps and
gives the untrimmed dV. The code is then predicted from a mean step of
2.4 mV, the step of the extraction near the nominal code (section 3.1).
Each further code is measured by a staircase in 0.25 mV steps that starts
1.25 mV below its expected dV, which follows the two measured codes nearest
to it, or the mean step while only one is known. If the dV of the predicted
code lies more than 0.4 mV from 15 mV, the search strides away from it,
doubling the stride until 15 mV is bracketed, and then bisects. A staircase
that misses the threshold is widened on the side it missed only: upwards in
1 mV steps to 42 mV, or downwards 8 mV at a time to -12 mV, and the 1 mV
step that holds the threshold is then split in 0.25 mV steps. With the
earlier mean step of 1.5 mV and a full -12 to 42 mV staircase after a miss,
the slowest sample took 18 transients and 274 cycles; it now takes 5 and 63
and lands on the same code (samples 13, 14, 17, 18, 29 and 30 of the last
full run rerun by hand, every code unchanged).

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

The last full sign-off ran the 30 fixed-seed mismatch samples of the trim
bench on the extraction of the test multiplexer, both samplers and the
comparator. Every sample trimmed to within 1.5 mV of 15 mV
(offset_trimmed), with codes from 00111 to 10001. The untrimmed dV spread
from 7.25 to 27.5 mV with a standard deviation of 4.01 mV (offset_spread),
inside the 5 mV of the architecture, section 5.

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
to VSS one gate after that, through a window path that matches the
input-switch path gate for gate. The V_NOW sampler has SAMPLE tied high.
Without an update the V_PAST chain stays still, with the input switch open
and the bottom plate grounded.

The drawn row orders the stages along the signal path, so each chain net
carries 3 to 6 fF of track (section 7.3). A first drawing ran every track
across the whole row, 11 to 29 fF a net, and its extraction opened the input
switch 1.5 ns after CK fell, after the comparator had started to evaluate,
so the loop stopped regulating (doc/failures/sample_hold_drawn_chain_slow.md).
In the present extraction the plate is grounded again 0.23, 0.36 and
0.15 ns after CK falls at tt, ss_cold and ff_hot, well ahead of the
comparator's clock. The table below is from the schematic of the first
drawing.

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

In observe mode each held node reaches its pad through a follower of its
own, so the pad and the tester never become the hold capacitor. Each
follower is a five-transistor amplifier in unity feedback with a PMOS input
pair (4 um / 1 um, two fingers), a 2 um / 1 um tail and a 0.3 um / 4 um NMOS
mirror, and a transmission gate on OBSSEL joins its output to the pad. The
feedback input is taken at the pad, so the resistance of the output switch
stays out of the error. The PMOS pair keeps its tail in saturation at
ss_cold, where the held nodes sit about 0.52 V below VIN. There is no
reference on the chip, so the bias comes from a 0.15 um / 12 um NMOS with
its gate at OBSSEL. With OBSSEL low a small PMOS holds the bias line at VIN,
and the followers draw only leakage. Both followers are identical, so the
held nodes keep equal loads, one gate of about 10 fF each, and no
diffusion of the multiplexer touches them.

The first cut joined the held nodes to the pads through T-switches. In
observe mode under load the 1 pF pads then held V_PAST far behind the
output, the comparator stopped firing, and at ss_cold and 200 uA VOUT fell
from 0.51 to 0.32 V (doc/failures/test_mux_observe_pad_load.md). The
figures below come from ``signoff sim`` of the observe bench (entry into
observe mode at 200 uA after the loop settles, front end extracted) and of
the follower bench of signoff/test_mux.toml (a 20 mV step on each held
node of the extraction into 1 pF and 100 MOhm).

==================================  ========  ========  ========
Figure                              tt        ss_cold   ff_hot
==================================  ========  ========  ========
VOUT in observe mode (VIN)          0.4746    0.4608    0.4781
Comparator-fired bursts             7         6         9
Worst pad error, V_NOW (mV)         17.2      15.8      20.5
Worst pad error, V_PAST (mV)        10.6      8.0       13.5
Pad difference error (mV)           7.3       8.4       7.1
Follower step, 10 to 90 % (ns)      97        127       114
Follower static error (mV)          0.57      0.59      1.33
Current of both followers (uA)      8.4       5.2       10.5
Held-node leakage, OBSSEL low (pA)  0.95      0.17      5.6
==================================  ========  ========  ========

The pad error is read at the falling clock edges from 0.5 us after entry,
because the pads slew from the tester's level at about 2 V/us. The
comparator lifts both held nodes by about 28 mV for the evaluation half of
every cycle, and a follower of a few MHz shows the mean over the cycle, so
each pad sits 8 to 21 mV above the sampled value, and the V_NOW pad lags by
a few mV more because V_NOW moves every cycle. The observe_pad_error row
holds the error at 20 mV, under half the 43 mV width of the output band at
1.08 V, so a held level read at a pad still places the output in the band.
It is missed at ff_hot and listed in signoff/pending. Observe mode shows
levels, not timing.


6. Controller
=============

6.1 Sequencing
--------------

The controller (rtl/controller.sv) makes one decision per clock. ``en`` is
combinational in ``fire``, because the enable latch of the non-overlap
generator takes it at the falling edge plus D, before any register could. A
decision that comes within six cycles of the last update (HEAVY_WITHIN) or
during a burst opens a burst of two enabled cycles (BURST_CYCLES), and each
further decision restarts the count. A later decision, at light load, opens
a burst of one cycle (LIGHT_CYCLES). ``update`` rises at the rising edge
that ends the last burst cycle and falls just after the next falling edge,
where V_PAST is held together with V_NOW. A burst that runs through the
forced update ends one cycle after it, since the comparator cannot fire at
an update edge, and its own update follows the forced one at the next rising
edge.

The PAS counter counts the rising edges since the last update. At a count
of 31 with no burst running it enables one cycle (FORCED_CYCLES), so the
forced update falls exactly 32 cycles after the last one. At a count of 31
the update is also forced in mid-burst. An update is forced at reset
release (the update pulse is high during reset) and whenever the
synchronised mode changes. Freeze and constant density mask it at the
output with a register that is set before the new mode acts (6.2). Trim
mode holds ``update`` high, and the same register ends it at the last
falling edge before freeze or constant density. The choice of two periods at heavy load, one at light load and one forced
period is made in 6.6.

6.2 Registers and clocks
------------------------

Only bit 0 of the PAS counter and one clock gate (sg13g2_lgcp_1, taken by
synthesis from a latch-and-AND model in the RTL) see every clock. The other
registers sit behind a gate or ripple, as the table shows. update_taken is
the kit's latch with reset (sg13g2_dllrq_1), placed directly under
SYNTHESIS, because Yosys merges the reset of an inferred latch into its
gate.

=======================  ====  ===============================================
Register                 Bits  Clock
=======================  ====  ===============================================
pas_count[0]             1     clk
pas_count[4:1]           4     falling edge of the bit below, cleared by the
                               update pulse
mode_meta                3     falling edge of pas_count[0], gated while
                               MODE, mode_meta and mode_sync agree
mode_sync                3     the same gated edge
burst_left               1     sequence_clock
update_mark              1     sequence_clock
update_taken             1     latch, transparent while sequence_clock is low
update_masked            1     falling edge of sequence_clock, gated while the
                               mask would keep its value
=======================  ====  ===============================================

The sequence gate ticks while a burst or a trigger is pending, at the
rising edge that starts an update, and while the two synchroniser stages
differ. ``update`` is high while update_mark and update_taken are equal.
update_mark turns at the rising edge that starts an update, and
update_taken takes its complement when the gate's clock falls, so an update
costs one tick of the gate. The strobe of the previous controller was set
and cleared by the gate, which took a second tick and clocked three
registers on each. The pulse also clears pas_count[4:1], which releases at
the falling edge, while bit 0 is still low. Every update due at a rising
edge starts a pulse, also one due at the edge right after another update.
The strobe controller and the first update pulse gave no second pulse
there, and the update of a burst that ran through the forced update was
lost (failure note "the update after a burst was lost behind a forced
update"). Both registers reset to zero, so ``update`` is high during reset.
After a release while CK is high it falls just after the next falling
edge. After a release while CK is low the latch is already transparent, so
it falls at the release, and the PAS interval counts from the falling edge
before it, where V_PAST was held. The flip-flop that held update_taken
before ended that pulse at the next rising edge, while CK was high (failure
note "UPDATE falls at the first rising edge after a reset released while CK
is low"). The sequence gate stays enabled by the pulse during reset, so a
release while CK is high still waits for the falling edge.

Freeze and constant density mask ``update`` with update_masked. A mask
decoded from mode_sync changed just after the rising edge of the forced
update that enters either mode and cut that pulse short while CK was high.
update_masked is taken at a falling edge from the mode that the next rising
edge leaves in mode_sync. That is mode_meta when the stages differ and
pas_count[0] is high, since bit 0 then falls at that edge and clocks the
synchroniser, and mode_sync otherwise. Its gate sits on the inverted
sequence clock and opens only when that mode would change the mask, so with
steady pins the register is never clocked, and the mask changes only in a
cycle that starts with no update. The mask gates trim mode's ``update`` as
well as the pulse. A change from trim straight to freeze or constant
density therefore ends ``update`` just after the last falling edge in trim
mode, where V_PAST holds the pad level, and not after the rising edge at
which the decoded trim mode falls (failure note "UPDATE falls at a rising
edge when trim mode goes straight to freeze or constant density"). A
change from trim to a mode that takes updates keeps ``update`` high into
the forced update's pulse, as before.

The mode synchroniser runs on the falling edge of pas_count[0]. Bit 0 falls
at every rising edge that follows an odd count, whether the edge counts up
or starts an update, and it stays low for two cycles at most, when a burst
runs through the forced update and two updates come in a row. The update
of a mode change is forced at the next odd count, where bit 0 falls and
takes the new mode into mode_sync at the same edge. The falling edge of
pas_count[1], which clocked the synchroniser before, is missing at an
update that clears a count of four or five, and it never comes while
updates are two cycles apart, as in freeze mode with FIRE in every update
cycle (failure note "the mode synchroniser ticks too seldom at some loads
and stops in freeze mode"). Bit 0 is also a register output, so the clear
race of the upper bits (failure note "bit 1 of the PAS counter races the
update clear") no longer reaches the synchroniser. With BURST_CYCLES of
one, FIRE in every cycle of freeze mode would start an update at every edge
and hold bit 0 low, so the bound holds for bursts of two or more periods.

A mode change takes effect at the third to sixth rising edge after the
pins change. A scratch Icarus bench made 20,000 random changes at random
points of the low phase, with FIRE random at densities from 0 to 1 and,
for a quarter of the time, high in every cycle that starts with an update.
The table gives the latency of both synchronisers in that bench. The old
count includes the changes that had not taken effect after 40 edges.

========================  ================  ================
Rising edges to effect    pas_count[0]      pas_count[1]
                          (changes)         (changes)
========================  ================  ================
2                         0                 2
3                         8719              1
4                         9570              435
5                         1540              3163
6                         171               3630
7 to 9                    0                 8687
10 to 39                  0                 1664
40 or more                0                 2418
========================  ================  ================

The mode gate opens only while MODE differs from mode_meta or the two
stages differ, so with steady pins neither stage is clocked. The gate latch
sees the asynchronous pins and can end late, but only while the stages
agree, and a short clock then reloads mode_sync with its own value.

6.3 Co-simulation
-----------------

The wrapper top/controller_cosim.spice passes CK, RST_N, FIRE and MODE2..0
through adc_bridge inputs (0.35 V and 0.75 V thresholds, 100 ps delays) to
d_cosim running build/controller.vvp in Icarus, and returns EN, UPDATE,
TRIMSEL, OBSSEL and TEST_OUT through dac_bridge outputs (100 ps edges) and
sg13g2_buf_2 buffers supplied from VIN. rtl/controller_cosim.sv holds each
input at its last 0 or 1 while the bridge reports X between the thresholds,
and writes controller.vcd in the run folder. Its parameters BURST_CYCLES
and FORCED_CYCLES pass to the controller, so a sweep can build other
lengths with ``iverilog -P``.

``make cosim-check`` clocks the wrapper at 20 MHz with FIRE low, from a
scratch copy that adds the typical MOS models and the kit's standard-cell
netlists (1.2 V, 27 C, schematic buffers). It printed the figures below.

==========================  ======  ============================================
Figure                      Value   Meaning
==========================  ======  ============================================
pas_cycles                  32      cycles between PAS updates
update_cycles               0.50    width of an update pulse, rising to falling
                                    edge
burst_cycles                1.00    width of the forced burst on EN
burst_to_update_cycles      1.00    burst start to update rise
==========================  ======  ============================================

6.4 Energy
----------

tools/power.py cuts the run's VCD to the window, maps every register and
named net of the RTL to the pins of the routed netlist (build/flow, section
6.7), and runs OpenSTA report_power with that activity and the routed
parasitics (read_spef) at the Liberty of the corner. The flow flattens the
design and joins the levels of a name with a dot (``mode_gate.clk``), as
the VCD's scopes are joined under the wrapper's ``dut``. The clock pins of
the rippled and falling-edge registers sit behind inverters, and the reset
fanout behind two buffers, whose output nets have no name in the RTL. Each
such net is written into the activity file as a copy or the complement of
its input, stage after stage. All 15 register outputs and every register
clock and gated-clock pin are annotated from the run, and a run that leaves
one of them unannotated fails, as does a SPEF without parasitics for a
connected driver. The fast Liberty is characterised at -40 C, so its
leakage is multiplied by 22 for ff_hot. That ratio is the supply current of
a few kit cells in ngspice at ff and 1.32 V, 70 C against -40 C, from a
scratch operating-point run. The slow Liberty at 125 C overstates the
ss_cold leakage and is used as it is.

The next table compares the kept controller as synthesised by
tools/synth.tcl and as routed, over one PAS period (1.655 to 3.255 us) of a
``make cosim-check`` run, FIRE low (``python3 -m tools.power`` on each
netlist). The routed netlist adds two fanout buffers on ``rst_n``, a
second inverter on the clock of update_taken and the mask gate, and its
wires, whose capacitance alone takes 0.013 pJ a cycle at tt.

==========================================  =========  =========  =========
Controller, one PAS period, FIRE low        tt         ss_cold    ff_hot
                                            (pJ)       (pJ)       (pJ)
==========================================  =========  =========  =========
Synthesised (tools/synth.tcl)               0.262      0.214      0.356
Routed, without its parasitics              0.267      0.218      0.367
Routed, with its parasitics                 0.280      0.228      0.383
==========================================  =========  =========  =========

In the converter the routed controller gives the figures below, each
against the synthesised netlist over the same window of the same run
(``signoff sim`` of the noload bench at tt and of the steady bench at
ff_hot and 200 uA, mux, samplers and comparator extracted). At heavy load
the routed wires take 0.035 pJ of the 0.052 pJ a cycle that routing adds,
and the efficiency falls by 0.3 points.

==========================================  ===========  ==========
Bench figure                                Synthesised  Routed
==========================================  ===========  ==========
noload, tt, controller (pJ a cycle)         0.262        0.279
noload, tt, clocked in all (pJ a cycle)     0.727        0.743
noload, tt, input power (uW)                16.18        16.51
steady, ff_hot, 200 uA, controller (pJ)     0.639        0.691
steady, ff_hot, 200 uA, efficiency (%)      67.77        67.46
==========================================  ===========  ==========

The table below gives the synthesised controller's energy per cycle over
the same window for each clocking of 6.2. The second row read 0.320, 0.260
and 0.423 pJ in a later run of its own.

==========================================  =========  =========  =========
Controller                                  tt         ss_cold    ff_hot
                                            (pJ)       (pJ)       (pJ)
==========================================  =========  =========  =========
Quarter clock gate, update_taken on clk     0.390      0.316      0.510
One clock gate, mode synchroniser rippled   0.324      0.264      0.429
Update pulse, synchroniser gated            0.273      0.223      0.368
Second update pulse, update mask register   0.262      0.214      0.356
Synchroniser on pas_count[0], latch taken   0.275      0.224      0.373
==========================================  =========  =========  =========

The last row is the controller as built. Its synchroniser gate sees a clock
edge every second cycle instead of every fourth, which adds 4 fJ a cycle at
tt, and bit 0 of the counter drives the gate and the mode-change decode,
which adds about 4 fJ on its net and 5 fJ in the gates that it toggles.

By instance at tt, bit 0 of the counter takes 99 fJ a cycle, bit 1 50 fJ,
the sequence gate 19 fJ and the synchroniser's gate 4 fJ. The three
mode_meta flip-flops took 40 fJ before their gate. OpenSTA adds the
unconditional internal-power group of the sg13g2_dfrbpq_1 clock pin to its
conditional groups, so a flip-flop on every clock counts about 100 fJ where
the budget of the architecture, section 5, assumed 36 fJ. The figures are
kept as OpenSTA reports them. The budget of 0.4 pJ is met in this window at
all three corners, synthesised and routed.

At heavy load the sequence registers dominate. The table splits the energy
per cycle of the steady bench at ff_hot and 200 uA (signoff sim, mux and
samplers extracted), where the loop fires every fifth cycle and each burst
lasts two. Both runs gave the same Vout/Vin (0.4729), ripple (29.1 mV) and
pulse density (0.4).

==========================================  ==========  ==========
Group, ff_hot and 200 uA                    Strobe      Update
                                            (fJ)        pulse (fJ)
==========================================  ==========  ==========
pas_count[0]                                112         112
pas_count[4:1]                              121         120
burst_left, strobe or mark, update_taken    188         136
Mode synchroniser                           39          0
Clock gates                                 58          52
Combinational cells                         109         119
Leakage, scaled by 22                       29          32
Total                                       655         569
==========================================  ==========  ==========

With the strobe the sequence gate ticked three times in each burst of two
and clocked three flip-flops on each tick. It now ticks twice. The noload
bench at tt (signoff sim) gives the figures below for both controllers.

==========================================  ==========  ==========
Noload bench, tt                            Strobe      Update
                                                        pulse
==========================================  ==========  ==========
Controller (pJ a cycle)                     0.320       0.273
All clocked blocks (pJ a cycle)             0.681       0.634
Input power (uW)                            15.27       14.33
==========================================  ==========  ==========

The steady bench gives the figures below with the update pulse. The strobe
column at ff_hot comes from its own run. At tt and ss_cold it comes from
the same run's FIRE, MODE, reset and clock replayed into the strobe
controller (see below), with the efficiency recomputed from that energy.
The same replay of the ff_hot run reproduces its own run to the last digit.

====================  ==========  ==========  ==========  ==========
Steady bench          Strobe      Update      Strobe      Update
                      (pJ)        pulse (pJ)  eff. (%)    pulse (%)
====================  ==========  ==========  ==========  ==========
tt, 50 uA             0.366       0.313       60.09       61.20
ss_cold, 200 uA       0.375       0.328       73.09       73.58
ff_hot, 200 uA        0.655       0.569       70.07       70.66
====================  ==========  ==========  ==========  ==========

The variants below were measured and not kept. Each was compared by
replaying the clock, reset, FIRE and MODE of a recorded run (cosim-check
at tt, steady at ff_hot and 200 uA) into its RTL in Icarus and running
tools/power.py on its netlist over the same window, from a scratch bench.
In these records the outputs are the same cycle for cycle, so the loop
would be too. The reference is the update pulse with one gate for each
synchroniser stage.

==========================================  =========  ==============
Variant                                     tt, FIRE   ff_hot, 200 uA
                                            low (pJ)   (pJ)
==========================================  =========  ==============
Reference, two synchroniser gates           0.279      0.576
update_taken as a latch                     0.281      0.560
Second gate for update_mark, update_taken   0.284      0.588
Counter clear without the reset term        0.281      0.580
sg13g2_slgcp_1 clock gates                  0.281      0.580
==========================================  =========  ==============

The latch changed ``update`` after a reset released while the clock is
low, which the comparison of 6.5 found. The second gate, clocked by
sequence_clock, cost more than the ticks it saved. Without the reset term
synthesis built a separate XOR for each cleared bit. An ABC script of plain
area mapping (strash, map -a, topo) read 0.274 and 0.560 pJ on the
controller as kept, and was not taken, since its gain sits in the mapping
of the counter's clear and decodes, not in the clocking.

The second pulse after a forced update and the update mask of 6.2 were
chosen the same way, replayed from the cosim-check run at tt and from a
steady run at ff_hot and 200 uA with the drawn comparator. The table gives
each way of masking, all with the second pulse. The pulse alone saves
energy (second row), because the zero-count decode that blocked it switched with the
counter. A mask taken from mode_meta at every tick masks updates in the
cycles before the new mode acts, so its outputs differ from the reference's.
A mask clocked at the rise of pas_count[1] gave the same outputs and the
least energy at heavy load, but the counter's clear race still cut UPDATE
short in the netlist (failure note "UPDATE fell in mid-cycle on entry to
freeze or constant density"). A mask flip-flop clocked on every tick of
the sequence gate reads 0.652 pJ at heavy load, so the kept mask has a gate
of its own.

==========================================  =========  ==============
Controller                                  tt, FIRE   ff_hot, 200 uA
                                            low (pJ)   (pJ)
==========================================  =========  ==============
Update pulse, reference                     0.273      0.638
Second pulse, mask decoded from mode_sync   0.265      0.614
Mask from mode_meta at every tick           0.263      0.647
Mask at the rise of pas_count[1]            0.274      0.621
Mask on every tick, coming mode             0.265      0.652
Mask behind its own gate, kept              0.262      0.639
==========================================  =========  ==============

The steady bench at ff_hot and 200 uA with the kept controller (signoff
sim, drawn comparator) gave the figures below. The same run's inputs
replayed into the reference give 0.638 pJ and 67.63 %, so the corrections
cost the loop nothing at heavy load. The drawn comparator fires more often
than the schematic one did in the earlier table, and the efficiency misses
the specification's 70 % at this corner with either controller.

==========================================  ==========
Steady bench, ff_hot, 200 uA                Value
==========================================  ==========
Vout/Vin                                    0.4786
Ripple (mV)                                 20.54
Pulse density                               0.5
Controller (pJ a cycle)                     0.639
Efficiency (%)                              67.62
==========================================  ==========

The synchroniser on pas_count[0] and the latch for update_taken were
measured against the controller before them with the same stimulus. At
heavy load the latch saves more than the faster synchroniser costs,
because it takes less energy on each tick of the sequence gate than a
flip-flop on the falling edge and needs no clock inverter. The table gives
OpenSTA's energy a cycle at tt over 640 cycles of the real-number model at
200 uA (a scratch Icarus run of the model bench's loop around each RTL, its
VCD on each netlist), and the noload and steady benches at tt (signoff sim,
comparator, samplers and mux extracted), each run with both controllers.
Both steady runs give the same output, ripple and pulse density, and the
efficiency at 50 uA falls by 0.06 points.

==========================================  ==========  ==========
Run, tt                                     Before      As built
==========================================  ==========  ==========
Model at 200 uA, controller (pJ a cycle)    0.435       0.421
Noload, controller (pJ a cycle)             0.262       0.275
Noload, input power (uW)                    16.17       16.43
Steady at 50 uA, controller (pJ a cycle)    0.299       0.302
Steady at 50 uA, efficiency (%)             58.99       58.93
Steady at 50 uA, Vout/Vin                   0.4728      0.4728
Steady at 50 uA, ripple (mV)                23.50       23.50
==========================================  ==========  ==========

The flow maps the logic to gates of one drive only (6.7). ABC had taken
double-drive gates for nets of three or four loads, and one of them, the
NAND of the mode-change decode, put 7 fF of the 25 fF on pas_count[0],
which toggles in every cycle. With single-drive gates that net carries
19 fF, and the cells leak less. The RTL is unchanged. The table gives the
routed controller over the 70-cycle window of a steady run at ff_hot and
50 uA (signoff sim, front end extracted), whose clock, reset, FIRE and MODE
were replayed into the RTL in Icarus, and tools/power.py on each netlist.

==========================================  =========  =========  =========
Routed controller, steady at 50 uA          tt         ss_cold    ff_hot
                                            (pJ)       (pJ)       (pJ)
==========================================  =========  =========  =========
Logic gates of any drive                    0.320      0.258      0.431
Logic gates of one drive                    0.314      0.254      0.422
==========================================  =========  =========  =========

The steady bench itself at ff_hot and 50 uA read 51.54 % with 0.422 pJ a
cycle, against 51.40 % and 0.431 pJ, with the same output ratio (0.4770),
ripple (20.9 mV) and pulse density (0.1).

At ff_hot pas_count[0] takes 2.6 uW of the 7.8 uW that OpenSTA reports
before the leakage scaling, and bit 1, whose clock is the inverted bit 0,
another 1.1 uW. Most of it is the clock pin, where OpenSTA adds the
unconditional group to the conditional ones. A scratch ngspice run of the
kit's sg13g2_dfrbpq_1 netlist as a toggle with an sg13g2_inv_1 and 10 fF on
Q, at ff, 1.32 V and 70 C, drew 73 fJ a cycle for flip-flop, inverter and
load together, where OpenSTA gives 116 fJ for the flip-flop alone.

6.5 Verification
----------------

tests/cases/controller_tb.sv (run by tests/test_controller.py) checks the
burst length and its extension, the update edge, the PAS interval with and
without a continuous burst, a fired burst over the PAS start, the update at
reset release and after every mode change, every mode's outputs, and known
outputs after reset, and the burst length on each side of the heavy-load
window. It also releases FIRE at a forced update, which a burst running
through it must follow with an update of its own one cycle later, and a
monitor checks that every UPDATE fall outside reset comes while CK is low.
It is written for any BURST_CYCLES, LIGHT_CYCLES and FORCED_CYCLES. With 2,
1 and 1 it passed 2100 checks with no failure, and copies with 4, 1 and 4,
5, 1 and 1, 3, 1 and 1, and 2, 2 and 2 passed as well. The controller
before the second pulse and the update mask fails both new checks. The
reset now starts with a falling edge of rst_n, since the asynchronous
resets act on the edge in simulation. The controller with the update pulse
passes the same checks.

Four cases were added with the synchroniser on pas_count[0] and the latch.
They change from trim mode straight to freeze and to constant density, and
expect ``update`` high at the last trim edge and low from the first edge of
the new mode. They change modes while FIRE comes three cycles after each
update, so that every burst ends at a count of four, and leave freeze mode
while FIRE comes in every cycle that starts with an update, and each
change must take effect within the bench's mode latency. They release a reset while CK is low and expect the
next update 31 edges later. The bench now passes 2318 checks with 2, 1 and
1, and the copies with 4, 1 and 4, 5, 1 and 1, 3, 1 and 1, and 2, 2 and 2
pass too. The controller before fails six checks in these cases: two
UPDATE falls while CK is high on leaving trim mode, one after the reset,
both mode changes, and the update of the change out of freeze mode.

The logic bench (``python3 -m tools.logic``, the logic bench of signoff)
runs the controller's RTL inside the real-number model. It checks every
output at each falling edge against a reference of the sequence, the age of
V_PAST, each UPDATE fall and each mode latency, changes between every pair
of mode codes in mid-burst and between bursts, and releases resets at
random points of both clock phases. Its reset bench samples every output of
two controllers, one with the clock idle high and one idle low, every
0.5 ns after each of 407 resets. The table gives the figures of
``signoff sim signoff/amrhalfrail.toml logic --corner tt``. The controller
before this change gave 32 failures in 62,797 checks (13 and 2 UPDATE falls
on leaving trim mode, 12 after resets released while CK was low, and five
mode changes that took more than nine edges or none).

======================  ==========
Figure                  Value
======================  ==========
failures                0
checks                  49441
uncovered               0
cycles                  8303
mode_changes            319
unknown_outputs         0
episodes                407
======================  ==========

The bench runs fewer cycles than before because each mode change takes
effect sooner and the bench waits for it. The planted fault
periodic_update_waits_for_burst, made on a scratch copy of this controller,
gives 301 failures.

The update pulse and the gated synchroniser were also compared with the
strobe controller in a scratch Icarus bench, both instances driven by the
same random FIRE, MODE changes at any phase and resets of 1 to 121 ns, with
the outputs compared every 0.5 ns. Three seeds of 60,000 cycles with 2, 1
and 1, and 40,000 cycles each with 1, 1 and 1, 4, 1 and 4, 3, 2 and 2, and
2, 2 and 1, gave no difference, over about 9,300 cases of updates due at
two rising edges in a row and resets released in either clock phase. The
synthesised netlists of both, simulated with the kit's Verilog cell models
and 20 ps on every primitive, gave the same outputs except within 0.25 ns
of a reset being asserted. That comparison also showed a race in the
counter, which both netlists share (doc/failures/controller_ripple_clear_race.md).

The second pulse and the update mask were compared in the same scratch
bench with the update pulse that had only the second pulse added, in three
seeds of 60,000 cycles with 2, 1 and 1 and one each with 1, 1 and 1, 4, 1
and 4, 3, 2 and 2, and 2, 2 and 1. The outputs never differed, over about
1,500 mode changes and between 120 and 5,000 pairs of updates one cycle
apart in each seed. UPDATE fell while CK was high only on a change from
trim mode straight to freeze or constant density, since UPDATE in trim mode
is the decoded mode, and after a reset released while CK was low. The
reference fell there too, and besides gave 240 to 290 runts a seed on entry
to freeze or constant density. The synthesised netlists of both, simulated
as above, differed only within 400 ns of a mode change that the counter's
race brought one quarter period early, and the new netlist cut no UPDATE
pulse short.

The synchroniser on pas_count[0] and the latch were compared in the same
way with the controller before them, three seeds of 60,000 cycles with
steady pins in normal mode and resets released while CK is high, and
30,000 cycles in each other mode code. The outputs never differed, so they
change only where a mode change takes effect, on leaving trim mode for
freeze or constant density, and after a reset released while CK is low.
The synthesised netlist, simulated as above against its RTL over two seeds
of 60,000 cycles with about 800 mode changes and 35 resets released while
CK was low, gave the same outputs at every falling edge and D after it, and
no UPDATE fall while CK was high. The previous netlist gave 27 such falls
over the first seed.

6.6 Periods per burst
---------------------

Each burst period closes about half of the remaining deficit, because
R_out C_out is about 1.6 cycles, so the later periods of a long burst move
little charge for a whole period's energy. Fewer periods a burst raise the
efficiency at light load and lower the mean output at heavy load, where the
loop switches a share N / (N + k) of the cycles. The sweep below ran the
whole converter with the first-cut switch matrix and front end and the
controller of 6.2, with the controller built for each N (forced bursts of
one period), by ``signoff sim`` of the steady bench on the schematic.

====  ==============  ==============  ==============  ==============
N     ss_cold 200 uA  ss_cold 200 uA  tt 50 uA        tt 50 uA
      Vout/Vin        efficiency (%)  Vout/Vin        efficiency (%)
====  ==============  ==============  ==============  ==============
1     0.4587          69.9            0.4760          53.9
2     0.4703          67.2            stopped         stopped
3     0.4745          64.8            0.4924          41.4
4     0.4767          62.8            0.4933          38.9
====  ==============  ==============  ==============  ==============

One period a burst misses the 0.46 floor of the specification at ss_cold
and 200 uA, and two periods cost about seven points at tt and 50 uA, where
the comparator fires about nine cycles after each update. The burst length
therefore follows the load: a decision within six cycles of the last update
(about 3 cycles at 200 uA, where the output droops 6 to 7 mV a cycle) gets
two periods, and a later one gets one. The table gives the whole converter
with the second power stage (section 1), the first-cut front end and the
controller built for each rule, from ``signoff sim`` of the steady bench on
the schematic.

============================  ==========  ==========  ==========  ==========
Rule, corner                  50 uA       50 uA       200 uA      200 uA
                              Vout/Vin    eff. (%)    Vout/Vin    eff. (%)
============================  ==========  ==========  ==========  ==========
N = 1, tt                     0.4745      59.1        0.4620      72.7
N = 2, tt                     0.4897      52.0        0.4740      71.6
N = 2, ss_cold                0.4792      57.0        0.4673      71.6
N = 2, ff_hot                 0.4854      53.0        0.4736      69.2
adaptive, tt                  0.4745      59.2        0.4740      71.5
adaptive, ss_cold             0.4670      59.7        0.4673      71.4
adaptive, ff_hot              0.4723      57.0        0.4736      69.0
============================  ==========  ==========  ==========  ==========

The adaptive rule keeps the heavy-load output of N = 2 and the light-load
efficiency of N = 1. A window of four cycles was also run, with the drawn samplers
in the converter: at ss_cold and 200 uA the comparator then fired four to
five cycles after each update, got one period, and the output settled at
0.442 VIN, below the floor, so the window stays at six cycles. At no load the forced bursts of one period brought the
input power at tt from 29.1 uW to 18.0 uW with the first-cut blocks (noload
bench). The run at tt and 50 uA with N = 2 and the first-cut matrix stopped
with "timestep too small" at 1.48 us (section 8).

6.7 Place and route
-------------------

``make build`` runs the kit's stock OpenROAD flow (platform ihp-sg13g2) on
rtl/controller.sv with flow/config.mk and flow/controller.sdc, from
synthesis with read_slang to the routed and filled layout, in about one
minute on two threads. The flow keeps all its outputs in build/orfs, and
the ODB, GDS, routed netlist, SPEF and logs are copied to build/flow. The
core is 66 by 64 um inside the platform's power ring and holds 1332 um2
of cells (32 %). The settings that differ from the platform's are listed
in the table.

======================================  ====================================================
Setting                                 Reason
======================================  ====================================================
CORNERS = slow fast                     timing repair at both Liberty corners
HOLD_SLACK_MARGIN = 0.1 ns              hold margin for the routed parasitics
ABC_AREA = 1                            2 % less energy than the speed script, and the
                                        50 ns period leaves slack at any depth
DONT_BUFFER_PORTS = 1                   the wrapper and the top level drive each output
                                        through a kit buffer already
DONT_USE_CELLS = the double- and        logic gates of one drive only, which the 50 ns
quadruple-drive logic gates             period allows, for less input capacitance and
                                        leakage
CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE  the Liberty fanout limit of 8 binds a clock tree
= 100                                   too
PRE_CTS_TCL (flow/pre_cts.tcl)          no clock tree on the controller's clock nets
SKIP_CTS_REPAIR_TIMING = 1,             after the tree step the constraints are read again
POST_CTS_TCL (flow/post_cts.tcl)        with propagated clocks, then timing repair and
                                        detailed placement
MAKE_TRACKS (flow/make_tracks.tcl)      tracks of 0.48 um in x and 0.42 um in y on Metal1
                                        to Metal5, on the cells' grid
FASTROUTE_TCL (flow/fastroute.tcl)      layer adjustment of 0.3
FILL_CELLS = fill_1 fill_2              no decap cells in the fill
======================================  ====================================================

The constraints declare clk with a 50 ns period. Bits 1 to 4 of the PAS
counter are clocked by the inverted bit below, and the mode gate by the
inverted bit 1, so the SDC declares four generated clocks, each divided by
two from the bit below, on the clock pins that they reach. The clock gates
pass their clocks on without a declaration. FIRE arrives up to 5 ns after
the falling edge, the outputs have 10 ns, and MODE and RST_N are
asynchronous, bounded at 25 ns with no hold check.

With the generated clocks, OpenSTA reported removal slack of -0.52 and
-0.16 ns on the clears of bits 4 and 3 (synthesised netlist, slow Liberty,
5 % derate). The path starts at update_mark, whose rising edge can end the
update pulse, and the ripple edges of the same clock edge reach bits 3 and
4 later through the counter. The pulse ends at a rising edge only after a
reset released while CK is low. The counter is then zero and bit 0 rises,
so no ripple edge reaches bits 1 to 4 at that edge, and the path from
update_mark to their clears is declared false
(doc/failures/controller_flow_clear_removal.md). The release by
update_taken at the falling edge stays timed, with 24.6 ns of removal
slack. The race of bit 1 with the asserted clear
(doc/failures/controller_ripple_clear_race.md) is not a timing check and
stays open.

The stock tree builder put 35 buffers on the clock nets, three of them
delay buffers that matched bit 0 to the insertion delay of the sequence
gate, and the routed controller took 0.638 pJ a cycle at tt in the window
of 6.4 (doc/failures/controller_flow_clock_tree.md). Each clock net has six
sinks or fewer within a few tens of micrometres, so PRE_CTS_TCL leaves all
of them without a tree.

The flow bench (``python3 -m tools.flow``) reads the router's last
violation count, checks it against the router's report, and times the
routed netlist with its SPEF and a derate of 0.95 early and 1.05 late in
OpenSTA, one Liberty corner loaded at a time. It uses the kit's Liberty in
PDK_ROOT (revision 0.1.4, where the flow carries 0.1.3) and the flow's one
OpenRCX extraction at both corners. A run with an unclocked register or an
unconstrained endpoint fails, as does a routed result older than its
sources. The table gives ``signoff sim`` of the bench and the figures
behind it.

==========================================  ==========  ==========
Flow bench                                  slow        fast
==========================================  ==========  ==========
Routing violations                          0
Worst setup slack (ns)                      9.35        9.71
Worst hold slack (ns)                       0.37        0.16
==========================================  ==========  ==========

The worst setup path runs from FIRE to ``en`` within the port budgets and
takes 0.73 ns inside the controller at the slow corner. The worst hold
paths are the toggles of the rippled bits, from each register's output
through its inverter back to its input. The routed layout is shown in
doc/plots/layout_controller.png (``make flow-plot``, Metal1 to TopMetal2).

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
LVS                     29 devices and 11 ports match
Area                    1910.7 um2
Wiring capacitance      237.7 fF in all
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
at the left end, and the stages of the clock chain stand to its right in
one row, in signal order from the input switch back to CK. Each stage has
its NMOS part beside its PMOS part, and every other stage is mirrored, so
two PMOS parts share one n-well and tie. A driven net crosses the row in a
feed beside its driver, so its tracks run only to the neighbouring stages,
and short nets share one track end to end.

The order is the input switch, the two input-switch drivers, the ck2, ck3
and ck4 delays, the bottom-plate gates with the plate switch, the clock gate
and the two strobe hold-off inverters. Only ck1 passes other stages, from
the clock gate back to the ck2 delay, so it has the gate track next to the
row to itself, with a spare track beside it. SAMPLE and CK, which run the
length of the row to the clock gate, keep a spare track from each other and
from the chain. The top plate reaches the track of OUT through a Metal2 to
TopMetal1 stack beside the capacitor. The bottom plate runs on a Metal5
strap over the row to a Metal5 to Metal2 stack at the plate switch, so that
switch stands among the gates that drive it. The estimated bottom-plate load
of the schematic is left out of cells/sample_hold.spice, since the
extraction gives it. The table gives the checks of signoff/sample_hold.toml.

======================  ==============================================
Check                   Result
======================  ==============================================
DRC                     no violation
LVS                     28 devices and 6 ports match
Area                    1 445 um2 (82.5 um x 17.5 um)
Wiring capacitance      72.0 fF in all, 7.7 fF on OUT and 9.1 fF on bot
======================  ==============================================

The next table gives the wire of each chain net, the sum of the extracted
capacitances that touch it. The earlier row ran every track across the
whole cell.

=========  ================  ===================
Net        Wire now (fF)     Earlier row (fF)
=========  ================  ===================
ck1        5.7               29
ck2        4.2               26
ck3        3.3               23
ck4        3.7               19
bot_on     4.0               17
trk_b      4.3               17
trk        2.8               11
sd1        4.1               28
sd2        3.0               29
=========  ================  ===================

With the short wiring the gates of the clock gate, the chain, the
bottom-plate NAND and the input-switch control are half the width that the
earlier row needed, 0.3 to 1.25 um. The table gives the hold sequence after
CK falls (at half supply) on the extraction, with CK from a sg13g2_buf_1 and
SAMPLE tied high, from a plain ngspice run of one sampler with 30 fF on OUT.
At tt that sampler takes 0.095 pJ a cycle from its own supply (mean of ten
cycles), and 0.119 pJ at ff_hot.

=========  ================  ==============  ===============
Corner     Plate open (ns)   Switch (ns)     Plate back (ns)
=========  ================  ==============  ===============
tt         0.102             0.193           0.225
ss_cold    0.167             0.314           0.364
ff_hot     0.071             0.133           0.154
=========  ================  ==============  ===============

At tt the plate is grounded again 0.6 ns before the comparator evaluates,
about 0.85 ns after CK falls.

The bench benches/sh_track.sp clocks one sampler with SAMPLE high, as the
V_NOW sampler runs, and steps its input by 20 mV through 2 kOhm (about the
test multiplexer at tt) as the second tracking phase opens, with 30 fF on
OUT for one comparator input. The row holds the share of the step missing
from the held node at 5 %. The figures below come from signoff run on the
extraction.

=========  ===================
Corner     Tracking error (%)
=========  ===================
tt         0.33
ss_cold    2.94
ff_hot     0.54
=========  ===================

Through the test multiplexer at ss_cold (16 kOhm) the time constant is
about 7 ns and one phase leaves a few percent of a step, which the trim
deck allows for (section 4).

7.4 Comparator
--------------

The comparator is drawn in two rows. The lower row holds the trim decode,
the clock delay, the q half of the SR latch, the latch core, and the qb
half of the SR latch with the output inverter. The core is mirrored about
its middle: x1, p1 and their devices on the left, x2, p2 and theirs on the
right, with the right half drawn flipped. x1 and x2 share one track in the
upper channel, each on its own half, and so do p1 and p2. Each half of the
SR latch stands beside the read inverter that drives it, so y1 and y2 stay
short, and q and qb cross the core, since they change only with the
decision.

The upper row holds the input array, mirrored about its middle. Each of
the main pair, the fixed segment, bits 3 and 4 and the held-off segment is
split into two halves at equal distances from the middle, each half with
its own source switch beside it. Bits 0 to 2 stand in the middle, each
beside its switch, with the tail next to them. Shorted dummies end the
array, and the p2 drain dummy stands in two halves at its ends. The middle
of the array lies over the middle of the latch core, and p1, ckd and p2
rise between them in a free slot. Pins stand at their drivers. The rows
share VIN, VSS and the trim lines through columns at the left edge. Below
the upper row the VSS and VIN tracks lie between the devices and the held
inputs, so that INP and INN couple alike to the drains of p1 and p2, and
ckd runs farthest from them (doc/failures/layout_comparator_input_coupling.md).

The table gives the checks of signoff/comparator.toml.

======================  ==============================================
Check                   Result
======================  ==============================================
DRC                     no violation
LVS                     90 devices and 44 nets match uniquely
Area                    3 003 um2 (90.0 um x 33.4 um)
Wiring capacitance      302 fF in all
======================  ==============================================

The table gives the wiring capacitance of the nodes that set the offset
and the decision, from the extraction.

=========  ===========  =========  ===========
Node       Wiring (fF)  Node       Wiring (fF)
=========  ===========  =========  ===========
x1         7.9          x2         7.8
p1         22.3         p2         25.1
y1         8.3          y2         8.4
q          17.3         qb         17.8
tail       26.3         ckd        11.4
=========  ===========  =========  ===========

p2 carries 3 fF more wire than p1 and p1 carries more drain junction, and
the drain dummy sets the balance (doc/failures/layout_comparator_offset_drift.md).

The wire costs energy every cycle. In a transient of the extracted cell at
ff_hot, with both inputs at 0.477 VIN and a 20 MHz clock through an
sg13g2_buf_1, the comparator takes 0.290 pJ a cycle from its own supply,
0.173 pJ with all wire removed and 0.212 pJ as its schematic (plain
ngspice). The table gives the energy saved when the wire of one group of
nodes is removed.

=====================  ===========
Wire removed           Saved (pJ)
=====================  ===========
ckd                    0.037
p1 and p2              0.030
x1 and x2              0.025
ckd1                   0.019
y1 and y2              0.012
tail and sources       0.010
=====================  ===========

The clock nodes cost most for each femtofarad, since their slow edges also
drive current through the clock stages, the tail and the reset devices.
Their wire is also part of the delay that holds the evaluation until the
sampler plates are grounded again, so a shorter clock route needs a longer
first stage to keep that delay. An input array in two rows shortens the
p1, p2 and tail tracks but saved at most 2 % and decided later at ss_cold
(doc/failures/layout_comparator_two_row_array.md).

The first drawing put the pair in one row of 0.15 um fingers, 130 um long,
with the switches at one end and four long-channel clock stages. It decided
in 5.33, 10.41 and 3.78 ns at tt, ss_cold and ff_hot against 1.66, 3.35
and 1.20 ns on its schematic. doc/failures/layout_comparator_decision_time.md
tables the steps that brought the drawn cell to 1.54, 3.78 and 0.96 ns
(benches/cmp_decision.sp, ``signoff run`` of signoff/comparator.toml).

8. Whole converter
==================

8.1 Crossed corners
-------------------

The block benches were run once at the crossed corners of
benches/crossings/crossings.toml with ``signoff sim`` on the schematic
(``make crossings``), outside CI. The corners cross the process (fs and sf
at 1.08 V and 0 C with wcs passives, and at 1.32 V and 70 C with bcs
passives), run fast transistors hot at the low supply (ff_hot_low), and set
the passives against the transistors (ss at 1.08 V and 0 C with bcs
passives, ff at 1.32 V and 70 C with wcs passives). The table gives the
power stage.

=============  ===========  ===========  ========  ============  ============
Corner         R_out (Ohm)  Energy (pJ)  D (ns)    Dead min      Dead max
                                                   (ns)          (ns)
=============  ===========  ===========  ========  ============  ============
fs_cold        54.7         2.41         9.59      0.50          1.55
sf_cold        64.7         2.41         9.14      0.54          1.62
fs_hot         58.1         3.68         8.56      0.41          1.14
sf_hot         57.5         3.57         8.33      0.38          1.19
ff_hot_low     59.4         2.39         9.77      0.55          1.42
ss_cold_bcs    90.5         2.24         10.91     0.43          1.88
ff_hot_wcs     46.9         3.92         7.71      0.34          1.01
=============  ===========  ===========  ========  ============  ============

R_out at ss with bcs passives is 0.5 Ohm over the 90 Ohm of the project row,
because the smaller fly capacitors raise the slow switching limit while the
slow switches keep their resistance. The case is listed in
``signoff/pending`` (crossing_rout_ss_bcs). Every other figure of the power
stage holds at every crossing.

The front end was run through the decision, droop and inputrange benches,
which hold the comparator, both samplers and the test mux (the samplers and
the mux from their extraction, the comparator as the schematic of its
revision before the drawn one). The table gives their figures. The drawn
comparator has not been run at the crossings.

=============  ===========  ===========  ============  ============  ==========
Corner         dV (mV)      t_dec (ns)   Energy (pJ)   Droop (mV)    Wrong
                                                                     decisions
=============  ===========  ===========  ============  ============  ==========
fs_cold        15.1         2.68         0.100         0.002         0
sf_cold        17.7         2.16         0.107         0.026         0
fs_hot         15.7         1.63         0.172         0.029         0
sf_hot         17.0         1.48         0.183         0.107         0
ff_hot_low     18.1         1.76         0.125         0.104         0
ss_cold_bcs    15.6         3.83         0.094         0.011         0
ff_hot_wcs     18.6         1.29         0.197         0.167         0
=============  ===========  ===========  ============  ============  ==========

Every row of the front end holds at the crossings. At sf_cold and
ss_cold_bcs one of the decisions 0.05 mV from dV went the wrong way, a
figure that the near_threshold row prints but does not judge, since the
threshold there depends on the previous decision by about that much.

8.2 Integration tolerance
-------------------------

The converter benches run with trapezoidal integration at reltol 5e-4, and
the steady and start-up decks at 2.5e-4 (doc/failures/converter_timestep.md). The steady deck at tt and 50 uA read
60.08 % at reltol 1e-3 and 60.09 % at 5e-4 (plain ngspice reruns of the same
run folder, windows of 90 and 83 cycles). At ff_hot and 200 uA, however, the
sign-off runs read 68.17 % at 1e-3 and 70.07 % at 5e-4 (schematic
comparator), so there the figure moves by about two points with the
tolerance. With the drawn comparator the steady run at tt and 200 uA
stopped at 5e-4 at the start of a regeneration, and ran to the end at
2.5e-4, the tolerance the start-up deck already used. At ff_hot and 200 uA
the steady run at 5e-4 fired on the third sample after each update (pulse
density 0.4, ripple 29.1 mV, 69.7 %) and at 2.5e-4 on the second (0.5,
20.5 mV, 67.8 %), so that point lies on the boundary between the two, with
dV at ff_hot (16.5 mV) close to two cycles of droop at the 234 uA that the
plain mirror of those runs sank (doc/failures/converter_load_sink.md).

The step is capped at 1 ns, not at the 0.25 ns print step. The error control
sets the step through every edge, and steady at tt and 50 uA gave 59.081 %
with either cap, in 308 s against 418 s (signoff sim, same load on the
machine), and at tt and ff_hot and 200 uA the same figures as the last full
run. Each steady run lasts 0.8 us plus six burst intervals of the greater
of 25 pC / I + 0.2 us and 35 pC / I, at most 1.8 us, which holds five bursts
at ss_cold with the sink at its nominal current (bursts every 1.6 to 1.8 us
at 20 uA, 0.7 to 0.85 us at 50 uA and 0.3 us at 200 uA). With 25 pC / I +
0.2 us alone the run at ss_cold and 20 uA held only four. The start-up run
lasts 2.8 us, since the slowest start settles in 1.8 us and the final value
is the mean of the last 20 cycles. The no-load run holds three periodic
activations in its window (6.6 us), with the same figures as four. The CPU
time of a whole ``.ci/run`` is given in the README, section 5.

The steady deck starts at 0.475 VIN with the non-overlap generator's enable
latch empty. It started at 0.485 VIN with the latch set, which swapped the
phases at once, and at ss_cold the output was still falling through the
whole window (doc/failures/converter_steady_settling.md).

8.3 Efficiency and energy account
---------------------------------

The tables come from the last full ``signoff run`` by ``.ci/run`` on a clean
clone (commit 20aba4a), with the test mux, both samplers and the comparator
extracted and the routed controller. Each load is the mean current of the
cascode sink over the window, within 1 % of the nominal. The first table
gives the steady runs.

=========  =======  ==========  ===========  ============  ==========
Corner     Load     Vout/Vin    Ripple (mV)  Efficiency    Pulse
                                             (%)           density
=========  =======  ==========  ===========  ============  ==========
tt         20 uA    0.4737      23.0         40.3          0.036
tt         50 uA    0.4720      22.7         56.9          0.083
tt         200 uA   0.4764      22.1         70.4          0.400
ss_cold    20 uA    0.4648      19.1         41.9          0.031
ss_cold    50 uA    0.4582      29.6         57.2          0.060
ss_cold    200 uA   0.4628      23.9         72.3          0.333
ff_hot     20 uA    0.4775      25.4         35.8          0.043
ff_hot     50 uA    0.4770      20.9         51.5          0.100
ff_hot     200 uA   0.4768      25.3         67.4          0.400
=========  =======  ==========  ===========  ============  ==========

Until the sink was corrected (doc/failures/converter_load_sink.md), the
benches loaded VOUT with a plain mirror that took 14 to 54 % more than the
nominal at 20 and 50 uA, and the efficiency rows were read at those higher
loads. At ss_cold and 20 uA the output now settles at 0.4646 VIN, where the
plain mirror's 24 uA left it falling below 0.46 VIN. At ff_hot and 50 uA
the clocked blocks take 22 uW of the 31 uW of losses, and efficiency_50ua is
missed there (doc/failures/converter_efficiency_50ua_ff_hot.md).

The second table gives the energy account of the no-load bench, each supply
group on its own meter, against the first-cut blocks with the controller of
6.2 (a plain ``signoff sim`` of the same bench at tt).

=====================================  ==========  =========  =========  =========
Group                                  First cut   tt         ss_cold    ff_hot
=====================================  ==========  =========  =========  =========
Matrix, pJ a switching period          4.85        3.87       3.24       5.41
Non-overlap, pJ a cycle                0.173       0.098      0.071      0.145
Sampling clock buffer, pJ a cycle      0.062       0.058      0.048      0.070
Samplers and test mux, pJ a cycle      0.078       0.099      0.079      0.125
Comparator, pJ a cycle                 0.126       0.207      0.153      0.281
Controller buffers, pJ a cycle         0.002       0.003      0.003      0.006
Controller, pJ a cycle                 0.324       0.278      0.226      0.378
Clocked in all, pJ a cycle             0.766       0.743      0.581      1.006
No-load input power, uW                17.96       16.46      12.89      22.57
=====================================  ==========  =========  =========  =========

The drawn comparator takes 0.21 pJ a cycle at tt, against 0.11 pJ for its
schematic, and with it the efficiency at 50 uA fell by one to one and a half
points (section 3.2). At ff_hot and 200 uA the loop fires on the second
sample after each update (section 8.2).

The first-cut column already has the controller of 6.2 and one-period
forced bursts. The first cut as it was drew 29.1 uW with no load. The
routed controller with the fixes of section 6 and the single-drive gates of
section 6.7 takes 0.278 pJ a cycle at tt with no load. The steady runs
start at 0.475 VIN with the enable latch empty (section 8.2).
