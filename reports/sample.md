# Ebcor sample flow

Written by `ebcor flow` (ebcor 0.1.0). Every figure below comes from the project's own ngspice decks, run by this flow or taken from its cache (counts at the end).

Run: sample flow 5cb2f6a02357 commit afe681956268. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c.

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
| flight_1p00V_m55C | 1 | -55 | 20 | model extrapolation, outside -40 C to 125 C |

## Unseen points

| target | unseen entries | worst on grid (bound) | at | cell centres | worst off grid (bound) | at | decks for a full point |
|---|---|---|---|---|---|---|---|
| verify_1p15V_35C | 470 | 0.497 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0966 load 0.004837 | 402 | 0.662 | sg13g2_nand2_1/A->Y [B=1] rise_transition slew 0.0771 load 0.007738 | 486 |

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

## Shares not met

| pending key | reason |
|---|---|
| ebcor:sample:grid:sg13g2_inv_2 | bilinear interpolation at the cell centres reaches 0.625 of the bound (share 0.40) at sg13g2_inv_2/A->Y [none] at tt_0p90V_m55C slew 1.8852 load 0.1728 with a 13x12 grid |
| ebcor:sample:grid:sg13g2_nand2_1 | bilinear interpolation at the cell centres reaches 0.656 of the bound (share 0.40) at sg13g2_nand2_1/A->Y [B=1] at tt_1p25V_70C slew 0.9519 load 0.01702 with a 12x10 grid |
| ebcor:sample:grid:sg13g2_buf_8 | bilinear interpolation at the cell centres reaches 0.405 of the bound (share 0.40) at sg13g2_buf_8/A->X [none] at tt_1p25V_70C slew 0.4851 load 0.032146 with a 9x10 grid |
| ebcor:sample:family:cell_fall | leave-one-out error 0.584 of the bound (share 0.40) at k = 8 |

## Timed paths

Run: sample flow 5cb2f6a02357 commit afe681956268

OpenSTA times each path with tcl/time_paths.tcl on the written Liberty, with an input transition of 0.1 ns and a load of 0.01 pF on every output, and ngspice simulates the same netlist with the kit's subcircuits at the same point. The error is OpenSTA's delay against ngspice's, and the bound is 10%.

| point | paths | worst error | worst path |
|---|---|---|---|
| verify_1p15V_35C | 13 | -3.33% | chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| flight_1p00V_m55C | 13 | -3.43% | chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |

### verify_1p15V_35C

ABC mapped the adder to 20 sg13g2_inv_2, 28 sg13g2_nand2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.8586 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.23727 | 0.23266 | +1.98% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.23852 | 0.23472 | +1.62% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.40554 | 0.39789 | +1.92% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.41204 | 0.40498 | +1.74% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.44534 | 0.44551 | -0.04% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.45787 | 0.44995 | +1.76% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain buf_8_A | none | 0.45340 | 0.46903 | -3.33% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.52210 | 0.52540 | -0.63% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.85196 | 0.83642 | +1.86% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.84907 | 0.82450 | +2.98% | b[0] ^ _48_/A ^ _48_/Y v _55_/B v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.84677 | 0.82022 | +3.24% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.84567 | 0.82820 | +2.11% | a[0] v _47_/A v _47_/Y ^ _55_/A ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.84530 | 0.81913 | +3.19% | a[0] ^ _47_/A ^ _47_/Y v _55_/A v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.85859 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 0.85339 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| 0.85305 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 0.85169 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] v _54_/B v _54_/Y ^ _56_/A ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 0.84785 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| 0.84637 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] v _54_/A v _54_/Y ^ _56_/A ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |

### flight_1p00V_m55C

