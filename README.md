    make cells        # main job: rebuild every cell (.mag, GDS, LEF) from its Magic Tcl source into build/
    make test         # the tests: every sign-off check, gate and planted fault (what .ci/run calls)

# iffy-taps

An open standard-cell library for sky130A on a 3.33 um row, drawn in Tcl on Magic 8.3, with
test structures that prove it holds its wells (taps). Six cells go through every sign-off step
today: `inv_2`, `buf_2`, the tie `conb_1` (HI = 1, LO = 0, three sites), `tapvpwrvgnd_1`,
`fill_1` and the first flip-flop, `dfrtp_1` (rising edge, active-low asynchronous reset, 20
sites, its D buffered so that every input is a gate). Every view names them `iffy__<cell>`; the
command line takes the short name. Two routed shuttle structures are signed off: a ring
oscillator and the 64-stage dfrtp_1 chain for clock-to-Q. No release is cut while `UNMET.md`
holds a row: it lists what the mission asks that is not met yet (today: two of the five
first-release cells, the NAND-enabled ring and the dfbbp array, 14 of the full core's 17 cells,
the corners beyond tt, ss and ff, the planted faults that wait on the array and on dfbbp_1, and
phase 2: scan variants, drive-4 flops, hvt leakage arrays, the tap-spacing sweep).

Needs the sky130A kit in `$PDK_ROOT` (`PDK`, if set, must be `sky130A`) and the machine's EDA
tools: Magic 8.3, Netgen, ngspice 45, KLayout, OpenROAD and OpenSTA, OpenROAD-flow-scripts in
`$FLOW_HOME`, Yosys (`yosys-abc`), Icarus Verilog, Verilator. Beyond those the project uses Debian's `tcl`,
`make`, coreutils' `stdbuf` (ngspice's output line by line through a pipe), `python3`, `python3-venv` and `python3-yaml` (which the flow's scripts import), and from
PyPI the `klayout` module (`requirements.txt`), which `make venv` (and so `make test`) installs
into `.venv` on Debian's python3: the checks never run on an interpreter found in a home
folder, and the flow's Python scripts run on the same one. `.ci/run` installs all of it.

## Commands

    make cells                                  # rebuild every cell from cells/<name>.tcl
    tclsh iffy.tcl drc inv_2                    # 'fast N  full M': Magic DRC, both rule sets, cell between taps
    tclsh iffy.tcl lvs inv_2                    # Magic extraction with parasitics vs cells/inv_2.spice (Netgen), and the port order
    tclsh iffy.tcl lvs tapvpwrvgnd_1            # taps and fill: the supplies of a row they hold
    tclsh iffy.tcl char conb_1 -corner tt       # a tie: its leakage and constant outputs, no arc
    tclsh iffy.tcl char inv_2 -corner tt -temp 27     # Liberty of one corner into build/lib/
    tclsh iffy.tcl char inv_2 -corner ss -temp 125
    tclsh iffy.tcl char dfrtp_1 -corner ss -temp 125  # a flip-flop: arcs, constraints, pulse widths
    tclsh iffy.tcl struct ro -stages 5 -cell inv_2    # routed ring oscillator, signed off
    tclsh iffy.tcl struct chain -stages 64 -cell dfrtp_1  # routed flip-flop chain for clock-to-Q, signed off
    tclsh iffy.tcl pitch                        # tap-pitch tightness row, writes reports/tap_pitch.md
    tclsh iffy.tcl report flops                 # dfrtp_1 beside the kit's hd and hs dfrtp_1, writes reports/flops.md
    tclsh iffy.tcl report cost                  # characterization's cost per kind of run, writes reports/char_cost.md
    tclsh iffy.tcl views                        # regenerate the committed views (LEF, Liberty, Verilog)
    make corners                                # ff -40 C as well (build/lib/, not committed)

Exit codes: 0 pass, 1 a check failed, 2 bad input (one line says why), 4 a tool failed.
Numbers are read as decimal (`-stages 011` is eleven, `-temp 027` is 27 C) and anything past a
command's own arguments is refused (exit 2). Without the kit (PDK_ROOT unset, pointing nowhere,
or PDK naming another kit) every command prints a line starting `nokit` and exits with a code of
its own: drc 21, lvs 22, char 23, struct 24, lef 25, views 26, pitch 27, report 28; `make cells` fails and
draws nothing. A cell that is not what its kind must be (built in another tech, a logic cell
with no transistor, a tap with no contact) fails `drc`, `lvs` and `lef` (exit 1) instead of
counting 0. The test runner counts a test that meets no kit as failed, never as passed.

## Where things are

