# Timed paths

Run: flight flow 5a0db3f92b7b commit fafa362440aa

OpenSTA times each path with tcl/time_paths.tcl on the written Liberty, with an input transition of 0.1 ns and a load of 0.01 pF on every output, and ngspice simulates the same netlist with the kit's subcircuits at the same point. The error is OpenSTA's delay against ngspice's, and the bound is 10%.

| point | paths | worst error | worst path |
|---|---|---|---|
| flight_1p00V_m55C | 25 | -3.64% | chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| flight_1p00V_125C | 25 | +3.49% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p20V_m55C | 25 | -3.12% | chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| flight_1p20V_125C | 25 | +4.16% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_1p15V_35C | 25 | +3.02% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_0p95V_m30C | 25 | -3.65% | chain buf_8_A in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| verify_1p55V_110C | 25 | +6.02% | chain inv_2_A in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |

## flight_1p00V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.08627 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.32628 | 0.32855 | -0.69% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.32624 | 0.33026 | -1.22% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.58176 | 0.57905 | +0.47% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.59502 | 0.59256 | +0.42% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.90668 | 0.90774 | -0.12% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.92953 | 0.90688 | +2.50% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.89771 | 0.92421 | -2.87% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.88918 | 0.89761 | -0.94% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22094 | 1.26118 | -3.19% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22498 | 1.22202 | +0.24% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.30977 | 1.33268 | -1.72% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.40215 | 1.42796 | -1.81% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.22125 | 1.21921 | +0.17% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.49066 | 1.45560 | +2.41% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.92002 | 1.91907 | +0.05% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.91900 | 1.88785 | +1.65% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.40802 | 1.41725 | -0.65% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.68599 | 1.66699 | +1.14% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain buf_8_A | none | 0.65529 | 0.68006 | -3.64% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.73616 | 0.74320 | -0.95% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.05391 | 1.03636 | +1.69% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.04968 | 1.04322 | +0.62% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.04274 | 1.03342 | +0.90% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.03851 | 1.04028 | -0.17% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.02975 | 1.03040 | -0.06% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 1.08628 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.08205 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.06212 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

## flight_1p00V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.01154 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.30388 | 0.30020 | +1.23% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.30415 | 0.30153 | +0.87% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.54077 | 0.53307 | +1.44% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.55274 | 0.54495 | +1.43% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.84253 | 0.83568 | +0.82% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.86790 | 0.84960 | +2.15% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.85124 | 0.86232 | -1.29% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.84034 | 0.84848 | -0.96% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14453 | 1.16935 | -2.12% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14643 | 1.15800 | -1.00% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.21394 | 1.22440 | -0.85% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.31380 | 1.33060 | -1.26% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.14578 | 1.13443 | +1.00% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.35462 | 1.32470 | +2.26% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80592 | 1.78417 | +1.22% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80473 | 1.77585 | +1.63% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.32434 | 1.31973 | +0.35% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.57806 | 1.55914 | +1.21% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain buf_8_A | none | 0.60293 | 0.62100 | -2.91% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.67106 | 0.67570 | -0.69% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.98137 | 0.94828 | +3.49% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.97703 | 0.95157 | +2.68% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.97201 | 0.94694 | +2.65% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.96766 | 0.95024 | +1.83% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.96186 | 0.94550 | +1.73% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 1.01152 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.00718 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.99201 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

## flight_1p20V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.6696 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.21783 | 0.21451 | +1.55% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.21722 | 0.21533 | +0.88% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.36909 | 0.36166 | +2.05% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.37411 | 0.36787 | +1.70% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.55247 | 0.54939 | +0.56% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.56913 | 0.55303 | +2.91% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.57103 | 0.58077 | -1.68% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.56136 | 0.56184 | -0.09% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.76922 | 0.78636 | -2.18% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.77128 | 0.76462 | +0.87% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.80429 | 0.81398 | -1.19% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.87059 | 0.88028 | -1.10% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.74865 | 0.74464 | +0.54% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.92702 | 0.90051 | +2.94% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20326 | 1.19407 | +0.77% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20225 | 1.17714 | +2.13% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.86460 | 0.86661 | -0.23% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.06741 | 1.04998 | +1.66% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain buf_8_A | none | 0.41647 | 0.42988 | -3.12% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.47446 | 0.47725 | -0.58% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.64766 | 0.62889 | +2.99% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.64377 | 0.63118 | +1.99% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.64362 | 0.63015 | +2.14% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.63973 | 0.63245 | +1.15% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.63809 | 0.63003 | +1.28% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.66960 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66570 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.66002 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

