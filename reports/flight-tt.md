# Ebcor flight flow

Written by `ebcor flow` (ebcor 0.1.0). Every figure below comes from the project's own ngspice decks, run by this flow or taken from its cache (counts at the end).

Run: flight flow ce32460bb7c7 commit dae246e32bd5. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c.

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
| verify_1p15V_35C | tt | 1.15 | 35 | tt | 61 | no | 4 of 24 (7 points) | 1.631 at sg13g2_xnor2_1/B/default fall_transition | 0.887 at sg13g2_xnor2_1/A/default cell_fall |
| verify_0p95V_m30C | tt | 0.95 | -30 | tt | 61 | no | 5 of 24 (5 points) | 1.448 at sg13g2_xnor2_1/B/default fall_transition | 0.924 at sg13g2_xnor2_1/B/default cell_rise |
| verify_1p55V_110C | tt | 1.55 | 110 | tt | 61 | no | 5 of 24 (5 points) | 1.859 at sg13g2_xnor2_1/B/default fall_transition | 0.930 at sg13g2_xnor2_1/A/default cell_fall |
| flight_1p00V_m55C | tt | 1 | -55 | tt | 61 | model extrapolation, outside -40 C to 125 C | 4 of 24 (5 points) | 1.212 at sg13g2_xnor2_1/B/default cell_fall | 0.730 at sg13g2_xnor2_1/A/default cell_fall |
| flight_1p00V_125C | tt | 1 | 125 | tt | 61 | no | 4 of 24 (4 points) | 2.232 at sg13g2_xnor2_1/B/default fall_transition | 0.979 at sg13g2_xnor2_1/B/default cell_fall |
| flight_1p20V_m55C | tt | 1.2 | -55 | tt | 61 | model extrapolation, outside -40 C to 125 C | 5 of 24 (5 points) | 2.407 at sg13g2_xnor2_1/B/default fall_transition | 0.974 at sg13g2_xnor2_1/B/default cell_fall |
| flight_1p20V_125C | tt | 1.2 | 125 | tt | 61 | no | 4 of 24 (6 points) | 3.162 at sg13g2_xnor2_1/B/default fall_transition | 0.947 at sg13g2_xnor2_1/B/default cell_fall |

A default table is checked on an 8 by 8 sub-grid of every grid cell: its bilinear lookup against the largest of its side states' lookups, in units of the interpolation share (2% or 0.8 ps). Where a bend exceeds the share, the table gains index points at the crossings of its side states, each value the largest of their lookups there, and no deck is run for it.

## Unseen points

| target | process | basis | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |
|---|---|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | tt | tt | 3109 | 0.295 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] rise_transition slew 0.1353 load 0.001 | 2652 | 0.770 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0381 load 0.0016 | 3155 |
| verify_0p95V_m30C | tt | tt | 3109 | 0.491 | sg13g2_mux2_1/A1->X [A0=1,S=1] fall_transition slew 0.3294 load 0.001 | 2652 | 0.684 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 | 3155 |
| verify_1p55V_110C | tt | tt | 3109 | 0.432 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 2.5074 load 0.001 | 2652 | 0.668 | sg13g2_xnor2_1/B->Y [A=0] rise_transition slew 0.0381 load 0.0016 | 3155 |
| flight_1p00V_m55C | tt | tt | 3109 | 0.516 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.1353 load 0.001 | 2652 | 0.689 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 | 3155 |
| flight_1p00V_125C | tt | tt | 3109 | 0.194 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.0966 load 0.002199 | 2652 | 0.743 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] fall_transition slew 0.0381 load 0.0016 | 3155 |
| flight_1p20V_m55C | tt | tt | 3109 | 0.438 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 2652 | 0.743 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 | 3155 |
| flight_1p20V_125C | tt | tt | 3109 | 0.295 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 2652 | 0.823 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 | 3155 |

## Written arcs

Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the largest value over its side states in the direct runs, delay and transition each on its own.

| arc | worst on grid | at | worst off grid | at | written |
|---|---|---|---|---|---|
| sg13g2_inv_2/A | 0.364 | sg13g2_inv_2/A->Y [none] rise_transition slew 0.0966 load 0.006841 | 0.711 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 | yes |
| sg13g2_nand2_1/A | 0.377 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.002199 | 0.608 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.4851 load 0.0312 | yes |
| sg13g2_nand2_1/B | 0.347 | sg13g2_nand2_1/B->Y [A=1] rise_transition slew 0.0966 load 0.001 | 0.587 | sg13g2_nand2_1/B->Y [A=1] rise_transition slew 0.4851 load 0.0312 | yes |
| sg13g2_nand3_1/B | 0.384 | sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise slew 0.0186 load 0.3 | 0.677 | sg13g2_nand3_1/B->Y [A=1,C=1] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_nand3_1/C | 0.385 | sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise slew 0.0186 load 0.3 | 0.657 | sg13g2_nand3_1/C->Y [A=1,B=1] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_nand3_1/A | 0.416 | sg13g2_nand3_1/A->Y [B=1,C=1] rise_transition slew 0.0966 load 0.001 | 0.731 | sg13g2_nand3_1/A->Y [B=1,C=1] rise_transition slew 0.0381 load 0.003518 | yes |
| sg13g2_a21oi_1/A1 | 0.338 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] rise_transition slew 0.174 load 0.001 | 0.555 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] rise_transition slew 0.0381 load 0.002731 | yes |
| sg13g2_a21oi_1/A2 | 0.233 | sg13g2_a21oi_1/A2->Y [A1=1,B1=0] rise_transition slew 0.174 load 0.001 | 0.511 | sg13g2_a21oi_1/A2->Y [A1=1,B1=0] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/!A1&!A2 | 0.445 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0966 load 0.001 | 0.770 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/!A1&A2 | 0.516 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.1353 load 0.001 | 0.823 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_a21oi_1/B1/A1&!A2 | 0.340 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] rise_transition slew 0.1353 load 0.001 | 0.740 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/A/!B | 0.207 | sg13g2_xnor2_1/A->Y [B=0] fall_transition slew 0.2517 load 0.002199 | 0.528 | sg13g2_xnor2_1/A->Y [B=0] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/A/B | 0.368 | sg13g2_xnor2_1/A->Y [B=1] rise_transition slew 0.2517 load 0.001 | 0.322 | sg13g2_xnor2_1/A->Y [B=1] rise_transition slew 0.29055 load 0.0016 | yes |
| sg13g2_xnor2_1/B/!A | 0.351 | sg13g2_xnor2_1/B->Y [A=0] rise_transition slew 0.174 load 0.001 | 0.668 | sg13g2_xnor2_1/B->Y [A=0] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/B/A | 0.241 | sg13g2_xnor2_1/B->Y [A=1] rise_transition slew 0.6408 load 0.004837 | 0.305 | sg13g2_xnor2_1/B->Y [A=1] rise_transition slew 0.79635 load 0.003518 | yes |
| sg13g2_mux2_1/A0/!A1&!S | 0.403 | sg13g2_mux2_1/A0->X [A1=0,S=0] fall_transition slew 0.3294 load 0.002199 | 0.596 | sg13g2_mux2_1/A0->X [A1=0,S=0] fall_transition slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A0/A1&!S | 0.487 | sg13g2_mux2_1/A0->X [A1=1,S=0] fall_transition slew 0.3294 load 0.001 | 0.545 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 0.9519 load 0.003518 | yes |
| sg13g2_mux2_1/A1/!A0&S | 0.405 | sg13g2_mux2_1/A1->X [A0=0,S=1] fall_transition slew 0.3294 load 0.002199 | 0.596 | sg13g2_mux2_1/A1->X [A0=0,S=1] fall_transition slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A1/A0&S | 0.491 | sg13g2_mux2_1/A1->X [A0=1,S=1] fall_transition slew 0.3294 load 0.001 | 0.545 | sg13g2_mux2_1/A1->X [A0=1,S=1] rise_transition slew 0.9519 load 0.003518 | yes |
| sg13g2_mux2_1/S/!A0&A1 | 0.318 | sg13g2_mux2_1/S->X [A0=0,A1=1] fall_transition slew 0.3294 load 0.001 | 0.420 | sg13g2_mux2_1/S->X [A0=0,A1=1] rise_transition slew 0.9519 load 0.0016 | yes |
| sg13g2_mux2_1/S/A0&!A1 | 0.173 | sg13g2_mux2_1/S->X [A0=1,A1=0] fall_transition slew 0.3294 load 0.004837 | 0.264 | sg13g2_mux2_1/S->X [A0=1,A1=0] cell_rise slew 0.9519 load 0.003518 | yes |
| sg13g2_buf_8/A | 0.392 | sg13g2_buf_8/A->X [none] rise_transition slew 0.174 load 0.001 | 0.559 | sg13g2_buf_8/A->X [none] rise_transition slew 0.9519 load 0.032146 | yes |
| sg13g2_a21oi_1/B1/default | 0.340 | sg13g2_a21oi_1/B1/default [default] rise_transition slew 0.1353 load 0.001 | 0.740 | sg13g2_a21oi_1/B1/default [default] fall_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/A/default | 0.207 | sg13g2_xnor2_1/A/default [default] fall_transition slew 0.2517 load 0.002199 | 0.528 | sg13g2_xnor2_1/A/default [default] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_xnor2_1/B/default | 0.351 | sg13g2_xnor2_1/B/default [default] rise_transition slew 0.174 load 0.001 | 0.668 | sg13g2_xnor2_1/B/default [default] rise_transition slew 0.0381 load 0.0016 | yes |
| sg13g2_mux2_1/A0/default | 0.403 | sg13g2_mux2_1/A0/default [default] fall_transition slew 0.3294 load 0.002199 | 0.596 | sg13g2_mux2_1/A0/default [default] fall_transition slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/A1/default | 0.405 | sg13g2_mux2_1/A1/default [default] fall_transition slew 0.3294 load 0.002199 | 0.596 | sg13g2_mux2_1/A1/default [default] fall_transition slew 0.2517 load 0.0016 | yes |
| sg13g2_mux2_1/S/default | 0.318 | sg13g2_mux2_1/S/default [default] fall_transition slew 0.3294 load 0.001 | 0.420 | sg13g2_mux2_1/S/default [default] rise_transition slew 0.9519 load 0.0016 | yes |

Worst unseen-point error of the arcs that the libraries hold, in units of the bound:

| target | arcs written | worst on grid | at | worst off grid | at |
|---|---|---|---|---|---|
| verify_1p15V_35C | 28 of 28 arcs | 0.295 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] rise_transition slew 0.1353 load 0.001 | 0.770 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0381 load 0.0016 |
| verify_0p95V_m30C | 28 of 28 arcs | 0.491 | sg13g2_mux2_1/A1->X [A0=1,S=1] fall_transition slew 0.3294 load 0.001 | 0.684 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 |
| verify_1p55V_110C | 28 of 28 arcs | 0.432 | sg13g2_mux2_1/A0->X [A1=1,S=0] rise_transition slew 2.5074 load 0.001 | 0.668 | sg13g2_xnor2_1/B->Y [A=0] rise_transition slew 0.0381 load 0.0016 |
| flight_1p00V_m55C | 28 of 28 arcs | 0.516 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.1353 load 0.001 | 0.689 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 |
| flight_1p00V_125C | 28 of 28 arcs | 0.194 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] fall_transition slew 0.0966 load 0.002199 | 0.743 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] fall_transition slew 0.0381 load 0.0016 |
| flight_1p20V_m55C | 28 of 28 arcs | 0.438 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 0.743 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 |
| flight_1p20V_125C | 28 of 28 arcs | 0.295 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 0.823 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 |

## DEIM against a uniform subsample

The uniform subsample places each family's k rows at the centres of k equal blocks of the row order and rebuilds with the same basis, from the direct values at those rows. Both are scored against the direct tables, in units of the bound, over the arcs that the libraries hold (0 left out).

