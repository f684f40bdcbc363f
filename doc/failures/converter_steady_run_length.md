# converter: steady run at ss_cold and 20 uA too short for its window

With the load sink at its nominal current (doc/failures/converter_load_sink.md), the steady run at ss_cold and 20 uA of a clean-clone sign-off run gave no value: its post script found four bursts between the first and last update after 0.6 us, where the window needs five. The run lasted 0.8 us plus six intervals of 25 pC / I + 0.2 us, 9.5 us at 20 uA. That length was set with the plain mirror, which sank 24 uA at ss_cold. At 20 uA the loop there runs on the periodic activation alone, one burst every 1.6 us, and the first 1.6 us go to settling from 0.475 VIN.

Each interval is now the greater of 25 pC / I + 0.2 us and 35 pC / I, at most 1.8 us, which gives 11.3 us at 20 uA and leaves 50 and 200 uA as they were. The next sign-off run read 0.4648 VIN at ss_cold and 20 uA, with per-update means of 0.4653 to 0.4646 from 1.6 to 11.2 us, so the output settles above 0.46 VIN there.
