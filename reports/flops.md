# Flip-flops beside the kit

A comparison, not a gate: iffy__dfrtp_1 beside sky130_fd_sc_hd__dfrtp_1 (the kit's GDS) and sky130_fd_sc_hs__dfrtp_1 (the flow's
sky130hs GDS). Each cell is extracted by Magic with every parasitic capacitance (the kit's magicrc; the kit
cells read from their GDS) and run on the flip-flop bench of `lib/bench_seq.tcl`: the same deck, models
(`libs.tech/combined/sky130.lib.spice`), drivers (two of our inv_2 per input, extra capacitance on the last net for
the wanted slew, calibrated per cell and pin) and constraint criterion (clock-to-Q pushed out at most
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
| CLK->Q rise | ps | 299.8 | 424.9 | 237.9 | 0.706 | 1.260 |
| CLK->Q fall | ps | 300.9 | 453.7 | 231.3 | 0.663 | 1.301 |
| setup D rise | ps | 20.1 | 78.1 | 139.0 | 0.257 | 0.145 |
| setup D fall | ps | 63.6 | 140.8 | 183.4 | 0.452 | 0.347 |
| hold D rise | ps | 69.2 | -52.2 | -95.7 | -1.326 | -0.723 |
| hold D fall | ps | -20.0 | -55.8 | -108.2 | 0.358 | 0.185 |
| recovery | ps | -68.8 | -233.3 | 133.9 | 0.295 | -0.514 |
| removal | ps | 106.7 | 353.9 | -108.8 | 0.301 | -0.981 |
| RESET_B->Q | ps | 416.4 | 290.7 | 303.5 | 1.432 | 1.372 |
| energy per CLK->Q transition | fJ | 38.63 | 36.57 | 50.25 | 1.056 | 0.769 |
| CLK energy, Q holds | fJ | 22.28 | 21.57 | 24.72 | 1.033 | 0.901 |
| leakage | nW | 1.025 | 0.063 | 1.737 | 16.270 | 0.590 |
| D capacitance | fF | 3.942 | 1.838 | 1.541 | 2.145 | 2.558 |
| CLK capacitance | fF | 2.002 | 1.642 | 2.577 | 1.219 | 0.777 |

## ss (125 C, 1.60 V)

| figure | unit | iffy dfrtp_1 | hd dfrtp_1 | hs dfrtp_1 | iffy/hd | iffy/hs |
|---|---|---|---|---|---|---|
| area | um^2 | 30.37 | 25.02 | 36.76 | 1.214 | 0.826 |
| CLK->Q rise | ps | 434.4 | 692.2 | 347.5 | 0.628 | 1.250 |
| CLK->Q fall | ps | 440.3 | 747.3 | 346.0 | 0.589 | 1.273 |
| setup D rise | ps | 34.6 | 149.2 | 243.5 | 0.232 | 0.142 |
| setup D fall | ps | 80.2 | 211.3 | 252.7 | 0.380 | 0.317 |
| hold D rise | ps | 101.6 | -101.5 | -152.4 | -1.001 | -0.667 |
| hold D fall | ps | -8.0 | -65.1 | -114.6 | 0.123 | 0.070 |
| recovery | ps | -82.0 | -385.2 | 244.4 | 0.213 | -0.336 |
| removal | ps | 152.8 | 555.0 | -192.8 | 0.275 | -0.793 |
| RESET_B->Q | ps | 589.3 | 428.2 | 447.6 | 1.376 | 1.317 |
| energy per CLK->Q transition | fJ | 31.40 | 29.38 | 40.88 | 1.069 | 0.768 |
| CLK energy, Q holds | fJ | 17.89 | 17.22 | 19.91 | 1.039 | 0.899 |
| leakage | nW | 16.434 | 0.173 | 25.545 | 94.994 | 0.643 |
| D capacitance | fF | 3.633 | 1.785 | 1.500 | 2.035 | 2.422 |
| CLK capacitance | fF | 1.956 | 1.600 | 2.488 | 1.222 | 0.786 |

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

## Targets (issue 6)

| target | limit | measured | verdict |
|---|---|---|---|
| CLK->Q iffy/hd, rise and fall, tt and ss | at most 0.85 | worst 0.706 (CLK->Q rise at tt) | met |
| area in sites (0.95 x hs dfrtp_1's 23) | at most 21 | 19 | met |

CLK->Q iffy/hd at tt: rise 0.706, fall 0.663 (target at most 0.85).

CLK->Q iffy/hd at ss: rise 0.628, fall 0.589 (target at most 0.85).

Sites: iffy 19, hd 20 (0.46 um), hs 23; target at most 21.
UNMET.md keeps a row for each target missed and none for a target met.
