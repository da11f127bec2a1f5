# Figures not yet met

The one list of what the mission asks that the library does not meet yet, one row each. No
release is cut while it holds a row. tests/15_spec.tcl holds the cell rows against the catalog.

| figure | target | measured | issue |
|---|---|---|---|
| first-release cells | 5 of 5: inv_2, tapvpwrvgnd_1, dfrtp_1, dfstp_1, dfbbp_1, each signed off | 3 of 5; missing dfstp_1, dfbbp_1 | 9 |
| NAND-enabled ring oscillator | routed, signed off, period from Liberty vs ngspice within 5% at tt and ss | an inverter-only ring (5 x inv_2), no enable | 8 |
| addressable dfbbp array, set and reset driven row by row | routed, signed off, figure from Liberty vs ngspice within 5% at tt and ss | none: no dfbbp_1 yet | 10 |
| full core cells | 17 of 17 | 3 of 17; missing inv_1, inv_4, clkbuf_4, nand2_1, nor2_1, mux2i_1, fill_2, decap_4, dfxtp_1, dfrtn_1, dfrtp_2, dfstp_2, dfbbn_1, dfsbp_1 | 8 (nand2_1, nor2_1) |
| corners | tt 27 C and ss 125 C in CI; make corners adds ff -40 C and the remaining corners | tt, ss, ff; no sf, fs, ll, hh, hl, lh | none filed |
