# Ebcor flight flow

Written by `ebcor flow` (ebcor 0.1.0). Every figure below comes from the project's own ngspice decks, run by this flow or taken from its cache (counts at the end).

Run: flight flow e2bd0527f3c1 commit 14000068c3a4. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c.

## Time step

| steps per edge | reltol | entries | worst change (%) | at |
|---|---|---|---|---|
| 40 | 1e-4 | 399 | 0.437 | sg13g2_nand3_1/A->Y [B=1,C=1] at tt_1p65V_150C slew 1.263 load 0.001 |
| 80 | 5e-5 | 399 | 0.105 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] at tt_1p65V_150C slew 1.263 load 0.001 |

## Index grids

| cell | slews | loads | rounds | worst cell centre (bound) | at | within budget | share met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 13 | 12 | 3 | 0.655 | sg13g2_inv_2/A->Y [none] at tt_1p65V_150C slew 1.8852 load 0.004728 | true | false |
| sg13g2_nand2_1 | 13 | 12 | 3 | 0.541 | sg13g2_nand2_1/A->Y [B=1] at tt_1p65V_150C slew 2.1963 load 0.003518 | true | false |
| sg13g2_nand3_1 | 13 | 12 | 3 | 0.659 | sg13g2_nand3_1/A->Y [B=1,C=1] at tt_1p65V_150C slew 1.5741 load 0.003518 | false | false |
| sg13g2_a21oi_1 | 13 | 13 | 3 | 0.618 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] at tt_1p65V_150C slew 0.0381 load 0.013209 | false | false |
| sg13g2_xnor2_1 | 13 | 12 | 3 | 0.594 | sg13g2_xnor2_1/B->Y [A=0] at tt_1p65V_150C slew 1.5741 load 0.003518 | true | false |
| sg13g2_mux2_1 | 10 | 11 | 3 | 0.395 | sg13g2_mux2_1/A1->X [A0=1,S=1] at tt_1p65V_150C slew 0.9519 load 0.007738 | true | true |
| sg13g2_buf_8 | 9 | 10 | 3 | 0.368 | sg13g2_buf_8/A->X [none] at tt_1p65V_150C slew 1.8852 load 0.032146 | true | true |

## Families

20 training points, 3155 entries for each family.

| family | k | energy kept | amplification | leave-one-out worst (bound) | share met |
|---|---|---|---|---|---|
| cell_rise | 12 | 0.99999990 | 24.09 | 0.158 | true |
| cell_fall | 14 | 0.99999996 | 31.26 | 0.311 | true |
| rise_transition | 10 | 0.99999938 | 58.70 | 0.398 | true |
| fall_transition | 13 | 0.99999990 | 31.70 | 0.323 | true |

## Predictions

| target | V | C | arc and capacitance decks | extrapolation |
|---|---|---|---|---|
| typ_1p20V_25C | 1.2 | 25 | 61 | no |
| typ_1p50V_25C | 1.5 | 25 | 61 | no |
| verify_1p15V_35C | 1.15 | 35 | 61 | no |
| verify_0p95V_m30C | 0.95 | -30 | 61 | no |
| verify_1p55V_110C | 1.55 | 110 | 61 | no |
| flight_1p00V_m55C | 1 | -55 | 61 | yes, outside -40 C to 125 C |
| flight_1p00V_125C | 1 | 125 | 61 | no |
| flight_1p20V_m55C | 1.2 | -55 | 61 | yes, outside -40 C to 125 C |
| flight_1p20V_125C | 1.2 | 125 | 61 | no |

## Unseen points

