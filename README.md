# Ebcor

Ebcor predicts the timing of sg13g2_stdcell cells at the supply and temperature points that a mission flies, and checks each prediction against transistor-level runs. It writes SPICE decks, runs ngspice in batch, measures NLDM tables and reduces them with POD and DEIM, so that a new operating point needs only a few ngspice runs. Every number in a written Liberty file comes from the project's own ngspice runs on the kit's transistor netlists and models.

## Running

You run the sample flow from the top of the repository:

    cargo run --release -- flow flows/sample.toml

It characterises sg13g2_inv_2, sg13g2_nand2_1 and sg13g2_buf_8, writes one Liberty file for each sample corner under build/sample/, trains ss greedily beside tt and verifies the ss point slow_1p00V_m55C (1.00 V, -55 C), which the flow file names itself, times chains and a mapped adder on two of them, brackets the inversion supply of inv_2's cell_fall and decides the worst corner of every entry at 1.00 V, and exits non-zero when a prediction at a verification point misses its bound or a timed path misses the path bound. You run the tests with:

    cargo test --release

The library is then judged by `signoff`, a tool that the project needs on the machine:

    signoff run signoff/sample.toml

Only a last line of `SIGNOFF PASS` is signed off. Rows that are not met or not built yet stand in signoff/pending with their reasons. .ci/run performs every step above on an empty cache, prints the pending list and the time of each step, and fails when an accuracy gate stands on the list. It must end within 60 minutes on 2 cores. A run on a clean clone at commit c71ca93, held to 2 cores with taskset while a flight flow ran on five other cores, took these times:

| Step | Time on 2 cores |
|---|---|
| build | 92 s |
| tests | 115 s |
| sample flow with an empty cache | 791 s |
| `signoff run signoff/sample.toml` | 147 s |
| `signoff run signoff/flight.toml` | 109 s |
| whole run | 1,254 s |

The greedy ss training and the ss point added about 215 s to the sample flow: its step took 576 s at commit 29c7706, run the same way, before ss was trained. Of the sample's 13,668 decks run in that CI run, about 3,900 were at ss, at twice the cost of a tt deck or less (the sample's ss study settled on the same 40 steps per edge as tt). The sample flow runs its decks in groups (see "Stage commands"), which took it from 940 s at commit 0951183 to 537 s at commit c22781d.

A default arc (a pin with several side states and no `when`) takes, at every table entry, the largest value over its side states, delay and transition each on its own. The same rule gives the direct reference that the arc is scored against, at every grid entry and at every cell centre, and grid refinement checks each default arc at the midpoints and cell centres as it checks the stimuli.

Between entries, a default arc's bilinear lookup cuts the corner where two of its side states cross, and the crossing moves with the operating point, so no fixed grid point follows it. Each written library therefore bounds the bend without decks (src/bend.rs): on an 8 by 8 sub-grid of every grid cell (the eighths of each interval on both axes, edges included), the lookup of each default table is compared with the largest of its side states' lookups. Where the difference exceeds the interpolation share (2% or 0.8 ps), the table gains index points at the crossings of its side states along the axis that leaves the smaller bend, each value the largest of the side states' lookups there, until the worst bend is within the share or 8 points were added on each axis. The side states' tables and the cell's grid stay as they are. A table with points of its own is written with the template of its own size, and the unseen-point gate looks up the default arc on the tables as written. The Predictions table of the report gives, at each point, the default tables that gained points and the worst bend before and after.

The flow writes build/sample/report.md with the time-step study, the grid sizes and their cell-centre errors, the order, energy kept and error amplification of each table family, the decks that each prediction ran, and the unseen-point errors on and off the grid for every written arc. The report also compares DEIM with a uniform subsample: each family's k rows are placed at the centres of k equal blocks of the row order and rebuilt with the same basis from the direct tables. Error histograms for each family and each cell, in units of the bound, give DEIM and uniform side by side over the entries that neither simulated. reports/sample.md is a committed copy from one named run.

