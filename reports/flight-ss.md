# Ebcor flight flow

Written by `ebcor flow` (ebcor 0.1.0). Every figure below comes from the project's own ngspice decks, run by this flow or taken from its cache (counts at the end).

Run: flight flow 83910c0147e9 commit c71ca9351c0b. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c.

## Time step

| steps per edge | reltol | entries | worst change (%) | at |
|---|---|---|---|---|
| 40 | 1e-4 | 399 | 0.437 | sg13g2_nand3_1/A->Y [B=1,C=1] at tt_1p65V_150C slew 1.263 load 0.001 |
| 80 | 5e-5 | 399 | 0.105 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] at tt_1p65V_150C slew 1.263 load 0.001 |

At ss, studied at its own extreme training points, the rule settles on 160 steps per edge and reltol 2.5e-5:

| steps per edge | reltol | entries | worst change (%) | at |
|---|---|---|---|---|
| 40 | 1e-4 | 396 | 0.375 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] at ss_1p65V_150C slew 2.5074 load 0.001 |
| 80 | 5e-5 | 396 | 0.367 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] at ss_1p65V_150C slew 2.5074 load 0.001 |
| 160 | 2.5e-5 | 396 | 0.142 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] at ss_1p65V_150C slew 2.5074 load 0.001 |

## Index grids

| cell | slews | loads | rounds | worst cell centre (bound) | at | within budget | share met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 13 | 12 | 3 | 0.655 | sg13g2_inv_2/A->Y [none] at tt_1p65V_150C slew 1.8852 load 0.004728 | true | false |
| sg13g2_nand2_1 | 13 | 12 | 3 | 0.541 | sg13g2_nand2_1/A->Y [B=1] at tt_1p65V_150C slew 2.1963 load 0.003518 | true | false |
| sg13g2_nand3_1 | 13 | 12 | 3 | 0.659 | sg13g2_nand3_1/A->Y [B=1,C=1] at tt_1p65V_150C slew 1.5741 load 0.003518 | false | false |
| sg13g2_a21oi_1 | 13 | 13 | 3 | 0.618 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] at tt_1p65V_150C slew 0.0381 load 0.013209 | false | false |
| sg13g2_xnor2_1 | 13 | 12 | 3 | 0.667 | sg13g2_xnor2_1/B/default [default] at tt_1p65V_150C slew 0.1353 load 0.019589 | false | false |
| sg13g2_mux2_1 | 10 | 11 | 3 | 0.395 | sg13g2_mux2_1/A1->X [A0=1,S=1] at tt_1p65V_150C slew 0.9519 load 0.007738 | true | true |
| sg13g2_buf_8 | 9 | 10 | 3 | 0.368 | sg13g2_buf_8/A->X [none] at tt_1p65V_150C slew 1.8852 load 0.032146 | true | true |

## Families

20 training points, 3155 entries for each family.

| family | k | energy kept | amplification | leave-one-out worst (bound) | share met |
|---|---|---|---|---|---|
| cell_rise | 12 | 0.99999990 | 23.93 | 0.158 | true |
| cell_fall | 14 | 0.99999996 | 31.47 | 0.310 | true |
| rise_transition | 10 | 0.99999938 | 58.36 | 0.398 | true |
| fall_transition | 13 | 0.99999990 | 31.54 | 0.323 | true |

DEIM entries of each family (slew in ns, load in pF), in the order of their choice:

- cell_rise: sg13g2_nand3_1/A->Y [B=1,C=1] slew 2.5074 load 0.001; sg13g2_nand3_1/C->Y [A=1,B=1] slew 0.0576 load 0.007173975858577869; sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.001; sg13g2_mux2_1/A0->X [A1=0,S=0] slew 0.0186 load 0.001; sg13g2_buf_8/A->X [none] slew 2.5074 load 0.001; sg13g2_a21oi_1/A1->Y [A2=1,B1=0] slew 0.9519 load 0.001; sg13g2_a21oi_1/A1->Y [A2=1,B1=0] slew 0.25170000000000003 load 0.001; sg13g2_a21oi_1/A2->Y [A1=1,B1=0] slew 0.0186 load 0.18; sg13g2_nand3_1/A->Y [B=1,C=1] slew 0.0966 load 0.0021993987016862425; sg13g2_a21oi_1/A1->Y [A2=1,B1=0] slew 2.5074 load 0.001; sg13g2_a21oi_1/B1->Y [A1=0,A2=1] slew 0.0576 load 0.001; sg13g2_nand3_1/B->Y [A=1,C=1] slew 0.0186 load 0.039
- cell_fall: sg13g2_a21oi_1/B1->Y [A1=0,A2=1] slew 2.5074 load 0.001; sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 0.0966 load 0.0234; sg13g2_nand3_1/A->Y [B=1,C=1] slew 0.0186 load 0.3; sg13g2_buf_8/A->X [none] slew 2.5074 load 0.001; sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.001; sg13g2_nand3_1/C->Y [A=1,B=1] slew 0.9519 load 0.001; sg13g2_a21oi_1/B1->Y [A1=0,A2=1] slew 0.0966 load 0.004837354648979129; sg13g2_nand3_1/C->Y [A=1,B=1] slew 2.5074 load 0.001; sg13g2_mux2_1/A1->X [A0=1,S=1] slew 0.0186 load 0.001; sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 2.5074 load 0.001; sg13g2_nand2_1/A->Y [B=1] slew 0.0576 load 0.0021993987016862425; sg13g2_nand2_1/B->Y [A=1] slew 2.5074 load 0.001; sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 1.263 load 0.001; sg13g2_nand2_1/B->Y [A=1] slew 0.038099999999999995 load 0.001
- rise_transition: sg13g2_xnor2_1/A->Y [B=1] slew 0.0966 load 0.007173975858577869; sg13g2_nand3_1/C->Y [A=1,B=1] slew 0.174 load 0.001; sg13g2_mux2_1/A0->X [A1=1,S=0] slew 1.263 load 0.0021993987016862425; sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.006841052550594828; sg13g2_mux2_1/S->X [A0=0,A1=1] slew 2.5074 load 0.001; sg13g2_nand3_1/A->Y [B=1,C=1] slew 0.0576 load 0.004837354648979129; sg13g2_mux2_1/A0->X [A1=1,S=0] slew 0.0966 load 0.0021993987016862425; sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.001; sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 0.0966 load 0.001; sg13g2_a21oi_1/B1->Y [A1=0,A2=1] slew 2.5074 load 0.0234
- fall_transition: sg13g2_nand3_1/A->Y [B=1,C=1] slew 0.9519 load 0.18; sg13g2_xnor2_1/A->Y [B=0] slew 2.5074 load 0.001; sg13g2_mux2_1/A1->X [A0=0,S=1] slew 1.8852 load 0.0021993987016862425; sg13g2_inv_2/A->Y [none] slew 2.5074 load 0.002615540584773027; sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 0.0966 load 0.0032617896214441246; sg13g2_a21oi_1/B1->Y [A1=0,A2=1] slew 0.0966 load 0.010639271534560608; sg13g2_mux2_1/A1->X [A0=0,S=1] slew 0.174 load 0.004837354648979129; sg13g2_xnor2_1/B->Y [A=0] slew 0.48510000000000003 load 0.001; sg13g2_nand3_1/B->Y [A=1,C=1] slew 0.0966 load 0.001; sg13g2_nand3_1/C->Y [A=1,B=1] slew 1.263 load 0.001; sg13g2_mux2_1/A0->X [A1=1,S=0] slew 0.48510000000000003 load 0.015778433189284614; sg13g2_a21oi_1/A1->Y [A2=1,B1=0] slew 0.0576 load 0.0021993987016862425; sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 0.174 load 0.001

