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
full-drive PMOS from VIN, a full-drive NMOS to VSS, a half-drive NMOS from
the top plate to VOUT driven between VOUT and VIN, a half-drive PMOS from the
bottom plate to VOUT driven between VSS and VOUT, and a 24 um full-swing
NMOS beside that PMOS which carries start-up from 0 V. Bottom-plate
parasitics of 7 aF/um2 (117 fF per instance) and estimated wire loads are
placed on the plate and gate nets.

OFFA and OFFB are read at the switch gates. Full-swing gates go straight into
the sense logic. Upper-domain gates are read by a PMOS from VIN, which
conducts only while the gate sits at VOUT, and lower-domain gates by an NMOS
to VSS, each in a cross-coupled shifter with weak long-channel loads. Below
about 0.3 V of VOUT a start-up detector (VLOW) forces the lower-domain
reading to off, because the bottom PMOS cannot conduct there.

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
The output resistance follows the slow switching limit (62.5 Ohm for
2 x 100 pF at 20 MHz) and the fast switching limit, which is about the mean
of the four switch resistances. The widths in the schematic (96, 48, 480 and
960 um) give about 28, 16, 42 and 103 Ohm at ss_cold, a fast switching limit
near 47 Ohm.

1.3 Figures of merit
--------------------

R_out is (VIN/2 - mean Vout) / Iload over ten whole clock periods after
twenty periods of settling, with EN held high, a 200 uA sink and a 1 nF
decap (benches/rout.sp). The switching energy per period is the energy drawn
from VIN in a second transient of the same deck with no output current, over
the same window, less the change of energy stored on the output and fly
capacitors (nominal values), divided by the number of periods. With no load
every joule from VIN is loss in gates, drivers, the non-overlap generator,
bottom plates and leakage.

The results of the first cut (schematic, signoff sim) are listed below. The
ss_cold figure comes from the present cells in the bench before its
initial-condition fix, and a short ngspice transient of the same cells at
ss_cold shows the same stall.

=========  ==============  ==================  =============================
Corner     R_out (Ohm)     Energy (pJ)         Remark
=========  ==============  ==================  =============================
tt         72.4            6.22                switches regularly
ss_cold    808             not measured        lower-domain drivers stall
ff_hot     not run         not run
=========  ==============  ==================  =============================

1.4 Open points
---------------

At ss_cold the lower-domain driver, whose PMOS sees only VOUT (about 0.5 V)
of gate drive, needs about 18 ns to turn the bottom PMOS off, so OFFA never
rises in time and phase B is lost; R_out then reads 808 Ohm. The upper-domain
driver has the same weakness on its NMOS. A pull-up to VOUT by an NMOS with a
full-swing gate in the last lower-domain stage, and the mirror change in the
upper domain, is the next step. The energy ceiling of 0.8 pJ cannot be met
with widths that meet R_out at ss_cold: with the figures of 1.2 the optimum
split for 47 Ohm costs about 2.4 pJ of switch gates at tt before drivers, and
the bottom plates alone cost about 0.34 pJ.

2. Non-overlap generator
========================

CK is buffered and delayed by six long-channel inverters (L = 2 um) to give
CKD. The delay D is defined from CK falling at the pin to CKD falling, the
instant at which the enable latch closes, as in the architecture, section 3.
An enable latch, transparent while CKD is high, holds EN. Phase B is
requested while the latch holds EN high and CKD is low, so a switching period
is phase B from F + D to R + D, and with EN low the matrix stays in phase A.
PA is REQA AND OFFB and PB is the request AND OFFA, so a phase starts only
after every switch of the other phase reads off at its gate. The phase
buffers drive the five driver inputs of each phase and 20 fF of wiring.

The deck benches/deadtime.sp runs two bursts with EN toggling while CKD is
high and prints delay_ns (CK to CKD), phase_delay_ns (CK to PB rising) and
the dead time at the gates. A switch counts as conducting while its gate
drive against its own source exceeds 0.25 V, and for each plate node and swap
the dead time is the opposing switch's entry less the leaving switch's exit.
At tt (schematic, signoff sim) D is 9.95 ns, CK to PB is 13.0 ns and the
dead times span 0.78 to 4.00 ns. At ff_hot D is 9.45 ns, CK to PB 10.6 ns and
the dead times 0.36 to 1.41 ns. At ss_cold the bench stalls in phase A, as
in 1.4, so no dead time is measured there. The long cases are the top plate at the swap
to B (the upper-domain driver turns the NMOS to VOUT on late) and the bottom
plate at the swap to A (the lower-domain driver turns the PMOS to VOUT on
late), so dead_time_max is not met.

