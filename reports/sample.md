# Ebcor sample flow

Written by `ebcor flow` (ebcor 0.1.0). Every figure below comes from the project's own ngspice decks, run by this flow or taken from its cache (counts at the end).

Run: sample flow cd197fa49159 commit c71ca9351c0b. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c.

## Time step

| steps per edge | reltol | entries | worst change (%) | at |
|---|---|---|---|---|
| 40 | 1e-4 | 72 | 0.246 | sg13g2_inv_2/A->Y [none] at tt_1p25V_70C slew 2.5074 load 0.001 |

At ss, studied at its own extreme training points, the rule settles on 40 steps per edge and reltol 1e-4:

| steps per edge | reltol | entries | worst change (%) | at |
|---|---|---|---|---|
| 40 | 1e-4 | 72 | 0.276 | sg13g2_inv_2/A->Y [none] at ss_1p25V_70C slew 0.0186 load 0.001 |

## Index grids

| cell | slews | loads | rounds | worst cell centre (bound) | at | within budget | share met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 13 | 12 | 3 | 0.625 | sg13g2_inv_2/A->Y [none] at tt_0p90V_m55C slew 1.8852 load 0.1728 | true | false |
| sg13g2_nand2_1 | 12 | 10 | 3 | 0.656 | sg13g2_nand2_1/A->Y [B=1] at tt_1p25V_70C slew 0.9519 load 0.01702 | true | false |
| sg13g2_buf_8 | 9 | 10 | 3 | 0.405 | sg13g2_buf_8/A->X [none] at tt_1p25V_70C slew 0.4851 load 0.032146 | true | false |

## Families

9 training points, 486 entries for each family.

| family | k | energy kept | amplification | leave-one-out worst (bound) | share met |
|---|---|---|---|---|---|
| cell_rise | 6 | 0.99999900 | 11.83 | 0.256 | true |
| cell_fall | 8 | 0.99999994 | 14.65 | 0.584 | false |
| rise_transition | 3 | 0.99994781 | 15.40 | 0.269 | true |
| fall_transition | 4 | 0.99998692 | 17.50 | 0.338 | true |

DEIM entries of each family (slew in ns, load in pF), in the order of their choice:

- cell_rise: sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.001; sg13g2_nand2_1/B->Y [A=1] slew 0.0576 load 0.0021993987016862425; sg13g2_inv_2/A->Y [none] slew 0.0186 load 0.6; sg13g2_nand2_1/A->Y [B=1] slew 2.5074 load 0.0021993987016862425; sg13g2_buf_8/A->X [none] slew 2.5074 load 0.001; sg13g2_nand2_1/A->Y [B=1] slew 0.0576 load 0.001
- cell_fall: sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.001; sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.6; sg13g2_nand2_1/A->Y [B=1] slew 0.0186 load 0.3; sg13g2_nand2_1/B->Y [A=1] slew 0.6408 load 0.001; sg13g2_buf_8/A->X [none] slew 2.5074 load 0.001; sg13g2_nand2_1/B->Y [A=1] slew 1.8852 load 0.001; sg13g2_buf_8/A->X [none] slew 0.0186 load 0.001; sg13g2_nand2_1/A->Y [B=1] slew 0.0966 load 0.001
- rise_transition: sg13g2_buf_8/A->X [none] slew 0.174 load 0.050609189629381574; sg13g2_nand2_1/B->Y [A=1] slew 0.1353 load 0.001; sg13g2_buf_8/A->X [none] slew 2.5074 load 0.013682105101189656
- fall_transition: sg13g2_nand2_1/B->Y [A=1] slew 0.0966 load 0.004837354648979129; sg13g2_nand2_1/B->Y [A=1] slew 0.6408 load 0.001; sg13g2_buf_8/A->X [none] slew 2.5074 load 0.013682105101189656; sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.001

## Predictions

| target | process | V | C | basis | arc and capacitance decks | extrapolation | default tables with bend points | worst bend before (share) | worst bend written (share) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.2 | 25 | tt | 20 | no | 0 of 0 (0 points) | 0.000 at  | 0.000 at  |
| verify_1p15V_35C | tt | 1.15 | 35 | tt | 20 | no | 0 of 0 (0 points) | 0.000 at  | 0.000 at  |
| flight_1p00V_m55C | tt | 1 | -55 | tt | 20 | model extrapolation, outside -40 C to 125 C | 0 of 0 (0 points) | 0.000 at  | 0.000 at  |
| slow_1p00V_m55C | ss | 1 | -55 | joint (tt, ss) | 31 | model extrapolation, outside -40 C to 125 C | 0 of 0 (0 points) | 0.000 at  | 0.000 at  |

