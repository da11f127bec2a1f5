# Flip-flops beside the kit

A comparison, not a gate: iffy__dfrtp_1 beside sky130_fd_sc_hd__dfrtp_1 (the kit's GDS) and sky130_fd_sc_hs__dfrtp_1 (the flow's
sky130hs GDS). Each cell is extracted by Magic with every parasitic capacitance (the kit's magicrc; the kit
cells read from their GDS) and run on the flip-flop bench of `lib/bench_seq.tcl`: the same deck, models
(`libs.tech/combined/sky130.lib.spice`), drivers (two of our inv_2 per input, extra capacitance on the last net for
the wanted slew, calibrated per cell and pin, their edge given to the pin through an ideal buffer) and
constraint criterion (clock-to-Q pushed out at most
10% past its value at a generous offset, found to 1.0 ps). Made by `tclsh iffy.tcl report flops`;
CI regenerates it and holds this file's figures to the fresh ones within 2% (or 1 ps, 0.5 fJ, 0.05 nW,
0.02 fF where a figure is small).

Reference point: CLK slew 0.15 ns (its rising edge, 20-80%), Q load 0.008 pF, D and RESET_B slews
0.15 ns; delays and offsets 50% to 50% at the pins; constraints as Liberty states them (setup: D before
the clock edge; hold and removal: after it; negative is the other side). Areas from each cell's LEF
(ours: its width on the template's height).

## tt (27 C, 1.80 V)

| figure | unit | iffy dfrtp_1 | hd dfrtp_1 | hs dfrtp_1 | iffy/hd | iffy/hs |
|---|---|---|---|---|---|---|
| area | um^2 | 30.37 | 25.02 | 36.76 | 1.214 | 0.826 |
| CLK->Q rise | ps | 299.7 | 424.6 | 237.9 | 0.706 | 1.260 |
| CLK->Q fall | ps | 300.8 | 453.5 | 231.3 | 0.663 | 1.300 |
| setup D rise | ps | 22.4 | 79.0 | 139.1 | 0.284 | 0.161 |
| setup D fall | ps | 62.3 | 140.6 | 182.9 | 0.443 | 0.341 |
| hold D rise | ps | 68.8 | -51.9 | -95.7 | -1.326 | -0.719 |
| hold D fall | ps | -20.4 | -55.6 | -107.9 | 0.367 | 0.189 |
| recovery | ps | -70.0 | -233.2 | 133.7 | 0.300 | -0.524 |
| removal | ps | 107.8 | 353.2 | -108.4 | 0.305 | -0.994 |
| RESET_B->Q | ps | 416.1 | 290.4 | 303.1 | 1.433 | 1.373 |
| energy per CLK->Q transition | fJ | 38.61 | 36.57 | 50.26 | 1.056 | 0.768 |
| CLK energy, Q holds | fJ | 22.27 | 21.58 | 24.72 | 1.032 | 0.901 |
| leakage | nW | 1.025 | 0.063 | 1.737 | 16.270 | 0.590 |
| D capacitance | fF | 3.953 | 1.839 | 1.542 | 2.150 | 2.564 |
| CLK capacitance | fF | 2.002 | 1.642 | 2.577 | 1.219 | 0.777 |

## ss (125 C, 1.60 V)

| figure | unit | iffy dfrtp_1 | hd dfrtp_1 | hs dfrtp_1 | iffy/hd | iffy/hs |
|---|---|---|---|---|---|---|
| area | um^2 | 30.37 | 25.02 | 36.76 | 1.214 | 0.826 |
| CLK->Q rise | ps | 433.9 | 691.6 | 347.3 | 0.627 | 1.249 |
| CLK->Q fall | ps | 440.3 | 746.6 | 345.6 | 0.590 | 1.274 |
| setup D rise | ps | 36.0 | 149.0 | 243.8 | 0.242 | 0.148 |
| setup D fall | ps | 77.1 | 212.0 | 252.7 | 0.364 | 0.305 |
| hold D rise | ps | 100.8 | -101.3 | -152.0 | -0.995 | -0.663 |
| hold D fall | ps | -8.2 | -64.7 | -115.1 | 0.127 | 0.071 |
| recovery | ps | -83.7 | -385.1 | 243.6 | 0.217 | -0.344 |
| removal | ps | 153.7 | 554.7 | -191.5 | 0.277 | -0.803 |
| RESET_B->Q | ps | 588.5 | 427.6 | 446.7 | 1.376 | 1.317 |
| energy per CLK->Q transition | fJ | 31.38 | 29.37 | 40.88 | 1.068 | 0.768 |
| CLK energy, Q holds | fJ | 17.88 | 17.23 | 19.91 | 1.038 | 0.898 |
| leakage | nW | 16.434 | 0.173 | 25.545 | 94.994 | 0.643 |
| D capacitance | fF | 3.646 | 1.786 | 1.501 | 2.041 | 2.429 |
| CLK capacitance | fF | 1.955 | 1.601 | 2.489 | 1.221 | 0.785 |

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
- leakage: mean of the twelve states (each held until settled)
- D capacitance: charge to the pin's 50% over VDD/2, mean of both edges, CLK low
- CLK capacitance: the same, Q holding

## Targets (the spec's flop_clk_q_ratio and flop_area_sites)

| target | limit | measured | verdict |
|---|---|---|---|
| CLK->Q iffy/hd, rise and fall, tt and ss | at most 0.85 | worst 0.706 (CLK->Q rise at tt) | met |
| area in sites (0.95 x hs dfrtp_1's 23) | at most 21 | 19 | met |

CLK->Q iffy/hd at tt: rise 0.706, fall 0.663 (target at most 0.85).

CLK->Q iffy/hd at ss: rise 0.627, fall 0.590 (target at most 0.85).

Sites: iffy 19, hd 20 (0.46 um), hs 23; target at most 21.
UNMET.md keeps a row for each target missed and none for a target met.