## Predictions

| target | process | V | C | basis | arc and capacitance decks | extrapolation | default tables with bend points | worst bend before (share) | worst bend written (share) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.2 | 25 | tt | 61 | no | 3 of 24 (3 points) | 2.744 at sg13g2_xnor2_1/B/default fall_transition | 0.995 at sg13g2_xnor2_1/B/default fall_transition |
| typ_1p50V_25C | tt | 1.5 | 25 | tt | 61 | no | 4 of 24 (4 points) | 1.708 at sg13g2_xnor2_1/B/default fall_transition | 0.969 at sg13g2_xnor2_1/A/default cell_fall |
| slow_1p08V_125C | ss | 1.08 | 125 | joint (tt, ss) | 61 | no | 4 of 24 (4 points) | 2.051 at sg13g2_xnor2_1/B/default fall_transition | 0.967 at sg13g2_xnor2_1/B/default cell_fall |
| slow_1p35V_125C | ss | 1.35 | 125 | joint (tt, ss) | 61 | no | 5 of 24 (5 points) | 3.286 at sg13g2_xnor2_1/B/default fall_transition | 0.912 at sg13g2_mux2_1/S/default cell_fall |
| verify_1p15V_35C | tt | 1.15 | 35 | tt | 61 | no | 4 of 24 (7 points) | 1.631 at sg13g2_xnor2_1/B/default fall_transition | 0.887 at sg13g2_xnor2_1/A/default cell_fall |
| verify_0p95V_m30C | tt | 0.95 | -30 | tt | 61 | no | 5 of 24 (5 points) | 1.448 at sg13g2_xnor2_1/B/default fall_transition | 0.924 at sg13g2_xnor2_1/B/default cell_rise |
| verify_1p55V_110C | tt | 1.55 | 110 | tt | 61 | no | 5 of 24 (5 points) | 1.859 at sg13g2_xnor2_1/B/default fall_transition | 0.930 at sg13g2_xnor2_1/A/default cell_fall |
| flight_1p00V_m55C | tt | 1 | -55 | tt | 61 | model extrapolation, outside -40 C to 125 C | 4 of 24 (5 points) | 1.212 at sg13g2_xnor2_1/B/default cell_fall | 0.730 at sg13g2_xnor2_1/A/default cell_fall |
| flight_1p00V_125C | tt | 1 | 125 | tt | 61 | no | 4 of 24 (4 points) | 2.232 at sg13g2_xnor2_1/B/default fall_transition | 0.979 at sg13g2_xnor2_1/B/default cell_fall |
| flight_1p20V_m55C | tt | 1.2 | -55 | tt | 61 | model extrapolation, outside -40 C to 125 C | 5 of 24 (5 points) | 2.407 at sg13g2_xnor2_1/B/default fall_transition | 0.974 at sg13g2_xnor2_1/B/default cell_fall |
| flight_1p20V_125C | tt | 1.2 | 125 | tt | 61 | no | 4 of 24 (6 points) | 3.162 at sg13g2_xnor2_1/B/default fall_transition | 0.947 at sg13g2_xnor2_1/B/default cell_fall |
| slow_1p00V_m55C | ss | 1 | -55 | joint (tt, ss) | 62 | model extrapolation, outside -40 C to 125 C | 1 of 24 (1 points) | 1.035 at sg13g2_xnor2_1/B/default cell_rise | 0.974 at sg13g2_xnor2_1/B/default fall_transition |
| slow_1p00V_125C | ss | 1 | 125 | joint (tt, ss) | 63 | no | 5 of 24 (5 points) | 1.461 at sg13g2_xnor2_1/B/default fall_transition | 0.999 at sg13g2_xnor2_1/B/default cell_rise |