A default table is checked on an 8 by 8 sub-grid of every grid cell: its bilinear lookup against the largest of its side states' lookups, in units of the interpolation share (2% or 0.8 ps). Where a bend exceeds the share, the table gains index points at the crossings of its side states, each value the largest of their lookups there, and no deck is run for it.

## Unseen points

| target | process | basis | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |
|---|---|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | tt | tt | 470 | 0.497 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.004837 | 402 | 0.662 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0771 load 0.007738 | 486 |
| slow_1p00V_m55C | ss | joint | 459 | 0.303 | sg13g2_inv_2/A->Y [none] fall_transition slew 2.5074 load 0.0468 | 402 | 0.615 | sg13g2_nand2_1/A->Y [B=1] fall_transition slew 0.4851 load 0.01702 | 486 |

## Written arcs

Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the largest value over its side states in the direct runs, delay and transition each on its own.

| arc | worst on grid | at | worst off grid | at | written |
|---|---|---|---|---|---|
| sg13g2_inv_2/A | 0.422 | sg13g2_inv_2/A->Y [none] rise_transition slew 2.5074 load 0.002616 | 0.616 | sg13g2_inv_2/A->Y [none] rise_transition slew 0.0771 load 0.014478 | yes |
| sg13g2_nand2_1/A | 0.497 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.004837 | 0.662 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0771 load 0.007738 | yes |
| sg13g2_nand2_1/B | 0.425 | sg13g2_nand2_1/B->Y [A=1] rise_transition slew 0.174 load 0.010639 | 0.628 | sg13g2_nand2_1/B->Y [A=1] rise_transition slew 0.9519 load 0.01702 | yes |
| sg13g2_buf_8/A | 0.298 | sg13g2_buf_8/A->X [none] fall_transition slew 0.0576 load 0.097335 | 0.577 | sg13g2_buf_8/A->X [none] rise_transition slew 0.9519 load 0.032146 | yes |

Worst unseen-point error of the arcs that the libraries hold, in units of the bound:

| target | arcs written | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|
| verify_1p15V_35C | 4 of 4 arcs | 0.497 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.004837 | 0.662 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0771 load 0.007738 |

## DEIM against a uniform subsample

The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold (0 left out).

| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |
|---|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | 16 | 0.497 | 0.662 | 21 | 39.152 | sg13g2_inv_2/A->Y [none] cell_fall slew 2.5074 load 0.001 | 28.086 | none |

### Histograms

Unseen-entry errors on the grid, in units of the bound, summed over 1 verified point(s). Both selections are counted over the same 449 entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.

| group | selection | 0-0.1 | 0.1-0.2 | 0.2-0.4 | 0.4-0.6 | 0.6-0.8 | 0.8-1 | 1-2 | 2-5 | 5-10 | >10 | NaN | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| family cell_rise | DEIM | 371 | 36 | 37 | 5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 449 |
| family cell_rise | uniform | 251 | 65 | 55 | 46 | 24 | 6 | 1 | 1 | 0 | 0 | 0 | 449 |
| family cell_fall | DEIM | 437 | 11 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 449 |
| family cell_fall | uniform | 146 | 41 | 74 | 22 | 24 | 12 | 73 | 20 | 21 | 16 | 0 | 449 |
| family rise_transition | DEIM | 104 | 123 | 219 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 449 |
| family rise_transition | uniform | 189 | 28 | 17 | 13 | 4 | 5 | 22 | 49 | 122 | 0 | 0 | 449 |
| family fall_transition | DEIM | 168 | 94 | 187 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 449 |
| family fall_transition | uniform | 297 | 52 | 70 | 30 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 449 |
| cell sg13g2_inv_2 | DEIM | 372 | 84 | 122 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 584 |
| cell sg13g2_inv_2 | uniform | 252 | 71 | 73 | 42 | 15 | 7 | 32 | 28 | 57 | 7 | 0 | 584 |
| cell sg13g2_nand2_1 | DEIM | 527 | 138 | 217 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 884 |
| cell sg13g2_nand2_1 | uniform | 485 | 73 | 100 | 45 | 26 | 12 | 35 | 26 | 74 | 8 | 0 | 884 |
| cell sg13g2_buf_8 | DEIM | 181 | 42 | 105 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 328 |
| cell sg13g2_buf_8 | uniform | 146 | 42 | 43 | 24 | 11 | 4 | 29 | 16 | 12 | 1 | 0 | 328 |

