.. ----------------------------------------------------------------
.. design_review.rst  findings against the plan and their cover
.. ----------------------------------------------------------------

=====================
Design review results
=====================

1. Findings
===========

The plan was read by reviewers who had no part in it, and each case below was worked by hand on the plan's and the kit's numbers. The table gives each failing case, its severity, what was changed, and the bench or run that now shows it. A bench named here is a ``[[bench]]`` of ``signoff/amrhalfrail.toml``, and "pending" means that its row is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and 200 uA with 120 Ohm output resistance and bursts of two periods, the mean drop I x R_out / d is 48 mV against 43 mV of headroom.
     - serious
     - R_out at most 90 Ohm at ss_cold. The burst length was then set by a sweep (second review, F2): two periods when the comparator fires within six cycles of the last update, as it does at 200 uA.
     - rout (switch_rout) at every corner, steady at 200 uA (vout_band), design notes 6.6
   * - 2
     - At ff_hot with bcs capacitors the droop per cycle is 9.3 mV, so a dV of 18.5 mV fires on the third sample and the ripple reaches 31 mV.
     - serious
     - A 300 pF output capacitor inside the switch matrix. Decisions on both clock edges are kept in reserve.
     - steady at 200 uA, every corner (ripple)
   * - 3
     - An offset made by a width ratio scales with the pair's I/gm, so strong inversion at ff_hot could double dV.
     - serious
     - Trim at the operating level of 0.48 VIN. The pair could not stay in weak inversion and still decide within 4 ns at ss_cold. On the drawn comparator, with the capacitance of p1 and p2 made equal, dV reads 16.0, 15.0 and 15.5 mV at tt, ss_cold and ff_hot at the nominal code (drift), inside the planned 13.6 to 17.2 mV.
     - drift at every corner (offset_drift, stretch), decision (decision_time), steady at 200 uA and ff_hot (ripple)
   * - 4
     - Leaving trim mode with V_PAST 15 mV high keeps FIRE high, so the burst never ends and no update comes.
     - serious
     - Forced update at most 32 cycles after the last, also mid-burst, at reset release and at every mode change. MODE synchronised, spare codes normal.
     - modechange (mode_change) at tt on transistors
   * - 5
     - Half-drive switches near threshold at ss_cold need hundreds of um and 1.3 to 6 pJ a period.
     - serious
     - The top NMOS keeps a split-rail gate. The bottom switch became an NMOS with a full-swing gate, charged in two steps through VOUT (second review, F1). A one-device Ron x Cg sweep set the sizes, and the 0.8 pJ budget stays a row.
     - design notes 1.2 (device sweep), rout (switch_energy, pending)
   * - 6
     - The controller budget of 0.25 pJ a cycle left out clock gates, output toggles and clock wiring.
     - serious
     - Controller budget 0.4 pJ, one clock gate on the clock and a rippled counter (second review, F3). OpenSTA counts about 100 fJ for a flip-flop on every clock, and the controller takes 0.32 pJ a cycle at tt with no load.
     - noload at tt (noload_power, clocked_energy), with OpenSTA power of the synthesised controller
   * - 7
     - At 50 uA with four-period bursts there are about 6.7 M switching periods a second, not 4.2 M.
     - serious
     - Efficiency budget recomputed, 63 % at tt and 59 % at ff_hot.
     - steady at 50 uA, every corner (efficiency_50ua)
   * - 8
     - The simulation load did not fit the CI time with an unmeasured run time.
     - serious
     - CPU time measured and tabled for every bench, trim read from a staircase in one transient.
     - bench table of the README
   * - 9
     - An update one cycle after the last burst cycle samples V_PAST one droop late.
     - minor
     - UPDATE is set at the rising edge that ends the last burst cycle.
     - controller bench in Icarus (tests/test_controller.py)
   * - 10
     - A periodic interval counted from the update is 31 + N + 1 cycles.
     - minor
     - The forced burst is placed so that the update falls every 32 cycles.
     - controller bench in Icarus, noload
   * - 11
     - Sign-magnitude trim is not monotonic across 01111 and 10000.
     - minor
     - Offset-binary code.
     - trim (binary search over codes)
   * - 12
     - Pad and tester capacitance on the held nodes, and leakage onto V_PAST at ff_hot.
     - minor
     - T-switches to the pads, observe mode shows levels only.
     - droop (vpast_droop) at every corner
   * - 13
     - The fast Liberty is at -40 C, so controller leakage at ff_hot reads about ten times low.
     - minor
     - Leakage scaled by 22 and stated in the design notes, section 6.4. The datasheet is not written yet.
     - design notes 6.4; the datasheet is listed in ``signoff/pending``
   * - 14
     - The ripple budget disagreed with its own sum.
     - minor
     - Budget and sum recomputed with the output capacitor.
     - steady at 200 uA (ripple)
   * - 15
     - Dead time was set at PA and PB, while a half-drive switch on a 0.51 V driver turns off several ns later than the full-drive switch opposite it turns on. At ss_cold and 200 uA each ns of overlap shorts VOUT to VSS through about 130 Ohm.
     - serious
     - The switch gates' states are returned to the non-overlap latch (OFFA, OFFB), and dead time is specified and measured at the switch gates.
     - deadtime (dead_time, dead_time_max) at every corner

