# converter benches: "timestep too small" at random instants

In whole runs of the configuration, about one whole-converter run in six stopped with "Timestep too small", the step falling to 3e-22 s with no node named. Each stop came about 0.6 to 1.2 ns after a falling clock edge, where the comparator decides, UPDATE falls and the co-simulation's bridges switch, but at a different edge in each run. A 1 Tohm shunt on every node (.options rshunt=1e12, 0.6 pA at the output level) cleared the first case seen. With the shunt and trapezoidal integration the steady run at tt and 20 uA still stopped at 6.58 us and the mode-change run at 2.13 us. Rerun by hand, each passed with the Gear method, with a 0.2 ns maximum step, or with another gmin, but a whole run with Gear stopped in three other runs instead, among them steady at tt and 50 uA at 0.18 us. A finer Icarus time precision (1 fs) did not move any stop. The converter benches keep trapezoidal integration with the shunt, and the two runs that stop are listed in signoff/pending. The cause, most likely in how the analog step is cut back around the co-simulation's events, is not isolated.