## Process corners

The ss targets are each predicted from a joint basis of their own process, which starts from the 9 tt snapshots and gains full tables of its own process by greedy selection. All bases share the grids and the 486 entries of each family, and their rows are scaled by the tolerances of the tt basis. DEIM entries and capacitance decks are simulated at the target's own process. The tt basis keeps its own families, so its libraries are those of a flow without joint processes.

### Joint basis at ss

The grids were refined at tt. Before the greedy training, the centre of every grid cell of every arc was simulated at the extreme ss training points and compared with bilinear interpolation of the direct tables there, in units of the bound (share 0.40):

| cell | worst cell centre (bound) | at | share met |
|---|---|---|---|
| sg13g2_inv_2 | 0.605 | sg13g2_inv_2/A->Y [none] at ss_0p90V_m55C slew 1.8852 load 0.1038 | false |
| sg13g2_nand2_1 | 0.663 | sg13g2_nand2_1/A->Y [B=1] at ss_1p25V_70C slew 0.9519 load 0.01702 | false |
| sg13g2_buf_8 | 0.882 | sg13g2_buf_8/A->X [none] at ss_0p90V_m55C slew 0.4851 load 0.007341 | false |

The candidates are the flow's 9 training points at ss. In every round the DEIM rows of the current basis at its largest order and 49 check rows (the four corners and the middle of every stimulus's table, and every 16th row) were simulated at every candidate that was not taken. A check error is the worst error of a candidate's check rows that are not DEIM rows, rebuilt from its own DEIM values, in units of each entry's own bound. The order of each family is chosen in every round at every candidate, a snapshot over all its rows. The loop stopped with 3 snapshot(s) after 4 round(s): every family that misses the share stopped at its floor, where a snapshot lowered the others' worst check error by less than a fifth. It ran 2052 decks at the candidates, against 4374 for full tables at all 9 candidates.

| round | orders (cell_rise, cell_fall, rise_transition, fall_transition) | worst check error (bound) | at | snapshot taken | check decks | DEIM decks | snapshot decks | stopped at the floor |
|---|---|---|---|---|---|---|---|---|
| 0 | 9, 9, 9, 6 | 2.491 | ss_0p90V_m55C | ss_0p90V_m55C | 441 | 153 | 420 | none |
| 1 | 10, 6, 10, 5 | 1.298 | ss_1p25V_70C | ss_1p25V_70C | 0 | 120 | 405 | cell_rise, cell_fall |
| 2 | 9, 9, 11, 11 | 0.627 | ss_0p90V_0C | ss_1p05V_m55C | 0 | 63 | 396 | rise_transition |
| 3 | 8, 11, 8, 11 | 0.771 | ss_0p90V_70C | none | 0 | 54 | 0 | none |

Check error of every candidate in each round, the worst over the four families at their orders, in units of the bound (taken: its full tables joined the snapshots at the end of that round):

| candidate | round 0 | round 1 | round 2 | round 3 |
|---|---|---|---|---|
| ss_0p90V_m55C | 2.491 taken | snapshot | snapshot | snapshot |
| ss_0p90V_0C | 1.694 | 0.896 | 0.627 | 0.615 |
| ss_0p90V_70C | 0.967 | 0.738 | 0.601 | 0.771 |
| ss_1p05V_m55C | 0.924 | 0.885 | 0.550 taken | snapshot |
| ss_1p05V_0C | 0.882 | 0.906 | 0.519 | 0.225 |
| ss_1p05V_70C | 0.968 | 0.869 | 0.383 | 0.283 |
| ss_1p25V_m55C | 1.216 | 1.076 | 0.195 | 0.350 |
| ss_1p25V_0C | 1.433 | 1.117 | 0.293 | 0.273 |
| ss_1p25V_70C | 1.366 | 1.298 taken | snapshot | snapshot |

Families of the joint basis as written, from the last round. The worst error is over every candidate at the written order, a snapshot over all its rows. The tt leave-one-out error of the same kind is the floor that truncation and amplification set.

| family | k | energy kept | amplification | worst error (bound) | worst unchosen candidate | tt leave-one-out floor | share met |
|---|---|---|---|---|---|---|---|
| cell_rise | 8 | 0.99999936 | 11.93 | 0.615 | 0.615 at ss_0p90V_0C | 0.256 | false |
| cell_fall | 11 | 0.99999998 | 13.44 | 0.280 | 0.280 at ss_0p90V_70C | 0.584 | true |
| rise_transition | 8 | 0.99999945 | 20.73 | 0.771 | 0.771 at ss_0p90V_70C | 0.269 | false |
| fall_transition | 11 | 0.99999997 | 15.56 | 0.350 | 0.350 at ss_1p25V_m55C | 0.338 | true |

