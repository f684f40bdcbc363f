# switch_matrix: rout bench stopping at ff_hot with smaller sense and drive devices

With 1 um NMOS on the gate inputs of the sense NOR, 4 um top-gate pull-ups and 1 um non-overlap gates together, `signoff sim signoff/amrhalfrail.toml rout --corner ff_hot` (schematic) stopped in its first transient with "timestep too small" at 742.69 ns, trouble with node xmatrix.t1, and the rows had no value at ff_hot. The same set met the rout rows at tt and ss_cold and the deadtime rows at every corner, and any two of the three changes ran through. A plain ngspice rerun of the deck stopped at the same instant, with every switch gate at its rail, T1 at VIN and PA just beginning to fall. With the transient ending at 743 ns instead of 836 ns it ran through that instant, so the stop follows the time-step sequence rather than a circuit fault. The top-gate pull-ups were kept at 5 um, which costs about 0.01 pJ a period at tt.