2. Review of the first cut
==========================

The first cut was read by a reviewer who had no part in it, with two short
block transients at tt and a cycle estimate of the loop built from its
measured figures. The table gives each finding with its fix and the bench,
row or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every corner, both efficiency rows and no-load power: 4.7 pJ a switching period at tt, of which the full-swing gates took 1.9 pJ (1.3 pJ in the full-swing bottom NMOS), the top gates 0.5 pJ, the pre-drivers 0.9 pJ and the plates 0.43 pJ.
     - serious
     - The 0-to-VIN gates are charged in two steps through VOUT, the switches are sized to R_out at ss_cold, the drivers have two stages and the phase buffers are smaller. The full-swing bottom NMOS is kept, since it carries start-up from 0 V. The 0.8 pJ row is not met and is listed in ``signoff/pending``.
     - rout (switch_energy, switch_rout), noload (matrix_period_energy), design notes 1.4
   * - F2
     - Every corner, the same rows: bursts of four periods and forced bursts of four, while periods 3 and 4 move a fifth of the charge for half the energy.
     - serious
     - A sweep of the burst length on the whole converter (design notes 6.6) showed that one period misses the 0.46 floor at ss_cold and 200 uA and that two cost seven points at 50 uA. A decision within six cycles of the last update gets two periods and a later one gets one, and forced bursts have one period.
     - steady at every corner (vout_band, efficiency_50ua, efficiency_200ua), tests/test_controller.py
   * - F3
     - noload at tt and efficiency at 50 uA: 1.0 to 1.2 pJ spent every cycle.
     - serious
     - One clock gate and a rippled counter in the controller, the mode synchroniser clocked by the counter, clocked delay stages without crowbar current in nonoverlap, a sg13g2_buf_1 sampling clock buffer, the V_PAST sampler's clock chain gated by SAMPLE, and a comparator whose SR latch reads through inverters.
     - noload with each supply group metered (clocked_energy, energy_account)
   * - F4
     - Every update: UPDATE fell about 0.3 ns after the falling edge while the V_PAST sampler's input switch was still opening, and SAMPLE on the bottom-plate gate grounded the plate again too early.
     - serious
     - SAMPLE no longer enters the bottom-plate or input-switch control. It gates only the head of the sampler's clock chain, and its fall is stretched inside the sampler to 2.4 to 3.1 ns after the clock edge. The droop bench and the trim search drive UPDATE with the operating timing through a kit buffer.
     - droop (vpast_droop, sampler_pedestal), trim (offset_trimmed)
   * - F5
     - dV 11.0, 15.5 and 18.5 mV at ss_cold, tt and ff_hot, ripple 29.7 mV at ff_hot: the evaluation kicked V_PAST 44 mV and V_NOW 34 mV through unequal gate areas.
     - serious
     - Every input segment holds equal devices on INP and INN, and the offset is set by where each segment drains. The kicks now differ by less than 1 mV, the trim spans -12.75 to 42.5 mV, and a low-common-mode segment keeps decisions right from 0 V.
     - drift (offset_drift), trim (offset_trimmed, offset_spread), inputrange (input_range), steady at 200 uA (ripple)
   * - F6
     - The steady run at tt and 20 uA stopped with "timestep too small" at 6.58115 us in every run, while the StrongARM regenerated from a near-threshold input.
     - serious
     - Each stop was reproduced from its run folder: all fall in the StrongARM's regeneration, on nodes that the schematic left without wiring. The SR latch now reads x1 and x2 through inverters, and the converter simulates the drawn comparator, samplers and test mux from their extraction. The stopped decks at tt and 20 uA and at ss_cold and 50 uA then ran to the end at reltol 1e-3, but the run at tt and 200 uA stopped at 5e-4 on the drawn cell's source nodes of about 1 fF, so the steady deck runs at 2.5e-4 like the start-up deck, and the design remedy stays open. See doc/failures/converter_timestep.md.
     - decision (near_threshold), every whole-converter run of the configuration
   * - F7
     - tools/power.py accepted a run in which a register clock pin or gated clock had no annotated activity.
     - minor
     - Clock nets behind synthesis inverters take the complement of their source's activity, and a run in which OpenSTA still lists a register clock or gated clock pin as unannotated fails.
     - tests/test_power.py (test_unannotated_gated_clock_fails, test_inverted_clock_is_annotated_from_its_source)
   * - F8
     - The stored-energy capacitance was 1.3 nF in the rout bench and 1.5 nF in tools/record.py, and the decision bench chose dV by the supply.
     - minor
     - benches/include/capacitance.sp holds the decap, output and fly capacitors once, for the rout deck and tools/record.py. The decision bench measures dV at its own corner with the drift staircase first.
     - tests/test_record.py (output capacitance tests), tests/test_decision.py

