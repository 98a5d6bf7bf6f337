# Ebcor sample flow

Written by `ebcor flow` (ebcor 0.1.0). Every figure below comes from the project's own ngspice decks, run by this flow or taken from its cache (counts at the end).

Run: sample flow e58d8207f25c commit 14000068c3a4. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c.

## Time step

| steps per edge | reltol | entries | worst change (%) | at |
|---|---|---|---|---|
| 40 | 1e-4 | 72 | 0.246 | sg13g2_inv_2/A->Y [none] at tt_1p25V_70C slew 2.5074 load 0.001 |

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

## Predictions

| target | V | C | arc and capacitance decks | extrapolation |
|---|---|---|---|---|
| typ_1p20V_25C | 1.2 | 25 | 20 | no |
| verify_1p15V_35C | 1.15 | 35 | 20 | no |
| flight_1p00V_m55C | 1 | -55 | 20 | yes, outside -40 C to 125 C |

## Unseen points

| target | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |
|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | 470 | 0.497 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.004837 | 402 | 0.662 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0771 load 0.007738 | 486 |

## Written arcs

Worst unseen-point error of each arc over the verified points, in units of the bound. A default arc is checked against the slowest side state of the direct runs, with that state's transition.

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

## Shares not met

| pending key | reason |
|---|---|
| ebcor:sample:grid:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.625 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at tt_0p90V_m55C slew 1.8852 load 0.1728 with a 13x12 grid |
| ebcor:sample:grid:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.656 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at tt_1p25V_70C slew 0.9519 load 0.01702 with a 12x10 grid |
| ebcor:sample:grid:sg13g2_buf_8 | bilinear interpolation at the cell centres reaches 0.405 of the bound (share 0.40) at sg13g2_buf_8/A->X [none] at tt_1p25V_70C slew 0.4851 load 0.032146 with a 9x10 grid |
| ebcor:sample:family:cell_fall | leave-one-out error 0.584 of the bound (share 0.40) at k = 8 |

Decks: 0 run, 12407 from the cache, 0 failed. The flow took 2 s with 2 ngspice workers.