| path | what |
|---|---|
| `lib/template.tcl` | the template: the one place every number of the row lives (height, site and its name, met1 pitch, rail widths, pin tracks, nwell and implant edges, tap cell and its contact column, the corners with their supplies and RC sets, the model set, the LVS property tolerance) and the maximum tap pitch, computed from the LU.2/LU.3 limit with its derivation beside it |
| `tests/cases/spec.tcl` | the spec as data: every figure a check enforces, each with its source (a quote of the mission, a file of the kit, or the spec itself with the reason it holds); `tests/15_spec.tcl` holds the code to it |
| `lib/catalog.tcl` | the cells and what each computes (kind, pins, function), and what a built cell of each kind must hold |
| `cells/<cell>.tcl` | one Magic Tcl source per cell, drawn with `lib/magic/layout.tcl` |
| `cells/<cell>.spice` | one hand-written schematic per cell (X-instances of sky130_fd_pr devices) |
| `lib/drc.tcl`, `lib/lvs.tcl` | Magic DRC in both styles; extraction with coupling caps and Netgen (its setup written per run: the kit's, `ignore class c`, the template's W/L tolerance) |
| `lib/kit.tcl`, `lib/kit_stamp.tcl` | the kit and the tools, run folders, the parallel runner; the kit stamp `make cells` rebuilds against |
| `lib/char.tcl`, `lib/char_seq.tcl`, `lib/liberty.tcl`, `lib/views.tcl` | characterization (one ngspice session per corner; `char_seq.tcl` the flip-flops' part of it, with the one constraint criterion), Liberty writer/reader, Verilog from Liberty, vector checks |
| `lib/tie.tcl` | the tie cells' DC and supply-ramp test on their own deck, with its one level verdict |
| `lib/bench.tcl` | the bench: every Liberty entry type against ngspice, independent of characterization; its tolerances (`::iffy::bench::tolerance`) |
| `lib/bench_seq.tcl` | the flip-flop bench: arcs, constraints, pulse widths, energies, pin capacitance and leakage of a flop on its own deck |
| `lib/flops_report.tcl` | `reports/flops.md`: dfrtp_1 beside the kit's hd and hs dfrtp_1 on the flip-flop bench |
| `lib/cost_report.tcl` | `reports/char_cost.md`: what characterization spends per cell, corner and kind of run, and the full core's flip-flops projected |
| `lib/lef.tcl`, `lib/klayout.tcl`, `lib/klayout/checks.py` | the library LEF; the kit's KLayout deck, XOR against the kit's cells, LEF pins on their shapes, every GDS text's size (a pin label of size 0 reads back in Magic as "Invalid text magnification 0") |
| `lib/rowcheck.tcl` | the tap policy on placed rows, and the tightness row behind `reports/tap_pitch.md` |
| `lib/route.tcl`, `platform/` | the routed structures through OpenROAD-flow-scripts on the project's own platform (the flow and the floorplan, the same for every structure) |
| `lib/struct.tcl`, `lib/netcap.tcl` | the one sign-off of every routed structure, and the block netlist that keeps every capacitance |
| `lib/ring.tcl`, `lib/chain.tcl` | what each structure is: its netlist, SDC, the check that the routed netlist holds it, and its figure predicted from Liberty and simulated |
| `requirements.txt` | the PyPI packages the project imports (`make venv`) |
| `views/` | committed views, regenerated and compared by CI: `iffy.lef`, `iffy__tt_027C_1v80.lib`, `iffy__ss_125C_1v60.lib`, `iffy.v` |
| `reports/` | short committed reports (tap pitch margin; the flip-flop beside the kit's; characterization's cost) |
| `tests/NN_*.tcl` | the tests, cheap to expensive (`tests/structure.tcl` and `tests/flops_worst.tcl` hold checks two stages or a copy of `lib/` share); `tests/cases/` inputs the project writes (the spec, planted faults, vectors, cells as a broken build leaves them); `tests/fixtures/` files taken from elsewhere (planted faults as patches applied to copies of the project, a design that reads the Verilog model) |
| `tests/cases/readme_figures.tcl` | every figure this README states in a unit of time, capacitance, power, energy or current (its gates table aside), with its source: the library's as the command that measures it wrote it (the committed Liberty, `reports/flops.md`, each remade and compared by CI), a setting as the code or spec holds it, or a study or earlier drawing, said so in its sentence; `tests/17_readme.tcl` holds the README to it |
| `UNMET.md` | the one list of what is not met or built yet (`tests/15_spec.tcl` holds its cell, structure, fault and phase-2 rows to the mission) |

Generated files go to `build/` (ignored): `.mag`, GDS, per-cell LEF, run folders (`build/run/<job>`,
one per job, so parallel jobs never share one).

## How the checks work

- **DRC** always runs `drc(fast)` and `drc(full)` (drc check, drc catchup, drc count total) and
  reports both; a cell is checked between two tap cells, since a lone cell rightly fails nwell.4,
  LU.2 and LU.3 in the full style. licon.16 cannot fire in Magic's tech file (its layer is grown
  from every tap, contacted or not), so an uncontacted tap is caught through nwell.4 and LU.3; a
  planted fault proves it. The kit's KLayout deck (`sky130A_mr.drc`, feol, beol and offgrid on)
  checks the same assemblies from GDS, implants included. The totals `drc` prints are Magic's
  `drc count total` (error tiles, every rule's areas merged); the per-rule lines under them count
  the boxes `drc listall why` gives, which overlap, and say so.
- **Abutment array**: four rows sharing rails, two of the N kind and two of the FS kind, built
  together so that they break at common corners. At each corner every row sets a chosen cell on
  its left and on its right, so that over the corners every ordered pair of cells, in every
  orientation a placer may give them in a row of its kind, stands side by side in each row and
  diagonal both ways across every shared rail, taps included; the cells facing each other across
  the rail at a corner always differ, so a cell diagonal to its own kind has other cells beside it.
  Between corners each row is padded with fill to a common width, a pad's fill becoming a tap
  wherever the next cell would pass the derived pitch; every row starts and ends with a tap. The
  orientations come from the template's LEF symmetry (`lef_symmetry`, X: flipped rows, no
  mirroring in x). Its GDS, for the
  kit's deck, is written without Magic's hierarchical processing, which adds shapes where
  subcells' generated layers meet and so mends what the flow's merge (each cell's own GDS placed
  as it is) leaves open: the routed chain showed two conb_1 side by side with their poly contacts'
  NPC 0.26 um apart (npc.2, 0.27 um), which the array as Magic wrote it passed. The same array
  with every cell also mirrored in x fails the deck (inv_2's and buf_2's input contacts' NPC meet a
  neighbour's, npc.2), and a test holds the LEF to forbidding mirroring exactly while it does.
- **Taps diagonal across a rail**: the tap cell's implants are the inverse of a logic cell's
  (PSDM round its P-tap, NSDM round its N-tap) but for a band 0.38 um deep at each rail
  (`tap_rail_band`, the implants' width in the kit's deck), which carries the logic cells' own
  implant there (NSDM at VGND, PSDM at VPWR). Every cell so meets a shared rail on one implant:
  without the band, two taps diagonal across a rail (as a placer's tap policy, or one tap moved a
  site, sets them) meet implant corner to corner and fail the deck's nsdm/psdm spacing and width,
  as the kit's own tap cell, with its band, does not. Two rows sharing each kind of rail with taps
  so placed, and the array, run through the deck; the tap with no band fails both, and with its
  band one grid step short of 0.38 um it fails the width where the band stands alone.
- **LVS** extracts with every coupling capacitance (`ext2spice cthresh 0`) and compares with the
  hand-written schematic in Netgen (the kit's setup plus `ignore class c`: parasitic capacitors are
  wiring, not schematic devices; and W and L held to the template's 5e-5, where the kit's 1% would
  let a finger one 5 nm grid step off pass). Netgen exits 0 on every outcome, so the verdict is read
  from its report: a unique match with no property or pin errors; a setup it could not read is a
  tool failure. Netgen pairs top-level pins by name, so `lvs` also holds the port order, which
  anything that wires a subcircuit by position reads: the library's (`catalog::ports`: a cell's
  inputs and outputs as the catalog lists them, then VGND VNB VPB VPWR; a tap's or fill's VGND
  VPWR) is the schematic's .subckt line, the Verilog module's signals, and the extraction's ports
  with its signals in that order (Magic numbers the rails, drawn first, before them); a port out
  of it fails `lvs` whatever Netgen says. Taps and fill, which have no devices, are
  checked for the supplies: a row [tap inv_2] (and [tap fill_1 inv_2]) labelled only on the tap's
  rails must extract with inv_2's VPB on VPWR and VNB on VGND.
- **Tap pitch**: the template derives the largest tap pitch in sites from the 15.0 um LU limit and
  the tap's contact column; `lib/rowcheck.tcl` checks every placed row against it (and the row-end
  limit). `reports/tap_pitch.md` records that a row at exactly the pitch passes full DRC, that one
  site more fires LU.2/LU.3, and the smallest excess that does (bisection, bounded by count).