| target | DEIM rows | DEIM worst on grid | DEIM worst off grid | uniform rows | uniform worst on grid | at | uniform worst off grid | singular |
|---|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | 46 | 0.295 | 0.770 | 47 | 0.941 | sg13g2_inv_2/A->Y [none] cell_rise slew 2.5074 load 0.001 | 1.075 | none |
| verify_0p95V_m30C | 46 | 0.491 | 0.684 | 47 | 3.085 | sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise slew 0.0186 load 0.039 | 1.331 | none |
| verify_1p55V_110C | 46 | 0.432 | 0.668 | 47 | 1.973 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall slew 2.5074 load 0.001 | 2.016 | none |
| flight_1p00V_m55C | 46 | 0.516 | 0.689 | 47 | 1.618 | sg13g2_mux2_1/S->X [A0=0,A1=1] rise_transition slew 2.5074 load 0.001 | 1.397 | none |
| flight_1p00V_125C | 46 | 0.194 | 0.743 | 47 | 1.426 | sg13g2_inv_2/A->Y [none] cell_fall slew 2.5074 load 0.001 | 0.893 | none |
| flight_1p20V_m55C | 46 | 0.438 | 0.743 | 47 | 1.522 | sg13g2_mux2_1/S->X [A0=0,A1=1] rise_transition slew 2.5074 load 0.001 | 1.443 | none |
| flight_1p20V_125C | 46 | 0.295 | 0.823 | 47 | 0.372 | sg13g2_nand2_1/A->Y [B=1] fall_transition slew 0.0966 load 0.002199 | 0.818 | none |

### Histograms

Unseen-entry errors on the grid, in units of the bound, summed over 7 verified point(s). Both selections are counted over the same 27118 entries, those that neither simulated, each entry once for every kind. Bins are closed at their upper edge.

| group | selection | 0-0.1 | 0.1-0.2 | 0.2-0.4 | 0.4-0.6 | 0.6-0.8 | 0.8-1 | 1-2 | 2-5 | 5-10 | >10 | NaN | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| family cell_rise | DEIM | 26746 | 329 | 43 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27118 |
| family cell_rise | uniform | 22407 | 2522 | 1332 | 484 | 236 | 71 | 54 | 12 | 0 | 0 | 0 | 27118 |
| family cell_fall | DEIM | 27072 | 46 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27118 |
| family cell_fall | uniform | 25632 | 1023 | 383 | 37 | 20 | 7 | 16 | 0 | 0 | 0 | 0 | 27118 |
| family rise_transition | DEIM | 25562 | 1220 | 325 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27118 |
| family rise_transition | uniform | 21891 | 2449 | 1788 | 618 | 226 | 97 | 49 | 0 | 0 | 0 | 0 | 27118 |
| family fall_transition | DEIM | 24650 | 2302 | 154 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27118 |
| family fall_transition | uniform | 16307 | 5601 | 3315 | 970 | 510 | 291 | 124 | 0 | 0 | 0 | 0 | 27118 |
| cell sg13g2_inv_2 | DEIM | 3951 | 227 | 22 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4200 |
| cell sg13g2_inv_2 | uniform | 3189 | 533 | 320 | 102 | 36 | 17 | 3 | 0 | 0 | 0 | 0 | 4200 |
| cell sg13g2_nand2_1 | DEIM | 8163 | 344 | 33 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8540 |
| cell sg13g2_nand2_1 | uniform | 6829 | 819 | 537 | 191 | 91 | 48 | 25 | 0 | 0 | 0 | 0 | 8540 |
| cell sg13g2_nand3_1 | DEIM | 11996 | 489 | 86 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 12572 |
| cell sg13g2_nand3_1 | uniform | 9948 | 1276 | 788 | 305 | 150 | 54 | 40 | 11 | 0 | 0 | 0 | 12572 |
| cell sg13g2_a21oi_1 | DEIM | 26197 | 1298 | 105 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27608 |
| cell sg13g2_a21oi_1 | uniform | 21332 | 3147 | 2047 | 608 | 280 | 123 | 70 | 1 | 0 | 0 | 0 | 27608 |
| cell sg13g2_xnor2_1 | DEIM | 25268 | 553 | 51 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 25872 |
| cell sg13g2_xnor2_1 | uniform | 21363 | 2174 | 1396 | 490 | 241 | 137 | 71 | 0 | 0 | 0 | 0 | 25872 |
| cell sg13g2_mux2_1 | DEIM | 26032 | 928 | 214 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 27188 |
| cell sg13g2_mux2_1 | uniform | 21516 | 3365 | 1618 | 395 | 181 | 82 | 31 | 0 | 0 | 0 | 0 | 27188 |
| cell sg13g2_buf_8 | DEIM | 2423 | 58 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2492 |
| cell sg13g2_buf_8 | uniform | 2060 | 281 | 112 | 18 | 13 | 5 | 3 | 0 | 0 | 0 | 0 | 2492 |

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
| verify_1p15V_35C | 46 | 0.295 | 0.770 | 143 | 0.318 | sg13g2_nand2_1/B->Y [A=1] cell_rise slew 2.5074 load 0.108 | 0.809 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] rise_transition slew 0.0381 load 0.0016 |
| verify_0p95V_m30C | 46 | 0.491 | 0.684 | 143 | 0.879 | sg13g2_nand2_1/B->Y [A=1] fall_transition slew 1.8852 load 0.001 | 0.752 | sg13g2_inv_2/A->Y [none] cell_rise slew 1.8852 load 0.004728 |
| verify_1p55V_110C | 46 | 0.432 | 0.668 | 143 | 0.285 | sg13g2_buf_8/A->X [none] cell_fall slew 2.5074 load 1.44 | 0.663 | sg13g2_nand3_1/A->Y [B=1,C=1] fall_transition slew 0.0381 load 0.003518 |
| flight_1p00V_m55C | 46 | 0.516 | 0.689 | 143 | 1.070 | sg13g2_nand2_1/B->Y [A=1] fall_transition slew 1.8852 load 0.001 | 0.765 | sg13g2_inv_2/A->Y [none] fall_transition slew 1.8852 load 0.004728 |
| flight_1p00V_125C | 46 | 0.194 | 0.743 | 143 | 0.402 | sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise slew 0.0186 load 0.0234 | 0.770 | sg13g2_a21oi_1/B1->Y [A1=0,A2=0] fall_transition slew 0.0381 load 0.0016 |
| flight_1p20V_m55C | 46 | 0.438 | 0.743 | 143 | 0.487 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0966 load 0.001 | 0.742 | sg13g2_inv_2/A->Y [none] rise_transition slew 1.8852 load 0.037869 |
| flight_1p20V_125C | 46 | 0.295 | 0.823 | 143 | 0.422 | sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise slew 1.263 load 0.001 | 0.816 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] rise_transition slew 0.0381 load 0.0016 |

## Shares not met

| pending key | reason |
|---|---|
| ebcor:flight:grid:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.655 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at tt_1p65V_150C slew 1.8852 load 0.004728 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.541 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at tt_1p65V_150C slew 2.1963 load 0.003518 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_nand3_1 | bilinear interpolation at the cell centres reaches 0.659 of the bound (share 0.40) at sg13g2_nand3_1/A->Y [B=1,C=1] at tt_1p65V_150C slew 1.5741 load 0.003518 with a 13x12 grid |
| ebcor:flight:grid:sg13g2_a21oi_1 | bilinear interpolation at the cell centres reaches 0.618 of the bound (share 0.40) at sg13g2_a21oi_1/B1->Y [A1=0,A2=1] at tt_1p65V_150C slew 0.0381 load 0.013209 with a 13x13 grid |
| ebcor:flight:grid:sg13g2_xnor2_1 | bilinear interpolation at the cell centres reaches 0.667 of the bound (share 0.40) at sg13g2_xnor2_1/B/default [default] at tt_1p65V_150C slew 0.1353 load 0.019589 with a 13x12 grid |
| ebcor:flight:sdf:flight_1p00V_m55C | at flight_1p00V_m55C the SDF read back gives worst path a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v at 1.08894 ns, where Liberty gave a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v at 1.08816 ns, 0.780 ps apart; the paths pass the non_unate pins sg13g2_xnor2_1/A, and write_sdf gives each output edge of such a pin one delay for both input edges |
| ebcor:flight:sdf:flight_1p20V_m55C | at flight_1p20V_m55C the SDF read back gives worst path a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v at 0.67166 ns, where Liberty gave a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v at 0.67115 ns, 0.510 ps apart; the paths pass the non_unate pins sg13g2_xnor2_1/A, and write_sdf gives each output edge of such a pin one delay for both input edges |

## Timed paths

Run: flight flow ce32460bb7c7 commit dae246e32bd5

OpenSTA times each path with tcl/time_paths.tcl on the written Liberty, with an input transition of 0.1 ns and a load of 0.01 pF on every output, and ngspice simulates the same netlist with the kit's subcircuits at the same point. The error is OpenSTA's delay against ngspice's, and the bound is 10%.

Each simulated adder path is also timed under its own vector: set_case_analysis sets every other primary input, and tcl/time_paths.tcl disables every arc that OpenSTA then lists as disabled by a constant: each arc whose `when` is false, the default arc of each pin whose side inputs are constant, and the arcs of constant inputs. OpenSTA's default timing takes the largest arc over the side states at such a pin, while the simulation holds one vector, so the first error holds that spread and the second does not. Both are held to the bound.

| point | paths | worst error | worst path | worst adder error under its vector | that path |
|---|---|---|---|---|---|
| flight_1p00V_m55C | 49 | +5.00% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +1.67% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p00V_125C | 49 | +6.95% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +3.43% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p20V_m55C | 49 | +6.72% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +2.59% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p20V_125C | 49 | +7.98% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +4.01% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_1p15V_35C | 49 | +6.98% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +2.80% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_0p95V_m30C | 49 | +4.72% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +1.31% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_1p55V_110C | 49 | +9.64% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +4.83% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |

### flight_1p00V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.08894 ns.

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.32628 | not timed (sides tied) | 0.32855 | -0.69% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.32624 | not timed (sides tied) | 0.33026 | -1.22% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.58176 | not timed (sides tied) | 0.57905 | +0.47% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.59502 | not timed (sides tied) | 0.59256 | +0.42% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.63639 | not timed (sides tied) | 0.64514 | -1.36% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.65157 | not timed (sides tied) | 0.64555 | +0.93% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.90668 | not timed (sides tied) | 0.90774 | -0.12% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.92953 | not timed (sides tied) | 0.90688 | +2.50% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.95563 | not timed (sides tied) | 0.96451 | -0.92% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.97810 | not timed (sides tied) | 0.94734 | +3.25% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.81936 | not timed (sides tied) | 0.80250 | +2.10% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.84131 | not timed (sides tied) | 0.82394 | +2.11% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.89771 | not timed (sides tied) | 0.92421 | -2.87% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.88919 | not timed (sides tied) | 0.89761 | -0.94% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.98895 | not timed (sides tied) | 1.02440 | -3.46% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.98529 | not timed (sides tied) | 0.98479 | +0.05% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.53179 | not timed (sides tied) | 0.53529 | -0.65% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.52185 | not timed (sides tied) | 0.53076 | -1.68% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.64592 | not timed (sides tied) | 0.64047 | +0.85% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.62753 | not timed (sides tied) | 0.62977 | -0.36% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.72125 | not timed (sides tied) | 0.73311 | -1.62% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.70487 | not timed (sides tied) | 0.71312 | -1.16% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22095 | not timed (sides tied) | 1.26118 | -3.19% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22498 | not timed (sides tied) | 1.22202 | +0.24% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.30953 | not timed (sides tied) | 1.33268 | -1.74% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.40215 | not timed (sides tied) | 1.42796 | -1.81% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.10614 | not timed (sides tied) | 1.11200 | -0.53% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.11129 | not timed (sides tied) | 1.09627 | +1.37% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.20597 | not timed (sides tied) | 1.21482 | -0.73% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.36747 | not timed (sides tied) | 1.41313 | -3.23% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.22125 | not timed (sides tied) | 1.21921 | +0.17% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.49065 | not timed (sides tied) | 1.45560 | +2.41% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.21475 | not timed (sides tied) | 1.19984 | +1.24% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.50997 | not timed (sides tied) | 1.47556 | +2.33% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.21599 | not timed (sides tied) | 1.21427 | +0.14% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.49032 | not timed (sides tied) | 1.45528 | +2.41% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.21556 | not timed (sides tied) | 1.20059 | +1.25% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.51283 | not timed (sides tied) | 1.47822 | +2.34% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.40802 | not timed (sides tied) | 1.41725 | -0.65% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.68600 | not timed (sides tied) | 1.66699 | +1.14% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.92002 | not timed (sides tied) | 1.91907 | +0.05% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.91900 | not timed (sides tied) | 1.88785 | +1.65% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.65529 | not timed (sides tied) | 0.68006 | -3.64% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.73616 | not timed (sides tied) | 0.74320 | -0.95% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.08816 | 1.05366 | 1.03636 | +5.00% | +1.67% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.08816 | 1.05366 | 1.03636 | +5.00% | +1.67% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.08393 | 1.04943 | 1.04322 | +3.90% | +0.60% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.07324 | 1.02950 | 1.03040 | +4.16% | -0.09% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.06400 | 1.02950 | 1.03040 | +3.26% | -0.09% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 1.08629 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.08629 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.08629 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.08629 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.08205 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.08205 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.07137 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 1.07137 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

