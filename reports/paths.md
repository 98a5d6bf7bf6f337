# Timed paths

Run: flight flow e4d86be449f8 commit afe681956268

OpenSTA times each path with tcl/time_paths.tcl on the written Liberty, with an input transition of 0.1 ns and a load of 0.01 pF on every output, and ngspice simulates the same netlist with the kit's subcircuits at the same point. The error is OpenSTA's delay against ngspice's, and the bound is 10%.

| point | paths | worst error | worst path |
|---|---|---|---|
| flight_1p00V_m55C | 49 | +5.00% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p00V_125C | 49 | +6.95% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p20V_m55C | 49 | +6.72% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p20V_125C | 49 | +7.98% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_1p15V_35C | 49 | +6.98% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_0p95V_m30C | 49 | +4.72% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_1p55V_110C | 49 | +9.63% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |

## flight_1p00V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.08894 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.32628 | 0.32855 | -0.69% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.32624 | 0.33026 | -1.22% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.58176 | 0.57905 | +0.47% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.59502 | 0.59256 | +0.42% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.63639 | 0.64514 | -1.36% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.65157 | 0.64555 | +0.93% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.90668 | 0.90774 | -0.12% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.92953 | 0.90688 | +2.50% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.95563 | 0.96451 | -0.92% | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.97810 | 0.94734 | +3.25% | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.81936 | 0.80250 | +2.10% | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.84131 | 0.82394 | +2.11% | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.89771 | 0.92421 | -2.87% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.88919 | 0.89761 | -0.94% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.98895 | 1.02440 | -3.46% | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.98529 | 0.98479 | +0.05% | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.53179 | 0.53529 | -0.65% | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.52185 | 0.53076 | -1.68% | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.64592 | 0.64047 | +0.85% | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.62753 | 0.62977 | -0.36% | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.72125 | 0.73311 | -1.62% | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.70487 | 0.71312 | -1.16% | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22095 | 1.26118 | -3.19% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22498 | 1.22202 | +0.24% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.30953 | 1.33268 | -1.74% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.40215 | 1.42796 | -1.81% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.10614 | 1.11200 | -0.53% | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.11129 | 1.09627 | +1.37% | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.20597 | 1.21482 | -0.73% | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.36747 | 1.41313 | -3.23% | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.22125 | 1.21921 | +0.17% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.49065 | 1.45560 | +2.41% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.21475 | 1.19984 | +1.24% | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.50997 | 1.47556 | +2.33% | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.21599 | 1.21427 | +0.14% | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.49032 | 1.45528 | +2.41% | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.21556 | 1.20059 | +1.25% | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.51283 | 1.47822 | +2.34% | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.40802 | 1.41725 | -0.65% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.68600 | 1.66699 | +1.14% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.92002 | 1.91907 | +0.05% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.91900 | 1.88785 | +1.65% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.65529 | 0.68006 | -3.64% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.73616 | 0.74320 | -0.95% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.08816 | 1.03636 | +5.00% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.08816 | 1.03636 | +5.00% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.08393 | 1.04322 | +3.90% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.07324 | 1.03040 | +4.16% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.06400 | 1.03040 | +3.26% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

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