A grid whose cell-centre interpolation misses its share (2% or 0.8 ps), a family whose leave-one-out error misses its share, and an arc that misses the bound at a verified point are written to build/NAME/misses.txt under the keys `ebcor:NAME:grid:CELL`, `ebcor:NAME:family:KIND` and `ebcor:NAME:arc:CELL/PIN/WHEN`. An arc that misses is left out of every Liberty file of the run, and the flow still exits non-zero because the unseen-point gate was missed. A cell whose every arc misses is not written at all, and needs a row `NAME:liberty:CELL/CORNER/present` at each corner that quotes its worst arc figure. The paths stage then builds no chains of that cell. The flow fails unless signoff/pending holds a row with each key that quotes the measured figure to three decimals, and it also fails on such a row that stands for no miss of the run. A corner of the limits file at a process that the flow does not train is not predicted, and needs a row `NAME:liberty:CORNER/present` that says that no training at that process exists.

## Flight flow

flows/flight.toml characterises the seven cells of the mission (sg13g2_inv_2, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_buf_8, 22 stimuli) over 20 training points at tt, trains ss and ff greedily at the same points (see "Process corners"), predicts all 17 corners of signoff/flight.limits.toml, and runs direct full tables and cell centres at the three tt verification points, the four tt flight points and all eight ss and ff points:

    cargo run --release -- flow flows/flight.toml

It runs on a developer's machine with its cache kept. It can be stopped and started again, and finished decks are taken from build/cache. Its Liberty files are committed to lib/flight and its report to reports/flight-tt.md, both from a run on a clean commit, and CI signs the committed files off again with `signoff run signoff/flight.toml`.

The processes are run one at a time, each from a flow file of its own:

    cargo run --release -- flow flows/flight-ss.toml
    cargo run --release -- flow flows/flight-ff.toml

Each is flows/flight.toml with one joint process, and with the verification and path points of that process only. It shares the flight flow's name, build folder, cache and pending rows, trains tt (which its basis starts from) and then its process greedily, and only the libraries of its own process are committed from it. The corners of the other joint process keep their `flight:liberty:CORNER/present` rows and are not predicted. A run of both in one build folder shares the tt part through the cache.

The nine tt libraries are committed. They carry none of the kit's design-rule attributes, so you must keep the kit's limits yourself: at most eight inputs on a net (the kit's default_max_fanout), and loads and input transitions within the last index of each table (the kit's max_capacitance and max_transition). The timed paths of the flow are chains, in which every net drives one input, and the mapped adder (see "Timed paths"). A chain of eight sg13g2_inv_2 whose inner nets each drive sixteen inv_2 inputs, with the input ramp and output load of flows/flight-tt.toml, times more than 10% fast in OpenSTA against ngspice at 1.00 V and -55 C. That figure comes from a probe outside the flow, not from a run of any flow file here.

The eight ss and ff libraries are not committed, because no flight run at ss or ff has finished yet. Their corners stand in signoff/pending as `flight:liberty:CORNER/present`, and CI accepts a flight verdict of SIGNOFF OPEN only while no other flight row stands. The run "flight flow 83910c0147e9 commit c71ca9351c0b" of flows/flight-ss.toml ran from an empty cache in about 3.5 h with 5 to 8 workers, while other work shared the machine. Its tt part was begun by the cells, step, grid and train stages of flows/flight-tt.toml, whose decks are the same, and it was started seven times in all with its cache kept. Its ss training took three snapshots (ss_0p90V_m55C, ss_1p65V_m55C and ss_1p05V_m55C) in four rounds and stopped at the floor rule, running 15,942 decks at its 20 candidates against 63,100 for 20 full ss points. The unseen-point gate was met at slow_1p08V_125C, slow_1p00V_m55C and slow_1p00V_125C and missed at slow_1p35V_125C, off the grid on seven arcs (worst 1.156 of the bound), so no ss library is committed yet (see the `flight:liberty:slow_*` rows of signoff/pending). Its path stage failed on a chain deck at ss, 1.00 V, -55 C ("timestep too small"), so its inversion stage had no paths to bracket. Its report is reports/flight-ss.md.