A default table is checked on an 8 by 8 sub-grid of every grid cell: its bilinear lookup against the largest of its side states' lookups, in units of the interpolation share (2% or 0.8 ps). Where a bend exceeds the share, the table gains index points at the crossings of its side states, each value the largest of their lookups there, and no deck is run for it.

## Unseen points

| target | process | basis | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |
|---|---|---|---|---|---|---|---|---|---|
| slow_1p08V_125C | ss | joint | 3109 | 0.711 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 0.174 load 0.001 | 2652 | 0.730 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] fall_transition slew 0.0381 load 0.0016 | 3155 |
| slow_1p35V_125C | ss | joint | 3109 | 0.965 | sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise slew 0.0966 load 0.001 | 2652 | 1.156 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.1728 | 3155 |
| slow_1p00V_m55C | ss | joint | 3109 | 0.571 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.2517 load 0.001 | 2652 | 0.665 | sg13g2_inv_2/A->Y [none] fall_transition slew 1.8852 load 0.037869 | 3155 |
| slow_1p00V_125C | ss | joint | 3109 | 0.986 | sg13g2_buf_8/A->X [none] rise_transition slew 0.174 load 0.013682 | 2652 | 0.707 | sg13g2_buf_8/A->X [none] rise_transition slew 0.1353 load 0.007341 | 3155 |

## Written arcs

Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the largest value over its side states in the direct runs, delay and transition each on its own.

| arc | worst on grid | at | worst off grid | at | written |
|---|---|---|---|---|---|

Worst unseen-point error of the arcs that the libraries hold, in units of the bound:

| target | arcs written | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|

## DEIM against a uniform subsample

The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold (0 left out).

| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |
|---|---|---|---|---|---|---|---|---|

### Histograms

Unseen-entry errors on the grid, in units of the bound, summed over 0 verified point(s). Both selections are counted over the same 0 entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.

| group | selection | 0-0.1 | 0.1-0.2 | 0.2-0.4 | 0.4-0.6 | 0.6-0.8 | 0.8-1 | 1-2 | 2-5 | 5-10 | >10 | NaN | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|

## Per-cell families

One family for each cell and kind, trained on the same snapshots and rebuilt at each verified point from the direct values at its own DEIM rows.

| cell | kind | k | energy kept | amplification | leave-one-out worst (bound) |
|---|---|---|---|---|---|
| sg13g2_inv_2 | cell_rise | 5 | 0.99999537 | 6.66 | 0.200 |
| sg13g2_inv_2 | cell_fall | 6 | 0.99999918 | 6.83 | 0.113 |
| sg13g2_inv_2 | rise_transition | 5 | 0.99998826 | 7.97 | 0.283 |
| sg13g2_inv_2 | fall_transition | 6 | 0.99999671 | 8.18 | 0.178 |
| sg13g2_nand2_1 | cell_rise | 5 | 0.99999079 | 14.00 | 0.363 |
| sg13g2_nand2_1 | cell_fall | 7 | 0.99999887 | 9.76 | 0.225 |
| sg13g2_nand2_1 | rise_transition | 6 | 0.99999702 | 14.36 | 0.194 |
| sg13g2_nand2_1 | fall_transition | 5 | 0.99998191 | 13.07 | 0.390 |
| sg13g2_nand3_1 | cell_rise | 5 | 0.99998999 | 17.22 | 0.343 |
| sg13g2_nand3_1 | cell_fall | 7 | 0.99999892 | 11.07 | 0.248 |
| sg13g2_nand3_1 | rise_transition | 7 | 0.99999850 | 15.06 | 0.242 |
| sg13g2_nand3_1 | fall_transition | 8 | 0.99999906 | 19.26 | 0.289 |
| sg13g2_a21oi_1 | cell_rise | 6 | 0.99999703 | 19.15 | 0.328 |
| sg13g2_a21oi_1 | cell_fall | 10 | 0.99999967 | 14.32 | 0.237 |
| sg13g2_a21oi_1 | rise_transition | 6 | 0.99999603 | 22.79 | 0.340 |
| sg13g2_a21oi_1 | fall_transition | 8 | 0.99999797 | 17.84 | 0.331 |
| sg13g2_xnor2_1 | cell_rise | 8 | 0.99999891 | 11.69 | 0.262 |
| sg13g2_xnor2_1 | cell_fall | 7 | 0.99999731 | 12.48 | 0.327 |
| sg13g2_xnor2_1 | rise_transition | 6 | 0.99999172 | 22.69 | 0.394 |
| sg13g2_xnor2_1 | fall_transition | 8 | 0.99999927 | 20.14 | 0.270 |
| sg13g2_mux2_1 | cell_rise | 6 | 0.99999632 | 14.50 | 0.313 |
| sg13g2_mux2_1 | cell_fall | 6 | 0.99999748 | 14.27 | 0.304 |
| sg13g2_mux2_1 | rise_transition | 9 | 0.99999907 | 17.93 | 0.369 |
| sg13g2_mux2_1 | fall_transition | 6 | 0.99999619 | 21.58 | 0.345 |
| sg13g2_buf_8 | cell_rise | 4 | 0.99999112 | 5.36 | 0.336 |
| sg13g2_buf_8 | cell_fall | 4 | 0.99998770 | 6.09 | 0.298 |
| sg13g2_buf_8 | rise_transition | 5 | 0.99999424 | 7.97 | 0.265 |
| sg13g2_buf_8 | fall_transition | 5 | 0.99999600 | 6.73 | 0.224 |

