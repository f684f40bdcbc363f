# converter benches: "timestep too small" during the comparator's regeneration

Whole-converter runs stopped with "Timestep too small" and no node named, the step falling to 3e-22 s. A stop repeats at the same instant when its deck is rerun, so each one was reproduced from its run folder with every node saved. In every stop examined (tt at 20 uA at 6.58 us and at 781 ns, tt at 50 uA at 1.48 us and 1.88 us, and the Gear rerun at 181 ns) the StrongARM was regenerating, 0.9 to 1.2 ns after CK fell: x1 and x2 had left their reset level together and were parting (0.66 V and 0.30 V at 1.48 us), and the last accepted steps were 0.1 to 0.17 ns long across a regeneration whose time constant is a few tens of ps. No digital event fell in that window (the controller's VCD shows none), so the bridges are not the cause. The comparator's schematic had no wiring capacitance at all on p1, p2, x1 and x2.

What moved it: the deck that stopped at 1.48 us ran to the end with 40 fF on p1 and p2 and 6 fF on x1 and x2, about the wiring of the drawn comparator, and also with reltol 1e-4 (about twice the CPU time), while Gear alone stopped earlier. Loads on x1 and x2 alone moved the stop to 1.88 us. The SR latch was also changed to read x1 and x2 through inverters, so that a slow regeneration no longer pulls both latch outputs at once.

With the samplers and the test mux simulated from their extraction, one run of a full sign-off still stopped: steady at ss_cold and 50 uA, at 282.76 ns, 2.6 ns after CK fell. The accepted steps were 0.25 ns, the largest the deck allows, through the slow start of the regeneration at ss_cold, and the next step met its fast part. The same deck stopped at the same instant with gmin raised tenfold, and ran to the end with 40 fF on p1 and p2 and 6 fF on x1 and x2 (3.5 min), with breakpoints every 0.1 ns for 4.5 ns after each falling edge (5.6 min), and with reltol 5e-4 (4.2 min) or 1e-4 (6.9 min), all on one loaded machine.

The converter now simulates the drawn comparator's extraction, which gives the regenerating nodes their wiring. With it, the steady deck at ss_cold and 50 uA and the steady deck at tt and 20 uA, the first case of these stops, both ran to the end at reltol 1e-3 (plain ngspice from the run folders of signoff sim runs, one run each). The first full sign-off with the drawn comparator, at reltol 5e-4, then stopped in the steady run at tt and 200 uA at 1.231 us, 0.9 ns after CK fell, again at the start of a regeneration: the accepted step had grown to 0.16 ns while x1 and x2 left 0.3 V at 1e9 V/s. In the drawn cell each segment half has its own source switch, and the source nodes between switch and input devices carry only about 1 fF of junction. The same deck ran to the end with 3 fF added to each of those nodes, at reltol 2.5e-4 (3.9 min) and with Gear integration at 5e-4 (4.1 min).

Fix: the steady deck runs at reltol 2.5e-4, as the start-up deck already did. A full sign-off with every converter bench at 2.5e-4 gave the no-load and mode-change figures within 0.1 % of the runs at 5e-4 for about 40 % more time, so those two decks stay at 5e-4. The stiff source nodes are a property of the drawn array, so the design remedy stays open in signoff/pending (converter_timestep).

The next full sign-off at reltol 5e-4 gave every steady, no-load and mode-change run a value, but the start-up run at tt stopped at 1.18 us, again in a regeneration. Its deck ran to the end at 2.5e-4 (5.1 min), at 1e-4 (6.6 min) and with the breakpoint grid (5.5 min), so the start-up deck alone runs at 2.5e-4.

A comparator with the main pair and the fixed segment sourced from tail without a switch removes 6 of the 15 segment source nodes. It was drawn and checked on its own, but not taken into the product, because it spread dV over the corners (failure note "comparator: main pair and fixed segment without source switches"), and no converter deck ran at reltol 5e-4 with it.