| target | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |
|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | 3109 | 4.581 | sg13g2_a21oi_1/B1/default [default] fall_transition slew 2.5074 load 0.001 | 2652 | 20.944 | sg13g2_xnor2_1/B/default [default] fall_transition slew 2.1963 load 0.006006 | 3155 |
| verify_0p95V_m30C | 3109 | 1.341 | sg13g2_mux2_1/A0/default [default] fall_transition slew 0.4851 load 0.015778 | 2652 | 26.132 | sg13g2_xnor2_1/A/default [default] rise_transition slew 2.1963 load 0.008907 | 3155 |
| verify_1p55V_110C | 3109 | 2.887 | sg13g2_a21oi_1/B1/default [default] fall_transition slew 0.9519 load 0.004837 | 2652 | 24.531 | sg13g2_xnor2_1/A/default [default] fall_transition slew 2.1963 load 0.019589 | 3155 |
| flight_1p00V_m55C | 3109 | 2.298 | sg13g2_mux2_1/A1/default [default] rise_transition slew 2.5074 load 0.0234 | 2652 | 26.948 | sg13g2_xnor2_1/A/default [default] rise_transition slew 2.1963 load 0.008907 | 3155 |
| flight_1p00V_125C | 3109 | 3.297 | sg13g2_a21oi_1/B1/default [default] fall_transition slew 2.5074 load 0.003262 | 2652 | 21.444 | sg13g2_xnor2_1/A/default [default] fall_transition slew 2.1963 load 0.003518 | 3155 |
| flight_1p20V_m55C | 3109 | 35.425 | sg13g2_xnor2_1/B/default [default] rise_transition slew 0.3294 load 0.007174 | 2652 | 28.029 | sg13g2_xnor2_1/B/default [default] rise_transition slew 1.10745 load 0.006006 | 3155 |
| flight_1p20V_125C | 3109 | 25.530 | sg13g2_xnor2_1/A/default [default] fall_transition slew 0.9519 load 0.010639 | 2652 | 19.519 | sg13g2_xnor2_1/B/default [default] rise_transition slew 0.40725 load 0.006006 | 3155 |

## Written arcs

Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the slowest side state of the direct runs, with that state's transition.