- **Characterization** drives each logic cell's extracted netlist in one ngspice session per corner
  (one thread) over a slew x load grid: delays at 50%, transitions 20-80%, internal energy, input
  capacitance, leakage. Inputs are driven not by linear ramps but by the real edge of a chain of
  our own inv_2 (captured in the same session), stretched to each slew index. **Pin capacitance is
  defined by delay matching**: for each input pin and each edge of it (`rise_capacitance`: the pin
  rising; `fall_capacitance`: falling), the pin is driven by a real gate, our extracted inv_2 (its
  input given the grid's fastest edge), with extra capacitance on the gate's output found so that the
  pin's edge has the library's reference slew, 0.15 ns 20-80%, and the gate's delay (its input's 50%
  to the pin's 50%) is measured; the pin's capacitance is the lumped capacitor which, put in the
  pin's place on the same gate with the same extra capacitance, gives the same delay. `capacitance`
  is the mean of the two edges. The cell's other inputs hold a state in which the pin moves an
  output, every output carries the nominal load (0.008 pF); a flip-flop's pins are measured in the
  state each one's edge meets its arc or constraint in (below). One procedure does it for every kind
  of cell (`char::pin_caps`): the gate's load by a search that ends with two runs no more than 2 ps
  either side of the slew (delay and load read between them), then the capacitor by secant on a
  circuit of the gate alone, started at the pin's charge up to its 50% point over VDD/2 and closed
  once a step moves it by no more than 0.1%, within 12 and 8 runs (both edges of a pin at once), an
  error past either. The charge up to the 50% point (the definition before) is one-sided, blind to
  what the pin does to its driver after that point; at 0.15 ns on inv_2 it comes within 0.6%
  of the delay-matched figure on every pin. (With linear ramps and whole-swing pin charge the ring
  prediction missed ngspice by 5.4% at ss.) CI re-characterizes tt and ss and holds
  every committed figure within 1% (or 0.5 ps for times, 1e-5 pJ for energies, which cross zero);
  OpenSTA and yosys-abc must read each file with no warning or error (one ABC line speaks of the
  library's gate set, not the file: that it holds no two-input AND, NAND, OR or NOR, accepted
  exactly while the file holds none, a problem once it holds one); the Verilog model's specify
  delays come from the tt Liberty (at ss, a model generated from the ss Liberty), and each figure
  of every specify block, every cell, arc and edge (delays, the clear's per clock state, setup and
  hold, recovery and removal, pulse widths), is read back against its Liberty table at the point
  the model's header states, which must be the nominal, as written (three decimals), every table
  met by a line and every line read (`tests/60_liberty.tcl`, `specify_problems`); one vector file
  drives both Icarus on the model and ngspice on the extracted netlists at tt and ss, each output
  sampled at 0.75 and 1.35 times its arc's table delay and when settled, so a model whose delays are
  off by a factor outside that window disagrees.
- **The tie** (`conb_1`, `lib/tie.tcl`, `tests/62_tie.tcl`). Each output is driven through a
  diode-connected device's node (N1 holds n1 at VGND and gates P2, which pulls HI to VPWR; P1
  holds p1 at VPWR and gates N2, which pulls LO to VGND), so no output feeds a gate and the cell
  has one DC state whatever loads it: a cross-coupled pair, one site narrower, woke up with HI
  low and LO high through a 1 us supply ramp with 100 Mohm from each output to the other rail
  (18 nA at tt). Its Liberty cell has its
  area, one leakage state (no `when`) and the mean, outputs with function "1" / "0" and the
  grid's max_capacitance and max_transition, no timing; its Verilog model assigns the Liberty's
  constants and runs beside the logic cells on the vectors. Its leakage is 0: no device holds a
  voltage across a channel or junction, and the operating point returns its own round-off
  (of either sign, up to 5.6e-17 A), so a supply current under 1 fA
  (`::iffy::char::leak_resolution`) is written as 0; the bench holds it to its own deck's
  simulation. In place of the logic comparison (the mission's "stated DC or transient test"), on
  its extraction with parasitics at tt and ss: the supply ramps from 0 V (every node at 0 V) over
  10 ps, 1 ns and 1 us with the load grid's first and last capacitance on both outputs, and 10 ns
  after each ramp every output must sit within 1% of VDD of its rail; at the operating point, HI
  sourcing and LO sinking 1 uA each, likewise. Each figure is a spec row with its reason.
- **Flip-flop characterization** (`lib/char_seq.tcl`), in the same session per corner, which for
  this runs ngspice in pipe mode: each constraint run is chosen from the runs before it
  (`kit::spice_open`, `spice_do`; everything sent is kept as a batch deck beside the log). Every
  measured input edge has the shape our inv_2 makes at that slew: the session first takes the
  edge of the logic cells' chain stage under a load fitted to each slew of the grid (constraints see an edge's shape: on the earlier dfrtp_1, D on a transmission gate, setup of D
  rising at 0.15 ns read 24 ps on the logic cells' stretched edge, 11 ps on a linear ramp, 21.7 ps
  on a gate's edge of that slew, 21.9 ps on the bench; the cell as drawn reads 60.7 ps at
  (0.15, 0.15) in the tt Liberty),
  each run only as long as its slew needs. The edges that only set the flop's state take the
  fastest slew and sit just before the measured ones (in the constraint runs straight ramps: a
  19-point edge costs ngspice as many steps as a measured one, since it cuts its step at every
  PWL point; in the tables' runs the measured shape, since the state they leave in the flop's
  floating nodes moves the next clock edge's energy by 1%); a clock pulse loads the old level
  before every setup and hold (the master keeper's inner node keeps what the last clock edge
  left it: on the earlier dfrtp_1, after the clear alone setup of D rising read 2.6 ps less). CLK->Q (rising_edge;
  cell_rise/fall and transitions over CLK slew x Q load, the logic cells' 9 x 9 grid); the clear
  from RESET_B twice, with CLK low and with CLK high (`when "!CLK"` / `when "CLK"`: the path the clear takes to Q depends on the clock: on the earlier dfrtp_1, through the slave's
  keeper or through the open slave gate, 0.42 against 0.32 ns at tt; the cell as drawn clears
  through the slave NAND in both states, 0.203 ns against 0.202 ns at the nominal point at tt, and
  keeps an arc per state so that a drawing whose states part is timed as it is; STA times the
  worse, the model and the bench the one that holds); internal energies (a CLK->Q table holds the supply energy less 1/2 C V^2 less the
  clock's own energy for that edge, which CLK's internal_power carries: the energy of a clock
  edge when Q holds, mean of Q low and high); setup and hold of D (rise and fall), recovery and
  removal of RESET_B over CLK slew x the constrained pin's slew (5 x 5 over 0.01, 0.04, 0.15,
  0.55 and 1.5 ns: a constraint bends hard at fast slews: on the earlier dfrtp_1 the kit's 3 x 3 read 9-15 ps off
  between its indices on the bench); minimum pulse widths of CLK high and low and RESET_B low
  over the same slews; pin capacitances by delay matching at 0.15 ns as every cell's, each pin in
  the state its edge meets its arc or constraint in (D with CLK low, CLK with Q holding, RESET_B
  clearing Q = 1 and releasing it), driven by a gate and not a stretched edge (on the earlier dfrtp_1, D's charge through the master's transmission gate took 2.6% more from
  the stretched edge than from a gate's); leakage in all 12 states of CLK, D, RESET_B and
  Q, set by the pins themselves and held 60 us (the stacks' inner nodes move by leakage alone: on the earlier dfrtp_1, after 5 ns the supply drew
  up to 25 times its DC current), averaged over the last tenth and
  required equal to the tenth before, at the leakage gmin and again at a thousandth of it (the holds
  cost about 2 s a corner, so a DC operating point would save nothing worth its nodesets). The tables' runs take 5 ps as their maximum
  step: on the earlier dfrtp_1, against the same runs at 1 ps every delay, transition and internal
  energy lay within the regeneration limit (10 ps left 30 past it, fast transitions and energies that are small
  differences of large supply charges); each window lasts the input edge's span, 0.5 ns and
  60 ns/pF of load (at 25 Q had settled, but the tail's energy cut took the bench past its
  tolerance at ss), and is checked to end with Q settled (the clear's also to open with Q
  settled). One criterion for every constraint, the kit's (`violation_delay_degrade_pct 10`,
  `::iffy::char::seq::degrade`): an offset passes when Q ends where a generous offset leaves it
  and crosses 50% no more than 10% later, measured from the clock edge (removal: Q, which must
  hold, moves less than 10% of VDD). Each point is found by a search (`::iffy::char::seq::
  search`) that starts from its neighbours' results (the parallelogram of the three before it;
  in a table's first column the point above moved by CLK->Q's growth with the clock's slew, by
  the factor the rows above show) and closes on the criterion from a smooth reading of each run,
  the logarithm of Q's pushout over the allowed one (near the boundary about straight in the
  offset), by parabola, secant or regula falsi, each next run placed a margin past the estimate
  so that the following one closes the point. A result counts only when sound: a passing run at
  the value and a failing one no more than the 1 ps resolution below it were both simulated,
  every run above it passed and every one below failed, in fewer runs than the bound (25, a
  spec row: the worst start, at one end of the widest bracket with no pushout read, takes 24);
  anything else is an error, never a value. A table's point costs about 4 runs with the row's
  generous run (2 to 10), a pulse width 7 to 10 (its pushout reads only within a few ps of the
  boundary), where a bisection on pass and fail alone costs 10 or 11. Each flop input is
  driven through `max(min(a, h), l)` of three sources, so a pulse narrower than its own two edges
  is the runt a gate would make of it (a high pulse is a rising edge and a falling one, their
  minimum). The searches' runs let ngspice's step control follow the edges (`reltol 3e-4`,
  `chgtol 1e-17`, 50 ps maximum step; on the earlier dfrtp_1, at 1e-16 a slow point of hold moved 4 ps, at 1e-17
  by 0.1 ps). Characterization, the vectors and the benches read each cell's extraction in one fixed
  element order (`lvs::canonical`): Magic writes it in an order that changes from run to run.
  Each session says what it is doing as it goes (cell, kind, points done of total, seconds; both
  corners' lines pass through `char::corners`) and leaves its cost beside its Liberty: transients
  and points per kind, ngspice's CPU seconds and the wall clock (`build/lib/<library>.cost`).
- **Characterization cost** (`tclsh iffy.tcl report cost`, `reports/char_cost.md`): per cell,
  corner and kind the transients, points, transients per point and seconds of the last `char` of
  each CI corner, and the full core's nine flip-flops projected at those rates (their asynchronous
  pins adding their arcs, constraints, widths, states and capacitance). CI writes it again from
  its own characterization and holds every count to the committed file, and the transients
  accounted to the ones ngspice's own log of the session shows it ran; the seconds are shown, not
  compared.
