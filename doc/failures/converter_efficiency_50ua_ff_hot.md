# converter: efficiency at 50 uA below 55 % at ff_hot

With the load sink at its nominal current (doc/failures/converter_load_sink.md), the steady bench at ff_hot and 50 uA read 51.4 % against the 55 % of efficiency_50ua (signoff sim, front end extracted, routed controller). A copy of that deck with each supply group on its own meter gave the account below for the 70-cycle window, one one-period burst every 10 cycles.

| Term | uW |
|---|---|
| Ideal 2:1 input for the charge delivered | 33.2 |
| Matrix above that, stored-energy change removed | 7.1 |
| Controller (OpenSTA, routed) | 8.6 |
| Comparator | 6.2 |
| Non-overlap generator | 3.2 |
| Samplers and test mux | 2.7 |
| Sampling clock buffer | 1.4 |

The clocked blocks take 22 uW, two thirds of the losses, so about 4.2 uW had to go at ff_hot. At tt and ss_cold the row holds (56.8 % and 57.1 %, same bench). Four attempts were made.

| Attempt | Run | ff_hot 50 uA | ff_hot 200 uA | Outcome |
|---|---|---|---|---|
| Non-overlap generator with a plain second delay stage, no square-up keepers, smaller clock buffer and CKD inverter | steady, signoff sim | 51.8 % with the controller change | 67.54 % | not taken: it needed wire loads on its delay nodes and slowed the start-up at ss_cold (nonoverlap_plain_second_stage.md) |
| Controller flow with single-drive logic gates | steady, signoff sim | 51.5 % alone | not run | kept, 0.009 pJ a cycle less (design notes 6.4) |
| Comparator input array drawn in two rows | energy transient of the extraction | no gain | not run | not taken: at most 2 % less energy and a later decision at ss_cold (layout_comparator_two_row_array.md) |
| Front-end sleep: after an interval fired at a count of 8 or more, decisions at counts 2 to 7 skipped with the sampling clock held high | steady, signoff sim | 55.35 % | 66.81 % against 67.54 % | not taken, see below |

The sleep attempt met the row at 50 uA and left the output level, ripple and burst timing unchanged there, but it failed twice. An independent review found that it locks itself on: while decisions 2 to 7 sleep, the earliest decision that can fire is count 8, which again marks the interval as light, so every load up to about 450 uA fires at count 8 once a forced burst or a late fire has set it. A start-up from 0 V at tt with 200 uA (signoff sim, scratch copy) ended at 0.41 VIN with 68 mV of ripple. Counting only fires after the first awake decision as light removes the lock, but at ff_hot and 50 uA the loop fires at count 8, so the window must then end at count 6, which by estimate gives up about 0.8 points of the saving. The sleep logic also costs the controller 0.08 pJ a cycle at 200 uA in OpenSTA, where no decision sleeps, which took 0.73 points from efficiency_200ua at ff_hot, a row that is already missed. The change was left out.

Of the four, only the controller change is kept, and the row reads the figure given in signoff/pending. The next step is the comparator's clock delay, whose drawn wire is its largest single term (design notes 7.4), together with a front-end sleep whose controller logic costs less than it saves at heavy load.