Without grouping and greedy training, a training point of 3,155 decks took 3.3 min at tt and 6.8 min at ss with 8 workers (run "flight flow c574aad19d1d commit 3c6712fbdcea"), and with grouping the ss point ss_1p25V_70C took 12.0 min on 4 workers (run "flight flow a89ffac3b56d commit 24ba357d762a").

Until such a run finishes, the nine tt libraries, reports/flight-tt.md, reports/paths.md and reports/inversion.md come from flows/flight-tt.toml, which is flows/flight.toml without the joint processes and their points:

    cargo run --release -- flow flows/flight-tt.toml

Its basis is trained on the tt snapshots alone, so its tt libraries differ from those that the joint basis of flows/flight.toml will write. It shares the flight flow's name, build folder, cache and pending rows. The committed files come from its run "flight flow ce32460bb7c7 commit dae246e32bd5", which took 34 s with all 172,670 decks in the cache. Those decks were run by earlier starts of the same flow and of a probe at tt that differed in its inversion brackets only, over about 2 h with 6 to 8 workers, on the cached training of an earlier flight run.

## Process corners

The tt libraries come from the tt basis alone. Each process named under `[training] joint` gets a joint basis of its own, made of the tt snapshots and full tables of its own process that a greedy training selects among the flow's training points at that process, its candidates. Its rows are scaled by the tolerances of the tt basis. At an ss or ff target only the DEIM entries of that process's basis and the capacitance decks are simulated, at the target's own process (`.lib cornerMOSlv.lib mos_ss` or `mos_ff`).

The greedy training of a process runs in rounds. In each round the POD basis of every family is computed from the tt snapshots and the ones taken so far, and at every candidate not taken yet the DEIM rows of that basis at its largest order (at most 16) and a fixed set of check rows are simulated: the four corners and the middle of every stimulus's table, and every 16th row. A candidate is rebuilt from its own values at the DEIM rows, and its check error is the worst error of its check rows that are not DEIM rows, in units of each entry's own bound (5% or 2 ps of the direct value there). The order of each family is chosen in every round at every candidate, a snapshot over all its rows: it is the smallest order at which every candidate meets the DEIM share (0.40 of the bound), or, where none does, the order with the least worst error. While any candidate's check error exceeds the share, the full tables of the worst candidate join the snapshots. The loop stops at 8 snapshots, where another would leave fewer than 4 candidates unchosen, or for a family when a snapshot lowers the worst check error of the other candidates by less than a fifth, because that family has reached the floor that truncation and amplification set. The written order is that of the last round.

Before its greedy training, each joint process checks the fixed grids by the cell-centre acceptance at its own extreme training points, because the grids were refined at tt. A cell that misses there keeps its grid and stands in signoff/pending as `ebcor:NAME:grid:PROCESS:CELL`, and the verification at that process decides.

| Key | Meaning |
|---|---|
| `[training] joint` | processes trained beside the flow's own, each in a joint basis of its own (`["ss", "ff"]` in the flight flow) |
| `[inversion] corners` | a flight supply of each joint process, with the corner of that process whose direct tables linear scaling starts from, and its check (`setup` takes the larger value as worst, `hold` the smaller) |
| `[[point]]` | a point with `name`, `process`, `vdd` and `temp` that the flow predicts beside the corners of its limits file, and may verify, but whose library signoff does not read |

`ebcor train` writes one basis file for each process: model.json for the flow's own and model_PROCESS.json for each joint process, with greedy_PROCESS.json (every round, candidate and simulated value) and grids_PROCESS.json (the acceptance). Each file names the process that it serves, and a target takes the file of its own process. A target at a process without a basis file is refused with an error that names the process. Every written Liberty names its point in its operating_conditions group (for example ss_1p08V_125C) and its basis in its leading comment. nom_process and process stay 1, as in every one of the kit's own libraries, so no tool derates the tables by process.