- **Flip-flop views** (`tests/70_seq_views.tcl`): each flip-flop's Verilog model is generated
  from its Liberty: the behaviour from the `ff` group (clear wins over the clock, the rising edge
  of `clocked_on` loads `next_state`), CLK->Q and RESET_B->Q specify delays at the nominal point,
  `$setuphold`, `$recrem` and `$width` limits read at the nominal slew, and a notifier that makes
  the state X (Icarus runs no timing checks; Verilator, which takes neither checks nor notifier,
  lints the behaviour clean). Every specify block of the model, the logic cells' too, sits under
  `ifndef VERILATOR, and the committed file as one lints with no warning (`verilator --lint-only`,
  exit 0) beside a design that instantiates cells of it by name (a fixture design, and one
  written from the catalog with every cell that has signals); a copy with one logic cell's guard
  taken off fails it (SPECIFYIGN). `tests/cases/liberty/seq_vectors.txt` drives Icarus and ngspice at
  tt and ss (clock edges loading both ways, reset asserted and released between edges and held
  across one), sampled around the delay of the arc the `ff` group says switched, its rows held to
  the Liberty's constraints; a model ignoring the reset, one on the falling edge and one from a
  Liberty without `clear` must each disagree. OpenSTA's setup and hold on a flop-to-flop path
  must equal the tables at the slews it reports; yosys `dfflibmap` must map an asynchronously
  reset flop onto the cell. The mission's planted fault, D and RESET_B swapped on a copy of
  dfrtp_1 (the two pin labels exchanged), must fail LVS and disagree with the model on the
  vectors at tt and ss.
- **XOR**: diff, poly, li1 and met1 of every cell against every same-size cell of
  sky130_fd_sc_hd (kit) and sky130_fd_sc_hs (the flow's platform), in four orientations; none may
  be equal. The mission asks for equality on diffusion, poly and first metal, and li1 or met1 may
  be read as the first metal, so a kit cell is equal to ours when the XOR is empty on any three of
  the four layers (a change on one layer alone hides no copy), or on diffusion and poly where they
  draw transistors (the kit's devices, whatever the metal). A kit cell changed on two layers of
  which one is diffusion or poly, a tap or fill changed on both metals, or a copy whose shapes
  are moved inside its boundary, is beyond this check.
  Each of our cells is printed with the most layers any kit cell shares with it: none for the
  logic cells and the flop, diffusion and poly (both empty) for the tap and the fill, whose rails
  differ from the kit's. Planted: hs inv_2, hs buf_2 mirrored and hd inv_2 copied whole; hs inv_2
  with one square added on li1, on met1, on diffusion, on poly and on both metals; hs
  tapvpwrvgnd_1 with one square on li1 and on met1: each is equal. Our cells are one row of
  3.33 um, so no hd cell (2.72 um) is ever the same size; the comparison counts are printed and a
  cell compared with nothing does not pass.
- **The routed structures** (`struct ro`, `struct chain`) are placed and routed by OpenROAD from a
  structural netlist on `platform/` (the flow's sky130hs tech LEF copied into the run folder with
  our site), taps at the derived pitch, fill in every gap, OR_SEED fixed, every net kept as written
  (no buffer, no resizing). Rows are one tap pitch and a margin long, longer where the block is
  big enough to be square, the logic filling at most a quarter of the sites. One sign-off
  (`lib/struct.tcl`) takes every structure; they differ only in their netlist and their figure
  (`lib/ring.tcl`, `lib/chain.tcl`): the routed netlist holds the structure intact (traced), every
  row passes the tap-pitch check, Magic DRC fast and full 0 on the flattened block, the kit's
  KLayout deck 0, Netgen LVS of the Magic extraction against the flow's netlist, and the figure
  predicted from the Liberty tables (with the extracted wire loads) against ngspice on the
  extraction within 5% at tt and ss (`struct::figure_ok`), and the target beyond it, 2% (a line of
  its own, `target:`, met or missed; `UNMET.md` keeps a structure's row while missed). The netlist behind LVS, the prediction
  and ngspice keeps every capacitance: Magic's hierarchical netlist drops the parasitics of
  device-less subcells (the router's vias, the taps) and the neighbours' effect on unrouted cell
  nodes (the ring's nets lost 10-18%), so its top-level capacitors are taken from a flat
  extraction of the same GDS less the cells' own, each cell staying as characterization extracted
  it (`lib/netcap.tcl`); every net's total is held within 1% of a separate flat extraction. The
  route prints one line per flow stage as it goes, the sign-off one line per check and the time
  of each step, and a line of the library's cells the block holds (`struct::cells_used`: a cell
  with signals as its final netlist instantiates it, a tap or fill as its DEF places it). The
  mission asks for one routed block that uses every cell; neither structure does (the ring has no
  dfrtp_1 or conb_1, the chain no inv_2), so `UNMET.md` holds that row, naming what each block
  lacks, and `tests/85_chain.tcl` holds the row to the blocks' final layouts
  (`struct::every_cell_problems`: the row while no block holds every cell, exact, and gone once one
  does).
- **The ring** (`struct ro`): N stages of an inverting cell in a loop and a buf_2 on its output;
  the period, an edge twice round the loop with the slews carried round until they settle.
- **The chain** (`struct chain`) is how the mission's "64-stage dfrtp shift chain for clock-to-Q"
  is realised: each stage's Q clocks the next stage, every D is held high by its own conb_1, and
  one reset_b net clears every stage; the last Q leaves through buf_2. After reset, one rising
  edge at clk ripples through all the stages and reaches out the sum of 64 clock-to-Q delays
  (plus wire and the buffer) later, so a single edge and an ordinary scope measure clock-to-Q on
  silicon, with no fast clock, no data pattern and no on-chip timer; asserting reset_b brings
  every Q low again for the next edge. (A shift register clocked in common would put one
  clock-to-Q between two clock edges, a time only a tester's clock sweep resolves.) Its SDC
  states no clock (each stage is clocked by the one before it) and what the structure is: the
  edge at clk and reset_b (0.15 ns) and the load on out (0.010 pF), which the prediction and the
  simulation use too. The figure is the chain delay, clk 50% to out 50%: predicted stage by stage
  from the clock-to-Q tables (each Q's load its wire and the next clock pin, its transition the
  next stage's clock slew) and the buffer's, against ngspice on the extraction (reset low, then
  released; one linear clk ramp of the stated transition; 15 ps step: on the chain of the earlier dfrtp_1, against 2 ps, +0.37% at tt, +0.15% at ss). The RESET_B-to-last-Q
  delay (the clear arc with the clock high) is printed beside it, predicted and simulated.
- **Leakage is the circuit's, not the solver's.** ngspice puts a conductance gmin (1e-12 S by
  default, for convergence) across every pn junction; at 1.8 V it passes 1.8 pA through each
  reverse-biased junction, more than inv_2's own leakage with A low (0.33 pA at tt), which it read
  as 7.07 pW, 11.9 times the circuit's 0.593 pW. Every leakage run, in characterization and in both
  benches, sets gmin to the template's 1e-21 S (`::iffy::tpl::leak_gmin`) and runs again at a
  thousandth of it; a figure that moves by more than 1% there (`::iffy::tpl::gmin_unmoved`; the
  benches down to their 1 fW floor, under which the tie's round-off lies) is an error, never a
  figure. Each tool checks its own figures so, and a tool run at the default gmin refuses them
  instead of agreeing with another that shares its error: inv_2's operating points at 1e-12 and
  1e-15 S in characterization's own lines (A low still moves 1.1% from 1e-15 to 1e-18), the bench's
  static copies at 1e-12 S, and a file holding inv_2's A-low leakage at the default gmin, which
  fails the bench in that entry alone. `reports/flops.md` takes the kit's flops' leakage through
  the same flip-flop bench.
- **The bench** (`lib/bench.tcl`, `tests/65_bench.tcl`) holds every committed Liberty entry type
  that a circuit gives (a cell's `area` is its layout's: `liberty::area_problems` holds it, at
  each CI corner, to its macro's SIZE in the LEF, width x height to the file's four decimals; each
  signal pin's `related_power_pin` and `related_ground_pin` are its transistors':
  `liberty::supply_problems` holds each, at each CI corner, to a pg_pin of its kind (primary_power,
  primary_ground) and to the rail the pin's pull-up pfets and pull-down nfets reach in the
  extraction, through the channels from the pin, or for an input from the stages its gates drive)
  against a simulation that shares nothing with characterization but the sign-off extraction: its
  own deck (the kit's `.lib ... sky130.lib.spice <section>`, `.meas` statements), each cell's pin
  driven by a real gate (a PWL source into two of our extracted inv_2, the same extra capacitance
  on each stage's net for slow edges, so the last stage is fed as slow an edge as it makes: a
  chain's shape, where a gate overloaded from a fast input makes another), the slew that arrives
  at the pin measured there, a known capacitor as load, a supply per DUT. Per arc 20 grid points
  off the table's indices (5 drives x 4 loads) and 4 near the pin-capacitance condition
  (0.15 ns, 0.008 pF), both edges. The grid reaches the tables' outer region, where a placer or
  STA may take a pin up to max_capacitance and max_transition: every arc and edge at a load in the
  last interval (0.064 to 0.12 pF) and at a slew past 0.55 ns, and past 0.9 ns rising, at tt
  and ss (the two slow drives load inv_2 beyond its own max_capacitance, standing in for the
  weaker gate such a slow net has; `tests/65_bench.tcl` asserts the reach and prints it). Planted:
  each table's last load column written with the figures of the column before it fails in that
  entry, at tt and ss. The last slew row is held less: a rising input passes 0.9 ns at both
  corners, a falling one at ss alone (one capacitor slows both edges of the chain, the fall less,
  and more would take the rise past the table's end at ss), and there the row weighs little; a
  last row written with the row before it can pass (buf_2's fall from a falling input does at
  both corners). Every figure read from the committed file at the measured slew
  and load by the bench's own bilinear interpolation (a tie has no arc: its one static state
  alone). The pins' capacitances come from a deck of their own per corner, the library's definition
  done with the bench's own driver and search (`bench::cap_deck`): per input and edge the cell
  driven by the chain, and in a second circuit the chain alone with a lumped capacitor; a control
  block runs 4 times for the chains' extra capacitance (two starts, then secant on the slew at the
  pin), reads delay and load at 0.15 ns through the last two, then 3 times for the capacitor (none,
  a step along the delay's growth with the load, a secant step) and takes the secant estimate; a
  search whose last slew run lies more than 2 ps off or whose last step moved the capacitor by more
  than 0.1% is an error (1 ps maximum step on the lumped circuit, which no switching cell forces
  small: at 5 ps dfrtp_1's CLK rise read 0.4% low). Checked: cell_rise/fall,
  rise/fall_transition, rise/fall_power, rise/fall and mean pin capacitance, leakage per state and
  its mean, timing_sense, and the function in every input state (the bench's own evaluator). One
  verdict, `::iffy::bench::ok sim lib kind`, with one tolerance per kind and its reason; delays
  at the mission's max(5%, 2 ps). Planted into copies, every figure x2 and x0.5, the four
  rise/fall swaps, a swapped timing sense, a wrong function and two minimums written for
  maximums must each fail it, in the entry planted. Both corners simulate side by side (six
  ngspice processes: each corner's arcs and static copies, the static copies at the smaller
  leakage gmin, the capacitance deck) in about 60 s on 2 cores.
- **The flip-flop bench** (`lib/bench_seq.tcl`, `tests/75_seq_bench.tcl`) does for flops what the bench
  does for logic cells, sharing nothing with `lib/char_seq.tcl` but the criterion (`::iffy::char::seq::
  degrade`, 10% pushout) and its resolution (`::iffy::char::seq::resolution`). One ngspice process per flop
  and corner runs one circuit (the extracted flop, every input given the edge of two of our inv_2 with extra
  capacitance on the last net through an ideal buffer, a 0 V ammeter into the pin, a load on Q, its own
  supply; the buffer because a table holds what a waveform at the pin does, while a gate on the pin is
  also kicked back by it: on the earlier dfrtp_1, D driven straight by the gate moved setup by 4.5 ps at 0.04 ns, by the
  driver's strength, which no table holds for every driver) under a control
  block of its own: calibration runs (the drive for a wanted slew read off sampled drives), arc runs (reset
  released, Q loaded high and low, clock edges that leave Q as it is, D moved while CLK is low, the clear
  at CLK low and high) at 9 off-grid and 6 grid drive/load points (off the grid each input's chain is
  loaded at every stage, as the logic bench's, and four points reach the tables' outer region: Q in
  the last load interval, CLK past 0.9 ns and RESET_B past 0.55 ns; planted, each of Q's tables'
  last load column fails, at tt and ss; the last slew row is held as little as the logic bench
  holds it), a search per constraint and pulse width
  at a grid point (0.15, 0.15), the library's nominal slew, and off the grid at (0.02, 0.02), where a
  constraint bends most (false position on the logarithm of the measured pushout, halving where
  none, to the resolution; constrained slews kept at or under 0.3 ns, where the pushout is steep), and one run through
  the twelve states, each held until its supply current has settled (its last quarter within 0.5% of
  the one before, the spec's leak_settled_pct, as characterization's tenths are; 1 ms: the stacked nodes drift by
  leakage only, and the kit's hd dfrtp_1, which leaks 18 pW at tt, still drifts 1.2% after 120 us),
  at the leakage gmin and again at a thousandth of it. The pins' capacitances come from the logic bench's capacitance deck
  (`bench::cap_deck`), one process per flop and corner in the bench's own batch: per input and edge a flop, its pin driven
  straight by the chain (no buffer: what the pin does to its driver is the figure), its other pins
  set by ramps into the state characterization measures it in, Q at 0.008 pF (the arc runs' charge
  up to each pin's 50% point feeds `reports/flops.md` alone). Every figure is read from the committed file at the measured slews and load by the
  bench's own interpolation and held to `::iffy::bench::ok` (constraints and pulse widths as delays:
  5% or 2 ps); the ff group and Q's function against what the flop did at every event, the timing
  types and senses against the clock edge that moved Q and the level the clear forced. Planted into
  copies: every entry type x2 and x0.5, the rise/fall swaps, setup written as hold, the clear's delay
  halved, minimums for maximums (leakage, a table's smallest column or row everywhere), and a constraint
  moved to x1.051/x0.949 or +-2.1 ps of the bench's figure (fails) and x1.049/x0.951 or +-1.9 ps
  (passes); each must fail only in the entry planted, in rows the committed file passes. Both corners
  run side by side, with the drive check's and the capacitance decks' processes in the same batch (one
  extraction serves them all and `reports/flops.md`). The drive check holds
  the tables also for real gates on the pin: at
  (0.15, 0.15) and Q at 0.008 pF, setup and hold of D (both edges) searched again with D driven
  straight by a gate, no buffer, `drive_factor` (the spec's 4) times stronger than the bench's inv_2
  (four of them in parallel) and as many times weaker (a one-finger inverter of the kit's devices, nfet
  0.42/0.15, pfet 0.56/0.15), D's capacitance calibrated to 0.15 ns at the pin in each search's own
  state; each figure read from the committed table at its measured slews and held to the same
  `::iffy::bench::ok`. One ngspice process per gate and corner, about 95 transients a corner beside
  the bench's own; planted: each of the eight figures in turn fed a table just past the limit fails
  alone, just inside passes, and one through the whole check on a copy of the file.
- **The flip-flops beside the kit** (`tclsh iffy.tcl report flops`, `reports/flops.md`): a comparison,
  not a gate. sky130_fd_sc_hd__dfrtp_1 (the kit's GDS) and sky130_fd_sc_hs__dfrtp_1 (the flow's hs GDS)
  are read in Magic with the kit's magicrc, extracted as our cells are and run on the flip-flop bench
  beside dfrtp_1 at tt and ss, at CLK slew 0.15 ns, Q load 0.008 pF and constrained slews 0.15 ns. CI
  regenerates it and holds the committed figures to the fresh ones within 2% (or 1 ps, 0.5 fJ, 0.2 pW,
  0.02 fF, 0.5 points of a %: `::iffy::report::flops::regen_rel` and `regen_floor`, pinned to the
  spec's flops_report_regen, and stated in the report from them; each cell's leakage x1.021 and x0.979 at either corner fails, x1.019
  and x0.981 passes, and hd's at ngspice's default gmin, 0.063 nW at tt, fails). The targets, each at tt and ss, are stated there with their verdicts:
  CLK->Q at most 0.85 x hd's (rise and fall), at most 21 sites (0.95 x hs dfrtp_1's 23), D's
  capacitance at most 1.2 x hd's and within 10% of itself with CLK high and low and across the
  bench's slews (0.04, 0.15, 0.3 ns), hold of D (both edges) at most 0 ps, the register's overhead
  (setup plus CLK->Q of the same edge, the worse edge) at most hs's, and RESET_B->Q at most 1.2 x
  hd's; `UNMET.md` holds a target's row (`::iffy::report::flops::unmet_rows`) exactly while the
  report finds it missed. Each judged worst is tested on figures given directly
  (`tests/flops_worst.tcl`, no simulation), unequal and with the worst in every place in turn: the
  overhead with the rise edge the worse and then the fall edge, D's spread with each run the
  largest and the smallest of its edge and each edge the wider, each target's worst at each corner
  and row (its stated value and where, and its verdict just past and inside the limit); the
  overhead taken from the better edge, or a worst read at the last corner alone, fails.
- **Planted faults**, each on a copy: a li1 spacing cut in inv_2 (DRC), inv_2's only input contact
  removed (LVS), buf_2's inner node cut (LVS), dfrtp_1's D and RESET_B swapped (LVS, and the
  vectors against the model), conb_1's HI and LO labels swapped (LVS, and the tie's DC and
  ramp test at tt and ss), the clear dropped from the Liberty's ff group (the vectors), a LEF
  pin moved off its shape (LEF check), a
  Liberty delay halved (the bench), an uncontacted tap (full DRC: nwell.4 and LU.3), the taps
  taken out of the routed ring and of the routed chain (fast DRC stays 0, full reports nwell.4 and
  LU.2/LU.3, the extraction invents bulk nodes, Netgen fails; the counts with and without taps are
  printed), one tap moved one site past the pitch in each (row check), and one chain stage's D and
  RESET_B swapped in a copy of the routed netlist (LVS and the chain's trace).

## Gates

Every limit lives in one place in the code, `tests/cases/spec.tcl` states it with its source, and
`tests/15_spec.tcl` holds the two together (so loosening a limit fails CI); every gate has a case
just past its limit on each side, which must fail, and one just inside, which must pass:

| gate | limit (source) | just past (fails) / just inside (passes) |
|---|---|---|
| Liberty regeneration | 1% or 0.5 ps (mission); 1e-5 pJ for energies | each kind (delay, transition, energy, capacitance, leakage; the flop's clock-to-Q, setup, removal, pulse width, clock energy and leakage) x1.011 and x0.989 / x1.009 and x0.991, at tt and ss; +-0.51 ps / +-0.49 ps on a time where 1% is under the floor (a delay, a transition, a constraint near zero), and the same at the energy floor; the x1.011 cases pass at 2% |
| the bench | delays max(5%, 2 ps) (mission); one row per other kind | x1.051 and x0.949 / x1.049 and x0.951 on real bench figures, +-2.1 ps / +-1.9 ps where the floor binds, and the same pattern for every kind; planted copies x2, x0.5, rise/fall swaps, swapped sense, wrong function, minimums for maximums, each table's last load column written with the figures of the one before, tt and ss (the last slew row is held less: the bench) |
| structure prediction | 5% (mission) | predicted x1.051 and x0.949 / x1.049 and x0.951 of the simulated ring period and chain delay, tt and ss |
| structure target | 2% (spec), a target: the sign-off says met or missed, `UNMET.md` holds a structure's row exactly while missed, with the errors measured | predicted x1.021 and x0.979 miss / x1.019 and x0.981 meet; a row present for a target met, absent for one missed, or stating errors more than 0.1% off the sign-off's, fails |
| block capacitance | 1% per net (spec) | one net 2% and 1.1% low, 1.1% high / 0.9% low and high; Magic's hierarchical netlist fails |
| Magic DRC and the kit's deck | li.1 and li.3, 0.17 um (kit) | li1 0.165 um wide and 0.165 um apart / 0.17 um, in Magic fast and full and the deck |
| LVS | W and L to 5e-5 (spec); the library's port order | one finger 5 nm wider, and narrower; buf_2's A and X swapped; dfrtp_1's D and RESET_B swapped (also on the vectors); two ports exchanged in the .subckt line alone (dfrtp_1's D and RESET_B, buf_2's A and X: Netgen matches, `lvs` exits 1); an extraction with its signals reordered, and with a port missing / the cell as drawn; the one-step W passes at the kit's 1% |
| input pins | every input pin of a cell with transistors on transistor gates only, in its extraction (`lvs::input_terminals`; `lvs` fails naming the cell, the pin and the device terminals): a pin is then a capacitance its Liberty can hold for any driver, where one on a drain or source (a transmission gate's input) is a load that moves with the cell's state and drives back into its driver (the library's rule) | dfrtp_1's earlier schematic, D on a transmission gate's source/drain (D alone named, not CLK or RESET_B); a NAND with one drain on B (B alone), a source or a bulk on A; inv_2 with A on an extra nfet's source (`lvs` exits 1); a netlist with no transistor, an input not among the pins or on no device (a failed check, never an empty pass) / the NAND with both inputs on gates and their parasitic capacitors |
| flip-flop targets | CLK->Q 0.85 x hd, 21 sites, D capacitance 1.2 x hd and 10% spread, hold 0 ps, overhead 1.0 x hs, RESET_B->Q 1.2 x hd (spec), each a target: its verdict in `reports/flops.md`, its row in `UNMET.md` exactly while missed | each target's figure at each corner and row in turn just past its limit (x1.001 of a ratio, +0.01 points of spread, +0.1 ps of hold, one site) misses that target alone, the kit's figures differing by corner and row; that figure the worst but met is the one stated, with its corner and row; the overhead's worse edge and D's spread on unequal edges and runs, each order; the report's code with the better edge, and with the last corner alone, fails / just inside meets every target |
| flip-flop drive check | a gate 4 x inv_2 stronger and weaker straight on D (spec), setup and hold both edges at (0.15, 0.15) held to the bench's max(5%, 2 ps) | each of the eight figures (gate x constraint), tt and ss, against a table reading x1.051 / x0.949 or +-2.1 ps where the floor binds: it fails alone / x1.049 / x0.951, +-1.9 ps: all pass; through the check on a copy of the file, the same for one figure the file passes; a gate not simulated fails its rows |
| flip-flop constraints | 10% pushout (the kit's), 1 ps resolution and a search bound of 25 runs (spec), at least 3 x 3 (the kit's) | the spec test pins each; a search needing N runs passes under a bound of N + 1 and fails under N; a start at one end of the widest bracket, with no pushout read, closes under the bound; a pass and a fail 1.0 and 0.99 ps apart count, 1.01 ps apart fails; planted records fail (no failing run, no passing run, a failing run above a passing one, a value not the smallest passing run); a boundary outside the bracket fails characterization |
| pin capacitance (delay matching) | the gate's delay read within 2 ps of 0.15 ns, the gate's load found in at most 12 runs; the lumped capacitor closed by a step of at most 0.1%, in at most 8 runs; the bench's searches 4 and 3 runs (spec) | a pair 2.02 ps apart, an upper run at the slew, both runs on one side / 2.0 and 1.98 ps, the lower run at the slew; a load or capacitor search needing N runs closes under a bound of N and fails under N - 1; a capacitor 1.01 x the step off after its run fails, 0.99 x passes; on the bench, a last slew run 2.02 ps off and a last step of 1.01 x 0.1% fail, 1.98 ps and 0.99 x pass |
| settled levels | 2% of VDD from the level a window ends at (spec; characterization and the logic bench) | 1.01 x above and below each rail at 1.8 and 1.6 V / 0.99 x; the spec test pins both tools' figure |
| characterization cost | the committed counts of `reports/char_cost.md`; the transients accounted against ngspice's log | one kind's runs or points one over and one under, a row missing or extra, the projection one under / the regenerated report; the clear's runs one over and under disagree with the log / the record as written |
| spec rows | each row holds its source (the mission's words, the kit's file, or a why) | a row without a why or with an empty one, a source no longer taken, a quote not in the mission, a value not in its quote, a kit pattern not in its file / every row of the spec |
| XOR against the kit | a kit cell is equal when the XOR is empty on three of diff, poly, li1 and met1, or on diff and poly where they draw transistors (the mission: diffusion, poly and first metal, li1 or met1) | hs inv_2 with one square added on li1, on met1, on diff, on poly, and on both metals; hs tapvpwrvgnd_1 with one square on li1 and on met1; copies whole, mirrored, and from hd / our cells, the tap and the fill sharing only their empty diff and poly with kit cells |
| LEF | pins on their shapes, the regenerated LEF | every signal pin moved 5 nm right, left, up, down |
| leakage gmin | a figure unchanged within 1% when the 1e-21 S gmin is made 1000 times smaller (spec) | the figure at the leakage gmin x1.011 and x0.989 of the one at the smaller gmin, refused by characterization and both benches; under the benches' 1 fW floor +-1.05 x the floor; inv_2 at tt with gmin 1e-12 and 1e-15 S (A low moves 1.1%) refused by characterization, the bench's static copies at 1e-12 S refused / x1.009 and x0.991, +-0.95 x the floor; inv_2 at 1e-21 S taken, the committed figure |
| held leakage settled | a flop state's supply current at the hold's end within 0.5% of the stretch before (spec), characterization and the flip-flop bench | 1.01 x the limit off either way / 0.99 x, each tool |
| flip-flop report regeneration | 2%, or 1 ps, 0.5 fJ, 0.2 pW, 0.02 fF, 0.5 points of a % (spec) | each cell's leakage at either corner x1.021 and x0.979, alone; hd's at the default gmin / x1.019 and x0.981 |
| README figures | each figure the library's as written, rounded as written; each setting the code's or spec's; each study naming what it was measured on; none without a source | the clear's 0.42 ns against 0.32 ns (the earlier drawing) stated as the library's; 0.204 for 0.203; a figure no fragment holds; a study's sentence without its cell; a setting changed in the code / the README as written |
| Liberty area | each cell's `area` its LEF macro's SIZE, width x height, to the four decimals written | each cell's area one step (0.0001 um^2) above and below in a copy, that cell alone; the writer's `area` doubled (a patch applied to a copy of `lib/`, the copy's Liberty area lines written again by it): every cell at tt and ss / the committed files |
| Liberty supply pins | each signal pin's related_power_pin a primary_power pg_pin and the rail its pull-up pfets reach, its related_ground_pin a primary_ground pg_pin and the rail its pull-down nfets reach (the extraction) | every output of the logic cells and the flop naming VGND its power and VPWR its ground, tt and ss (both lines of each); at tt each line of each pin alone naming the other rail, the pin's bulk, nothing, or a pg_pin of its kind the layout lacks (that line alone) / the committed files; such a pg_pin named where no transistor pulls that way (the tie's HI ground, LO power) |
| a block of every cell | `UNMET.md`'s row while no routed block holds every cell, naming each block's missing cells as its final netlist and DEF give them | the ring's netlist without its buf_2, its DEF without its taps (each then lacks that cell); a block holding every cell with the row still there / the blocks as routed, the row as written |
| row check | 62 sites pitch, 30 sites at each row end (from LU.2/LU.3 15.0 um) | one site past each / exactly at each |
| taps diagonal across a rail | the tap's rail band 0.38 um (the kit's deck: nsdm.2 / psdm.2 width) | the tap with no band, diagonal across a VGND and a VPWR rail and in the abutment array (nsdm/psdm.1 and .2); the band 0.375 um, three taps abutted (nsdm.2, psdm.2) / the band at 0.38 um: the two assemblies, every cell between taps, the array |
| abutment array coverage | every ordered pair side by side in each row, diagonal both ways across each shared rail with the facing cells differing | one inv_2 swapped for conb_1 (only its pairs lack); the second row a copy of the first (the diagonals across the rail they share lack, every one) / the array as built |
| tap pitch in Magic | LU.2/LU.3 | one site past the pitch fires LU.2/LU.3 / the row at the pitch is clean |
| Verilog specify figures | each the Liberty table's at the nominal point, to the three decimals written | each figure of the model one step (0.001 ns) above and below, alone; the writer taking the fall delay one slew index low (a patch applied to a copy of `lib/`): inv_2's and buf_2's fall delays alone; an arc left out, a line not read, the header's load off the nominal / the committed model at tt, the ss model |
| Verilator lint | the committed model as one file beside a design: exit 0, no warning | one logic cell's specify block unguarded (SPECIFYIGN, exit 1) / the committed file with the fixture design and the catalog's design |
| Verilog vs ngspice | samples at 0.75 and 1.35 x the table delay | delays x2 and x0.5, an inverted function, the tie's constants swapped / the model as generated, tt and ss |
| the tie's levels | 1% of VDD from its rail, after supply ramps of 10 ps, 1 ns, 1 us (10 ns settle) and carrying 1 uA (spec) | 1.01 x the limit above and below each rail / 0.99 x, tt and ss; HI and LO swapped on a layout copy fail every ramp and DC point; the tie's leakage +-1.05 x the bench's floor / +-0.95 x |
| Liberty read | no warning, no error (OpenSTA, yosys-abc) | a file that only warns; a broken function; ABC's gate-set notice on a file with a two-input gate, and a library ABC will not use |
| no kit | nokit, a code per command | every command with PDK_ROOT unset, pointing nowhere, PDK=nokit; `make cells` without the kit draws nothing; a cell built in Magic's "minimum" tech or with no transistor fails drc, lvs and lef |

## CI

`bash .ci/run` installs what the project uses beyond the EDA tools (Debian packages when missing,
the venv), names every tool with its version and stops at once on one that is missing (PATH keeps
no entry under a home folder), rebuilds everything from a clean `build/`, runs `make test`, prints
`UNMET.md` and ends with `N passed, N failed`; it exits non-zero on any failure, and fails a run
over the mission's 60 minutes. Test files run cheap to
expensive and a failing file stops the later, more expensive ones. Jobs that can run side by side
(KLayout decks, the two corners' ngspice sessions) take at most `nproc` (or `IFFY_JOBS`) slots;
the flow takes at most 2 cores. Limits are counts, never seconds.