## flight_1p00V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.01418 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.30388 | 0.30020 | +1.23% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.30415 | 0.30153 | +0.87% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.54077 | 0.53307 | +1.44% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.55274 | 0.54495 | +1.43% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.59668 | 0.59901 | -0.39% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.61327 | 0.60813 | +0.85% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.84253 | 0.83568 | +0.82% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.86790 | 0.84960 | +2.15% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.89058 | 0.89090 | -0.04% | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.91684 | 0.89661 | +2.26% | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.75227 | 0.73077 | +2.94% | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.77491 | 0.75209 | +3.03% | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.85124 | 0.86232 | -1.29% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.84034 | 0.84848 | -0.96% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.94317 | 0.96064 | -1.82% | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.93766 | 0.94515 | -0.79% | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.49994 | 0.49264 | +1.48% | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.48998 | 0.48673 | +0.67% | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.60270 | 0.58443 | +3.13% | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.58369 | 0.57143 | +2.15% | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.68518 | 0.68187 | +0.49% | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.66767 | 0.66332 | +0.66% | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14453 | 1.16935 | -2.12% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14643 | 1.15800 | -1.00% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.21387 | 1.22440 | -0.86% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.31380 | 1.33060 | -1.26% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.01639 | 1.02166 | -0.52% | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.02004 | 1.01940 | +0.06% | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.11257 | 1.11376 | -0.11% | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.28191 | 1.31340 | -2.40% | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.14578 | 1.13443 | +1.00% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.35462 | 1.32470 | +2.26% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.11112 | 1.09079 | +1.86% | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.39225 | 1.35582 | +2.69% | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.14216 | 1.13101 | +0.99% | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.35422 | 1.32429 | +2.26% | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.11192 | 1.09156 | +1.87% | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.39430 | 1.35781 | +2.69% | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.32434 | 1.31973 | +0.35% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.57806 | 1.55914 | +1.21% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80592 | 1.78417 | +1.22% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80473 | 1.77585 | +1.63% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.60293 | 0.62100 | -2.91% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.67106 | 0.67570 | -0.69% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.01417 | 0.94828 | +6.95% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.01417 | 0.94828 | +6.95% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.00982 | 0.95157 | +6.12% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.99757 | 0.94550 | +5.51% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.99465 | 0.94550 | +5.20% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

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