### Bases at each process

Decks per point are the DEIM entries of the basis plus the capacitance decks, at each target. The tt basis at a joint process is rebuilt from the direct values at its own DEIM entries, and it is reported only. The worst errors are over every written arc at the verified points of the process, in units of the bound.

| process | basis | decks per point | verified points | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|---|---|
| tt | tt | 20 | 1 | 0.497 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.004837 | 0.662 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0771 load 0.007738 |
| ss | joint (tt, ss) | 31 | 1 | 0.303 | sg13g2_inv_2/A->Y [none] fall_transition slew 2.5074 load 0.0468 | 0.615 | sg13g2_nand2_1/A->Y [B=1] fall_transition slew 0.4851 load 0.01702 |
| ss | tt alone | 20 | 1 | 1.077 | sg13g2_inv_2/A->Y [none] rise_transition slew 2.5074 load 0.028938 | 1.296 | sg13g2_inv_2/A->Y [none] rise_transition slew 1.8852 load 0.023415 |

### Written arcs at ss

Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the largest value over its side states in the direct runs, delay and transition each on its own.

| arc | worst on grid | at | worst off grid | at | written |
|---|---|---|---|---|---|
| sg13g2_inv_2/A | 0.303 | sg13g2_inv_2/A->Y [none] fall_transition slew 2.5074 load 0.0468 | 0.560 | sg13g2_inv_2/A->Y [none] rise_transition slew 1.8852 load 0.1728 | yes |
| sg13g2_nand2_1/A | 0.291 | sg13g2_nand2_1/A->Y [B=1] fall_transition slew 2.5074 load 0.010639 | 0.615 | sg13g2_nand2_1/A->Y [B=1] fall_transition slew 0.4851 load 0.01702 | yes |
| sg13g2_nand2_1/B | 0.281 | sg13g2_nand2_1/B->Y [A=1] fall_transition slew 2.5074 load 0.010639 | 0.541 | sg13g2_nand2_1/B->Y [A=1] rise_transition slew 0.9519 load 0.0519 | yes |
| sg13g2_buf_8/A | 0.235 | sg13g2_buf_8/A->X [none] rise_transition slew 0.6408 load 0.001 | 0.329 | sg13g2_buf_8/A->X [none] cell_fall slew 1.8852 load 0.032146 | yes |

Worst unseen-point error of the arcs that the libraries hold, in units of the bound:

| target | arcs written | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|
| slow_1p00V_m55C | 4 of 4 arcs | 0.303 | sg13g2_inv_2/A->Y [none] fall_transition slew 2.5074 load 0.0468 | 0.615 | sg13g2_nand2_1/A->Y [B=1] fall_transition slew 0.4851 load 0.01702 |

#### DEIM against a uniform subsample

The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold (0 left out).

| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |
|---|---|---|---|---|---|---|---|---|
| slow_1p00V_m55C | 27 | 0.303 | 0.615 | 19 | 4.540 | sg13g2_inv_2/A->Y [none] fall_transition slew 2.5074 load 0.001 | 3.897 | none |

##### Histograms

Unseen-entry errors on the grid, in units of the bound, summed over 1 verified point(s). Both selections are counted over the same 440 entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.

| group | selection | 0-0.1 | 0.1-0.2 | 0.2-0.4 | 0.4-0.6 | 0.6-0.8 | 0.8-1 | 1-2 | 2-5 | 5-10 | >10 | NaN | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| family cell_rise | DEIM | 375 | 59 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 440 |
| family cell_rise | uniform | 202 | 115 | 56 | 15 | 19 | 11 | 22 | 0 | 0 | 0 | 0 | 440 |
| family cell_fall | DEIM | 439 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 440 |
| family cell_fall | uniform | 433 | 3 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 440 |
| family rise_transition | DEIM | 403 | 33 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 440 |
| family rise_transition | uniform | 293 | 37 | 37 | 15 | 14 | 1 | 38 | 5 | 0 | 0 | 0 | 440 |
| family fall_transition | DEIM | 350 | 50 | 40 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 440 |
| family fall_transition | uniform | 219 | 56 | 61 | 23 | 15 | 20 | 37 | 9 | 0 | 0 | 0 | 440 |
| cell sg13g2_inv_2 | DEIM | 497 | 48 | 23 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 568 |
| cell sg13g2_inv_2 | uniform | 357 | 86 | 49 | 12 | 12 | 9 | 37 | 6 | 0 | 0 | 0 | 568 |
| cell sg13g2_nand2_1 | DEIM | 770 | 77 | 21 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 868 |
| cell sg13g2_nand2_1 | uniform | 608 | 93 | 75 | 24 | 17 | 12 | 35 | 4 | 0 | 0 | 0 | 868 |
| cell sg13g2_buf_8 | DEIM | 300 | 18 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 324 |
| cell sg13g2_buf_8 | uniform | 182 | 32 | 34 | 17 | 19 | 11 | 25 | 4 | 0 | 0 | 0 | 324 |