The report gives, for each joint process, the grid acceptance, every round with its orders, worst check error, snapshot taken and decks (checks, DEIM rows, snapshot), every candidate's check error in every round, and the families as written with the tt leave-one-out error beside them as their floor. Every ss and ff point is verified like a tt point, on and off the grid, under the same gate. The report also rebuilds each of them from the tt basis alone, with the direct values at the tt basis's DEIM entries, and gives the decks per point and the worst errors of each process and basis side by side. An arc that misses at a verified point is left out of every library of that process only, under the key `ebcor:NAME:arc:CELL/PIN/WHEN` at the flow's own process and `ebcor:NAME:PROCESS:arc:CELL/PIN/WHEN` at a joint one. A family of a joint basis whose worst error over the candidates misses the share is listed as `ebcor:NAME:PROCESS:family:KIND`.

In the sample flow, ss took three snapshots in four rounds (ss_0p90V_m55C, ss_1p25V_70C and ss_1p05V_m55C) and stopped at the floor of cell_rise and rise_transition, whose check errors stayed at 0.615 and 0.771 of the bound. It ran 2,052 decks at its nine candidates against 4,374 for nine full ss points. At slow_1p00V_m55C the joint basis's worst unseen error was 0.303 of the bound on the grid and 0.615 off it, where the tt basis alone gave 1.077 and 1.296 (run named in reports/sample.md).

The time-step study settles one rule for each trained process, each at that process's own extreme training points, so the tt decks keep the rule of a flow without joint processes. In the flight flow tt settles on 80 steps per edge and ss and ff on 160. The worst corner of every entry at each `[inversion] corners` supply comes from the direct tables at -55 C and 125 C, beside Ebcor's DEIM pick and linear scaling from the named corner with the k-factors fitted at tt. In the flight flow ss 1.00 V is a setup check and ff 1.20 V a hold check, whose worst corner is the faster one. The inversion brackets stay at the flow's own process.

The flight flow also trains one family for each cell and kind (`per_cell_study = true` under `[model]`) and reports it beside the library-wide families, rebuilt from the direct tables at its own DEIM rows. `[[step_check]]` entries add a named entry to the time-step study at its own point, for every stimulus of its cell.

## Timed paths

After it writes the libraries, the flow times whole paths with OpenSTA on the written Liberty and simulates the same netlists with ngspice at the same point. It does this at every point listed under `[paths]` in the flow file, with the input transition and output load given there:

| Key | Meaning |
|---|---|
| `slew` | input transition of every primary input, in ns |
| `load` | load on every primary output, in pF |
| `points` | corners of the run where paths are timed |

Two kinds of netlist are timed:

- A chain of eight stages for every stimulus of every cell, that is for each input pin under each side state that passes an edge, with the side inputs tied to that state. The chain nand2_1_A_Bh, for example, runs through pin A with B tied high, and xnor2_1 and mux2_1 S get a chain for each sense. Each stage loads the next, and each chain is simulated with both input edges in one deck. OpenSTA still takes the slew at a cell's output from arcs whose `when` condition the tied inputs make false, so tcl/time_paths.tcl disables those arcs. In the chains it also disables each default arc between two pins that have `when` arcs, because a default arc takes the largest value over its side states, and the tied inputs fix which state holds. OpenSTA's switch `sta_cond_default_arcs_enabled` is not used, because it also drops the plain arcs of a cell's other pins (a21oi_1 A1 and A2).
- A 4-bit ripple adder (yosys/adder4.v), synthesised by Yosys and mapped by ABC to the point's Liberty with yosys/map_adder.tcl. Yosys writes the mapped adder as Verilog, which OpenSTA reads, and as JSON read back from that Verilog, so both name every instance and net alike. Ebcor reads the JSON. The library must hold an inverter, a two-input NAND and a buffer, each with timing arcs from every input. A library without them is not mapped, and the miss must stand in signoff/pending as `ebcor:NAME:adder:POINT`.

