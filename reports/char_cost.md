# Characterization cost

What one ngspice session per corner spends on each kind of run, written by `tclsh iffy.tcl report cost`
from the cost the last `char` of each CI corner left beside its Liberty (build/lib). CI characterizes both
corners, writes this again and holds every transient and point count to this file; the seconds are the
machine's (ngspice's own CPU seconds and the wall clock), shown and not compared.

## tt (27 C): 232.2 s wall, 231.4 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 1.0 | 1.0 |
| inv_2 | arcs | 81 | 81 | 1.00 | 4.5 | 4.5 |
| inv_2 | pin capacitance | 9 | 2 | 4.50 | 1.3 | 1.3 |
| buf_2 | arcs | 81 | 81 | 1.00 | 5.8 | 5.8 |
| buf_2 | pin capacitance | 8 | 2 | 4.00 | 1.3 | 1.3 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.4 | 0.4 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 6.0 | 6.0 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 42.7 | 42.8 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 50.6 | 50.7 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 7.6 | 7.7 |
| dfrtp_1 | constraint setup_rising rise_constraint | 96 | 25 | 3.84 | 16.3 | 16.3 |
| dfrtp_1 | constraint setup_rising fall_constraint | 91 | 25 | 3.64 | 13.1 | 13.1 |
| dfrtp_1 | constraint hold_rising rise_constraint | 88 | 25 | 3.52 | 13.5 | 13.5 |
| dfrtp_1 | constraint hold_rising fall_constraint | 95 | 25 | 3.80 | 14.9 | 15.0 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 89 | 25 | 3.56 | 8.3 | 8.3 |
| dfrtp_1 | constraint removal_rising rise_constraint | 136 | 25 | 5.44 | 14.1 | 14.2 |
| dfrtp_1 | pulse width CLK rise_constraint | 37 | 5 | 7.40 | 4.4 | 4.4 |
| dfrtp_1 | pulse width CLK fall_constraint | 38 | 5 | 7.60 | 5.6 | 5.6 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 43 | 5 | 8.60 | 5.7 | 5.7 |
| dfrtp_1 | leakage | 24 | 12 | 2.00 | 2.2 | 2.2 |
| dfrtp_1 | pin capacitance | 26 | 6 | 4.33 | 11.7 | 11.7 |

## ss (125 C): 221.9 s wall, 221.2 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 0.8 | 0.8 |
| inv_2 | arcs | 81 | 81 | 1.00 | 4.3 | 4.4 |
| inv_2 | pin capacitance | 8 | 2 | 4.00 | 1.0 | 1.0 |
| buf_2 | arcs | 81 | 81 | 1.00 | 5.5 | 5.5 |
| buf_2 | pin capacitance | 8 | 2 | 4.00 | 1.0 | 1.0 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.3 | 0.3 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 4.0 | 4.0 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 39.3 | 39.3 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 53.6 | 53.6 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 9.1 | 9.1 |
| dfrtp_1 | constraint setup_rising rise_constraint | 99 | 25 | 3.96 | 12.9 | 13.0 |
| dfrtp_1 | constraint setup_rising fall_constraint | 84 | 25 | 3.36 | 11.6 | 11.7 |
| dfrtp_1 | constraint hold_rising rise_constraint | 88 | 25 | 3.52 | 12.7 | 12.7 |
| dfrtp_1 | constraint hold_rising fall_constraint | 90 | 25 | 3.60 | 12.9 | 13.0 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 96 | 25 | 3.84 | 8.0 | 8.0 |
| dfrtp_1 | constraint removal_rising rise_constraint | 138 | 25 | 5.52 | 14.8 | 14.9 |
| dfrtp_1 | pulse width CLK rise_constraint | 37 | 5 | 7.40 | 3.5 | 3.6 |
| dfrtp_1 | pulse width CLK fall_constraint | 45 | 5 | 9.00 | 6.6 | 6.6 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 46 | 5 | 9.20 | 7.3 | 7.3 |
| dfrtp_1 | leakage | 24 | 12 | 2.00 | 1.5 | 1.5 |
| dfrtp_1 | pin capacitance | 24 | 6 | 4.00 | 10.1 | 10.1 |

## The full core's nine flip-flops, projected

Each flop's runs, kind by kind, at what dfrtp_1's cost per point and per transient in the sessions above:
its asynchronous pins add their arcs, recovery, removal, pulse width, leakage states and capacitance
(`lib/cost_report.tcl`). The two corners run side by side, one core each.

| flip-flop | asynchronous pins | transients | tt s | ss s |
|---|---|---|---|---|
| dfrtp_1 | RESET_B | 1023 | 211 | 204 |
| dfstp_1 | SET_B | 1023 | 211 | 204 |
| dfbbp_1 | SET_B, RESET_B | 1486 | 294 | 290 |
| dfxtp_1 | none | 568 | 128 | 118 |
| dfrtn_1 | RESET_B | 1023 | 211 | 204 |
| dfrtp_2 | RESET_B | 1023 | 211 | 204 |
| dfstp_2 | SET_B | 1023 | 211 | 204 |
| dfbbn_1 | SET_B, RESET_B | 1486 | 294 | 290 |
| dfsbp_1 | SET_B | 1023 | 211 | 204 |
| all nine | | 9678 | 1980 | 1922 |

With the rest of each session (logic cells, input edges: tt 21 s, ss 18 s), the two corners side by side on 2 cores take about 2002 s (33.4 min).