## Shares not met

| pending key | reason |
|---|---|
| ebcor:sample:grid:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.625 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at tt_0p90V_m55C slew 1.8852 load 0.1728 with a 13x12 grid |
| ebcor:sample:grid:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.656 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at tt_1p25V_70C slew 0.9519 load 0.01702 with a 12x10 grid |
| ebcor:sample:grid:sg13g2_buf_8 | bilinear interpolation at the cell centres reaches 0.405 of the bound (share 0.40) at sg13g2_buf_8/A->X [none] at tt_1p25V_70C slew 0.4851 load 0.032146 with a 9x10 grid |
| ebcor:sample:family:cell_fall | leave-one-out error 0.584 of the bound (share 0.40) at k = 8 |
| ebcor:sample:ss:family:cell_rise | check error 0.615 of the bound (share 0.40) at k = 8 over the ss candidates of the greedy training, where the ss verification decides |
| ebcor:sample:ss:family:rise_transition | check error 0.771 of the bound (share 0.40) at k = 8 over the ss candidates of the greedy training, where the ss verification decides |
| ebcor:sample:grid:ss:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.605 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at ss_0p90V_m55C slew 1.8852 load 0.1038 on the 13x12 grid refined at the flow's own process, so the ss verification decides |
| ebcor:sample:grid:ss:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.663 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at ss_1p25V_70C slew 0.9519 load 0.01702 on the 12x10 grid refined at the flow's own process, so the ss verification decides |
| ebcor:sample:grid:ss:sg13g2_buf_8 | bilinear interpolation at the cell centres reaches 0.882 of the bound (share 0.40) at sg13g2_buf_8/A->X [none] at ss_0p90V_m55C slew 0.4851 load 0.007341 on the 9x10 grid refined at the flow's own process, so the ss verification decides |

## Timed paths

Run: sample flow cd197fa49159 commit c71ca9351c0b

OpenSTA times each path with tcl/time_paths.tcl on the written Liberty, with an input transition of 0.1 ns and a load of 0.01 pF on every output, and ngspice simulates the same netlist with the kit's subcircuits at the same point. The error is OpenSTA's delay against ngspice's, and the bound is 10%.

Each simulated adder path is also timed under its own vector: set_case_analysis sets every other primary input, and tcl/time_paths.tcl disables every arc that OpenSTA then lists as disabled by a constant: each arc whose `when` is false, the default arc of each pin whose side inputs are constant, and the arcs of constant inputs. OpenSTA's default timing takes the largest arc over the side states at such a pin, while the simulation holds one vector, so the first error holds that spread and the second does not. Both are held to the bound.

| point | paths | worst error | worst path | worst adder error under its vector | that path |
|---|---|---|---|---|---|
| verify_1p15V_35C | 13 | -3.33% | chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells | +2.89% | adder4 b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| flight_1p00V_m55C | 13 | -3.43% | chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells | +1.28% | adder4 b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |

### verify_1p15V_35C