Worst errors over the arcs that the libraries hold, in units of the bound:

| target | library-wide rows | worst on grid | worst off grid | per-cell rows | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|---|---|---|

## Process corners

The ss targets are each predicted from a joint basis of their own process, which starts from the 20 tt snapshots and gains full tables of its own process by greedy selection. All bases share the grids and the 3155 entries of each family, and their rows are scaled by the tolerances of the tt basis. DEIM entries and capacitance decks are simulated at the target's own process. The tt basis keeps its own families, so its libraries are those of a flow without joint processes.

### Joint basis at ss

The grids were refined at tt. Before the greedy training, the centre of every grid cell of every arc was simulated at the extreme ss training points and compared with bilinear interpolation of the direct tables there, in units of the bound (share 0.40):

| cell | worst cell centre (bound) | at | share met |
|---|---|---|---|
| sg13g2_inv_2 | 0.709 | sg13g2_inv_2/A->Y [none] at ss_1p65V_150C slew 1.8852 load 0.004728 | false |
| sg13g2_nand2_1 | 0.481 | sg13g2_nand2_1/B->Y [A=1] at ss_0p90V_m55C slew 0.4851 load 0.008907 | false |
| sg13g2_nand3_1 | 0.644 | sg13g2_nand3_1/A->Y [B=1,C=1] at ss_1p65V_150C slew 0.0381 load 0.0016 | false |
| sg13g2_a21oi_1 | 0.650 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] at ss_1p65V_150C slew 0.0381 load 0.0016 | false |
| sg13g2_xnor2_1 | 0.782 | sg13g2_xnor2_1/B/default [default] at ss_1p65V_150C slew 0.1353 load 0.013209 | false |
| sg13g2_mux2_1 | 0.385 | sg13g2_mux2_1/A0->X [A1=1,S=0] at ss_1p65V_150C slew 0.9519 load 0.007738 | true |
| sg13g2_buf_8 | 0.894 | sg13g2_buf_8/A->X [none] at ss_0p90V_m55C slew 0.4851 load 0.007341 | false |

The candidates are the flow's 20 training points at ss. In every round the DEIM rows of the current basis at its largest order and 297 check rows (the four corners and the middle of every stimulus's table, and every 16th row) were simulated at every candidate that was not taken. A check error is the worst error of a candidate's check rows that are not DEIM rows, rebuilt from its own DEIM values, in units of each entry's own bound. The order of each family is chosen in every round at every candidate, a snapshot over all its rows. The loop stopped with 3 snapshot(s) after 4 round(s): every family that misses the share stopped at its floor, where a snapshot lowered the others' worst check error by less than a fifth. It ran 15942 decks at the candidates, against 63100 for full tables at all 20 candidates.

| round | orders (cell_rise, cell_fall, rise_transition, fall_transition) | worst check error (bound) | at | snapshot taken | check decks | DEIM decks | snapshot decks | stopped at the floor |
|---|---|---|---|---|---|---|---|---|
| 0 | 16, 10, 7, 15 | 2.504 | ss_0p90V_m55C | ss_0p90V_m55C | 5940 | 820 | 2817 | none |
| 1 | 8, 15, 15, 15 | 1.706 | ss_1p65V_m55C | ss_1p65V_m55C | 0 | 399 | 2796 | cell_rise, fall_transition |
| 2 | 8, 16, 16, 14 | 0.934 | ss_1p05V_m55C | ss_1p05V_m55C | 0 | 162 | 2787 | rise_transition |
| 3 | 8, 14, 16, 15 | 1.103 | ss_1p65V_150C | none | 0 | 221 | 0 | cell_fall |

Check error of every candidate in each round, the worst over the four families at their orders, in units of the bound (taken: its full tables joined the snapshots at the end of that round):

| candidate | round 0 | round 1 | round 2 | round 3 |
|---|---|---|---|---|
| ss_0p90V_m55C | 2.504 taken | snapshot | snapshot | snapshot |
| ss_0p90V_0C | 1.721 | 0.784 | 0.895 | 0.757 |
| ss_0p90V_70C | 1.005 | 0.704 | 0.812 | 0.896 |
| ss_0p90V_150C | 0.994 | 1.055 | 0.882 | 0.873 |
| ss_1p05V_m55C | 1.074 | 1.243 | 0.934 taken | snapshot |
| ss_1p05V_0C | 1.179 | 0.963 | 0.683 | 0.444 |
| ss_1p05V_70C | 1.281 | 0.965 | 0.647 | 0.618 |
| ss_1p05V_150C | 1.241 | 0.959 | 0.646 | 0.765 |
| ss_1p25V_m55C | 1.584 | 1.269 | 0.542 | 0.502 |
| ss_1p25V_0C | 1.775 | 1.384 | 0.638 | 0.507 |
| ss_1p25V_70C | 1.752 | 1.372 | 0.590 | 0.474 |
| ss_1p25V_150C | 1.601 | 1.278 | 0.677 | 0.718 |
| ss_1p45V_m55C | 1.934 | 1.599 | 0.379 | 0.431 |
| ss_1p45V_0C | 2.051 | 1.650 | 0.527 | 0.662 |
| ss_1p45V_70C | 1.993 | 1.585 | 0.811 | 0.983 |
| ss_1p45V_150C | 1.838 | 1.448 | 0.797 | 0.906 |
| ss_1p65V_m55C | 2.130 | 1.706 taken | snapshot | snapshot |
| ss_1p65V_0C | 2.145 | 1.671 | 0.514 | 0.841 |
| ss_1p65V_70C | 2.081 | 1.636 | 0.731 | 1.056 |
| ss_1p65V_150C | 1.986 | 1.581 | 0.598 | 1.103 |

