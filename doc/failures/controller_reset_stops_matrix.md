# controller: a reset in operation stopped the matrix and the output fell

While RST_N is low the controller holds UPDATE high and clears the PAS counter and the expander. Both samplers then take the same edge in every cycle, so V_PAST never exceeds V_NOW by dV, FIRE stays low and no forced burst comes. EN was low for the whole reset, and the load drained the output.

A scratch copy of the steady deck at tt and 200 uA held RST_N low for 1 us from 1.513 us (`signoff sim` with the drawn front end). No switching period came in the reset, and VOUT fell from 0.576 V to 0.415 V (0.345 VIN), about 14.4 mV every 100 ns, and took 0.5 us after the release to return to its band. The real-number model with the controller's RTL gave the same picture, 0.577 V to 0.314 V over a 2 us reset.

EN is now high while RST_N is low, so a reset holds the matrix in constant density. The same deck then held VOUT at 0.587 V (0.489 VIN) through the reset, and the loop took over at the release with the same lowest output as before the reset (0.5555 V). The start-up deck at ss_cold, which holds reset for the first 200 ns, settled in 1.41 us at 0.4619 VIN. Continuous switching costs about 60 uW at tt with no load while reset is held (2.97 pJ a period), and at 200 uA the input power rose from 173 uW before the reset to 203 uW in it. tests/cases/controller_tb.sv checks EN in a reset during a burst, and the logic bench expects EN high while RST_N is low.