ABC mapped the adder to 20 sg13g2_inv_2, 28 sg13g2_nand2_1. OpenSTA gave 200 adder rows, which hold 200 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 11 rows, 0 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.8586 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] v | s[3] ^ | 1 | 0.85196 | none | 0.84938 | 0.83642 | +1.86% | +1.55% |
| 2 | b[0] ^ | s[3] ^ | 1 | 0.84907 | none | 0.84150 | 0.82450 | +2.98% | +2.06% |
| 3 | b[0] v | s[3] v | 1 | 0.84677 | none | 0.84390 | 0.82022 | +3.24% | +2.89% |
| 4 | a[0] v | s[3] ^ | 1 | 0.84567 | none | 0.84314 | 0.82820 | +2.11% | +1.80% |
| 5 | a[0] ^ | s[3] ^ | 1 | 0.84530 | none | 0.83605 | 0.81913 | +3.19% | +2.07% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.23727 | not timed (sides tied) | 0.23266 | +1.98% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.23852 | not timed (sides tied) | 0.23472 | +1.62% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.40554 | not timed (sides tied) | 0.39789 | +1.92% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.41204 | not timed (sides tied) | 0.40498 | +1.74% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.44534 | not timed (sides tied) | 0.44551 | -0.04% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.45787 | not timed (sides tied) | 0.44995 | +1.76% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain buf_8_A | none | 0.45340 | not timed (sides tied) | 0.46903 | -3.33% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.52210 | not timed (sides tied) | 0.52540 | -0.63% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.85196 | 0.84938 | 0.83642 | +1.86% | +1.55% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.84907 | 0.84150 | 0.82450 | +2.98% | +2.06% | b[0] ^ _48_/A ^ _48_/Y v _55_/B v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.84677 | 0.84390 | 0.82022 | +3.24% | +2.89% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.84567 | 0.84314 | 0.82820 | +2.11% | +1.80% | a[0] v _47_/A v _47_/Y ^ _55_/A ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.84530 | 0.83605 | 0.81913 | +3.19% | +2.07% | a[0] ^ _47_/A ^ _47_/Y v _55_/A v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 0.85859 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 0.85339 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| 0.85305 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 0.85169 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] v _54_/B v _54_/Y ^ _56_/A ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 0.84785 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| 0.84637 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] v _54_/A v _54_/Y ^ _56_/A ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |

### flight_1p00V_m55C

ABC mapped the adder to 20 sg13g2_inv_2, 28 sg13g2_nand2_1. OpenSTA gave 200 adder rows, which hold 200 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 9 rows, 0 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.25862 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | b[0] v | s[3] ^ | 1 | 1.24674 | none | 1.24554 | 1.24613 | +0.05% | -0.05% |
| 2 | b[0] v | s[3] v | 1 | 1.23854 | none | 1.23748 | 1.22184 | +1.37% | +1.28% |
| 3 | a[0] v | s[3] ^ | 1 | 1.23804 | none | 1.23686 | 1.23439 | +0.30% | +0.20% |
| 4 | b[0] ^ | s[3] ^ | 1 | 1.23669 | none | 1.23056 | 1.21829 | +1.51% | +1.01% |
| 5 | a[0] ^ | s[3] ^ | 1 | 1.23261 | none | 1.22404 | 1.21222 | +1.68% | +0.98% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.32711 | not timed (sides tied) | 0.32857 | -0.44% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.32650 | not timed (sides tied) | 0.33027 | -1.14% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.58172 | not timed (sides tied) | 0.57908 | +0.46% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.59355 | not timed (sides tied) | 0.59258 | +0.16% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.63622 | not timed (sides tied) | 0.64521 | -1.39% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.65058 | not timed (sides tied) | 0.64562 | +0.77% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain buf_8_A | none | 0.65675 | not timed (sides tied) | 0.68009 | -3.43% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.73580 | not timed (sides tied) | 0.74323 | -1.00% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.24674 | 1.24554 | 1.24613 | +0.05% | -0.05% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.23854 | 1.23748 | 1.22184 | +1.37% | +1.28% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.23804 | 1.23686 | 1.23439 | +0.30% | +0.20% | a[0] v _47_/A v _47_/Y ^ _55_/A ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.23669 | 1.23056 | 1.21829 | +1.51% | +1.01% | b[0] ^ _48_/A ^ _48_/Y v _55_/B v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.23261 | 1.22404 | 1.21222 | +1.68% | +0.98% | a[0] ^ _47_/A ^ _47_/Y v _55_/A v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 1.25861 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 1.25041 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| 1.24735 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 1.23915 | 1 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |

## Inversion supply and worst corner

Written by `ebcor inversion` (ebcor 0.1.0). Run: sample flow cd197fa49159 commit c71ca9351c0b. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c. Every figure comes from the project's own ngspice decks.

The difference is delay at 125 C minus delay at -55 C. Every row uses -55 C, which is model extrapolation, and its flag column says so.
Flag: -55 C is outside -40 C to 125 C (model extrapolation).
Flag: 125 C is outside the training temperatures -55 C to 70 C (basis extrapolation of the DEIM values).

### DEIM sweep