3. Comparator
=============

The comparator is a PMOS-input StrongARM with a NOR SR latch behind it. It
resets while CK is high and evaluates after CK falls, through a four-stage
clock delay that lets both samplers finish their hold sequence first. FIRE
is high when INP - INN (V_PAST - V_NOW) exceeds the built-in offset dV.

The offset is a width ratio. Every INP device is 1.37 times its INN twin,
and a dummy PMOS on the INN drain node evens the two drain capacitances;
without it the wider side also charges more capacitance and the offset
collapses. TRIM[4:0] is offset binary. Each bit moves a binary-weighted
segment from the INN side to the INP side through source switches, so dV
rises with the code. The cross-coupled PMOS sit in n-wells tied to their
sources to shorten the decision.

The following figures come from the schematic, in the trim staircase of
``python3 -m tools.trim --nominal`` at tt, 1.2 V and 27 C, through the test
multiplexer and both samplers.

==========  ==========
Code        dV (mV)
==========  ==========
00111       4.10
01011       9.00
01101       11.45
01110       12.30
01111       13.40
10000       15.75
==========  ==========

The step from 01111 to 10000 is 2.35 mV, above the 1.7 mV budget of the
architecture, section 4. The decision time of benches/decision.sp, on the
schematic, is 1.48 ns at tt and 3.54 ns at ss_cold. At ff_hot FIRE did not
toggle around the measured dV of 3.75 mV, so no figure was read there.

The input pair is not in weak inversion at every corner. A tail that keeps
it there cannot charge the StrongARM drain nodes within 4 ns at ss_cold, so
the tail is a 1 um switch and the pair runs in moderate inversion at tt.
dV therefore drifts with the corner (12.0 mV at ss_cold, 15.75 mV at tt and
3.75 mV at ff_hot in the drift runs on the schematic), and the row on dV at
the nominal code is held at tt only.

4. Sample-and-hold
==================

Each sampler tracks IN onto a 400 fF cap_cmim while CK and SAMPLE are both
high. On a sampling edge the bottom-plate NMOS opens one gate after CK
falls, the input transmission gate opens two gates later, and the bottom
plate returns to VSS after the long-channel stages of the clock chain, so
OUT carries the held voltage with a pedestal that does not depend on the
signal. A bottom-plate parasitic of 7 aF/um2 is included.

The droop row is not met. benches/droop.sp at ff_hot on the schematic gave
17.8 mV over 32 cycles with 200 fF and 9.5 mV with 400 fF, against a limit
of 1 mV. The loss scales with the inverse of the hold capacitance, and a
longer input switch did not change it, so the charge is drawn through the
comparator inputs, whose kickback moves the held node by about 60 mV during
each evaluation. The path has not yet been isolated.

SAMPLE must not fall while CK is high. A strobe that falls just after a
rising edge, as the architecture, section 3, allows, briefly reopens the
input switch and ends the sample without the bottom-plate sequence.

5. Test multiplexer
===================

Transmission gates of equal size feed IN_NOW and IN_PAST from VOUT when
TRIMSEL is low and from PAD_NOW and PAD_PAST when it is high, so a trim
made from the pads includes the pedestal of the path used in operation.
The held nodes reach the pads through T-switches whose middle node is
shunted to VSS when OBSSEL is low. The held-side gates use 0.5 um channels
to limit leakage. TRIMSEL and OBSSEL are inverted inside.


3. Controller
=============

3.1 Sequencing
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

3.2 Registers and clocks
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

3.3 Co-simulation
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

3.4 Energy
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

3.5 Verification
----------------

tests/cases/controller_tb.sv (run by tests/test_controller.py) checks the
burst length and its extension, the update edge, the PAS interval with and
without a continuous burst, a fired burst over the PAS start, the update at
reset release and after every mode change, every mode's outputs, and known
outputs after reset. It passed 1961 checks with no failure.
