# layout: implant spacing and tie area in the first test multiplexer

The first drawing of the test multiplexer failed the kit's DRC with eleven pSD.b errors and one pSD.k error (signoff run of signoff/test_mux.toml). Each pmos PCell draws its own pSD box 0.18 um around its active area, so neighbours 0.6 um apart left 0.24 um gaps against the 0.31 um spacing. The substrate tie, 0.3 um by 0.6 um, had only 0.24 um2 of implant against 0.25 um2. One pSD box now covers the whole PMOS group, and both ties are 1 um tall. The same run then reported no violation.