### flight_1p00V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.01418 ns.

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.30388 | not timed (sides tied) | 0.30020 | +1.23% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.30415 | not timed (sides tied) | 0.30153 | +0.87% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.54077 | not timed (sides tied) | 0.53307 | +1.44% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.55274 | not timed (sides tied) | 0.54495 | +1.43% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.59668 | not timed (sides tied) | 0.59901 | -0.39% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.61327 | not timed (sides tied) | 0.60813 | +0.85% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.84253 | not timed (sides tied) | 0.83568 | +0.82% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.86790 | not timed (sides tied) | 0.84960 | +2.15% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.89058 | not timed (sides tied) | 0.89090 | -0.04% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.91684 | not timed (sides tied) | 0.89661 | +2.26% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.75227 | not timed (sides tied) | 0.73077 | +2.94% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.77491 | not timed (sides tied) | 0.75209 | +3.03% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.85124 | not timed (sides tied) | 0.86232 | -1.29% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.84034 | not timed (sides tied) | 0.84848 | -0.96% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.94317 | not timed (sides tied) | 0.96064 | -1.82% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.93766 | not timed (sides tied) | 0.94515 | -0.79% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.49994 | not timed (sides tied) | 0.49264 | +1.48% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.48998 | not timed (sides tied) | 0.48673 | +0.67% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.60270 | not timed (sides tied) | 0.58443 | +3.13% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.58369 | not timed (sides tied) | 0.57143 | +2.15% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.68518 | not timed (sides tied) | 0.68187 | +0.49% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.66767 | not timed (sides tied) | 0.66332 | +0.66% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14453 | not timed (sides tied) | 1.16935 | -2.12% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14643 | not timed (sides tied) | 1.15800 | -1.00% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.21387 | not timed (sides tied) | 1.22440 | -0.86% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.31380 | not timed (sides tied) | 1.33060 | -1.26% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.01639 | not timed (sides tied) | 1.02166 | -0.52% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.02004 | not timed (sides tied) | 1.01940 | +0.06% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.11257 | not timed (sides tied) | 1.11376 | -0.11% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.28191 | not timed (sides tied) | 1.31340 | -2.40% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.14578 | not timed (sides tied) | 1.13443 | +1.00% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.35462 | not timed (sides tied) | 1.32470 | +2.26% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.11112 | not timed (sides tied) | 1.09079 | +1.86% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.39225 | not timed (sides tied) | 1.35582 | +2.69% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.14216 | not timed (sides tied) | 1.13101 | +0.99% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.35422 | not timed (sides tied) | 1.32429 | +2.26% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.11192 | not timed (sides tied) | 1.09156 | +1.87% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.39430 | not timed (sides tied) | 1.35781 | +2.69% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.32434 | not timed (sides tied) | 1.31973 | +0.35% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.57806 | not timed (sides tied) | 1.55914 | +1.21% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80592 | not timed (sides tied) | 1.78417 | +1.22% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80473 | not timed (sides tied) | 1.77585 | +1.63% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.60293 | not timed (sides tied) | 0.62100 | -2.91% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.67106 | not timed (sides tied) | 0.67570 | -0.69% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.01417 | 0.98078 | 0.94828 | +6.95% | +3.43% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.01417 | 0.98078 | 0.94828 | +6.95% | +3.43% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.00982 | 0.97644 | 0.95157 | +6.12% | +2.61% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.99757 | 0.96127 | 0.94550 | +5.51% | +1.67% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.99465 | 0.96127 | 0.94550 | +5.20% | +1.67% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 1.01157 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.01157 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.01157 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.01157 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.00723 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.00723 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.99498 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 0.99498 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

### flight_1p20V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.67166 ns.

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.21783 | not timed (sides tied) | 0.21451 | +1.55% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.21722 | not timed (sides tied) | 0.21533 | +0.88% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.36909 | not timed (sides tied) | 0.36166 | +2.05% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.37411 | not timed (sides tied) | 0.36787 | +1.70% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.40354 | not timed (sides tied) | 0.40354 | -0.00% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.41454 | not timed (sides tied) | 0.40603 | +2.10% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.55247 | not timed (sides tied) | 0.54939 | +0.56% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.56913 | not timed (sides tied) | 0.55303 | +2.91% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.58350 | not timed (sides tied) | 0.58479 | -0.22% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.60234 | not timed (sides tied) | 0.58135 | +3.61% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.49671 | not timed (sides tied) | 0.48360 | +2.71% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.50951 | not timed (sides tied) | 0.49626 | +2.67% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.57103 | not timed (sides tied) | 0.58077 | -1.68% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.56135 | not timed (sides tied) | 0.56184 | -0.09% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.62922 | not timed (sides tied) | 0.64397 | -2.29% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.62500 | not timed (sides tied) | 0.61993 | +0.82% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.35092 | not timed (sides tied) | 0.34369 | +2.10% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.34451 | not timed (sides tied) | 0.34029 | +1.24% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.42162 | not timed (sides tied) | 0.40747 | +3.47% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.40984 | not timed (sides tied) | 0.39944 | +2.60% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.47596 | not timed (sides tied) | 0.47187 | +0.87% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.46492 | not timed (sides tied) | 0.45836 | +1.43% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.76902 | not timed (sides tied) | 0.78636 | -2.21% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.77112 | not timed (sides tied) | 0.76462 | +0.85% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.80345 | not timed (sides tied) | 0.81398 | -1.29% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.87073 | not timed (sides tied) | 0.88028 | -1.08% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.69235 | not timed (sides tied) | 0.69190 | +0.06% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.69687 | not timed (sides tied) | 0.68427 | +1.84% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.74207 | not timed (sides tied) | 0.74261 | -0.07% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.84015 | not timed (sides tied) | 0.86280 | -2.62% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.74865 | not timed (sides tied) | 0.74464 | +0.54% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.92702 | not timed (sides tied) | 0.90051 | +2.94% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.73623 | not timed (sides tied) | 0.72496 | +1.56% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.95409 | not timed (sides tied) | 0.92903 | +2.70% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.74624 | not timed (sides tied) | 0.74237 | +0.52% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.92680 | not timed (sides tied) | 0.90031 | +2.94% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.73722 | not timed (sides tied) | 0.72548 | +1.62% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.95515 | not timed (sides tied) | 0.93018 | +2.68% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.86460 | not timed (sides tied) | 0.86661 | -0.23% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.06741 | not timed (sides tied) | 1.04998 | +1.66% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20326 | not timed (sides tied) | 1.19407 | +0.77% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20226 | not timed (sides tied) | 1.17714 | +2.13% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.41647 | not timed (sides tied) | 0.42988 | -3.12% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.47446 | not timed (sides tied) | 0.47725 | -0.58% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.67115 | 0.64517 | 0.62889 | +6.72% | +2.59% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.67115 | 0.64517 | 0.62889 | +6.72% | +2.59% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66726 | 0.64127 | 0.63118 | +5.72% | +1.60% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66241 | 0.63559 | 0.63003 | +5.14% | +0.88% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66157 | 0.63559 | 0.63003 | +5.01% | +0.88% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66572 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.66572 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

### flight_1p20V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.70603 ns.

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.22248 | not timed (sides tied) | 0.21595 | +3.02% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.22297 | not timed (sides tied) | 0.21736 | +2.58% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.38617 | not timed (sides tied) | 0.37504 | +2.97% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.39167 | not timed (sides tied) | 0.38126 | +2.73% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.42305 | not timed (sides tied) | 0.41922 | +0.91% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.43592 | not timed (sides tied) | 0.42766 | +1.93% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.58252 | not timed (sides tied) | 0.57276 | +1.70% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.60161 | not timed (sides tied) | 0.58497 | +2.85% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.61499 | not timed (sides tied) | 0.61042 | +0.75% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.63752 | not timed (sides tied) | 0.61953 | +2.90% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.52101 | not timed (sides tied) | 0.50254 | +3.67% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.53434 | not timed (sides tied) | 0.51566 | +3.62% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.60574 | not timed (sides tied) | 0.60650 | -0.13% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.59391 | not timed (sides tied) | 0.59292 | +0.17% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.66759 | not timed (sides tied) | 0.67308 | -0.82% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.66240 | not timed (sides tied) | 0.66077 | +0.25% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.36332 | not timed (sides tied) | 0.35097 | +3.52% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.35810 | not timed (sides tied) | 0.34804 | +2.89% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.43493 | not timed (sides tied) | 0.41392 | +5.08% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.42386 | not timed (sides tied) | 0.40592 | +4.42% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.49775 | not timed (sides tied) | 0.48807 | +1.98% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.48748 | not timed (sides tied) | 0.47594 | +2.42% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80482 | not timed (sides tied) | 0.81497 | -1.25% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80559 | not timed (sides tied) | 0.80633 | -0.09% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.84097 | not timed (sides tied) | 0.84500 | -0.48% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.92356 | not timed (sides tied) | 0.92946 | -0.63% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.71383 | not timed (sides tied) | 0.71258 | +0.18% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.71852 | not timed (sides tied) | 0.71257 | +0.83% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.77860 | not timed (sides tied) | 0.77282 | +0.75% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.89190 | not timed (sides tied) | 0.90993 | -1.98% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.79824 | not timed (sides tied) | 0.78735 | +1.38% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.95081 | not timed (sides tied) | 0.92264 | +3.05% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.77066 | not timed (sides tied) | 0.75358 | +2.27% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.98703 | not timed (sides tied) | 0.95777 | +3.05% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.79648 | not timed (sides tied) | 0.78565 | +1.38% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.95047 | not timed (sides tied) | 0.92234 | +3.05% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.77170 | not timed (sides tied) | 0.75413 | +2.33% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.98802 | not timed (sides tied) | 0.95874 | +3.05% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.91767 | not timed (sides tied) | 0.91150 | +0.68% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.11235 | not timed (sides tied) | 1.09626 | +1.47% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26925 | not timed (sides tied) | 1.24858 | +1.66% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26865 | not timed (sides tied) | 1.24335 | +2.04% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.43277 | not timed (sides tied) | 0.44360 | -2.44% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.48183 | not timed (sides tied) | 0.48342 | -0.33% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.70601 | 0.68002 | 0.65383 | +7.98% | +4.01% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.70601 | 0.68002 | 0.65383 | +7.98% | +4.01% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.70150 | 0.67551 | 0.65458 | +7.17% | +3.20% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.69576 | 0.66922 | 0.65463 | +6.28% | +2.23% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.69521 | 0.66922 | 0.65463 | +6.20% | +2.23% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.69874 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.69874 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

