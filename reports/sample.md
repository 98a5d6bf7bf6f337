# Ebcor sample flow

Written by `ebcor flow` (ebcor 0.1.0). Every figure below comes from this run's own ngspice decks.

Run: sample flow 608805a6756c commit 2a5dc26ccae2. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c.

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

## Shares not met

| pending key | reason |
|---|---|
| ebcor:grid:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.625 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at tt_0p90V_m55C slew 1.8852 load 0.1728 with a 13x12 grid |
| ebcor:grid:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.656 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at tt_1p25V_70C slew 0.9519 load 0.01702 with a 12x10 grid |
| ebcor:grid:sg13g2_buf_8 | bilinear interpolation at the cell centres reaches 0.405 of the bound (share 0.40) at sg13g2_buf_8/A->X [none] at tt_1p25V_70C slew 0.4851 load 0.032146 with a 9x10 grid |
| ebcor:family:cell_fall | leave-one-out error 0.584 of the bound (share 0.40) at k = 8 |

Decks: 7839 run, 4562 from the cache, 0 failed.