| arc | worst on grid | at | worst off grid | at | written |
|---|---|---|---|---|---|
| sg13g2_inv_2/A | 0.365 | sg13g2_inv_2/A->Y [none] rise_transition slew 0.0966 load 0.006841 | 0.711 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 | yes |
| sg13g2_nand2_1/A | 0.378 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.002199 | 0.608 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.4851 load 0.0312 | yes |
| sg13g2_nand2_1/B | 0.347 | sg13g2_nand2_1/B->Y [A=1] rise_transition slew 0.0966 load 0.001 | 0.588 | sg13g2_nand2_1/B->Y [A=1] rise_transition slew 0.4851 load 0.0312 | yes |
| sg13g2_nand3_1/B | 0.384 | sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise slew 0.0186 load 0.3 | 0.676 | sg13g2_nand3_1/B->Y [A=1,C=1] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_nand3_1/C | 0.385 | sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise slew 0.0186 load 0.3 | 0.657 | sg13g2_nand3_1/C->Y [A=1,B=1] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_nand3_1/A | 0.417 | sg13g2_nand3_1/A->Y [B=1,C=1] rise_transition slew 0.0966 load 0.001 | 0.731 | sg13g2_nand3_1/A->Y [B=1,C=1] rise_transition slew 0.0381 load 0.003518 | yes |
| sg13g2_a21oi_1/A1 | 0.338 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] rise_transition slew 0.174 load 0.001 | 0.555 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] rise_transition slew 0.0381 load 0.002731 | yes |
| sg13g2_a21oi_1/A2 | 0.233 | sg13g2_a21oi_1/A2->Y [A1=1,B1=0] rise_transition slew 0.174 load 0.001 | 0.511 | sg13g2_a21oi_1/A2->Y [A1=1,B1=0] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/!A1&!A2 | 0.446 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0966 load 0.001 | 0.770 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/!A1&A2 | 0.516 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.1353 load 0.001 | 0.823 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/A1&!A2 | 0.341 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] rise_transition slew 0.1353 load 0.001 | 0.740 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/A/!B | 0.207 | sg13g2_xnor2_1/A->Y [B=0] fall_transition slew 0.2517 load 0.002199 | 0.350 | sg13g2_xnor2_1/A->Y [B=0] fall_transition slew 0.1353 load 0.0016 | yes |
| sg13g2_xnor2_1/A/B | 0.369 | sg13g2_xnor2_1/A->Y [B=1] rise_transition slew 0.2517 load 0.001 | 0.323 | sg13g2_xnor2_1/A->Y [B=1] rise_transition slew 0.29055 load 0.0016 | yes |
| sg13g2_xnor2_1/B/!A | 0.351 | sg13g2_xnor2_1/B->Y [A=0] rise_transition slew 0.174 load 0.001 | 0.481 | sg13g2_xnor2_1/B->Y [A=0] rise_transition slew 0.1353 load 0.0016 | yes |
| sg13g2_xnor2_1/B/A | 0.242 | sg13g2_xnor2_1/B->Y [A=1] rise_transition slew 0.6408 load 0.004837 | 0.306 | sg13g2_xnor2_1/B->Y [A=1] rise_transition slew 0.79635 load 0.003518 | yes |
| sg13g2_mux2_1/A0/!A1&!S | 0.403 | sg13g2_mux2_1/A0->X [A1=0,S=0] fall_transition slew 0.3294 load 0.002199 | 0.596 | sg13g2_mux2_1/A0->X [A1=0,S=0] fall_transition slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A0/A1&!S | 0.487 | sg13g2_mux2_1/A0->X [A1=1,S=0] fall_transition slew 0.3294 load 0.001 | 0.545 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 0.9519 load 0.003518 | yes |
| sg13g2_mux2_1/A1/!A0&S | 0.405 | sg13g2_mux2_1/A1->X [A0=0,S=1] fall_transition slew 0.3294 load 0.002199 | 0.596 | sg13g2_mux2_1/A1->X [A0=0,S=1] fall_transition slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A1/A0&S | 0.491 | sg13g2_mux2_1/A1->X [A0=1,S=1] fall_transition slew 0.3294 load 0.001 | 0.546 | sg13g2_mux2_1/A1->X [A0=1,S=1] rise_transition slew 0.9519 load 0.003518 | yes |
| sg13g2_mux2_1/S/!A0&A1 | 0.318 | sg13g2_mux2_1/S->X [A0=0,A1=1] fall_transition slew 0.3294 load 0.001 | 0.421 | sg13g2_mux2_1/S->X [A0=0,A1=1] rise_transition slew 0.9519 load 0.0016 | yes |
| sg13g2_mux2_1/S/A0&!A1 | 0.173 | sg13g2_mux2_1/S->X [A0=1,A1=0] fall_transition slew 0.3294 load 0.004837 | 0.264 | sg13g2_mux2_1/S->X [A0=1,A1=0] cell_rise slew 0.9519 load 0.003518 | yes |
| sg13g2_buf_8/A | 0.393 | sg13g2_buf_8/A->X [none] rise_transition slew 0.174 load 0.001 | 0.560 | sg13g2_buf_8/A->X [none] rise_transition slew 0.9519 load 0.032146 | yes |
| sg13g2_a21oi_1/B1/default | 4.581 | sg13g2_a21oi_1/B1/default [default] fall_transition slew 2.5074 load 0.001 | 2.468 | sg13g2_a21oi_1/B1/default [default] fall_transition slew 2.1963 load 0.0016 | left out |
| sg13g2_xnor2_1/A/default | 25.530 | sg13g2_xnor2_1/A/default [default] fall_transition slew 0.9519 load 0.010639 | 26.948 | sg13g2_xnor2_1/A/default [default] rise_transition slew 2.1963 load 0.008907 | left out |
| sg13g2_xnor2_1/B/default | 35.425 | sg13g2_xnor2_1/B/default [default] rise_transition slew 0.3294 load 0.007174 | 28.029 | sg13g2_xnor2_1/B/default [default] rise_transition slew 1.10745 load 0.006006 | left out |
| sg13g2_mux2_1/A0/default | 2.297 | sg13g2_mux2_1/A0/default [default] rise_transition slew 2.5074 load 0.0234 | 1.765 | sg13g2_mux2_1/A0/default [default] fall_transition slew 2.1963 load 0.019589 | left out |
| sg13g2_mux2_1/A1/default | 2.298 | sg13g2_mux2_1/A1/default [default] rise_transition slew 2.5074 load 0.0234 | 1.760 | sg13g2_mux2_1/A1/default [default] fall_transition slew 1.5741 load 0.013209 | left out |
| sg13g2_mux2_1/S/default | 3.733 | sg13g2_mux2_1/S/default [default] fall_transition slew 1.263 load 0.0234 | 7.609 | sg13g2_mux2_1/S/default [default] fall_transition slew 2.1963 load 0.007738 | left out |