### verify_1p15V_35C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.74193 ns.

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.23734 | not timed (sides tied) | 0.23264 | +2.02% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.23848 | not timed (sides tied) | 0.23470 | +1.61% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.40506 | not timed (sides tied) | 0.39785 | +1.81% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.41133 | not timed (sides tied) | 0.40494 | +1.58% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.44525 | not timed (sides tied) | 0.44544 | -0.04% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.45768 | not timed (sides tied) | 0.44988 | +1.73% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.61027 | not timed (sides tied) | 0.60768 | +0.43% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.62880 | not timed (sides tied) | 0.61389 | +2.43% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.64571 | not timed (sides tied) | 0.64778 | -0.32% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.66638 | not timed (sides tied) | 0.64711 | +2.98% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.54686 | not timed (sides tied) | 0.53320 | +2.56% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.56138 | not timed (sides tied) | 0.54703 | +2.62% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.63702 | not timed (sides tied) | 0.64671 | -1.50% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.62550 | not timed (sides tied) | 0.62781 | -0.37% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.70472 | not timed (sides tied) | 0.71885 | -1.97% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.69918 | not timed (sides tied) | 0.69640 | +0.40% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.38813 | not timed (sides tied) | 0.37859 | +2.52% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.38145 | not timed (sides tied) | 0.37445 | +1.87% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.46789 | not timed (sides tied) | 0.44965 | +4.06% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.45423 | not timed (sides tied) | 0.43970 | +3.31% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.53161 | not timed (sides tied) | 0.52468 | +1.32% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.51857 | not timed (sides tied) | 0.50921 | +1.84% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85797 | not timed (sides tied) | 0.87549 | -2.00% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85985 | not timed (sides tied) | 0.85666 | +0.37% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.89221 | not timed (sides tied) | 0.90139 | -1.02% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.96721 | not timed (sides tied) | 0.97862 | -1.17% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.76758 | not timed (sides tied) | 0.76782 | -0.03% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.77163 | not timed (sides tied) | 0.76165 | +1.31% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.82276 | not timed (sides tied) | 0.82211 | +0.08% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.93212 | not timed (sides tied) | 0.95620 | -2.52% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.83171 | not timed (sides tied) | 0.82478 | +0.84% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.03004 | not timed (sides tied) | 1.00090 | +2.91% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.81543 | not timed (sides tied) | 0.80115 | +1.78% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.06539 | not timed (sides tied) | 1.03659 | +2.78% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.82929 | not timed (sides tied) | 0.82249 | +0.83% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.02975 | not timed (sides tied) | 1.00064 | +2.91% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.81624 | not timed (sides tied) | 0.80173 | +1.81% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.06664 | not timed (sides tied) | 1.03785 | +2.77% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.96289 | not timed (sides tied) | 0.96148 | +0.15% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.19646 | not timed (sides tied) | 1.18006 | +1.39% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34623 | not timed (sides tied) | 1.33201 | +1.07% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34597 | not timed (sides tied) | 1.31850 | +2.08% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.45558 | not timed (sides tied) | 0.46899 | -2.86% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.52236 | not timed (sides tied) | 0.52536 | -0.57% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.74192 | 0.71294 | 0.69352 | +6.98% | +2.80% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.74192 | 0.71294 | 0.69352 | +6.98% | +2.80% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73724 | 0.70825 | 0.69518 | +6.05% | +1.88% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73460 | 0.70550 | 0.69802 | +5.24% | +1.07% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73448 | 0.70550 | 0.69802 | +5.22% | +1.07% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |

### verify_0p95V_m30C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.24118 ns.

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.36576 | not timed (sides tied) | 0.37012 | -1.18% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.36631 | not timed (sides tied) | 0.37252 | -1.67% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.66252 | not timed (sides tied) | 0.66070 | +0.27% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.67700 | not timed (sides tied) | 0.67559 | +0.21% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.72500 | not timed (sides tied) | 0.73655 | -1.57% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.74095 | not timed (sides tied) | 0.73638 | +0.62% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.03727 | not timed (sides tied) | 1.04148 | -0.40% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.06164 | not timed (sides tied) | 1.03944 | +2.14% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 1.09364 | not timed (sides tied) | 1.10658 | -1.17% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 1.11798 | not timed (sides tied) | 1.08571 | +2.97% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.93748 | not timed (sides tied) | 0.92083 | +1.81% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.96032 | not timed (sides tied) | 0.94410 | +1.72% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.02607 | not timed (sides tied) | 1.05983 | -3.19% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.01654 | not timed (sides tied) | 1.02883 | -1.19% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 1.13026 | not timed (sides tied) | 1.17551 | -3.85% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 1.12638 | not timed (sides tied) | 1.12998 | -0.32% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.60379 | not timed (sides tied) | 0.60981 | -0.99% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.59284 | not timed (sides tied) | 0.60490 | -1.99% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.73696 | not timed (sides tied) | 0.73207 | +0.67% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.71684 | not timed (sides tied) | 0.72015 | -0.46% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.82234 | not timed (sides tied) | 0.83812 | -1.88% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.80522 | not timed (sides tied) | 0.81544 | -1.25% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.39823 | not timed (sides tied) | 1.44780 | -3.42% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.40319 | not timed (sides tied) | 1.40346 | -0.02% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.50181 | not timed (sides tied) | 1.52950 | -1.81% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.60241 | not timed (sides tied) | 1.63513 | -2.00% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.26735 | not timed (sides tied) | 1.27601 | -0.68% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.27356 | not timed (sides tied) | 1.25859 | +1.19% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.38340 | not timed (sides tied) | 1.39364 | -0.73% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.56137 | not timed (sides tied) | 1.61734 | -3.46% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.39764 | not timed (sides tied) | 1.39582 | +0.13% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.71377 | not timed (sides tied) | 1.67894 | +2.07% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.39484 | not timed (sides tied) | 1.37756 | +1.25% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.73565 | not timed (sides tied) | 1.69757 | +2.24% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.39132 | not timed (sides tied) | 1.38996 | +0.10% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.71346 | not timed (sides tied) | 1.67857 | +2.08% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.39575 | not timed (sides tied) | 1.37840 | +1.26% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.73917 | not timed (sides tied) | 1.70081 | +2.26% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.61288 | not timed (sides tied) | 1.62480 | -0.73% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.93837 | not timed (sides tied) | 1.92014 | +0.95% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20342 | not timed (sides tied) | 2.20385 | -0.02% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20261 | not timed (sides tied) | 2.16871 | +1.56% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.74256 | not timed (sides tied) | 0.77074 | -3.66% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.83950 | not timed (sides tied) | 0.84844 | -1.05% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.24118 | 1.20070 | 1.18520 | +4.72% | +1.31% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.24118 | 1.20070 | 1.18520 | +4.72% | +1.31% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.23616 | 1.19568 | 1.19324 | +3.60% | +0.20% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.22472 | 1.17470 | 1.18024 | +3.77% | -0.47% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.21518 | 1.17470 | 1.18024 | +2.96% | -0.47% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 1.23770 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.23770 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.23770 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.23770 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.23267 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.23267 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.22124 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 1.22124 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

### verify_1p55V_110C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.47077 ns.

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.15568 | not timed (sides tied) | 0.14683 | +6.02% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.15756 | not timed (sides tied) | 0.14943 | +5.44% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26214 | not timed (sides tied) | 0.25103 | +4.43% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26408 | not timed (sides tied) | 0.25345 | +4.19% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.28429 | not timed (sides tied) | 0.27723 | +2.55% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.29467 | not timed (sides tied) | 0.28530 | +3.29% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.38243 | not timed (sides tied) | 0.37185 | +2.84% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.39497 | not timed (sides tied) | 0.38066 | +3.76% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.40086 | not timed (sides tied) | 0.39387 | +1.77% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.41913 | not timed (sides tied) | 0.40448 | +3.62% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.34531 | not timed (sides tied) | 0.33019 | +4.58% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.34977 | not timed (sides tied) | 0.33497 | +4.42% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.41145 | not timed (sides tied) | 0.40419 | +1.80% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.39953 | not timed (sides tied) | 0.39098 | +2.19% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.44670 | not timed (sides tied) | 0.44440 | +0.52% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.44225 | not timed (sides tied) | 0.43517 | +1.63% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.24688 | not timed (sides tied) | 0.23603 | +4.60% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.24660 | not timed (sides tied) | 0.23752 | +3.82% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.29323 | not timed (sides tied) | 0.27656 | +6.03% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.29068 | not timed (sides tied) | 0.27590 | +5.36% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.34193 | not timed (sides tied) | 0.33133 | +3.20% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.34059 | not timed (sides tied) | 0.32819 | +3.78% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53433 | not timed (sides tied) | 0.53538 | -0.20% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53440 | not timed (sides tied) | 0.52903 | +1.02% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.55279 | not timed (sides tied) | 0.55212 | +0.12% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.62009 | not timed (sides tied) | 0.61984 | +0.04% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.47620 | not timed (sides tied) | 0.46931 | +1.47% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.48336 | not timed (sides tied) | 0.47404 | +1.97% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.51669 | not timed (sides tied) | 0.51014 | +1.28% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.59015 | not timed (sides tied) | 0.60109 | -1.82% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.53122 | not timed (sides tied) | 0.52237 | +1.69% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.63782 | not timed (sides tied) | 0.61489 | +3.73% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.51078 | not timed (sides tied) | 0.49854 | +2.46% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.66788 | not timed (sides tied) | 0.64589 | +3.40% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.53058 | not timed (sides tied) | 0.52176 | +1.69% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.63761 | not timed (sides tied) | 0.61469 | +3.73% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.51118 | not timed (sides tied) | 0.49888 | +2.47% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.66831 | not timed (sides tied) | 0.64624 | +3.42% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.60473 | not timed (sides tied) | 0.59706 | +1.29% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.74472 | not timed (sides tied) | 0.73004 | +2.01% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84503 | not timed (sides tied) | 0.82950 | +1.87% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84616 | not timed (sides tied) | 0.82736 | +2.27% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.29912 | not timed (sides tied) | 0.30467 | -1.82% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.33027 | not timed (sides tied) | 0.32990 | +0.11% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.47079 | 0.45012 | 0.42940 | +9.64% | +4.83% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.47079 | 0.45012 | 0.42940 | +9.64% | +4.83% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46672 | 0.44606 | 0.42870 | +8.87% | +4.05% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46496 | 0.44422 | 0.43111 | +7.85% | +3.04% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46484 | 0.44422 | 0.43111 | +7.82% | +3.04% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.46689 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46689 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46689 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46689 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |

## Inversion supply and worst corner

Written by `ebcor inversion` (ebcor 0.1.0). Run: flight flow ce32460bb7c7 commit dae246e32bd5. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c. Every figure comes from the project's own ngspice decks.

The difference is delay at 125 C minus delay at -55 C. Every row uses -55 C, which is model extrapolation, and its flag column says so.
Flag: -55 C is outside -40 C to 125 C (model extrapolation).

### DEIM sweep

31 supplies from 0.9 V to 1.65 V in 25 mV steps at both temperatures, 2852 arc decks. A crossing is a sign change between two supplies, placed by linear interpolation.