Families of the joint basis as written, from the last round. The worst error is over every candidate at the written order, a snapshot over all its rows. The tt leave-one-out error of the same kind is the floor that truncation and amplification set.

| family | k | energy kept | amplification | worst error (bound) | worst unchosen candidate | tt leave-one-out floor | share met |
|---|---|---|---|---|---|---|---|
| cell_rise | 8 | 0.99999421 | 31.66 | 1.056 | 1.056 at ss_1p65V_70C | 0.158 | false |
| cell_fall | 14 | 0.99999987 | 37.78 | 1.103 | 1.103 at ss_1p65V_150C | 0.310 | false |
| rise_transition | 16 | 0.99999993 | 34.34 | 0.896 | 0.896 at ss_0p90V_70C | 0.398 | false |
| fall_transition | 15 | 0.99999988 | 40.27 | 0.624 | 0.624 at ss_0p90V_150C | 0.323 | false |

### Bases at each process

Decks per point are the DEIM entries of the basis plus the capacitance decks, at each target. The tt basis at a joint process is rebuilt from the direct values at its own DEIM entries, and it is reported only. The worst errors are over every written arc at the verified points of the process, in units of the bound.

| process | basis | decks per point | verified points | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|---|---|
| tt | tt | 61 | 0 | 0.000 | none | 0.000 | none |
| ss | joint (tt, ss) | 61 | 4 | 0.711 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 0.174 load 0.001 | 0.867 | sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise slew 0.2517 load 0.0016 |
| ss | tt alone | 61 | 4 | 1.870 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall slew 0.0186 load 0.3 | 1.793 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall slew 0.0381 load 0.24 |

### Written arcs at ss

Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the largest value over its side states in the direct runs, delay and transition each on its own.

| arc | worst on grid | at | worst off grid | at | written |
|---|---|---|---|---|---|
| sg13g2_inv_2/A | 0.766 | sg13g2_inv_2/A->Y [none] cell_rise slew 0.9519 load 0.1296 | 1.156 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.1728 | left out |
| sg13g2_nand2_1/A | 0.812 | sg13g2_nand2_1/A->Y [B=1] cell_rise slew 0.1353 load 0.007174 | 1.122 | sg13g2_nand2_1/A->Y [B=1] cell_rise slew 0.4851 load 0.0312 | left out |
| sg13g2_nand2_1/B | 0.891 | sg13g2_nand2_1/B->Y [A=1] cell_rise slew 0.0966 load 0.002199 | 1.102 | sg13g2_nand2_1/B->Y [A=1] cell_rise slew 0.4851 load 0.019589 | left out |
| sg13g2_nand3_1/B | 0.965 | sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise slew 0.0966 load 0.001 | 1.042 | sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise slew 1.5741 load 0.0864 | left out |
| sg13g2_nand3_1/C | 0.928 | sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise slew 0.0966 load 0.001 | 1.023 | sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise slew 1.5741 load 0.0864 | left out |
| sg13g2_nand3_1/A | 0.925 | sg13g2_nand3_1/A->Y [B=1,C=1] cell_rise slew 0.0966 load 0.002199 | 1.074 | sg13g2_nand3_1/A->Y [B=1,C=1] cell_rise slew 0.0771 load 0.0016 | left out |
| sg13g2_a21oi_1/A1 | 0.694 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise slew 0.9519 load 0.001 | 0.678 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise slew 0.11595 load 0.0016 | yes |
| sg13g2_a21oi_1/A2 | 0.674 | sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_rise slew 0.1353 load 0.001 | 0.647 | sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_rise slew 0.15465 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/!A1&!A2 | 0.600 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_rise slew 0.0966 load 0.002199 | 0.789 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_rise slew 1.5741 load 0.0519 | yes |
| sg13g2_a21oi_1/B1/!A1&A2 | 0.680 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_rise slew 0.0186 load 0.001 | 0.812 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/A1&!A2 | 0.591 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_rise slew 0.1353 load 0.001 | 0.707 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/A/!B | 0.518 | sg13g2_xnor2_1/A->Y [B=0] cell_rise slew 0.174 load 0.001 | 0.616 | sg13g2_xnor2_1/A->Y [B=0] cell_rise slew 0.1353 load 0.0016 | yes |
| sg13g2_xnor2_1/A/B | 0.538 | sg13g2_xnor2_1/A->Y [B=1] rise_transition slew 0.9519 load 0.002199 | 0.538 | sg13g2_xnor2_1/A->Y [B=1] cell_rise slew 0.21285 load 0.0016 | yes |
| sg13g2_xnor2_1/B/!A | 0.571 | sg13g2_xnor2_1/B->Y [A=0] cell_rise slew 0.174 load 0.001 | 0.661 | sg13g2_xnor2_1/B->Y [A=0] cell_rise slew 0.21285 load 0.0016 | yes |
| sg13g2_xnor2_1/B/A | 0.603 | sg13g2_xnor2_1/B->Y [A=1] rise_transition slew 0.174 load 0.001 | 0.545 | sg13g2_xnor2_1/B->Y [A=1] cell_rise slew 0.21285 load 0.0016 | yes |
| sg13g2_mux2_1/A0/!A1&!S | 0.667 | sg13g2_mux2_1/A0->X [A1=0,S=0] cell_rise slew 0.3294 load 0.001 | 0.859 | sg13g2_mux2_1/A0->X [A1=0,S=0] cell_rise slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A0/A1&!S | 0.711 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 0.174 load 0.001 | 0.788 | sg13g2_mux2_1/A0->X [A1=1,S=0] cell_rise slew 0.9519 load 0.007738 | yes |
| sg13g2_mux2_1/A1/!A0&S | 0.672 | sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise slew 0.3294 load 0.001 | 0.867 | sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A1/A0&S | 0.706 | sg13g2_mux2_1/A1->X [A0=1,S=1] rise_transition slew 0.174 load 0.001 | 0.787 | sg13g2_mux2_1/A1->X [A0=1,S=1] cell_rise slew 0.9519 load 0.007738 | yes |
| sg13g2_mux2_1/S/!A0&A1 | 0.576 | sg13g2_mux2_1/S->X [A0=0,A1=1] cell_rise slew 0.3294 load 0.001 | 0.745 | sg13g2_mux2_1/S->X [A0=0,A1=1] cell_rise slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/S/A0&!A1 | 0.273 | sg13g2_mux2_1/S->X [A0=1,A1=0] rise_transition slew 0.6408 load 0.3 | 0.370 | sg13g2_mux2_1/S->X [A0=1,A1=0] cell_rise slew 0.1353 load 0.003518 | yes |
| sg13g2_buf_8/A | 0.986 | sg13g2_buf_8/A->X [none] rise_transition slew 0.174 load 0.013682 | 1.081 | sg13g2_buf_8/A->X [none] cell_rise slew 0.1353 load 0.007341 | left out |
| sg13g2_a21oi_1/B1/default | 0.591 | sg13g2_a21oi_1/B1/default [default] cell_rise slew 0.1353 load 0.001 | 0.707 | sg13g2_a21oi_1/B1/default [default] fall_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/A/default | 0.515 | sg13g2_xnor2_1/A/default [default] rise_transition slew 0.9519 load 0.001 | 0.538 | sg13g2_xnor2_1/A/default [default] cell_rise slew 0.21285 load 0.0016 | yes |
| sg13g2_xnor2_1/B/default | 0.525 | sg13g2_xnor2_1/B/default [default] cell_rise slew 0.3294 load 0.007174 | 0.651 | sg13g2_xnor2_1/B/default [default] cell_rise slew 1.5741 load 0.0519 | yes |
| sg13g2_mux2_1/A0/default | 0.711 | sg13g2_mux2_1/A0/default [default] rise_transition slew 0.174 load 0.001 | 0.859 | sg13g2_mux2_1/A0/default [default] cell_rise slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A1/default | 0.706 | sg13g2_mux2_1/A1/default [default] rise_transition slew 0.174 load 0.001 | 0.867 | sg13g2_mux2_1/A1/default [default] cell_rise slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/S/default | 0.558 | sg13g2_mux2_1/S/default [default] rise_transition slew 1.263 load 0.002199 | 0.429 | sg13g2_mux2_1/S/default [default] rise_transition slew 0.9519 load 0.0016 | yes |

