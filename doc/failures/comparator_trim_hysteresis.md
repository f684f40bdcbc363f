# comparator: trim staircase entered with FIRE high

In a plain ngspice drift run of the trim deck at ss_cold on the schematic, the staircase found FIRE high at its first step, 10.75 mV, while a wide staircase at the same code had found FIRE low up to 11 mV. The first step had been entered with FIRE already high from the settling cycle, which sat at the same level, and a decision entered from FIRE high held high below the threshold seen from below. The settling cycle now sits 10 mV below the first step, so every step is entered with FIRE low, as in the rest of an ascending staircase. The same run then gave 11.5 mV, inside the bracket of the wide staircase.
