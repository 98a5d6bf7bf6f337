# Inversion supply and worst corner

Written by `ebcor inversion` (ebcor 0.1.0). Run: flight flow ce32460bb7c7 commit dae246e32bd5. Kit digest: 47f31b0c8a8da935f97dbbc575fc770b8605407a05a3e1a7c1a85ac0f0ba449c. Every figure comes from the project's own ngspice decks.

The difference is delay at 125 C minus delay at -55 C. Every row uses -55 C, which is model extrapolation, and its flag column says so.
Flag: -55 C is outside -40 C to 125 C (model extrapolation).

## DEIM sweep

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

## Direct brackets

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

## Paths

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

## Worst corner at the flight supplies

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

## Linear-scaling baseline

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

