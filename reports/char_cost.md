# Characterization cost

What one ngspice session per corner spends on each kind of run, written by `tclsh iffy.tcl report cost`
from the cost the last `char` of each CI corner left beside its Liberty (build/lib). CI characterizes both
corners, writes this again and holds every transient and point count to this file; the seconds are the
machine's (ngspice's own CPU seconds and the wall clock), shown and not compared.

## tt (27 C): 213.6 s wall, 212.9 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 0.7 | 0.7 |
| inv_2 | arcs | 81 | 81 | 1.00 | 5.3 | 5.3 |
| inv_2 | pin capacitance | 9 | 2 | 4.50 | 0.9 | 0.9 |
| buf_2 | arcs | 81 | 81 | 1.00 | 5.9 | 5.9 |
| buf_2 | pin capacitance | 8 | 2 | 4.00 | 1.0 | 1.0 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.2 | 0.2 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 4.1 | 4.1 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 34.7 | 34.7 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 53.5 | 53.6 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 9.7 | 9.7 |
| dfrtp_1 | constraint setup_rising rise_constraint | 96 | 25 | 3.84 | 13.8 | 13.8 |
| dfrtp_1 | constraint setup_rising fall_constraint | 91 | 25 | 3.64 | 11.0 | 11.1 |
| dfrtp_1 | constraint hold_rising rise_constraint | 88 | 25 | 3.52 | 10.8 | 10.8 |
| dfrtp_1 | constraint hold_rising fall_constraint | 95 | 25 | 3.80 | 15.7 | 15.8 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 89 | 25 | 3.56 | 8.9 | 9.0 |
| dfrtp_1 | constraint removal_rising rise_constraint | 136 | 25 | 5.44 | 11.9 | 12.0 |
| dfrtp_1 | pulse width CLK rise_constraint | 37 | 5 | 7.40 | 4.6 | 4.6 |
| dfrtp_1 | pulse width CLK fall_constraint | 38 | 5 | 7.60 | 4.5 | 4.5 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 43 | 5 | 8.60 | 4.5 | 4.5 |
| dfrtp_1 | leakage | 12 | 12 | 1.00 | 0.9 | 0.9 |
| dfrtp_1 | pin capacitance | 26 | 6 | 4.33 | 9.9 | 9.9 |

## ss (125 C): 214.5 s wall, 213.8 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 1.1 | 1.1 |
| inv_2 | arcs | 81 | 81 | 1.00 | 4.4 | 4.4 |
| inv_2 | pin capacitance | 8 | 2 | 4.00 | 0.8 | 0.9 |
| buf_2 | arcs | 81 | 81 | 1.00 | 5.0 | 4.9 |
| buf_2 | pin capacitance | 8 | 2 | 4.00 | 0.9 | 0.9 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.2 | 0.2 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 3.8 | 3.8 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 37.3 | 37.4 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 55.4 | 55.5 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 8.0 | 8.1 |
| dfrtp_1 | constraint setup_rising rise_constraint | 99 | 25 | 3.96 | 14.6 | 14.6 |
| dfrtp_1 | constraint setup_rising fall_constraint | 84 | 25 | 3.36 | 12.5 | 12.5 |
| dfrtp_1 | constraint hold_rising rise_constraint | 88 | 25 | 3.52 | 14.8 | 14.9 |
| dfrtp_1 | constraint hold_rising fall_constraint | 90 | 25 | 3.60 | 12.2 | 12.2 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 96 | 25 | 3.84 | 8.0 | 8.1 |
| dfrtp_1 | constraint removal_rising rise_constraint | 138 | 25 | 5.52 | 10.1 | 10.2 |
| dfrtp_1 | pulse width CLK rise_constraint | 37 | 5 | 7.40 | 4.3 | 4.3 |
| dfrtp_1 | pulse width CLK fall_constraint | 45 | 5 | 9.00 | 5.7 | 5.7 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 46 | 5 | 9.20 | 5.4 | 5.4 |
| dfrtp_1 | leakage | 12 | 12 | 1.00 | 0.9 | 0.9 |
| dfrtp_1 | pin capacitance | 24 | 6 | 4.00 | 8.0 | 8.1 |

## The full core's nine flip-flops, projected

Each flop's runs, kind by kind, at what dfrtp_1's cost per point and per transient in the sessions above:
its asynchronous pins add their arcs, recovery, removal, pulse width, leakage states and capacitance
(`lib/cost_report.tcl`). The two corners run side by side, one core each.

| flip-flop | asynchronous pins | transients | tt s | ss s |
|---|---|---|---|---|
| dfrtp_1 | RESET_B | 1011 | 195 | 197 |
| dfstp_1 | SET_B | 1011 | 195 | 197 |
| dfbbp_1 | SET_B, RESET_B | 1466 | 277 | 279 |
| dfxtp_1 | none | 560 | 112 | 116 |
| dfrtn_1 | RESET_B | 1011 | 195 | 197 |
| dfrtp_2 | RESET_B | 1011 | 195 | 197 |
| dfstp_2 | SET_B | 1011 | 195 | 197 |
| dfbbn_1 | SET_B, RESET_B | 1466 | 277 | 279 |
| dfsbp_1 | SET_B | 1011 | 195 | 197 |
| all nine | | 9558 | 1834 | 1858 |

With the rest of each session (logic cells, input edges: tt 19 s, ss 17 s), the two corners side by side on 2 cores take about 1875 s (31.3 min).