Worst unseen-point error of the arcs that the libraries hold, in units of the bound:

| target | arcs written | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|
| slow_1p08V_125C | 21 of 28 arcs | 0.711 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 0.174 load 0.001 | 0.730 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] fall_transition slew 0.0381 load 0.0016 |
| slow_1p35V_125C | 21 of 28 arcs | 0.694 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise slew 0.9519 load 0.001 | 0.867 | sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise slew 0.2517 load 0.0016 |
| slow_1p00V_m55C | 21 of 28 arcs | 0.571 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.2517 load 0.001 | 0.534 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 1.5741 load 0.019589 |
| slow_1p00V_125C | 21 of 28 arcs | 0.681 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 0.174 load 0.001 | 0.512 | sg13g2_xnor2_1/A->Y [B=1] rise_transition slew 0.79635 load 0.0016 |

#### DEIM against a uniform subsample

The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold (7 left out).

| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |
|---|---|---|---|---|---|---|---|---|
| slow_1p08V_125C | 46 | 0.711 | 0.730 | 53 | 5.300 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 2.5074 load 0.001 | 4.463 | none |
| slow_1p35V_125C | 46 | 0.694 | 0.867 | 53 | 3.945 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 2.5074 load 0.001 | 3.251 | none |
| slow_1p00V_m55C | 46 | 0.571 | 0.534 | 53 | 2.495 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 2.5074 load 0.001 | 1.780 | none |
| slow_1p00V_125C | 46 | 0.681 | 0.512 | 53 | 3.998 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 2.5074 load 0.001 | 3.489 | none |

##### Histograms

Unseen-entry errors on the grid, in units of the bound, summed over 4 verified point(s). Both selections are counted over the same 15468 entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.