tcl/time_paths.tcl reads the Liberty and the netlist, sets the constraints and reports each chain and the adder's 200 slowest rows (`report_checks -group_path_count 200 -endpoint_path_count 200`) with their pins, edges and arrival. The adder is timed with OpenSTA's default settings, so the default arcs take part, and OpenSTA takes at each such pin the largest arc over its side states, while the simulation holds one vector. Each simulated adder path is therefore timed a second time under its own vector (mode `case`): `set_case_analysis` sets every other primary input, and `report_checks` follows the path pin by pin with its edges. OpenSTA then lists as disabled by a constant every arc whose `when` is false, the default arc of each pin whose side inputs are constant, and the arcs of constant inputs, and the script disables each of them by name, because OpenSTA still takes the slew at an output from such arcs. Both timings are reported beside the ngspice delay, and both are held to the 10% bound; a vector that leaves an input unset, or an OpenSTA report of another path, fails the flow. For the adder it also writes the SDF and reads it back, and the worst path timed from the SDF must be the one timed from the Liberty. OpenSTA's write_sdf gives each output edge of a non_unate arc one delay, taken from one input edge, so where either path passes a non_unate pin (xnor2_1 A and B, mux2_1 S) a difference is a miss under `ebcor:NAME:sdf:POINT`, which must stand in signoff/pending with the arrival difference in ps. Elsewhere a difference fails the flow. OpenSTA lists one pin path once for each arc that it can take through a cell with conditional or default arcs, with the same pins and edges and other arrivals, so the rows are merged into distinct paths by their pins and edges. Each distinct path keeps its largest arrival as OpenSTA's default timing, and the arrivals of its other rows are reported beside it and neither counted nor simulated again. The distinct adder paths are taken in falling arrival order. For each one, every vector of the other primary inputs is evaluated on the mapped netlist's logic, and the first vector that switches every net of the path in its reported direction and keeps every side input of the path's cells steady is simulated. A path with no such vector is false and is listed with its enumeration result. The first five distinct true paths are simulated, and fewer than five among the 200 rows fails the flow with the true and false paths named. The paths report gives, for each point, the five distinct paths with their start and end pins, both timings and the number of OpenSTA rows that each stands for, and the path gate also fails a point whose compared adder paths are not five distinct ones. On the committed flight libraries the five distinct true paths and the false ones before them took 32 to 36 of the 200 rows at each point (run named in reports/paths.md).

ngspice measures each path from its start pin to its end pin at the library's thresholds (decks/path.sp), with the kit's subcircuits and one instance line for each cell of the netlist. The error of a path is OpenSTA's delay against ngspice's, and the flow fails when the worst error at a point is over 10%. The flow writes build/NAME/paths.md with every path, and the same section is part of report.md. reports/paths.md is a committed copy from one named flight run.

You can run the paths on libraries already written with `ebcor paths FLOW`, which applies the same gate and the same check of signoff/pending.

## Inversion supply and worst corner

After the paths, the flow finds for each delay table entry the supply at which delay at 125 C minus delay at -55 C changes sign, and the worst of the two corners at each flight supply. It also shows the usual fix, linear scaling with Liberty's k-factors, beside Ebcor.

The DEIM model is swept from 0.90 V in 25 mV steps as far as the flow's highest training supply (1.65 V at most), at -55 C and 125 C, and a crossing is placed by linear interpolation between the two supplies where the difference changes sign. Every entry is counted with one, none, or two or more crossings, and those with two or more are listed by name with every crossing. Chosen entries are then bracketed by paired direct runs, two arc decks that differ only in their `.temp` line. A search starts at the DEIM estimate (or, without one, at the sweep's end where the difference is smallest), steps outward in 25 mV on both sides in turn between 0.90 V and 1.65 V, and bisects the first sign change to 10 mV. Both decks of a pair always run at the same attempt, so a longer window that one of them needs is given to both. An entry or path with no sign change from 0.90 V to 1.65 V is reported as such with the difference at both ends.

The worst corner of every entry and table kind at each flight supply comes from direct full tables at -55 C and 125 C. Where the two differ by less than the measurement share (1% of the larger or 0.4 ps) both are worst. Linear scaling and Ebcor's DEIM tables each name their larger corner, and a pick counts as wrong where it shares no corner with the direct one. The linear baseline scales direct tables at 1.2 V and 25 C by (1 + k_volt dV)(1 + k_temp dT), with each kind's factors fitted by least squares on the project's own runs at 1.5 V and at -40 C and 125 C.

