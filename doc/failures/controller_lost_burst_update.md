# controller: the update after a burst was lost behind a forced update

With two-period bursts, a burst that runs into the forced update at a PAS count of 31 ends one cycle later, because the comparator cannot fire at an update edge, where V_PAST and V_NOW are held from the same output. The burst's own update is then due at the rising edge right after the forced one. The update pulse started only when the PAS count was not zero, and the count is zero only in the cycle after an update, so that second update never reached the sampler. V_PAST stayed at the level before the burst's last period, and the next forced update came 33 cycles after V_PAST was taken. The strobe controller before the update pulse blocked the same update, and a steady run at ss_cold and 1 mA with that controller showed it at 1630 ns, at the end of the continuous burst that follows the start from 0.485 VIN. The controller bench missed it because it held FIRE high through the forced update, which the comparator cannot do.

Every update due at a rising edge now starts a pulse, and the zero-count condition is gone. update_mark turns at the second edge as at any other, and update_taken follows at the falling edge, so the two updates give two pulses, each from a rising edge to just after the next falling edge. The PAS counter is cleared again by the second pulse, so the next forced update comes 32 cycles after it. The bench case "burst released at the forced update" releases FIRE at the forced update and expects the burst's own update one cycle later. It fails on the controller before the fix and passes after it.