| group | selection | 0-0.1 | 0.1-0.2 | 0.2-0.4 | 0.4-0.6 | 0.6-0.8 | 0.8-1 | 1-2 | 2-5 | 5-10 | >10 | NaN | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| family cell_rise | DEIM | 8668 | 3848 | 1829 | 830 | 213 | 80 | 0 | 0 | 0 | 0 | 0 | 15468 |
| family cell_rise | uniform | 10309 | 2615 | 1583 | 662 | 163 | 45 | 68 | 21 | 2 | 0 | 0 | 15468 |
| family cell_fall | DEIM | 12596 | 2601 | 271 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15468 |
| family cell_fall | uniform | 7532 | 2478 | 2566 | 1225 | 662 | 394 | 553 | 58 | 0 | 0 | 0 | 15468 |
| family rise_transition | DEIM | 8822 | 3329 | 3110 | 192 | 14 | 1 | 0 | 0 | 0 | 0 | 0 | 15468 |
| family rise_transition | uniform | 9469 | 2498 | 2218 | 795 | 183 | 81 | 153 | 67 | 4 | 0 | 0 | 15468 |
| family fall_transition | DEIM | 10942 | 3740 | 708 | 78 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15468 |
| family fall_transition | uniform | 8857 | 2129 | 2025 | 1059 | 615 | 300 | 451 | 32 | 0 | 0 | 0 | 15468 |
| cell sg13g2_inv_2 | DEIM | 1272 | 794 | 298 | 28 | 24 | 0 | 0 | 0 | 0 | 0 | 0 | 2416 |
| cell sg13g2_inv_2 | uniform | 1432 | 407 | 261 | 137 | 48 | 41 | 80 | 9 | 1 | 0 | 0 | 2416 |
| cell sg13g2_nand2_1 | DEIM | 3322 | 963 | 478 | 46 | 57 | 14 | 0 | 0 | 0 | 0 | 0 | 4880 |
| cell sg13g2_nand2_1 | uniform | 2758 | 849 | 617 | 319 | 156 | 77 | 94 | 9 | 1 | 0 | 0 | 4880 |
| cell sg13g2_nand3_1 | DEIM | 4470 | 1656 | 817 | 116 | 77 | 64 | 0 | 0 | 0 | 0 | 0 | 7200 |
| cell sg13g2_nand3_1 | uniform | 4005 | 1127 | 1161 | 534 | 188 | 82 | 96 | 7 | 0 | 0 | 0 | 7200 |
| cell sg13g2_a21oi_1 | DEIM | 10061 | 3783 | 1482 | 407 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 15744 |
| cell sg13g2_a21oi_1 | uniform | 8845 | 2379 | 2287 | 927 | 471 | 273 | 493 | 69 | 0 | 0 | 0 | 15744 |
| cell sg13g2_xnor2_1 | DEIM | 10649 | 2557 | 1283 | 278 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 14768 |
| cell sg13g2_xnor2_1 | uniform | 8925 | 2246 | 2096 | 848 | 357 | 174 | 119 | 3 | 0 | 0 | 0 | 14768 |
| cell sg13g2_mux2_1 | DEIM | 10371 | 3425 | 1389 | 209 | 46 | 0 | 0 | 0 | 0 | 0 | 0 | 15440 |
| cell sg13g2_mux2_1 | uniform | 9364 | 2466 | 1783 | 885 | 368 | 159 | 330 | 81 | 4 | 0 | 0 | 15440 |
| cell sg13g2_buf_8 | DEIM | 883 | 340 | 171 | 16 | 11 | 3 | 0 | 0 | 0 | 0 | 0 | 1424 |
| cell sg13g2_buf_8 | uniform | 838 | 246 | 187 | 91 | 35 | 14 | 13 | 0 | 0 | 0 | 0 | 1424 |

## Shares not met