| table | entries | one crossing | none | two or more | lowest estimate (V) | at | highest estimate (V) | at | flag |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2/A->Y [none] cell_rise | 156 | 156 | 0 | 0 | 0.994 | slew 0.0186 load 0.6 | 1.518 | slew 1.263 load 0.078 | model extrapolation at -55 C |
| sg13g2_inv_2/A->Y [none] cell_fall | 156 | 88 | 68 | 0 | 1.020 | slew 0.0186 load 0.6 | 1.649 | slew 0.9519 load 0.1296 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_rise | 156 | 115 | 41 | 0 | 0.995 | slew 0.0186 load 0.3 | 1.642 | slew 0.6408 load 0.015778 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_fall | 156 | 156 | 0 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.540 | slew 2.5074 load 0.0234 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_rise | 156 | 156 | 0 | 0 | 0.995 | slew 0.0186 load 0.3 | 1.566 | slew 1.263 load 0.0234 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_fall | 156 | 105 | 51 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.641 | slew 0.2517 load 0.007174 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise | 156 | 106 | 50 | 0 | 0.993 | slew 0.0186 load 0.3 | 1.649 | slew 2.5074 load 0.108 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_fall | 156 | 156 | 0 | 0 | 1.061 | slew 0.0186 load 0.3 | 1.537 | slew 0.174 load 0.001 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise | 156 | 126 | 30 | 0 | 0.992 | slew 0.0186 load 0.3 | 1.649 | slew 2.5074 load 0.004837 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_fall | 156 | 118 | 38 | 0 | 1.061 | slew 0.0186 load 0.3 | 1.637 | slew 0.1353 load 0.001 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_rise | 156 | 95 | 61 | 0 | 0.994 | slew 0.0186 load 0.18 | 1.636 | slew 1.8852 load 0.108 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_fall | 156 | 156 | 0 | 0 | 1.061 | slew 0.0186 load 0.3 | 1.396 | slew 2.5074 load 0.0648 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise | 169 | 142 | 27 | 0 | 1.018 | slew 0.0186 load 0.001 | 1.643 | slew 2.5074 load 0.039 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_fall | 169 | 142 | 27 | 0 | 1.050 | slew 0.0186 load 0.3 | 1.646 | slew 0.6408 load 0.003262 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_rise | 169 | 169 | 0 | 0 | 0.994 | slew 0.0186 load 0.001 | 1.534 | slew 2.5074 load 0.039 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_fall | 169 | 99 | 70 | 0 | 1.050 | slew 0.0186 load 0.3 | 1.648 | slew 0.1353 load 0.002199 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_rise | 169 | 169 | 0 | 0 | 1.028 | slew 0.0186 load 0.3 | 1.432 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_fall | 169 | 80 | 89 | 0 | 1.020 | slew 0.0186 load 0.3 | 1.643 | slew 1.263 load 0.108 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_rise | 169 | 169 | 0 | 0 | 1.044 | slew 0.0186 load 0.3 | 1.384 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_fall | 169 | 78 | 91 | 0 | 1.020 | slew 0.0186 load 0.3 | 1.646 | slew 1.8852 load 0.18 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_rise | 169 | 169 | 0 | 0 | 1.043 | slew 0.0186 load 0.3 | 1.383 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall | 169 | 84 | 85 | 0 | 1.018 | slew 0.0186 load 0.3 | 1.645 | slew 0.2517 load 0.015778 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_rise | 156 | 156 | 0 | 0 | 0.999 | slew 0.0186 load 0.001 | 1.535 | slew 2.5074 load 0.039 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_fall | 156 | 90 | 66 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.640 | slew 0.174 load 0.004837 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_rise | 156 | 114 | 42 | 0 | 1.002 | slew 0.0186 load 0.3 | 1.649 | slew 0.4851 load 0.007174 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_fall | 156 | 156 | 0 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.498 | slew 0.4851 load 0.001 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_rise | 156 | 156 | 0 | 0 | 1.043 | slew 0.0186 load 0.015778 | 1.403 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_fall | 156 | 84 | 72 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.631 | slew 0.6408 load 0.039 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_rise | 156 | 156 | 0 | 0 | 1.001 | slew 0.0186 load 0.3 | 1.578 | slew 2.5074 load 0.001 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_fall | 156 | 156 | 0 | 0 | 1.051 | slew 0.0186 load 0.3 | 1.633 | slew 2.5074 load 0.001 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_rise | 110 | 84 | 26 | 0 | 0.998 | slew 0.0186 load 0.3 | 1.649 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_fall | 110 | 110 | 0 | 0 | 1.024 | slew 0.0186 load 0.3 | 1.363 | slew 0.3294 load 0.002199 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_rise | 110 | 86 | 24 | 0 | 1.001 | slew 0.0186 load 0.3 | 1.649 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_fall | 110 | 110 | 0 | 0 | 1.024 | slew 0.0186 load 0.3 | 1.407 | slew 0.3294 load 0.001 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise | 110 | 84 | 26 | 0 | 0.998 | slew 0.0186 load 0.3 | 1.649 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_fall | 110 | 110 | 0 | 0 | 1.024 | slew 0.0186 load 0.3 | 1.363 | slew 0.3294 load 0.002199 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_rise | 110 | 86 | 24 | 0 | 1.001 | slew 0.0186 load 0.3 | 1.649 | slew 1.8852 load 0.0648 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_fall | 110 | 110 | 0 | 0 | 1.025 | slew 0.0186 load 0.3 | 1.407 | slew 0.3294 load 0.001 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_rise | 110 | 75 | 35 | 0 | 0.999 | slew 0.0186 load 0.3 | 1.621 | slew 0.4851 load 0.015778 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_fall | 110 | 110 | 0 | 0 | 1.023 | slew 0.0186 load 0.3 | 1.505 | slew 0.3294 load 0.001 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_rise | 110 | 110 | 0 | 0 | 1.001 | slew 0.0186 load 0.3 | 1.435 | slew 1.263 load 0.001 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_fall | 110 | 93 | 17 | 0 | 1.028 | slew 0.0186 load 0.3 | 1.648 | slew 1.263 load 0.015778 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_rise | 90 | 71 | 19 | 0 | 0.998 | slew 0.0186 load 2.4 | 1.646 | slew 0.2517 load 0.013682 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_fall | 90 | 90 | 0 | 0 | 1.023 | slew 0.0186 load 2.4 | 1.538 | slew 0.2517 load 0.001 | model extrapolation at -55 C |

No entry shows two or more estimated crossings.

Crossings of each cell over its delay tables. The estimates are the DEIM sweep's single crossings; the direct range runs from the lowest to the highest end of the cell's direct brackets.

| cell | entries | one crossing | none | two or more | estimates (V) | direct brackets (V) | flag |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_2 | 312 | 244 | 68 | 0 | 0.994 to 1.649 | 0.9940 to 1.5244 | model extrapolation at -55 C |
| sg13g2_nand2_1 | 624 | 532 | 92 | 0 | 0.995 to 1.642 | 0.9947 to 1.6500 | model extrapolation at -55 C |
| sg13g2_nand3_1 | 936 | 757 | 179 | 0 | 0.992 to 1.649 | 0.9987 to 1.6489 | model extrapolation at -55 C |
| sg13g2_a21oi_1 | 1690 | 1301 | 389 | 0 | 0.994 to 1.648 | 0.9943 to 1.6500 | model extrapolation at -55 C |
| sg13g2_xnor2_1 | 1248 | 1068 | 180 | 0 | 0.999 to 1.649 | 0.9987 to 1.6448 | model extrapolation at -55 C |
| sg13g2_mux2_1 | 1320 | 1168 | 152 | 0 | 0.998 to 1.649 | 0.9981 to 1.6209 | model extrapolation at -55 C |
| sg13g2_buf_8 | 180 | 161 | 19 | 0 | 0.998 to 1.646 | 0.9978 to 1.6458 | model extrapolation at -55 C |

### Direct brackets