3. Review of the adaptive burst
===============================

The burst length that follows the load (F2) changes the timing of the
architecture, so the controller and its rule were read by a reviewer who
had no part in them. Each finding was shown by a converter run or a bench
case before its fix. The table gives each finding with its fix and what now
covers it. The full-swing bottom NMOS and the OFFA and OFFB gate sense were
read in the review of the first cut (F1 and finding 15).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - ss_cold, 60 to 145 uA: the comparator fires six or more cycles after the update, so each burst has one period, and the mean output falls to 0.4514 VIN at 120 uA (steady on the schematic comparator). The vout_band row runs only at 20 and 200 uA.
     - serious
     - Not fixed. A window of fifteen cycles restores the floor but puts efficiency_50ua at ff_hot to 54.3 %, and the comparator fires about eight cycles after the update both at ff_hot and 50 uA and at ss_cold and 100 uA, so no window counted in cycles separates them. Listed in ``signoff/pending``.
     - doc/failures/controller_light_burst_floor.md, steady at ss_cold and 60 to 150 uA (run outside CI)
   * - A2
     - ss_cold, 1 mA: a burst running through the forced update ends one cycle later, and the update it should take was blocked, so V_PAST was 33 cycles old at the next forced update.
     - serious
     - Every update that falls due starts its own pulse, also on the rising edge right after a forced update.
     - tests/test_controller.py (case "burst released at the forced update")
   * - A3
     - Entering freeze or constant density: UPDATE fell about 1 ns after a rising edge, because its mask followed a mode register that changes there, so freeze held a mid-cycle sample.
     - serious
     - The mask is a register set at the falling edge from the mode that the synchroniser will hold next.
     - tests/test_controller.py (monitor of every UPDATE fall), logic (the same monitor around the model)
   * - A4
     - With only the clock pin declared, OpenSTA leaves the clock pins of pas_count[4:1] and the mode synchroniser without a clock, and with generated clocks it reports removal violations of -0.22 to -0.49 ns on the clear of bits 3 and 4.
     - serious for the flow
     - flow/controller.sdc declares the four ripple clocks as generated clocks on the clock pins they reach, with the mode gate on the inverted bit 0, and the clear released by update_mark as a false path with its reason; the clear released by update_taken stays timed. The race of bit 1 with the clear (doc/failures/controller_ripple_clear_race.md) is not a timing check and stays open.
     - flow (route, slack_slow, slack_fast), doc/failures/controller_flow_clear_removal.md
   * - A5
     - ss_cold, 500 uA and 1 mA: the mean output is 0.444 and 0.435 VIN, and the steady bench's post-processing stops at 1 mA for too few bursts in its window.
     - minor
     - None. No row covers these loads.
     - steady at ss_cold (run outside CI)