| pending key | reason |
|---|---|
| ebcor:flight:grid:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.655 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at tt_1p65V_150C slew 1.8852 load 0.004728 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.541 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at tt_1p65V_150C slew 2.1963 load 0.003518 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_nand3_1 | bilinear interpolation at the cell centres reaches 0.659 of the bound (share 0.40) at sg13g2_nand3_1/A->Y [B=1,C=1] at tt_1p65V_150C slew 1.5741 load 0.003518 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_a21oi_1 | bilinear interpolation at the cell centres reaches 0.618 of the bound (share 0.40) at sg13g2_a21oi_1/B1->Y [A1=0,A2=1] at tt_1p65V_150C slew 0.0381 load 0.013209 with a 13x13 grid |
| ebcor:flight:grid:sg13g2_xnor2_1 | bilinear interpolation at the cell centres reaches 0.667 of the bound (share 0.40) at sg13g2_xnor2_1/B/default [default] at tt_1p65V_150C slew 0.1353 load 0.019589 with a 13x12 grid |
| ebcor:flight:ss:family:cell_rise | check error 1.056 of the bound (share 0.40) at k = 8 over the ss candidates of the greedy training, where the ss verification decides |
| ebcor:flight:ss:family:cell_fall | check error 1.103 of the bound (share 0.40) at k = 14 over the ss candidates of the greedy training, where the ss verification decides |
| ebcor:flight:ss:family:rise_transition | check error 0.896 of the bound (share 0.40) at k = 16 over the ss candidates of the greedy training, where the ss verification decides |
| ebcor:flight:ss:family:fall_transition | check error 0.624 of the bound (share 0.40) at k = 15 over the ss candidates of the greedy training, where the ss verification decides |
| ebcor:flight:ss:arc:sg13g2_buf_8/A | left out of every ss library of the run: unseen-point error 1.081 of the bound at slow_1p35V_125C (sg13g2_buf_8/A->X [none] cell_rise slew 0.1353 load 0.007341) |
| ebcor:flight:ss:arc:sg13g2_inv_2/A | left out of every ss library of the run: unseen-point error 1.156 of the bound at slow_1p35V_125C (sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.1728) |
| ebcor:flight:ss:arc:sg13g2_nand2_1/A | left out of every ss library of the run: unseen-point error 1.122 of the bound at slow_1p35V_125C (sg13g2_nand2_1/A->Y [B=1] cell_rise slew 0.4851 load 0.0312) |
| ebcor:flight:ss:arc:sg13g2_nand2_1/B | left out of every ss library of the run: unseen-point error 1.102 of the bound at slow_1p35V_125C (sg13g2_nand2_1/B->Y [A=1] cell_rise slew 0.4851 load 0.019589) |
| ebcor:flight:ss:arc:sg13g2_nand3_1/A | left out of every ss library of the run: unseen-point error 1.074 of the bound at slow_1p35V_125C (sg13g2_nand3_1/A->Y [B=1,C=1] cell_rise slew 0.0771 load 0.0016) |
| ebcor:flight:ss:arc:sg13g2_nand3_1/B | left out of every ss library of the run: unseen-point error 1.042 of the bound at slow_1p35V_125C (sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise slew 1.5741 load 0.0864) |
| ebcor:flight:ss:arc:sg13g2_nand3_1/C | left out of every ss library of the run: unseen-point error 1.023 of the bound at slow_1p35V_125C (sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise slew 1.5741 load 0.0864) |
| ebcor:flight:grid:ss:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.709 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at ss_1p65V_150C slew 1.8852 load 0.004728 on the 13x12 grid refined at the flow's own process, so the ss verification decides |
| ebcor:flight:grid:ss:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.481 of the bound (share 0.40) at sg13g2_nand2_1/B->Y [A=1] at ss_0p90V_m55C slew 0.4851 load 0.008907 on the 13x12 grid refined at the flow's own process, so the ss verification decides |
| ebcor:flight:grid:ss:sg13g2_nand3_1 | bilinear interpolation at the cell centres reaches 0.644 of the bound (share 0.40) at sg13g2_nand3_1/A->Y [B=1,C=1] at ss_1p65V_150C slew 0.0381 load 0.0016 on the 13x12 grid refined at the flow's own process, so the ss verification decides |
| ebcor:flight:grid:ss:sg13g2_a21oi_1 | bilinear interpolation at the cell centres reaches 0.650 of the bound (share 0.40) at sg13g2_a21oi_1/B1->Y [A1=1,A2=0] at ss_1p65V_150C slew 0.0381 load 0.0016 on the 13x13 grid refined at the flow's own process, so the ss verification decides |
| ebcor:flight:grid:ss:sg13g2_xnor2_1 | bilinear interpolation at the cell centres reaches 0.782 of the bound (share 0.40) at sg13g2_xnor2_1/B/default [default] at ss_1p65V_150C slew 0.1353 load 0.013209 on the 13x12 grid refined at the flow's own process, so the ss verification decides |
| ebcor:flight:grid:ss:sg13g2_buf_8 | bilinear interpolation at the cell centres reaches 0.894 of the bound (share 0.40) at sg13g2_buf_8/A->X [none] at ss_0p90V_m55C slew 0.4851 load 0.007341 on the 9x10 grid refined at the flow's own process, so the ss verification decides |
| flight:liberty:sg13g2_inv_2/slow_1p08V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.156 of the bound (sg13g2_inv_2/A) |
| flight:liberty:sg13g2_inv_2/slow_1p35V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.156 of the bound (sg13g2_inv_2/A) |
| flight:liberty:sg13g2_inv_2/slow_1p00V_m55C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.156 of the bound (sg13g2_inv_2/A) |
| flight:liberty:sg13g2_inv_2/slow_1p00V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.156 of the bound (sg13g2_inv_2/A) |
| flight:liberty:sg13g2_nand2_1/slow_1p08V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.122 of the bound (sg13g2_nand2_1/A) |
| flight:liberty:sg13g2_nand2_1/slow_1p35V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.122 of the bound (sg13g2_nand2_1/A) |
| flight:liberty:sg13g2_nand2_1/slow_1p00V_m55C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.122 of the bound (sg13g2_nand2_1/A) |
| flight:liberty:sg13g2_nand2_1/slow_1p00V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.122 of the bound (sg13g2_nand2_1/A) |
| flight:liberty:sg13g2_nand3_1/slow_1p08V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.074 of the bound (sg13g2_nand3_1/A) |
| flight:liberty:sg13g2_nand3_1/slow_1p35V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.074 of the bound (sg13g2_nand3_1/A) |
| flight:liberty:sg13g2_nand3_1/slow_1p00V_m55C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.074 of the bound (sg13g2_nand3_1/A) |
| flight:liberty:sg13g2_nand3_1/slow_1p00V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.074 of the bound (sg13g2_nand3_1/A) |
| flight:liberty:sg13g2_buf_8/slow_1p08V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.081 of the bound (sg13g2_buf_8/A) |
| flight:liberty:sg13g2_buf_8/slow_1p35V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.081 of the bound (sg13g2_buf_8/A) |
| flight:liberty:sg13g2_buf_8/slow_1p00V_m55C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.081 of the bound (sg13g2_buf_8/A) |
| flight:liberty:sg13g2_buf_8/slow_1p00V_125C/present | left out of the library: every arc of the cell misses the bound, the worst by 1.081 of the bound (sg13g2_buf_8/A) |

## Timed paths

The path stage failed: paths at slow_1p00V_m55C: 1 of 15 runs failed:
  chain a21oi_1_B1_A1l_A2l at ss_1p00V_m55C: run failed, deck kept as build/failed/chain_a21oi_1_B1_A1l_A2l_at_ss_1p00V_m55C_8ee19de7.sp: ngspice exited with exit status: 1

## Inversion supply and worst corner

The inversion stage failed: the flow asks for path brackets, but no paths were timed

Decks: 2268 run, 167301 from the cache, 1 failed. Of the decks run, 186 ran as entries of 71 grouped ngspice runs, and 55 entries that failed in their group ran again alone. The flow took 231 s with 6 ngspice workers.
