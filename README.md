# Ebcor

Ebcor predicts the timing of sg13g2_stdcell cells at the supply and temperature points that a mission flies, and checks each prediction against transistor-level runs. It writes SPICE decks, runs ngspice in batch, measures NLDM tables and reduces them with POD and DEIM, so that a new operating point needs only a few ngspice runs. Every number in a written Liberty file comes from the project's own ngspice runs on the kit's transistor netlists and models.

## Running

You run the sample flow from the top of the repository:

    cargo run --release -- flow flows/sample.toml

It characterises sg13g2_inv_2, sg13g2_nand2_1 and sg13g2_buf_8, writes one Liberty file for each sample corner under build/sample/, and exits non-zero when a prediction at the verification point misses its bound. You run the tests with:

    cargo test --release

The library is then judged by `signoff`, a tool that the project needs on the machine:

    signoff run signoff/sample.toml

Only a last line of `SIGNOFF PASS` is signed off. Rows that are not met or not built yet stand in signoff/pending with their reasons. .ci/run performs every step above on an empty cache, prints the pending list and the time of each step, and fails when an accuracy gate stands on the list.

The flow writes build/sample/report.md with the time-step study, the grid sizes and their cell-centre errors, the order, energy kept and error amplification of each table family, the decks that each prediction ran, and the unseen-point errors on and off the grid for every written arc. The report also compares DEIM with a uniform subsample: each family's k rows are placed at the centres of k equal blocks of the row order and rebuilt with the same basis from the direct tables. Error histograms for each family and each cell, in units of the bound, give DEIM and uniform side by side over the entries that neither simulated. reports/sample.md is a committed copy from one named run.

A grid whose cell-centre interpolation misses its share (2% or 0.8 ps), a family whose leave-one-out error misses its share, and an arc that misses the bound at a verified point are written to build/NAME/misses.txt under the keys `ebcor:NAME:grid:CELL`, `ebcor:NAME:family:KIND` and `ebcor:NAME:arc:CELL/PIN/WHEN`. An arc that misses is left out of every Liberty file of the run, and the flow still exits non-zero because the unseen-point gate was missed. The flow fails unless signoff/pending holds a row with each key that quotes the measured figure to three decimals, and it also fails on such a row that stands for no miss of the run. A corner of the limits file at another process than the flow's is not predicted, and needs a row `NAME:liberty:CORNER/present` that says that no training at that process exists.

## Flight flow

flows/flight.toml characterises the seven cells of the mission (sg13g2_inv_2, sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_a21oi_1, sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_buf_8, 22 stimuli) over 20 training points, predicts the nine tt corners of signoff/flight.limits.toml and runs direct full tables and cell centres at the three verification and four flight points:

    cargo run --release -- flow flows/flight.toml

It runs on a developer's machine with its cache kept, because it needs over 100,000 decks. It can be stopped and started again, and finished decks are taken from build/cache. Its Liberty files are committed to lib/flight and its report to reports/flight-tt.md, both from a run on a clean commit, and CI signs the committed files off again with `signoff run signoff/flight.toml`. That configuration stays open on the ss and ff corners only, which have no training yet.

The flight flow also trains one family for each cell and kind (`per_cell_study = true` under `[model]`) and reports it beside the library-wide families, rebuilt from the direct tables at its own DEIM rows. `[[step_check]]` entries add a named entry to the time-step study at its own point, for every stimulus of its cell.

## Stage commands

`ebcor flow` runs every stage in order, and you can also run each stage on its own. A stage reads what the stages before it wrote under build/NAME/, where NAME is the flow's name (sample for flows/sample.toml).

| Command | Reads | Writes under build/NAME/ |
|---|---|---|
| `ebcor flow FLOW` | the flow file and the kit | everything below, report.md and one Liberty file for each corner |
| `ebcor cells FLOW` | kit netlists and LEF | cells.json (truth tables, functions, arcs, side states, area) |
| `ebcor step FLOW` | cells.json | step.json (the time-step rule and its convergence study) |
| `ebcor grid FLOW` | cells.json, step.json, kit Liberty grids | grids.json (refined index_1 and index_2 for each cell) |
| `ebcor train FLOW` | cells.json, step.json, grids.json | model.json (POD basis, order and DEIM indices of each family) |
| `ebcor predict FLOW --vdd V --temp T [--name NAME]` | model.json, cells.json | predict_NAME.json and ebcor_NAME.lib |
| `ebcor verify FLOW` | model.json, cells.json | predict_NAME.json and verify_NAME.json for each verification point |

FLOW defaults to flows/sample.toml. `--jobs N` sets the number of ngspice workers (the default is the number of cores), and `--no-cache` runs every deck again. Results are cached in build/cache, keyed by the SHA-256 of the full deck text, and each worker runs in its own folder under build/runs, named by its process and worker number, so two flows can share one build folder. `ebcor verify` also prints the uniform-subsample comparison and the histograms.

The step rule of a flow (`[step]`) gives the steps per input edge, reltol and trtol. The time-step study halves the maximum step and reltol until delay and transition move by less than 0.3%, and keeps trtol. The sample uses trtol 0.15. The flight flow uses 0.005, because a sharp output edge behind an inner stage (mux2_1 S at 1 fF under a 2.5 ns ramp) otherwise needs a maximum step four times smaller (320 steps per edge against 80 in the flight study).

## What the machine needs

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading the written Liberty |
| Yosys | reading the written Liberty and mapping |
| signoff | sign-off of the written libraries |
| Rust with cargo | building Ebcor |

The ihp-sg13g2 kit must be installed under `$PDK_ROOT` (/opt/pdk when it is not set). You do not need to set `PDK`, because Ebcor sets PDK=ihp-sg13g2 for every ngspice run it starts.

The crate uses rayon, clap, nalgebra, sha2, serde, toml, serde_json and anyhow, and its tests use tempfile. Every one of these is the crate that the design names, and none was replaced by a substitute.