Worst unseen-point error of the arcs that the libraries hold, in units of the bound:

| target | arcs written | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|
| verify_1p15V_35C | 22 of 28 arcs | 0.295 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] rise_transition slew 0.1353 load 0.001 | 0.770 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0381 load 0.0016 |
| verify_0p95V_m30C | 22 of 28 arcs | 0.491 | sg13g2_mux2_1/A1->X [A0=1,S=1] fall_transition slew 0.3294 load 0.001 | 0.684 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 |
| verify_1p55V_110C | 22 of 28 arcs | 0.432 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 2.5074 load 0.001 | 0.655 | sg13g2_inv_2/A->Y [none] cell_fall slew 1.8852 load 0.004728 |
| flight_1p00V_m55C | 22 of 28 arcs | 0.516 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.1353 load 0.001 | 0.689 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 |
| flight_1p00V_125C | 22 of 28 arcs | 0.194 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.0966 load 0.002199 | 0.743 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] fall_transition slew 0.0381 load 0.0016 |
| flight_1p20V_m55C | 22 of 28 arcs | 0.440 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 0.743 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 |
| flight_1p20V_125C | 22 of 28 arcs | 0.294 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 0.823 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 |

## DEIM against a uniform subsample

The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold (6 left out).

| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |
|---|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | 46 | 0.295 | 0.770 | 47 | 0.913 | sg13g2_inv_2/A->Y [none] cell_rise slew 2.5074 load 0.001 | 0.907 | none |
| verify_0p95V_m30C | 46 | 0.491 | 0.684 | 47 | 1.443 | sg13g2_inv_2/A->Y [none] cell_rise slew 2.5074 load 0.001 | 0.900 | none |
| verify_1p55V_110C | 46 | 0.432 | 0.655 | 47 | 1.740 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall slew 2.5074 load 0.001 | 1.850 | none |
| flight_1p00V_m55C | 46 | 0.516 | 0.689 | 47 | 1.613 | sg13g2_mux2_1/S->X [A0=0,A1=1] rise_transition slew 2.5074 load 0.001 | 1.393 | none |
| flight_1p00V_125C | 46 | 0.194 | 0.743 | 47 | 1.266 | sg13g2_inv_2/A->Y [none] cell_fall slew 2.5074 load 0.001 | 0.944 | none |
| flight_1p20V_m55C | 46 | 0.440 | 0.743 | 47 | 1.522 | sg13g2_mux2_1/S->X [A0=0,A1=1] rise_transition slew 2.5074 load 0.001 | 1.443 | none |
| flight_1p20V_125C | 46 | 0.294 | 0.823 | 47 | 0.410 | sg13g2_inv_2/A->Y [none] cell_fall slew 2.5074 load 0.001 | 0.818 | none |

### Histograms

Unseen-entry errors on the grid, in units of the bound, summed over 7 verified point(s). Both selections are counted over the same 21441 entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.

