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
     - R_out at most 90 Ohm at ss_cold, bursts of at least four periods.
     - rout (switch_rout) at every corner, steady at 200 uA (vout_band)
   * - 2
     - At ff_hot with bcs capacitors the droop per cycle is 9.3 mV, so a dV of 18.5 mV fires on the third sample and the ripple reaches 31 mV.
     - serious
     - A 300 pF output capacitor inside the switch matrix. Decisions on both clock edges are kept in reserve.
     - steady at 200 uA, every corner (ripple)
   * - 3
     - An offset made by a width ratio scales with the pair's I/gm, so strong inversion at ff_hot could double dV.
     - serious
     - Input pair in weak inversion at every corner, trim at the operating level of 0.48 VIN.
     - drift at every corner (offset_drift, stretch) and its block row
   * - 4
     - Leaving trim mode with V_PAST 15 mV high keeps FIRE high, so the burst never ends and no update comes.
     - serious
     - Forced update at most 32 cycles after the last, also mid-burst, at reset release and at every mode change. MODE synchronised, spare codes normal.
     - modechange (mode_change) at tt on transistors
   * - 5
     - Half-drive switches near threshold at ss_cold need hundreds of um and 1.3 to 6 pJ a period.
     - serious
     - Split-rail drivers with a start-up NMOS, switch energy budget 0.8 pJ, a one-device Ron x Cg sweep before sizing.
     - design notes (device sweep), rout (switch_energy)
   * - 6
     - The controller budget of 0.25 pJ a cycle left out clock gates, output toggles and clock wiring.
     - serious
     - Controller budget 0.4 pJ, clock-gated registers, no-load budget 16 uW with leakage.
     - noload at tt, with OpenSTA power of the synthesised controller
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
     - Leakage scaled and stated in the datasheet.
     - not yet covered, the datasheet is pending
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

2. Changes since the review
===========================

Two changes to the plan were made while the first cut was built, and neither has had an independent review yet. The switch from each bottom plate to VOUT is an NMOS with a full-swing gate in place of a PMOS on a split-rail driver, because at ss_cold the PMOS had about five times the resistance for the same width and needed a lower-domain driver that stalled the matrix. The switch matrix reports the state of its gates to the non-overlap generator through OFFA and OFFB, which adds two ports to both blocks. Both changes are in the design notes, sections 1 and 2, and the open review is listed in ``signoff/pending``.