## flight_1p20V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.70324 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.22248 | 0.21595 | +3.02% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.22297 | 0.21736 | +2.58% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.38617 | 0.37504 | +2.97% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.39168 | 0.38126 | +2.73% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.58252 | 0.57276 | +1.70% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.60161 | 0.58497 | +2.85% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.60574 | 0.60650 | -0.13% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.59391 | 0.59292 | +0.17% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80482 | 0.81497 | -1.25% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80559 | 0.80633 | -0.09% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.84173 | 0.84500 | -0.39% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.92352 | 0.92946 | -0.64% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.79824 | 0.78735 | +1.38% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.95081 | 0.92264 | +3.05% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26925 | 1.24858 | +1.66% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26865 | 1.24335 | +2.04% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.91767 | 0.91150 | +0.68% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.11235 | 1.09626 | +1.47% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain buf_8_A | none | 0.43277 | 0.44360 | -2.44% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.48183 | 0.48342 | -0.33% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.68103 | 0.65383 | +4.16% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.67736 | 0.65550 | +3.33% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.67652 | 0.65458 | +3.35% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.67285 | 0.65625 | +2.53% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.67022 | 0.65463 | +2.38% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.70322 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.69871 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.69242 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

## verify_1p15V_35C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.7375 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.23734 | 0.23264 | +2.02% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.23848 | 0.23470 | +1.61% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.40506 | 0.39785 | +1.81% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.41133 | 0.40494 | +1.58% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.61027 | 0.60768 | +0.43% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.62880 | 0.61389 | +2.43% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.63702 | 0.64671 | -1.50% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.62550 | 0.62781 | -0.37% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85797 | 0.87549 | -2.00% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85985 | 0.85666 | +0.37% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.89353 | 0.90139 | -0.87% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.96712 | 0.97862 | -1.17% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.83171 | 0.82478 | +0.84% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.03004 | 1.00090 | +2.91% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34623 | 1.33201 | +1.07% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34597 | 1.31850 | +2.08% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.96289 | 0.96148 | +0.15% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.19646 | 1.18006 | +1.39% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain buf_8_A | none | 0.45558 | 0.46899 | -2.86% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.52236 | 0.52536 | -0.57% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.71444 | 0.69352 | +3.02% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.70975 | 0.69518 | +2.10% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.70964 | 0.69482 | +2.13% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.70699 | 0.69802 | +1.28% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.70495 | 0.69648 | +1.22% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.73749 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73281 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.73005 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

## verify_0p95V_m30C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.2377 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.36576 | 0.37012 | -1.18% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.36631 | 0.37252 | -1.67% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.66252 | 0.66070 | +0.27% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.67700 | 0.67559 | +0.21% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.03727 | 1.04148 | -0.40% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.06164 | 1.03944 | +2.14% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.02607 | 1.05983 | -3.19% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.01653 | 1.02883 | -1.20% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.39822 | 1.44780 | -3.42% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.40319 | 1.40346 | -0.02% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.50181 | 1.52950 | -1.81% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.60241 | 1.63513 | -2.00% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.39764 | 1.39582 | +0.13% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.71378 | 1.67894 | +2.07% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20342 | 2.20385 | -0.02% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20261 | 2.16871 | +1.56% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.61289 | 1.62480 | -0.73% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.93836 | 1.92014 | +0.95% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain buf_8_A | none | 0.74257 | 0.77074 | -3.65% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.83950 | 0.84844 | -1.05% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.20093 | 1.18520 | +1.33% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.19590 | 1.19324 | +0.22% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.18850 | 1.18211 | +0.54% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.18348 | 1.19015 | -0.56% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.17492 | 1.18024 | -0.45% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 1.23769 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.23267 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.21169 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

## verify_1p55V_110C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 50 adder paths, and the first 5 that are true were simulated. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.46696 ns.

| design | side inputs | OpenSTA (ns) | ngspice (ns) | error | path |
|---|---|---|---|---|---|
| chain inv_2_A | none | 0.15568 | 0.14683 | +6.02% | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.15757 | 0.14943 | +5.45% | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26214 | 0.25103 | +4.43% | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26408 | 0.25345 | +4.19% | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.38243 | 0.37185 | +2.84% | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.39497 | 0.38066 | +3.76% | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.41145 | 0.40419 | +1.80% | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.39953 | 0.39098 | +2.19% | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53446 | 0.53538 | -0.17% | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53443 | 0.52903 | +1.02% | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.55329 | 0.55212 | +0.21% | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.62091 | 0.61984 | +0.17% | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.53122 | 0.52237 | +1.69% | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.63781 | 0.61489 | +3.73% | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84503 | 0.82950 | +1.87% | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84616 | 0.82736 | +2.27% | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.60473 | 0.59706 | +1.29% | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.74473 | 0.73004 | +2.01% | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain buf_8_A | none | 0.29912 | 0.30467 | -1.82% | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.33027 | 0.32990 | +0.11% | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.45221 | 0.42940 | +5.31% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.45202 | 0.43232 | +4.56% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.44808 | 0.42870 | +4.52% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.44790 | 0.43162 | +3.77% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.44627 | 0.43111 | +3.52% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | enumeration | path |
|---|---|---|
| 0.46698 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46285 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.46104 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