| group | selection | 0-0.1 | 0.1-0.2 | 0.2-0.4 | 0.4-0.6 | 0.6-0.8 | 0.8-1 | 1-2 | 2-5 | 5-10 | >10 | NaN | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| family cell_rise | DEIM | 21110 | 288 | 43 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 21441 |
| family cell_rise | uniform | 18427 | 1825 | 921 | 224 | 31 | 5 | 8 | 0 | 0 | 0 | 0 | 21441 |
| family cell_fall | DEIM | 21407 | 34 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 21441 |
| family cell_fall | uniform | 20381 | 747 | 261 | 26 | 12 | 7 | 7 | 0 | 0 | 0 | 0 | 21441 |
| family rise_transition | DEIM | 20249 | 920 | 261 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 21441 |
| family rise_transition | uniform | 17316 | 1950 | 1397 | 502 | 176 | 68 | 32 | 0 | 0 | 0 | 0 | 21441 |
| family fall_transition | DEIM | 19490 | 1838 | 103 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 21441 |
| family fall_transition | uniform | 18172 | 2054 | 931 | 206 | 67 | 10 | 1 | 0 | 0 | 0 | 0 | 21441 |
| cell sg13g2_inv_2 | DEIM | 3951 | 227 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4200 |
| cell sg13g2_inv_2 | uniform | 3491 | 395 | 229 | 72 | 12 | 1 | 0 | 0 | 0 | 0 | 0 | 4200 |
| cell sg13g2_nand2_1 | DEIM | 8162 | 344 | 34 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8540 |
| cell sg13g2_nand2_1 | uniform | 7233 | 742 | 403 | 127 | 28 | 4 | 3 | 0 | 0 | 0 | 0 | 8540 |
| cell sg13g2_nand3_1 | DEIM | 11996 | 489 | 86 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 12572 |
| cell sg13g2_nand3_1 | uniform | 10585 | 1087 | 624 | 205 | 53 | 12 | 6 | 0 | 0 | 0 | 0 | 12572 |
| cell sg13g2_a21oi_1 | DEIM | 21761 | 1026 | 81 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 22876 |
| cell sg13g2_a21oi_1 | uniform | 19272 | 2036 | 1162 | 299 | 83 | 19 | 5 | 0 | 0 | 0 | 0 | 22876 |
| cell sg13g2_xnor2_1 | DEIM | 16769 | 327 | 40 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 17136 |
| cell sg13g2_xnor2_1 | uniform | 15225 | 1161 | 535 | 129 | 47 | 21 | 18 | 0 | 0 | 0 | 0 | 17136 |
| cell sg13g2_mux2_1 | DEIM | 17195 | 608 | 133 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 17948 |
| cell sg13g2_mux2_1 | uniform | 16197 | 1030 | 507 | 118 | 54 | 29 | 13 | 0 | 0 | 0 | 0 | 17948 |
| cell sg13g2_buf_8 | DEIM | 2422 | 59 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2492 |
| cell sg13g2_buf_8 | uniform | 2293 | 125 | 50 | 8 | 9 | 4 | 3 | 0 | 0 | 0 | 0 | 2492 |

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
| sg13g2_xnor2_1 | cell_rise | 8 | 0.99999893 | 13.93 | 0.247 |
| sg13g2_xnor2_1 | cell_fall | 7 | 0.99999741 | 12.76 | 0.396 |
| sg13g2_xnor2_1 | rise_transition | 6 | 0.99999131 | 23.21 | 0.396 |
| sg13g2_xnor2_1 | fall_transition | 8 | 0.99999926 | 20.47 | 0.277 |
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
| verify_1p15V_35C | 46 | 0.295 | 0.770 | 142 | 0.318 | sg13g2_nand2_1/B->Y [A=1] cell_rise slew 2.5074 load 0.108 | 0.809 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0381 load 0.0016 |
| verify_0p95V_m30C | 46 | 0.491 | 0.684 | 142 | 0.879 | sg13g2_nand2_1/B->Y [A=1] fall_transition slew 1.8852 load 0.001 | 0.752 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 |
| verify_1p55V_110C | 46 | 0.432 | 0.655 | 142 | 0.285 | sg13g2_buf_8/A->X [none] cell_fall slew 2.5074 load 1.44 | 0.663 | sg13g2_nand3_1/A->Y [B=1,C=1] fall_transition slew 0.0381 load 0.003518 |
| flight_1p00V_m55C | 46 | 0.516 | 0.689 | 142 | 1.070 | sg13g2_nand2_1/B->Y [A=1] fall_transition slew 1.8852 load 0.001 | 0.765 | sg13g2_inv_2/A->Y [none] fall_transition slew 1.8852 load 0.004728 |
| flight_1p00V_125C | 46 | 0.194 | 0.743 | 142 | 0.402 | sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise slew 0.0186 load 0.0234 | 0.770 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] fall_transition slew 0.0381 load 0.0016 |
| flight_1p20V_m55C | 46 | 0.440 | 0.743 | 142 | 0.487 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 0.742 | sg13g2_inv_2/A->Y [none] rise_transition slew 1.8852 load 0.037869 |
| flight_1p20V_125C | 46 | 0.294 | 0.823 | 142 | 0.422 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise slew 1.263 load 0.001 | 0.816 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 |

