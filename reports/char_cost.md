# Characterization cost

What one ngspice session per corner spends on each kind of run, written by `tclsh iffy.tcl report cost`
from the cost the last `char` of each CI corner left beside its Liberty (build/lib). CI characterizes both
corners, writes this again and holds every transient and point count to this file; the seconds are the
machine's (ngspice's own CPU seconds and the wall clock), shown and not compared.

## tt (27 C): 158.5 s wall, 157.9 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 0.6 | 0.6 |
| inv_2 | arcs | 81 | 81 | 1.00 | 4.6 | 4.6 |
| buf_2 | arcs | 81 | 81 | 1.00 | 6.0 | 6.0 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.2 | 0.2 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 3.7 | 3.7 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 27.9 | 27.9 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 38.7 | 38.7 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 6.1 | 6.1 |
| dfrtp_1 | constraint setup_rising rise_constraint | 105 | 25 | 4.20 | 9.0 | 9.1 |
| dfrtp_1 | constraint setup_rising fall_constraint | 106 | 25 | 4.24 | 10.0 | 10.1 |
| dfrtp_1 | constraint hold_rising rise_constraint | 108 | 25 | 4.32 | 11.5 | 11.5 |
| dfrtp_1 | constraint hold_rising fall_constraint | 121 | 25 | 4.84 | 12.0 | 12.1 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 89 | 25 | 3.56 | 5.0 | 5.0 |
| dfrtp_1 | constraint removal_rising rise_constraint | 103 | 25 | 4.12 | 6.1 | 6.1 |
| dfrtp_1 | pulse width CLK rise_constraint | 37 | 5 | 7.40 | 2.6 | 2.6 |
| dfrtp_1 | pulse width CLK fall_constraint | 52 | 5 | 10.40 | 4.2 | 4.2 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 39 | 5 | 7.80 | 3.8 | 3.8 |
| dfrtp_1 | leakage | 12 | 12 | 1.00 | 0.7 | 0.7 |
| dfrtp_1 | pin capacitance | 19 | 6 | 3.17 | 5.0 | 5.0 |

## ss (125 C): 154.2 s wall, 153.7 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 0.7 | 0.7 |
| inv_2 | arcs | 81 | 81 | 1.00 | 3.7 | 3.7 |
| buf_2 | arcs | 81 | 81 | 1.00 | 4.7 | 4.7 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.2 | 0.2 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 3.5 | 3.5 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 26.7 | 26.7 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 37.2 | 37.3 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 5.9 | 5.9 |
| dfrtp_1 | constraint setup_rising rise_constraint | 93 | 25 | 3.72 | 8.4 | 8.5 |
| dfrtp_1 | constraint setup_rising fall_constraint | 105 | 25 | 4.20 | 10.0 | 10.1 |
| dfrtp_1 | constraint hold_rising rise_constraint | 108 | 25 | 4.32 | 12.6 | 12.6 |
| dfrtp_1 | constraint hold_rising fall_constraint | 112 | 25 | 4.48 | 12.8 | 12.9 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 85 | 25 | 3.40 | 5.3 | 5.4 |
| dfrtp_1 | constraint removal_rising rise_constraint | 114 | 25 | 4.56 | 6.5 | 6.6 |
| dfrtp_1 | pulse width CLK rise_constraint | 35 | 5 | 7.00 | 2.4 | 2.4 |
| dfrtp_1 | pulse width CLK fall_constraint | 43 | 5 | 8.60 | 4.1 | 4.1 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 33 | 5 | 6.60 | 2.8 | 2.9 |
| dfrtp_1 | leakage | 12 | 12 | 1.00 | 0.6 | 0.6 |
| dfrtp_1 | pin capacitance | 19 | 6 | 3.17 | 5.1 | 5.1 |

## The full core's nine flip-flops, projected

Each flop's runs, kind by kind, at what dfrtp_1's cost per point and per transient in the sessions above:
its asynchronous pins add their arcs, recovery, removal, pulse width, leakage states and capacitance
(`lib/cost_report.tcl`). The two corners run side by side, one core each.

| flip-flop | asynchronous pins | transients | tt s | ss s |
|---|---|---|---|---|
| dfrtp_1 | RESET_B | 1011 | 142 | 141 |
| dfstp_1 | SET_B | 1011 | 142 | 141 |
| dfbbp_1 | SET_B, RESET_B | 1423 | 198 | 195 |
| dfxtp_1 | none | 603 | 87 | 86 |
| dfrtn_1 | RESET_B | 1011 | 142 | 141 |
| dfrtp_2 | RESET_B | 1011 | 142 | 141 |
| dfstp_2 | SET_B | 1011 | 142 | 141 |
| dfbbn_1 | SET_B, RESET_B | 1423 | 198 | 195 |
| dfsbp_1 | SET_B | 1011 | 142 | 141 |
| all nine | | 9515 | 1338 | 1320 |

With the rest of each session (logic cells, input edges: tt 16 s, ss 14 s), the two corners side by side on 2 cores take about 1354 s (22.6 min).