15 supplies from 0.9 V to 1.25 V in 25 mV steps at both temperatures, 480 arc decks. A crossing is a sign change between two supplies, placed by linear interpolation.

| table | entries | one crossing | none | two or more | lowest estimate (V) | at | highest estimate (V) | at | flag |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2/A->Y [none] cell_rise | 156 | 61 | 95 | 0 | 0.998 | slew 0.0186 load 0.6 | 1.234 | slew 0.9519 load 0.36 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_inv_2/A->Y [none] cell_fall | 156 | 55 | 101 | 0 | 1.022 | slew 0.0186 load 0.6 | 1.243 | slew 0.4851 load 0.216 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_nand2_1/A->Y [B=1] cell_rise | 120 | 54 | 66 | 0 | 0.998 | slew 0.0186 load 0.3 | 1.244 | slew 0.0381 load 0.002199 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_nand2_1/A->Y [B=1] cell_fall | 120 | 63 | 57 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.241 | slew 0.3294 load 0.039 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_nand2_1/B->Y [A=1] cell_rise | 120 | 56 | 64 | 0 | 0.999 | slew 0.0186 load 0.3 | 1.243 | slew 0.0381 load 0.001 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_nand2_1/B->Y [A=1] cell_fall | 120 | 62 | 58 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.250 | slew 1.263 load 0.18 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_buf_8/A->X [none] cell_rise | 90 | 48 | 42 | 0 | 0.999 | slew 0.0186 load 2.4 | 1.246 | slew 0.2517 load 0.312 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_buf_8/A->X [none] cell_fall | 90 | 46 | 44 | 0 | 1.030 | slew 0.0186 load 2.4 | 1.249 | slew 0.2517 load 0.312 | model extrapolation at -55 C; basis extrapolation at 125 C |

No entry shows two or more estimated crossings.

Crossings of each cell over its delay tables. The estimates are the DEIM sweep's single crossings; the direct range runs from the lowest to the highest end of the cell's direct brackets.

| cell | entries | one crossing | none | two or more | estimates (V) | direct brackets (V) | flag |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 312 | 116 | 196 | 0 | 0.998 to 1.243 | 1.0159 to 1.2875 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_nand2_1 | 480 | 235 | 245 | 0 | 0.998 to 1.250 | none | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_buf_8 | 180 | 94 | 86 | 0 | 0.999 to 1.249 | none | model extrapolation at -55 C; basis extrapolation at 125 C |

### Direct brackets