Paired decks that differ only in their `.temp` line start at the DEIM estimate (or, with no estimated crossing, at the sweep's end where the difference is smallest), step outward in 25 mV and bisect to 10 mV between 0.9 V and 1.65 V. The offset is the estimate less the bracket's middle. A search that meets the sign change on its first step keeps the estimate as one end of its bracket, so an offset of half the bracket's width (3.1 mV of a 6.25 mV bracket) means that the estimate lies inside the bracket.

| table | entry | slew | load | DEIM estimate (V) | start (V) | direct result | offset (mV) | pairs | flag |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_2/A->Y [none] cell_rise | lowest | 0.0186 | 0.6 | 0.994 | 0.994 | 0.994 V to 1.0002 V (-3.02 ps to +2.24 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_inv_2/A->Y [none] cell_rise | middle | 0.3294 | 0.1296 | 1.202 | 1.2019 | 1.2019 V to 1.2081 V (-0.35 ps to +0.01 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_inv_2/A->Y [none] cell_rise | highest | 1.263 | 0.078 | 1.518 | 1.5181 | 1.5181 V to 1.5244 V (-0.10 ps to +0.69 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_inv_2/A->Y [none] cell_fall | lowest | 0.0186 | 0.6 | 1.020 | 1.02 | 1.02 V to 1.0263 V (-1.68 ps to +4.00 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_inv_2/A->Y [none] cell_fall | middle | 0.3294 | 0.1296 | 1.288 | 1.2882 | 1.282 V to 1.2882 V (-0.17 ps to +0.09 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_inv_2/A->Y [none] cell_fall | highest | 0.9519 | 0.1296 | 1.649 | 1.6488 | none from 0.9 V to 1.65 V (-124.35 ps to -0.13 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_rise | lowest | 0.0186 | 0.3 | 0.995 | 0.995 | 0.995 V to 1.0013 V (-2.34 ps to +3.02 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_rise | middle | 0.3294 | 0.0648 | 1.193 | 1.1934 | 1.1997 V to 1.2059 V (-0.05 ps to +0.32 ps) | -9.4 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_rise | highest | 0.6408 | 0.015778 | 1.642 | 1.6418 | 1.6355 V to 1.6418 V (-0.18 ps to +0.02 ps) | +3.2 | 5 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_fall | lowest | 0.0186 | 0.3 | 1.051 | 1.0507 | 1.0507 V to 1.057 V (-0.12 ps to +9.32 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_fall | middle | 0.3294 | 0.0648 | 1.158 | 1.1576 | 1.1576 V to 1.1639 V (-0.04 ps to +1.02 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/A->Y [B=1] cell_fall | highest | 2.5074 | 0.0234 | 1.540 | 1.5397 | 1.5335 V to 1.5397 V (-0.40 ps to +0.57 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_rise | lowest | 0.0186 | 0.3 | 0.995 | 0.9947 | 0.9947 V to 1.001 V (-2.40 ps to +2.98 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_rise | middle | 0.3294 | 0.0648 | 1.187 | 1.1865 | 1.1865 V to 1.1928 V (-0.39 ps to +0.02 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_rise | highest | 1.263 | 0.0234 | 1.566 | 1.5657 | 1.5595 V to 1.5657 V (-0.40 ps to +0.16 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_fall | lowest | 0.0186 | 0.3 | 1.051 | 1.0506 | 1.0506 V to 1.0568 V (-0.21 ps to +9.12 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_fall | middle | 0.3294 | 0.0648 | 1.187 | 1.1871 | 1.1809 V to 1.1871 V (-0.88 ps to +0.02 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand2_1/B->Y [A=1] cell_fall | highest | 0.2517 | 0.007174 | 1.641 | 1.641 | 1.641 V to 1.65 V (-0.10 ps to +0.11 ps) | -4.5 | 2 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise | lowest | 0.0186 | 0.3 | 0.993 | 0.9931 | 0.9994 V to 1.0056 V (-4.26 ps to +0.71 ps) | -9.4 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise | middle | 0.3294 | 0.0648 | 1.181 | 1.1811 | 1.1873 V to 1.1936 V (-0.07 ps to +0.33 ps) | -9.4 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_rise | highest | 2.5074 | 0.108 | 1.649 | 1.6489 | 1.6427 V to 1.6489 V (-0.57 ps to +0.33 ps) | +3.1 | 5 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_fall | lowest | 0.0186 | 0.3 | 1.061 | 1.0608 | 1.0545 V to 1.0608 V (-12.63 ps to +1.35 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_fall | middle | 0.3294 | 0.0648 | 1.142 | 1.1417 | 1.1355 V to 1.1417 V (-1.83 ps to +0.01 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/B->Y [A=1,C=1] cell_fall | highest | 0.174 | 0.001 | 1.537 | 1.5373 | 1.5248 V to 1.5311 V (-0.15 ps to +0.04 ps) | +9.4 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise | lowest | 0.0186 | 0.3 | 0.992 | 0.9924 | 0.9987 V to 1.0049 V (-4.36 ps to +0.62 ps) | -9.4 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise | middle | 0.3294 | 0.0648 | 1.174 | 1.174 | 1.174 V to 1.1803 V (-0.39 ps to +0.04 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_rise | highest | 2.5074 | 0.004837 | 1.649 | 1.6495 | none from 0.9 V to 1.65 V (-400.76 ps to -0.13 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_fall | lowest | 0.0186 | 0.3 | 1.061 | 1.0608 | 1.0545 V to 1.0608 V (-12.65 ps to +1.35 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_fall | middle | 0.3294 | 0.0648 | 1.158 | 1.1575 | 1.1513 V to 1.1575 V (-1.62 ps to +0.06 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/C->Y [A=1,B=1] cell_fall | highest | 0.1353 | 0.001 | 1.637 | 1.6366 | 1.6366 V to 1.6433 V (-0.04 ps to +0.08 ps) | -3.3 | 3 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_rise | lowest | 0.0186 | 0.18 | 0.994 | 0.9944 | 1.0006 V to 1.0069 V (-2.29 ps to +0.78 ps) | -9.4 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_rise | middle | 0.3294 | 0.0648 | 1.188 | 1.1881 | 1.1944 V to 1.2006 V (-0.15 ps to +0.23 ps) | -9.4 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_rise | highest | 1.8852 | 0.108 | 1.636 | 1.6355 | 1.6292 V to 1.6355 V (-0.38 ps to +0.37 ps) | +3.2 | 5 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_fall | lowest | 0.0186 | 0.3 | 1.061 | 1.0608 | 1.0545 V to 1.0608 V (-12.59 ps to +1.33 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_fall | middle | 0.3294 | 0.0648 | 1.130 | 1.13 | 1.13 V to 1.1363 V (-0.20 ps to +1.73 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_nand3_1/A->Y [B=1,C=1] cell_fall | highest | 2.5074 | 0.0648 | 1.396 | 1.3965 | 1.3965 V to 1.4028 V (-0.15 ps to +2.49 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise | lowest | 0.0186 | 0.001 | 1.018 | 1.0179 | 1.0179 V to 1.0242 V (-0.03 ps to +0.16 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise | middle | 0.3294 | 0.0648 | 1.168 | 1.1676 | 1.1614 V to 1.1676 V (-0.41 ps to +0.61 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_rise | highest | 2.5074 | 0.039 | 1.643 | 1.6429 | 1.6367 V to 1.6429 V (-0.38 ps to +0.37 ps) | +3.1 | 5 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_fall | lowest | 0.0186 | 0.3 | 1.050 | 1.0501 | 1.0501 V to 1.0564 V (-0.28 ps to +9.26 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_fall | middle | 0.3294 | 0.0648 | 1.150 | 1.1501 | 1.1501 V to 1.1564 V (-0.09 ps to +1.04 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A1->Y [A2=1,B1=0] cell_fall | highest | 0.6408 | 0.003262 | 1.646 | 1.6462 | none from 0.9 V to 1.65 V (-101.60 ps to -0.00 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_rise | lowest | 0.0186 | 0.001 | 0.994 | 0.9943 | 0.9943 V to 1.0006 V (-0.12 ps to +0.14 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_rise | middle | 0.3294 | 0.0648 | 1.164 | 1.1638 | 1.1576 V to 1.1638 V (-0.37 ps to +0.68 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_rise | highest | 2.5074 | 0.039 | 1.534 | 1.5342 | 1.528 V to 1.5342 V (-1.05 ps to +0.39 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_fall | lowest | 0.0186 | 0.3 | 1.050 | 1.0501 | 1.0501 V to 1.0564 V (-0.22 ps to +9.36 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_fall | middle | 0.3294 | 0.0648 | 1.176 | 1.1764 | 1.1702 V to 1.1764 V (-0.96 ps to +0.01 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/A2->Y [A1=1,B1=0] cell_fall | highest | 0.1353 | 0.002199 | 1.648 | 1.648 | 1.6418 V to 1.648 V (-0.07 ps to +0.01 ps) | +3.1 | 5 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_rise | lowest | 0.0186 | 0.3 | 1.028 | 1.028 | 1.028 V to 1.0343 V (-1.86 ps to +5.23 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_rise | middle | 0.3294 | 0.0648 | 1.159 | 1.1594 | 1.1532 V to 1.1594 V (-0.62 ps to +0.16 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_rise | highest | 1.8852 | 0.0648 | 1.432 | 1.4324 | 1.4324 V to 1.4387 V (-0.60 ps to +1.14 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_fall | lowest | 0.0186 | 0.3 | 1.020 | 1.0198 | 1.0198 V to 1.0261 V (-1.70 ps to +4.02 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_fall | middle | 0.3294 | 0.0648 | 1.279 | 1.2793 | 1.2731 V to 1.2793 V (-0.17 ps to +0.10 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=0] cell_fall | highest | 1.263 | 0.108 | 1.643 | 1.6426 | 1.6364 V to 1.6426 V (-0.63 ps to +0.02 ps) | +3.1 | 5 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_rise | lowest | 0.0186 | 0.3 | 1.044 | 1.0438 | 1.0438 V to 1.0501 V (-0.44 ps to +8.62 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_rise | middle | 0.3294 | 0.0648 | 1.142 | 1.1422 | 1.136 V to 1.1422 V (-0.82 ps to +0.39 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_rise | highest | 1.8852 | 0.0648 | 1.384 | 1.3838 | 1.3838 V to 1.3901 V (-0.74 ps to +1.36 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_fall | lowest | 0.0186 | 0.3 | 1.020 | 1.0198 | 1.0198 V to 1.0261 V (-1.67 ps to +4.05 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_fall | middle | 0.3294 | 0.0648 | 1.281 | 1.2806 | 1.2744 V to 1.2806 V (-0.15 ps to +0.11 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=0,A2=1] cell_fall | highest | 1.8852 | 0.18 | 1.646 | 1.6462 | 1.64 V to 1.6462 V (-0.63 ps to +0.29 ps) | +3.1 | 5 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_rise | lowest | 0.0186 | 0.3 | 1.043 | 1.0434 | 1.0434 V to 1.0497 V (-0.47 ps to +8.65 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_rise | middle | 0.3294 | 0.0648 | 1.137 | 1.1369 | 1.1307 V to 1.1369 V (-0.85 ps to +0.41 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_rise | highest | 1.8852 | 0.0648 | 1.383 | 1.3834 | 1.3834 V to 1.3897 V (-0.78 ps to +1.31 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall | lowest | 0.0186 | 0.3 | 1.018 | 1.0177 | 1.0177 V to 1.024 V (-1.78 ps to +4.05 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall | middle | 0.3294 | 0.0648 | 1.263 | 1.263 | 1.2567 V to 1.263 V (-0.21 ps to +0.09 ps) | +3.2 | 4 | model extrapolation at -55 C |
| sg13g2_a21oi_1/B1->Y [A1=1,A2=0] cell_fall | highest | 0.2517 | 0.015778 | 1.645 | 1.6446 | 1.6446 V to 1.65 V (-0.01 ps to +0.10 ps) | -2.7 | 2 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_rise | lowest | 0.0186 | 0.001 | 0.999 | 0.9987 | 0.9987 V to 1.005 V (-0.14 ps to +0.12 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_rise | middle | 0.3294 | 0.0648 | 1.166 | 1.1661 | 1.1599 V to 1.1661 V (-0.41 ps to +0.64 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_rise | highest | 2.5074 | 0.039 | 1.535 | 1.5352 | 1.529 V to 1.5352 V (-1.05 ps to +0.38 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_fall | lowest | 0.0186 | 0.3 | 1.051 | 1.0509 | 1.0509 V to 1.0572 V (-0.13 ps to +9.41 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_fall | middle | 0.3294 | 0.0648 | 1.181 | 1.1807 | 1.1745 V to 1.1807 V (-0.93 ps to +0.04 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=0] cell_fall | highest | 0.174 | 0.004837 | 1.640 | 1.6396 | 1.6396 V to 1.6448 V (-0.01 ps to +0.08 ps) | -2.6 | 3 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_rise | lowest | 0.0186 | 0.3 | 1.002 | 1.0021 | 1.0021 V to 1.0084 V (-2.96 ps to +2.74 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_rise | middle | 0.3294 | 0.0648 | 1.264 | 1.2642 | 1.2642 V to 1.2704 V (-0.21 ps to +0.46 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_rise | highest | 0.4851 | 0.007174 | 1.649 | 1.6488 | none from 0.9 V to 1.65 V (-98.69 ps to -0.09 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_fall | lowest | 0.0186 | 0.3 | 1.051 | 1.0507 | 1.0507 V to 1.057 V (-0.21 ps to +9.44 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_fall | middle | 0.3294 | 0.0648 | 1.160 | 1.1597 | 1.1534 V to 1.1597 V (-0.38 ps to +1.11 ps) | +3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/A->Y [B=1] cell_fall | highest | 0.4851 | 0.001 | 1.498 | 1.4983 | 1.4858 V to 1.492 V (-0.11 ps to +0.24 ps) | +9.4 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_rise | lowest | 0.0186 | 0.015778 | 1.043 | 1.0429 | 1.0429 V to 1.0492 V (-0.04 ps to +0.60 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_rise | middle | 0.3294 | 0.0648 | 1.136 | 1.1359 | 1.1296 V to 1.1359 V (-0.87 ps to +0.41 ps) | +3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_rise | highest | 1.8852 | 0.0648 | 1.403 | 1.4031 | 1.4031 V to 1.4093 V (-0.81 ps to +1.10 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_fall | lowest | 0.0186 | 0.3 | 1.051 | 1.0506 | 1.0506 V to 1.0568 V (-0.23 ps to +9.13 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_fall | middle | 0.3294 | 0.0648 | 1.186 | 1.1864 | 1.1801 V to 1.1864 V (-0.89 ps to +0.05 ps) | +3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=0] cell_fall | highest | 0.6408 | 0.039 | 1.631 | 1.6312 | 1.6312 V to 1.6406 V (-0.12 ps to +0.36 ps) | -4.7 | 3 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_rise | lowest | 0.0186 | 0.3 | 1.001 | 1.0006 | 1.0006 V to 1.0069 V (-3.20 ps to +2.50 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_rise | middle | 0.3294 | 0.0648 | 1.203 | 1.2031 | 1.2031 V to 1.2094 V (-0.07 ps to +0.75 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_rise | highest | 2.5074 | 0.001 | 1.578 | 1.5776 | 1.5776 V to 1.5839 V (-0.12 ps to +0.39 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_fall | lowest | 0.0186 | 0.3 | 1.051 | 1.0511 | 1.0511 V to 1.0574 V (-0.25 ps to +9.28 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_fall | middle | 0.3294 | 0.0648 | 1.164 | 1.1639 | 1.1576 V to 1.1639 V (-0.47 ps to +1.02 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_xnor2_1/B->Y [A=1] cell_fall | highest | 2.5074 | 0.001 | 1.633 | 1.6331 | 1.6331 V to 1.6416 V (-0.03 ps to +0.28 ps) | -4.3 | 3 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_rise | lowest | 0.0186 | 0.3 | 0.998 | 0.9983 | 0.9983 V to 1.0046 V (-3.21 ps to +2.66 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_rise | middle | 0.3294 | 0.0648 | 1.189 | 1.1895 | 1.1895 V to 1.1957 V (-0.24 ps to +0.49 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_rise | highest | 1.8852 | 0.0648 | 1.649 | 1.6486 | none from 0.9 V to 1.65 V (-330.73 ps to -0.14 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_fall | lowest | 0.0186 | 0.3 | 1.024 | 1.0242 | 1.0242 V to 1.0305 V (-1.85 ps to +4.29 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_fall | middle | 0.3294 | 0.0648 | 1.166 | 1.1658 | 1.1595 V to 1.1658 V (-0.32 ps to +0.71 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=0,S=0] cell_fall | highest | 0.3294 | 0.002199 | 1.363 | 1.363 | 1.363 V to 1.3693 V (-0.45 ps to +0.02 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_rise | lowest | 0.0186 | 0.3 | 1.001 | 1.0013 | 1.0013 V to 1.0076 V (-3.07 ps to +2.73 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_rise | middle | 0.3294 | 0.0648 | 1.198 | 1.1983 | 1.1983 V to 1.2046 V (-0.26 ps to +0.50 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_rise | highest | 1.8852 | 0.0648 | 1.649 | 1.6492 | none from 0.9 V to 1.65 V (-338.52 ps to -0.09 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_fall | lowest | 0.0186 | 0.3 | 1.024 | 1.0245 | 1.0245 V to 1.0307 V (-1.92 ps to +4.11 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_fall | middle | 0.3294 | 0.0648 | 1.173 | 1.1733 | 1.1671 V to 1.1733 V (-0.21 ps to +0.75 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A0->X [A1=1,S=0] cell_fall | highest | 0.3294 | 0.001 | 1.407 | 1.4066 | 1.4066 V to 1.4129 V (-0.18 ps to +0.21 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise | lowest | 0.0186 | 0.3 | 0.998 | 0.9981 | 0.9981 V to 1.0044 V (-3.23 ps to +2.65 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise | middle | 0.3294 | 0.0648 | 1.190 | 1.1895 | 1.1895 V to 1.1957 V (-0.25 ps to +0.48 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_rise | highest | 1.8852 | 0.0648 | 1.649 | 1.6491 | none from 0.9 V to 1.65 V (-330.74 ps to -0.17 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_fall | lowest | 0.0186 | 0.3 | 1.024 | 1.0242 | 1.0242 V to 1.0305 V (-1.87 ps to +4.27 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_fall | middle | 0.3294 | 0.0648 | 1.166 | 1.1657 | 1.1595 V to 1.1657 V (-0.32 ps to +0.70 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=0,S=1] cell_fall | highest | 0.3294 | 0.002199 | 1.363 | 1.3629 | 1.3629 V to 1.3691 V (-0.45 ps to +0.01 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_rise | lowest | 0.0186 | 0.3 | 1.001 | 1.0013 | 1.0013 V to 1.0076 V (-3.07 ps to +2.74 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_rise | middle | 0.3294 | 0.0648 | 1.198 | 1.1984 | 1.1984 V to 1.2047 V (-0.25 ps to +0.51 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_rise | highest | 1.8852 | 0.0648 | 1.649 | 1.6488 | none from 0.9 V to 1.65 V (-338.52 ps to -0.07 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_fall | lowest | 0.0186 | 0.3 | 1.025 | 1.0245 | 1.0245 V to 1.0307 V (-1.97 ps to +4.06 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_fall | middle | 0.3294 | 0.0648 | 1.173 | 1.1732 | 1.167 V to 1.1732 V (-0.21 ps to +0.76 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/A1->X [A0=1,S=1] cell_fall | highest | 0.3294 | 0.001 | 1.407 | 1.4065 | 1.4065 V to 1.4128 V (-0.18 ps to +0.20 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_rise | lowest | 0.0186 | 0.3 | 0.999 | 0.9988 | 0.9988 V to 1.0051 V (-3.29 ps to +2.59 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_rise | middle | 0.3294 | 0.0648 | 1.252 | 1.2515 | 1.2515 V to 1.2578 V (-0.17 ps to +0.45 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_rise | highest | 0.4851 | 0.015778 | 1.621 | 1.6209 | 1.6147 V to 1.6209 V (-0.18 ps to +0.04 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_fall | lowest | 0.0186 | 0.3 | 1.023 | 1.0235 | 1.0235 V to 1.0298 V (-1.92 ps to +4.25 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_fall | middle | 0.3294 | 0.0648 | 1.219 | 1.2193 | 1.2131 V to 1.2193 V (-0.55 ps to +0.29 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=0,A1=1] cell_fall | highest | 0.3294 | 0.001 | 1.505 | 1.5048 | 1.4923 V to 1.4985 V (-0.01 ps to +0.33 ps) | +9.4 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_rise | lowest | 0.0186 | 0.3 | 1.001 | 1.0006 | 1.0006 V to 1.0069 V (-3.27 ps to +2.73 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_rise | middle | 0.3294 | 0.0648 | 1.174 | 1.1739 | 1.1677 V to 1.1739 V (-0.81 ps to +0.27 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_rise | highest | 1.263 | 0.001 | 1.435 | 1.4347 | 1.4285 V to 1.4347 V (-0.63 ps to +0.10 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_fall | lowest | 0.0186 | 0.3 | 1.028 | 1.0283 | 1.0283 V to 1.0345 V (-1.48 ps to +4.65 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_fall | middle | 0.3294 | 0.0648 | 1.207 | 1.2074 | 1.2012 V to 1.2074 V (-0.43 ps to +0.58 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_mux2_1/S->X [A0=1,A1=0] cell_fall | highest | 1.263 | 0.015778 | 1.648 | 1.6479 | none from 0.9 V to 1.65 V (-259.15 ps to -0.08 ps) | - | 32 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_rise | lowest | 0.0186 | 2.4 | 0.998 | 0.9978 | 0.9978 V to 1.004 V (-3.14 ps to +2.32 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_rise | middle | 0.3294 | 0.5184 | 1.247 | 1.2475 | 1.2475 V to 1.2538 V (-0.11 ps to +0.52 ps) | -3.2 | 4 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_rise | highest | 0.2517 | 0.013682 | 1.646 | 1.6458 | 1.6396 V to 1.6458 V (-0.01 ps to +0.13 ps) | +3.1 | 5 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_fall | lowest | 0.0186 | 2.4 | 1.023 | 1.0233 | 1.0233 V to 1.0296 V (-1.83 ps to +3.98 ps) | -3.1 | 4 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_fall | middle | 0.3294 | 0.5184 | 1.223 | 1.2227 | 1.2165 V to 1.2227 V (-0.25 ps to +0.52 ps) | +3.1 | 4 | model extrapolation at -55 C |
| sg13g2_buf_8/A->X [none] cell_fall | highest | 0.2517 | 0.001 | 1.538 | 1.5379 | 1.5192 V to 1.5254 V (-0.15 ps to +0.04 ps) | +15.6 | 4 | model extrapolation at -55 C |

### Paths

Each distinct path of the paths stage (timed at flight_1p00V_m55C, flight_1p00V_125C, flight_1p20V_m55C, flight_1p20V_125C, verify_1p15V_35C, verify_0p95V_m30C, verify_1p55V_110C) runs as the paths stage's deck with only the supply and `.temp` changed. A direct sweep in 150 mV steps seeds each search, because no DEIM model of a whole path exists.

| path | sweep estimate (V) | direct result | pairs | flag |
|---|---|---|---|---|
| chain inv_2_A in_inv_2_A ^ to out_inv_2_A ^ through 8 cells | 1.188 | 1.1795 V to 1.1882 V (-0.24 ps to +0.50 ps) | 11 | model extrapolation at -55 C |
| chain inv_2_A in_inv_2_A v to out_inv_2_A v through 8 cells | 1.184 | 1.1757 V to 1.184 V (-0.06 ps to +0.68 ps) | 11 | model extrapolation at -55 C |
| chain nand2_1_A_Bh in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells | 1.143 | 1.12 V to 1.1259 V (-0.77 ps to +0.56 ps) | 11 | model extrapolation at -55 C |
| chain nand2_1_A_Bh in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells | 1.145 | 1.1214 V to 1.1273 V (-1.10 ps to +0.27 ps) | 11 | model extrapolation at -55 C |
| chain nand2_1_B_Ah in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells | 1.136 | 1.1145 V to 1.1199 V (-0.28 ps to +1.05 ps) | 11 | model extrapolation at -55 C |
| chain nand2_1_B_Ah in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells | 1.106 | 1.0854 V to 1.0924 V (-1.09 ps to +0.93 ps) | 10 | model extrapolation at -55 C |
| chain nand3_1_B_Ah_Ch in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells | 1.138 | 1.1161 V to 1.1216 V (-0.54 ps to +1.51 ps) | 11 | model extrapolation at -55 C |
| chain nand3_1_B_Ah_Ch in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells | 1.108 | 1.0864 V to 1.0936 V (-1.60 ps to +1.52 ps) | 10 | model extrapolation at -55 C |
| chain nand3_1_C_Ah_Bh in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells | 1.135 | 1.1136 V to 1.1189 V (-0.18 ps to +1.92 ps) | 11 | model extrapolation at -55 C |
| chain nand3_1_C_Ah_Bh in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells | 1.089 | 1.0694 V to 1.0791 V (-2.80 ps to +1.94 ps) | 9 | model extrapolation at -55 C |
| chain nand3_1_A_Bh_Ch in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells | 1.147 | 1.1231 V to 1.1292 V (-1.51 ps to +0.55 ps) | 11 | model extrapolation at -55 C |
| chain nand3_1_A_Bh_Ch in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells | 1.147 | 1.1224 V to 1.1285 V (-1.56 ps to +0.53 ps) | 11 | model extrapolation at -55 C |
| chain a21oi_1_A1_A2h_B1l in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells | 1.126 | 1.0975 V to 1.107 V (-3.38 ps to +0.33 ps) | 10 | model extrapolation at -55 C |
| chain a21oi_1_A1_A2h_B1l in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells | 1.101 | 1.0819 V to 1.0882 V (-1.13 ps to +1.43 ps) | 10 | model extrapolation at -55 C |
| chain a21oi_1_A2_A1h_B1l in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells | 1.121 | 1.0944 V to 1.1032 V (-3.00 ps to +0.73 ps) | 10 | model extrapolation at -55 C |
| chain a21oi_1_A2_A1h_B1l in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells | 1.069 | 1.0596 V to 1.0691 V (-1.08 ps to +3.47 ps) | 8 | model extrapolation at -55 C |
| chain a21oi_1_B1_A1l_A2l in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells | 1.164 | 1.1427 V to 1.1498 V (-1.06 ps to +0.14 ps) | 11 | model extrapolation at -55 C |
| chain a21oi_1_B1_A1l_A2l in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells | 1.163 | 1.1418 V to 1.1488 V (-0.91 ps to +0.31 ps) | 11 | model extrapolation at -55 C |
| chain a21oi_1_B1_A1l_A2h in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells | 1.175 | 1.1591 V to 1.1669 V (-0.65 ps to +0.84 ps) | 11 | model extrapolation at -55 C |
| chain a21oi_1_B1_A1l_A2h in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells | 1.175 | 1.1597 V to 1.1675 V (-0.64 ps to +0.88 ps) | 11 | model extrapolation at -55 C |
| chain a21oi_1_B1_A1h_A2l in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells | 1.141 | 1.118 V to 1.1237 V (-1.08 ps to +0.44 ps) | 11 | model extrapolation at -55 C |
| chain a21oi_1_B1_A1h_A2l in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells | 1.135 | 1.1139 V to 1.1192 V (-0.66 ps to +0.80 ps) | 11 | model extrapolation at -55 C |
| chain xnor2_1_A_Bl in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells | 1.140 | 1.1178 V to 1.1234 V (-1.14 ps to +1.49 ps) | 11 | model extrapolation at -55 C |
| chain xnor2_1_A_Bl in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells | 1.098 | 1.0801 V to 1.0861 V (-1.27 ps to +1.99 ps) | 10 | model extrapolation at -55 C |
| chain xnor2_1_A_Bh in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells | 1.144 | 1.1205 V to 1.1264 V (-1.79 ps to +1.33 ps) | 11 | model extrapolation at -55 C |
| chain xnor2_1_A_Bh in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells | 1.115 | 1.0906 V to 1.0987 V (-4.02 ps to +1.56 ps) | 10 | model extrapolation at -55 C |
| chain xnor2_1_B_Al in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells | 1.153 | 1.1342 V to 1.1406 V (-0.27 ps to +2.21 ps) | 11 | model extrapolation at -55 C |
| chain xnor2_1_B_Al in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells | 1.132 | 1.1113 V to 1.1164 V (-0.31 ps to +1.89 ps) | 11 | model extrapolation at -55 C |
| chain xnor2_1_B_Ah in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells | 1.142 | 1.1192 V to 1.125 V (-1.55 ps to +1.38 ps) | 11 | model extrapolation at -55 C |
| chain xnor2_1_B_Ah in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells | 1.119 | 1.0931 V to 1.1017 V (-4.70 ps to +1.12 ps) | 10 | model extrapolation at -55 C |
| chain mux2_1_A0_A1l_Sl in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells | 1.116 | 1.0909 V to 1.0991 V (-3.56 ps to +1.34 ps) | 10 | model extrapolation at -55 C |
| chain mux2_1_A0_A1l_Sl in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells | 1.164 | 1.1425 V to 1.1496 V (-3.05 ps to +0.63 ps) | 11 | model extrapolation at -55 C |
| chain mux2_1_A0_A1h_Sl in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells | 1.148 | 1.1233 V to 1.1294 V (-2.63 ps to +0.51 ps) | 11 | model extrapolation at -55 C |
| chain mux2_1_A0_A1h_Sl in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells | 1.152 | 1.133 V to 1.1393 V (-0.64 ps to +2.70 ps) | 11 | model extrapolation at -55 C |
| chain mux2_1_A1_A0l_Sh in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells | 1.114 | 1.0899 V to 1.0978 V (-3.21 ps to +1.52 ps) | 10 | model extrapolation at -55 C |
| chain mux2_1_A1_A0l_Sh in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells | 1.164 | 1.1425 V to 1.1496 V (-3.13 ps to +0.54 ps) | 11 | model extrapolation at -55 C |
| chain mux2_1_A1_A0h_Sh in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells | 1.148 | 1.1233 V to 1.1294 V (-2.60 ps to +0.54 ps) | 11 | model extrapolation at -55 C |
| chain mux2_1_A1_A0h_Sh in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells | 1.153 | 1.1334 V to 1.1398 V (-0.68 ps to +2.71 ps) | 11 | model extrapolation at -55 C |
| chain mux2_1_S_A0l_A1h in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells | 1.120 | 1.094 V to 1.1028 V (-4.58 ps to +1.15 ps) | 10 | model extrapolation at -55 C |
| chain mux2_1_S_A0l_A1h in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells | 1.124 | 1.0964 V to 1.1056 V (-5.97 ps to +0.42 ps) | 10 | model extrapolation at -55 C |
| chain mux2_1_S_A0h_A1l in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells | 1.128 | 1.1085 V to 1.1182 V (-0.09 ps to +7.47 ps) | 10 | model extrapolation at -55 C |
| chain mux2_1_S_A0h_A1l in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells | 1.106 | 1.0849 V to 1.0919 V (-3.66 ps to +2.48 ps) | 10 | model extrapolation at -55 C |
| chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells | 1.153 | 1.1336 V to 1.14 V (-0.16 ps to +1.46 ps) | 11 | model extrapolation at -55 C |
| chain buf_8_A in_buf_8_A v to out_buf_8_A v through 8 cells | 1.179 | 1.1633 V to 1.1713 V (-1.18 ps to +0.57 ps) | 11 | model extrapolation at -55 C |
| adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v with a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.145 | 1.1212 V to 1.1271 V (-1.97 ps to +0.58 ps) | 11 | model extrapolation at -55 C |
| adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v with a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.149 | 1.1245 V to 1.1307 V (-2.56 ps to +0.10 ps) | 11 | model extrapolation at -55 C |
| adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ with a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.144 | 1.1205 V to 1.1264 V (-1.79 ps to +0.70 ps) | 11 | model extrapolation at -55 C |

### Worst corner at the flight supplies

The direct worst corner of every entry comes from direct full tables at -55 C and 125 C. A setup check takes the larger value as worst and a hold check the smaller. Where the two differ by less than the measurement share (1% of the larger or 0.4 ps) both are worst. Linear scaling and Ebcor's DEIM tables each name their worst corner under the same check, and a pick is wrong where it shares no corner with the direct one. The flow's own flight supplies are setup checks.

| process | supply (V) | check | cell | kind | entries | direct cold | direct hot | direct both | linear picks | linear wrong | Ebcor picks | Ebcor wrong | flag |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | setup | sg13g2_inv_2 | cell_rise | 156 | 139 | 0 | 17 | cold | 0.0% | cold 149, hot 7, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_inv_2 | cell_fall | 156 | 156 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_inv_2 | rise_transition | 156 | 16 | 138 | 2 | hot | 10.3% | cold 16, hot 140, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_inv_2 | fall_transition | 156 | 16 | 81 | 59 | hot | 10.3% | cold 16, hot 140, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand2_1 | cell_rise | 312 | 273 | 0 | 39 | cold | 0.0% | cold 297, hot 15, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand2_1 | cell_fall | 312 | 312 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand2_1 | rise_transition | 312 | 16 | 289 | 7 | hot | 5.1% | cold 19, hot 293, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand2_1 | fall_transition | 312 | 128 | 133 | 51 | hot | 41.0% | cold 159, hot 153, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand3_1 | cell_rise | 468 | 421 | 0 | 47 | cold | 0.0% | cold 447, hot 21, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand3_1 | cell_fall | 468 | 468 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand3_1 | rise_transition | 468 | 7 | 451 | 10 | hot | 1.5% | cold 12, hot 456, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_nand3_1 | fall_transition | 468 | 203 | 201 | 64 | hot | 43.4% | cold 248, hot 220, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_a21oi_1 | cell_rise | 845 | 840 | 0 | 5 | cold | 0.0% | cold 843, hot 2, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_a21oi_1 | cell_fall | 845 | 845 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_a21oi_1 | rise_transition | 845 | 43 | 530 | 272 | hot | 5.1% | cold 64, hot 781, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_a21oi_1 | fall_transition | 845 | 82 | 542 | 221 | hot | 9.7% | cold 142, hot 703, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_xnor2_1 | cell_rise | 624 | 613 | 0 | 11 | cold | 0.0% | cold 623, hot 1, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_xnor2_1 | cell_fall | 624 | 624 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_xnor2_1 | rise_transition | 624 | 6 | 530 | 88 | hot | 1.0% | cold 8, hot 616, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_xnor2_1 | fall_transition | 624 | 201 | 297 | 126 | hot | 32.2% | cold 289, hot 335, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_mux2_1 | cell_rise | 660 | 629 | 0 | 31 | cold | 0.0% | cold 657, hot 3, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_mux2_1 | cell_fall | 660 | 660 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_mux2_1 | rise_transition | 660 | 8 | 650 | 2 | hot | 1.2% | cold 8, hot 652, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_mux2_1 | fall_transition | 660 | 4 | 391 | 265 | hot | 0.6% | cold 4, hot 656, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_buf_8 | cell_rise | 90 | 84 | 0 | 6 | cold | 0.0% | cold 89, hot 1, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_buf_8 | cell_fall | 90 | 90 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_buf_8 | rise_transition | 90 | 2 | 88 | 0 | hot | 2.2% | cold 2, hot 88, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1 | setup | sg13g2_buf_8 | fall_transition | 90 | 2 | 27 | 61 | hot | 2.2% | cold 16, hot 74, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_inv_2 | cell_rise | 156 | 94 | 52 | 10 | cold | 33.3% | cold 99, hot 57, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_inv_2 | cell_fall | 156 | 100 | 48 | 8 | cold | 30.8% | cold 104, hot 52, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_inv_2 | rise_transition | 156 | 0 | 152 | 4 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_inv_2 | fall_transition | 156 | 0 | 156 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand2_1 | cell_rise | 312 | 182 | 112 | 18 | cold | 35.9% | cold 189, hot 123, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand2_1 | cell_fall | 312 | 176 | 119 | 17 | cold | 38.1% | cold 186, hot 126, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand2_1 | rise_transition | 312 | 0 | 312 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand2_1 | fall_transition | 312 | 0 | 312 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand3_1 | cell_rise | 468 | 290 | 147 | 31 | cold | 31.4% | cold 303, hot 165, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand3_1 | cell_fall | 468 | 259 | 180 | 29 | cold | 38.5% | cold 273, hot 195, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand3_1 | rise_transition | 468 | 0 | 468 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_nand3_1 | fall_transition | 468 | 0 | 468 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_a21oi_1 | cell_rise | 845 | 494 | 291 | 60 | cold | 34.4% | cold 523, hot 322, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_a21oi_1 | cell_fall | 845 | 558 | 243 | 44 | cold | 28.8% | cold 577, hot 268, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_a21oi_1 | rise_transition | 845 | 0 | 821 | 24 | hot | 0.0% | cold 1, hot 844, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_a21oi_1 | fall_transition | 845 | 0 | 845 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_xnor2_1 | cell_rise | 624 | 371 | 211 | 42 | cold | 33.8% | cold 395, hot 229, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_xnor2_1 | cell_fall | 624 | 368 | 220 | 36 | cold | 35.3% | cold 387, hot 237, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_xnor2_1 | rise_transition | 624 | 0 | 624 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_xnor2_1 | fall_transition | 624 | 0 | 624 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_mux2_1 | cell_rise | 660 | 360 | 255 | 45 | cold | 38.6% | cold 376, hot 284, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_mux2_1 | cell_fall | 660 | 330 | 273 | 57 | cold | 41.4% | cold 369, hot 291, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_mux2_1 | rise_transition | 660 | 10 | 646 | 4 | hot | 1.5% | cold 14, hot 646, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_mux2_1 | fall_transition | 660 | 2 | 652 | 6 | hot | 0.3% | cold 2, hot 658, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_buf_8 | cell_rise | 90 | 49 | 37 | 4 | cold | 41.1% | cold 51, hot 39, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_buf_8 | cell_fall | 90 | 47 | 36 | 7 | cold | 40.0% | cold 50, hot 40, equal 0 | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_buf_8 | rise_transition | 90 | 0 | 89 | 1 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |
| tt | 1.2 | setup | sg13g2_buf_8 | fall_transition | 90 | 0 | 90 | 0 | hot | 0.0% | hot | 0.0% | model extrapolation at -55 C |

At tt 1 V (setup check) over 12620 entries and kinds: linear scaling picks a wrong corner at 5.8%, Ebcor at 0.0%; the direct tables give both corners at 11.0%.
At tt 1.2 V (setup check) over 12620 entries and kinds: linear scaling picks a wrong corner at 17.7%, Ebcor at 0.0%; the direct tables give both corners at 3.5%.

Paths are timed at flight_1p00V_m55C, flight_1p00V_125C, flight_1p20V_m55C, flight_1p20V_125C, verify_1p15V_35C, verify_0p95V_m30C, verify_1p55V_110C.

### Linear-scaling baseline

Base tables are direct full tables at 1.2 V and 25 C. The factors are least-squares fits over 198 reference entries at 1.5 V and at -40 and 125 C, each value scaled as base x (1 + k_volt dV) x (1 + k_temp dT).

| kind | k_volt (1/V) | k_temp (1/C) | least k_temp of one entry | at | most k_temp of one entry | at |
|---|---|---|---|---|---|---|
| cell_rise | -1.01911 | -0.000242 | -0.004624 | sg13g2_nand3_1/A->Y [B=1,C=1] slew 2.5074 load 0.001 | 0.000517 | sg13g2_mux2_1/A1->X [A0=0,S=1] slew 0.0186 load 0.0648 |
| cell_fall | -1.07778 | -0.000079 | -0.004189 | sg13g2_a21oi_1/B1->Y [A1=0,A2=1] slew 2.5074 load 0.001 | 0.000844 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 0.0186 load 0.3 |
| rise_transition | -0.77100 | 0.000628 | -0.000245 | sg13g2_mux2_1/A0->X [A1=1,S=0] slew 2.5074 load 0.001 | 0.001302 | sg13g2_mux2_1/S->X [A0=0,A1=1] slew 0.3294 load 0.001 |
| fall_transition | -0.80381 | 0.000947 | -0.000023 | sg13g2_mux2_1/A1->X [A0=0,S=1] slew 2.5074 load 0.001 | 0.001809 | sg13g2_a21oi_1/B1->Y [A1=1,A2=0] slew 0.0186 load 0.001 |

Error against the direct tables over every entry, in units of the bound (max(5%, 2 ps)):

| point | kind | linear worst | linear median | Ebcor worst | Ebcor median | flag |
|---|---|---|---|---|---|---|
| tt_1p00V_m55C | cell_rise | 12.172 | 3.099 | 0.203 | 0.018 | model extrapolation at -55 C |
| tt_1p00V_m55C | cell_fall | 11.709 | 4.601 | 0.104 | 0.022 | model extrapolation at -55 C |
| tt_1p00V_m55C | rise_transition | 5.206 | 3.317 | 0.516 | 0.038 | model extrapolation at -55 C |
| tt_1p00V_m55C | fall_transition | 7.174 | 5.418 | 0.478 | 0.037 | model extrapolation at -55 C |
| tt_1p00V_125C | cell_rise | 4.476 | 2.084 | 0.153 | 0.009 | no |
| tt_1p00V_125C | cell_fall | 5.192 | 2.104 | 0.083 | 0.008 | no |
| tt_1p00V_125C | rise_transition | 3.951 | 2.209 | 0.193 | 0.018 | no |
| tt_1p00V_125C | fall_transition | 4.812 | 3.268 | 0.194 | 0.022 | no |
| tt_1p20V_m55C | cell_rise | 3.381 | 0.879 | 0.139 | 0.021 | model extrapolation at -55 C |
| tt_1p20V_m55C | cell_fall | 5.963 | 0.603 | 0.131 | 0.021 | model extrapolation at -55 C |
| tt_1p20V_m55C | rise_transition | 1.527 | 0.513 | 0.438 | 0.074 | model extrapolation at -55 C |
| tt_1p20V_m55C | fall_transition | 1.725 | 0.812 | 0.274 | 0.059 | model extrapolation at -55 C |
| tt_1p20V_125C | cell_rise | 21.717 | 0.795 | 0.160 | 0.010 | no |
| tt_1p20V_125C | cell_fall | 11.623 | 1.036 | 0.079 | 0.005 | no |
| tt_1p20V_125C | rise_transition | 2.066 | 0.283 | 0.295 | 0.014 | no |
| tt_1p20V_125C | fall_transition | 2.058 | 0.446 | 0.099 | 0.014 | no |


Decks: 0 run, 172670 from the cache, 0 failed. The flow took 34 s with 8 ngspice workers.