ABC mapped the adder to 20 sg13g2_inv_2, 28 sg13g2_nand2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.25862 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.32711 | 0.32857 | -0.44% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.32650 | 0.33027 | -1.14% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.58172 | 0.57908 | +0.46% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.59355 | 0.59258 | +0.16% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.63622 | 0.64521 | -1.39% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.65058 | 0.64562 | +0.77% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain buf_8_A | none | 0.65675 | 0.68009 | -3.43% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.73580 | 0.74323 | -1.00% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.24674 | 1.24613 | +0.05% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.23854 | 1.22184 | +1.37% | b[0] v _48_/A v _48_/Y ^ _55_/B ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.23804 | 1.23439 | +0.30% | a[0] v _47_/A v _47_/Y ^ _55_/A ^ _55_/Y v _56_/B v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.23669 | 1.21829 | +1.51% | b[0] ^ _48_/A ^ _48_/Y v _55_/B v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.23261 | 1.21222 | +1.68% | a[0] ^ _47_/A ^ _47_/Y v _55_/A v _55_/Y ^ _56_/B ^ _56_/Y v _57_/A v _57_/Y ^ _58_/B ^ _58_/Y v _59_/B v _59_/Y ^ _64_/A ^ _64_/Y v _65_/B v _65_/Y ^ _70_/A ^ _70_/Y v _71_/B v _71_/Y ^ _72_/A ^ _72_/Y v _78_/A v _78_/Y ^ _79_/B ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 1.25861 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 1.25041 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _54_/B ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |
| 1.24735 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _77_/A v _77_/Y ^ _79_/A ^ _79_/Y v _80_/A v _80_/Y ^ s[3] ^ |
| 1.23915 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _54_/A ^ _54_/Y v _56_/A v _56_/Y ^ _57_/A ^ _57_/Y v _58_/B v _58_/Y ^ _59_/B ^ _59_/Y v _64_/A v _64_/Y ^ _65_/B ^ _65_/Y v _70_/A v _70_/Y ^ _71_/B ^ _71_/Y v _72_/A v _72_/Y ^ _78_/A ^ _78_/Y v _79_/B v _79_/Y ^ _80_/A ^ _80_/Y v s[3] v |

## Inversion supply and worst corner

Written by `ebcor inversion` (ebcor 0.1.0). Run: sample flow 5cb2f6a02357 commit afe681956268. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c. Every figure comes from the project's own ngspice decks.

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

The direct worst corner of every entry comes from direct full tables at -55 C and 125 C. Where the two differ by less than the measurement share (1% of the larger or 0.4 ps) both are worst. Linear scaling and Ebcor's DEIM tables each name their larger corner, and a pick is wrong where it shares no corner with the direct one.

| supply (V) | cell | kind | entries | direct cold | direct hot | direct both | linear picks | linear wrong | Ebcor picks | Ebcor wrong | flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_inv_2 | cell_rise | 156 | 139 | 0 | 17 | cold | 0.0% | cold 153, hot 3, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_inv_2 | cell_fall | 156 | 156 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_inv_2 | rise_transition | 156 | 16 | 138 | 2 | hot | 10.3% | cold 44, hot 112, equal 0 | 37.2% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_inv_2 | fall_transition | 156 | 16 | 81 | 59 | hot | 10.3% | cold 67, hot 89, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_nand2_1 | cell_rise | 240 | 202 | 0 | 38 | cold | 0.0% | cold 235, hot 5, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_nand2_1 | cell_fall | 240 | 240 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_nand2_1 | rise_transition | 240 | 13 | 222 | 5 | hot | 5.4% | cold 67, hot 173, equal 0 | 31.7% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_nand2_1 | fall_transition | 240 | 111 | 92 | 37 | hot | 46.2% | cold 145, hot 95, equal 0 | 0.4% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_buf_8 | cell_rise | 90 | 84 | 0 | 6 | cold | 0.0% | cold 89, hot 1, equal 0 | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_buf_8 | cell_fall | 90 | 90 | 0 | 0 | cold | 0.0% | cold | 0.0% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_buf_8 | rise_transition | 90 | 2 | 88 | 0 | hot | 2.2% | cold 49, hot 41, equal 0 | 52.2% | model extrapolation at -55 C; basis extrapolation at 125 C |
| 1 | sg13g2_buf_8 | fall_transition | 90 | 2 | 27 | 61 | hot | 2.2% | cold 61, hot 29, equal 0 | 1.1% | model extrapolation at -55 C; basis extrapolation at 125 C |

At 1 V over 1944 entries and kinds: linear scaling picks a wrong corner at 8.2%, Ebcor at 9.4%; the direct tables give both corners at 11.6%.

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


Decks: 9804 run, 4749 from the cache, 0 failed. The flow took 917 s with 2 ngspice workers.