Paired decks that differ only in their `.temp` line start at the DEIM estimate (or, with no estimated crossing, at the sweep's end where the difference is smallest), step outward in 25 mV and bisect to 10 mV between 0.9 V and 1.65 V. The offset is the estimate less the bracket's middle. A search that meets the sign change on its first step keeps the estimate as one end of its bracket, so an offset of half the bracket's width (3.1 mV of a 6.25 mV bracket) means that the estimate lies inside the bracket.

| table | entry | slew | load | DEIM estimate (V) | start (V) | direct result | offset (mV) | pairs | flag |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2/A->Y [none] cell_fall | middle | 0.3294 | 0.1296 | none | 1.25 | 1.2813 V to 1.2875 V (-0.19 ps to +0.07 ps) | - | 6 | model extrapolation at -55 C; basis extrapolation at 125 C |
| sg13g2_inv_2/A->Y [none] cell_fall | lowest | 0.0186 | 0.6 | 1.022 | 1.0221 | 1.0159 V to 1.0221 V (-5.50 ps to +0.30 ps) | +3.1 | 4 | model extrapolation at -55 C; basis extrapolation at 125 C |

### Paths

This flow brackets no paths.

### Worst corner at the flight supplies

The direct worst corner of every entry comes from direct full tables at -55 C and 125 C. A setup check takes the larger value as worst and a hold check the smaller. Where the two differ by less than the measurement share (1% of the larger or 0.4 ps) both are worst. Linear scaling and Ebcor's DEIM tables each name their worst corner under the same check, and a pick is wrong where it shares no corner with the direct one. The flow's own flight supplies are setup checks.

| process | supply (V) | check | cell | kind | entries | direct cold | direct hot | direct both | linear picks | linear wrong | Ebcor picks | Ebcor wrong | flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | setup | sg13g2_inv_2 | cell_rise | 156 | 139 | 0 | 17 | cold | 0.0% | cold 153, hot 3, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_inv_2 | cell_fall | 156 | 156 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_inv_2 | rise_transition | 156 | 16 | 138 | 2 | hot | 10.3% | cold 44, hot 112, equal 0 | 37.2% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_inv_2 | fall_transition | 156 | 16 | 81 | 59 | hot | 10.3% | cold 67, hot 89, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_nand2_1 | cell_rise | 240 | 202 | 0 | 38 | cold | 0.0% | cold 235, hot 5, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_nand2_1 | cell_fall | 240 | 240 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_nand2_1 | rise_transition | 240 | 13 | 222 | 5 | hot | 5.4% | cold 67, hot 173, equal 0 | 31.7% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_nand2_1 | fall_transition | 240 | 111 | 92 | 37 | hot | 46.2% | cold 145, hot 95, equal 0 | 0.4% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_buf_8 | cell_rise | 90 | 84 | 0 | 6 | cold | 0.0% | cold 89, hot 1, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_buf_8 | cell_fall | 90 | 90 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_buf_8 | rise_transition | 90 | 2 | 88 | 0 | hot | 2.2% | cold 49, hot 41, equal 0 | 52.2% | model extrapolation at -55 C; basis extrapolation at 125 C |
| tt | 1 | setup | sg13g2_buf_8 | fall_transition | 90 | 2 | 27 | 61 | hot | 2.2% | cold 61, hot 29, equal 0 | 1.1% | model extrapolation at -55 C; basis extrapolation at 125 C |

At tt 1 V (setup check) over 1944 entries and kinds: linear scaling picks a wrong corner at 8.2%, Ebcor at 9.4%; the direct tables give both corners at 11.6%.

### Linear-scaling baseline

Base tables are direct full tables at 1.2 V and 25 C. The factors are least-squares fits over 36 reference entries at 1.5 V and at -40 and 125 C, each value scaled as base x (1 + k_volt dV) x (1 + k_temp dT).

| kind | k_volt (1/V) | k_temp (1/C) | least k_temp of one entry | at | most k_temp of one entry | at |
|---|---|---|---|---|---|---|
| cell_rise | -0.97801 | -0.000379 | -0.003576 | sg13g2_nand2_1/A->Y [B=1] slew 2.5074 load 0.001 | 0.000480 | sg13g2_buf_8/A->X [none] slew 0.0186 load 2.4 |
| cell_fall | -1.07566 | -0.000141 | -0.002387 | sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.001 | 0.000827 | sg13g2_inv_2/A->Y [none] slew 0.0186 load 0.6 |
| rise_transition | -0.68164 | 0.000596 | 0.000148 | sg13g2_inv_2/A->Y [none] slew 0.3294 load 0.001 | 0.000982 | sg13g2_buf_8/A->X [none] slew 0.0186 load 0.001 |
| fall_transition | -0.74549 | 0.000891 | 0.000166 | sg13g2_buf_8/A->X [none] slew 2.5074 load 0.001 | 0.001277 | sg13g2_nand2_1/B->Y [A=1] slew 0.3294 load 0.001 |

Error against the direct tables over every entry, in units of the bound (max(5%, 2 ps)):

| point | kind | linear worst | linear median | Ebcor worst | Ebcor median | flag |
|---|---|---|---|---|---|---|
| tt_1p00V_m55C | cell_rise | 12.140 | 2.394 | 0.246 | 0.017 | model extrapolation at -55 C |
| tt_1p00V_m55C | cell_fall | 10.858 | 4.249 | 0.099 | 0.026 | model extrapolation at -55 C |
| tt_1p00V_m55C | rise_transition | 4.596 | 2.997 | 1.337 | 0.236 | model extrapolation at -55 C |
| tt_1p00V_m55C | fall_transition | 7.010 | 5.449 | 0.667 | 0.091 | model extrapolation at -55 C |
| tt_1p00V_125C | cell_rise | 3.805 | 1.589 | 0.950 | 0.037 | basis extrapolation at 125 C |
| tt_1p00V_125C | cell_fall | 5.046 | 2.115 | 0.240 | 0.042 | basis extrapolation at 125 C |
| tt_1p00V_125C | rise_transition | 3.302 | 1.795 | 1.297 | 0.248 | basis extrapolation at 125 C |
| tt_1p00V_125C | fall_transition | 4.729 | 3.146 | 0.883 | 0.394 | basis extrapolation at 125 C |


Decks: 13668 run, 5848 from the cache, 0 failed. Of the decks run, 13555 ran as entries of 688 grouped ngspice runs, and 0 entries that failed in their group ran again alone. The flow took 791 s with 2 ngspice workers.
