# converter: load sink that took more than its nominal current

The converter benches loaded VOUT with a plain 1:1 NMOS mirror (40 um / 0.5 um, 8 fingers a side) fed with the nominal current. Its reference device sat at one VGS, about 0.3 to 0.45 V, and its output device at VOUT, so channel-length modulation raised the output current. A DC operating point of that mirror with its output at 0.47 VIN (plain ngspice, kit corner models) gave the currents below, and every converter figure had been read at them.

| Nominal | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 uA | 27.4 uA | 24.3 uA | 30.7 uA |
| 50 uA | 62.8 uA | 56.9 uA | 68.6 uA |
| 200 uA | 220.9 uA | 207.8 uA | 233.5 uA |

The efficiency rows were therefore read at higher loads than they name, where the clocked energy weighs less. At ff_hot the 56.1 % of efficiency_50ua was a figure at 69 uA. The model fitted its sink to the same mirror, so its agreement with the transistors could not show the error.

The sink is now a cascode mirror (benches/include/load_sink.sp) whose bottom devices are 2 um long and whose cascodes are biased 80 mV above the mirror gate by a resistor in the reference branch. Every device scales with the nominal current, so each load sees the same current density. At 0.47 VIN the same operating point gives 20.04, 50.11 and 200.5 uA at tt, 20.01, 50.04 and 200.2 uA at ss_cold, and 20.09, 50.22 and 201.2 uA at ff_hot. Each converter record carries the sink's charge and the nominal current, and the rows load_steady, load_startup, load_observe and load_model hold the mean sink current over each window within 1 % of the nominal. The first steady run with this sink at ff_hot and 50 uA (signoff sim, front end extracted, routed controller) sank 50.23 uA and read 51.4 % against the 55 % of efficiency_50ua.
