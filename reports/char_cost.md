# Characterization cost

What one ngspice session per corner spends on each kind of run, written by `tclsh iffy.tcl report cost`
from the cost the last `char` of each CI corner left beside its Liberty (build/lib). CI characterizes both
corners, writes this again and holds every transient and point count to this file; the seconds are the
machine's (ngspice's own CPU seconds and the wall clock), shown and not compared.

## tt (27 C): 213.9 s wall, 213.2 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 1.0 | 1.0 |
| inv_2 | arcs | 81 | 81 | 1.00 | 4.2 | 4.2 |
| inv_2 | pin capacitance | 9 | 2 | 4.50 | 0.9 | 0.9 |
| buf_2 | arcs | 81 | 81 | 1.00 | 4.9 | 4.9 |
| buf_2 | pin capacitance | 8 | 2 | 4.00 | 0.9 | 0.9 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.2 | 0.2 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 3.8 | 3.8 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 34.1 | 34.2 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 50.3 | 50.3 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 8.4 | 8.4 |
| dfrtp_1 | constraint setup_rising rise_constraint | 96 | 25 | 3.84 | 16.2 | 16.2 |
| dfrtp_1 | constraint setup_rising fall_constraint | 91 | 25 | 3.64 | 12.6 | 12.6 |
| dfrtp_1 | constraint hold_rising rise_constraint | 89 | 25 | 3.56 | 14.0 | 14.1 |
| dfrtp_1 | constraint hold_rising fall_constraint | 95 | 25 | 3.80 | 16.1 | 16.1 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 89 | 25 | 3.56 | 9.9 | 10.0 |
| dfrtp_1 | constraint removal_rising rise_constraint | 136 | 25 | 5.44 | 10.4 | 10.4 |
| dfrtp_1 | pulse width CLK rise_constraint | 37 | 5 | 7.40 | 3.4 | 3.4 |
| dfrtp_1 | pulse width CLK fall_constraint | 38 | 5 | 7.60 | 4.4 | 4.4 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 43 | 5 | 8.60 | 5.0 | 5.0 |
| dfrtp_1 | leakage | 24 | 12 | 2.00 | 1.8 | 1.9 |
| dfrtp_1 | pin capacitance | 26 | 6 | 4.33 | 10.3 | 10.4 |

## ss (125 C): 217.3 s wall, 216.6 s ngspice, one session on one thread

| cell | kind | transients | points | transients per point | ngspice s | wall s |
|---|---|---|---|---|---|---|
| inv_2 | input edge | 1 | 1 | 1.00 | 1.0 | 1.0 |
| inv_2 | arcs | 81 | 81 | 1.00 | 5.0 | 5.0 |
| inv_2 | pin capacitance | 8 | 2 | 4.00 | 0.8 | 0.8 |
| buf_2 | arcs | 81 | 81 | 1.00 | 5.1 | 5.1 |
| buf_2 | pin capacitance | 8 | 2 | 4.00 | 0.9 | 0.9 |
| conb_1 | leakage | 0 | 1 | 0.00 | 0.2 | 0.2 |
| dfrtp_1 | input edges | 20 | 9 | 2.22 | 4.1 | 4.1 |
| dfrtp_1 | clock-to-Q | 81 | 81 | 1.00 | 39.0 | 39.1 |
| dfrtp_1 | clear | 162 | 81 | 2.00 | 51.8 | 51.9 |
| dfrtp_1 | clock power | 9 | 9 | 1.00 | 7.5 | 7.5 |
| dfrtp_1 | constraint setup_rising rise_constraint | 99 | 25 | 3.96 | 16.1 | 16.2 |
| dfrtp_1 | constraint setup_rising fall_constraint | 84 | 25 | 3.36 | 11.5 | 11.6 |
| dfrtp_1 | constraint hold_rising rise_constraint | 88 | 25 | 3.52 | 15.3 | 15.4 |
| dfrtp_1 | constraint hold_rising fall_constraint | 90 | 25 | 3.60 | 13.9 | 14.0 |
| dfrtp_1 | constraint recovery_rising rise_constraint | 96 | 25 | 3.84 | 6.7 | 6.7 |
| dfrtp_1 | constraint removal_rising rise_constraint | 138 | 25 | 5.52 | 11.1 | 11.2 |
| dfrtp_1 | pulse width CLK rise_constraint | 37 | 5 | 7.40 | 2.8 | 2.8 |
| dfrtp_1 | pulse width CLK fall_constraint | 44 | 5 | 8.80 | 6.6 | 6.6 |
| dfrtp_1 | pulse width RESET_B fall_constraint | 46 | 5 | 9.20 | 5.5 | 5.5 |
| dfrtp_1 | leakage | 24 | 12 | 2.00 | 1.7 | 1.7 |
| dfrtp_1 | pin capacitance | 24 | 6 | 4.00 | 9.5 | 9.5 |

## The full core's nine flip-flops, projected

Each flop's runs, kind by kind, at what dfrtp_1's cost per point and per transient in the sessions above:
its asynchronous pins add their arcs, recovery, removal, pulse width, leakage states and capacitance
(`lib/cost_report.tcl`). The two corners run side by side, one core each.

| flip-flop | asynchronous pins | transients | tt s | ss s |
|---|---|---|---|---|
| dfrtp_1 | RESET_B | 1022 | 197 | 199 |
| dfstp_1 | SET_B | 1022 | 197 | 199 |
| dfbbp_1 | SET_B, RESET_B | 1484 | 276 | 278 |
| dfxtp_1 | none | 568 | 118 | 121 |
| dfrtn_1 | RESET_B | 1022 | 197 | 199 |
| dfrtp_2 | RESET_B | 1022 | 197 | 199 |
| dfstp_2 | SET_B | 1022 | 197 | 199 |
| dfbbn_1 | SET_B, RESET_B | 1484 | 276 | 278 |
| dfsbp_1 | SET_B | 1022 | 197 | 199 |
| all nine | | 9668 | 1852 | 1871 |

With the rest of each session (logic cells, input edges: tt 17 s, ss 18 s), the two corners side by side on 2 cores take about 1890 s (31.5 min).