| Key | Meaning |
|---|---|
| `[inversion] flight_supplies` | supplies (V) of the worst-corner step |
| `[inversion] brackets` | `"all"` for the lowest, middle and highest entry of every delay table, or a list of tables, each with `cell`, `pin`, `state` (default `none`), `kind` (cell_rise or cell_fall) and `entry` (lowest, middle or highest) |
| `[inversion] paths` | whether every timed path of the paths stage is bracketed too |
| `[baseline] reference` | kit-grid indices (`slews`, `loads`) at which every stimulus is run to fit the k-factors |

The middle entry is the middle of the kit's 7 by 7 grid, which every refined grid keeps. A path has no DEIM model, so its search is seeded by a direct sweep in 150 mV steps. Every row of the report that uses -55 C is flagged as model extrapolation, and a temperature outside the flow's training temperatures is flagged as basis extrapolation (125 C in the sample flow, which trains up to 70 C).

The sample flow brackets inv_2's cell_fall at its middle and lowest entries and runs the worst-corner step and the baseline at 1.00 V. The flight flow brackets every delay table and path at both flight supplies, and reports/inversion.md is a committed copy from one named flight run. The stage writes build/NAME/inversion.json and inversion.md, and the same section is part of report.md.

## Stage commands

`ebcor flow` runs every stage in order, and you can also run each stage on its own. A stage reads what the stages before it wrote under build/NAME/, where NAME is the flow's name (sample for flows/sample.toml).

| Command | Reads | Writes under build/NAME/ |
|---|---|---|
| `ebcor flow FLOW` | the flow file and the kit | everything below, report.md and one Liberty file for each corner |
| `ebcor cells FLOW` | kit netlists and LEF | cells.json (truth tables, functions, arcs, side states, area) |
| `ebcor step FLOW` | cells.json | step.json (the time-step rule and its convergence study) |
| `ebcor grid FLOW` | cells.json, step.json, kit Liberty grids | grids.json (refined index_1 and index_2 for each cell) |
| `ebcor train FLOW` | cells.json, step.json, grids.json | model.json (POD basis, order and DEIM indices of each family), and model_PROCESS.json for each joint process |
| `ebcor predict FLOW --vdd V --temp T [--process P] [--name NAME]` | the basis file of the process (default the flow's own), cells.json | predict_NAME.json and ebcor_NAME.lib |
| `ebcor verify FLOW` | every basis file, cells.json | predict_NAME.json and verify_NAME.json for each verification point |
| `ebcor paths FLOW` | cells.json, ebcor_POINT.lib at each paths point | paths/POINT/ (netlists, SDF, OpenSTA and Yosys logs), paths.json and paths.md |
| `ebcor inversion FLOW` | every basis file, cells.json, paths.json when paths are bracketed | inversion.json and inversion.md |

`ebcor predict` refuses a supply at or below zero, and a supply or temperature that is not a number, before any deck is written. A point outside the span of the training supplies or temperatures is predicted, but it is flagged as basis extrapolation in the Liberty comment, in the report's prediction table and on the terminal, because no unseen-point proof holds there. A temperature outside -40 C to 125 C is also flagged as model extrapolation.

FLOW defaults to flows/sample.toml. `--jobs N` sets the number of ngspice workers (the default is the number of cores), and `--no-cache` runs every deck again. Results are cached in build/cache, keyed by the SHA-256 of the full deck text, and each worker runs in its own folder under build/runs, named by its process and worker number, so two flows can share one build folder. `ebcor verify` also prints the uniform-subsample comparison and the histograms.

Starting ngspice and parsing the kit's models costs most of a small deck's time, so the pool runs the arc, capacitance and truth decks of one circuit as entries of one ngspice process. The pool takes each deck's load line, pwl source line, `.tran` line and `.meas` lines out, and groups the decks whose remaining text is byte-identical, so decks that differ in `.temp`, the supply, the corner, the cell, the side state or the step rule never share a process. A group holds at most 32 entries, fewer when the workers would otherwise run out of groups. Path decks always run alone. At one point each capacitance and truth deck has a circuit of its own, so in practice these run alone too, and the groups are made of arc decks. The group deck is written from decks/group.sp and decks/group_entry.sp. It holds the common netlist with the first entry's lines, one reference capacitor for each entry's load, and a `.control` block. For each entry the block echoes a begin marker, runs `destroy all`, sets the load from its reference capacitor and the ramp with `alter @vA[pwl]` (the deck's own source), runs the entry's `tran` and `meas` commands, measures its own input slew and both input edges, prints its load back and echoes an end marker.

