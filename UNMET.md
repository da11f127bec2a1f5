# Figures not yet met

The one list of what the mission asks that the library does not meet yet, one row each: every
figure missed, and every cell, structure, corner, planted fault and phase-2 item not built yet. No
release is cut while it holds a row. tests/15_spec.tcl holds the cell, structure, fault and phase-2
rows against the catalog, the commands and the mission.

| figure | target | measured |
|---|---|---|
| first-release cells | 5 of 5: inv_2, tapvpwrvgnd_1, dfrtp_1, dfstp_1, dfbbp_1, each signed off | 3 of 5; missing dfstp_1, dfbbp_1 |
| NAND-enabled ring oscillator | routed, signed off, period from Liberty vs ngspice within 5% at tt and ss | an inverter-only ring (5 x inv_2), no enable |
| a routed block that uses every cell | one block placed and routed by OpenROAD whose instances include every cell of the library, its merged GDS at 0 in Magic fast and full and the kit's deck, matching in LVS | none: ro5_inv_2 lacks conb_1, dfrtp_1; chain64_dfrtp_1 lacks inv_2 |
| addressable dfbbp array, set and reset driven row by row | routed, signed off, figure from Liberty vs ngspice within 5% at tt and ss | none: no dfbbp_1 yet |
| full core cells | 17 of 17 | 3 of 17; missing inv_1, inv_4, clkbuf_4, nand2_1, nor2_1, mux2i_1, fill_2, decap_4, dfxtp_1, dfrtn_1, dfrtp_2, dfstp_2, dfbbn_1, dfsbp_1 |
| corners | tt 27 C and ss 125 C in CI; make corners adds ff -40 C and the remaining corners | tt, ss, ff; no sf, fs, ll, hh, hl, lh |
| planted fault: the tap cell removed from the array | fast DRC 0, full DRC nwell.4 and LU.2 or LU.3, invented bulk nodes, Netgen fails | none: no array yet (caught on the routed ring and chain) |
| planted fault: dfbbp_1's master-latch feedback node cut | caught by LVS | none: no dfbbp_1 yet |
| phase 2: scan variants | scan flip-flops, signed off and characterized | none |
| phase 2: drive-4 flops | flip-flops at drive 4, signed off and characterized | none |
| phase 2: hvt leakage arrays | pfet_01v8_hvt variants in a leakage array structure | none |
| phase 2: tap-spacing sweep structure | a shuttle structure sweeping the tap spacing | none |
