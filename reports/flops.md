# Flip-flops beside the kit

A comparison, not a gate: iffy__dfrtp_1 beside sky130_fd_sc_hd__dfrtp_1 (the kit's GDS) and sky130_fd_sc_hs__dfrtp_1 (the flow's
sky130hs GDS). Each cell is extracted by Magic with every parasitic capacitance (the kit's magicrc; the kit
cells read from their GDS) and run on the flip-flop bench of `lib/bench_seq.tcl`: the same deck, models
(`libs.tech/combined/sky130.lib.spice`), drivers (two of our inv_2 per input, extra capacitance on the last net for
the wanted slew, calibrated per cell and pin, their edge given to the pin through an ideal buffer) and
constraint criterion (clock-to-Q pushed out at most
10% past its value at a generous offset, found to 1.0 ps). Made by `tclsh iffy.tcl report flops`;
CI regenerates it and holds this file's figures to the fresh ones within 2% (or 1 ps, 0.5 fJ, 0.2 pW, 0.02 fF, 0.5 points of a % where a figure is small).

Reference point: CLK slew 0.15 ns (its rising edge, 20-80%), Q load 0.008 pF, D and RESET_B slews
0.15 ns; delays and offsets 50% to 50% at the pins; constraints as Liberty states them (setup: D before
the clock edge; hold and removal: after it; negative is the other side). Areas from each cell's LEF
(ours: its width on the template's height).

## tt (27 C, 1.80 V)

| figure | unit | iffy dfrtp_1 | hd dfrtp_1 | hs dfrtp_1 | iffy/hd | iffy/hs |
|---|---|---|---|---|---|---|
| area | um^2 | 31.97 | 25.02 | 36.76 | 1.278 | 0.870 |
| CLK->Q rise | ps | 322.2 | 424.6 | 237.9 | 0.759 | 1.354 |
| CLK->Q fall | ps | 324.1 | 453.5 | 231.3 | 0.715 | 1.401 |
| setup D rise | ps | 60.8 | 79.0 | 139.1 | 0.770 | 0.437 |
| setup D fall | ps | 87.2 | 140.6 | 182.9 | 0.620 | 0.477 |
| hold D rise | ps | -30.6 | -51.9 | -95.7 | 0.590 | 0.320 |
| hold D fall | ps | -26.0 | -55.6 | -107.9 | 0.468 | 0.241 |
| recovery | ps | -180.1 | -233.2 | 133.7 | 0.772 | -1.347 |
| removal | ps | 330.9 | 353.2 | -108.4 | 0.937 | -3.053 |
| RESET_B->Q | ps | 202.4 | 290.4 | 303.1 | 0.697 | 0.668 |
| energy per CLK->Q transition | fJ | 43.92 | 36.57 | 50.26 | 1.201 | 0.874 |
| CLK energy, Q holds | fJ | 24.85 | 21.58 | 24.72 | 1.152 | 1.005 |
| leakage | nW | 1.6777 | 0.0176 | 1.6855 | 95.324 | 0.995 |
| D capacitance | fF | 1.943 | 1.839 | 1.542 | 1.057 | 1.260 |
| D capacitance, CLK high | fF | 1.951 | 1.836 | 1.543 | 1.063 | 1.264 |
| D capacitance spread | % | 4.6 | 6.0 | 5.8 | 0.767 | 0.793 |
| CLK capacitance | fF | 2.215 | 1.642 | 2.577 | 1.349 | 0.860 |
| overhead | ps | 411.3 | 594.1 | 414.2 | 0.692 | 0.993 |

## ss (125 C, 1.60 V)

| figure | unit | iffy dfrtp_1 | hd dfrtp_1 | hs dfrtp_1 | iffy/hd | iffy/hs |
|---|---|---|---|---|---|---|
| area | um^2 | 31.97 | 25.02 | 36.76 | 1.278 | 0.870 |
| CLK->Q rise | ps | 469.9 | 691.6 | 347.3 | 0.679 | 1.353 |
| CLK->Q fall | ps | 471.8 | 746.6 | 345.6 | 0.632 | 1.365 |
| setup D rise | ps | 93.5 | 149.0 | 243.8 | 0.628 | 0.384 |
| setup D fall | ps | 99.5 | 212.0 | 252.7 | 0.469 | 0.394 |
| hold D rise | ps | -41.3 | -101.3 | -152.0 | 0.408 | 0.272 |
| hold D fall | ps | -5.8 | -64.7 | -115.1 | 0.090 | 0.050 |
| recovery | ps | -265.1 | -385.1 | 243.6 | 0.688 | -1.088 |
| removal | ps | 467.8 | 554.7 | -191.5 | 0.843 | -2.443 |
| RESET_B->Q | ps | 264.6 | 427.6 | 446.6 | 0.619 | 0.592 |
| energy per CLK->Q transition | fJ | 35.72 | 29.37 | 40.88 | 1.216 | 0.874 |
| CLK energy, Q holds | fJ | 19.94 | 17.23 | 19.91 | 1.157 | 1.002 |
| leakage | nW | 26.5946 | 0.1372 | 25.5049 | 193.838 | 1.043 |
| D capacitance | fF | 1.899 | 1.786 | 1.501 | 1.063 | 1.265 |
| D capacitance, CLK high | fF | 1.896 | 1.766 | 1.493 | 1.074 | 1.270 |
| D capacitance spread | % | 3.1 | 5.0 | 3.8 | 0.620 | 0.816 |
| CLK capacitance | fF | 2.167 | 1.601 | 2.489 | 1.354 | 0.871 |
| overhead | ps | 571.3 | 958.7 | 598.3 | 0.596 | 0.955 |

What each row is:

- area: the cell's footprint (LEF SIZE; ours from the template)
- CLK->Q rise: clock 50% to Q 50%, Q rising
- CLK->Q fall: clock 50% to Q 50%, Q falling
- setup D rise: smallest D-rise-to-clock offset under the constraint criterion
- setup D fall: the same, D falling
- hold D rise: smallest clock-to-D-rise offset under the criterion
- hold D fall: the same, D falling
- recovery: smallest RESET_B-rise-to-clock offset
- removal: smallest clock-to-RESET_B-rise offset that leaves Q low
- RESET_B->Q: RESET_B 50% falling to Q 50% falling, CLK low
- energy per CLK->Q transition: supply energy of a clock edge that moves Q, less 1/2 C V^2 of the load; mean of Q rising and falling
- CLK energy, Q holds: supply energy of a clock edge that leaves Q as it is; mean of rising and falling edges, Q low and high
- leakage: mean of the twelve states (each held until settled; unmoved by a thousandth of its gmin)
- D capacitance: charge to the pin's 50% over VDD/2, mean of both edges, CLK low (the same measure for the three cells)
- D capacitance, CLK high: the same, CLK high (the master closed)
- D capacitance spread: largest over smallest, less 1, of D's charge per edge: CLK low at the runs' slews (0.04, 0.15, 0.3 ns rising; 0.15 falling) and CLK high at 0.15; the worse edge
- CLK capacitance: the same as D's, Q holding
- overhead: the register's overhead: setup plus CLK->Q of the same edge (D rising: Q rising), the worse edge

## Targets (the spec's flop_clk_q_ratio, flop_area_sites, flop_d_cap_ratio, flop_d_cap_spread_pct,
flop_hold_max_ps, flop_overhead_ratio and flop_clear_ratio)

| target | limit | measured | verdict |
|---|---|---|---|
| CLK->Q iffy/hd, rise and fall, tt and ss | at most 0.85 | worst 0.759 (CLK->Q rise at tt) | met |
| area in sites (0.95 x hs dfrtp_1's 23) | at most 21 | 20 | met |
| D capacitance iffy/hd, tt and ss | at most 1.2 | worst 1.063 (D capacitance at ss) | met |
| D capacitance spread over CLK high and low and the slews, tt and ss | at most 10% | worst 4.6% (D capacitance spread at tt) | met |
| hold of D, rise and fall, tt and ss | at most 0 ps | worst -5.8 ps (hold D fall at ss) | met |
| overhead (setup + CLK->Q, worse edge) iffy/hs, tt and ss | at most 1.0 | worst 0.993 (overhead at tt) | met |
| RESET_B->Q iffy/hd, tt and ss | at most 1.2 | worst 0.697 (RESET_B->Q at tt) | met |

Sites: iffy 20, hd 20 (0.46 um), hs 23.
UNMET.md keeps a row for each target missed and none for a target met.