Each group runs as `ngspice -b -o group.log`, so errors stay in order with the markers. An entry fails when its section reports an error, a failed measurement or an aborted transient, when a measurement is missing or printed twice, when the section is truncated or missing, or when its input slew, first-edge time, second-edge time or load differs from its own deck's by more than 1e-4 of the value. An error outside every section, markers out of order or a non-zero exit fail the whole group. Each value is stored under the SHA-256 of the entry's own single deck, as a run alone would store it, so the cache and the committed reports keep their keys. An entry that fails in its group runs again alone under the usual attempt rules, and one that does not settle goes on to its next attempt alone. The group deck and its log are then kept in build/failed. The last line of report.md counts the decks run in groups, the grouped runs and the entries that ran again alone.

The step rule of a flow (`[step]`) gives the steps per input edge, reltol and trtol. The time-step study halves the maximum step and reltol until delay and transition move by less than 0.3%, and keeps trtol. The sample uses trtol 0.15. The flight flow uses 0.005, because a sharp output edge behind an inner stage (mux2_1 S at 1 fF under a 2.5 ns ramp) otherwise needs a maximum step four times smaller (320 steps per edge against 80 in the flight study).

## Source layout

The crate keeps one concept in each file, and one module for each stage command under src/stages/. The table lists the modules from the top down. A module imports only modules in its own row or in the rows below it, a stage imports only the stages that run before it, and no two modules import each other.

| Layer | Modules | Contents |
|---|---|---|
| top | main, pipeline, report | the command line, the flow runner (`ebcor flow`), and the writers of report.md, paths.md and inversion.md |
| stages | stages/cells, step, grid, train, predict, verify, paths, inversion | one module for each stage command |
| run | pending, run, flow | the reader of signoff/pending with the misses of a run, the run context with entry simulation, and the flow file with its targets |
| models | histogram, scaling, score, model, greedy | error histograms, the linear-scaling baseline and worst-corner counts, unseen-point scores and subsample baselines, the trained model with its rebuild, and the greedy snapshots of a joint process |
| cells and circuits | netlist, logic, bend, path_deck, mapping, deck | the mapped netlist read from Yosys JSON with path sensitisation, truth tables and written arcs, the bend check of default tables, path decks, the mapping check of a written Liberty, and the arc, capacitance and truth decks |
| base | liberty, pool, group, spice, pod, lookup, kit, lef, table, crossing, sta | the one Liberty reader and writer with its function parser, the ngspice pool and its cache, the group decks with their log reader, template filling and SPICE numbers, POD and DEIM, bilinear lookup, the kit's files, the pins and area of a cell from the LEF, NLDM tables, the inversion search and OpenSTA runs |

## What the machine needs

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading the written Liberty, timing the paths and writing SDF |
| Yosys with ABC | reading the written Liberty and mapping the adder |
| signoff | sign-off of the written libraries |
| Rust with cargo | building Ebcor |

The ihp-sg13g2 kit must be installed under `$PDK_ROOT` (/opt/pdk when it is not set). You do not need to set `PDK`, because Ebcor sets PDK=ihp-sg13g2 for every ngspice run it starts.

The crate uses rayon, clap, nalgebra, sha2, serde, toml, serde_json and anyhow, and its tests use tempfile. Every one of these is the crate that the design names, and none was replaced by a substitute.