## Shares not met

| pending key | reason |
|---|---|
| ebcor:flight:grid:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.655 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at tt_1p65V_150C slew 1.8852 load 0.004728 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.541 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at tt_1p65V_150C slew 2.1963 load 0.003518 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_nand3_1 | bilinear interpolation at the cell centres reaches 0.659 of the bound (share 0.40) at sg13g2_nand3_1/A->Y [B=1,C=1] at tt_1p65V_150C slew 1.5741 load 0.003518 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_a21oi_1 | bilinear interpolation at the cell centres reaches 0.618 of the bound (share 0.40) at sg13g2_a21oi_1/B1->Y [A1=0,A2=1] at tt_1p65V_150C slew 0.0381 load 0.013209 with a 13x13 grid |
| ebcor:flight:grid:sg13g2_xnor2_1 | bilinear interpolation at the cell centres reaches 0.594 of the bound (share 0.40) at sg13g2_xnor2_1/B->Y [A=0] at tt_1p65V_150C slew 1.5741 load 0.003518 with a 13x12 grid |
| ebcor:flight:arc:sg13g2_a21oi_1/B1/default | left out of every library of the run: unseen-point error 4.581 of the bound at verify_1p15V_35C (sg13g2_a21oi_1/B1/default [default] fall_transition slew 2.5074 load 0.001) |
| ebcor:flight:arc:sg13g2_mux2_1/A0/default | left out of every library of the run: unseen-point error 2.297 of the bound at flight_1p00V_m55C (sg13g2_mux2_1/A0/default [default] rise_transition slew 2.5074 load 0.0234) |
| ebcor:flight:arc:sg13g2_mux2_1/A1/default | left out of every library of the run: unseen-point error 2.298 of the bound at flight_1p00V_m55C (sg13g2_mux2_1/A1/default [default] rise_transition slew 2.5074 load 0.0234) |
| ebcor:flight:arc:sg13g2_mux2_1/S/default | left out of every library of the run: unseen-point error 7.609 of the bound at verify_1p15V_35C (sg13g2_mux2_1/S/default [default] fall_transition slew 2.1963 load 0.007738) |
| ebcor:flight:arc:sg13g2_xnor2_1/A/default | left out of every library of the run: unseen-point error 26.948 of the bound at flight_1p00V_m55C (sg13g2_xnor2_1/A/default [default] rise_transition slew 2.1963 load 0.008907) |
| ebcor:flight:arc:sg13g2_xnor2_1/B/default | left out of every library of the run: unseen-point error 35.425 of the bound at flight_1p20V_m55C (sg13g2_xnor2_1/B/default [default] rise_transition slew 0.3294 load 0.007174) |

Decks: 0 run, 150407 from the cache, 0 failed. The flow took 20 s with 2 ngspice workers.