## flight_1p20V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.67166 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.21783 | 0.21451 | +1.55% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.21722 | 0.21533 | +0.88% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.36909 | 0.36166 | +2.05% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.37411 | 0.36787 | +1.70% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.40354 | 0.40354 | -0.00% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.41454 | 0.40603 | +2.10% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.55247 | 0.54939 | +0.56% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.56913 | 0.55303 | +2.91% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.58350 | 0.58479 | -0.22% | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.60234 | 0.58135 | +3.61% | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.49671 | 0.48360 | +2.71% | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.50951 | 0.49626 | +2.67% | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.57103 | 0.58077 | -1.68% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.56135 | 0.56184 | -0.09% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.62922 | 0.64397 | -2.29% | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.62500 | 0.61993 | +0.82% | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.35092 | 0.34369 | +2.10% | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.34451 | 0.34029 | +1.24% | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.42162 | 0.40747 | +3.47% | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.40984 | 0.39944 | +2.60% | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.47596 | 0.47187 | +0.87% | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.46492 | 0.45836 | +1.43% | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.76902 | 0.78636 | -2.21% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.77112 | 0.76462 | +0.85% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.80345 | 0.81398 | -1.29% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.87073 | 0.88028 | -1.08% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.69235 | 0.69190 | +0.06% | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.69687 | 0.68427 | +1.84% | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.74207 | 0.74261 | -0.07% | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.84015 | 0.86280 | -2.62% | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.74865 | 0.74464 | +0.54% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.92702 | 0.90051 | +2.94% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.73623 | 0.72496 | +1.56% | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.95409 | 0.92903 | +2.70% | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.74624 | 0.74237 | +0.52% | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.92680 | 0.90031 | +2.94% | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.73722 | 0.72548 | +1.62% | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.95515 | 0.93018 | +2.68% | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.86460 | 0.86661 | -0.23% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.06741 | 1.04998 | +1.66% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20326 | 1.19407 | +0.77% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20226 | 1.17714 | +2.13% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.41647 | 0.42988 | -3.12% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.47446 | 0.47725 | -0.58% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.67115 | 0.62889 | +6.72% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.67115 | 0.62889 | +6.72% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66726 | 0.63118 | +5.72% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66288 | 0.63003 | +5.21% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66157 | 0.63003 | +5.01% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66961 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66572 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.66572 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## flight_1p20V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.70603 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.22248 | 0.21595 | +3.02% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.22297 | 0.21736 | +2.58% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.38617 | 0.37504 | +2.97% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.39167 | 0.38126 | +2.73% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.42305 | 0.41922 | +0.91% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.43592 | 0.42766 | +1.93% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.58252 | 0.57276 | +1.70% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.60161 | 0.58497 | +2.85% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.61499 | 0.61042 | +0.75% | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.63752 | 0.61953 | +2.90% | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.52101 | 0.50254 | +3.67% | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.53434 | 0.51566 | +3.62% | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.60574 | 0.60650 | -0.13% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.59391 | 0.59292 | +0.17% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.66759 | 0.67308 | -0.82% | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.66240 | 0.66077 | +0.25% | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.36332 | 0.35097 | +3.52% | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.35810 | 0.34804 | +2.89% | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.43493 | 0.41392 | +5.08% | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.42386 | 0.40592 | +4.42% | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.49775 | 0.48807 | +1.98% | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.48748 | 0.47594 | +2.42% | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80482 | 0.81497 | -1.25% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80559 | 0.80633 | -0.09% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.84097 | 0.84500 | -0.48% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.92356 | 0.92946 | -0.63% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.71383 | 0.71258 | +0.18% | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.71852 | 0.71257 | +0.83% | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.77860 | 0.77282 | +0.75% | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.89190 | 0.90993 | -1.98% | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.79824 | 0.78735 | +1.38% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.95081 | 0.92264 | +3.05% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.77066 | 0.75358 | +2.27% | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.98703 | 0.95777 | +3.05% | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.79648 | 0.78565 | +1.38% | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.95047 | 0.92234 | +3.05% | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.77170 | 0.75413 | +2.33% | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.98802 | 0.95874 | +3.05% | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.91767 | 0.91150 | +0.68% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.11235 | 1.09626 | +1.47% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26925 | 1.24858 | +1.66% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26865 | 1.24335 | +2.04% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.43277 | 0.44360 | -2.44% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.48183 | 0.48342 | -0.33% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.70601 | 0.65383 | +7.98% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.70601 | 0.65383 | +7.98% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.70150 | 0.65458 | +7.17% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.69624 | 0.65463 | +6.36% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.69521 | 0.65463 | +6.20% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.70325 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.69874 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.69874 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## verify_1p15V_35C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.74193 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.23734 | 0.23264 | +2.02% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.23848 | 0.23470 | +1.61% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.40506 | 0.39785 | +1.81% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.41133 | 0.40494 | +1.58% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.44525 | 0.44544 | -0.04% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.45768 | 0.44988 | +1.73% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.61027 | 0.60768 | +0.43% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.62880 | 0.61389 | +2.43% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.64571 | 0.64778 | -0.32% | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.66638 | 0.64711 | +2.98% | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.54686 | 0.53320 | +2.56% | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.56138 | 0.54703 | +2.62% | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.63702 | 0.64671 | -1.50% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.62550 | 0.62781 | -0.37% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.70472 | 0.71885 | -1.97% | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.69918 | 0.69640 | +0.40% | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.38813 | 0.37859 | +2.52% | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.38145 | 0.37445 | +1.87% | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.46789 | 0.44965 | +4.06% | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.45423 | 0.43970 | +3.31% | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.53161 | 0.52468 | +1.32% | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.51857 | 0.50921 | +1.84% | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85797 | 0.87549 | -2.00% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85985 | 0.85666 | +0.37% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.89221 | 0.90139 | -1.02% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.96721 | 0.97862 | -1.17% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.76758 | 0.76782 | -0.03% | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.77163 | 0.76165 | +1.31% | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.82276 | 0.82211 | +0.08% | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.93212 | 0.95620 | -2.52% | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.83171 | 0.82478 | +0.84% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.03004 | 1.00090 | +2.91% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.81543 | 0.80115 | +1.78% | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.06539 | 1.03659 | +2.78% | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.82929 | 0.82249 | +0.83% | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.02975 | 1.00064 | +2.91% | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.81624 | 0.80173 | +1.81% | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.06664 | 1.03785 | +2.77% | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.96289 | 0.96148 | +0.15% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.19646 | 1.18006 | +1.39% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34623 | 1.33201 | +1.07% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34597 | 1.31850 | +2.08% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.45558 | 0.46899 | -2.86% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.52236 | 0.52536 | -0.57% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.74192 | 0.69352 | +6.98% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.74192 | 0.69352 | +6.98% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73724 | 0.69518 | +6.05% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73530 | 0.69802 | +5.34% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73448 | 0.69802 | +5.22% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73753 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |

## verify_0p95V_m30C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.24118 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.36576 | 0.37012 | -1.18% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.36631 | 0.37252 | -1.67% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.66252 | 0.66070 | +0.27% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.67700 | 0.67559 | +0.21% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.72500 | 0.73655 | -1.57% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.74095 | 0.73638 | +0.62% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.03727 | 1.04148 | -0.40% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.06164 | 1.03944 | +2.14% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 1.09364 | 1.10658 | -1.17% | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 1.11798 | 1.08571 | +2.97% | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.93748 | 0.92083 | +1.81% | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.96032 | 0.94410 | +1.72% | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.02607 | 1.05983 | -3.19% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.01654 | 1.02883 | -1.19% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 1.13026 | 1.17551 | -3.85% | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 1.12638 | 1.12998 | -0.32% | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.60379 | 0.60981 | -0.99% | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.59284 | 0.60490 | -1.99% | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.73696 | 0.73207 | +0.67% | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.71684 | 0.72015 | -0.46% | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.82234 | 0.83812 | -1.88% | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.80522 | 0.81544 | -1.25% | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.39823 | 1.44780 | -3.42% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.40319 | 1.40346 | -0.02% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.50181 | 1.52950 | -1.81% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.60241 | 1.63513 | -2.00% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.26735 | 1.27601 | -0.68% | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.27356 | 1.25859 | +1.19% | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.38340 | 1.39364 | -0.73% | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.56137 | 1.61734 | -3.46% | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.39764 | 1.39582 | +0.13% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.71377 | 1.67894 | +2.07% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.39484 | 1.37756 | +1.25% | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.73565 | 1.69757 | +2.24% | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.39132 | 1.38996 | +0.10% | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.71346 | 1.67857 | +2.08% | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.39575 | 1.37840 | +1.26% | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.73917 | 1.70081 | +2.26% | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.61288 | 1.62480 | -0.73% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.93837 | 1.92014 | +0.95% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20342 | 2.20385 | -0.02% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20261 | 2.16871 | +1.56% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.74256 | 0.77074 | -3.66% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.83950 | 0.84844 | -1.05% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.24118 | 1.18520 | +4.72% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.24118 | 1.18520 | +4.72% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.23616 | 1.19324 | +3.60% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.22472 | 1.18024 | +3.77% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.21518 | 1.18024 | +2.96% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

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

## verify_1p55V_110C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.47074 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.15568 | 0.14683 | +6.02% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.15756 | 0.14943 | +5.44% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26214 | 0.25103 | +4.43% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26408 | 0.25345 | +4.19% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.28429 | 0.27723 | +2.55% | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.29467 | 0.28530 | +3.29% | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.38243 | 0.37185 | +2.84% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.39497 | 0.38066 | +3.76% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.40086 | 0.39387 | +1.77% | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.41913 | 0.40448 | +3.62% | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.34531 | 0.33019 | +4.58% | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.34977 | 0.33497 | +4.42% | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.41145 | 0.40419 | +1.80% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.39953 | 0.39098 | +2.19% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.44670 | 0.44440 | +0.52% | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.44225 | 0.43517 | +1.63% | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.24688 | 0.23603 | +4.60% | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.24660 | 0.23752 | +3.82% | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.29323 | 0.27656 | +6.03% | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.29068 | 0.27590 | +5.36% | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.34193 | 0.33133 | +3.20% | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.34059 | 0.32819 | +3.78% | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53433 | 0.53538 | -0.20% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53440 | 0.52903 | +1.02% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.55279 | 0.55212 | +0.12% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.62009 | 0.61984 | +0.04% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.47620 | 0.46931 | +1.47% | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.48336 | 0.47404 | +1.97% | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.51669 | 0.51014 | +1.28% | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.59015 | 0.60109 | -1.82% | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.53122 | 0.52237 | +1.69% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.63782 | 0.61489 | +3.73% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.51078 | 0.49854 | +2.46% | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.66788 | 0.64589 | +3.40% | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.53058 | 0.52176 | +1.69% | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.63761 | 0.61469 | +3.73% | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.51118 | 0.49888 | +2.47% | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.66831 | 0.64624 | +3.42% | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.60473 | 0.59706 | +1.29% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.74472 | 0.73004 | +2.01% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84503 | 0.82950 | +1.87% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84616 | 0.82736 | +2.27% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.29912 | 0.30467 | -1.82% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.33027 | 0.32990 | +0.11% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.47076 | 0.42940 | +9.63% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.47076 | 0.42940 | +9.63% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46669 | 0.42870 | +8.86% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46493 | 0.43111 | +7.84% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46481 | 0.43111 | +7.82% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.46686 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46686 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46686 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46686 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