4. Review of the whole converter
================================

Once the front end was drawn, the power stage redesigned and the model
written, the whole converter was read again by a reviewer who had no part
in it, across ordinary operation, limits, errors and mode changes, and the
budgets. Each case below was shown by a run (a scratch copy of a bench with
``signoff sim``, the front end extracted) before its fix. Cases that were
only reasoned about and showed nothing (the comparator never or always
firing, leakage at ff_hot with no load, a slowing clock, load steps) are not
listed. A VIN step from 1.32 to 1.08 V at tt and 50 uA and a clock stopped
for 1 us at tt and 200 uA were run and recovered within one PAS interval.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 200 uA, RST_N low for 1 us in operation: UPDATE is high in reset, so FIRE cannot rise and no burst comes, and VOUT fell from 0.576 V to 0.415 V.
     - serious
     - EN is high while RST_N is low, so a reset holds the matrix in constant density; the same deck held 0.587 V through the reset. It costs about 60 uW at tt while reset is held.
     - tests/test_controller.py (case "en in reset"), logic (EN expected high in reset), startup at every corner (reset held for 200 ns), doc/failures/controller_reset_stops_matrix.md
   * - R2
     - Observe mode (011) at 200 uA with the 1 pF pads: the pads become the hold capacitors, V_PAST lags the output, and at ss_cold no comparator burst came and VOUT fell from 0.51 to 0.32 V. The model's test mux ignores OBSSEL.
     - serious
     - One PMOS-input follower per held node, biased by OBSSEL, with a transmission gate on its output and the feedback taken at the pad, so the held node sees only a gate. In observe mode at 200 uA the output stays at 0.461 to 0.478 VIN. Each pad shows its held node's mean over the cycle, 8 to 21 mV above the sampled value (20.5 mV at ff_hot against the 20 mV of the observe_pad_error row, listed in ``signoff/pending``).
     - observe at every corner (observe_vout, observe_pad_error), observe_follower in signoff/test_mux.toml, doc/failures/test_mux_observe_pad_load.md
   * - R3
     - ff_hot, 50 uA: efficiency_50ua read 55.08 % with the routed controller, 0.08 points over its limit.
     - serious for the budget
     - The steady deck started with the enable latch set and 0.485 VIN and measured before the output had settled. With the latch empty and a start at 0.475 VIN the same point reads 56.1 %, and at ss_cold and 50 uA the settled output is 0.4577 VIN, below the function row (listed in ``signoff/pending``).
     - steady at every corner (efficiency_50ua, function), doc/failures/converter_steady_settling.md
   * - R4
     - ff_hot, VOUT at 0 V: the dead time was 0.298 ns against the 0.3 ns row (scratch copy of the deadtime deck); with VOUT precharged to 0.65 VIN at ss_cold the longest was 2.05 ns against 2 ns. The bench's start-up case sits at 0.1 V.
     - minor
     - Not fixed. No shoot-through was seen. Listed in ``signoff/pending`` (dead_time_extremes).
     - deadtime (start-up case at 0.1 V only)
   * - R5
     - The droop bench holds VOUT at V_PAST, while in the loop VOUT sags below V_PAST between updates. With VOUT 12 and 25 mV below V_PAST at ff_hot the droop reverses sign and reads 0.24 and 0.73 mV over 32 cycles, against 0.21 mV in the bench.
     - minor
     - None: still inside the 1 mV of the vpast_droop row.
     - droop (run outside CI with VOUT offset)
   * - R6
     - ff_hot, 50 uA: the benches' plain mirror sank 68.6 uA, so efficiency_50ua read 56.1 %; at 50 uA it is 51.5 %.
     - serious
     - Cascode sink at the nominal current; efficiency_50ua pending.
     - load_steady, load_startup, load_observe, load_model

The logic bench around the model found three further controller faults:
UPDATE falling at a rising edge on leaving trim for freeze or constant
density, and after a reset released while CK is low, and a mode
synchroniser clock that could stop in freeze. Each is fixed and covered by
the logic bench and tests/test_controller.py, and each has its failure note
(doc/failures/controller_trim_exit_update_fall.md,
controller_reset_release_update_fall.md, controller_mode_sync_clock.md).
